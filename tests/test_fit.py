import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import fit  # noqa: E402

# a band table with 4.0 GHz at 0.2 of band 0's reach and 0.6 of band 1's
VCTRL = [0.2, 0.3, 0.4, 0.5]
BAND_EDGE = [3.9, 4.1, 4.3, 4.4]
BAND_MIDDLE = [3.7, 3.85, 4.0, 4.2]


def settling_rises(settled, amplitude, tau, stop=5e-9):
    """Rising edges of a ring whose period follows settled + amplitude exp(-t / tau)."""
    rises = [0.0]
    while rises[-1] < stop:
        rises.append(rises[-1] + settled + amplitude * np.exp(-rises[-1] / tau))
    return np.array(rises)


@pytest.mark.parametrize("amplitude", [20e-12, -15e-12])
def test_settled_period_from_a_ring_still_settling(amplitude):
    rises = settling_rises(250e-12, amplitude, 0.8e-9)
    period, correction = fit.settled_period(rises, 1e-9)
    assert period == pytest.approx(250e-12, rel=2e-4)
    last = np.diff(rises)[-1]
    assert correction == pytest.approx((last - period) / period, rel=0.05)


def test_settled_period_of_a_settled_ring_is_its_period():
    rises = np.arange(0, 5e-9, 200e-12)
    period, _ = fit.settled_period(rises, 1e-9)
    assert period == pytest.approx(200e-12, rel=1e-6)


def test_settled_period_needs_periods_after_the_start():
    with pytest.raises(fit.FitError):
        fit.settled_period(np.arange(0, 1.6e-9, 200e-12), 1e-9)


@pytest.mark.parametrize("rows", [[BAND_EDGE, BAND_MIDDLE], [BAND_MIDDLE, BAND_EDGE]])
def test_lock_point_takes_the_band_nearest_its_middle(rows):
    band, vctrl = fit.lock_point(np.array(rows), 4.0)
    assert rows[band] == BAND_MIDDLE
    assert vctrl == pytest.approx(0.4)


def test_lock_point_interpolates_the_control_voltage():
    band, vctrl = fit.lock_point(np.array([BAND_EDGE]), 4.2)
    assert band == 0
    assert vctrl == pytest.approx(0.35)


def test_lock_point_fails_when_no_band_reaches():
    with pytest.raises(fit.FitError):
        fit.lock_point(np.array([BAND_EDGE, BAND_MIDDLE]), 4.5)


def parameter_set():
    rows = [[2.0 + 0.3 * band + 0.25 * k for k in range(4)] for band in range(16)]
    params = {name: 1.0 + index for index, name in enumerate(fit.ORDER)}
    params.update({"CORNER_NAME": "ss", "LINE_POINTS": 4, "LINE_VCTRL_V": VCTRL,
                   "LINE_FREQ_GHZ": rows, "PUMP_UA_PER_GHZ": [6.0, 7.5, 9.0, 10.5],
                   "DET_OFFSET_PS": -1.25, "MUX_SKEW_PS": 0.5, "DET_POINTS": 3,
                   "DET_FREQS": 2, "DET_FREQ_GHZ": [3.2, 4.8], "DET_ERROR_PS": [-4, 0, 4],
                   "DET_WIDTH_PS": [[-3, 1.5, 2], [-2.5, 0.5, 1]], "DET_RESET_PS": [38, 33],
                   "DET_GAIN": [1.2, 1.3]})
    return params


def test_parameter_file_reads_back_what_was_written(tmp_path):
    params = parameter_set()
    path = tmp_path / "ss.svh"
    path.write_text(fit.svh_text(params, "runs"))
    first = path.read_text().splitlines()[0]
    assert "model/fit.py" in first and "make fit" in first and "ss" in first
    values = fit.read_svh(path)
    assert values["CORNER_NAME"] == "ss"
    assert values["LINE_FREQ_GHZ"] == pytest.approx(np.ravel(params["LINE_FREQ_GHZ"]))
    assert values["PUMP_UA_PER_GHZ"] == pytest.approx(params["PUMP_UA_PER_GHZ"])
    assert values["DET_OFFSET_PS"] == pytest.approx(-1.25)
    assert values["DET_WIDTH_PS"] == pytest.approx(np.ravel(params["DET_WIDTH_PS"]))
    assert values["DET_GAIN"] == pytest.approx(params["DET_GAIN"])
    assert values["DET_POINTS"] == 3 and values["DET_FREQS"] == 2
    assert set(fit.ORDER) <= set(values)


def test_parameter_file_with_a_garbled_value_fails(tmp_path):
    path = tmp_path / "bad.svh"
    path.write_text("localparam real C1_PF = 1.2 1.3;\n")
    with pytest.raises(fit.FitError):
        fit.read_svh(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        fit.read_svh(tmp_path / "none.svh")


def drift_sets():
    committed = {name: 10.0 for name in fit.DRIFT}
    committed["LINE_FREQ_GHZ"] = [4.0, 5.0]
    committed["DET_OFFSET_PS"] = 1.0
    return committed, {name: (list(value) if isinstance(value, list) else value)
                       for name, value in committed.items()}


def test_drift_is_the_largest_relative_difference():
    committed, fresh = drift_sets()
    fresh["LINE_FREQ_GHZ"] = [4.0, 5.1]
    assert fit.drift_pct(fresh, committed) == (pytest.approx(2.0), "LINE_FREQ_GHZ")


@pytest.mark.parametrize("swap", [False, True])
def test_drift_picks_the_larger_of_two_differences(swap):
    committed, fresh = drift_sets()
    fresh["C1_PF"] = 10.3
    fresh["DIV_DELAY_PS"] = 10.6
    if swap:
        fresh["C1_PF"], fresh["DIV_DELAY_PS"] = 10.6, 10.3
    value, name = fit.drift_pct(fresh, committed)
    assert value == pytest.approx(6.0)
    assert name == ("C1_PF" if swap else "DIV_DELAY_PS")


def test_drift_of_an_offset_near_zero_counts_against_its_floor():
    committed, fresh = drift_sets()
    fresh["DET_OFFSET_PS"] = 1.2
    assert fit.drift_pct(fresh, committed)[0] == pytest.approx(100 * 0.2 / 5.0)


def test_drift_with_a_missing_parameter_is_full():
    committed, fresh = drift_sets()
    del fresh["MUX_SKEW_PS"]
    assert fit.drift_pct(fresh, committed) == (100.0, "MUX_SKEW_PS")


def test_instance_wires_ports_by_name(cases):
    bench = SimpleNamespace(netlist=str(cases / "fit_cells.spice"))
    line = fit.instance(bench, "p", "pumpish",
                        {"vctrl": "v", "dn": "d", "up": "u", "vdd": "vdd", "vss": "0", "extra": "x"})
    assert line == "xp vdd 0 u d v pumpish"
    assert fit.subckt_ports(bench, "bufferish") == ["VDD", "VSS", "IN", "OUT"]


def test_instance_with_an_unwired_port_fails(cases):
    bench = SimpleNamespace(netlist=str(cases / "fit_cells.spice"))
    with pytest.raises(fit.FitError):
        fit.instance(bench, "p", "pumpish", {"vdd": "vdd", "vss": "0", "up": "u"})


def test_instance_of_a_missing_cell_fails(cases):
    bench = SimpleNamespace(netlist=str(cases / "fit_cells.spice"))
    with pytest.raises(fit.FitError):
        fit.instance(bench, "q", "nothere", {})


def test_loop_capacitor_with_its_wire_at_a_corner(cases):
    text = (cases / "fit_top.spice").read_text()
    assert fit.c1_value(text, 1.2, 2.0) == pytest.approx(1.2 * 1.2 + 0.001 * 2.0 * 1.2)


def test_loop_capacitor_missing_fails():
    with pytest.raises(fit.FitError):
        fit.c1_value("* nothing here\nc2 A VSS 1p\n")


KNOTS = np.arange(-32, 33, 4) * 1e-12
RESET = 37e-12
BOUND = 52e-12
# a residual that is convex on the REF-late side and flat on the other
RESIDUAL = np.array([-9, -6, -3.5, -2, -1, -0.5, 0.5, 1, 1.5, 1.5, 1.5, 1, 0.5, 0, 0, -0.5, -1]) * 1e-12


def test_structural_pulses_near_lock():
    up, down, active = fit.pulses(np.array([10e-12, -10e-12]), RESET, BOUND, np.array([1e-12, 2e-12]))
    assert up == pytest.approx([47e-12, 39e-12])
    assert down == pytest.approx([36e-12, 47e-12])
    assert up - down == pytest.approx([11e-12, -8e-12])
    assert active.all()


def test_structural_dn_ends_at_its_bound_and_cuts_up():
    up, down, active = fit.pulses(np.array([-30e-12]), RESET, BOUND, np.array([0.0]))
    assert down == pytest.approx([BOUND])
    assert up == pytest.approx([BOUND - 30e-12])
    assert not active.any()


def test_structural_later_pulse_is_clipped_at_zero():
    up, down, active = fit.pulses(np.array([-20e-12, 20e-12]), RESET, BOUND,
                                  np.array([-40e-12, 40e-12]))
    assert up[0] == 0.0 and down[1] == 0.0
    assert down[0] == pytest.approx(BOUND)
    assert up[1] == pytest.approx(57e-12)
    assert not active.any()


def test_structural_width_holds_the_residual_beyond_the_end_knots():
    width = fit.structural_width(np.array([40e-12]), RESET, BOUND, KNOTS, RESIDUAL)
    assert width == pytest.approx([40e-12 + RESIDUAL[-1]])


@pytest.mark.parametrize("bound, inside", [(80e-12, 32e-12), (BOUND, 12e-12)])
def test_residual_fit_recovers_a_known_detector(bound, inside):
    """With a DN bound near the reset delay the later pulse is cut beyond about -15 ps, where
    the net width no longer depends on the residual."""
    error = np.arange(-35e-12, 35e-12, 1.7e-12)
    width = fit.structural_width(error, RESET, bound, KNOTS, RESIDUAL)
    values = fit.residual_fit(error, width, RESET, bound, KNOTS)
    assert fit.structural_width(error, RESET, bound, KNOTS, values) == \
        pytest.approx(width, abs=0.05e-12)
    near = np.abs(KNOTS) <= inside
    assert values[near] == pytest.approx(RESIDUAL[near], abs=0.1e-12)


def test_residual_fit_leaves_out_clipped_windows():
    error = np.arange(-35e-12, 35e-12, 1.7e-12)
    width = fit.structural_width(error, 20e-12, 30e-12, KNOTS, RESIDUAL)
    values = fit.residual_fit(error, width, 20e-12, 30e-12, KNOTS)
    assert fit.structural_width(error, 20e-12, 30e-12, KNOTS, values) == \
        pytest.approx(width, abs=0.05e-12)


def test_width_offset_and_gain_near_lock():
    offset = fit.width_offset(RESET, BOUND, KNOTS, RESIDUAL)
    assert offset == pytest.approx(-4e-12 / 3)
    flat = np.zeros(len(KNOTS))
    assert fit.width_gain(RESET, BOUND, KNOTS, flat, 0.0) == pytest.approx(1.0)
    steep = np.clip(KNOTS, -8e-12, 8e-12) * 0.5
    assert fit.width_offset(RESET, BOUND, KNOTS, steep + 3e-12) == pytest.approx(-2e-12)
    assert fit.width_gain(RESET, BOUND, KNOTS, steep, 0.0) == pytest.approx(1.5)


def test_width_without_a_rising_zero_fails():
    with pytest.raises(fit.FitError):
        fit.width_offset(RESET, 200e-12, KNOTS, -2 * KNOTS)


def test_uncovered_names_each_empty_knot_interval():
    errors = np.array([-30, -27, -22, -18, -13, -9, -6, -2, 1, 6, 9, 14, 18, 21, 26, 31]) * 1e-12
    assert fit.uncovered(errors, fit.DETECTOR_KNOTS_PS) == []
    assert fit.uncovered(errors[errors > -20e-12], fit.DETECTOR_KNOTS_PS) == \
        [(-32, -28), (-28, -24), (-24, -20)]


def placed_rows(slope, memory, offset, steps):
    rows = []
    before = 0.0
    for k, step in enumerate(steps):
        error = slope * step + memory * before + offset
        rows.append({"step": step, "before": before, "refin": k * 4e-9, "sel": k * 4e-9,
                     "fb": k * 4e-9 + 60e-12 + error, "after_early": False})
        before = step
    return rows


def test_placement_finds_slope_memory_and_offset_and_aims_the_steps():
    steps = [-0.0, -30e-12, 30e-12, -12e-12, 12e-12]
    rows = placed_rows(-0.73, 0.0, 25e-12, steps)
    placed = fit.placement(rows, 60e-12)
    assert (placed["slope"], placed["memory"], placed["offset"]) == \
        pytest.approx((-0.73, 0.0, 25e-12), abs=1e-12)
    aims = fit.second_aims(fit.DETECTOR_KNOTS_PS)
    again = placed_rows(-0.73, 0.0, 25e-12, fit.aimed_steps(aims, placed))
    assert fit.window_errors(again, 60e-12) == pytest.approx(aims, abs=1e-16)
    assert fit.uncovered(fit.window_errors(again, 60e-12), fit.DETECTOR_KNOTS_PS) == []


def test_aimed_steps_follow_an_error_that_saturates():
    """REF late by more than 20 ps moves the error by a third of its step."""
    def error(step):
        linear = 10e-12 - step
        return np.where(linear < -20e-12, -20e-12 + (linear + 20e-12) / 3, linear)

    steps = np.array([-20e-12, 0.0, 20e-12, 40e-12, 60e-12])
    rows = [{"step": s, "before": 0.0, "refin": 0.0, "sel": 0.0, "fb": 60e-12 + float(error(s)),
             "after_early": False} for s in steps]
    placed = fit.placement(rows, 60e-12)
    aimed = fit.aimed_steps([-24e-12, -36e-12, 5e-12], placed)
    assert error(np.array(aimed)) == pytest.approx([-24e-12, -36e-12, 5e-12], abs=1e-15)


def test_uncovered_within_a_span():
    errors = np.array([-22, -18, -14, -10, -6, -2, 2, 6, 10, 14, 18, 22]) * 1e-12
    assert fit.uncovered(errors, fit.DETECTOR_KNOTS_PS, 24.0) == []
    assert len(fit.uncovered(errors, fit.DETECTOR_KNOTS_PS)) == 4


def test_undetermined_names_knots_without_a_window_in_their_hat():
    errors = np.array([-22.5, -14.3, -9.0, -4.5, -1.1, 2.4, 5.5, 8.9, 13.1, 18.6, 21.0, 24.6,
                       30.7]) * 1e-12
    assert fit.uncovered(errors, fit.DETECTOR_KNOTS_PS, 24.0) == [(-20, -16)]
    assert fit.undetermined(errors, fit.DETECTOR_KNOTS_PS, 24.0) == []
    assert fit.undetermined(errors[1:], fit.DETECTOR_KNOTS_PS, 24.0) == [-24, -20]


def test_undetermined_needs_a_window_closer_than_the_spacing():
    errors = np.array([-24.0, -16.0]) * 1e-12
    assert fit.undetermined(errors, fit.DETECTOR_KNOTS_PS, 24.0)[:3] == [-20, -12, -8]


def saturating_error(step):
    """Error of a filling window: REF late by more than 15 ps moves it by a third of its step."""
    linear = 8e-12 - 0.95 * step
    return float(np.where(linear < -15e-12, -15e-12 + (linear + 15e-12) / 3, linear))


def test_filling_step_interpolates_between_filling_windows():
    tried = [(saturating_error(s), s) for s in (10e-12, 30e-12)]
    placed = {"slope": -1.0, "errors": np.array([0.0]), "steps": np.array([0.0])}
    step = fit.filling_step(-12e-12, tried, placed)
    assert min(s for _, s in tried) < step < max(s for _, s in tried)


def test_filling_steps_close_in_on_an_empty_interval_that_bends():
    placed = {"slope": -1.0, "errors": np.array([0.0]), "steps": np.array([0.0])}
    tried = [(saturating_error(22e-12), 22e-12)]
    for _ in range(3):
        steps = [fit.filling_step(-18e-12 + spread * 1e-12, tried, placed)
                 for spread in fit.FILL_SPREAD_PS]
        tried += [(saturating_error(s), s) for s in steps]
    landed = np.array([error for error, _ in tried]) * 1e12
    assert np.any((landed > -20.0) & (landed < -16.0))
    assert abs(landed[-3] + 18.0) < 0.5


def test_filling_step_holds_the_secant_slope():
    placed = {"slope": -1.0, "errors": np.array([0.0]), "steps": np.array([0.0])}
    flat = [(-20e-12, 30e-12), (-20.01e-12, 40e-12)]
    step = fit.filling_step(-30e-12, flat, placed)
    assert step == pytest.approx(40e-12 + 10e-12 / fit.PLACEMENT_SLOPE_MIN, rel=1e-6) or \
        step == pytest.approx(fit.PLACEMENT_STEP_MAX)
    assert fit.filling_step(-5e-12, [], {"slope": -1.0, "errors": np.array([-10e-12, 0.0]),
                                          "steps": np.array([10e-12, 0.0])}) == \
        pytest.approx(5e-12)


def test_placement_refuses_an_error_that_does_not_follow_the_step():
    rows = placed_rows(0.0, 0.0, 5e-12, [0.0, -30e-12, 30e-12, -12e-12, 12e-12])
    with pytest.raises(fit.FitError):
        fit.placement(rows, 60e-12)


def test_second_aims_reach_past_w_on_each_side():
    aims = np.array(fit.second_aims(fit.DETECTOR_KNOTS_PS, (20.0, 30.0), lead=40.0)) * 1e12
    assert aims.max() == pytest.approx(32.0)
    assert aims.min() == pytest.approx(-42.0)
    assert len(aims) == 16 + 4


def test_second_aims_keep_the_early_aims_past_w_beyond_the_select_lead():
    aims = np.array(fit.second_aims(fit.DETECTOR_KNOTS_PS, (36.0, 30.0), lead=31.0)) * 1e12
    assert not np.any((aims > 29.0) & (aims < 42.0))
    assert aims.max() == pytest.approx(48.0)
    assert np.count_nonzero(aims > 0) == 7 + 2


def test_lock_windows_between_the_last_clear_and_the_first_set():
    error = np.array([-40, -25, -15, -5, 5, 15, 25, 40]) * 1e-12
    err = np.array([1, 1, 0, 0, 0, 0, 1, 1])
    assert fit.lock_windows(error, err) == pytest.approx([20.0, 20.0])
    assert fit.lock_windows(error[:-2], err[:-2]) is None


def test_lock_windows_take_the_select_lead_when_early_windows_never_set_err():
    """At ss the early windows cleared ERR up to 31.6 ps and any earlier REF came before SEL."""
    error = np.array([-50.9, -33.7, -20, -5, 5, 20, 31.6]) * 1e-12
    err = np.array([1, 0, 0, 0, 0, 0, 0])
    assert fit.lock_windows(error, err) is None
    assert fit.lock_windows(error, err, 37.8) == pytest.approx([37.8, 42.3])
    assert fit.lock_windows(error, err, 45.0) is None


def test_lock_windows_measure_an_early_side_that_sets_err_below_the_lead():
    error = np.array([-40, -25, -15, -5, 5, 15, 25, 40]) * 1e-12
    err = np.array([1, 1, 0, 0, 0, 0, 1, 1])
    assert fit.lock_windows(error, err, 45.0) == pytest.approx([20.0, 20.0])


def test_merged_detector_replaces_one_frequency():
    committed = {"DET_FREQ_GHZ": [3.2, 4.0, 4.8], "DET_POINTS": 2.0,
                 "DET_WIDTH_PS": [1, 2, 3, 4, 5, 6], "DET_RESET_PS": [30, 35, 40],
                 "DET_GAIN": [1.1, 1.2, 1.3]}
    fresh = {"DET_FREQS": 1, "DET_FREQ_GHZ": [4.0], "DET_POINTS": 2, "DET_WIDTH_PS": [[7, 8]],
             "DET_RESET_PS": [36], "DET_GAIN": [1.25], "DET_WINDOW_PS": 20.0}
    merged = fit.merged_detector(committed, fresh, 4.0)
    assert merged["DET_WIDTH_PS"] == [[1, 2], [7, 8], [5, 6]]
    assert merged["DET_RESET_PS"] == [30, 36, 40]
    assert merged["DET_GAIN"] == [1.1, 1.25, 1.3]
    assert merged["DET_FREQS"] == 3 and merged["DET_WINDOW_PS"] == 20.0
    with pytest.raises(fit.FitError):
        fit.merged_detector(committed, fresh, 4.4)


def test_high_time_takes_interpolated_crossings():
    times = np.array([0, 1, 2, 3, 4, 5]) * 1e-12
    values = np.array([0, 1, 1, 0, 1, 1]) * 0.7
    waves = {"up": (times, values)}
    assert fit.high_time(waves, "up", 0.0, 5e-12, 0.35) == pytest.approx(3e-12)
