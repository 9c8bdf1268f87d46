"""Static phase offset of detector, pump and mux, and the reference spur it gives."""

import math

import numpy as np

from brimdll.spur import spur_from_edges
from brimdll.waveform import crossings


def window_charge(times, current, start, stop):
    """Charge in C that a current trace carries between two times, by the trapezoid rule.

    The trace is cut at both ends by interpolation, so the result doesn't depend on where the
    simulator's time points fall.
    """
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if times.shape != current.shape or times.ndim != 1 or len(times) < 2:
        raise ValueError("times and current must be one-dimensional and of the same length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(current))):
        raise ValueError("the current trace holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise ValueError("the time points are not in order")
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s lies outside the trace "
                         f"({times[0]:.4g} to {times[-1]:.4g} s)")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    values = np.interp(grid, times, current)
    return float(np.trapezoid(values, grid))


def zero_error(errors, charges):
    """Error at which the net charge of a reference cycle is zero, by linear interpolation.

    ``errors`` are the timing errors of the windows and ``charges`` the net charge of each.
    The zero is taken between the two neighbouring errors whose charges differ in sign, the
    crossing nearest zero error when there are several. Raises ValueError when no pair of
    neighbours brackets a zero.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or len(errors) < 2:
        raise ValueError("at least two errors with one charge each are needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("an error or a charge is not finite")
    order = np.argsort(errors)
    errors = errors[order]
    charges = charges[order]
    if np.any(np.diff(errors) == 0):
        raise ValueError("two windows have the same error")

    crossings = []
    for k in range(len(errors) - 1):
        low, high = charges[k], charges[k + 1]
        if low == 0:
            crossings.append(errors[k])
        elif low * high < 0:
            crossings.append(errors[k] - low * (errors[k + 1] - errors[k]) / (high - low))
    if charges[-1] == 0:
        crossings.append(errors[-1])
    if not crossings:
        raise ValueError(
            f"the net charge has no zero between {errors[0] * 1e12:.2f} and "
            f"{errors[-1] * 1e12:.2f} ps (charges {', '.join(f'{q:.3g}' for q in charges)} C)")
    return float(min(crossings, key=abs))


def crosses_zero(charges):
    """Whether the charges don't all share one sign."""
    charges = np.asarray(charges, dtype=float)
    return not (np.all(charges > 0) or np.all(charges < 0))


def zero_side(errors, charges):
    """Side on which the zero lies when the charges share one sign: +1 above the largest error,
    -1 below the smallest, judged by which end has the smaller charge."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or len(errors) < 2:
        raise ValueError("at least two errors with one charge each are needed")
    if not (np.all(charges > 0) or np.all(charges < 0)):
        raise ValueError("the charges do not share one sign")
    order = np.argsort(errors)
    low, high = np.abs(charges[order[0]]), np.abs(charges[order[-1]])
    if low == high:
        raise ValueError("the charge does not change with the error")
    return 1 if high < low else -1


def mux_delays(waves, level, free_edges, stop):
    """Delays through the injection mux in one skew run, and where REF landed against FB.

    ``waves`` maps ``ref``, ``fb``, ``sel`` and ``muxout`` to (times, values). SEL rises once,
    after ``free_edges`` FB rises, and REF rises once after it. The FB delay is taken from the
    last free FB rise to the next OUT fall, and the REF delay from the REF rise to the next OUT
    fall before ``stop``. Returns the REF delay, the FB delay and REF minus the FB rise in the
    window, all in seconds. A run of any other shape raises ValueError.
    """
    def edges(name, edge):
        times, values = waves[name]
        return crossings(times, values, level, edge)

    opening = edges("sel", "rise")
    ref_rises = edges("ref", "rise")
    fb_rises = edges("fb", "rise")
    out_falls = edges("muxout", "fall")
    if len(opening) != 1 or len(ref_rises) != 1:
        raise ValueError(f"{len(opening)} SEL and {len(ref_rises)} REF rises, one each is needed")
    opening, ref = opening[0], ref_rises[0]
    free = fb_rises[fb_rises < opening]
    held = fb_rises[(fb_rises > opening) & (fb_rises < stop)]
    if len(free) != free_edges:
        raise ValueError(f"{len(free)} free FB rises before the window, {free_edges} are needed")
    if len(held) != 1:
        raise ValueError(f"{len(held)} FB rises in the window, one is needed")
    if not ref > opening:
        raise ValueError("REF rises before SEL opens")

    def delay(edge, before):
        after = out_falls[(out_falls > edge) & (out_falls < before)]
        if not len(after):
            raise ValueError(f"no OUT fall after the edge at {edge * 1e9:.4f} ns")
        return float(after[0] - edge)

    return delay(ref, stop), delay(free[-1], opening), float(ref - held[0])


def offset_edges(offset, fref, fout, cycles):
    """Rising edges of a ring injected once a reference period with a static offset.

    The first period after each injected edge is longer by ``offset`` and the other N - 1
    periods are each shorter by ``offset / (N - 1)``, so every reference period stays 1/fref.
    Returns N * cycles + 1 edges, starting with an injected edge at time zero.
    """
    if not math.isfinite(offset):
        raise ValueError(f"the offset must be finite, not {offset}")
    n = round(fout / fref)
    if n < 2 or abs(fout / fref - n) > 1e-9 * n:
        raise ValueError(f"fout/fref = {fout / fref:.9g} is not a whole ratio of 2 or more")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of 1 or more, not {cycles}")
    if abs(offset) * fout >= 0.5:
        raise ValueError(f"an offset of {offset * 1e12:.1f} ps is half an output period or more")
    periods = np.full(n, 1 / fout - offset / (n - 1))
    periods[0] = 1 / fout + offset
    return np.concatenate(([0.0], np.cumsum(np.tile(periods, int(cycles)))))


def offset_spur_dbc(offset, fref, fout, cycles=8):
    """Reference spur in dBc of a static offset, from the edge train of ``offset_edges``."""
    return spur_from_edges(offset_edges(offset, fref, fout, cycles), fref, fout, cycles)


def statistics(values):
    """Mean, sample sigma and the value farthest from zero."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("at least two finite values are needed")
    worst = values[int(np.argmax(np.abs(values)))]
    return float(np.mean(values)), float(np.std(values, ddof=1)), float(worst)
