"""Output periods of two runs from the same start, one with supply ripple and one without."""

import numpy as np

from brimdll.waveform import check_times


def paired_edges(rippled, still, start, stop):
    """The still run's edges from ``start`` to ``stop`` and the rippled run's edges, paired in turn.

    The runs must agree at ``start``, so the rippled edge nearest the first still edge must lie
    within a quarter of the still run's median period, and the edges after it pair by count.
    Ripple can move an edge a good part of a period away from its still partner, so a pair only
    fails when it is half a period apart or more, which is an edge lost, added or slipped.
    Anything else that does not pair up raises ValueError.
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
    first = int(np.argmin(np.abs(rippled - inside[0])))
    if abs(rippled[first] - inside[0]) > period / 4:
        raise ValueError(f"the runs differ at the window's start: no rippled edge within a "
                         f"quarter period of the still edge at {inside[0]:.6g} s")
    if first + len(inside) > len(rippled):
        raise ValueError(f"the rippled run has {len(rippled) - first} edges from the window's "
                         f"start, the still run {len(inside)}")
    paired = rippled[first:first + len(inside)]
    apart = np.abs(paired - inside)
    slipped = np.flatnonzero(apart >= period / 2)
    if len(slipped):
        k = slipped[0]
        raise ValueError(f"rippled edge {k} lies {apart[k] * 1e12:.1f} ps from its still edge at "
                         f"{inside[k]:.6g} s, half a period or more")
    return paired, inside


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


def locked_edges(edges, start, stop, tref):
    """Edges of the cycle before ``start`` of a locked run, repeated every cycle up to ``stop``.

    A loop in lock repeats its edges every reference cycle, so the cycle just before the ripple
    stands for a run without it. Returns the repeated edges and the pattern's drift, the largest
    change of a period from the cycle before that one to the last, per reference cycle. The two
    cycles must hold the same number of edges, or ValueError says so.
    """
    edges = check_times(edges, "edges")
    if not start < stop:
        raise ValueError(f"the window from {start:.6g} s to {stop:.6g} s is empty")
    last = edges[(edges >= start - tref) & (edges < start)]
    before = edges[(edges >= start - 2 * tref) & (edges < start - tref)]
    if len(last) < 2:
        raise ValueError(f"{len(last)} edges in the cycle before the window, at least 2 are needed")
    if len(before) != len(last):
        raise ValueError(f"the two cycles before the window hold {len(before)} and {len(last)} "
                         f"edges, a loop in lock repeats them")

    # periods of each cycle, the one across its start included
    last_periods = np.diff(np.concatenate([[before[-1]], last]))
    earlier = edges[edges < start - 2 * tref]
    if not len(earlier):
        raise ValueError("no edge before the two cycles before the window")
    before_periods = np.diff(np.concatenate([[earlier[-1]], before]))
    drift = float(np.max(np.abs(last_periods - before_periods)))

    copies = int(np.ceil((stop - start) / tref)) + 1
    repeated = (last[None, :] + tref * np.arange(copies + 1)[:, None]).ravel()
    return repeated, drift
