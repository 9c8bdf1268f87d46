#!/usr/bin/env python3
"""Parameters of the real-number model, fitted from short block runs at one corner."""

import math
import os
import re
import sys
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import OptimizeWarning, brentq, curve_fit, least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from brimdll import loopgain, runner, waveform  # noqa: E402

DECKS = ROOT / "model" / "decks"
BANDS = 16
LINE_VCTRL_V = (0.20, 0.30, 0.40, 0.50)
LINE_STOP_NS = 5.0
LINE_REF_HIGH_NS = 1.8
LINE_FROM_NS = 1.0
STEP_PS = 2.0
# ngspice runs at a time; BRIM_FIT_PROCESSES=1 lets three corners fit side by side on few cores
PROCESSES = int(os.environ.get("BRIM_FIT_PROCESSES", "2"))
# TRIM codes that the registers accept (TRIM_ACCEPTED), over which the model's rows are the worst
ACCEPTED_TRIMS = (1,)


class FitError(Exception):
    pass


def settled_period(rises, start):
    """Period that the ring settles to, from its rising edges after ``start``.

    The ring and its bias approach their settled state exponentially, so the periods after
    ``start`` are fitted with P + A exp(-t / tau) and P is returned, with the size of the
    correction it made to the last period as a share of P. Without a clean fit the mean of the
    last three periods stands, with a correction of zero.
    """
    rises = np.asarray(rises, dtype=float)
    periods = np.diff(rises)
    middles = (rises[1:] + rises[:-1]) / 2
    keep = middles > start
    if np.count_nonzero(keep) < 4:
        raise FitError(f"{np.count_nonzero(keep)} periods after {start * 1e9:.2f} ns, 4 are needed")
    times = (middles[keep] - start) * 1e9
    values = periods[keep] * 1e12
    tail = float(np.mean(values[-3:]))

    def settling(t, settled, amplitude, tau):
        return settled + amplitude * np.exp(-t / tau)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", OptimizeWarning)
            (settled, amplitude, tau), _ = curve_fit(
                settling, times, values, p0=(values[-1], values[0] - values[-1], 1.0),
                maxfev=2000)
    except (RuntimeError, ValueError):
        return tail * 1e-12, 0.0
    if not (0.05 < tau < 10 * times[-1]) or not math.isfinite(settled):
        return tail * 1e-12, 0.0
    if abs(settled - tail) > 0.05 * tail:
        return tail * 1e-12, 0.0
    return settled * 1e-12, (values[-1] - settled) / settled


def rising_edges(path, name, level):
    waves = waveform.load_wrdata(path, [name])
    time_points, values = waves[name]
    return waveform.crossings(time_points, values, level, "rise")


def line_band(bench, band):
    """Frequencies in GHz of one band at the table's VCTRL points.

    Each point is the mean of the settled frequency with REF low and the frequency once REF
    has risen at the end of the run. Also returns the largest settling correction and the
    largest relative shift between REF high and REF low.
    """
    step = LINE_VCTRL_V[1] - LINE_VCTRL_V[0]
    stop = (LINE_STOP_NS + LINE_REF_HIGH_NS) * 1e-9
    deck = runner.fill(DECKS / "line.sp", bench.includes("ring.spice"),
                       params={"band": band, "tstep": 1e-9, "dstep": 0.0,
                               "ref_rise": LINE_STOP_NS * 1e-9},
                       csparams={"band": band, "points": len(LINE_VCTRL_V), "run": 0,
                                 "vfirst": LINE_VCTRL_V[0], "vstep": step,
                                 "stop": stop, "tmax": STEP_PS * 1e-12},
                       lines=[instance(bench, "refbuf", "refbuf", REFBUF_NETS)])
    runner.run(bench.folder, f"line_b{band}", deck)
    frequencies = []
    correction = 0.0
    shift = 0.0
    for point in range(len(LINE_VCTRL_V)):
        path = bench.folder / f"line_r0_b{band}_p{point}.txt"
        rises = rising_edges(path, "fb", bench.vdd / 2)
        low = rises[rises < LINE_STOP_NS * 1e-9]
        high = rises[rises > (LINE_STOP_NS + 0.2) * 1e-9]
        if len(high) < 2:
            raise FitError(f"band {band}: {len(high)} FB edges with REF high")
        period_low, settle = settled_period(low, LINE_FROM_NS * 1e-9)
        period_high = float(np.mean(np.diff(high)))
        frequencies.append(1e-9 * (1 / period_low + 1 / period_high) / 2)
        correction = max(correction, abs(settle))
        shift = max(shift, abs(period_low / period_high - 1))
    return frequencies, correction, shift


def line_table(bench, pool):
    results = list(pool.map(lambda band: line_band(bench, band), range(BANDS)))
    table = np.array([frequencies for frequencies, _, _ in results])
    if np.any(np.diff(table, axis=1) <= 0):
        raise FitError("a band's frequency does not rise with VCTRL")
    correction = max(result[1] for result in results)
    shift = max(result[2] for result in results)
    return table, correction, shift


def bias_tau(bench, band, vctrl, step_v=0.04):
    """Time constant in ns of the ring frequency's answer to a VCTRL step."""
    step_at = 4e-9
    stop = 12e-9
    deck = runner.fill(DECKS / "line.sp", bench.includes("ring.spice"),
                       params={"band": band, "tstep": step_at, "dstep": step_v,
                               "ref_rise": 2 * stop},
                       csparams={"band": band, "points": 1, "run": 1, "vfirst": vctrl,
                                 "vstep": 0.0, "stop": stop, "tmax": STEP_PS * 1e-12},
                       lines=[instance(bench, "refbuf", "refbuf", REFBUF_NETS)])
    runner.run(bench.folder, "bias_step", deck)
    rises = rising_edges(bench.folder / f"line_r1_b{band}_p0.txt", "fb", bench.vdd / 2)
    frequencies = 1 / np.diff(rises)
    middles = (rises[1:] + rises[:-1]) / 2
    before = frequencies[(middles > step_at - 1e-9) & (middles < step_at)]
    keep = middles > step_at
    if len(before) < 2 or np.count_nonzero(keep) < 8:
        raise FitError("the VCTRL step run gave too few periods")
    times = (middles[keep] - step_at) * 1e9
    values = frequencies[keep] / 1e9
    start = float(np.mean(before[-2:])) / 1e9

    def answer(t, settled, tau):
        return settled + (start - settled) * np.exp(-t / tau)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", OptimizeWarning)
            (settled, tau), _ = curve_fit(answer, times, values, p0=(values[-1], 1.0),
                                          maxfev=2000)
    except (RuntimeError, ValueError):
        raise FitError("the VCTRL step answer has no first-order fit") from None
    if not 0.01 < tau < 20:
        raise FitError(f"the VCTRL step answer gave a time constant of {tau:.3g} ns")
    return float(tau)


def subckt_ports(bench, cell):
    """Port names of a cell, from the corner's netlist or the levels in spice/."""
    sources = [Path(bench.netlist)] + sorted((ROOT / "spice").glob("*.spice"))
    for source in sources:
        text = re.sub(r"\n\+", " ", source.read_text())
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text,
                          re.MULTILINE | re.IGNORECASE)
        if match:
            return [port for port in match.group(1).split() if "=" not in port]
    raise FitError(f"no subcircuit {cell} in the netlist")


def instance(bench, name, cell, nets):
    """Instance line that wires a cell by its port names, whatever their order."""
    ports = subckt_ports(bench, cell)
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise FitError(f"{cell} has ports {missing} that the fit does not wire")
    return f"x{name} " + " ".join(nets[port.lower()] for port in ports) + f" {cell}"


PUMP_NETS = {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
             "trim0": "trim0", "trim1": "trim1", "cpen": "cpen", "preset": "preset",
             "vbn": "vbn", "vbp": "vbp", "vctrl": "vctrl"}

PUMP_TAGS = {"low": 1, "mid": 2, "high": 3, "ramp": 4}
PUMP_CYCLE = 2.25e-9
PUMP_UP_AT = 0.75e-9
PUMP_DN_AT = 1.5e-9
PUMP_PULSE = 0.3e-9
PUMP_CYCLES = 3
RAMP_START = 6e-9
COMPLIANCE_SHARE = 0.5


def lock_point(table, target_ghz):
    """Band whose table holds the target nearest its middle, and the VCTRL that gives it."""
    best = None
    for band, row in enumerate(table):
        if row[0] <= target_ghz <= row[-1]:
            position = (target_ghz - row[0]) / (row[-1] - row[0])
            if best is None or abs(position - 0.5) < abs(best[1] - 0.5):
                best = (band, position)
    if best is None:
        raise FitError(f"no band reaches {target_ghz} GHz")
    band = best[0]
    return band, float(np.interp(target_ghz, table[band], LINE_VCTRL_V))


def slot_currents(path, first_cycle):
    """Mean UP-alone and DN-alone currents in A over the pulses from a cycle on."""
    data = np.loadtxt(path, ndmin=2)
    times, current = data[:, 0], data[:, 1]
    means = []
    for offset in (PUMP_UP_AT, PUMP_DN_AT):
        values = []
        for cycle in range(first_cycle, PUMP_CYCLES):
            start = cycle * PUMP_CYCLE + offset
            keep = (times > start + 50e-12) & (times < start + 250e-12)
            if np.count_nonzero(keep) < 2:
                raise FitError(f"{path.name}: no samples in a pulse")
            values.append(np.trapezoid(current[keep], times[keep])
                          / (times[keep][-1] - times[keep][0]))
        means.append(float(np.mean(values)))
    return means


def pump_point(bench, tag, band, vtune, vlock, trim, first_trim=0, last_trim=3, ramp=None):
    stop = PUMP_CYCLES * PUMP_CYCLE if ramp is None else RAMP_START + 40e-9
    ramp_from, ramp_to = (0.0, 0.0) if ramp is None else (ramp[0] - vlock, ramp[1] - vlock)
    deck = runner.fill(
        DECKS / "pump.sp", bench.includes(),
        params={"band": band, "vtune": vtune, "vlock": vlock, "trim": trim,
                "cycle": PUMP_CYCLE, "up_at": PUMP_UP_AT, "dn_at": PUMP_DN_AT,
                "pulse": PUMP_PULSE, "stop": stop,
                "ramp_start": RAMP_START, "ramp_from": ramp_from, "ramp_to": ramp_to},
        csparams={"first_trim": first_trim, "last_trim": last_trim, "stop": stop,
                  "tmax": STEP_PS * 1e-12, "tag": PUMP_TAGS[tag]},
        lines=[instance(bench, "pump", "cpump", PUMP_NETS)])
    return runner.run(bench.folder, f"pump_{tag}", deck, ["idle_a"])


def pump_fit(bench, pool, table, trim):
    """Pump current per GHz at each trim, leakage and compliance."""
    points = {}
    for tag, target in (("low", 3.2), ("mid", 4.0), ("high", 4.8)):
        band, vtune = lock_point(table, target)
        points[tag] = (target, band, vtune)
    jobs = {tag: pool.submit(pump_point, bench, tag, band, vtune, vtune, trim)
            for tag, (target, band, vtune) in points.items()}
    target, band, vtune = points["mid"]
    ramp = pool.submit(pump_point, bench, "ramp", band, vtune, vtune, trim, trim, trim,
                       ramp=(0.05, 0.65))
    results = {tag: job.result() for tag, job in jobs.items()}
    ramp.result()

    per_ghz = []
    spread = 0.0
    for code in range(4):
        ratios = []
        for tag, (target, _, _) in points.items():
            up, down = slot_currents(bench.folder / f"pump_{PUMP_TAGS[tag]}_t{code}.txt",
                                      PUMP_CYCLES - 2)
            ratios.append((up - down) / 2 * 1e6 / target)
        per_ghz.append(float(np.mean(ratios)))
        spread = max(spread, (max(ratios) - min(ratios)) / np.mean(ratios))

    # compliance: where each current falls below half its value at the lock point
    data = np.loadtxt(bench.folder / f"pump_{PUMP_TAGS['ramp']}_t{trim}.txt", ndmin=2)
    times, current, volts = data[:, 0], data[:, 1], data[:, 3]
    limits = {}
    for offset, sign in ((PUMP_UP_AT, 1), (PUMP_DN_AT, -1)):
        levels, values = [], []
        start = offset
        while start + PUMP_PULSE < times[-1]:
            if start > RAMP_START:
                keep = (times > start + 50e-12) & (times < start + 250e-12)
                levels.append(float(np.mean(volts[keep])))
                values.append(sign * float(np.mean(current[keep])))
            start += PUMP_CYCLE
        levels, values = np.array(levels), np.array(values)
        reference = np.interp(vtune, levels, values)
        inside = np.flatnonzero(values >= COMPLIANCE_SHARE * reference)
        if not len(inside):
            raise FitError("the pump's current never reaches half its lock value")
        limits[sign] = (levels[inside[0]], levels[inside[-1]])
    vmax = limits[1][1]
    vmin = limits[-1][0]

    mid = results["mid"]
    c1_pf = c1_value((ROOT / "spice" / "brimdll.spice").read_text(),
                     bench.params.get("cspread", 1.0), bench.params.get("wscale", 1.0))
    return {
        "PUMP_UA_PER_GHZ": per_ghz,
        "PUMP_LEAK_NA": mid["idle_a"] * 1e9,
        "VCTRL_MIN_V": vmin,
        "VCTRL_MAX_V": vmax,
        "C1_PF": c1_pf,
    }, spread


PRESET_TAGS = {"empty": 1, "full": 2}
PRESET_AT = 1e-9
PRESET_STOP = 300e-9
PRESET_TMAX = 0.1e-9
PRESET_WITHIN_V = 1e-3
PRESET_TAIL = 10.0


def preset_point(bench, tag, band, vtune, trim, c1_pf, vstart):
    deck = runner.fill(
        DECKS / "preset.sp", bench.includes(),
        params={"band": band, "vtune": vtune, "trim": trim, "preset_at": PRESET_AT,
                "c1": c1_pf * 1e-12, "vstart": vstart},
        csparams={"stop": PRESET_STOP, "tmax": PRESET_TMAX, "tag": PRESET_TAGS[tag]},
        lines=[instance(bench, "pump", "cpump", PUMP_NETS)])
    return runner.run(bench.folder, f"preset_{tag}", deck, ["preset_v"])


def preset_settling(times, volts, held, start_at, within=PRESET_WITHIN_V):
    """Time to stay within ``within`` of the held level, and the time constant of the slowest
    exponential from the start error that the run never trails in its tail."""
    after = times >= start_at
    times, error = times[after] - start_at, np.abs(volts[after] - held)
    outside = np.flatnonzero(error > within)
    if not len(outside) or outside[-1] == len(error) - 1:
        raise FitError(f"PRESET does not bring VCTRL within {within * 1e3:g} mV of {held:.4f} V")
    settle = float(times[outside[-1] + 1])
    first = error[0]
    if first <= PRESET_TAIL * within:
        raise FitError("the PRESET run starts too near the held level")
    # The first part of a large step is slew-limited by the pass and the model's exponential is
    # not meant to follow it, so the fit holds from a tenth of the start error on.
    keep = (times <= settle) & (error <= first / PRESET_TAIL)
    tau = float(np.max(times[keep] / np.log(first / error[keep])))
    return settle, tau


def preset_fit(bench, table, trim):
    """PRESET_V, and PRESET_TAU_NS from the slower of an empty C1 and one at the supply."""
    band, vtune = lock_point(table, N_WINDOW * FREF / 1e9)
    c1_pf = c1_value((ROOT / "spice" / "brimdll.spice").read_text(),
                     bench.params.get("cspread", 1.0), bench.params.get("wscale", 1.0))
    starts = {"empty": 0.0, "full": bench.vdd}
    held = {tag: preset_point(bench, tag, band, vtune, trim, c1_pf, vstart)["preset_v"]
            for tag, vstart in starts.items()}
    settle, tau = {}, {}
    for tag in starts:
        data = np.loadtxt(bench.folder / f"preset_{PRESET_TAGS[tag]}.txt", ndmin=2)
        settle[tag], tau[tag] = preset_settling(data[:, 0], data[:, 1], held[tag], PRESET_AT)
    return {
        "PRESET_V": held["empty"],
        "PRESET_TAU_NS": max(tau.values()) * 1e9,
    }, {
        "preset_settle_empty_ns": settle["empty"] * 1e9,
        "preset_settle_full_ns": settle["full"] * 1e9,
    }


def c1_value(text, cspread=1.0, wscale=1.0):
    """C1 in pF from a top-level netlist's text: every capacitor from VCTRL to VSS, the wire
    included, with cspread and wscale put in."""
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        if {fields[1].lower(), fields[2].lower()} != {"vctrl", "vss"}:
            continue
        expression = fields[3].strip("'{}").lower()
        expression = expression.replace("cspread", repr(cspread)).replace("wscale", repr(wscale))
        expression = re.sub(r"(\d+(?:\.\d*)?)([pf])",
                            lambda m: f"({m.group(1)}*{1e-12 if m.group(2) == 'p' else 1e-15})",
                            expression)
        if not re.fullmatch(r"[0-9.e()*+\-/ ]+", expression):
            raise FitError(f"C1 line not understood: {line}")
        total += eval(expression)
    if total <= 0:
        raise FitError("no capacitor on VCTRL in the top level")
    return total * 1e12


DETECTOR_NETS = {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb", "sel": "sel", "up": "up",
                 "upb": "upb", "dn": "dn", "dnb": "dnb", "err": "err", "vbn": "vbn", "vbp": "vbp"}
DETECTOR_TAGS = {"sweep": 1, "probe": 3}
# At ff a 2 ps step stops with "Timestep too small" on the detector's SELB.
DETECTOR_TMAX_PS = {"ff": 1.0}
DETECTOR_FIRST = 1.0e-9
DETECTOR_LEAD = 50e-12


def detector_run(bench, tag, band, vtune, trim, offset, step, windows, window, sel_high):
    stop = DETECTOR_FIRST + windows * window
    deck = runner.fill(
        DECKS / "detector.sp", bench.includes(),
        params={"band": band, "vtune": vtune, "vlock": vtune, "trim": trim,
                "first": DETECTOR_FIRST, "offset": offset, "step": step, "window": window,
                "half": sel_high, "ref_high": 0.3e-9, "lead": DETECTOR_LEAD,
                "sel_high": sel_high},
        csparams={"stop": stop, "tmax": DETECTOR_TMAX_PS.get(bench.corner, STEP_PS) * 1e-12,
                  "tag": DETECTOR_TAGS[tag]},
        lines=[instance(bench, "pd", "selpd", DETECTOR_NETS),
               instance(bench, "pump", "cpump", PUMP_NETS),
               instance(bench, "refbuf", "refbuf", REFBUF_NETS)])
    runner.run(bench.folder, f"detector_{tag}", deck)
    names = ["refin", "ref", "fb", "sel", "up", "dn", "err", "ivctrl"]
    return waveform.load_wrdata(bench.folder / f"detector_{DETECTOR_TAGS[tag]}.txt", names)


def pulse_width(waves, name, start, stop, level):
    """Time that a signal spends above the level between two times."""
    times, values = waves[name]
    keep = (times >= start) & (times <= stop)
    return float(np.trapezoid((values[keep] > level).astype(float), times[keep]))


DETECTOR_KNOTS_PS = tuple(range(-32, 33, 4))
DETECTOR_FREQ_GHZ = (3.2, 4.0, 4.8)
# errors that the first pass aims at, to learn where the REF steps land
FIRST_AIMS_PS = (12.0, -12.0, 30.0, -30.0, 6.0, -60.0, 0.0)
SETTLING_WINDOWS = 2
# every knot interval within this error must hold a window; those beyond are aimed at
COVER_PS = 24.0
PLACEMENT_SLOPE_MIN = 0.15
PLACEMENT_STEP_MAX = 250e-12
# the second pass past W on each side at the loop's own frequency
WINDOW_EXTRA_PS = (6.0, 12.0)
SMOOTHING = 0.05
GAIN_SPAN_PS = 8.0
ACTIVE_ITERATIONS = 8
FILL_PASSES = 4
# A filling window can land 4 ps from its aim, so each empty interval gets three windows whose
# aims are spread by this much, one of which lands inside at that miss.
FILL_SPREAD_PS = (0.0, -2.5, 2.5)
FILL_SLOPE_MAX = 2.0
HELD_MARGIN_PS = 8.0


def hat_basis(error, knots):
    """Piecewise-linear interpolation weights of each error on the knots, constant beyond the ends."""
    error = np.clip(np.asarray(error, dtype=float), knots[0], knots[-1])
    basis = np.zeros((len(error), len(knots)))
    for k in range(len(knots) - 1):
        inside = (error >= knots[k]) & (error <= knots[k + 1])
        share = (error[inside] - knots[k]) / (knots[k + 1] - knots[k])
        basis[inside, k] = 1 - share
        basis[inside, k + 1] = share
    return basis


def pulses(error, reset, bound, residual):
    """UP and DN widths of the structural detector for errors e (FB's start after REF's).

    The earlier pulse lasts |e| plus the reset delay and the later one the reset delay less the
    residual in its own direction, clipped at zero, so that UP - DN = e + residual. DN ends at
    its bound after its start, and the bound also cuts UP. Returns (up, down, active), where
    active marks the windows whose net width follows the residual one for one.
    """
    error = np.asarray(error, dtype=float)
    residual = np.broadcast_to(np.asarray(residual, dtype=float), error.shape)
    early = np.abs(error) + reset
    later = reset - np.where(error >= 0, residual, -residual)
    cut = np.where(error >= 0, bound, bound + error)
    active = (later > 0) & (later < cut)
    later = np.clip(later, 0.0, np.maximum(cut, 0.0))
    up = np.where(error >= 0, np.minimum(early, error + bound), later)
    down = np.where(error >= 0, later, np.minimum(early, bound))
    return up, down, active


def structural_width(error, reset, bound, knots, values):
    """Net width of UP over DN of the structural detector with its residual on the knots."""
    residual = hat_basis(np.atleast_1d(error), knots) @ np.asarray(values, dtype=float)
    up, down, _ = pulses(np.atleast_1d(error), reset, bound, residual)
    return up - down


def residual_fit(error, width, reset, bound, knots):
    """Residual on the knots that gives the measured net widths, by least squares.

    Windows where the later pulse is clipped or cut do not follow the residual, so the fit
    repeats with the windows that do until that set stops changing. A light penalty on the
    second difference holds a knot that no active window reaches to its neighbours.
    """
    knots = np.asarray(knots, dtype=float)
    error = np.asarray(error, dtype=float)
    width = np.asarray(width, dtype=float)
    basis = hat_basis(error, knots)
    values = np.zeros(len(knots))
    active = None
    scale = knots[1] - knots[0]
    smooth = np.zeros((len(knots) - 2, len(knots)))
    for k in range(len(knots) - 2):
        smooth[k, k:k + 3] = (1.0, -2.0, 1.0)
    for _ in range(ACTIVE_ITERATIONS):
        up, down, now = pulses(error, reset, bound, basis @ values)
        if active is not None and np.array_equal(now, active):
            break
        active = now
        if np.count_nonzero(active) < len(knots) // 2:
            raise FitError(f"only {np.count_nonzero(active)} detector windows follow the residual")
        base = (up - down) - basis @ values
        rows = np.vstack([basis[active], SMOOTHING * smooth])
        target = np.concatenate([(width - base)[active], np.zeros(len(smooth))])
        values, *_ = np.linalg.lstsq(rows / scale, target / scale, rcond=None)
    return values


def width_offset(reset, bound, knots, values, span_ps=24.0):
    """The error where the net width crosses zero while rising, nearest zero error."""
    grid = np.linspace(-span_ps, span_ps, int(round(2 * span_ps / 0.05)) + 1) * 1e-12
    width = structural_width(grid, reset, bound, knots, values)
    rising = np.flatnonzero((width[:-1] <= 0) & (width[1:] > 0))
    if not len(rising):
        raise FitError("the detector's net width has no rising zero near lock")
    k = rising[np.argmin(np.abs(grid[rising]))]
    return float(grid[k] - width[k] * (grid[k + 1] - grid[k]) / (width[k + 1] - width[k]))


def width_gain(reset, bound, knots, values, offset, span=GAIN_SPAN_PS * 1e-12):
    """Slope of the net width over a span either side of the offset."""
    ends = structural_width(np.array([offset - span, offset + span]), reset, bound, knots, values)
    return float((ends[1] - ends[0]) / (2 * span))


def high_time(waves, name, start, stop, level):
    """Time that a signal spends above the level between two times, from its interpolated
    crossings, so that it does not move in steps of the time step."""
    times, values = waves[name]
    rises = waveform.crossings(times, values, level, "rise")
    falls = waveform.crossings(times, values, level, "fall")
    high = float(np.interp(start, times, values)) > level
    marks = sorted([(t, 1) for t in rises if start < t < stop]
                   + [(t, -1) for t in falls if start < t < stop])
    total = 0.0
    since = start
    for when, kind in marks:
        if kind < 0 and high:
            total += when - since
        high = kind > 0
        since = when
    if high:
        total += stop - since
    return total


def pwl_source(name, node, edges, high, vdd, edge=25e-12):
    """A piecewise-linear source with a rising edge at each time, high for ``high``."""
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start, 0.0), (start + edge, vdd), (start + high, vdd),
                   (start + high + edge, 0.0)]
    body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


REFBUF_NETS = {"vdd": "vdd", "vss": "0", "in": "refin", "vbn": "vbn", "vbp": "vbp",
               "ref": "ref", "refclk": "refclk"}
PUMP_SENSE_NETS = dict(PUMP_NETS, vctrl="vpump")
WINDOW_ENABLE = 1e-9
# The first window opens within N periods of INJEN and holds the ring until REF's first edge,
# which therefore comes later than that and aligns the ring at once.
WINDOW_REF_AFTER_PERIODS = 17.2
WINDOW_CYCLES = 4
FREF = 250e6
N_WINDOW = 16
RING_TAGS = {"window": 1}
RING_SIGNALS = ["refin", "ref", "refclk", "fb", "sel", "divclk", "n1", "up", "dn", "err", "ivpump"]


def ring_run(bench, name, tag, band, vtune, trim, frequency_ghz, steps):
    """The ring with injection on and VCTRL held at a lock point, detector and pump on its
    edges, and a reference at a 16th of the frequency whose k-th period is longer by
    ``steps[k]``. Returns the waves and the REFIN edge times."""
    period = 1e-9 / frequency_ghz
    tref = N_WINDOW * period
    first = WINDOW_ENABLE + WINDOW_REF_AFTER_PERIODS * period
    edges = [first]
    for step in steps:
        edges.append(edges[-1] + tref + step)
    stop = edges[-1] + 0.6 * tref
    deck = runner.fill(
        DECKS / "window.sp", bench.includes("ring.spice", "divider.spice"),
        params={"band": band, "vtune": vtune, "trim": trim, "enable": WINDOW_ENABLE},
        csparams={"stop": stop, "tmax": STEP_PS * 1e-12, "tag": tag},
        lines=[pwl_source("vrefin", "srefin", edges, tref / 2, bench.vdd),
               instance(bench, "refbuf", "refbuf", REFBUF_NETS),
               instance(bench, "pd", "selpd", DETECTOR_NETS),
               instance(bench, "pump", "cpump", PUMP_SENSE_NETS)])
    runner.run(bench.folder, name, deck)
    return waveform.load_wrdata(bench.folder / f"window_{tag}.txt", RING_SIGNALS), np.array(edges)


def window_fit(bench, table):
    """Select window, mux skew, divider and reference buffer delays, in lock at N = 16."""
    frequency_ghz = N_WINDOW * FREF / 1e9
    band, vtune = lock_point(table, frequency_ghz)
    tref = 1 / FREF
    waves, ref_edges = ring_run(bench, "window", RING_TAGS["window"], band, vtune, DEFAULT_TRIM,
                                frequency_ghz, [0.0] * WINDOW_CYCLES)
    level = bench.vdd / 2

    def edges(name, kind):
        times, values = waves[name]
        return waveform.crossings(times, values, level, kind)

    refin_rises = edges("refin", "rise")
    ref_rises = edges("ref", "rise")
    refclk_rises = edges("refclk", "rise")
    fb_rises = edges("fb", "rise")
    fb_falls = edges("fb", "fall")
    sel_rises = edges("sel", "rise")
    sel_falls = edges("sel", "fall")
    div_rises = edges("divclk", "rise")

    # the last two windows that closed before the run's end, by then in lock
    closed = sel_rises[(sel_rises > ref_edges[0] + tref / 2)
                       & (sel_rises < sel_falls[-1])] if len(sel_falls) else sel_rises[:0]
    if len(closed) < 2:
        raise FitError(f"{len(closed)} select windows after the ring was aligned, 2 are needed")
    rows = []
    for opening in closed[-2:]:
        closing = sel_falls[sel_falls > opening][0]
        own = fb_rises[(fb_rises > opening) & (fb_rises < closing)]
        ref = ref_rises[(ref_rises > opening - tref / 4) & (ref_rises < closing)]
        if not len(own) or not len(ref):
            raise FitError("a held window holds no FB or no REF edge: the ring is not in lock")
        injected = max(ref[0], opening)
        fall_after = fb_falls[fb_falls > injected][0]

        # free periods and half periods between this window and the one before
        free = fb_rises[(fb_rises > opening - tref + 2 * tref / N_WINDOW) & (fb_rises < opening)]
        period = float(np.mean(np.diff(free)))
        halves = [fb_falls[fb_falls > rise][0] - rise for rise in free[:-1]]
        half = float(np.mean(halves))
        before = refin_rises[refin_rises < ref[0]][-1]
        divided = div_rises[div_rises > injected]
        if not len(divided):
            raise FitError("no DIVCLK edge after the last injected edge")
        rows.append({
            "lead": (own[0] - opening) / period,
            "lag": (closing - injected) / period,
            "skew": (fall_after - injected) - half,
            "div": divided[0] - injected,
            "ref": ref[0] - before,
            "refclk": refclk_rises[refclk_rises > before][0] - before,
            "period": period,
            "error": own[0] - ref[0],
        })
    mean = {key: float(np.mean([row[key] for row in rows])) for key in rows[0]}
    return {
        "SEL_LEAD_PERIODS": mean["lead"],
        "SEL_LAG_PERIODS": mean["lag"],
        "MUX_SKEW_PS": mean["skew"] * 1e12,
        "DIV_DELAY_PS": mean["div"] * 1e12,
        "REF_DELAY_PS": mean["ref"] * 1e12,
        "REFCLK_DELAY_PS": mean["refclk"] * 1e12,
    }, {"window_error_ps": mean["error"] * 1e12, "window_period_ps": mean["period"] * 1e12}


def window_rows(waves, ref_edges, steps, tref, level):
    """One row a stepped window: its REF step, REFIN edge, SEL's rise, REF's and FB's rises at
    the detector, net charge, ERR at its end and the UP and DN widths. The aligning window of
    the first REF edge is left out."""
    def rises(name):
        times, values = waves[name]
        return waveform.crossings(times, values, level, "rise")

    sel_rises = rises("sel")
    ref_rises = rises("ref")
    fb_rises = rises("fb")
    times, current = waves["ivpump"]
    err_times, err_values = waves["err"]
    rows = []
    for k, (source, step) in enumerate(zip(ref_edges[1:], steps), start=1):
        openings = sel_rises[(sel_rises > source - tref / 2) & (sel_rises < source + tref / 2)]
        if not len(openings):
            raise FitError(f"no select window near REF's edge {k}")
        opening = openings[0]
        following = opening + tref
        later = sel_rises[sel_rises > opening + tref / 2]
        if len(later):
            following = min(following, later[0])
        ref = ref_rises[(ref_rises > source) & (ref_rises < following)]
        fb = fb_rises[(fb_rises > opening) & (fb_rises < following)]
        if not len(ref) or not len(fb):
            raise FitError(f"the select window of REF's edge {k} holds no REF or no FB rise")
        keep = (times >= opening - 0.1e-9) & (times < following - 0.1e-9)
        rows.append({
            "step": step, "refin": source, "sel": opening, "ref": ref[0], "fb": fb[0],
            "charge": float(np.trapezoid(current[keep], times[keep])),
            "err": float(np.interp(following - 20e-12, err_times, err_values)) > level,
            "up": high_time(waves, "up", opening - 0.1e-9, following - 0.1e-9, level),
            "dn": high_time(waves, "dn", opening - 0.1e-9, following - 0.1e-9, level),
        })
    return rows


def window_errors(rows, ref_delay):
    """Errors as the model's detector sees them: REF at REFIN plus a fixed buffer delay, and
    a start at SEL's rise for an input that is already high."""
    up = np.array([max(row["refin"] + ref_delay, row["sel"]) for row in rows])
    down = np.array([max(row["fb"], row["sel"]) for row in rows])
    return down - up


def placement(rows, ref_delay):
    """Measured errors against REF steps, from the windows whose REF came after SEL's rise
    and after a window that did, with the slope, the step before's share and the offset of a
    straight-line fit through them for the record."""
    steps = np.array([row["step"] for row in rows])
    before = np.array([row["before"] for row in rows])
    errors = window_errors(rows, ref_delay)
    early = np.array([row["refin"] + ref_delay <= row["sel"] for row in rows])
    keep = ~early & ~np.array([row["after_early"] or row.get("settling", False) for row in rows])
    if np.count_nonzero(keep) < 4:
        raise FitError(f"{np.count_nonzero(keep)} detector windows to place the REF steps, "
                       "4 are needed")
    columns = np.column_stack([steps, before, np.ones(len(steps))])[keep]
    (slope, memory, offset), *_ = np.linalg.lstsq(columns, errors[keep], rcond=None)
    if not slope < -0.2:
        raise FitError(f"the detector's error does not follow the REF step (slope {slope:.2f})")
    order = np.argsort(errors[keep])
    return {"errors": errors[keep][order], "steps": steps[keep][order], "slope": float(slope),
            "memory": float(memory), "offset": float(offset)}


def aimed_steps(aims, placed):
    """REF steps that put each window's error on its aim. The error follows the step less and
    less once REF is late by more than about 20 ps, so the step comes from the measured windows
    by straight lines between them, and beyond them from the slope of the outer two, held to
    at least PLACEMENT_SLOPE_MIN."""
    errors, steps = placed["errors"], placed["steps"]
    result = []
    for aim in aims:
        if errors[0] <= aim <= errors[-1]:
            result.append(float(np.interp(aim, errors, steps)))
            continue
        outer = slice(0, 2) if aim < errors[0] else slice(-2, None)
        rise = np.diff(steps[outer])[0]
        slope = np.diff(errors[outer])[0] / rise if rise != 0 else -1.0
        slope = min(slope, -PLACEMENT_SLOPE_MIN)
        end = 0 if aim < errors[0] else -1
        step = steps[end] + (aim - errors[end]) / slope
        result.append(float(np.clip(step, -PLACEMENT_STEP_MAX, PLACEMENT_STEP_MAX)))
    return result


def second_aims(knots, windows_ps=None, lead=None):
    """Errors for the second pass: the middle of every knot interval that the select window's
    lead lets REF reach, and past W on each side where W is given, ordered to alternate in sign
    so that REF stays near its grid. An aim past W on the early side may lie beyond the lead,
    where the window starts UP at SEL's rise and its error is the lead."""
    aims = [(low + high) / 2 for low, high in zip(knots[:-1], knots[1:])]
    if lead is not None:
        aims = [aim for aim in aims if aim < lead - 2.0]
    if windows_ps is not None:
        early, late = windows_ps
        aims += [early + extra for extra in WINDOW_EXTRA_PS]
        aims += [-(late + extra) for extra in WINDOW_EXTRA_PS]
    positive = sorted((aim for aim in aims if aim >= 0), reverse=True)
    negative = sorted(aim for aim in aims if aim < 0)
    ordered = []
    while positive or negative:
        if negative:
            ordered.append(negative.pop(0))
        if positive:
            ordered.append(positive.pop(0))
    return [aim * 1e-12 for aim in ordered]


def uncovered(error, knots, span=None):
    """Knot intervals (in ps) that hold no window, within +-span where it is given."""
    error = np.asarray(error) * 1e12
    return [(low, high) for low, high in zip(knots[:-1], knots[1:])
            if (span is None or (low >= -span and high <= span))
            and not np.any((error >= low) & (error <= high))]


def undetermined(error, knots, span=None):
    """Knots (in ps) with no window closer than the knot spacing, within +-span where it is
    given. Every other knot has a window inside its own hat, so the least-squares fit sees it,
    and an empty interval between two such knots is bridged by the smoothing term."""
    error = np.asarray(error) * 1e12
    spacing = knots[1] - knots[0]
    return [knot for knot in knots
            if (span is None or -span <= knot <= span)
            and not np.any(np.abs(error - knot) < spacing)]


def filling_step(aim, tried, placed):
    """REF step for a filling window aimed at an error, from the filling windows measured so
    far, which all follow an unstepped window and so share their history. Between two of them
    the step is interpolated, beyond them it follows the secant of the nearest two, held to
    slopes between PLACEMENT_SLOPE_MIN and FILL_SLOPE_MAX, and with none it comes from the
    placement of every window."""
    if not tried:
        return aimed_steps([aim], placed)[0]
    tried = sorted(tried)
    errors = np.array([error for error, _ in tried])
    steps = np.array([step for _, step in tried])
    below = np.flatnonzero(errors <= aim)
    above = np.flatnonzero(errors >= aim)
    if len(below) and len(above):
        low, high = below[-1], above[0]
        if errors[high] == errors[low]:
            return float(steps[low])
        share = (aim - errors[low]) / (errors[high] - errors[low])
        return float(steps[low] + share * (steps[high] - steps[low]))
    nearest = np.argsort(np.abs(errors - aim))
    slope = placed["slope"]
    if len(tried) > 1:
        a, b = nearest[0], nearest[1]
        if steps[a] != steps[b]:
            slope = (errors[a] - errors[b]) / (steps[a] - steps[b])
    slope = float(np.clip(slope, -FILL_SLOPE_MAX, -PLACEMENT_SLOPE_MIN))
    step = steps[nearest[0]] + (aim - errors[nearest[0]]) / slope
    return float(np.clip(step, -PLACEMENT_STEP_MAX, PLACEMENT_STEP_MAX))


def lock_windows(error, err, lead_ps=None):
    """The error beyond which ERR stays set on each side (REF early, then REF late), in ps.

    A REF that comes before SEL's rise is held and sets ERR, so on the early side the select
    lead bounds the window. Where ``lead_ps`` is given, no early window sets ERR and the early
    windows clear it to within HELD_MARGIN_PS of the lead, the early side's W is the lead.
    """
    windows_ps = []
    for sign in (1, -1):
        side = sign * error > 0
        order = np.argsort(sign * error[side])
        magnitude = (sign * error[side])[order]
        flag = err[side][order].astype(bool)
        clear = magnitude[~flag]
        if len(clear) and sign > 0 and lead_ps is not None and not np.any(flag) \
                and clear[-1] * 1e12 >= lead_ps - HELD_MARGIN_PS:
            windows_ps.append(float(lead_ps))
            continue
        if not len(clear) or clear[-1] >= magnitude[-1]:
            return None
        beyond = magnitude[magnitude > clear[-1]]
        windows_ps.append((clear[-1] + beyond[0]) / 2 * 1e12)
    return windows_ps


def detector_frequency(bench, frequency_ghz, band, vtune, trim, need_window):
    """Detector and pump at one frequency with the ring running: errors, net widths, ERR and
    pulse widths of every stepped window, in passes placed from measured errors."""
    index = DETECTOR_FREQ_GHZ.index(frequency_ghz) if frequency_ghz in DETECTOR_FREQ_GHZ else 9
    tref = N_WINDOW * 1e-9 / frequency_ghz
    level = bench.vdd / 2
    knots = DETECTOR_KNOTS_PS

    # The ring is held in the aligning window until REF comes, and the window after it lands
    # 15 ps (tt, 4.0 GHz) to 120 ps (ss, 3.2 GHz) off, which the next one still feels, so every
    # run begins with unstepped windows that place nothing.
    def run(number, steps):
        tag = 10 + 10 * index + number
        name = f"detector_{frequency_ghz:.1f}_{number}".replace(".", "g")
        steps = [0.0] * SETTLING_WINDOWS + list(steps)
        waves, edges = ring_run(bench, name, tag, band, vtune, trim, frequency_ghz, steps)
        found = window_rows(waves, edges, steps, tref, level)
        for k, row in enumerate(found):
            row["before"] = steps[k - 1] if k else 0.0
            row["settling"] = k < SETTLING_WINDOWS
        return found

    def mark(rows, delay):
        for k, row in enumerate(rows):
            row["after_early"] = k > 0 and rows[k - 1]["refin"] + delay <= rows[k - 1]["sel"]

    # first pass on a guessed placement
    rows = run(1, [-aim * 1e-12 for aim in FIRST_AIMS_PS])
    lead = float(np.median([row["fb"] - row["sel"] for row in rows])) * 1e12

    # further passes from the measured slope and offset, until every knot interval holds a
    # window and, at the loop's frequency, a window lies past W on each side
    aims = second_aims(knots, lead=lead)
    for number in range(2, 3 + FILL_PASSES):
        delay = reference_delay(rows)
        mark(rows, delay)
        placed = placement(rows, delay)
        errors = window_errors(rows, delay)
        if number > 2:
            aims = [(low + high) / 2 * 1e-12 for low, high in uncovered(errors, knots, COVER_PS)]
        if need_window:
            windows_ps = lock_windows(*lock_rows(rows, delay), lead)
            if windows_ps is None:
                windows_ps = (max(np.max(errors) * 1e12, 30.0), max(-np.min(errors) * 1e12, 30.0))
            elif number > 2:
                windows_ps = None
            if windows_ps is not None:
                aims += second_aims([], windows_ps, lead)
        if not aims:
            break
        if number == 2:
            rows += run(number, aimed_steps(aims, placed))
            continue

        # A window lands a few picoseconds away from where the same step lands after a large
        # swing, so each filling window follows an unstepped one and is placed from the
        # filling windows before it, three to an aim.
        tried = [(error, row["step"]) for error, row in zip(errors, rows)
                 if row.get("fill") and row["refin"] + delay > row["sel"]]
        steps = []
        for aim in aims:
            for spread in FILL_SPREAD_PS:
                steps += [filling_step(aim + spread * 1e-12, tried, placed), 0.0]
        found = run(number, steps[:-1])
        for row in found[SETTLING_WINDOWS::2]:
            row["fill"] = True
        rows += found
    return rows, {"slope": placed["slope"], "memory": placed["memory"],
                  "offset_ps": placed["offset"] * 1e12, "lead_ps": lead}


def lock_rows(rows, delay):
    """Errors and ERR of the windows that can clear ERR: a REF already high when SEL rises is
    held, so that window reads ERR = 1 whatever its error."""
    held = np.array([row["refin"] + delay <= row["sel"] for row in rows])
    errors = window_errors(rows, delay)[~held]
    return errors, np.array([row["err"] for row in rows])[~held]


def reference_delay(rows):
    """REFIN to REF at the detector, at zero error."""
    node = np.array([row["fb"] - row["ref"] for row in rows])
    delay = np.array([row["ref"] - row["refin"] for row in rows])
    order = np.argsort(node)
    return float(np.interp(0.0, node[order], delay[order]))


def detector_shape(rows, frequency_ghz, pump_current):
    """Reset delay, DN bound, residual, offset and gain at one frequency from its windows."""
    knots = np.asarray(DETECTOR_KNOTS_PS, dtype=float) * 1e-12
    label = f"{frequency_ghz:.1f} GHz"
    if not pump_current > 0:
        raise FitError(f"the pump current for the detector is {pump_current:.3g} A")
    delay = reference_delay(rows)
    error = window_errors(rows, delay)
    width = np.array([row["charge"] for row in rows]) / pump_current
    up = np.array([row["up"] for row in rows])
    down = np.array([row["dn"] for row in rows])
    missing = undetermined(error, DETECTOR_KNOTS_PS, COVER_PS)
    if missing:
        raise FitError(f"{label}: no detector window within "
                       f"{DETECTOR_KNOTS_PS[1] - DETECTOR_KNOTS_PS[0]} ps of the knots at "
                       + ", ".join(f"{knot} ps" for knot in missing))

    # reset: the earlier pulse less the error near lock
    near = np.abs(error) < 12e-12
    early = np.where(error >= 0, up, down)
    reset = float(np.median((early - np.abs(error))[near]))

    # DN bound: where REF comes so late that UP never rises, the charge of DN alone, so that a
    # saturated window gives the transistors' charge; otherwise the DN width of the windows
    # where DN would run longer than its bound
    alone = (error < 0) & (up < 1e-12)
    bounded = (error < 0) & (np.abs(error) + reset > np.max(down) + 2e-12)
    if np.any(alone):
        bound = -float(np.median(width[alone]))
    elif np.any(bounded):
        bound = float(np.median(down[bounded]))
    else:
        raise FitError(f"{label}: no detector window reaches the DN bound")

    values = residual_fit(error, width, reset, bound, knots)
    offset = width_offset(reset, bound, knots, values)
    misfit = structural_width(error, reset, bound, knots, values) - width
    return {
        "error": error, "width": width, "reset": reset, "bound": bound, "values": values,
        "offset": offset, "gain": width_gain(reset, bound, knots, values, offset),
        "misfit": float(np.max(np.abs(misfit))), "rms": float(np.sqrt(np.mean(misfit ** 2))),
        "ref_delay": delay, "lock_rows": lock_rows(rows, delay),
        "knots": knots, "empty": len(uncovered(error, DETECTOR_KNOTS_PS, COVER_PS)),
    }


def detector_start(bench, pool, table, trim, frequencies=DETECTOR_FREQ_GHZ):
    """The detector's runs at each frequency, each at the lock point that the table gives."""
    lock_ghz = N_WINDOW * FREF / 1e9
    jobs = {}
    for frequency in frequencies:
        band, vtune = lock_point(table, frequency)
        jobs[frequency] = (band, pool.submit(detector_frequency, bench, frequency, band, vtune,
                                             trim, frequency == lock_ghz))
    return jobs


def detector_finish(jobs, pump_ua_per_ghz):
    """Structural detector at each frequency: reset delay, residual, gain and offset, with the
    lock window W, the DN bound and REF's delay at 4.0 GHz. ``pump_ua_per_ghz`` is the model's
    pump current per GHz at the trim of the runs."""
    lock_ghz = N_WINDOW * FREF / 1e9
    shapes = {}
    checks = {}
    for frequency, (band, job) in jobs.items():
        rows, placed = job.result()
        shapes[frequency] = detector_shape(rows, frequency, pump_ua_per_ghz * frequency * 1e-6)
        name = f"{frequency:.1f}".replace(".", "g")
        checks[f"detector_band_{name}"] = band
        checks[f"detector_windows_{name}"] = len(rows)
        checks[f"detector_slope_{name}"] = placed["slope"]
        checks[f"detector_memory_{name}"] = placed["memory"]
        checks[f"detector_placed_offset_{name}_ps"] = placed["offset_ps"]
        checks[f"detector_misfit_{name}_ps"] = shapes[frequency]["misfit"] * 1e12
        checks[f"detector_empty_intervals_{name}"] = shapes[frequency]["empty"]
        checks[f"detector_reset_{name}_ps"] = shapes[frequency]["reset"] * 1e12
        checks[f"detector_bound_{name}_ps"] = shapes[frequency]["bound"] * 1e12
    if lock_ghz not in shapes:
        raise FitError("the detector was not run at 4.0 GHz")
    lock = shapes[lock_ghz]
    lead_ps = jobs[lock_ghz][1].result()[1]["lead_ps"]
    windows_ps = lock_windows(*lock["lock_rows"], lead_ps)
    if windows_ps is None:
        raise FitError("no detector window at 4.0 GHz lies past W on each side")
    ordered = sorted(shapes)
    knots = lock["knots"]
    params = {
        "DET_FREQS": len(ordered),
        "DET_FREQ_GHZ": list(ordered),
        "DET_POINTS": len(knots),
        "DET_ERROR_PS": list(knots * 1e12),
        "DET_WIDTH_PS": [list(shapes[f]["values"] * 1e12) for f in ordered],
        "DET_RESET_PS": [shapes[f]["reset"] * 1e12 for f in ordered],
        "DET_GAIN": [shapes[f]["gain"] for f in ordered],
        "DET_OFFSET_PS": lock["offset"] * 1e12,
        "DET_WINDOW_PS": float(np.mean(windows_ps)),
        "DET_BOUND_PERIODS": lock["bound"] * lock_ghz * 1e9,
        "REF_DELAY_PS": lock["ref_delay"] * 1e12,
    }
    misfits = np.concatenate([
        structural_width(s["error"], s["reset"], s["bound"], s["knots"], s["values"]) - s["width"]
        for s in shapes.values()])
    checks.update({
        "detector_misfit_ps": float(np.max(np.abs(misfits))) * 1e12,
        "detector_rms_ps": float(np.sqrt(np.mean(misfits ** 2))) * 1e12,
        "window_ref_early_ps": windows_ps[0],
        "window_ref_early_held": float(windows_ps[0] == lead_ps),
        "select_lead_ps": lead_ps,
        "window_ref_late_ps": windows_ps[1],
    })
    return params, checks


DEFAULT_TRIM = 1
HAND_JITTER_PS = 2.3
PULSE_MIN_PERIODS = 0.2


def noise_budget(bench, params):
    """The noise budget's figures at the fitted 4.0 GHz lock point and loop gain, or None
    when model/noise.py offers no budget()."""
    try:
        sys.path.insert(0, str(ROOT / "model"))
        import noise
        budget = noise.budget
    except (ImportError, AttributeError):
        print("# model/noise.py offers no budget()", file=sys.stderr)
        return None
    table = np.asarray(params["LINE_FREQ_GHZ"])
    lock_ghz = N_WINDOW * FREF / 1e9
    band, vctrl = lock_point(table, lock_ghz)
    gain = loopgain.loop_gain(
        N_WINDOW, loopgain.kvco_ghz_per_v(params["LINE_VCTRL_V"], table[band], lock_ghz) * 1e9,
        params["PUMP_UA_PER_GHZ"][DEFAULT_TRIM] * loopgain.detector_gain(params, lock_ghz)
        * lock_ghz * 1e-6,
        params["C1_PF"] * 1e-12, lock_ghz * 1e9)
    return budget(bench, band=band, vctrl=vctrl, loop_gain=gain)


def with_jitter(params, figures):
    """The parameter set with the detector's jitter from the noise budget, or the hand-entered
    figure when there is no budget."""
    params = dict(params)
    if figures is None:
        print(f"# DET_JITTER_PS keeps the hand-entered {HAND_JITTER_PS} ps", file=sys.stderr)
        params["DET_JITTER_PS"] = HAND_JITTER_PS
    else:
        params["DET_JITTER_PS"] = float(figures["detector_jitter_ps"])
    return params


def fit(bench):
    """Every parameter of the model at the bench's corner but the detector's jitter, and
    figures that check the fit."""
    started = time.monotonic()
    with ThreadPoolExecutor(PROCESSES) as pool:
        table, line_correction, ref_shift = line_table(bench, pool)
        band, vtune = lock_point(table, N_WINDOW * FREF / 1e9)

        # the detector's runs are the longest, so they go first
        detector_jobs = detector_start(bench, pool, table, DEFAULT_TRIM)
        tau_job = pool.submit(bias_tau, bench, band, vtune)
        window_job = pool.submit(window_fit, bench, table)
        preset_job = pool.submit(preset_fit, bench, table, DEFAULT_TRIM)
        pump, pump_spread = pump_fit(bench, pool, table, DEFAULT_TRIM)
        lock_ghz = N_WINDOW * FREF / 1e9
        pump_alone_ua = pump["PUMP_UA_PER_GHZ"][DEFAULT_TRIM] * lock_ghz
        window, window_checks = window_job.result()
        detector, detector_checks = detector_finish(detector_jobs,
                                                    pump["PUMP_UA_PER_GHZ"][DEFAULT_TRIM])
        tau = tau_job.result()
        preset, preset_checks = preset_job.result()

    params = {
        "CORNER_NAME": bench.corner,
        "LINE_POINTS": len(LINE_VCTRL_V),
        "LINE_VCTRL_V": list(LINE_VCTRL_V),
        "LINE_FREQ_GHZ": table.tolist(),
        "BIAS_TAU_NS": tau,
        "REF_DELAY_PS": detector["REF_DELAY_PS"],
        "REFCLK_DELAY_PS": window["REFCLK_DELAY_PS"],
        "MUX_SKEW_PS": window["MUX_SKEW_PS"],
        "PUMP_UA_PER_GHZ": pump["PUMP_UA_PER_GHZ"],
        "PUMP_LEAK_NA": pump["PUMP_LEAK_NA"],
        "C1_PF": pump["C1_PF"],
        "VCTRL_MIN_V": pump["VCTRL_MIN_V"],
        "VCTRL_MAX_V": pump["VCTRL_MAX_V"],
        "PRESET_V": preset["PRESET_V"],
        "PRESET_TAU_NS": preset["PRESET_TAU_NS"],
        **{name: detector[name] for name in DETECTOR_PARAMS},
        "DIV_DELAY_PS": window["DIV_DELAY_PS"],
        "SEL_LEAD_PERIODS": window["SEL_LEAD_PERIODS"],
        "SEL_LAG_PERIODS": window["SEL_LAG_PERIODS"],
        "PULSE_MIN_PERIODS": PULSE_MIN_PERIODS,
    }
    checks = {
        "line_settle_pct": 100 * line_correction,
        "line_ref_shift_pct": 100 * ref_shift,
        "pump_spread_pct": 100 * pump_spread,
        "pump_alone_ua": pump_alone_ua,
        **preset_checks,
        **detector_checks,
        **window_checks,
        "window_ref_delay_ps": window["REF_DELAY_PS"],
        "fit_processes": PROCESSES,
        "fit_s": time.monotonic() - started,
    }
    return params, checks


def fit_for_step(bench, committed, band, row):
    """What the phase-step run needs, fitted at the bench's corner, one run at a time.

    The lock band's row is the fresh ``row``; the other bands, the pump's currents, its
    compliance and PRESET are not used by the step and keep the committed set's values. The
    detector is fitted again at 4.0 GHz alone, in the committed current, so the charge a window
    gives is the fresh one; its other frequencies keep the committed values.
    """
    params = dict(committed)
    table = np.array(committed["LINE_FREQ_GHZ"], dtype=float).reshape(BANDS, -1)
    table[band] = row
    params["LINE_FREQ_GHZ"] = table.tolist()
    lock_ghz = N_WINDOW * FREF / 1e9
    with ThreadPoolExecutor(1) as pool:
        params["BIAS_TAU_NS"] = bias_tau(bench, band, float(np.interp(4.0, row, LINE_VCTRL_V)))
        window, _ = window_fit(bench, table)
        params.update(window)
        vlock = float(np.interp(lock_ghz, row, LINE_VCTRL_V))
        idle = pump_point(bench, "mid", band, vlock, vlock, DEFAULT_TRIM, DEFAULT_TRIM,
                          DEFAULT_TRIM)
        jobs = detector_start(bench, pool, table, DEFAULT_TRIM, (lock_ghz,))
        detector, _ = detector_finish(jobs, committed["PUMP_UA_PER_GHZ"][DEFAULT_TRIM])
    params.update(merged_detector(committed, detector, lock_ghz))
    params["PUMP_LEAK_NA"] = idle["idle_a"] * 1e9
    params["C1_PF"] = c1_value((ROOT / "spice" / "brimdll.spice").read_text(),
                               bench.params.get("cspread", 1.0), bench.params.get("wscale", 1.0))
    params["DET_JITTER_PS"] = committed["DET_JITTER_PS"]
    return params


def merged_detector(committed, fresh, frequency_ghz):
    """The committed detector set with one frequency's entries replaced by a fresh fit."""
    frequencies = [float(f) for f in committed["DET_FREQ_GHZ"]]
    points = int(committed["DET_POINTS"])
    if int(fresh["DET_POINTS"]) != points:
        raise FitError("the fresh detector fit has other knots than the committed set")
    matches = [k for k, f in enumerate(frequencies) if abs(f - frequency_ghz) < 1e-6]
    if not matches:
        raise FitError(f"the committed set has no detector entry at {frequency_ghz} GHz")
    k = matches[0]
    widths = np.array(committed["DET_WIDTH_PS"], dtype=float).reshape(len(frequencies), points)
    widths[k] = fresh["DET_WIDTH_PS"][0]
    merged = dict(fresh)
    merged["DET_FREQS"] = len(frequencies)
    merged["DET_FREQ_GHZ"] = frequencies
    merged["DET_WIDTH_PS"] = widths.tolist()
    for name in ("DET_RESET_PS", "DET_GAIN"):
        values = [float(v) for v in committed[name]]
        values[k] = fresh[name][0]
        merged[name] = values
    return merged


DETECTOR_PARAMS = ("DET_FREQS", "DET_FREQ_GHZ", "DET_POINTS", "DET_ERROR_PS", "DET_WIDTH_PS",
                   "DET_RESET_PS", "DET_GAIN", "DET_OFFSET_PS", "DET_WINDOW_PS",
                   "DET_BOUND_PERIODS")


# parameter order and layout of the .svh file
ORDER = ["CORNER_NAME", "LINE_POINTS", "LINE_VCTRL_V", "LINE_FREQ_GHZ", "BIAS_TAU_NS",
         "REF_DELAY_PS", "REFCLK_DELAY_PS", "MUX_SKEW_PS", "PUMP_UA_PER_GHZ", "PUMP_LEAK_NA",
         "C1_PF", "VCTRL_MIN_V", "VCTRL_MAX_V", "PRESET_V", "PRESET_TAU_NS",
         "DET_FREQS", "DET_FREQ_GHZ", "DET_POINTS", "DET_ERROR_PS", "DET_WIDTH_PS", "DET_RESET_PS",
         "DET_GAIN", "DET_OFFSET_PS", "DET_WINDOW_PS", "DET_BOUND_PERIODS", "DET_JITTER_PS",
         "DIV_DELAY_PS", "SEL_LEAD_PERIODS", "SEL_LAG_PERIODS", "PULSE_MIN_PERIODS"]

TABLE_MACRO = """\
`ifndef BRIM_TABLE
`ifdef __ICARUS__
// Icarus has no unpacked array parameters, so it gets the tables as initialised variables
`define BRIM_TABLE real
`else
`define BRIM_TABLE localparam real
`endif
`endif
"""


def svh_text(params, source):
    """The parameter set as SystemVerilog, first line naming its generator and corner."""
    source = Path(source).resolve()
    if source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)
    lines = [f"// Generated by model/fit.py (make fit) at corner {params['CORNER_NAME']} "
             f"from the block runs in {source}",
             TABLE_MACRO]
    for name in ORDER:
        value = params[name]
        if name == "CORNER_NAME":
            lines.append(f'localparam string CORNER_NAME = "{value}";')
        elif name in ("LINE_POINTS", "DET_POINTS", "DET_FREQS"):
            lines.append(f"localparam int    {name} = {int(value)};")
        elif name == "LINE_VCTRL_V":
            lines.append("`BRIM_TABLE       LINE_VCTRL_V [LINE_POINTS] = '{"
                         + ", ".join(f"{v:.4f}" for v in value) + "};")
        elif name == "LINE_FREQ_GHZ":
            rows = ",\n".join("  '{" + ", ".join(f"{f:.5f}" for f in row) + "}" for row in value)
            lines.append("`BRIM_TABLE       LINE_FREQ_GHZ [16][LINE_POINTS] = '{\n" + rows + "\n};")
        elif name == "DET_ERROR_PS":
            lines.append(f"`BRIM_TABLE       {name} [DET_POINTS] = '{{"
                         + ", ".join(f"{v:.4f}" for v in value) + "};")
        elif name in ("DET_FREQ_GHZ", "DET_RESET_PS", "DET_GAIN"):
            lines.append(f"`BRIM_TABLE       {name} [DET_FREQS] = '{{"
                         + ", ".join(f"{v:.5f}" for v in value) + "};")
        elif name == "DET_WIDTH_PS":
            rows = ",\n".join("  '{" + ", ".join(f"{v:.4f}" for v in row) + "}" for row in value)
            lines.append(f"`BRIM_TABLE       {name} [DET_FREQS][DET_POINTS] = '{{\n" + rows + "\n};")
        elif name == "PUMP_UA_PER_GHZ":
            lines.append("`BRIM_TABLE       PUMP_UA_PER_GHZ [4] = '{"
                         + ", ".join(f"{v:.5f}" for v in value) + "};")
        else:
            lines.append(f"localparam real   {name} = {value:.6g};")
    return "\n".join(lines) + "\n"


def read_svh(path):
    """Numbers of a parameter file by name: scalars as floats, tables as flat lists."""
    text = Path(path).read_text()
    values = {}
    for match in re.finditer(r"^(?:localparam\s+\w+|`BRIM_TABLE)\s+(\w+)[^=;]*=\s*([^;]*);",
                             text, re.MULTILINE):
        name, body = match.groups()
        numbers = re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", body)
        if body.strip().startswith('"'):
            values[name] = body.strip().strip('"')
        elif "{" in body:
            values[name] = [float(n) for n in numbers]
        elif len(numbers) == 1:
            values[name] = float(numbers[0])
        else:
            raise FitError(f"{path}: value of {name} not understood")
    return values


# Every parameter that the model's SystemVerilog reads, and the loop-setting ones besides, with
# the size below which a difference counts against that size
DRIFT = {"LINE_POINTS": 0.0, "LINE_VCTRL_V": 0.0, "LINE_FREQ_GHZ": 0.0, "BIAS_TAU_NS": 0.0,
         "REF_DELAY_PS": 5.0, "REFCLK_DELAY_PS": 5.0, "MUX_SKEW_PS": 5.0,
         "PUMP_UA_PER_GHZ": 0.0, "PUMP_LEAK_NA": 1.0, "C1_PF": 0.0,
         "VCTRL_MIN_V": 0.1, "VCTRL_MAX_V": 0.1, "PRESET_V": 0.1, "PRESET_TAU_NS": 0.0,
         "DET_FREQS": 0.0, "DET_FREQ_GHZ": 0.0, "DET_POINTS": 0.0, "DET_ERROR_PS": 5.0,
         "DET_WIDTH_PS": 5.0, "DET_OFFSET_PS": 5.0,
         "DET_WINDOW_PS": 0.0, "DET_RESET_PS": 0.0, "DET_BOUND_PERIODS": 0.0, "DET_GAIN": 0.0,
         "DET_JITTER_PS": 0.0, "DIV_DELAY_PS": 5.0, "SEL_LEAD_PERIODS": 0.0,
         "SEL_LAG_PERIODS": 0.0, "PULSE_MIN_PERIODS": 0.0}


def drift_pct(fresh, committed):
    """Largest relative difference in % over the parameters in DRIFT, and its name.

    Offsets, delays, the leakage and voltages that sit near zero are compared against the floor
    given in DRIFT.
    A parameter missing from either set counts as a difference of 100 %.
    """
    worst = (0.0, None)
    for name, floor in DRIFT.items():
        if name not in fresh or name not in committed:
            return 100.0, name
        new = np.atleast_1d(np.asarray(fresh[name], dtype=float)).ravel()
        old = np.atleast_1d(np.asarray(committed[name], dtype=float)).ravel()
        if new.shape != old.shape:
            return 100.0, name
        scale = np.maximum(np.abs(old), floor)
        if np.any(scale == 0):
            return 100.0, name
        difference = float(np.max(np.abs(new - old) / scale)) * 100
        if difference > worst[0]:
            worst = (difference, name)
    return worst


def main():
    bench = runner.bench_from_environment()
    params, checks = fit(bench)
    params = with_jitter(params, noise_budget(bench, params))
    path = bench.folder / "params.svh"
    path.write_text(svh_text(params, bench.folder))
    for name, value in checks.items():
        print(f"{name} = {value:.6g}")
    print(f"# parameters written to {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, runner.RunError, ValueError) as problem:
        print(f"fit failed: {problem}", file=sys.stderr)
        sys.exit(1)
