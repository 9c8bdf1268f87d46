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
DETECTOR_TAGS = {"sweep": 1, "bound": 2, "probe": 3}
# At ff a 2 ps step stops with "Timestep too small" on the detector's SELB.
DETECTOR_TMAX_PS = {"ff": 1.0}
DETECTOR_WINDOW = 4e-9
DETECTOR_FIRST = 1.0e-9
# errors at the detector that the sweep runs over, placed by a one-window probe run
DETECTOR_FROM_PS = -60.0
DETECTOR_TO_PS = 60.0
DETECTOR_STEP_PS = 3.0
DETECTOR_LEAD = 50e-12
BOUND_LATE = 1.0e-9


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


DETECTOR_KNOTS_PS = tuple(range(-32, 33, 8))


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


def width_table(error, charge, current, knots=None):
    """Net width of UP over DN at each knot error, from the charge per window.

    The charge over the pump's current is the width by which UP outlasts DN (FB after REF
    positive). A straight-line spline through the knots is fitted by least squares, so a window
    that moves a little changes the table a little. Errors beyond the end knots continue with a
    slope of one, as pulses that simply start further apart. Needs two windows between every
    pair of knots.
    """
    knots = np.asarray(DETECTOR_KNOTS_PS if knots is None else knots, dtype=float) * 1e-12
    error = np.asarray(error, dtype=float)
    width = np.asarray(charge, dtype=float) / current
    if not current > 0:
        raise FitError(f"the pump current for the width table is {current:.3g} A")
    for low, high in zip(knots[:-1], knots[1:]):
        if np.count_nonzero((error >= low) & (error <= high)) < 2:
            raise FitError(f"fewer than two detector windows between {low * 1e12:.0f} and "
                           f"{high * 1e12:.0f} ps")
    beyond = np.clip(error, knots[0], knots[-1])
    values, *_ = np.linalg.lstsq(hat_basis(beyond, knots), width - (error - beyond), rcond=None)
    if not values[-1] > values[0]:
        raise FitError("the pump's charge does not rise with the error")
    return knots, values


def table_width(error, knots, values):
    """Net width of UP over DN for an error, from the table."""
    error = np.asarray(error, dtype=float)
    inside = np.clip(error, knots[0], knots[-1])
    return np.interp(inside, knots, values) + (error - inside)


def table_offset(knots, values):
    """The error where the table's width crosses zero while rising, nearest zero error."""
    crossings = []
    for k in range(len(knots) - 1):
        low, high = values[k], values[k + 1]
        if low <= 0 < high:
            crossings.append(knots[k] - low * (knots[k + 1] - knots[k]) / (high - low))
    if not crossings:
        raise FitError("the detector's width table has no rising zero")
    return min(crossings, key=abs)


def table_gain(knots, values, offset):
    """Slope of the width table over one knot spacing either side of the offset."""
    spacing = knots[1] - knots[0]
    return float((table_width(offset + spacing, knots, values)
                  - table_width(offset - spacing, knots, values)) / (2 * spacing))


def detector_fit(bench, pool, table, frequency_ghz, trim, pump_current, ref_delay):
    """Width table, offset, gain near lock, lock window, reset delay and DN bound of detector and
    pump; ``pump_current`` is the model's pump current in A at this frequency and trim, and
    ``ref_delay`` REFIN to REF in s, from the window run, which places the probe."""
    band, vtune = lock_point(table, frequency_ghz)
    period = 1e-9 / frequency_ghz
    windows = int(round((DETECTOR_TO_PS - DETECTOR_FROM_PS) / DETECTOR_STEP_PS)) + 1
    # SEL stays open until the latest REF edge has started UP and the reset has passed
    sel_high = DETECTOR_LEAD + 0.4 * period - DETECTOR_FROM_PS * 1e-12
    level = bench.vdd / 2

    def rises(waves, name):
        times, values = waves[name]
        return waveform.crossings(times, values, level, "rise")

    # the error that a source offset gives, from one window
    probe = detector_run(bench, "probe", band, vtune, trim, ref_delay, 0.0, 1, DETECTOR_WINDOW,
                         sel_high)
    probe_fb = rises(probe, "fb")
    probe_ref = rises(probe, "ref")
    if not len(probe_fb) or not len(probe_ref):
        raise FitError("the detector's probe run shows no FB or no REF edge")
    source_from = ref_delay + DETECTOR_FROM_PS * 1e-12 - (probe_fb[0] - probe_ref[0])
    sweep_job = pool.submit(detector_run, bench, "sweep", band, vtune, trim,
                            source_from, DETECTOR_STEP_PS * 1e-12, windows,
                            DETECTOR_WINDOW, sel_high)
    bound_job = pool.submit(detector_run, bench, "bound", band, vtune, trim,
                            -BOUND_LATE, 0.0, 1, 4e-9, DETECTOR_LEAD + BOUND_LATE + 0.5e-9)
    sweep = sweep_job.result()
    bound = bound_job.result()

    sel_rises = rises(sweep, "sel")
    refin_rises = rises(sweep, "refin")
    ref_rises = rises(sweep, "ref")
    fb_rises = rises(sweep, "fb")
    times, current = sweep["ivctrl"]
    err_times, err_values = sweep["err"]
    rows = []
    for k, opening in enumerate(sel_rises[:-1]):
        following = sel_rises[k + 1]
        ref = ref_rises[(ref_rises > opening - DETECTOR_WINDOW / 2) & (ref_rises < following)]
        fb = fb_rises[(fb_rises > opening) & (fb_rises < following)]
        source = refin_rises[refin_rises < ref[0]] if len(ref) else ref
        if not len(ref) or not len(fb) or not len(source):
            continue
        error = fb[0] - ref[0]
        delay = ref[0] - source[-1]
        keep = (times >= opening - 0.1e-9) & (times < following - 0.1e-9)
        charge = float(np.trapezoid(current[keep], times[keep]))
        err = float(np.interp(following - 20e-12, err_times, err_values)) > level
        up = pulse_width(sweep, "up", opening - 0.1e-9, following - 0.1e-9, level)
        down = pulse_width(sweep, "dn", opening - 0.1e-9, following - 0.1e-9, level)
        rows.append((error, charge, err, up, down, delay))
    if len(rows) < windows // 2:
        raise FitError(f"the detector sweep gave {len(rows)} usable windows of {windows}")
    rows = np.array(rows)
    node_error, charge, err, up, down, delay = rows.T

    # REF's buffer is slowed by up to a few ps when REF and FB lie apart, by the loads that the
    # mux and the detector put on it, so errors count from REFIN and the delay nearest lock
    order = np.argsort(node_error)
    ref_delay = float(np.interp(0.0, node_error[order], delay[order]))
    error = node_error + (delay - ref_delay)

    # lock window: the error beyond which ERR stays set, on each side
    windows_ps = []
    for sign in (1, -1):
        side = sign * error > 0
        order = np.argsort(sign * error[side])
        magnitude = (sign * error[side])[order]
        flag = err[side][order]
        clear = magnitude[~flag.astype(bool)]
        if not len(clear) or clear[-1] >= magnitude[-1]:
            raise FitError("ERR never sets within the detector sweep")
        beyond = magnitude[magnitude > clear[-1]]
        windows_ps.append((clear[-1] + beyond[0]) / 2 * 1e12)

    # reset delay: both pulses at the smallest error
    nearest = np.argsort(np.abs(error))[:3]
    reset = float(np.mean(np.concatenate([up[nearest], down[nearest]])))

    # DN bound with the reference a nanosecond late
    bound_width = pulse_width(bound, "dn", DETECTOR_FIRST - DETECTOR_LEAD, DETECTOR_FIRST + 2e-9,
                              level)
    up_cut = pulse_width(bound, "up", DETECTOR_FIRST - DETECTOR_LEAD, DETECTOR_FIRST + 2e-9, level)

    # net width of UP over DN against error, in the model's own pump current
    knots, widths = width_table(error, charge, pump_current)
    misfit = float(np.sqrt(np.mean((table_width(error, knots, widths) - charge / pump_current)
                                   ** 2)))
    offset = table_offset(knots, widths)
    return {
        "DET_POINTS": len(knots),
        "DET_ERROR_PS": list(knots * 1e12),
        "DET_WIDTH_PS": list(widths * 1e12),
        "DET_OFFSET_PS": offset * 1e12,
        "DET_WINDOW_PS": float(np.mean(windows_ps)),
        "DET_RESET_PS": reset * 1e12,
        "DET_BOUND_PERIODS": bound_width / period,
        "DET_GAIN": table_gain(knots, widths, offset),
        "REF_DELAY_PS": ref_delay * 1e12,
    }, {
        "ref_delay_swing_ps": float(np.ptp(delay)) * 1e12,
        "detector_misfit_ps": misfit * 1e12,
        "window_ref_early_ps": windows_ps[0],
        "window_ref_late_ps": windows_ps[1],
        "bound_up_ps": up_cut * 1e12,
        "detector_band": band,
    }


REFBUF_NETS = {"vdd": "vdd", "vss": "0", "in": "refin", "vbn": "vbn", "vbp": "vbp",
               "ref": "ref", "refclk": "refclk"}
WINDOW_ENABLE = 2e-9
WINDOW_REF_AFTER = 4.3e-9
WINDOW_CYCLES = 4
FREF = 250e6
N_WINDOW = 16


def window_fit(bench, table):
    """Select window, mux skew, divider and reference buffer delays, in lock at N = 16."""
    frequency_ghz = N_WINDOW * FREF / 1e9
    band, vtune = lock_point(table, frequency_ghz)
    # The first window opens within N periods of INJEN and holds the ring until REF's first edge,
    # which therefore comes later than that and aligns the ring at once.
    tref = 1 / FREF
    stop = WINDOW_ENABLE + WINDOW_REF_AFTER + WINDOW_CYCLES * tref
    deck = runner.fill(
        DECKS / "window.sp", bench.includes("ring.spice", "divider.spice"),
        params={"band": band, "vtune": vtune, "enable": WINDOW_ENABLE, "tref": tref,
                "ref_first": WINDOW_ENABLE + WINDOW_REF_AFTER},
        csparams={"stop": stop, "tmax": STEP_PS * 1e-12},
        lines=[instance(bench, "refbuf", "refbuf", REFBUF_NETS)])
    runner.run(bench.folder, "window", deck)
    names = ["refin", "ref", "refclk", "fb", "sel", "divclk", "n1"]
    waves = waveform.load_wrdata(bench.folder / "window.txt", names)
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
    closed = sel_rises[(sel_rises > WINDOW_ENABLE + WINDOW_REF_AFTER + tref / 2)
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
        params["PUMP_UA_PER_GHZ"][DEFAULT_TRIM] * params["DET_GAIN"] * lock_ghz * 1e-6,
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
    processes = runner.processes()
    with ThreadPoolExecutor(processes) as pool:
        table, line_correction, ref_shift = line_table(bench, pool)
        band, vtune = lock_point(table, N_WINDOW * FREF / 1e9)
        tau_job = pool.submit(bias_tau, bench, band, vtune)
        window_job = pool.submit(window_fit, bench, table)
        preset_job = pool.submit(preset_fit, bench, table, DEFAULT_TRIM)
        pump, pump_spread = pump_fit(bench, pool, table, DEFAULT_TRIM)
        lock_ghz = N_WINDOW * FREF / 1e9
        pump_alone_ua = pump["PUMP_UA_PER_GHZ"][DEFAULT_TRIM] * lock_ghz
        window, window_checks = window_job.result()
        detector, detector_checks = detector_fit(bench, pool, table, lock_ghz, DEFAULT_TRIM,
                                                 pump_alone_ua * 1e-6,
                                                 window["REF_DELAY_PS"] * 1e-12)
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
        "DET_POINTS": detector["DET_POINTS"],
        "DET_ERROR_PS": detector["DET_ERROR_PS"],
        "DET_WIDTH_PS": detector["DET_WIDTH_PS"],
        "DET_OFFSET_PS": detector["DET_OFFSET_PS"],
        "DET_WINDOW_PS": detector["DET_WINDOW_PS"],
        "DET_RESET_PS": detector["DET_RESET_PS"],
        "DET_BOUND_PERIODS": detector["DET_BOUND_PERIODS"],
        "DET_GAIN": detector["DET_GAIN"],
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
        "fit_processes": processes,
        "fit_s": time.monotonic() - started,
    }
    return params, checks


# parameter order and layout of the .svh file
ORDER = ["CORNER_NAME", "LINE_POINTS", "LINE_VCTRL_V", "LINE_FREQ_GHZ", "BIAS_TAU_NS",
         "REF_DELAY_PS", "REFCLK_DELAY_PS", "MUX_SKEW_PS", "PUMP_UA_PER_GHZ", "PUMP_LEAK_NA",
         "C1_PF", "VCTRL_MIN_V", "VCTRL_MAX_V", "PRESET_V", "PRESET_TAU_NS",
         "DET_POINTS", "DET_ERROR_PS", "DET_WIDTH_PS", "DET_OFFSET_PS", "DET_WINDOW_PS", "DET_RESET_PS",
         "DET_BOUND_PERIODS", "DET_GAIN", "DET_JITTER_PS",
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
        elif name in ("LINE_POINTS", "DET_POINTS"):
            lines.append(f"localparam int    {name} = {int(value)};")
        elif name == "LINE_VCTRL_V":
            lines.append("`BRIM_TABLE       LINE_VCTRL_V [LINE_POINTS] = '{"
                         + ", ".join(f"{v:.4f}" for v in value) + "};")
        elif name == "LINE_FREQ_GHZ":
            rows = ",\n".join("  '{" + ", ".join(f"{f:.5f}" for f in row) + "}" for row in value)
            lines.append("`BRIM_TABLE       LINE_FREQ_GHZ [16][LINE_POINTS] = '{\n" + rows + "\n};")
        elif name in ("DET_ERROR_PS", "DET_WIDTH_PS"):
            lines.append(f"`BRIM_TABLE       {name} [DET_POINTS] = '{{"
                         + ", ".join(f"{v:.4f}" for v in value) + "};")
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
         "DET_POINTS": 0.0, "DET_ERROR_PS": 5.0, "DET_WIDTH_PS": 5.0, "DET_OFFSET_PS": 5.0,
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
