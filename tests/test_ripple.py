import numpy as np
import pytest

from brimdll.ripple import (OneRun, deviation_peak, edges_per_window, locked_edges, paired_edges,
                            period_shift_peak, settling_bound)
from conftest import N, TOUT, TREF

PS = 1e-12
RIPPLE_HZ = 10e6


def loop_pattern(count, start=0.0):
    """Edges of a loop in lock: a period pattern that repeats every reference cycle."""
    pattern = TOUT + 0.8 * PS * np.cos(2 * np.pi * np.arange(N) / N)
    periods = np.resize(pattern - pattern.mean() + TOUT, count)
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def with_ripple(edges, peak_ps, start):
    """The same edges with each period after ``start`` moved by a 10 MHz sine of ``peak_ps``.

    The sign alternates from period to period, so the edges wander by no more than the peak,
    as they do in a loop that injects REF every reference cycle.
    """
    periods = np.diff(edges)
    sign = (-1.0) ** np.arange(len(periods))
    shift = np.where(edges[1:] > start,
                     peak_ps * PS * np.sin(2 * np.pi * RIPPLE_HZ * (edges[1:] - start)), 0.0)
    return edges[0] + np.concatenate([[0.0], np.cumsum(periods + sign * shift)])


# the peak difference of periods

def test_identical_runs_give_zero():
    still = loop_pattern(500)
    peak, rippled_periods, still_periods = period_shift_peak(still, still, 3 * TREF, 28 * TREF)
    assert peak == 0
    assert len(rippled_periods) == len(still_periods)


def test_sine_on_the_periods_is_found():
    still = loop_pattern(500)
    rippled = with_ripple(still, 2.5, 3 * TREF)
    peak, _, _ = period_shift_peak(rippled, still, 3 * TREF, 28 * TREF)
    assert peak == pytest.approx(2.5 * PS, rel=2e-3)


def test_loop_pattern_does_not_count():
    still = loop_pattern(500)
    rippled = with_ripple(still, 1.0, 3 * TREF)
    peak, rippled_periods, _ = period_shift_peak(rippled, still, 3 * TREF, 28 * TREF)
    assert peak == pytest.approx(1.0 * PS, rel=2e-3)
    assert deviation_peak(rippled_periods) > 1.5 * PS


def test_wander_of_forty_percent_of_a_period_is_allowed():
    still = loop_pattern(500)
    start, stop = 3 * TREF, 28 * TREF
    wander = np.where(still > start,
                      0.4 * TOUT * np.sin(np.pi * (still - start) / (stop - start)) ** 2, 0.0)
    rippled = still + wander
    inside = (still >= start) & (still <= stop)
    peak, _, _ = period_shift_peak(rippled, still, start, stop)
    assert peak == pytest.approx(np.max(np.abs(np.diff(wander[inside]))), rel=1e-6)
    assert peak > 0.1 * PS


def test_extra_edges_outside_the_window_are_ignored():
    still = loop_pattern(500)
    rippled = np.concatenate([still[0] - TOUT * np.arange(10, 0, -1), still,
                              still[-1] + TOUT * np.arange(1, 11)])
    peak, rippled_periods, still_periods = period_shift_peak(rippled, still, 3 * TREF, 28 * TREF)
    assert peak == pytest.approx(0, abs=1e-6 * PS)
    assert len(still_periods) == len(rippled_periods)


def test_edges_pair_with_their_neighbours():
    still = loop_pattern(60)
    rippled, inside = paired_edges(still + 3 * PS, still, 10 * TOUT, 50 * TOUT)
    assert np.allclose(rippled - inside, 3 * PS)
    assert inside[0] >= 10 * TOUT and inside[-1] <= 50 * TOUT


# edge trains that do not pair up

def test_missing_rippled_edge_fails():
    still = loop_pattern(60)
    rippled = np.delete(still, 30)
    with pytest.raises(ValueError, match="half a period"):
        period_shift_peak(rippled, still, 10 * TOUT, 50 * TOUT)


def test_extra_rippled_edge_fails():
    still = loop_pattern(60)
    rippled = np.sort(np.append(still, still[30] + TOUT / 3))
    with pytest.raises(ValueError, match="half a period"):
        period_shift_peak(rippled, still, 10 * TOUT, 50 * TOUT)


def test_half_period_slip_fails():
    still = loop_pattern(60)
    rippled = still + np.where(np.arange(len(still)) > 30, 0.6 * TOUT, 0.0)
    with pytest.raises(ValueError, match="half a period"):
        period_shift_peak(rippled, still, 10 * TOUT, 50 * TOUT)


def test_runs_apart_at_the_start_fail():
    still = loop_pattern(60)
    with pytest.raises(ValueError, match="differ at the window's start"):
        period_shift_peak(still + TOUT / 3, still, 10 * TOUT, 50 * TOUT)


def test_short_rippled_run_fails():
    still = loop_pattern(60)
    with pytest.raises(ValueError, match="edges from the window's start"):
        period_shift_peak(still[:40], still, 10 * TOUT, 50 * TOUT)


def test_empty_window_fails():
    still = loop_pattern(60)
    with pytest.raises(ValueError, match="at least 3"):
        period_shift_peak(still, still, 100 * TOUT, 120 * TOUT)
    with pytest.raises(ValueError, match="empty"):
        period_shift_peak(still, still, 20 * TOUT, 10 * TOUT)


def test_no_rippled_edges_fails():
    with pytest.raises(ValueError, match="no rippled edges"):
        period_shift_peak([], loop_pattern(60), 10 * TOUT, 50 * TOUT)


def test_edges_out_of_order_fail():
    still = loop_pattern(60)
    with pytest.raises(ValueError, match="increase"):
        period_shift_peak(still[::-1], still, 10 * TOUT, 50 * TOUT)


# peak deviation from the mean period

def test_deviation_peak_of_a_sine():
    periods = TOUT + 3 * PS * np.sin(2 * np.pi * np.arange(400) / 400)
    assert deviation_peak(periods) == pytest.approx(3 * PS, rel=1e-6)


def test_deviation_peak_of_one_outlier():
    periods = np.full(10, TOUT)
    periods[4] += 10 * PS
    assert deviation_peak(periods) == pytest.approx(9 * PS)


def test_deviation_peak_needs_two_good_periods():
    with pytest.raises(ValueError, match="two periods"):
        deviation_peak([TOUT])
    with pytest.raises(ValueError, match="positive"):
        deviation_peak([TOUT, -TOUT])
    with pytest.raises(ValueError, match="positive"):
        deviation_peak([TOUT, np.nan])


# the still edges from the locked cycles before the ripple

# a window start between two edges, as the ripple starts on a REFIN edge
START = 12 * TREF - TOUT / 2


def test_locked_edges_give_the_still_run_figure():
    still = loop_pattern(800)
    start, stop = START, START + 25 * TREF
    rippled = with_ripple(still, 2.5, start)
    repeated, drift = locked_edges(rippled, start, stop, TREF)
    assert drift == pytest.approx(0, abs=1e-6 * PS)
    old, old_rippled, old_still = period_shift_peak(rippled, still, start, stop)
    new, new_rippled, new_still = period_shift_peak(rippled, repeated, start, stop)
    assert new == pytest.approx(old, abs=1e-6 * PS)
    np.testing.assert_allclose(new_still, old_still, atol=1e-6 * PS)
    assert len(new_rippled) == len(old_rippled)


def test_locked_edges_cover_the_window():
    still = loop_pattern(800)
    start, stop = START, START + 25 * TREF
    repeated, _ = locked_edges(still, start, stop, TREF)
    inside = repeated[(repeated >= start) & (repeated <= stop)]
    expected = still[(still >= start) & (still <= stop)]
    np.testing.assert_allclose(inside, expected, atol=1e-6 * PS)


def test_settling_pattern_shows_as_drift():
    # a loop still pulling in: each period longer by a share that shrinks every cycle
    periods = np.diff(loop_pattern(800))
    cycle = np.arange(len(periods)) // N
    settling = periods + 0.3 * PS * 0.9 ** cycle
    edges = np.concatenate([[0.0], np.cumsum(settling)])
    start = edges[12 * N] - TOUT / 2
    _, drift = locked_edges(edges, start, start + 25 * TREF, TREF)
    assert drift == pytest.approx(0.3 * PS * (0.9 ** 10 - 0.9 ** 11), rel=1e-3)


def test_lost_edge_under_the_ripple_still_fails():
    still = loop_pattern(800)
    start, stop = START, START + 25 * TREF
    rippled = with_ripple(still, 2.5, start)
    rippled = np.delete(rippled, 20 * N + 7)
    repeated, _ = locked_edges(rippled, start, stop, TREF)
    with pytest.raises(ValueError, match="half a period"):
        period_shift_peak(rippled, repeated, start, stop)


def test_unequal_cycles_before_the_window_fail():
    still = loop_pattern(800)
    start = START
    with pytest.raises(ValueError, match="hold"):
        locked_edges(np.delete(still, 10 * N + 3), start, start + 25 * TREF, TREF)
    with pytest.raises(ValueError, match="at least 2"):
        locked_edges(still[still < 5 * TREF], start, start + 25 * TREF, TREF)
    with pytest.raises(ValueError, match="empty"):
        locked_edges(still, start, start - TREF, TREF)


# one run: the locked cycles before the ripple in place of the still run

def settling(count, amplitudes, ratio):
    """Edges of a loop still pulling in: each period of the pattern moves by an amplitude that
    shrinks by ``ratio`` every reference cycle."""
    periods = np.diff(loop_pattern(count))
    k = np.arange(len(periods))
    periods = periods + np.resize(amplitudes, len(periods)) * ratio ** (k / N)
    return np.concatenate([[0.0], np.cumsum(periods)])


def test_one_run_gives_the_two_run_figure():
    still = loop_pattern(800)
    start, stop = START, START + 20 * TREF
    rippled = with_ripple(still, 2.5, start)
    old, old_rippled, old_still = period_shift_peak(rippled, still, start, stop)
    new = OneRun(rippled, start, stop, TREF)
    assert new.peak == pytest.approx(old, abs=1e-6 * PS)
    assert new.peak == pytest.approx(2.5 * PS, rel=2e-3)
    np.testing.assert_allclose(new.still_periods, old_still, atol=1e-6 * PS)
    np.testing.assert_allclose(new.rippled_periods, old_rippled, atol=1e-6 * PS)
    assert new.bound == pytest.approx(0, abs=1e-6 * PS)


def test_one_run_on_a_large_ripple():
    # the size of the ripple figures on transistors, one period in sixteen moved
    still = loop_pattern(800)
    start, stop = START, START + 20 * TREF
    rippled = with_ripple(still, 90.0, start)
    old, _, _ = period_shift_peak(rippled, still, start, stop)
    new = OneRun(rippled, start, stop, TREF)
    assert new.peak == pytest.approx(old, abs=1e-6 * PS)
    assert new.peak == pytest.approx(90.0 * PS, rel=2e-3)


def test_bound_covers_a_settling_loop():
    amplitudes = 2.0 * PS * np.cos(2 * np.pi * np.arange(N) / N + 0.3)
    still = settling(900, amplitudes, 0.89)
    start, stop = START, START + 20 * TREF
    rippled = with_ripple(still, 2.5, start)
    old, _, true_still = period_shift_peak(rippled, still, start, stop)
    new = OneRun(rippled, start, stop, TREF)
    error = np.max(np.abs(new.still_periods - true_still))
    assert error > 0.3 * PS
    assert new.bound == pytest.approx(error, rel=1e-6)
    assert abs(new.peak - old) <= new.bound * (1 + 1e-6)
    assert new.ratio == pytest.approx(0.89, rel=1e-6)


def test_bound_of_a_known_drift():
    # a period that drifts by 0.1 ps every cycle is taken to keep its rate
    still = loop_pattern(900)
    periods = np.diff(still)
    periods[5::N] += 0.1 * PS * np.arange(len(periods[5::N]))
    still = np.concatenate([[0.0], np.cumsum(periods)])
    bound, drift, ratio = settling_bound(still, START, START + 20 * TREF, TREF)
    assert drift == pytest.approx(0.1 * PS, rel=1e-6)
    assert ratio == 1.0
    assert bound == pytest.approx(20 * 0.1 * PS, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 9), (9, 0)])
def test_bound_takes_the_worst_period_in_either_order(order):
    amplitudes = np.zeros(N)
    amplitudes[order[0]] = 1.0 * PS
    amplitudes[order[1]] = -3.0 * PS
    edges = settling(900, amplitudes, 0.8)
    bound, _, _ = settling_bound(edges, START, START + 20 * TREF, TREF)
    small = np.where(amplitudes < 0, 0.0, amplitudes)
    smaller, _, _ = settling_bound(settling(900, small, 0.8), START, START + 20 * TREF, TREF)
    assert bound == pytest.approx(3 * smaller, rel=1e-6)


def test_edges_per_window_finds_a_lost_edge():
    still = loop_pattern(800)
    openings = START + TREF * np.arange(21)
    assert np.all(edges_per_window(still, openings) == N)
    lost = np.delete(still, 20 * N + 7)
    counts = edges_per_window(lost, openings)
    assert list(np.flatnonzero(counts != N)) == [8]
    assert counts[8] == N - 1
    with pytest.raises(ValueError, match="at least 2"):
        edges_per_window(still, openings[:1])
    with pytest.raises(ValueError, match="increase"):
        edges_per_window(still, openings[::-1])


# one run that cannot give its figure

def test_one_run_with_a_lost_edge_fails():
    still = loop_pattern(800)
    rippled = np.delete(with_ripple(still, 2.5, START), 20 * N + 7)
    with pytest.raises(ValueError, match="half a period"):
        OneRun(rippled, START, START + 20 * TREF, TREF)


def test_one_run_that_stops_early_fails():
    rippled = with_ripple(loop_pattern(800), 2.5, START)
    short = rippled[rippled < START + 15 * TREF]
    with pytest.raises(ValueError, match="edges from the window's start"):
        OneRun(short, START, START + 20 * TREF, TREF)


def test_one_run_without_three_locked_cycles_fails():
    rippled = with_ripple(loop_pattern(800), 2.5, START)
    late = rippled[rippled > START - 2.5 * TREF]
    with pytest.raises(ValueError, match="no edge before|at least 2"):
        OneRun(late, START, START + 20 * TREF, TREF)


def test_one_run_of_garbled_edges_fails():
    rippled = with_ripple(loop_pattern(800), 2.5, START)
    garbled = rippled.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        OneRun(garbled, START, START + 20 * TREF, TREF)
    with pytest.raises(ValueError, match="increase"):
        OneRun(rippled[::-1], START, START + 20 * TREF, TREF)
    with pytest.raises(ValueError, match="hold"):
        OneRun(np.delete(rippled, 10 * N + 3), START, START + 20 * TREF, TREF)
