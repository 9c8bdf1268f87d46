import numpy as np
import pytest

from brimdll import lockwindow

VDD = 0.7
TIMING = lockwindow.Timing(period=250e-12)


def err_trace(rows, after_window, set_delay=10e-12, clear_delay=60e-12, edge=5e-12):
    """ERR as the detector makes it: set as SEL rises, cleared later where ``after_window`` is 0."""
    points = [(0.0, 0.0)]
    level = 0.0
    for (sel_rise, _, _, _), flag in zip(rows, after_window):
        rise = sel_rise + set_delay
        points += [(rise, level), (rise + edge, VDD)]
        level = VDD
        if not flag:
            fall = sel_rise + clear_delay
            points += [(fall, VDD), (fall + edge, 0.0)]
            level = 0.0
    stop = lockwindow.stop_time(rows, TIMING)
    points.append((stop, level))
    times, values = np.array(points).T
    keep = np.concatenate(([True], np.diff(times) > 0))
    return times[keep], values[keep]


def test_schedule_places_fb_a_quarter_period_after_sel():
    rows = lockwindow.schedule([0.0, -20e-12, 40e-12], TIMING)
    assert rows[:, 0] == pytest.approx(TIMING.first + np.arange(3) * TIMING.spacing)
    assert rows[:, 1] - rows[:, 0] == pytest.approx([62.5e-12] * 3)
    assert rows[:, 2] - rows[:, 1] == pytest.approx([0.0, -20e-12, 40e-12])


def test_schedule_holds_sel_past_a_late_ref():
    rows = lockwindow.schedule([10e-12, 150e-12], TIMING)
    assert rows[0, 3] - rows[0, 1] == pytest.approx(62.5e-12)
    assert rows[1, 3] - rows[1, 2] == pytest.approx(30e-12)


def test_schedule_refuses_windows_that_overlap():
    with pytest.raises(lockwindow.WindowError):
        lockwindow.schedule([0.0, 600e-12], TIMING)


def test_sources_cross_mid_level_on_time():
    rows = lockwindow.schedule([-30e-12], TIMING)
    lines = lockwindow.sources(rows, TIMING, VDD)
    assert [line.split()[0] for line in lines] == ["vref", "vfb", "vsel"]
    for line, when in zip(lines, (rows[0, 2], rows[0, 1], rows[0, 0])):
        numbers = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float)
        times, levels = numbers[0::2], numbers[1::2]
        assert np.interp(when, times, levels) == pytest.approx(VDD / 2)


def test_err_after_windows_reads_each_window():
    flags = [0, 1, 1, 0, 1]
    rows = lockwindow.schedule([0.0, -40e-12, 40e-12, 20e-12, 150e-12], TIMING)
    times, err = err_trace(rows, flags)
    assert list(lockwindow.err_after_windows(times, err, rows, TIMING, VDD)) == flags
    assert list(lockwindow.err_set_at_opening(times, err, rows, VDD)) == [1] * 5


def test_err_set_at_opening_finds_a_missing_preset():
    rows = lockwindow.schedule([0.0, 10e-12], TIMING)
    times = np.array([0.0, lockwindow.stop_time(rows, TIMING)])
    err = np.zeros(2)
    assert list(lockwindow.err_set_at_opening(times, err, rows, VDD)) == [0, 0]


def test_err_after_windows_needs_the_whole_run():
    rows = lockwindow.schedule([0.0, 10e-12], TIMING)
    times, err = err_trace(rows, [0, 0])
    cut = times < rows[1, 0]
    with pytest.raises(lockwindow.WindowError):
        lockwindow.err_after_windows(times[cut], err[cut], rows, TIMING, VDD)


def test_window_edge_is_halfway_between_clear_and_set():
    width, low, high = lockwindow.window_edge([0, 16, 20, 24, 28, 32], [0, 0, 0, 0, 1, 1])
    assert (width, low, high) == (26, 24, 28)


def test_window_edge_sorts_its_input():
    width, _, _ = lockwindow.window_edge([36, 33, 0, 34, 35], [1, 0, 0, 0, 1])
    assert width == 34.5


@pytest.mark.parametrize("flags", [[0, 0, 0], [1, 1, 1], [0, 1, 0]])
def test_window_edge_refuses_a_window_without_one_edge(flags):
    with pytest.raises(lockwindow.WindowError):
        lockwindow.window_edge([0, 10, 20], flags)


def test_fine_errors_fill_the_bracket():
    assert lockwindow.fine_errors(32, 36, 1) == [33, 34, 35]
    assert lockwindow.fine_errors(32, 33, 1) == []
