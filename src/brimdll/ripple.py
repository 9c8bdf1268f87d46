"""Output periods under supply ripple against the same loop without it."""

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


def cycle_periods(edges, start, tref, cycles):
    """Periods of each of the ``cycles`` reference cycles before ``start``, the earliest first.

    A cycle's periods end at its edges, so the one across its start is included. Every cycle
    must hold the same number of edges, as a loop in lock repeats them, or ValueError says so.
    """
    edges = check_times(edges, "edges")
    rows = []
    for k in range(cycles, 0, -1):
        low, high = start - k * tref, start - (k - 1) * tref
        inside = np.flatnonzero((edges >= low) & (edges < high))
        if len(inside) < 2:
            raise ValueError(f"{len(inside)} edges in the cycle {k} before the window, "
                             f"at least 2 are needed")
        if inside[0] == 0:
            raise ValueError(f"no edge before the cycle {k} before the window")
        rows.append(np.diff(edges[inside[0] - 1:inside[-1] + 1]))
    counts = {len(row) for row in rows}
    if len(counts) != 1:
        raise ValueError(f"the {cycles} cycles before the window hold "
                         f"{', '.join(str(len(row)) for row in rows)} edges, a loop in lock "
                         f"repeats them")
    return np.array(rows)


def locked_edges(edges, start, stop, tref):
    """Periods of the cycle before ``start`` of a locked run, repeated every cycle up to ``stop``.

    A loop in lock repeats its periods every reference cycle, so the cycle just before the ripple
    stands for a run without it. Returns the edges of the repeated periods, from the edge before
    that cycle on, and the pattern's drift, the largest change of a period from the cycle before
    that one to the last. The two cycles must hold the same number of edges, or ValueError says
    so. Periods are repeated rather than edges, so that a loop still pulling in shows the same
    change at every period of the cycle, the one across its start included.
    """
    edges = check_times(edges, "edges")
    if not start < stop:
        raise ValueError(f"the window from {start:.6g} s to {stop:.6g} s is empty")
    periods = cycle_periods(edges, start, tref, 2)
    drift = float(np.max(np.abs(periods[1] - periods[0])))

    origin = edges[edges < start - tref][-1]
    copies = int(np.ceil((stop - start) / tref)) + 2
    repeated = origin + np.concatenate([[0.0], np.cumsum(np.tile(periods[1], copies))])
    return repeated, drift


def settling_bound(edges, start, stop, tref):
    """How far a locked run's periods can still move from the cycle before ``start`` by ``stop``.

    A loop that is still pulling in changes each period by a share that shrinks by a ratio r
    every cycle, so a period whose last change was d moves by at most d (r + r^2 + ... + r^n)
    over the n cycles to ``stop``. The ratio is read per period from the last three cycles and
    taken as 1 where it reads more, which is a drift that keeps its rate. Returns the largest
    bound over the periods, the largest last change and that period's ratio.
    """
    if not start < stop:
        raise ValueError(f"the window from {start:.6g} s to {stop:.6g} s is empty")
    periods = cycle_periods(edges, start, tref, 3)
    last = np.abs(periods[2] - periods[1])
    before = np.abs(periods[1] - periods[0])
    ratio = np.ones_like(last)
    moving = before > 0
    ratio[moving] = np.minimum(last[moving] / before[moving], 1.0)
    cycles = int(np.ceil((stop - start) / tref - 1e-9))
    powers = ratio[:, None] ** np.arange(1, cycles + 1)[None, :]
    bounds = last * powers.sum(axis=1)
    worst = int(np.argmax(last))
    return float(bounds.max()), float(last[worst]), float(ratio[worst])


def edges_per_window(edges, openings):
    """Number of edges from each window's opening to the next one's."""
    edges = check_times(edges, "edges")
    openings = check_times(openings, "window openings")
    if len(openings) < 2:
        raise ValueError(f"{len(openings)} window openings, at least 2 are needed")
    return np.histogram(edges, bins=openings)[0]


class OneRun:
    """Peak period shift of a locked run under ripple against its own cycle before the ripple."""

    def __init__(self, edges, start, stop, tref):
        self.repeated, self.drift = locked_edges(edges, start, stop, tref)
        self.bound, _, self.ratio = settling_bound(edges, start, stop, tref)
        self.peak, self.rippled_periods, self.still_periods = period_shift_peak(
            edges, self.repeated, start, stop)
