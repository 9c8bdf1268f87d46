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
from brimdll import loopgain, runner  # noqa: E402

N_VALUES = (16, 17, 18, 19)
FREF_MHZ = (200.0, 300.0)
FOUT_GHZ = (3.2, 4.8)
PLAN_STEP_MHZ = 10.0
PLAN_PHASES = 4
SWEEP_STEP_MHZ = 5.0
SWEEP_PHASES = 2
PROCESSES = 2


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
    command = ["verilator", "--binary", "--timing", "-O2", "--build-jobs", "2",
               "--timescale", "1ps/1fs", "-Wno-fatal", f"+define+BRIM_PARAMS=\"{params_path}\"",
               "--top-module", "plan_tb", "-Mdir", str(folder), "-o", "plan", *sources]
    result = subprocess.run(command, cwd=bench.folder, capture_output=True, text=True)
    (bench.folder / "plan_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the Verilator build of model/plan_tb.sv failed (see {bench.folder}/plan_build.log)")
    return folder / "plan"


FIELDS = ("lock_time_us", "band", "fail", "residual_ps", "assertions")


def plan_run(binary, n, fref_mhz, phase_ps, seed):
    arguments = [str(binary), f"+n={n}", f"+fref_mhz={fref_mhz}", f"+phase_ps={phase_ps:.3f}",
                 f"+seed={seed}", "+verilator+error+limit+100000"]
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


def run_plan(binary, points, phases):
    jobs = []
    with ThreadPoolExecutor(PROCESSES) as pool:
        for index, (n, fref) in enumerate(points):
            tref_ps = 1e6 / fref
            for phase in range(phases):
                jobs.append(((n, fref, phase), pool.submit(plan_run, binary, n, fref,
                                                           phase * tref_ps / phases, index + 1)))
        return [(key, job.result()) for key, job in jobs]


def summarise(results, label):
    """Worst lock time in us (inf when a run failed) and lines that name each failure."""
    worst = 0.0
    problems = []
    for (n, fref, phase), values in results:
        if values["fail"] or not math.isfinite(values["lock_time_us"]) or values["assertions"]:
            worst = math.inf
            problems.append(f"{label}: N={n} {fref} MHz phase {phase}: fail {values['fail']:.0f}, "
                            f"{values['assertions']:.0f} assertions")
        else:
            worst = max(worst, values["lock_time_us"])
    return worst, problems


def model_bench(bench):
    started = time.monotonic()
    params, checks = fit.fit(bench)
    noise_started = time.monotonic()
    noise_figures = fit.noise_budget(bench, params)
    noise_s = time.monotonic() - noise_started
    params = fit.with_jitter(params, noise_figures)
    params_path = bench.folder / "params.svh"
    params_path.write_text(fit.svh_text(params, bench.folder))

    committed = ROOT / "model" / "params" / f"{bench.corner}.svh"
    drift, drift_name = fit.drift_pct(fit.read_svh(params_path), fit.read_svh(committed))

    plan_started = time.monotonic()
    binary = verilator_build(bench, params_path)
    plan = run_plan(binary, plan_points(), PLAN_PHASES)
    sweep = run_plan(binary, sweep_points(), SWEEP_PHASES)
    plan_s = time.monotonic() - plan_started
    plan_worst, plan_problems = summarise(plan, "plan")
    sweep_worst, sweep_problems = summarise(sweep, "sweep")

    gains = loopgain.plan_gains(params, fit.DEFAULT_TRIM, N_VALUES, FREF_MHZ, FOUT_GHZ)
    bandwidth = max(loopgain.bandwidth_hz(g, fref * 1e6) for g, fref in gains) / 1e6
    g_values = [g for g, _ in gains]

    for problem in plan_problems + sweep_problems:
        print(problem, file=sys.stderr)
    if drift_name:
        print(f"# largest fit drift in {drift_name}", file=sys.stderr)
    lock_time = max(plan_worst, sweep_worst)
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


def compare_bench(bench):
    raise BenchError("the compare bench is not built yet")


def main():
    bench = runner.bench_from_environment()
    if sys.argv[1:] == ["--compare"]:
        return compare_bench(bench)
    return model_bench(bench)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, runner.RunError, ValueError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
