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


def counter_slips(sel_rises, tref):
    """Split SEL rises into the windows of whole counts and the slips between them.

    An injected edge from a reference that is already high when the window opens shortens one
    half period of the ring; the counter can take that short phase as an extra count and open
    a second window a ring period after the first. Such a window opens less than half a
    reference period after the window kept before it and pairs with the same REF rise, so it is
    dropped. Returns (kept SEL rises, dropped SEL rises).
    """
    sel = check_times(sel_rises, "SEL rises")
    tref = float(tref)
    if not (np.isfinite(tref) and tref > 0):
        raise ValueError(f"tref must be positive and finite, not {tref}")
    kept, slips = [], []
    for rise in sel:
        if kept and rise - kept[-1] < tref / 2:
            slips.append(rise)
        else:
            kept.append(rise)
    return np.array(kept), np.array(slips)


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


def period_deviations(edge_times, mark_times, count):
    """Each of the ``count`` periods after a mark, averaged over the marks, less their mean.

    Each mark selects the edge nearest to it, which must lie within half a median period and
    be followed by ``count`` more edges. Entry 0 is the period that starts at the marked edge.
    """
    edges = check_times(edge_times)
    marks = check_times(mark_times, "mark times")
    if int(count) != count or count < 2:
        raise ValueError(f"count must be a whole number of 2 or more, not {count}")
    count = int(count)
    if len(edges) < count + 1:
        raise ValueError(f"{len(edges)} edges given, at least {count + 1} are needed")
    if len(marks) == 0:
        raise ValueError("no mark times given")

    median = float(np.median(np.diff(edges)))
    after = np.clip(np.searchsorted(edges, marks), 0, len(edges) - 1)
    before = np.clip(after - 1, 0, len(edges) - 1)
    nearest = np.where(
        np.abs(edges[before] - marks) < np.abs(edges[after] - marks), before, after
    )
    distance = np.abs(edges[nearest] - marks)
    if np.any(distance > median / 2):
        k = int(np.argmax(distance > median / 2))
        raise ValueError(f"mark {k} at {marks[k]:.6g} s is not near any edge")
    if np.any(nearest + count >= len(edges)):
        k = int(np.argmax(nearest + count >= len(edges)))
        raise ValueError(f"mark {k} at {marks[k]:.6g} s is not followed by {count} periods")

    periods = np.diff(edges)
    table = periods[nearest[:, None] + np.arange(count)]
    average = table.mean(axis=0)
    return average - average.mean()


def _final_approach(errors, final, low, high, least):
    """Indices k of the steps that the settling fits use, and x = errors - final.

    The steps cover the final approach: they start at the largest x after the last one beyond
    ``high`` in size (so the saturated pull-in and the first windows after capture are left
    out), end one before the last entry, and keep only x[k] at least ``low`` in size (so the
    floor of the residual is left out). At least ``least`` of them are needed.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError("errors must be a one-dimensional array")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors contain NaN or infinite entries")
    low, high, final = float(low), float(high), float(final)
    if not (np.isfinite(final) and 0 <= low < high and np.isfinite(high)):
        raise ValueError(f"need a finite final value and 0 <= low < high (low={low}, high={high})")

    x = errors - final
    beyond = np.flatnonzero(np.abs(x) > high)
    start = beyond[-1] + 1 if len(beyond) else 0
    if start < len(x):
        start += int(np.argmax(np.abs(x[start:])))
    steps = np.arange(start, len(x) - 1)
    steps = steps[np.abs(x[steps]) >= low]
    if len(steps) < least:
        raise ValueError(
            f"only {len(steps)} steps of the final approach start at least "
            f"{low:.3g} from the final value, {least} are needed"
        )
    return steps, x


def loop_gain(errors, final, low, high, least=3):
    """Loop gain G of a settling record, by least squares on x[k+1] = (1 - G) x[k].

    x is the error less ``final``, the value it settles to; the steps are those of
    ``_final_approach``.
    """
    steps, x = _final_approach(errors, final, low, high, least)
    ratio = float(np.sum(x[steps + 1] * x[steps]) / np.sum(x[steps] ** 2))
    return 1.0 - ratio


def pump_slope(errors, levels, final, low, high, least=3):
    """Change of the control voltage per unit error over the final approach.

    ``levels`` holds the control voltage once a reference cycle, away from the pump's pulses:
    entry k before window k and entry k + 1 after it, so it has one entry more than
    ``errors``. The slope is fitted through zero on x = errors - final, over the steps of
    ``_final_approach``.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) != len(errors) + 1:
        raise ValueError(f"{len(errors)} errors need {len(errors) + 1} levels, not {levels.size}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels contain NaN or infinite entries")
    steps, x = _final_approach(errors, final, low, high, least)
    change = np.diff(levels)
    return float(np.sum(change[steps] * x[steps]) / np.sum(x[steps] ** 2))


MARGINS = (
    "sel_rise_after_fb_fall",
    "sel_rise_before_edge",
    "sel_fall_after_edge",
    "sel_fall_before_fb_fall",
)


def window_margins(sel_rises, sel_falls, fb_rises, fb_falls, ref_rises):
    """Smallest margin of each select-window edge against FB and REF over the windows.

    A window runs from a SEL rise to the next SEL fall and must hold one FB rise and one REF
    rise; its rise must follow an FB fall and its fall precede the next. Returns a dict with
    the keys of ``MARGINS``: the rise after FB's fall, the rise before the earlier of the two
    edges, the fall after the later one and the fall before FB's next fall.
    """
    rises = check_times(sel_rises, "SEL rises")
    falls = check_times(sel_falls, "SEL falls")
    fb_up = check_times(fb_rises, "FB rises")
    fb_down = check_times(fb_falls, "FB falls")
    ref = check_times(ref_rises, "REF rises")
    margins = {name: [] for name in MARGINS}
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        fall = later[0]
        fb_in = fb_up[(fb_up > rise) & (fb_up < fall)]
        ref_in = ref[(ref > rise) & (ref < fall)]
        if len(fb_in) != 1 or len(ref_in) != 1:
            raise ValueError(
                f"the window at {rise:.6g} s holds {len(fb_in)} FB and {len(ref_in)} REF rises, "
                "not one of each"
            )
        before = fb_down[fb_down < rise]
        after = fb_down[fb_down > fall]
        if not len(before) or not len(after):
            continue
        margins["sel_rise_after_fb_fall"].append(rise - before[-1])
        margins["sel_rise_before_edge"].append(min(fb_in[0], ref_in[0]) - rise)
        margins["sel_fall_after_edge"].append(fall - max(fb_in[0], ref_in[0]))
        margins["sel_fall_before_fb_fall"].append(after[0] - fall)
    if not margins[MARGINS[0]]:
        raise ValueError("no complete select window between two FB falls")
    return {name: float(min(values)) for name, values in margins.items()}
