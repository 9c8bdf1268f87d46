#!/usr/bin/env python3
"""Model bench: fit at the corner, lock from reset over the frequency plan, loop gain and jitter."""

import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import topstart  # noqa: E402
from brimdll import baseline, lockmeas, loopgain, runner, waveform  # noqa: E402

N_VALUES = (16, 17, 18, 19)
FREF_MHZ = (200.0, 300.0)
FOUT_GHZ = (3.2, 4.8)
PLAN_STEP_MHZ = 10.0
PLAN_PHASES = 4
SWEEP_STEP_MHZ = 5.0
SWEEP_PHASES = 2


class BenchError(Exception):
    pass


def plan_points():
    """(N, reference in MHz) over the plan in steps, with the ends of each N's range."""
    points = []
    for n in N_VALUES:
        low = max(FREF_MHZ[0], FOUT_GHZ[0] * 1e3 / n)
        high = min(FREF_MHZ[1], FOUT_GHZ[1] * 1e3 / n)
        references = set(np.arange(math.ceil(low / PLAN_STEP_MHZ) * PLAN_STEP_MHZ, high, PLAN_STEP_MHZ))
        references |= {low, high}
        points += [(n, round(fref, 3)) for fref in sorted(references)]
    return points


def sweep_points():
    """The reference in small steps across two bands at 3.2, 4.0 and 4.8 GHz, N = 16 (DR4)."""
    references = np.arange(FREF_MHZ[0], FREF_MHZ[1] + SWEEP_STEP_MHZ / 2, SWEEP_STEP_MHZ)
    return [(16, round(float(fref), 3)) for fref in references]


def verilator_build(bench, params_path):
    folder = bench.folder / "plan_build"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += sorted(str(path) for path in (ROOT / "model").glob("brimdll_*.sv"))
    sources.append(str(ROOT / "model" / "plan_tb.sv"))
    command = ["verilator", "--binary", "--timing", "-O2", "--build-jobs", str(runner.processes()),
               "--timescale", "1ps/1fs", "-Wno-fatal", f"+define+BRIM_PARAMS=\"{params_path}\"",
               "--top-module", "plan_tb", "-Mdir", str(folder), "-o", "plan", *sources]
    result = subprocess.run(command, cwd=bench.folder, capture_output=True, text=True)
    (bench.folder / "plan_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the Verilator build of model/plan_tb.sv failed (see {bench.folder}/plan_build.log)")
    return folder / "plan"


FIELDS = ("lock_time_us", "band", "fail", "residual_ps", "assertions")


def start_states(bench):
    """VCTRL at time 0 by name: an empty C1 (power-up) and C1 at the supply (a relock)."""
    return {"empty": 0.0, "top": bench.vdd}


def plan_run(binary, n, fref_mhz, phase_ps, seed, jitter=True, trim=fit.DEFAULT_TRIM,
             vstart=None):
    arguments = [str(binary), f"+n={n}", f"+fref_mhz={fref_mhz}", f"+phase_ps={phase_ps:.3f}",
                 f"+seed={seed}", f"+det_jitter={int(jitter)}", f"+trim={trim}",
                 "+verilator+error+limit+100000"]
    if vstart is not None:
        arguments.append(f"+vctrl_start={vstart:.5f}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if "RUN_DONE" not in output:
        raise BenchError(f"plan run N={n} {fref_mhz} MHz phase {phase_ps:.0f} ps did not finish")
    values = {}
    for name in FIELDS:
        match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
        if not match:
            raise BenchError(f"plan run N={n} {fref_mhz} MHz: {name} missing")
        values[name] = float(match.group(1))
    return values


def run_plan(binary, points, phases, starts, trims=fit.ACCEPTED_TRIMS):
    """Every point at every phase, accepted TRIM code and start of C1, keyed by
    (trim, start, N, reference, phase). The seed follows the point, so each start and code
    meets the same jitter."""
    jobs = []
    with ThreadPoolExecutor(runner.processes()) as pool:
        for trim in trims:
            for start, vstart in starts.items():
                for index, (n, fref) in enumerate(points):
                    tref_ps = 1e6 / fref
                    for phase in range(phases):
                        jobs.append(((trim, start, n, fref, phase),
                                     pool.submit(plan_run, binary, n, fref, phase * tref_ps / phases,
                                                 index + 1, True, trim, vstart)))
        return [(key, job.result()) for key, job in jobs]


def summarise(results, label):
    """Worst lock time in us (inf when a run failed), the key of the run that set it, and lines
    that name each failure."""
    worst = (0.0, None)
    problems = []
    for key, values in results:
        trim, start, n, fref, phase = key
        if values["fail"] or not math.isfinite(values["lock_time_us"]) or values["assertions"]:
            if math.isfinite(worst[0]):
                worst = (math.inf, key)
            problems.append(f"{label}: TRIM {trim}, N={n} {fref} MHz phase {phase}, C1 {start}: "
                            f"fail {values['fail']:.0f}, {values['assertions']:.0f} assertions")
        elif values["lock_time_us"] > worst[0]:
            worst = (values["lock_time_us"], key)
    return worst[0], worst[1], problems


def point_text(key):
    trim, start, n, fref, phase = key
    return f"TRIM {trim}, N={n}, {fref} MHz, phase {phase}, C1 {start}"


def worst_bandwidth(params):
    """Largest integral bandwidth in MHz over the accepted TRIM codes, bands, N and reference,
    with the code, N and reference that set it, and every loop gain."""
    worst = (0.0, None)
    g_values = []
    for trim in fit.ACCEPTED_TRIMS:
        for n in N_VALUES:
            for gain, fref in loopgain.plan_gains(params, trim, (n,), FREF_MHZ, FOUT_GHZ):
                g_values.append(gain)
                bandwidth = loopgain.bandwidth_hz(gain, fref * 1e6) / 1e6
                if bandwidth > worst[0]:
                    worst = (bandwidth, (trim, n, fref))
    return worst[0], worst[1], g_values


def model_bench(bench):
    started = time.monotonic()
    params, checks = fit.fit(bench)
    # A failed noise budget still leaves the model's other rows, so it ends the bench last.
    noise_started = time.monotonic()
    try:
        noise_figures = fit.noise_budget(bench, params)
    except Exception as problem:  # noqa: BLE001
        print(f"model bench: the noise budget failed: {problem}", file=sys.stderr)
        noise_figures = None
    noise_s = time.monotonic() - noise_started
    params = fit.with_jitter(params, noise_figures)
    params_path = bench.folder / "params.svh"
    params_path.write_text(fit.svh_text(params, bench.folder))

    committed = ROOT / "model" / "params" / f"{bench.corner}.svh"
    drift, drift_name = fit.drift_pct(fit.read_svh(params_path), fit.read_svh(committed))

    plan_started = time.monotonic()
    binary = verilator_build(bench, params_path)
    starts = start_states(bench)
    plan = run_plan(binary, plan_points(), PLAN_PHASES, starts)
    sweep = run_plan(binary, sweep_points(), SWEEP_PHASES, starts)
    plan_s = time.monotonic() - plan_started
    plan_worst, plan_key, plan_problems = summarise(plan, "plan")
    sweep_worst, sweep_key, sweep_problems = summarise(sweep, "sweep")

    bandwidth, bandwidth_key, g_values = worst_bandwidth(params)

    for problem in plan_problems + sweep_problems:
        print(problem, file=sys.stderr)
    if drift_name:
        print(f"# largest fit drift in {drift_name}", file=sys.stderr)
    lock_time, lock_key = max((plan_worst, plan_key), (sweep_worst, sweep_key),
                              key=lambda worst: worst[0])
    print(f"# C1 starts at {', '.join(f'{name} {volts:.3f} V' for name, volts in starts.items())}, "
          f"TRIM codes {', '.join(str(code) for code in fit.ACCEPTED_TRIMS)}", file=sys.stderr)
    print(f"# worst lock time at {point_text(lock_key)}", file=sys.stderr)
    trim, n, fref = bandwidth_key
    print(f"# worst integral bandwidth at TRIM {trim}, N={n}, {fref:.3f} MHz", file=sys.stderr)
    print(f"fit_drift_pct = {drift:.3f}")
    print(f"lock_time_us = {lock_time:.4f}" if math.isfinite(lock_time) else "lock_time_us = inf")
    print(f"lock_time_sweep_us = {sweep_worst:.4f}" if math.isfinite(sweep_worst)
          else "lock_time_sweep_us = inf")
    print(f"int_bw_mhz = {bandwidth:.3f}")
    print(f"g_min = {min(g_values):.4f}")
    print(f"g_max = {max(g_values):.4f}")
    print(f"plan_runs = {len(plan) + len(sweep)}")
    print(f"plan_failures = {len(plan_problems) + len(sweep_problems)}")
    print(f"detector_jitter_ps = {params['DET_JITTER_PS']:.3f}")
    for name, value in checks.items():
        print(f"{name} = {value:.6g}")
    if noise_figures is not None:
        print(f"jitter_ps = {noise_figures['jitter_ps']:.4f}")
    print(f"noise_s = {noise_s:.1f}")
    print(f"plan_s = {plan_s:.1f}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    if noise_figures is None:
        print("model bench: no noise budget, so jitter_ps is not made", file=sys.stderr)
        return 1
    return 0


LOCK_GHZ = 4.0
COMPARE_FREF = 250e6
LEAD_CYCLES = 2
STEP = 20e-12
AFTER_CYCLES = 32
MATCH_TOLERANCE_PS = 0.05


TOP_TAGS = {"top_window": 1, "top_step": 2, "top_still": 3}


def top_run(bench, name, band, vstart, enable, first, stop, switch, step=STEP):
    deck = runner.fill(
        ROOT / "benches" / "compare.sp", bench.includes("ring.spice", "divider.spice", "brimdll.spice"),
        params={"band": band, "trim": fit.DEFAULT_TRIM, "enable": enable, "vstart": vstart,
                "tref": 1 / COMPARE_FREF, "first": first, "step": step, "switch": switch},
        csparams={"stop": stop, "tmax": topstart.TOP_STEP[bench.corner], "tag": TOP_TAGS[name]})
    runner.run(bench.folder, name, deck)
    names = ["refin", "ref", "fb", "sel", "vctrl"]
    waves = waveform.load_wrdata(bench.folder / f"compare_{TOP_TAGS[name]}.txt", names)
    level = bench.vdd / 2
    return {name: {kind: waveform.crossings(*waves[name], level, kind) for kind in ("rise", "fall")}
            for name in ("refin", "ref", "fb", "sel")}, waves["vctrl"]


def step_build(bench, params_path):
    binary = bench.folder / "step.vvp"
    sources = sorted(str(path) for path in (ROOT / "model").glob("brimdll_*.sv"))
    command = ["iverilog", "-g2012", f"-DBRIM_PARAMS=\"{params_path}\"", "-o", str(binary),
               *sources, str(ROOT / "model" / "step_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model/step_tb.sv does not build: {result.stderr.strip()}")
    return binary


def step_run(binary, band, vstart, phase_ps=0.0, step=STEP):
    arguments = ["vvp", "-n", str(binary), f"+band={band}", f"+vctrl_start={vstart:.7f}",
                 f"+phase_ps={phase_ps:.4f}",
                 "+n=16", f"+fref_mhz={COMPARE_FREF / 1e6}", f"+trim={fit.DEFAULT_TRIM}",
                 f"+lead={LEAD_CYCLES}", f"+step_ps={step * 1e12}", f"+cycles={AFTER_CYCLES}",
                 "+det_jitter=0"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    output = result.stdout
    if "RUN_DONE" not in output:
        raise BenchError(f"model/step_tb.sv did not finish: {result.stderr.strip()}")
    errors = {int(k): float(e) for k, e in re.findall(r"^window_error (-?\d+) (\S+)$", output, re.M)}
    samples = {int(k): float(v) for k, _, v in
               re.findall(r"^vctrl_sample (-?\d+) (\S+) (\S+)$", output, re.M)}
    assertions = re.search(r"^assertions = (\d+)$", output, re.M)
    if assertions is None or int(assertions.group(1)):
        raise BenchError("the model's assertions failed in the phase-step run")
    return errors, samples


def vctrl_samples(vctrl, refin):
    """VCTRL in the middle of each reference cycle, after the given REFIN edges."""
    times, values = vctrl
    return np.interp(refin + 1 / COMPARE_FREF / 2, times, values)


def compare_bench(bench):
    """The model against the transistor top on a 20 ps reference phase step at 4.0 GHz.

    The top runs twice from the same start, with the step and without it, and the deviation is
    their difference, so a slow drift of the top's bias that is not the step's does not count.
    The model does the same.
    """
    started = time.monotonic()
    params_path = ROOT / "model" / "params" / f"{bench.corner}.svh"
    committed = fit.read_svh(params_path)
    band, row = topstart.lock_row(bench, committed, LOCK_GHZ)
    vstart = topstart.start_vctrl(row, LOCK_GHZ)
    tref = 1 / COMPARE_FREF

    with ThreadPoolExecutor(runner.processes()) as tops:
        # first window, with one late REF edge for the buffer's delay
        top_started = time.monotonic()

        def window_run(enable):
            edges, _ = top_run(bench, "top_window", band, vstart, enable, enable + topstart.LATE_REF,
                               enable + topstart.LATE_REF + 0.5e-9, 1.0)
            return edges

        enable, own, delay = topstart.first_window(window_run, topstart.ENABLE_AT, 1e-9 / LOCK_GHZ)

        # REF on the ring's own edge in the first window, the step after the lead-in
        first = own - delay - 12.5e-12
        stop = first + (LEAD_CYCLES + AFTER_CYCLES + 0.6) * tref
        switch = first + (LEAD_CYCLES - 0.25) * tref
        stepped = tops.submit(top_run, bench, "top_step", band, vstart, enable, first, stop,
                              switch)
        still = tops.submit(top_run, bench, "top_still", band, vstart, enable, first, stop,
                            switch, 0.0)
        edges, vctrl = stepped.result()
        _, vctrl_still = still.result()
        top_s = time.monotonic() - top_started

    refin = edges["refin"]["rise"][:LEAD_CYCLES + AFTER_CYCLES]
    windows = edges["sel"]["rise"][(edges["sel"]["rise"] > enable)
                                   & (edges["sel"]["rise"] < stop - tref / 2)]
    _, top_errors = lockmeas.window_errors(windows, edges["ref"]["rise"], edges["fb"]["rise"], tref)
    if len(refin) != LEAD_CYCLES + AFTER_CYCLES or len(top_errors) < 2:
        raise BenchError("the top's run is shorter than the lead-in and the cycles after the step")
    samples = vctrl_samples(vctrl, refin)
    samples_still = vctrl_samples(vctrl_still, refin)
    top_deviation = (samples - samples_still)[LEAD_CYCLES:]
    top_drift = samples_still[-1] - samples_still[LEAD_CYCLES - 1]

    # What the stepped run alone would give, from its own cycles before the step. It holds only
    # once the top is settled before the step.
    try:
        alone_deviation, _, alone_drift = baseline.step_deviation(
            vctrl, refin, LEAD_CYCLES, AFTER_CYCLES, tref / 2, STEP, LEAD_CYCLES)
    except ValueError as problem:
        alone_deviation = None
        print(f"# the cycles before the step do not stand for the still run: {problem}",
              file=sys.stderr)

    # The model takes the corner's committed set, which the model bench's drift row holds to
    # its own fresh fit. It starts with the top's first-window error, from where REF is placed,
    # and from the VCTRL whose second window has the top's error, so both start with the same
    # frequency error.
    # The committed sets are fits at the estimated wires, so a run with other wire loads (the
    # doubled-wire study) fits its own model, which the drift row cannot stand for.
    if bench.params.get("wscale", 1.0) != 1.0:
        params, _ = fit.fit(bench)
        params_path = bench.folder / "params_fit.svh"
        params_path.write_text(fit.svh_text(fit.with_jitter(params, None), bench.folder))
    binary = step_build(bench, params_path)
    errors, _ = step_run(binary, band, vstart)
    phase_ps = errors[-LEAD_CYCLES] - top_errors[0] * 1e12
    target = top_errors[1] * 1e12
    points = []
    start = vstart
    for attempt in range(8):
        errors, model_samples = step_run(binary, band, start, phase_ps)
        points.append((start, errors[1 - LEAD_CYCLES] - target))
        if abs(points[-1][1]) < MATCH_TOLERANCE_PS:
            break
        if len(points) == 1:
            start = vstart + 1e-3
            continue
        (v1, m1), (v2, m2) = points[-2], points[-1]
        if m2 == m1:
            raise BenchError("the model's second window does not move with its start VCTRL")
        start = v2 - m2 * (v2 - v1) / (m2 - m1)
    else:
        raise BenchError(f"the model's start could not be matched to the top's second window "
                         f"({points[-1][1]:.3f} ps off)")
    _, model_still = step_run(binary, band, start, phase_ps, 0.0)
    model_deviation = np.array([model_samples[k] - model_still[k] for k in range(AFTER_CYCLES)])

    peak = float(np.max(np.abs(top_deviation)))
    if peak <= 0:
        raise BenchError("VCTRL did not move after the step")
    agree = 100 * float(np.max(np.abs(model_deviation - top_deviation))) / peak
    if alone_deviation is not None and np.max(np.abs(alone_deviation)) <= 0:
        alone_deviation = None
    if alone_deviation is not None:
        alone_peak = float(np.max(np.abs(alone_deviation)))
        alone_agree = 100 * float(np.max(np.abs(model_deviation - alone_deviation))) / alone_peak
        alone_error = 100 * float(np.max(np.abs(alone_deviation - top_deviation))) / peak
    with open(bench.folder / "compare.csv", "w") as table:
        table.write("cycle,top_mv,model_mv\n")
        for k in range(AFTER_CYCLES):
            table.write(f"{k},{top_deviation[k] * 1e3:.5f},{model_deviation[k] * 1e3:.5f}\n")

    print("# the model runs with the detector's random jitter off (+det_jitter=0)", file=sys.stderr)
    print(f"step_agree_pct = {agree:.2f}")
    print(f"top_peak_mv = {peak * 1e3:.4f}")
    print(f"model_peak_mv = {float(np.max(np.abs(model_deviation))) * 1e3:.4f}")
    print(f"top_drift_mv = {top_drift * 1e3:.4f}")
    if alone_deviation is not None:
        print(f"one_run_agree_pct = {alone_agree:.2f}")
        print(f"one_run_error_pct = {alone_error:.2f}")
        print(f"one_run_drift_uv_per_cycle = {alone_drift * 1e6:.3f}")
    print(f"top_start_error_ps = {top_errors[0] * 1e12:.3f}")
    print(f"top_second_error_ps = {target:.3f}")
    print(f"model_start_error_ps = {errors[-LEAD_CYCLES]:.3f}")
    print(f"model_vctrl_start_v = {start:.5f}")
    print(f"top_vctrl_start_v = {vstart:.5f}")
    print(f"band = {band}")
    print(f"top_s = {top_s:.1f}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    return 0


def main():
    runner.print_cpu_at_exit()
    bench = runner.bench_from_environment()
    if sys.argv[1:] == ["--compare"]:
        return compare_bench(bench)
    return model_bench(bench)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, topstart.StartError, runner.RunError, ValueError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
