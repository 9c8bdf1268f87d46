import numpy as np
import pytest

from brimdll.lockmeas import (
    MARGINS,
    counter_slips,
    detector_errors,
    loop_gain,
    pump_slope,
    period_deviations,
    period_stretch,
    residual,
    settle_time,
    window_errors,
    window_margins,
)
from conftest import N, TOUT, TREF

PS = 1e-12


def ring_rises(offsets):
    """FB rises at the output rate, with the edge nearest REF edge k moved by offsets[k]."""
    edges = np.arange(len(offsets) * N + N // 2) * TOUT + 0.3e-9
    for k, offset in enumerate(offsets):
        edges[k * N] += offset
    return edges


REF = np.arange(10) * TREF + 0.3e-9


# detector errors

@pytest.mark.parametrize("error", [3 * PS, -3 * PS])
def test_errors_keep_their_sign(error):
    errors = detector_errors(REF, ring_rises([error] * 10), 20 * PS)
    np.testing.assert_allclose(errors, error, atol=1e-18)


def test_errors_follow_each_edge():
    pattern = np.array([3, -2, 1, 0, -7, 5, 2, -1, 4, -3]) * PS
    errors = detector_errors(REF, ring_rises(pattern), 20 * PS)
    np.testing.assert_allclose(errors, pattern, atol=1e-18)


def test_errors_pick_the_nearest_edge():
    fb = np.sort(np.concatenate((REF - 100 * PS, REF + 3 * PS)))
    np.testing.assert_allclose(detector_errors(REF, fb, 120 * PS), 3 * PS, atol=1e-18)


def test_missing_fb_edge_raises():
    fb = ring_rises([0.0] * 10)
    fb = np.delete(fb, 4 * N)
    with pytest.raises(ValueError, match="REF rise 4 .* no FB rise"):
        detector_errors(REF, fb, 20 * PS)
    with pytest.raises(ValueError, match="no FB rise"):
        detector_errors(REF, ring_rises([30 * PS] * 10), 20 * PS)
    with pytest.raises(ValueError, match="no FB rises"):
        detector_errors(REF, [], 20 * PS)


# residual

@pytest.mark.parametrize("tail, worst", [([3, -5], 5), ([-5, 3], 5), ([5, -3], 5), ([-3, 5], 5)])
def test_residual_takes_the_largest_size(tail, worst):
    errors = [400.0] * 8 + [1.0] * 30 + tail
    assert residual(np.array(errors) * PS) == pytest.approx(worst * PS)


def test_residual_looks_at_the_last_entries_only():
    errors = np.array([9.0] + [1.0] * 31 + [2.0]) * PS
    assert residual(errors) == pytest.approx(2 * PS)
    assert residual(errors, last=33) == pytest.approx(9 * PS)


def test_residual_needs_enough_entries():
    with pytest.raises(ValueError, match="31 errors given"):
        residual(np.ones(31) * PS)
    with pytest.raises(ValueError, match="last"):
        residual(np.ones(40) * PS, last=0)


# settling

def decaying(sign=1.0, count=80):
    k = np.arange(count)
    return k * TREF, sign * 100 * PS * 0.8**k


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_a_decay(sign):
    # 100 ps * 0.8**k is first within 1 ps at k = 21
    times, errors = decaying(sign)
    assert settle_time(times, errors, 1 * PS) == pytest.approx(21 * TREF)


def test_settle_time_after_a_late_excursion():
    times, errors = decaying()
    errors[30] = -1.5 * PS
    assert settle_time(times, errors, 1 * PS) == pytest.approx(31 * TREF)


def test_settle_time_of_a_settled_record_is_its_start():
    times = np.arange(40) * TREF + 5e-9
    assert settle_time(times, np.zeros(40), 1 * PS) == pytest.approx(5e-9)


def test_never_settles():
    times, errors = decaying()
    errors[-1] = 2 * PS
    with pytest.raises(ValueError, match="never settles"):
        settle_time(times, errors, 1 * PS)
    times, errors = decaying(count=50)
    with pytest.raises(ValueError, match="never settles"):
        settle_time(times, errors, 1 * PS)
    with pytest.raises(ValueError, match="errors"):
        settle_time(times, errors[:-1], 1 * PS)


# period stretch

def stretched_edges(stretches):
    periods = np.full(len(stretches) * N + 8, TOUT)
    for k, stretch in enumerate(stretches):
        periods[k * N + 3] += stretch
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    marks = edges[np.arange(len(stretches)) * N + 3]
    return edges, marks


@pytest.mark.parametrize(
    "stretches, worst", [([3, -5], -5), ([-5, 3], -5), ([5, -3], 5), ([-3, 5], 5)]
)
def test_period_stretch_takes_the_largest_size(stretches, worst):
    edges, marks = stretched_edges(np.array(stretches + [0, 1]) * PS)
    assert period_stretch(edges, marks) == pytest.approx(worst * PS, abs=1e-18)


def test_marks_near_their_edge():
    # a mark from the REF edge 10 ps ahead still picks the injected edge
    edges, marks = stretched_edges(np.array([2, 4, -1]) * PS)
    assert period_stretch(edges, marks - 10 * PS) == pytest.approx(4 * PS, abs=1e-18)


def test_marks_without_a_following_period():
    edges, marks = stretched_edges(np.array([2, 4]) * PS)
    with pytest.raises(ValueError, match="last edge"):
        period_stretch(edges, [edges[-1]])
    with pytest.raises(ValueError, match="not near any edge"):
        period_stretch(edges, [edges[-1] + TOUT])
    with pytest.raises(ValueError, match="no mark"):
        period_stretch(edges, [])


# window errors

def windows(errors, opening=60 * PS):
    """SEL rises a fixed time before each REF edge, FB rises at REF plus the error."""
    sel = REF - opening
    fb = np.sort(np.concatenate([REF + np.asarray(errors), REF + TREF / 2]))
    return sel, fb


@pytest.mark.parametrize("error", [3 * PS, -3 * PS])
def test_window_errors_keep_their_sign(error):
    sel, fb = windows([error] * 10)
    times, errors = window_errors(sel, REF, fb, TREF)
    np.testing.assert_allclose(errors, error, atol=1e-18)
    np.testing.assert_allclose(times, REF)


def test_window_errors_see_a_held_ring():
    # a late reference: FB rose 300 ps before REF, inside the held window
    sel = REF - 400 * PS
    fb = np.sort(np.concatenate([REF - 300 * PS, REF + 1e-9]))
    _, errors = window_errors(sel, REF, fb, TREF)
    np.testing.assert_allclose(errors, -300 * PS, atol=1e-18)


def test_window_errors_see_an_early_reference():
    # REF rose 100 ps before the window opened; FB rises 60 ps after the opening
    sel = REF + 100 * PS
    fb = np.sort(np.concatenate([sel + 60 * PS, REF + 2e-9]))
    _, errors = window_errors(sel, REF, fb, TREF)
    np.testing.assert_allclose(errors, 160 * PS, atol=1e-18)


def test_window_errors_follow_each_window():
    pattern = np.array([3, -2, 1, 0, -7, 5, 2, -1, 4, -3]) * PS
    sel, fb = windows(pattern)
    _, errors = window_errors(sel, REF, fb, TREF)
    np.testing.assert_allclose(errors, pattern, atol=1e-18)


def test_window_without_reference_fails():
    with pytest.raises(ValueError, match="no REF rise"):
        window_errors(REF + TREF / 2 + 10 * PS, REF[:1], REF + 10 * PS, TREF)


def test_window_without_following_fb_fails():
    with pytest.raises(ValueError, match="no FB rise after"):
        window_errors(REF, REF, REF[:3] + 10 * PS, TREF)


def test_window_errors_need_edges():
    with pytest.raises(ValueError):
        window_errors([], REF, REF, TREF)


# period pattern

def patterned_edges(pattern, cycles=6):
    """Output edges whose N periods after each mark follow ``pattern``, repeated each cycle."""
    periods = np.tile(TOUT + np.asarray(pattern), cycles)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    marks = edges[np.arange(cycles - 1) * N]
    return edges, marks


def test_period_deviations_return_the_pattern():
    pattern = np.zeros(N)
    pattern[0], pattern[8] = 7 * PS, -9 * PS
    edges, marks = patterned_edges(pattern)
    expected = pattern - pattern.mean()
    np.testing.assert_allclose(period_deviations(edges, marks, N), expected, atol=1e-18)


def test_period_deviations_start_at_the_marked_edge():
    # marks taken 5 ps after the edges still select them, and the order is kept
    pattern = np.arange(N) * 0.25 * PS
    edges, marks = patterned_edges(pattern)
    deviations = period_deviations(edges, marks + 5 * PS, N)
    assert deviations[-1] > deviations[0]
    np.testing.assert_allclose(np.diff(deviations), 0.25 * PS, atol=1e-18)


def test_period_deviations_need_whole_patterns():
    edges, marks = patterned_edges(np.zeros(N), cycles=3)
    with pytest.raises(ValueError, match="not followed by 16 periods"):
        period_deviations(edges, np.append(marks, edges[-5]), N)
    with pytest.raises(ValueError, match="not near any edge"):
        period_deviations(edges, [edges[0] - TOUT], N)
    with pytest.raises(ValueError, match="no mark"):
        period_deviations(edges, [], N)


# loop gain

@pytest.mark.parametrize("gain, final", [(0.1, 0.0), (0.06, 1.5 * PS), (0.18, -2 * PS)])
def test_loop_gain_of_a_first_order_decay(gain, final):
    k = np.arange(80)
    errors = final + 60 * PS * (1 - gain) ** k
    assert loop_gain(errors, final, 1 * PS, 40 * PS) == pytest.approx(gain, rel=1e-9)


def test_loop_gain_leaves_out_the_saturated_start():
    k = np.arange(60)
    errors = 30 * PS * 0.9**k
    errors = np.concatenate((np.full(5, 150 * PS), errors))
    assert loop_gain(errors, 0.0, 1 * PS, 40 * PS) == pytest.approx(0.1, rel=1e-9)


def test_loop_gain_leaves_out_the_capture():
    # the first window after capture reads low, then the error rises before the decay
    errors = np.concatenate(([150 * PS, 80 * PS, 12 * PS], 18 * PS * 0.85 ** np.arange(40)))
    assert loop_gain(errors, 0.0, 1 * PS, 20 * PS) == pytest.approx(0.15, rel=1e-9)


def test_loop_gain_needs_a_settling_record():
    with pytest.raises(ValueError, match="only 0 steps"):
        loop_gain(np.zeros(40), 0.0, 1 * PS, 40 * PS)
    with pytest.raises(ValueError, match="only 2 steps"):
        loop_gain([60 * PS, 10 * PS, 5 * PS, 0.5 * PS], 0.0, 1 * PS, 40 * PS)
    with pytest.raises(ValueError, match="NaN"):
        loop_gain([10 * PS, np.nan, 5 * PS], 0.0, 1 * PS, 40 * PS)
    with pytest.raises(ValueError, match="low < high"):
        loop_gain(np.ones(10) * PS, 0.0, 40 * PS, 1 * PS)


# pump slope

@pytest.mark.parametrize("slope", [0.044e9, -0.03e9])
def test_pump_slope_of_a_settling(slope):
    errors = 1.5 * PS + 20 * PS * 0.9 ** np.arange(50)
    levels = 0.3 + np.concatenate(([0.0], np.cumsum(slope * (errors - 1.5 * PS))))
    levels[1:] += 2e-6 * (errors > 19 * PS)
    assert pump_slope(errors, levels, 1.5 * PS, 1 * PS, 10 * PS) == pytest.approx(slope, rel=1e-9)


def test_pump_slope_needs_a_level_either_side():
    errors = 20 * PS * 0.9 ** np.arange(50)
    with pytest.raises(ValueError, match="need 51 levels"):
        pump_slope(errors, np.zeros(50), 0.0, 1 * PS, 40 * PS)
    with pytest.raises(ValueError, match="NaN"):
        pump_slope(errors, np.full(51, np.nan), 0.0, 1 * PS, 40 * PS)


# select window margins

def window_edges(rise_offsets, fall_offsets, ref_offset=0.0, cycles=4):
    """FB rises at the REF edges; each window opens and closes at the given offsets."""
    fb_rises = np.sort(np.concatenate([REF[:cycles] + k * TOUT for k in range(-2, 3)]))
    fb_falls = fb_rises + TOUT / 2
    sel_rises = REF[:cycles] + np.asarray(rise_offsets)
    sel_falls = REF[:cycles] + np.asarray(fall_offsets)
    return sel_rises, sel_falls, fb_rises, fb_falls, REF[:cycles] + ref_offset


def test_window_margins_of_a_centred_window():
    margins = window_margins(*window_edges([-60 * PS] * 4, [60 * PS] * 4))
    assert margins["sel_rise_after_fb_fall"] == pytest.approx(65 * PS)
    assert margins["sel_rise_before_edge"] == pytest.approx(60 * PS)
    assert margins["sel_fall_after_edge"] == pytest.approx(60 * PS)
    assert margins["sel_fall_before_fb_fall"] == pytest.approx(65 * PS)
    assert set(margins) == set(MARGINS)


@pytest.mark.parametrize("late", [0, 3])
def test_window_margins_take_the_worst_window(late):
    rises = [-60 * PS] * 4
    falls = [60 * PS] * 4
    rises[late] = -100 * PS
    falls[3 - late] = 20 * PS
    margins = window_margins(*window_edges(rises, falls, ref_offset=5 * PS))
    assert margins["sel_rise_after_fb_fall"] == pytest.approx(25 * PS)
    assert margins["sel_rise_before_edge"] == pytest.approx(60 * PS)
    assert margins["sel_fall_after_edge"] == pytest.approx(15 * PS)
    assert margins["sel_fall_before_fb_fall"] == pytest.approx(65 * PS)


def test_window_without_an_edge_fails():
    edges = list(window_edges([-60 * PS] * 4, [60 * PS] * 4))
    edges[4] = edges[4][:2]
    with pytest.raises(ValueError, match="0 REF rises"):
        window_margins(*edges)


# counter slips

def test_counter_slips_drop_a_second_window_a_ring_period_later():
    sel = REF - 60 * PS
    slipped = np.sort(np.concatenate([sel, [sel[0] + 186 * PS]]))
    kept, slips = counter_slips(slipped, TREF)
    np.testing.assert_allclose(kept, sel)
    np.testing.assert_allclose(slips, [sel[0] + 186 * PS])


def test_counter_slips_keep_regular_windows():
    kept, slips = counter_slips(REF - 60 * PS, TREF)
    np.testing.assert_allclose(kept, REF - 60 * PS)
    assert len(slips) == 0


def test_counter_slips_keep_a_window_after_a_short_count():
    # a count one ring period short still opens its window more than half a period later
    sel = np.array([0.0, TREF - TOUT, 2 * TREF - TOUT])
    kept, slips = counter_slips(sel, TREF)
    np.testing.assert_allclose(kept, sel)
    assert len(slips) == 0
