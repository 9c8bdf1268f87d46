#!/usr/bin/env python3
"""Select-window bench: SEL's margins against FB and REF and the stretch after injection, in lock."""

import concurrent.futures
import dataclasses
import json
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import lock  # noqa: E402
from brimdll import lockmeas, runner, waveform  # noqa: E402

# name, N and reference frequency of each point
POINTS = (
    ("f3g2", 16, 200e6),
    ("f4g0", 16, 250e6),
    ("f4g8", 19, 4.8e9 / 19),
)

# windows after injection is enabled, the margins over the last few; SELWINDOW_WINDOWS runs
# longer for a look at the settling
WINDOWS = int(os.environ.get("SELWINDOW_WINDOWS", 6))
HELD = 4

# free-running top within this share of the target; the first guess comes from the committed table
TOLERANCE = 2e-4
TUNE_TRIES = 5

# The bias still settles after lock.frequency's 3.5 ns, so its reading is about 0.15 % fast at
# 3.2 GHz and a loop started there opens 6 ps late. The settled period of a fit from 1.5 ns on
# came within 0.1 ps of the closed loop's at tt.
SETTLE_FROM = 1.5e-9


# Committed tuning points, one file a corner, written by make selwindow-points. A point stands
# only when its run repeats the committed run's FB, REF and SEL rises up to the first window
# within REPEAT; a frequency off by the whole tuning tolerance moves the rise at 5 ns by 1 ps.
# SELWINDOW_TUNE=1 tunes every point as if none were committed.
POINTS_DIR = ROOT / "benches" / "points"
REPEAT = 0.05e-12
EARLY = ("fb", "ref", "sel")


class BenchError(Exception):
    pass


def settled_frequency(bench, band, vctrl, ndiv):
    """Free-running frequency in GHz that the top settles to, with injection off."""
    name = f"tune_n{ndiv}_b{band:02d}_{round(vctrl * 1e4):04d}"
    waves, _, _ = lock.simulate(bench, name, band, vctrl, lock.TUNE_STOP, ndiv=ndiv)
    period, _ = fit.settled_period(lock.rises(bench, waves, "fb"), SETTLE_FROM)
    return 1e-9 / period


def table_guess(table, band, target):
    """VCTRL for the target in one band of the committed table, and the band's slope there."""
    row = table[band]
    vctrl = float(np.interp(target, row, fit.LINE_VCTRL_V))
    slopes = np.diff(row) / np.diff(fit.LINE_VCTRL_V)
    segment = int(np.clip(np.searchsorted(fit.LINE_VCTRL_V, vctrl) - 1, 0, len(slopes) - 1))
    return vctrl, float(slopes[segment])


def next_vctrl(points, target, slope):
    """Secant step on the last two (VCTRL, GHz) points, or a step along the slope from one."""
    (v1, f1) = points[-1]
    if len(points) == 1 or points[-2][1] == f1:
        return v1 + (target - f1) / slope
    (v2, f2) = points[-2]
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def tune(bench, table, target, ndiv):
    """Band and VCTRL at which the top runs free at the target, from the table's guess on.

    A step that leaves the control range moves to the next band up or down.
    """
    band, _ = fit.lock_point(table, target)
    tried = set()
    while band not in tried:
        tried.add(band)
        vctrl, slope = table_guess(table, band, target)
        points = []
        for _ in range(TUNE_TRIES):
            points.append((vctrl, settled_frequency(bench, band, vctrl, ndiv)))
            if abs(points[-1][1] - target) < TOLERANCE * target:
                if len(points) > 1:
                    slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
                return band, vctrl, slope
            vctrl = next_vctrl(points, target, slope)
            if not lock.VCTRL_LOW <= vctrl <= lock.VCTRL_HIGH:
                break
        else:
            raise BenchError(f"{target:.3f} GHz not reached in band {band} after {TUNE_TRIES} runs: "
                             f"{points[-1][1]:.4f} GHz at {points[-1][0]:.4f} V")
        band = min(max(band + (1 if vctrl > lock.VCTRL_HIGH else -1), 0), fit.BANDS - 1)
    raise BenchError(f"no band near the committed one reaches {target:.3f} GHz")


def complete_windows(sel_rises, sel_falls, fb_rises, fb_falls, after):
    """SEL rises after ``after`` whose window closes and is followed by an FB fall and two FB
    rises."""
    sel_rises = np.asarray(sel_rises, dtype=float)
    sel_falls = np.asarray(sel_falls, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    fb_falls = np.asarray(fb_falls, dtype=float)
    kept = []
    for rise in sel_rises[sel_rises > after]:
        closes = sel_falls[sel_falls > rise]
        if not len(closes) or not len(fb_falls[fb_falls > closes[0]]):
            continue
        if len(fb_rises[fb_rises > rise]) >= 2:
            kept.append(rise)
    return np.array(kept)


def own_edge(fb_rises, opening, periods=3):
    """The ring's own FB rise in the window that opens at ``opening``: the last rise before it
    plus the mean of the ``periods`` free-running periods before that.

    The edge must fall within half a period after the opening.
    """
    before = np.asarray(fb_rises, dtype=float)
    before = before[before < opening]
    if len(before) < periods + 1:
        raise ValueError(f"{len(before)} FB rises before the first window, {periods + 1} needed")
    period = float(np.mean(np.diff(before[-periods - 1:])))
    own = before[-1] + period
    if not opening < own < opening + period / 2:
        raise ValueError(f"the ring's own edge at {own * 1e9:.4f} ns is not within half a period "
                         f"after the first window opens at {opening * 1e9:.4f} ns")
    return own


def stretch_from_ref(fb_rises, ref_rises, windows, median):
    """Signed deviation, largest in size, of the period from REF's rise in each window to the FB
    rise after the ring's own edge.

    The stretch counts the period from FB's own edge, so it holds the window error as well; this
    one leaves the error out and keeps what the mux and SEL add.
    """
    fb_rises = np.asarray(fb_rises, dtype=float)
    ref_rises = np.asarray(ref_rises, dtype=float)
    deviations = []
    for rise in windows:
        ref = ref_rises[ref_rises > rise][0]
        following = fb_rises[fb_rises > rise][1]
        deviations.append(following - ref - median)
    return float(max(deviations, key=abs))


def tuned_plan(bench, table, name, ndiv, fref):
    """Band, VCTRL and REF's delay for the held run, from tuning runs and a start run."""
    target = ndiv * fref / 1e9
    tref = 1 / fref
    band, vctrl, slope = tune(bench, table, target, ndiv)

    # REF on the ring's own edge in the first window. lock.start_point holds REF high there, so
    # the mux cuts the ring's pulse short as the window opens, and at ff (3.2 GHz) the FB rise
    # that follows lands after the window. We take the edge the ring would give with REF low
    # instead: the last FB rise before the window plus one free-running period.
    t_open, _, delay, _ = lock.start_point(bench, band, vctrl, ndiv)
    start = waveform.load_wrdata(bench.folder / "start" / "lock.txt", lock.VECTORS)
    try:
        own = own_edge(lock.rises(bench, start, "fb"), t_open)
    except ValueError as problem:
        raise BenchError(f"{name}: {problem}") from None
    return {"ndiv": ndiv, "fref": fref, "band": band, "vctrl": vctrl, "kvco": slope,
            "t_open": t_open, "own": own, "delay": delay,
            "refdelay": (own - delay - 12.5e-12) % tref}


def early_rises(bench, waves, t_open, tref):
    """FB, REF and SEL rises of a held run up to half a reference period after the first window
    opens."""
    return {edge: [float(t) for t in lock.rises(bench, waves, edge) if t < t_open + tref / 2]
            for edge in EARLY}


def repeat_gap(committed, measured):
    """Largest difference between the committed and the measured early rises, or None when
    they don't pair up."""
    gap = 0.0
    for edge in EARLY:
        old = np.asarray(committed[edge], dtype=float)
        new = np.asarray(measured[edge], dtype=float)
        if old.shape != new.shape or old.ndim != 1 or not len(old):
            return None
        if not (np.all(np.isfinite(old)) and np.all(np.isfinite(new))):
            raise ValueError(f"a committed or measured {edge.upper()} rise is not finite")
        gap = max(gap, float(np.max(np.abs(new - old))))
    return gap


def held_run(bench, plan, run_name):
    """The top held at the plan's point, the margins and the stretch over the last windows."""
    tref = 1 / plan["fref"]
    t_open = plan["t_open"]
    tstop = t_open + (WINDOWS - 0.5) * tref
    hold_from = t_open + (WINDOWS - HELD - 0.5) * tref
    waves, _, seconds = lock.simulate(
        bench, run_name, plan["band"], plan["vctrl"], tstop, hold_from=hold_from, refamp=1.0,
        refdelay=plan["refdelay"], injen_at=lock.ENABLE_AT, tref=tref, ndiv=plan["ndiv"])
    name = bench.folder.name

    ref_rises = lock.rises(bench, waves, "ref")
    fb_rises = lock.rises(bench, waves, "fb")
    fb_falls = lock.rises(bench, waves, "fb", "fall")
    sel_rises = lock.rises(bench, waves, "sel")
    sel_falls = lock.rises(bench, waves, "sel", "fall")

    # every window after the first holds one FB and one REF rise; margins over the last ones
    windows = complete_windows(sel_rises, sel_falls, fb_rises, fb_falls, t_open + tref / 2)
    held = windows[windows > hold_from]
    if len(held) != HELD:
        raise BenchError(f"{name}: {len(held)} complete windows after {hold_from * 1e9:.3f} ns, "
                         f"{HELD} expected")
    try:
        lockmeas.window_margins(windows, sel_falls, fb_rises, fb_falls, ref_rises)
        margins = lockmeas.window_margins(held, sel_falls, fb_rises, fb_falls, ref_rises)
        _, errors = lockmeas.window_errors(held, ref_rises, fb_rises, tref)
        injected = [fb_rises[fb_rises > rise][0] for rise in held]
        stretch = lockmeas.period_stretch(fb_rises[fb_rises > hold_from - tref], injected)
    except ValueError as problem:
        raise BenchError(f"{name}: {problem}") from None
    periods = np.diff(fb_rises[fb_rises > hold_from - tref])
    from_ref = stretch_from_ref(fb_rises, ref_rises, held, float(np.median(periods)))
    return {"band": plan["band"], "vctrl": plan["vctrl"], "kvco": plan["kvco"],
            "target": plan["ndiv"] * plan["fref"] / 1e9,
            "margins": margins, "stretch": stretch, "from_ref": from_ref, "errors": errors,
            "period": float(np.median(periods)), "cycle_seconds": seconds * tref / tstop,
            "early": early_rises(bench, waves, t_open, tref)}


def point_run(bench, table, name, ndiv, fref, committed=None):
    """One point held in lock, at the committed plan when its run repeats the committed one."""
    began = time.monotonic()
    bench = dataclasses.replace(bench, folder=bench.folder / name)
    result = None
    if committed is not None:
        if committed["ndiv"] != ndiv or committed["fref"] != fref:
            print(f"# {name}: the committed point is for another frequency; tuning", file=sys.stderr)
        else:
            try:
                result = held_run(bench, committed, "committed")
                gap = repeat_gap(committed["early"], result["early"])
                said = "other edges" if gap is None else f"{gap * 1e12:.3f} ps apart"
            except (BenchError, lock.BenchError) as problem:
                result, gap, said = None, None, str(problem)
            if gap is None or gap > REPEAT:
                print(f"# {name}: the committed point's run did not repeat ({said}); tuning",
                      file=sys.stderr)
                result = None
            else:
                plan = committed
    if result is None:
        plan = tuned_plan(bench, table, name, ndiv, fref)
        result = held_run(bench, plan, "run")
    result["tuned"] = committed is None or plan is not committed
    result["plan"] = {key: value for key, value in plan.items() if key != "early"}
    result["plan"]["early"] = result["early"]
    result["minutes"] = (time.monotonic() - began) / 60
    return result


def read_points(path, bench):
    """Committed plans of the bench's corner by point name; none when the file is missing or
    was made with other corner parameters (a doubled-wire run, for example)."""
    if not path.exists():
        return {}
    try:
        data = json.loads(path.read_text())
        if data["corner"] != bench.corner:
            raise BenchError(f"{path} holds the points of {data['corner']}, not {bench.corner}")
        if data["params"] != bench.params:
            print(f"# {path.name} was made with {data['params']}; tuning", file=sys.stderr)
            return {}
        points = data["points"]
        for name, plan in points.items():
            for key in ("ndiv", "fref", "band", "vctrl", "kvco", "t_open", "refdelay"):
                if not isinstance(plan[key], (int, float)) or not np.isfinite(plan[key]):
                    raise BenchError(f"{path}: {name} {key} is not a number")
            for edge in EARLY:
                if not all(isinstance(t, (int, float)) for t in plan["early"][edge]):
                    raise BenchError(f"{path}: {name} has an early {edge} rise that is not a number")
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as problem:
        raise BenchError(f"{path} is garbled: {problem!r}") from None
    return points


def main():
    began = time.monotonic()
    try:
        runner.print_cpu_at_exit()
        bench = runner.bench_from_environment()
    except runner.RunError as problem:
        raise BenchError(str(problem)) from None
    committed = fit.read_svh(ROOT / "model" / "params" / f"{bench.corner}.svh")
    table = np.array(committed["LINE_FREQ_GHZ"], dtype=float).reshape(fit.BANDS, -1)
    points = {}
    if os.environ.get("SELWINDOW_TUNE", "0") != "1":
        points = read_points(POINTS_DIR / f"selwindow_{bench.corner}.json", bench)

    with concurrent.futures.ThreadPoolExecutor(runner.processes()) as pool:
        futures = {name: pool.submit(point_run, bench, table, name, ndiv, fref, points.get(name))
                   for name, ndiv, fref in POINTS}
        results = {}
        failures = []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (BenchError, lock.BenchError, fit.FitError, ValueError) as problem:
                failures.append(f"{name}: {problem}")

    # the plans of this run, for make selwindow-points
    (bench.folder / "points.json").write_text(json.dumps(
        {"generator": "benches/selwindow.py, copied in by make selwindow-points",
         "corner": bench.corner, "params": bench.params,
         "points": {name: result["plan"] for name, result in results.items()}},
        indent=1, default=float) + "\n")

    for name, result in results.items():
        print(f"{name}_tuned = {int(result['tuned'])}")
        print(f"{name}_band = {result['band']}")
        print(f"{name}_vctrl_v = {result['vctrl']:.4f}")
        print(f"{name}_kvco_ghz_per_v = {result['kvco']:.3f}")
        print(f"{name}_period_ps = {result['period'] * 1e12:.3f}")
        print(f"{name}_error_max_ps = {max(abs(result['errors'])) * 1e12:.2f}")
        for margin in lockmeas.MARGINS:
            print(f"{name}_{margin}_ps = {result['margins'][margin] * 1e12:.2f}")
        print(f"{name}_stretch_ps = {abs(result['stretch']) * 1e12:.3f}")
        print(f"{name}_stretch_signed_ps = {result['stretch'] * 1e12:.3f}")
        print(f"{name}_stretch_from_ref_ps = {result['from_ref'] * 1e12:.3f}")
        print(f"{name}_cycle_seconds = {result['cycle_seconds']:.2f}")
        print(f"{name}_minutes = {result['minutes']:.1f}")
    if failures:
        raise BenchError("; ".join(failures))

    # worst of the three points
    for margin in lockmeas.MARGINS:
        worst = min(result["margins"][margin] for result in results.values())
        print(f"{margin}_ps = {worst * 1e12:.2f}")
    worst = max(abs(result["stretch"]) for result in results.values())
    print(f"stretch_ps = {worst * 1e12:.3f}")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, lock.BenchError, fit.FitError, ValueError) as problem:
        print(f"select-window bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
