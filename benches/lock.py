#!/usr/bin/env python3
"""Lock bench: the whole transistor top at 4.0 GHz, pulled in from a preset start."""

import concurrent.futures
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
from brimdll import linetable, lockmeas, runner, spur, waveform  # noqa: E402

DECK = ROOT / "benches" / "lock.sp"
LEVELS = ("ring.spice", "divider.spice", "brimdll.spice")
VECTORS = ("refin", "ref", "fb", "sel", "vctrl", "clkout", "err")

# N = 16 at 250 MHz; the ends of the range run with LOCK_NDIV and LOCK_FREF_MHZ
NDIV = int(os.environ.get("LOCK_NDIV", 16))
FREF = float(os.environ.get("LOCK_FREF_MHZ", 250)) * 1e6
TREF = 1 / FREF
FOUT = NDIV * FREF
VCTRL_LOW = 0.20
VCTRL_HIGH = 0.50
TRIM = 1
START_OFFSET = 0.05
START_OUTSIDE = 100e-12
SIDES = ("early", "late", "fall")

# the fall side: REF falls this long before the first window opens; the probe's reference pulse
# is high from 1 to about 4.5 ns, so one run gives both of the buffer's delays
FALL_GAP = 20e-12
FALL_PROBE_TREF = 7e-9
ENABLE_AT = 4e-9
HOLD_CYCLES = 32
SETTLE_BOUND = 3e-12
CYCLES = {"tt": 60, "ss": 75, "ff": 48}

# At 2 ps the tt edges move by 0.6 ps against a 1 ps run. At ff a run with a longer step than
# 1 ps can stop with "Timestep too small" on a divider control input.
TMAX = {"tt": 1.5e-12, "ss": 1.5e-12, "ff": 1e-12}

# drive of the control inputs
CONTROL_OHMS = 1e3

# free-running points: VBP settles for about 3 ns after the forced start
TUNE_STOP = 6e-9
TUNE_FROM = 3.5e-9
NEVER = 1.0

# tuning: the committed line table of the corner gives the band and the first VCTRL; a
# neighbour band is run as well when the table's spread could put it nearer the target
TUNE_TOLERANCE = 2e-3
SECANT_STEPS = 4
BAND_GUARD = 0.04

# loop gain from the settling: steps between these distances from the final error
GAIN_LOW = 2e-12
GAIN_HIGH = 20e-12


class BenchError(Exception):
    pass


def simulate(bench, name, band, vctrl, tstop, hold_from=None, refamp=0.0, refdelay=0.0,
             injen_at=NEVER, tref=TREF, tmax=None, rcontrol=None, options=(), ndiv=NDIV):
    """One run of the top deck in its own folder; returns its waves and supply current."""
    folder = bench.folder / name
    runner.prepare(folder, bench.pdk)
    params = {"band": band, "trim": TRIM, "vctrl0": vctrl, "refamp": refamp * bench.vdd,
              "refdelay": refdelay, "injen_at": injen_at, "tref": tref, "nsel": ndiv - 16,
              "rcontrol": CONTROL_OHMS if rcontrol is None else rcontrol}
    if tmax is None:
        tmax = TMAX.get(bench.corner, min(TMAX.values()))
    csparams = {"tstop": tstop, "tmax": tmax,
                "hold_from": tstop - tref / 4 if hold_from is None else hold_from}
    text = runner.fill(DECK, bench.includes(*LEVELS), params, csparams, options)
    began = time.monotonic()
    try:
        values = runner.run(folder, name, text, ["ivdd"])
    except runner.RunError as problem:
        raise BenchError(str(problem)) from None
    seconds = time.monotonic() - began
    return waveform.load_wrdata(folder / "lock.txt", VECTORS), values["ivdd"], seconds


def rises(bench, waves, name, edge="rise"):
    time_axis, value = waves[name]
    return waveform.crossings(time_axis, value, bench.vdd / 2, edge)


def frequency(bench, band, vctrl, ndiv=NDIV):
    """Free-running frequency in GHz of the whole top with injection off."""
    name = f"tune_n{ndiv}_b{band:02d}_{round(vctrl * 1e4):04d}"
    waves, _, _ = simulate(bench, name, band, vctrl, TUNE_STOP, ndiv=ndiv)
    edges = rises(bench, waves, "fb")
    edges = edges[edges > TUNE_FROM]
    if len(edges) < 4:
        raise BenchError(f"{name}: the ring gave {len(edges)} edges after {TUNE_FROM * 1e9} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9


def line_table(bench):
    """The committed line table of the bench's corner and its VCTRL points."""
    path = ROOT / "model" / "params" / f"{bench.corner}.svh"
    try:
        committed = fit.read_svh(path)
        points = committed["LINE_VCTRL_V"]
        table = np.array(committed["LINE_FREQ_GHZ"], dtype=float).reshape(-1, len(points))
    except (OSError, KeyError, ValueError, fit.FitError) as problem:
        raise BenchError(f"no line table in {path}: {problem}") from None
    return table, points


def tune(bench, pool, target=FOUT / 1e9, ndiv=NDIV):
    """Band nearest the target (GHz) at mid control voltage, then the control voltage for it.

    The band comes from the committed line table. The band's ends are run on the top, the first
    VCTRL comes from the band's row scaled to them, and the three points confirm the band
    against any neighbour the table leaves close. A secant on the top's own runs then meets the
    tolerance.
    """
    middle = (VCTRL_LOW + VCTRL_HIGH) / 2
    table, points = line_table(bench)
    band = linetable.nearest_band(table, points, target, middle)

    def run_points(band, voltages, known=None):
        known = {} if known is None else known
        voltages = sorted(set(voltages) - set(known))
        known.update(zip(voltages, pool.map(lambda v: frequency(bench, band, v, ndiv), voltages)))
        return known

    tried = set()
    while True:
        tried.add(band)
        measured = run_points(band, (VCTRL_LOW, VCTRL_HIGH))
        try:
            guess = linetable.scaled_guess(table, points, band, target, measured.items())
            run_points(band, (guess,), measured)
            own = linetable.measured_middle(measured.items(), middle)
            rivals = [other for other in linetable.rivals(table, points, band, own, target,
                                                          middle, BAND_GUARD)
                      if other not in tried]
        except ValueError as problem:
            raise BenchError(f"band {band}: {problem}") from None
        if not rivals:
            break
        middles = {other: run_points(other, (middle,))[middle] for other in rivals}
        middles[band] = own
        nearest = min(sorted(middles), key=lambda b: abs(middles[b] - target))
        for other in rivals:
            print(f"f_middle_band_{other:02d}_ghz = {middles[other]:.4f}")
        if nearest == band:
            break
        band = nearest

    f_low, f_high = measured[VCTRL_LOW], measured[VCTRL_HIGH]
    if not f_low < target < f_high:
        raise BenchError(f"{target:.3f} GHz is outside band {band}: {f_low:.3f} to {f_high:.3f} GHz")

    # secant on the control voltage from the two points nearest the target
    nearest = sorted(measured.items(), key=lambda point: abs(point[1] - target))
    (v1, f1), (v2, f2) = nearest[0], nearest[1]
    for _ in range(SECANT_STEPS):
        if abs(f1 - target) < TUNE_TOLERANCE:
            break
        vctrl = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
        vctrl = min(max(vctrl, VCTRL_LOW), VCTRL_HIGH)
        f_new = frequency(bench, band, vctrl, ndiv)
        v2, f2, v1, f1 = v1, f1, vctrl, f_new
    if abs(f1 - target) >= TUNE_TOLERANCE:
        raise BenchError(f"band {band} missed {target:.4f} GHz by {(f1 - target) * 1e3:.1f} MHz "
                         f"after {SECANT_STEPS} secant steps")
    kvco = (f1 - f2) / (v1 - v2) * 1e9
    return band, v1, f_low, f_high, kvco


def start_point(bench, band, vctrl, ndiv=NDIV, probe_tref=100e-9):
    """First select window after injection is enabled, and the reference buffer's delays.

    One reference pulse at 1 ns, long before injection, gives the delays from REFIN to REF. With
    the default period the reference then stays high, so the first window shows its
    free-running width and REF's fall delay is None; a shorter period lets REF fall early enough
    for that delay.
    """
    stop = ENABLE_AT + 5e-9
    waves, _, _ = simulate(bench, "start", band, vctrl, stop, refamp=1.0, refdelay=1e-9 - 12.5e-12,
                           injen_at=ENABLE_AT, tref=probe_tref, ndiv=ndiv)
    refin = rises(bench, waves, "refin")
    refin_falls = rises(bench, waves, "refin", "fall")
    ref = rises(bench, waves, "ref")
    ref_falls = rises(bench, waves, "ref", "fall")
    opens = rises(bench, waves, "sel")
    closes = rises(bench, waves, "sel", "fall")
    opens = opens[opens > ENABLE_AT]
    if not len(refin) or not len(ref[ref > refin[0]]):
        raise BenchError("the reference buffer passed no edge")
    if not len(opens) or not len(closes[closes > opens[0]]):
        raise BenchError("no select window opened and closed after injection was enabled")
    delay = ref[ref > refin[0]][0] - refin[0]
    fall_delay = None
    if len(refin_falls) and len(ref_falls[ref_falls > refin_falls[0]]):
        fall_delay = ref_falls[ref_falls > refin_falls[0]][0] - refin_falls[0]
    return opens[0], closes[closes > opens[0]][0], delay, fall_delay


def main():
    began = time.monotonic()
    try:
        runner.print_cpu_at_exit()
        bench = runner.bench_from_environment()
    except runner.RunError as problem:
        raise BenchError(str(problem)) from None
    side = os.environ.get("LOCK_SIDE", "early")
    if side not in SIDES:
        raise BenchError(f"LOCK_SIDE must be one of {', '.join(SIDES)}, not {side!r}")
    cycles = int(os.environ.get("LOCK_CYCLES", CYCLES.get(bench.corner, 85)))

    with concurrent.futures.ThreadPoolExecutor(runner.processes()) as pool:
        band, vctrl_lock, f_low, f_high, kvco = tune(bench, pool)
    print(f"tune_runs = {len(list(bench.folder.glob('tune_*')))}")
    print(f"tune_cpu_minutes = {runner.cpu_minutes():.3f}")
    fine = VCTRL_HIGH - VCTRL_LOW
    # slow ring with the reference early, fast ring with the reference late, or the tuned ring
    # whose first window opens just after REF falls
    sign = {"early": -1, "late": 1, "fall": 0}[side]
    vctrl_start = vctrl_lock + sign * START_OFFSET * fine
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"vctrl_start_v = {vctrl_start:.4f}")
    print(f"f_band_low_ghz = {f_low:.4f}")
    print(f"f_band_high_ghz = {f_high:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")

    if side == "fall":
        t_open, _, _, fall_delay = start_point(bench, band, vctrl_start, probe_tref=FALL_PROBE_TREF)
        if fall_delay is None:
            raise BenchError("the reference buffer passed no falling edge")
        refin_edge = t_open - FALL_GAP - fall_delay - TREF / 2
    else:
        t_open, t_close, delay, _ = start_point(bench, band, vctrl_start)
        ref_edge = t_open - START_OUTSIDE if side == "early" else t_close + START_OUTSIDE
        refin_edge = ref_edge - delay
    print(f"start_cpu_minutes = {runner.cpu_minutes():.3f}")
    tstop = t_open + cycles * TREF
    hold_from = tstop - HOLD_CYCLES * TREF
    waves, ivdd, seconds = simulate(
        bench, "run", band, vctrl_start, tstop, hold_from=hold_from, refamp=1.0,
        refdelay=(refin_edge - 12.5e-12) % TREF, injen_at=ENABLE_AT)

    ref_rises = rises(bench, waves, "ref")
    ref_rises = ref_rises[ref_rises > t_open - TREF / 2]
    fb_rises = rises(bench, waves, "fb")
    fb_falls = rises(bench, waves, "fb", "fall")
    sel_rises = rises(bench, waves, "sel")
    sel_falls = rises(bench, waves, "sel", "fall")

    complete = sel_rises[(sel_rises > ENABLE_AT) & (sel_rises < tstop - 1e-9)]
    if side == "fall":
        # the first window holds the halted ring until REF rises, about half a cycle late
        complete = complete[1:]
    # a reference already high at the window's opening injects a short phase, which the counter
    # may take as a count (doc/notes/counter-slip-early-reference.rst); a slip while held fails
    complete, slips = lockmeas.counter_slips(complete, TREF)
    print(f"counter_slips = {len(slips)}")
    if np.any(slips > hold_from - TREF):
        raise BenchError(f"the counter slipped while held, at {slips[-1] * 1e9:.3f} ns")
    ref_times, errors = lockmeas.window_errors(complete, ref_rises, fb_rises, TREF)
    with open(bench.folder / "errors.csv", "w") as table:
        table.write("time_ns,error_ps\n")
        for moment, error in zip(ref_times, errors):
            table.write(f"{moment * 1e9:.4f},{error * 1e12:.4f}\n")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"cycle_seconds = {seconds * TREF / tstop:.2f}")

    missing = []
    residual = lockmeas.residual(errors, HOLD_CYCLES)
    print(f"residual_ps = {residual * 1e12:.3f}")

    t_out, v_out = waves["clkout"]
    keep = t_out >= hold_from
    print(f"spur_dbc = {spur.spur_dbc(t_out[keep], v_out[keep], FREF, FOUT):.2f}")
    print(f"power_mw = {-ivdd * bench.vdd * 1e3:.3f}")

    try:
        settle = lockmeas.settle_time(ref_times, errors, SETTLE_BOUND, HOLD_CYCLES)
        print(f"settle_ns = {(settle - ref_times[0]) * 1e9:.1f}")
    except ValueError as problem:
        missing.append(f"settle_ns ({problem})")

    # loop gain from the settling, and the integral part alone: the pump's step of VCTRL per
    # unit error, read once a cycle where REF falls, times the ring's slope from the tuning
    final = float(errors[-HOLD_CYCLES:].mean())
    t_vctrl, v_vctrl = waves["vctrl"]
    samples = np.concatenate((ref_times - TREF / 2, [ref_times[-1] + TREF / 2]))
    levels = np.interp(samples, t_vctrl, v_vctrl)
    try:
        gain = lockmeas.loop_gain(errors, final, GAIN_LOW, GAIN_HIGH)
        print(f"loop_gain = {gain:.4f}")
        slope = lockmeas.pump_slope(errors, levels, final, GAIN_LOW, GAIN_HIGH)
        print(f"pump_mv_per_ps = {slope * 1e3 * 1e-12:.4f}")
        print(f"integral_gain = {NDIV * kvco * slope / FOUT**2:.4f}")
    except ValueError as problem:
        missing.append(f"loop_gain ({problem})")

    # held cycles: the period pattern, the window margins and the stretch after injection
    # each held window needs its 16 periods before the run ends, which from the late side
    # leaves one window fewer
    held = sel_rises[(sel_rises > hold_from) & (sel_rises < tstop - 1.25 * TREF)]
    injected = [fb_rises[fb_rises > rise][0] for rise in held if len(fb_rises[fb_rises > rise])]
    try:
        deviations = lockmeas.period_deviations(fb_rises, injected, NDIV)
        for k, deviation in enumerate(deviations):
            print(f"dev_{k:02d}_ps = {deviation * 1e12:.3f}")
        print(f"dev_max_ps = {max(abs(deviations)) * 1e12:.3f}")
        margins = lockmeas.window_margins(held, sel_falls, fb_rises, fb_falls, ref_rises)
        for name in lockmeas.MARGINS:
            print(f"{name}_ps = {margins[name] * 1e12:.2f}")
        stretch = lockmeas.period_stretch(fb_rises[fb_rises > hold_from - TREF], injected)
        print(f"stretch_ps = {stretch * 1e12:.3f}")
    except ValueError as problem:
        missing.append(f"held-cycle figures ({problem})")

    # ERR as the logic samples it, on the falling reference edge of each held cycle
    t_err, v_err = waves["err"]
    falls = rises(bench, waves, "ref", "fall")
    falls = falls[falls > hold_from]
    flagged = sum(1 for moment in falls if v_err[min(t_err.searchsorted(moment), len(t_err) - 1)]
                  > bench.vdd / 2)
    print(f"err_held_cycles = {flagged}")

    print(f"run_minutes = {(time.monotonic() - began) / 60:.1f}")
    if missing:
        raise BenchError("no figure for " + "; ".join(missing))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as problem:
        print(f"lock bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
