import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import selwindow  # noqa: E402

# four points at 0.2, 0.3, 0.4 and 0.5 V a band
TABLE = np.array([[3.0, 3.3, 3.5, 3.6],
                  [3.4, 3.8, 4.1, 4.3]])


def test_table_guess_inside_a_segment():
    vctrl, slope = selwindow.table_guess(TABLE, 1, 4.0)
    assert vctrl == pytest.approx(0.3 + (4.0 - 3.8) / 3.0)
    assert slope == pytest.approx(3.0)


def test_table_guess_at_the_ends():
    vctrl, slope = selwindow.table_guess(TABLE, 0, 3.0)
    assert vctrl == pytest.approx(0.2)
    assert slope == pytest.approx(3.0)
    vctrl, slope = selwindow.table_guess(TABLE, 0, 3.6)
    assert vctrl == pytest.approx(0.5)
    assert slope == pytest.approx(1.0)


def test_next_vctrl_along_the_slope_from_one_point():
    assert selwindow.next_vctrl([(0.3, 3.9)], 4.0, 2.0) == pytest.approx(0.35)


def test_next_vctrl_secant_from_two_points():
    points = [(0.30, 3.90), (0.35, 3.95)]
    assert selwindow.next_vctrl(points, 4.0, 100.0) == pytest.approx(0.40)


def test_next_vctrl_equal_frequencies_fall_back_to_the_slope():
    points = [(0.30, 3.90), (0.35, 3.90)]
    assert selwindow.next_vctrl(points, 4.0, 2.0) == pytest.approx(0.40)


def test_complete_windows_leave_out_the_first_and_the_cut_one():
    period = 250e-12
    fb_rises = np.arange(1, 40) * period
    fb_falls = fb_rises + period / 2
    sel_rises = np.array([0.5, 16.8, 32.8, 38.8]) * period
    sel_falls = np.array([1.2, 17.2, 33.2]) * period
    kept = selwindow.complete_windows(sel_rises, sel_falls, fb_rises, fb_falls, 1e-9)
    assert kept == pytest.approx(np.array([16.8, 32.8]) * period)


def test_complete_windows_need_two_fb_rises_after():
    period = 250e-12
    fb_rises = np.array([1.0, 2.0]) * period
    fb_falls = np.array([1.5, 2.5]) * period
    kept = selwindow.complete_windows([1.8 * period], [2.2 * period], fb_rises, fb_falls, 0.0)
    assert len(kept) == 0


def test_stretch_from_ref_leaves_the_window_error_out():
    period = 250e-12
    fb_rises = np.arange(1, 40) * period
    # REF 2 ps before the ring's own edge at 17 periods, the next FB rise 3 ps early
    fb_rises[17] -= 3e-12
    ref_rises = np.array([17 * period - 2e-12])
    deviation = selwindow.stretch_from_ref(fb_rises, ref_rises, [16.8 * period], period)
    assert deviation == pytest.approx(-1e-12)


def test_own_edge_one_period_after_the_last_rise():
    period = 250e-12
    fb_rises = np.arange(1, 17) * period
    own = selwindow.own_edge(fb_rises, 16.8 * period)
    assert own == pytest.approx(17 * period)


def test_own_edge_outside_the_window_raises():
    period = 250e-12
    fb_rises = np.arange(1, 17) * period
    with pytest.raises(ValueError, match="half a period"):
        selwindow.own_edge(fb_rises, 16.2 * period)
    with pytest.raises(ValueError, match="FB rises"):
        selwindow.own_edge(fb_rises[:2], 2.8 * period)


def test_net_charge_zero_from_a_line():
    errors = np.array([-3.7, -1.8, -1.7, -1.6, -1.5]) * 1e-12
    steps = 30e-6 / 1e-12 * (errors + 1.9e-12)
    zero, slope = selwindow.net_charge_zero(errors, steps)
    assert zero == pytest.approx(-1.9e-12)
    assert slope == pytest.approx(30e6)


def test_net_charge_zero_needs_a_span_of_errors():
    errors = np.array([-1.70, -1.66, -1.65]) * 1e-12
    with pytest.raises(ValueError, match="span"):
        selwindow.net_charge_zero(errors, [1e-6, 2e-6, 3e-6])


def test_settled_start_moves_the_last_error_onto_the_zero():
    # 3.2 GHz, N = 16, 2.5 GHz/V: the error falls by 3.906 ps a millivolt
    run = {"levels": np.array([0.3003, 0.3004, 0.3005, 0.3006]),
           "errors": np.array([0.5, 0.2, -0.1]) * 1e-12}
    start = selwindow.settled_start(run, 0.3000, -2.0e-12, 2.5, 16, 3.2)
    needed = 0.3005 + 1.9e-12 / 3.90625e-9
    assert start == pytest.approx(needed - 0.0003)


def test_window_levels_before_each_window_and_at_the_end():
    times = np.linspace(0, 10e-9, 1001)
    vctrl = 0.3 + 1e3 * times
    levels = selwindow.window_levels(times, vctrl, [2e-9, 6e-9], 9e-9)
    assert levels == pytest.approx(0.3 + 1e3 * np.array([2e-9 - 50e-12, 6e-9 - 50e-12, 9e-9]))
