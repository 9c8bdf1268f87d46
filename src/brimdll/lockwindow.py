"""Lock window of the detector: the window schedule, ERR read per window and W on each side."""

from dataclasses import dataclass

import numpy as np

from brimdll import waveform


class WindowError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    """Edge placement of one frequency's windows, in seconds."""

    period: float
    spacing: float = 800e-12
    first: float = 600e-12
    sel_edge: float = 15e-12
    hold_after_ref: float = 30e-12
    recovery: float = 250e-12

    @property
    def lead(self):
        """SEL opens a quarter period ahead of FB, as the injection window does."""
        return self.period / 4

    @property
    def ramp(self):
        """REF and FB edges from 0 to VDD, near the ring's own at each frequency."""
        return self.period / 8


def schedule(errors, timing):
    """SEL rise, FB rise, REF rise and SEL fall of each window, one error (REF minus FB) each.

    SEL stays high until hold_after_ref past a late REF, because the mux holds the ring
    until REF comes and SEL cannot fall before it.
    """
    rows = []
    for k, error in enumerate(errors):
        sel_rise = timing.first + k * timing.spacing
        fb = sel_rise + timing.lead
        ref = fb + error
        sel_fall = fb + max(timing.lead, error + timing.hold_after_ref)
        rows.append((sel_rise, fb, ref, sel_fall))
    rows = np.array(rows)
    settled = np.maximum(rows[:, 2], rows[:, 1]) + timing.period / 2 + timing.ramp + timing.recovery
    if np.any(settled > rows[:, 0] + timing.spacing):
        raise WindowError("a window does not settle before the next one opens")
    return rows


def pwl(points):
    """ngspice PWL text from (time, level) pairs, times strictly increasing."""
    times = waveform.check_times([t for t, _ in points], "PWL times")
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, (v for _, v in points)))


def sources(rows, timing, vdd):
    """Source lines for REF, FB and SEL of the windows in ``rows``, on the nodes refs, fbs and sels.

    REF and FB each rise on their edge and fall half a period later, and REF falls no
    earlier than just after SEL has closed. Each edge is centred on its time, so the
    mid-level crossing is the scheduled time.
    """
    ref, fb, sel = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    half_ramp = timing.ramp / 2
    half_sel = timing.sel_edge / 2
    for sel_rise, fb_rise, ref_rise, sel_fall in rows:
        ref_fall = max(ref_rise + timing.period / 2, sel_fall + timing.ramp)
        for trace, rise, fall, half in ((ref, ref_rise, ref_fall, half_ramp),
                                        (fb, fb_rise, fb_rise + timing.period / 2, half_ramp),
                                        (sel, sel_rise, sel_fall, half_sel)):
            trace += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    return [f"vref refs 0 pwl({pwl(ref)})", f"vfb fbs 0 pwl({pwl(fb)})", f"vsel sels 0 pwl({pwl(sel)})"]


def stop_time(rows, timing):
    return float(rows[-1, 0] + timing.spacing)


def err_after_windows(times, err, rows, timing, vdd, before_next=50e-12):
    """ERR read just before the next window would open: 1 when above VDD/2, else 0."""
    samples = rows[:, 0] + timing.spacing - before_next
    times, err = waveform.check_trace(times, err)
    if samples[-1] > times[-1]:
        raise WindowError("the run ends before the last window is read")
    values = np.interp(samples, times, err)
    return (values > vdd / 2).astype(int)


def err_set_at_opening(times, err, rows, vdd, after=40e-12):
    """Whether ERR went high within ``after`` of each SEL rise plus up to the window's close."""
    times, err = waveform.check_trace(times, err)
    flags = []
    for sel_rise, _, _, sel_fall in rows:
        inside = (times >= sel_rise) & (times <= max(sel_fall, sel_rise + after))
        flags.append(int(np.any(err[inside] > vdd / 2)))
    return np.array(flags)


def window_edge(magnitudes, flags):
    """Lock window on one side from |error| (in any unit) and ERR per window.

    W is halfway between the largest error that clears ERR and the smallest that leaves it
    set. A clear window beyond a set one means the arbiter flips back and no single W
    exists, which raises. Returns (W, last clear, first set).
    """
    magnitudes = np.asarray(magnitudes, dtype=float)
    flags = np.asarray(flags, dtype=int)
    if magnitudes.shape != flags.shape or not len(magnitudes):
        raise WindowError("errors and flags differ in length or are empty")
    order = np.argsort(magnitudes)
    magnitudes, flags = magnitudes[order], flags[order]
    if np.any(np.diff(magnitudes) == 0):
        raise WindowError("an error repeats")
    set_at = np.flatnonzero(flags == 1)
    clear_at = np.flatnonzero(flags == 0)
    if not len(set_at):
        raise WindowError(f"ERR never stays set up to {magnitudes[-1]:g}")
    if not len(clear_at) or clear_at[0] > set_at[0]:
        raise WindowError(f"ERR stays set already at {magnitudes[0]:g}")
    if clear_at[-1] > set_at[0]:
        raise WindowError(f"ERR clears at {magnitudes[clear_at[-1]]:g} beyond a set window at "
                          f"{magnitudes[set_at[0]]:g}")
    low, high = magnitudes[clear_at[-1]], magnitudes[set_at[0]]
    return (low + high) / 2, low, high


def fine_errors(low, high, step):
    """Errors strictly between a clear and a set magnitude, ``step`` apart."""
    count = int(round((high - low) / step))
    return [low + k * step for k in range(1, count)]
