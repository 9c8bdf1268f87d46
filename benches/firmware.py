#!/usr/bin/env python3
"""Firmware bench: the C bring-up code through Verilator against brimdll_logic and the model."""

import os
import subprocess
import sys
import time
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "src"))

import logic  # noqa: E402
from brimdll import runner  # noqa: E402
from brimdll.firmware_log import FirmwareLogError, parse_run  # noqa: E402

FIRMWARE = ROOT / "firmware"
HARNESS = BENCHES / "firmware"
MODEL = ROOT / "model"
RTL = sorted((ROOT / "rtl").glob("brimdll_*.sv"))

CFLAGS = ["-std=c11", "-O2", "-Wall", "-Wextra", "-Werror"]

# searches at the plan's points, with the N = 19 point through a lock wait that first times out
SEARCH_POINTS = ((16, 250.0), (16, 200.0), (16, 300.0))
WAIT_POINT = (19, 220.0)
RELOCK_POINT = (16, 250.0)

# the logic bench's plan ends for its derived sets: N, reference MHz, band
PLAN_ENDS = {"slow_end": (16, 300.0, 15), "fast_end": (16, 200.0, 0)}


def case_line(kind, name, n, fref_mhz, band_low=-1, band_high=-1):
    return f"{kind} {name} {n} {fref_mhz:.6f} {band_low} {band_high}"


def uncovered_lines(params):
    lines = []
    for n, fref, band in logic.uncovered_points(params):
        side = "high" if band == 15 else "low"
        lines.append(case_line("uncovered", f"uncovered_{side}", n, fref, band, band))
    return lines


def corner_cases(params):
    lines = [case_line("reset", "reset", 16, 250.0)]
    for n, fref in SEARCH_POINTS:
        low, high = logic.search_bands(params, n, fref)
        lines.append(case_line("search", f"search_n{n}_{fref:.0f}mhz", n, fref, low, high))
    n, fref = WAIT_POINT
    low, high = logic.search_bands(params, n, fref)
    lines.append(case_line("lock_wait", f"lock_wait_n{n}_{fref:.0f}mhz", n, fref, low, high))
    n, fref = RELOCK_POINT
    lines.append(case_line("relock_low", "relock_reference_low", n, fref))
    lines.append(case_line("relock_high", "relock_reference_high", n, fref))
    lines += uncovered_lines(params)

    # last, so that the earlier cases keep the history they had before it
    n, fref = SEARCH_POINTS[0]
    low, high = logic.search_bands(params, n, fref)
    return lines + [case_line("trim", "trim_refused", n, fref, low, high)]


def end_cases(params, set_name):
    n, fref, band = PLAN_ENDS[set_name]
    lines = [case_line("search", f"search_plan_end_n{n}_{fref:.0f}mhz", n, fref, band, band)]
    return lines + uncovered_lines(params)


def build_firmware(folder):
    """The bring-up code with gcc into a static library."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(FIRMWARE.glob("*.c"))
    if not sources:
        raise logic.BenchError("no C sources in firmware/")
    objects = []
    for source in sources:
        target = folder / f"{source.stem}.o"
        logic.run_command(["gcc", *CFLAGS, "-c", str(source), "-o", str(target)], folder,
                          f"{source.stem}.log")
        objects.append(str(target))
    library = folder / "libbrimdll.a"
    library.unlink(missing_ok=True)
    logic.run_command(["ar", "rcs", str(library), *objects], folder, "ar.log")
    return library


def build_harness(folder, library):
    """One build for every parameter set, which the model reads at run time."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [logic.RUNTIME_PACKAGE, HARNESS / "firmware_harness.sv", *sorted(MODEL.glob("brimdll_*.sv")), *RTL,
               HARNESS / "harness.cpp", library]
    command = ["verilator", "--cc", "--exe", "--build", "--timing", "-j", str(runner.processes()),
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "firmware_harness",
               "-Mdir", "obj", "-o", "harness", "-CFLAGS", f"-I{FIRMWARE}",
               f'+define+BRIM_PARAMS="{logic.RUNTIME_PARAMS.resolve()}"']
    logic.run_command(command + [str(path) for path in sources], folder, "build.log")
    return folder / "obj" / "harness"


def main():
    began = time.monotonic()
    runner.print_cpu_at_exit()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        print("firmware: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    failures = []
    broken = False
    cases = 0
    sets = {}
    library = None

    try:
        started = time.monotonic()
        library = build_firmware(folder / "firmware")
        print(f"# firmware built with gcc {' '.join(CFLAGS)} in {time.monotonic() - started:.1f} s",
              file=sys.stderr)
        for corner in logic.CORNERS:
            path = MODEL / "params" / f"{corner}.svh"
            sets[corner] = logic.read_params(path)
            sets[corner]["path"] = path
        (folder / "params").mkdir(parents=True, exist_ok=True)
        sets.update(logic.end_sets(sets, folder / "params"))
    except (logic.BenchError, OSError) as error:
        failures.append(f"set-up: {error}")
        broken = True
        sets = {}

    build_seconds = 0.0
    run_seconds = 0.0
    executable = None
    if sets:
        started = time.monotonic()
        try:
            executable = build_harness(folder / "harness", library)
        except logic.BenchError as error:
            failures.append(f"harness build: {error}")
            broken = True
            sets = {}
        build_seconds = time.monotonic() - started
        print(f"# harness: one Verilator build for every set, {build_seconds:.1f} s", file=sys.stderr)

    for set_name, params in sets.items():
        lines = corner_cases(params) if set_name in logic.CORNERS else end_cases(params, set_name)
        run_folder = folder / set_name
        run_folder.mkdir(parents=True, exist_ok=True)
        cases_path = run_folder / "cases.txt"
        cases_path.write_text("\n".join(lines) + "\n")
        arguments = [f"+cases={cases_path}", f"+set={set_name}", f"+reg_mhz={logic.REG_MHZ[set_name]}",
                     "+det_jitter=1", f"+seed={logic.SEED}", "+verilator+error+limit+1000000"]
        started = time.monotonic()
        try:
            values = logic.write_values(params, folder / "params" / f"{set_name}.values")
            output = logic.run_command([str(executable), *arguments, f"+brim_params={values}"], run_folder,
                                       "run.log")
            finished = time.monotonic()
            run = parse_run(output, set_name)
        except (logic.BenchError, FirmwareLogError) as error:
            failures.append(f"{set_name}: {error}")
            broken = True
            continue
        run_seconds += finished - started
        failures += [f"{set_name} {line}" for line in run.failures]
        cases += len(run.cases)
        expected = len(lines)
        if len(run.cases) != expected:
            failures.append(f"{set_name}: {len(run.cases)} cases finished of {expected}")
        print(f"# {set_name}: {len(run.cases)} cases, {len(run.failures)} failed, run {finished - started:.1f} s",
              file=sys.stderr)
        for case in run.cases:
            lock = f", lock {case.lock_us:.3f} us" if case.lock_us is not None else ""
            status = f", STATUS {case.status:02x}" if case.status is not None else ""
            returned = " ".join(f"{function.split('(')[0]}={result}" for function, result, _ in case.calls)
            print(f"# {set_name} {case.name}: {'pass' if case.passed else 'FAIL'}, band {case.band}{lock}"
                  f"{status}, {case.sim_us:.2f} us simulated, {case.wall_s:.2f} s; {returned}",
                  file=sys.stderr)

    for line in failures:
        print(f"firmware: failed: {line}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    print(f"cases = {cases}")
    print(f"# Verilator builds {build_seconds:.0f} s, runs {run_seconds:.1f} s, {time.monotonic() - began:.0f} s"
          " in all", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
