#!/usr/bin/env python3
"""Closed loop of the whole top whose first select window opens just after REF falls."""

import argparse
import concurrent.futures
import io
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

import lock  # noqa: E402
from brimdll import lockmeas, runner, spur, waveform  # noqa: E402

# detector nodes saved beside the lock bench's own
EXTRA = {"up": "xtop.up", "dn": "xtop.dn", "boundb": "xtop.xpd.boundb"}
VECTORS = (*lock.VECTORS, *EXTRA)

# lock detection of the logic, in reference cycles
LOCK_CLEAN = 32
LOL_COUNT = 4
LOL_SPAN = 16

# the probe: REF high from 1 to 4.5 ns, so one run gives both delays of the buffer
PROBE_RISE = 1e-9
PROBE_TREF = 7e-9


def deck_text():
    """The lock deck with the detector nodes added to its save and wrdata lines."""
    text = lock.DECK.read_text()
    nodes = " ".join(f"v({node})" for node in EXTRA.values())
    lines = []
    for line in text.splitlines():
        if line.startswith("save ") or line.startswith("wrdata lock.txt "):
            line = f"{line} {nodes}"
        lines.append(line)
    if sum(nodes in line for line in lines) != 2:
        raise lock.BenchError(f"{lock.DECK}: no single save and wrdata line to extend")
    return "\n".join(lines) + "\n"


def simulate(bench, name, band, vctrl, tstop, hold_from, refdelay, tref=lock.TREF, reuse=False):
    folder = bench.folder / name
    if reuse and (folder / "lock.txt").exists():
        log = (folder / f"{name}.log").read_text(errors="replace")
        try:
            values = runner.check(log, name, ["ivdd"])
        except runner.RunError as problem:
            raise lock.BenchError(str(problem)) from None
        return waveform.load_wrdata(folder / "lock.txt", VECTORS), values["ivdd"], float("nan")
    runner.prepare(folder, bench.pdk)
    params = {"band": band, "trim": lock.TRIM, "vctrl0": vctrl, "refamp": bench.vdd,
              "refdelay": refdelay, "injen_at": lock.ENABLE_AT, "tref": tref,
              "rcontrol": lock.CONTROL_OHMS}
    csparams = {"tstop": tstop, "tmax": lock.TMAX.get(bench.corner, min(lock.TMAX.values())),
                "hold_from": hold_from}
    text = runner.fill(io.StringIO(deck_text()), bench.includes(*lock.LEVELS), params, csparams)
    began = time.monotonic()
    try:
        values = runner.run(folder, name, text, ["ivdd"])
    except runner.RunError as problem:
        raise lock.BenchError(str(problem)) from None
    seconds = time.monotonic() - began
    return waveform.load_wrdata(folder / "lock.txt", VECTORS), values["ivdd"], seconds


def probe(bench, name, band, vctrl, reuse=False):
    """First window after injection is enabled, and the buffer's delays to REF's rise and fall."""
    stop = lock.ENABLE_AT + 5e-9
    waves, _, _ = simulate(bench, name, band, vctrl, stop, stop - lock.TREF / 4,
                           PROBE_RISE - 12.5e-12, tref=PROBE_TREF, reuse=reuse)
    refin_rise = lock.rises(bench, waves, "refin")
    refin_fall = lock.rises(bench, waves, "refin", "fall")
    ref_rise = lock.rises(bench, waves, "ref")
    ref_fall = lock.rises(bench, waves, "ref", "fall")
    opens = lock.rises(bench, waves, "sel")
    opens = opens[opens > lock.ENABLE_AT]
    if not (len(refin_rise) and len(refin_fall) and len(ref_rise) and len(ref_fall)):
        raise lock.BenchError(f"{name}: the reference buffer passed no full pulse")
    if not len(opens):
        raise lock.BenchError(f"{name}: no select window opened after injection was enabled")
    rise_delay = ref_rise[ref_rise > refin_rise[0]][0] - refin_rise[0]
    fall_delay = ref_fall[ref_fall > refin_fall[0]][0] - refin_fall[0]
    return opens[0], rise_delay, fall_delay


def high_time(t, v, level, start, stop):
    """Time a trace spends above ``level`` between two moments."""
    keep = (t >= start) & (t <= stop)
    t, v = t[keep], v[keep]
    above = (v[:-1] + v[1:]) / 2 > level
    return float(np.sum(np.diff(t)[above]))


def first_edge(edges, after):
    chosen = edges[edges > after]
    return float(chosen[0]) if len(chosen) else float("nan")


def analyse(bench, label, waves, ivdd, tstop, hold_from, tuned, kvco):
    """Figures of one run, printed as name = value lines, and its per-window table."""
    half = bench.vdd / 2
    ref_rises = lock.rises(bench, waves, "ref")
    ref_falls = lock.rises(bench, waves, "ref", "fall")
    fb_rises = lock.rises(bench, waves, "fb")
    sel_rises = lock.rises(bench, waves, "sel")
    sel_falls = lock.rises(bench, waves, "sel", "fall")
    complete = sel_rises[(sel_rises > lock.ENABLE_AT) & (sel_rises < tstop - 1e-9)]
    figures = {}

    # first window: the gap after REF's fall, the halt and the detector's pulses
    t_open = complete[0]
    t_close = first_edge(sel_falls, t_open)
    if ref_rises[ref_rises < t_open].max(initial=0) > ref_falls[ref_falls < t_open].max(initial=0):
        raise lock.BenchError(f"{label}: the first window opened with REF high")
    figures["first_open_after_ref_fall_ps"] = (t_open - ref_falls[ref_falls < t_open][-1]) * 1e12
    ref_in_window = first_edge(ref_rises, t_open)
    fb_in_window = first_edge(fb_rises, t_open)
    figures["first_ref_after_open_ps"] = (ref_in_window - t_open) * 1e12
    figures["first_fb_after_open_ps"] = (fb_in_window - t_open) * 1e12
    figures["first_window_ps"] = (t_close - t_open) * 1e12
    gaps = np.diff(fb_rises)
    period = float(np.median(gaps))
    spanning = np.flatnonzero((fb_rises[:-1] < t_close) & (fb_rises[1:] > t_open))
    longest = float(gaps[spanning].max()) if len(spanning) else float("nan")
    figures["fb_period_ps"] = period * 1e12
    figures["first_halt_ps"] = (longest - period) * 1e12

    t_up, v_up = waves["up"]
    t_dn, v_dn = waves["dn"]
    t_bound, v_bound = waves["boundb"]
    span = (t_open, t_close + 50e-12)
    figures["first_dn_width_ps"] = high_time(t_dn, v_dn, half, *span) * 1e12
    figures["first_up_width_ps"] = high_time(t_up, v_up, half, *span) * 1e12
    bound_falls = waveform.crossings(t_bound, v_bound, half, "fall")
    bound_at = first_edge(bound_falls, fb_in_window)
    figures["first_bound_after_fb_ps"] = (bound_at - fb_in_window) * 1e12
    dn_falls = waveform.crossings(t_dn, v_dn, half, "fall")
    figures["first_dn_end_before_ref_ps"] = (ref_in_window - first_edge(dn_falls, t_open)) * 1e12
    missing = [name for name, value in figures.items() if not np.isfinite(value)]
    if missing:
        raise lock.BenchError(f"{label}: no first-window figure for {', '.join(missing)}")

    # errors of every window, the first paired with the REF rise inside it
    times, errors = lockmeas.window_errors(complete[1:], ref_rises, fb_rises, lock.TREF)
    times = np.concatenate(([ref_in_window], times))
    errors = np.concatenate(([fb_in_window - ref_in_window], errors))
    figures["second_error_ps"] = errors[1] * 1e12

    # VCTRL and ERR where REF falls in each cycle, as the logic samples ERR
    t_vctrl, v_vctrl = waves["vctrl"]
    t_err, v_err = waves["err"]
    samples = np.array([first_edge(ref_falls, moment) for moment in times])
    samples = np.where(np.isnan(samples), times + lock.TREF / 2, samples)
    levels = np.interp(samples, t_vctrl, v_vctrl)
    flags = np.interp(samples, t_err, v_err) > half
    before = float(np.interp(t_open, t_vctrl, v_vctrl))
    figures["vctrl_start_v"] = float(v_vctrl[0])
    figures["vctrl_before_first_v"] = before
    figures["vctrl_step_first_mv"] = (levels[0] - before) * 1e3
    figures["vctrl_min_v"] = float(levels.min())
    figures["vctrl_max_v"] = float(levels.max())
    figures["vctrl_final_v"] = float(levels[-1])
    figures["vctrl_final_less_tuned_mv"] = (levels[-1] - tuned) * 1e3

    with open(bench.folder / f"{label}_windows.csv", "w") as table:
        table.write("window,ref_ns,error_ps,vctrl_v,err\n")
        for k, (moment, error, level, flag) in enumerate(zip(times, errors, levels, flags)):
            table.write(f"{k},{moment * 1e9:.4f},{error * 1e12:.3f},{level:.5f},{int(flag)}\n")

    figures["err_first_window"] = int(flags[0])
    figures["err_windows"] = int(flags.sum())
    figures["err_last_window"] = int(np.flatnonzero(flags)[-1]) if flags.any() else -1
    figures["err_held_cycles"] = int(flags[times > hold_from].sum())

    # LOCK after 32 windows in a row with ERR = 0, then LOL if ERR is 1 in 4 of any 16
    clean = 0
    locked_at = None
    for k, flag in enumerate(flags):
        clean = 0 if flag else clean + 1
        if clean == LOCK_CLEAN:
            locked_at = k
            break
    if locked_at is None:
        figures["lock_window"] = -1
    else:
        figures["lock_window"] = locked_at
        figures["lock_ns"] = (times[locked_at] - times[0]) * 1e9
        after = flags[locked_at + 1:].astype(int)
        most = max((after[k:k + LOL_SPAN].sum() for k in range(len(after))), default=0)
        figures["err_most_in_16_after_lock"] = int(most)
        figures["lol"] = int(most >= LOL_COUNT)
    figures["windows"] = len(errors)

    figures["residual_ps"] = lockmeas.residual(errors, lock.HOLD_CYCLES) * 1e12
    try:
        settle = lockmeas.settle_time(times, errors, lock.SETTLE_BOUND, lock.HOLD_CYCLES)
        figures["settle_ns"] = (settle - times[0]) * 1e9
        figures["settle_windows"] = int(np.searchsorted(times, settle))
    except ValueError as problem:
        print(f"{label}: {problem}")
        figures["settle_ns"] = float("nan")
    final = float(errors[-lock.HOLD_CYCLES:].mean())
    figures["held_mean_ps"] = final * 1e12
    try:
        gain = lockmeas.loop_gain(errors, final, lock.GAIN_LOW, lock.GAIN_HIGH)
        figures["loop_gain"] = gain
        steps = np.interp(np.concatenate((times - lock.TREF / 2, [times[-1] + lock.TREF / 2])),
                          t_vctrl, v_vctrl)
        slope = lockmeas.pump_slope(errors, steps, final, lock.GAIN_LOW, lock.GAIN_HIGH)
        figures["integral_gain"] = lock.NDIV * kvco * slope / lock.FOUT**2
    except ValueError as problem:
        print(f"{label}: no loop gain ({problem})")

    t_out, v_out = waves["clkout"]
    keep = t_out >= hold_from
    figures["spur_dbc"] = spur.spur_dbc(t_out[keep], v_out[keep], lock.FREF, lock.FOUT)
    figures["power_mw"] = -ivdd * bench.vdd * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--starts", default="0,-0.05",
                        help="start offsets of VCTRL from the tuned value, as parts of the fine "
                        "range")
    parser.add_argument("--gap", type=float, default=20e-12,
                        help="time from REF's fall to the first window's opening, in seconds")
    parser.add_argument("--cycles", type=int, default=64)
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--tuning", help="a lock bench run folder, or a log, that gives band, "
                        "VCTRL and Kvco, in place of tuning again")
    parser.add_argument("--reuse", action="store_true", help="read runs already in the run folder")
    args = parser.parse_args()

    began = time.monotonic()
    try:
        bench = runner.bench_from_environment()
    except runner.RunError as problem:
        raise lock.BenchError(str(problem)) from None
    starts = [float(item) for item in args.starts.split(",")]

    with concurrent.futures.ThreadPoolExecutor(args.parallel) as pool:
        if args.tuning:
            log = pathlib.Path(args.tuning)
            log = log / "command.log" if log.is_dir() else log
            figures = dict(line.split(" = ") for line in log.read_text().splitlines()
                           if " = " in line)
            band = int(figures["band"])
            tuned = float(figures["vctrl_lock_v"])
            kvco = float(figures["kvco_ghz_per_v"]) * 1e9
            print(f"tuning from {log}")
        else:
            band, tuned, _, _, kvco = lock.tune(bench, pool)
        print(f"band = {band}")
        print(f"vctrl_lock_v = {tuned:.4f}")
        print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")

        fine = lock.VCTRL_HIGH - lock.VCTRL_LOW
        runs = [(f"late_{round(offset * 1000):+04d}", tuned + offset * fine) for offset in starts]
        points = list(pool.map(
            lambda run: probe(bench, f"{run[0]}_probe", band, run[1], args.reuse), runs))

        def closed_loop(run, point):
            label, vctrl = run
            t_open, rise_delay, fall_delay = point
            # REF falls the gap before the window opens, so its next rise comes about 2 ns late
            refin_fall = t_open - args.gap - fall_delay
            refin_rise = refin_fall - lock.TREF / 2
            tstop = t_open + args.cycles * lock.TREF
            hold_from = tstop - lock.HOLD_CYCLES * lock.TREF
            waves, ivdd, seconds = simulate(bench, label, band, vctrl, tstop, hold_from,
                                            (refin_rise - 12.5e-12) % lock.TREF, reuse=args.reuse)
            figures = {"vctrl0_v": vctrl, "probe_open_ns": t_open * 1e9,
                       "ref_rise_delay_ps": rise_delay * 1e12,
                       "ref_fall_delay_ps": fall_delay * 1e12}
            figures |= analyse(bench, label, waves, ivdd, tstop, hold_from, tuned, kvco)
            figures["cycle_seconds"] = seconds * lock.TREF / tstop
            figures["run_minutes"] = seconds / 60
            return label, figures

        results = list(pool.map(closed_loop, runs, points))

    failed = []
    for label, figures in results:
        for name, value in figures.items():
            print(f"{label}.{name} = {value:.4g}" if isinstance(value, float) else
                  f"{label}.{name} = {value}")
        if not np.isfinite(figures["settle_ns"]):
            failed.append(label)
    print(f"total_minutes = {(time.monotonic() - began) / 60:.1f}")
    if failed:
        raise lock.BenchError("never settled: " + ", ".join(failed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lock.BenchError, ValueError) as problem:
        print(f"late start failed: {problem}", file=sys.stderr)
        sys.exit(1)
