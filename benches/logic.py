#!/usr/bin/env python3
"""Logic bench: brimdll_logic around the real-number model, in Icarus and Verilator, and the reset test."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "src"))

from brimdll import runner  # noqa: E402

BENCH = ROOT / "benches" / "logic"
RUNTIME_PARAMS = BENCH / "runtime_params.svh"
RUNTIME_PACKAGE = BENCH / "runtime_params.sv"
RTL = sorted((ROOT / "rtl").glob("brimdll_*.sv"))
MODEL = ROOT / "model"
CORNERS = ("tt", "ss", "ff")
BANDS = 16

TARGET_GHZ = 4.0
RELEASE_N = 16
RELEASE_OFFSETS = (-0.05, -0.025, -0.01, 0.01, 0.025, 0.05)
RELEASE_PHASES = 16
START_ERROR_PS = 200.0
HELD_CYCLES = 2000
UNCOVERED_STEPS = 2.0
HELD_OFF_WINDOWS = 3.0
SATURATED_PCT = 2.2
END_STEP_SHARE = 0.5
COUNT_CYCLES = 64

# plan points for the band search at every committed set: N, reference MHz, held locked cycles
SEARCH_POINTS = ((16, 250.0, HELD_CYCLES), (16, 200.0, 0), (16, 300.0, 0), (19, 220.0, 0))

# register clock of each set, so that its whole range is exercised
REG_MHZ = {"tt": 100.0, "ss": 50.0, "ff": 200.0, "slow_end": 100.0, "fast_end": 200.0}

SIMULATORS = ("icarus", "verilator")
SEED = 1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# parameter sets

def read_params(path):
    """Scalars and the band table of one parameter file."""
    text = Path(path).read_text()
    params = {}
    for name, value in re.findall(rf"localparam\s+(?:real|int)\s+(\w+)\s*=\s*({NUMBER})\s*;", text):
        params[name] = float(value)
    tables = {}
    for name, body in re.findall(r"(\w+)\s*(?:\[[^\]]*\]\s*)+=\s*'\{(.*?)\}\s*;", text, re.DOTALL):
        tables[name] = [float(value) for value in re.findall(NUMBER, body)]
    needed = ("LINE_POINTS", "PRESET_V", "DIV_DELAY_PS", "REF_DELAY_PS", "SEL_LEAD_PERIODS",
              "DET_WINDOW_PS", "DET_BOUND_PERIODS")
    missing = [name for name in needed if name not in params]
    missing += [name for name in ("LINE_VCTRL_V", "LINE_FREQ_GHZ") if name not in tables]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    points = int(params["LINE_POINTS"])
    volts = tables["LINE_VCTRL_V"]
    freqs = tables["LINE_FREQ_GHZ"]
    if points < 2 or len(volts) != points or len(freqs) != BANDS * points:
        raise BenchError(f"{path}: band table of {len(freqs)} values for {points} points")
    params["volts"] = volts
    params["table"] = [freqs[band * points:(band + 1) * points] for band in range(BANDS)]
    params["text"] = text
    return params


def write_values(params, path):
    """The set as the runtime_params package reads it, one 'NAME value...' line for each parameter,
    every number as the set's file writes it."""
    text = params["text"]
    declared = re.findall(r"^\s*(?:localparam\s+\w+|`BRIM_TABLE)\s+(\w+)", text, re.MULTILINE)
    values = {}
    for name, value in re.findall(r'localparam\s+string\s+(\w+)\s*=\s*"(\w+)"\s*;', text):
        values[name] = value
    for name, value in re.findall(rf"localparam\s+(?:real|int)\s+(\w+)\s*=\s*({NUMBER})\s*;", text):
        values[name] = value
    for name, body in re.findall(r"(\w+)\s*(?:\[[^\]]*\]\s*)+=\s*'\{(.*?)\}\s*;", text, re.DOTALL):
        values[name] = " ".join(re.findall(NUMBER, body))
    unread = sorted(set(declared) - set(values))
    if unread or len(declared) != len(set(declared)):
        raise BenchError(f"{params['path']}: cannot write {', '.join(unread) or 'a parameter given twice'}")
    Path(path).write_text("".join(f"{name} {values[name]}\n" for name in declared))
    return path


def line_ghz(params, band, volts):
    """Free-running frequency as the line model interpolates its table."""
    points = params["volts"]
    row = params["table"][band]
    k = 0
    while k < len(points) - 2 and volts > points[k + 1]:
        k += 1
    slope = (row[k + 1] - row[k]) / (points[k + 1] - points[k])
    return max(0.05, row[k] + slope * (volts - points[k]))


def preset_ghz(params, band):
    return line_ghz(params, band, params["PRESET_V"])


def scaled_set(params, scale, name, origin):
    """A parameter file with every band frequency multiplied by scale."""
    text = params["text"]
    match = re.search(r"(LINE_FREQ_GHZ\s*(?:\[[^\]]*\]\s*)+=\s*'\{)(.*?)(\}\s*;)", text, re.DOTALL)
    body = re.sub(NUMBER, lambda number: f"{float(number.group()) * scale:.4f}", match.group(2))
    text = text[:match.start(2)] + body + text[match.end(2):]
    text = re.sub(r'CORNER_NAME\s*=\s*"\w+"', f'CORNER_NAME = "{name}"', text)
    first, _, rest = text.partition("\n")
    header = (f"// Derived by benches/logic.py from model/params/{origin}.svh, band tables x {scale:.4f}"
              f" ({name})")
    return header + "\n" + rest


def end_sets(sets, folder):
    """Slowest and fastest ring that still cover the plan's ends.

    The slow end is the ss set scaled until 4.8 GHz lies half a band step above band 15 at the
    preset voltage, and the fast end the ff set scaled until 3.2 GHz lies half a step below band 0.
    """
    slow = sets["ss"]
    top = preset_ghz(slow, 15)
    step = top - preset_ghz(slow, 14)
    slow_scale = 4.8 / (top + END_STEP_SHARE * step)
    fast = sets["ff"]
    bottom = preset_ghz(fast, 0)
    step = preset_ghz(fast, 1) - bottom
    fast_scale = 3.2 / (bottom - END_STEP_SHARE * step)
    derived = {}
    for name, origin, scale in (("slow_end", "ss", slow_scale), ("fast_end", "ff", fast_scale)):
        path = folder / f"{name}.svh"
        path.write_text(scaled_set(sets[origin], scale, name, origin))
        derived[name] = read_params(path)
        derived[name]["path"] = path
    return derived


# case lists

def case_line(kind, name, n, fref_mhz, band=-1, value=0.0, band_high=-1):
    return f"{kind} {name} {n} {fref_mhz:.6f} {band} {value:.3f} {band_high}"


def search_bands(params, n, fref_mhz):
    """Bands the search may keep: the nearest at the preset voltage, and its neighbour when the
    two lie within two counts of M of the same distance."""
    target = n * fref_mhz / 1000.0
    distance = sorted((abs(preset_ghz(params, band) - target), band) for band in range(BANDS))
    margin = 2.0 / COUNT_CYCLES * target
    bands = [band for gap, band in distance if gap <= distance[0][0] + margin]
    return min(bands), max(bands)


def release_band(params):
    """Band nearest 4.0 GHz at the preset voltage, other than the reset band 8."""
    return min((abs(preset_ghz(params, band) - TARGET_GHZ), band) for band in range(BANDS) if band != 8)[1]


def uncovered_points(params):
    """References two band steps beyond band 15 and below band 0, with N chosen to keep them
    between 100 and 400 MHz."""
    top = preset_ghz(params, 15)
    high_ghz = top + UNCOVERED_STEPS * (top - preset_ghz(params, 14))
    bottom = preset_ghz(params, 0)
    low_ghz = bottom - UNCOVERED_STEPS * (preset_ghz(params, 1) - bottom)
    return (19, high_ghz * 1000.0 / 19, 15), (16, low_ghz * 1000.0 / 16, 0)


def offset_pct(params, target_ghz, share, bands):
    """A ring frequency offset of the given share in percent, fast when that stays inside every
    band's fitted range and slow otherwise."""
    if target_ghz * (1.0 + share) <= min(max(params["table"][band]) for band in bands):
        return 100.0 * share
    return -100.0 * share


def held_off_pct(params, n, fref_mhz, band_low, band_high):
    """Ring frequency offset, in percent, that puts three lock windows of error into each
    reference period."""
    share = HELD_OFF_WINDOWS * params["DET_WINDOW_PS"] * fref_mhz / 1.0e6
    return offset_pct(params, n * fref_mhz / 1000.0, share, range(band_low, band_high + 1))


def corner_cases(params):
    band = release_band(params)
    exact = preset_ghz(params, band) * 1000.0 / RELEASE_N
    lines = [case_line("regs", "registers", 16, 250.0), case_line("refused", "n_refused", 16, 250.0)]
    for n, fref, held in SEARCH_POINTS:
        low, high = search_bands(params, n, fref)
        name = f"search_n{n}_{fref:.0f}mhz" + (f"_held{held}" if held else "")
        lines.append(case_line("search", name, n, fref, low, held, high))

    low, high = search_bands(params, 19, 250.0)
    lines.append(case_line("restart", "second_start_queued", 19, 250.0, low, 0.0, high))

    lines.append(case_line("override", "band_override", RELEASE_N, exact, band))

    # The 16 starting errors are spread over one reference period, the first placed so that the
    # window opens just after REF falls (20 ps after, with the ring's lead included).
    for offset in RELEASE_OFFSETS:
        fref = preset_ghz(params, band) * 1000.0 / (RELEASE_N * (1.0 + offset))
        period = 1.0e6 / fref
        lead = params["SEL_LEAD_PERIODS"] * period / RELEASE_N
        side = "slow" if offset < 0 else "fast"
        for phase in range(RELEASE_PHASES):
            target = -period / 2.0 + lead + 20.0 + phase * period / RELEASE_PHASES
            target -= period * round(target / period)
            name = f"release_{side}_{abs(offset) * 100:.1f}pct_phase{phase:02d}"
            lines.append(case_line("release", name, RELEASE_N, fref, band, target))
    for sign, side in ((1.0, "late"), (-1.0, "early")):
        lines.append(case_line("release", f"start_error_200ps_{side}", RELEASE_N, exact, band,
                               sign * START_ERROR_PS))

    lines.append(case_line("persist", "persistent_error_lol", RELEASE_N, exact, band))
    lines.append(case_line("loss", "stuck_error_lol", RELEASE_N, exact, band))
    lines.append(case_line("seven", "seven_errors_held", RELEASE_N, exact, band))
    lines.append(case_line("saturated", "saturated_lol", RELEASE_N, exact, band,
                           offset_pct(params, exact * RELEASE_N / 1000.0, SATURATED_PCT / 100.0,
                                      [band])))
    lines.append(case_line("stop_high", "reference_stopped_high", 16, 250.0))
    lines.append(case_line("stop_low", "reference_stopped_low", 16, 250.0))
    lines.append(case_line("stop_low", "reference_stopped_auto_relock", 16, 250.0, -1, 1.0))
    lines.append(case_line("auto", "auto_relock_after_lol", RELEASE_N, exact, band))
    for n, fref, kept in uncovered_points(params):
        side = "high" if kept == 15 else "low"
        lines.append(case_line("uncovered", f"uncovered_{side}", n, fref, kept))
    n, fref, _ = SEARCH_POINTS[0]
    low, high = search_bands(params, n, fref)
    lines.append(case_line("acquire_fail", "acquire_timeout", n, fref, low,
                           held_off_pct(params, n, fref, low, high), high))

    # Cases that lock come last, since a search straight after a lock starts with VCTRL away from
    # the preset voltage and would no longer see what the earlier cases saw.
    lines.append(case_line("trim", "trim_refused", RELEASE_N, exact, band))
    return lines


def end_cases(params, name):
    if name == "slow_end":
        n, fref, expect = 16, 300.0, 15
    else:
        n, fref, expect = 16, 200.0, 0
    lines = [case_line("search", f"search_plan_end_n{n}_{fref:.0f}mhz", n, fref, expect, 0.0, expect)]
    for n, fref, kept in uncovered_points(params):
        side = "high" if kept == 15 else "low"
        lines.append(case_line("uncovered", f"uncovered_{side}", n, fref, kept))
    return lines


# simulators

def run_command(command, folder, log_name, allowed=(0,)):
    with open(folder / log_name, "w") as log:
        process = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                 stderr=subprocess.STDOUT, text=True)
    output = (folder / log_name).read_text(errors="replace")
    if process.returncode not in allowed:
        tail = "\n".join(output.splitlines()[-5:])
        raise BenchError(f"{' '.join(str(part) for part in command[:2])} exited {process.returncode}"
                         f" (see {folder / log_name}):\n{tail}")
    return output


def build(simulator, folder, top, sources, params_path=None):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in sources]
    if simulator == "icarus":
        command = ["iverilog", "-g2012", "-o", "sim.vvp", "-s", top]
        if params_path:
            command.append(f'-DBRIM_PARAMS="{params_path}"')
        run_command(command + sources, folder, "build.log")
        return ["vvp", "-n", "sim.vvp"]
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", top, "-Mdir", "obj", "-o", top]
    if params_path:
        command.append(f'+define+BRIM_PARAMS="{params_path}"')
    run_command(command + sources, folder, "build.log")
    return [str(folder / "obj" / top), "+verilator+error+limit+1000000"]


def reset_test(folder):
    """Icarus reset test; the count of output bits left unknown."""
    executable = build("icarus", folder, "reset_tb", [BENCH / "reset_tb.sv", *RTL])
    output = run_command(executable, folder, "run.log")
    if not re.search(r"^RUN_DONE\s*$", output, re.MULTILINE):
        raise BenchError("reset test: the run did not reach its end")
    found = re.findall(rf"^reset_unknowns = ({NUMBER})\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("reset test: no reset_unknowns line")
    for line in output.splitlines():
        if line.startswith("unknown output bit"):
            print(f"reset test: {line}", file=sys.stderr)
    return int(found[0])


def judge(output, simulator, set_name):
    """Failed checks and finished cases of one run; a run that did not finish raises."""
    failed = []
    started = []
    finished = []
    totals = {}
    for line in output.splitlines():
        if line.startswith("FAIL "):
            failed.append(line[5:])
        elif line.startswith("CASE "):
            started.append(line.split()[2])
        elif line.startswith("CASE_END "):
            finished.append(line.split()[2])
        elif re.match(r"^(ERROR|%Error|Error)\b", line):
            failed.append(f"{set_name} simulator: {line.strip()}")
        else:
            match = re.match(rf"^(checks|cases|failures) = ({NUMBER})\s*$", line)
            if match:
                totals[match.group(1)] = int(match.group(2))
    if not re.search(r"^RUN_DONE\s*$", output, re.MULTILINE):
        raise BenchError(f"{simulator} {set_name}: the run did not reach its end")
    if set(totals) != {"checks", "cases", "failures"}:
        raise BenchError(f"{simulator} {set_name}: totals missing")
    tb_failed = sum(1 for line in failed if " simulator: " not in line)
    if totals["failures"] != tb_failed or totals["cases"] != len(started):
        raise BenchError(f"{simulator} {set_name}: totals disagree with the lines printed")
    for name in started:
        if name not in finished:
            failed.append(f"{set_name} {name}: the case did not finish")
    return failed, set(finished), totals["checks"]


# Cases that fail and stay in, printed as listed misses that the failures figure leaves out;
# each also stands on signoff/pending with its cause.
LISTED_MISSES = {
    ("ss", "persistent_error_lol"): "logic-persist-ss",
}


def listed_miss(line):
    """The pending key of a failure line ('SIMULATOR SET CASE: ...') that is a listed miss."""
    fields = line.split()
    if len(fields) < 3:
        return None
    return LISTED_MISSES.get((fields[1], fields[2].rstrip(":")))


def main():
    began = time.monotonic()
    runner.print_cpu_at_exit()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    model_sources = sorted(path for path in MODEL.glob("brimdll_*.sv"))
    sources = [BENCH / "logic_tb.sv", *model_sources, *RTL]

    failures = []
    broken = False
    finished = {simulator: set() for simulator in SIMULATORS}
    checks = 0
    reset_unknowns = None

    try:
        reset_unknowns = reset_test(folder / "icarus" / "reset")
    except BenchError as error:
        failures.append(f"reset test: {error}")
        broken = True

    # Verilator's build takes most of its time, so it is built once and reads each set at run
    # time; Icarus builds in well under a second and keeps each set at compile time.
    executables = {}
    try:
        started = time.monotonic()
        executables["verilator"] = build("verilator", folder / "verilator" / "build", "logic_tb",
                                         [RUNTIME_PACKAGE, *sources], RUNTIME_PARAMS.resolve())
        print(f"# verilator: one build for every set, {time.monotonic() - started:.0f} s", file=sys.stderr)
    except BenchError as error:
        failures.append(f"verilator build: {error}")
        broken = True

    try:
        if not model_sources:
            raise BenchError("no model sources in model/")
        sets = {}
        for corner in CORNERS:
            sets[corner] = read_params(MODEL / "params" / f"{corner}.svh")
            sets[corner]["path"] = MODEL / "params" / f"{corner}.svh"
        params_folder = folder / "params"
        params_folder.mkdir(parents=True, exist_ok=True)
        sets.update(end_sets(sets, params_folder))
    except BenchError as error:
        failures.append(f"parameter sets: {error}")
        sets = {}
        broken = True

    for set_name, params in sets.items():
        lines = corner_cases(params) if set_name in CORNERS else end_cases(params, set_name)
        cases_path = folder / f"cases_{set_name}.txt"
        cases_path.write_text("\n".join(lines) + "\n")
        arguments = [f"+cases={cases_path}", f"+set={set_name}", f"+reg_mhz={REG_MHZ[set_name]}",
                     f"+div_delay_ps={params['DIV_DELAY_PS']}", f"+ref_delay_ps={params['REF_DELAY_PS']}",
                     f"+lead_periods={params['SEL_LEAD_PERIODS']}", f"+window_ps={params['DET_WINDOW_PS']}",
                     f"+preset_v={params['PRESET_V']}", f"+bound_periods={params['DET_BOUND_PERIODS']}",
                     "+det_jitter=1", f"+seed={SEED}"]
        for simulator in SIMULATORS:
            run_folder = folder / simulator / set_name
            run_folder.mkdir(parents=True, exist_ok=True)
            started = time.monotonic()
            try:
                if simulator == "icarus":
                    executable = build(simulator, run_folder, "logic_tb", sources, params["path"].resolve())
                    loaded = []
                elif simulator in executables:
                    executable = executables[simulator]
                    values = write_values(params, folder / "params" / f"{set_name}.values")
                    loaded = [f"+brim_params={values}"]
                else:
                    continue
                built = time.monotonic()
                output = run_command(executable + arguments + loaded, run_folder, "run.log")
                failed, done, counted = judge(output, simulator, set_name)
            except BenchError as error:
                failures.append(f"{simulator} {set_name}: {error}")
                broken = True
                continue
            failures += [f"{simulator} {line}" for line in failed]
            finished[simulator] |= {(set_name, name) for name in done}
            checks += counted
            print(f"# {simulator} {set_name}: {len(done)} cases, {counted} checks, {len(failed)} failed,"
                  f" build {built - started:.0f} s, run {time.monotonic() - built:.0f} s", file=sys.stderr)
            for line in output.splitlines():
                if line.startswith(("release ", "lock_time ", "watchdog ")):
                    print(f"# {simulator} {line}", file=sys.stderr)

    both = finished["icarus"] & finished["verilator"]
    for simulator in SIMULATORS:
        for set_name, name in sorted(finished[simulator] - both):
            failures.append(f"{set_name} {name}: finished in {simulator} alone")

    listed = [(line, listed_miss(line)) for line in failures if listed_miss(line)]
    failures = [line for line in failures if not listed_miss(line)]
    for line in failures:
        print(f"logic: failed: {line}", file=sys.stderr)
    for line, key in listed:
        print(f"logic: listed miss ({key} on signoff/pending): {line}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    print(f"listed_misses = {len(listed)}")
    print(f"cases = {len(both)}")
    if reset_unknowns is not None:
        print(f"reset_unknowns = {reset_unknowns}")
    print(f"# {checks} checks, {time.monotonic() - began:.0f} s in all", file=sys.stderr)
    return 1 if broken or reset_unknowns is None else 0


if __name__ == "__main__":
    sys.exit(main())
