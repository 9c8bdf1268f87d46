"""Output periods of two runs from the same start, one with supply ripple and one without."""

import numpy as np

from brimdll.waveform import check_times


def paired_edges(rippled, still, start, stop):
    """The still run's edges from ``start`` to ``stop`` and the rippled run's edge beside each.

    Each still edge is paired with the nearest rippled edge, which must lie within a quarter of
    the still run's median period, and the rippled edges picked must follow one another with
    none skipped or used twice. Anything else raises ValueError.
    """
    rippled = check_times(rippled, "rippled edges")
    still = check_times(still, "still edges")
    if not start < stop:
        raise ValueError(f"the window from {start:.6g} s to {stop:.6g} s is empty")
    inside = still[(still >= start) & (still <= stop)]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} still edges in the window, at least 3 are needed")
    if len(rippled) == 0:
        raise ValueError("no rippled edges given")

    period = float(np.median(np.diff(inside)))
    after = np.clip(np.searchsorted(rippled, inside), 0, len(rippled) - 1)
    before = np.clip(after - 1, 0, len(rippled) - 1)
    nearest = np.where(np.abs(rippled[before] - inside) < np.abs(rippled[after] - inside),
                       before, after)
    apart = np.abs(rippled[nearest] - inside)
    lost = np.flatnonzero(apart > period / 4)
    if len(lost):
        k = lost[0]
        raise ValueError(f"still edge {k} at {inside[k]:.6g} s has no rippled edge within a "
                         f"quarter period ({len(lost)} of {len(inside)} unpaired)")
    if np.any(np.diff(nearest) != 1):
        k = int(np.flatnonzero(np.diff(nearest) != 1)[0])
        raise ValueError(f"the rippled edges paired with still edges {k} and {k + 1} are not "
                         "neighbours")
    return rippled[nearest], inside


def period_shift_peak(rippled, still, start, stop):
    """Peak of |rippled period - still period| over the paired edges, and both period trains."""
    rippled_edges, still_edges = paired_edges(rippled, still, start, stop)
    rippled_periods = np.diff(rippled_edges)
    still_periods = np.diff(still_edges)
    return float(np.max(np.abs(rippled_periods - still_periods))), rippled_periods, still_periods


def deviation_peak(periods):
    """Peak of |period - mean period|."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or len(periods) < 2:
        raise ValueError("at least two periods are needed")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("periods must be positive and finite")
    return float(np.max(np.abs(periods - periods.mean())))
