import math

import numpy as np
import pytest

from brimdll.offset import (mux_delays, offset_edges, offset_spur_dbc, statistics,
                            window_charge, zero_error, zero_side, crosses_zero)
from conftest import FOUT, FREF, N, TOUT, TREF

PS = 1e-12


# zero of net charge

def test_zero_of_a_straight_line():
    errors = np.array([-4, 0, 4]) * PS
    charges = 2e-15 * (errors / PS - 1.3)
    assert zero_error(errors, charges) == pytest.approx(1.3 * PS, abs=1e-18)


def test_zero_outside_the_middle_pair():
    errors = np.array([-4, 0, 4]) * PS
    charges = np.array([-3e-15, -1e-15, 1e-15])
    assert zero_error(errors, charges) == pytest.approx(2 * PS)


def test_zero_with_errors_out_of_order():
    errors = np.array([4, -4, 0]) * PS
    charges = np.array([5e-15, -3e-15, 1e-15])
    assert zero_error(errors, charges) == pytest.approx(-1 * PS)


def test_zero_of_a_falling_line():
    errors = np.array([-4, 0, 4]) * PS
    charges = -1e-15 * (errors / PS + 2)
    assert zero_error(errors, charges) == pytest.approx(-2 * PS)


def test_zero_on_a_point():
    assert zero_error(np.array([-4, 0, 4]) * PS, [-1e-15, 0.0, 1e-15]) == 0.0


def test_nearest_of_two_zeros():
    errors = np.array([-8, -4, 0, 4]) * PS
    charges = np.array([1e-15, -1e-15, -1e-15, 1e-15])
    assert zero_error(errors, charges) == pytest.approx(2 * PS)


@pytest.mark.parametrize("charges", [[1e-15, 2e-15, 3e-15], [-3e-15, -2e-15, -1e-15]])
def test_no_zero_fails(charges):
    with pytest.raises(ValueError, match="no zero"):
        zero_error(np.array([-4, 0, 4]) * PS, charges)


@pytest.mark.parametrize("errors, charges", [
    ([0.0], [1.0]),
    ([0.0, 1.0], [1.0]),
    ([0.0, 0.0, 1.0], [-1.0, 1.0, 2.0]),
    ([0.0, math.nan], [-1.0, 1.0]),
    ([0.0, 1.0], [-1.0, math.inf]),
])
def test_bad_inputs_fail(errors, charges):
    with pytest.raises(ValueError):
        zero_error(errors, charges)


def test_crossing():
    assert crosses_zero([-1e-16, 1e-16, 2e-16])
    assert crosses_zero([0.0, 1e-16, 2e-16])
    assert not crosses_zero([1e-16, 2e-16, 3e-16])
    assert not crosses_zero([-1e-16, -2e-16])


@pytest.mark.parametrize("charges, side", [
    ([2.7e-16, 1.5e-16, 4e-17], 1),
    ([-4e-17, -1.5e-16, -2.7e-16], -1),
    ([3e-16, 2e-16, 1e-16][::-1], -1),
])
def test_side_of_a_zero_beyond_the_sweep(charges, side):
    assert zero_side(np.array([-4, 0, 4]) * PS, charges) == side


@pytest.mark.parametrize("charges", [[-1e-16, 1e-16, 2e-16], [1e-16, 2e-16, 1e-16]])
def test_side_needs_one_sign_and_a_slope(charges):
    with pytest.raises(ValueError):
        zero_side(np.array([-4, 0, 4]) * PS, charges)


# charge of a window

def test_charge_of_a_pulse():
    times = np.array([0, 1, 1.1, 1.4, 1.5, 4]) * 1e-9
    current = np.array([0, 0, 10e-6, 10e-6, 0, 0])
    assert window_charge(times, current, 0.5e-9, 3e-9) == pytest.approx(10e-6 * 0.4e-9)


def test_charge_cut_between_points():
    times = np.array([0.0, 2e-9])
    current = np.array([1e-6, 1e-6])
    assert window_charge(times, current, 0.3e-9, 0.8e-9) == pytest.approx(0.5e-15)


def test_charge_outside_the_trace_fails():
    with pytest.raises(ValueError, match="outside"):
        window_charge([0.0, 1e-9], [0.0, 0.0], 0.5e-9, 1.5e-9)


# offset to spur

def test_edge_train_keeps_the_reference_period():
    edges = offset_edges(3 * PS, FREF, FOUT, 5)
    assert len(edges) == 5 * N + 1
    injected = edges[::N]
    assert np.diff(injected) == pytest.approx(np.full(5, TREF), abs=1e-18)
    periods = np.diff(edges[:N + 1])
    assert periods[0] == pytest.approx(TOUT + 3 * PS)
    assert periods[1:] == pytest.approx(np.full(N - 1, TOUT - 3 * PS / (N - 1)))


@pytest.mark.parametrize("offset_ps, tolerance_db", [(0.5, 0.03), (1.0, 0.05), (4.0, 0.2)])
def test_spur_of_a_small_offset(offset_ps, tolerance_db):
    # The edge error is a falling ramp of N levels e/(N-1) apart, whose fundamental is
    # e / ((N-1) sin(pi/N)) in amplitude, 0.6 dB above the e/pi of a smooth sawtooth.
    # Each sideband of a small phase modulation is half its peak in radians.
    amplitude = offset_ps * PS / ((N - 1) * math.sin(math.pi / N))
    expected = 20 * math.log10(math.pi * amplitude / TOUT)
    assert offset_spur_dbc(offset_ps * PS, FREF, FOUT) == pytest.approx(expected, abs=tolerance_db)


def test_spur_does_not_depend_on_the_sign():
    assert offset_spur_dbc(-4 * PS, FREF, FOUT) == pytest.approx(offset_spur_dbc(4 * PS, FREF, FOUT))


def test_spur_rises_with_the_offset():
    spurs = [offset_spur_dbc(e * PS, FREF, FOUT) for e in (0.5, 1, 2, 4, 8)]
    assert np.all(np.diff(spurs) > 0)


@pytest.mark.parametrize("offset, fout, cycles", [
    (math.nan, FOUT, 8),
    (200 * PS, FOUT, 8),
    (1 * PS, 3.9e9, 8),
    (1 * PS, FOUT, 0),
])
def test_bad_trains_fail(offset, fout, cycles):
    with pytest.raises(ValueError):
        offset_edges(offset, FREF, fout, cycles)


def test_too_few_cycles_for_the_spur_fail():
    with pytest.raises(ValueError):
        offset_spur_dbc(1 * PS, FREF, FOUT, cycles=2)


# statistics

def test_statistics():
    mean, sigma, worst = statistics([1.0, -3.0, 2.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(math.sqrt(7))
    assert worst == -3.0


def test_statistics_need_two_values():
    with pytest.raises(ValueError):
        statistics([1.0])


# mux delays of a skew run

SWING = 0.7
EDGE = 10 * PS


def levels(start, changes, stop=3e-9):
    """Trace from ``start`` that swings to the other rail with a linear edge at each change."""
    times, values = [0.0], [start]
    level = start
    for change in changes:
        times += [change, change + EDGE]
        values += [level, SWING - level]
        level = SWING - level
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def skew_run(ref_rise=2.305e-9, free_edges=8, out_after_ref=28 * PS, out_after_fb=30 * PS):
    """FB rising every output period from 0.3 ns, SEL rising 50 ps before the held FB edge,
    REF low for 2 ns before its rise, and OUT falling a set time after each rise."""
    fb_rises = 0.3e-9 + TOUT * np.arange(free_edges + 1)
    fb_changes = np.sort(np.concatenate((fb_rises, fb_rises + TOUT / 2)))
    opening = fb_rises[-1] - 50 * PS
    out_falls = list(fb_rises[:-1] + out_after_fb) + [ref_rise + out_after_ref]
    out_changes = np.sort(np.concatenate((out_falls, np.array(out_falls[:-1]) + TOUT / 2)))
    return {
        "fb": levels(0.0, fb_changes),
        "sel": levels(0.0, [opening]),
        "ref": levels(SWING, [ref_rise - TREF / 2, ref_rise]),
        "muxout": levels(SWING, out_changes),
    }, fb_rises[-1] + 0.15e-9


def test_delays_and_landing_of_a_known_run():
    waves, stop = skew_run()
    ref_delay, fb_delay, landing = mux_delays(waves, SWING / 2, 8, stop)
    assert ref_delay == pytest.approx(28 * PS, abs=1e-15)
    assert fb_delay == pytest.approx(30 * PS, abs=1e-15)
    assert landing == pytest.approx(2.305e-9 - (0.3e-9 + 8 * TOUT), abs=1e-15)


def test_landing_follows_ref():
    waves, stop = skew_run(ref_rise=0.3e-9 + 8 * TOUT + 1.5 * PS)
    _, _, landing = mux_delays(waves, SWING / 2, 8, stop)
    assert landing == pytest.approx(1.5 * PS, abs=1e-15)


def test_wrong_count_of_free_edges_fails():
    waves, stop = skew_run()
    with pytest.raises(ValueError, match="free FB rises"):
        mux_delays(waves, SWING / 2, 2, stop)


def test_ref_before_the_window_fails():
    waves, stop = skew_run(ref_rise=0.3e-9 + 8 * TOUT - 80 * PS)
    with pytest.raises(ValueError, match="before SEL opens"):
        mux_delays(waves, SWING / 2, 8, stop)


def test_missing_out_fall_fails():
    waves, stop = skew_run(out_after_ref=0.2e-9)
    with pytest.raises(ValueError, match="no OUT fall"):
        mux_delays(waves, SWING / 2, 8, stop)
