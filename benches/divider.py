#!/usr/bin/env python3
"""Divider bench: the injection counter counts 16 to 19 from several start states."""

import concurrent.futures
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path.cwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = pathlib.Path(os.environ["SIGNOFF_DIR"])
PDK_ROOT = os.environ["PDK_ROOT"]
DIVIDER = ROOT / "spice" / "divider.spice"

RATIOS = (16, 17, 18, 19)
COUNT_GHZ = 6.0
SEARCH_GHZ = (6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0)
SEARCH_RATIOS = (16, 19)
SETTLE_PERIODS = 32
COUNTED_CYCLES = 3
PARALLEL_RUNS = 2

# Start values of A and MOD in each cell; every other node starts at 0 V
START_STATES = {
    "zeros": ([0, 0, 0, 0], [0, 0, 0, 0]),
    "ones": ([1, 1, 1, 1], [1, 1, 1, 1]),
}


class BenchError(Exception):
    pass


def deck_text(ratio, ghz, state, data_file):
    period = 1000.0 / ghz
    edge = period / 5
    stop = period * (SETTLE_PERIODS + ratio * (COUNTED_CYCLES + 1) + 4)
    nsel0 = "VDD" if (ratio - 16) & 1 else "0"
    nsel1 = "VDD" if (ratio - 16) & 2 else "0"
    a_values, mod_values = START_STATES[state]
    supply = supply_volts()
    ic_terms = []
    for cell in range(4):
        ic_terms.append(f"v(xdiv.xcell{cell}.a)={a_values[cell] * supply:g}")
    mod_nets = ["xdiv.mod0", "xdiv.mod1", "xdiv.mod2", "xdiv.mod3"]
    for net, value in zip(mod_nets, mod_values):
        ic_terms.append(f"v({net})={value * supply:g}")
    ic_line = ".ic " + " ".join(ic_terms)
    return f"""divider bench N={ratio} {ghz} GHz start {state}
.include {HEADER}
.include {NETLIST}
.include {DIVIDER}
.options method=trap

Vsupply VDD 0 {{vdd}}

* clock source with real edges and its own two-inverter driver
Vclock src 0 pulse(0 {{vdd}} {period / 2:.3f}p {edge:.3f}p {edge:.3f}p {period / 2 - edge:.3f}p {period:.3f}p)
Rclock src drive 50
NPdrv1 n1 drive VDD VDD pmos_lvt l=20n nfin=2
NNdrv1 n1 drive 0 0 nmos_lvt l=20n nfin=2
NPdrv2 CKI n1 VDD VDD pmos_lvt l=20n nfin=4
NNdrv2 CKI n1 0 0 nmos_lvt l=20n nfin=4

* CKR one stage after CKI and WIN one stage after the source, like N4 and N2
NPdrv3 CKR CKI VDD VDD pmos_lvt l=20n nfin=2
NNdrv3 CKR CKI 0 0 nmos_lvt l=20n nfin=2
NPdrvw WIN drive VDD VDD pmos_lvt l=20n nfin=2
NNdrvw WIN drive 0 0 nmos_lvt l=20n nfin=2

* starve biases from diode-connected pairs
NPbn VBN VBN VDD VDD pmos_lvt l=20n nfin=8
NNbn VBN VBN 0 0 nmos_rvt l=20n nfin=1
NPbp VBP VBP VDD VDD pmos_rvt l=20n nfin=1
NNbp VBP VBP 0 0 nmos_lvt l=20n nfin=8

* controls through resistors
Rnsel0 {nsel0} NSEL0 '1k*rspread'
Rnsel1 {nsel1} NSEL1 '1k*rspread'
Rinjen VDD INJEN '1k*rspread'

xdiv VDD 0 CKI CKR WIN INJEN VBN VBP NSEL0 NSEL1 SEL SELB DIVCLK divider

* loads: mux select inputs and the logic clock
NPsel lsel SEL VDD VDD pmos_lvt l=20n nfin=2
NNsel lsel SEL 0 0 nmos_lvt l=20n nfin=2
NPselb lselb SELB VDD VDD pmos_lvt l=20n nfin=2
NNselb lselb SELB 0 0 nmos_lvt l=20n nfin=2
NPclk ldiv DIVCLK VDD VDD pmos_lvt l=20n nfin=2
NNclk ldiv DIVCLK 0 0 nmos_lvt l=20n nfin=2
Cwcki CKI 0 '1f*wscale*cspread'
Cwckr CKR 0 '1f*wscale*cspread'
Cwwin WIN 0 '1f*wscale*cspread'
Cwsel SEL 0 '1f*wscale*cspread'
Cwselb SELB 0 '1f*wscale*cspread'
Cwdiv DIVCLK 0 '1f*wscale*cspread'

{ic_line}

.control
tran 1p {stop:.1f}p 0 1p uic
wrdata {data_file} v(CKI) v(SEL) v(DIVCLK)
echo bench_done
.endc
.end
""", stop


def rising_edges(times, values, threshold):
    edges = []
    for k in range(1, len(times)):
        if values[k - 1] < threshold <= values[k]:
            fraction = (threshold - values[k - 1]) / (values[k] - values[k - 1])
            edges.append(times[k - 1] + fraction * (times[k] - times[k - 1]))
    return edges


def periods_between(clock_edges, marks):
    counts = []
    for start, end in zip(marks, marks[1:]):
        counts.append(sum(1 for t in clock_edges if start < t <= end))
    return counts


def supply_volts():
    for line in pathlib.Path(HEADER).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise BenchError(f"no vdd parameter in {HEADER}")


def simulate(ratio, ghz, state):
    name = f"n{ratio}_{ghz:g}ghz_{state}"
    deck_file = RUN_DIR / f"{name}.sp"
    data_file = RUN_DIR / f"{name}.txt"
    log_file = RUN_DIR / f"{name}.log"
    if data_file.exists():
        data_file.unlink()
    text, stop = deck_text(ratio, ghz, state, data_file.name)
    deck_file.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=RUN_DIR,
                            capture_output=True, text=True)
    log_file.write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "bench_done" not in log or "aborted" in log:
        raise BenchError(f"{name}: ngspice failed, see {log_file}")
    if not data_file.exists():
        raise BenchError(f"{name}: no waveform written")

    times, clock, select, divclk = [], [], [], []
    for line in data_file.read_text().splitlines():
        words = line.split()
        if len(words) != 6:
            raise BenchError(f"{name}: garbled waveform line")
        times.append(float(words[0]) * 1e12)
        clock.append(float(words[1]))
        select.append(float(words[3]))
        divclk.append(float(words[5]))
    if not times or times[-1] < stop * 0.999:
        raise BenchError(f"{name}: run ended early at {times[-1] if times else 0:.1f} ps")

    threshold = supply_volts() / 2
    period = 1000.0 / ghz
    settle = period * SETTLE_PERIODS
    clock_edges = rising_edges(times, clock, threshold)
    select_edges = [t for t in rising_edges(times, select, threshold) if t > settle]
    divclk_edges = [t for t in rising_edges(times, divclk, threshold) if t > settle]
    select_counts = periods_between(clock_edges, select_edges)
    divclk_counts = periods_between(clock_edges, divclk_edges)
    good = (len(select_counts) >= COUNTED_CYCLES and len(divclk_counts) >= COUNTED_CYCLES
            and all(c == ratio for c in select_counts + divclk_counts))
    print(f"# N={ratio} {ghz:g} GHz {state}: SEL {select_counts} DIVCLK {divclk_counts}"
          f" {'ok' if good else 'WRONG'}", flush=True)
    return good


def main():
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    (RUN_DIR / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")

    # counting at 6 GHz, every ratio and start state
    jobs = [(ratio, COUNT_GHZ, state) for ratio in RATIOS for state in START_STATES]
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    wrong = {job[0] for job, good in zip(jobs, results) if not good}

    # highest input that still counts at 16 and 19, by bisection over the list
    counted = {job[0]: good for job, good in zip(jobs, results) if job[2] == "zeros"}
    low, high = -1, len(SEARCH_GHZ)
    if all(counted[ratio] for ratio in SEARCH_RATIOS):
        low = 0
        while high - low > 1:
            middle = (low + high) // 2
            trial = [(ratio, SEARCH_GHZ[middle], "zeros") for ratio in SEARCH_RATIOS]
            with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
                passed = all(list(pool.map(lambda job: simulate(*job), trial)))
            if passed:
                low = middle
            else:
                high = middle
    f_max = SEARCH_GHZ[low] if low >= 0 else 0.0

    print(f"count_errors = {len(wrong)}")
    print(f"f_max_ghz = {f_max:g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"divider bench: {error}", file=sys.stderr)
        sys.exit(1)
