"""Phase error, residual, settling and period stretch from edge times of a lock run."""

import numpy as np

from brimdll.waveform import check_times


def detector_errors(ref_rises, fb_rises, window):
    """Signed error from each REF rise to the nearest FB rise (FB minus REF).

    Every REF rise must have an FB rise within +-``window`` of it, or ValueError names the
    first that has none.
    """
    ref = check_times(ref_rises, "REF rises")
    fb = check_times(fb_rises, "FB rises")
    window = float(window)
    if not (np.isfinite(window) and window > 0):
        raise ValueError(f"window must be positive and finite, not {window}")
    if len(ref) == 0:
        raise ValueError("no REF rises given")
    if len(fb) == 0:
        raise ValueError("no FB rises given")

    after = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    missing = np.flatnonzero(np.abs(errors) > window)
    if len(missing):
        k = missing[0]
        raise ValueError(
            f"REF rise {k} at {ref[k]:.6g} s has no FB rise within {window:.3g} s "
            f"({len(missing)} of {len(ref)} missing)"
        )
    return errors


def window_errors(sel_rises, ref_rises, fb_rises, tref):
    """Detector error of each select window: first FB rise after the window opens minus the
    REF rise nearest to the opening (within half a reference period).

    A late reference holds the ring inside its window, and an early one has risen before the
    window opens, so the nearest-edge pairing of ``detector_errors`` cannot see either; the
    window fixes which two edges the detector compares. Returns (REF times, errors).
    """
    sel = check_times(sel_rises, "SEL rises")
    ref = check_times(ref_rises, "REF rises")
    fb = check_times(fb_rises, "FB rises")
    tref = float(tref)
    if not (np.isfinite(tref) and tref > 0):
        raise ValueError(f"tref must be positive and finite, not {tref}")
    for name, values in (("SEL", sel), ("REF", ref), ("FB", fb)):
        if len(values) == 0:
            raise ValueError(f"no {name} rises given")

    after = np.clip(np.searchsorted(ref, sel), 0, len(ref) - 1)
    before = np.clip(after - 1, 0, len(ref) - 1)
    nearest = np.where(np.abs(ref[before] - sel) < np.abs(ref[after] - sel), before, after)
    paired = ref[nearest]
    far = np.flatnonzero(np.abs(paired - sel) > tref / 2)
    if len(far):
        k = far[0]
        raise ValueError(f"window {k} at {sel[k]:.6g} s has no REF rise within half a period")
    following = np.searchsorted(fb, sel, side="right")
    if np.any(following >= len(fb)):
        k = int(np.argmax(following >= len(fb)))
        raise ValueError(f"window {k} at {sel[k]:.6g} s has no FB rise after it")
    return paired, fb[following] - paired


def residual(errors, last=32):
    """Largest absolute error over the last ``last`` entries."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError("errors must be a one-dimensional array")
    if int(last) != last or last < 1:
        raise ValueError(f"last must be a positive whole number, not {last}")
    last = int(last)
    if len(errors) < last:
        raise ValueError(f"{len(errors)} errors given, the residual needs {last}")
    tail = errors[-last:]
    if not np.all(np.isfinite(tail)):
        raise ValueError("errors contain NaN or infinite entries")
    return float(np.max(np.abs(tail)))


def settle_time(times, errors, bound, hold=32):
    """Time of the first entry from which every error stays within +-``bound`` to the end.

    That final run must hold at least ``hold`` entries, or the loop has not settled and
    ValueError is raised. Times are returned as given, so the caller subtracts its own start.
    """
    times = check_times(times, "times")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape:
        raise ValueError(f"{len(times)} times but {errors.size} errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors contain NaN or infinite entries")
    bound = float(bound)
    if not (np.isfinite(bound) and bound > 0):
        raise ValueError(f"bound must be positive and finite, not {bound}")
    if int(hold) != hold or hold < 1:
        raise ValueError(f"hold must be a positive whole number, not {hold}")

    outside = np.flatnonzero(np.abs(errors) > bound)
    first = outside[-1] + 1 if len(outside) else 0
    if len(errors) - first < hold:
        raise ValueError(
            f"never settles: only {len(errors) - first} entries at the end lie within "
            f"{bound:.3g}, {int(hold)} are needed"
        )
    return float(times[first])


def period_stretch(edge_times, mark_times):
    """Signed deviation from the median period, largest in size, of the periods after marks.

    Each mark selects the edge nearest to it, which must lie within half a median period and
    must be followed by another edge.
    """
    edges = check_times(edge_times)
    marks = check_times(mark_times, "mark times")
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} edges given, at least 3 are needed")
    if len(marks) == 0:
        raise ValueError("no mark times given")

    periods = np.diff(edges)
    median = float(np.median(periods))

    after = np.clip(np.searchsorted(edges, marks), 0, len(edges) - 1)
    before = np.clip(after - 1, 0, len(edges) - 1)
    nearest = np.where(
        np.abs(edges[before] - marks) < np.abs(edges[after] - marks), before, after
    )
    distance = np.abs(edges[nearest] - marks)
    if np.any(distance > median / 2):
        k = int(np.argmax(distance > median / 2))
        raise ValueError(f"mark {k} at {marks[k]:.6g} s is not near any edge")
    if np.any(nearest == len(edges) - 1):
        raise ValueError("a mark selects the last edge, which has no following period")

    deviations = periods[nearest] - median
    return float(deviations[np.argmax(np.abs(deviations))])
