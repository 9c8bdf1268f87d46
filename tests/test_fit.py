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
                   "DET_OFFSET_PS": -1.25, "MUX_SKEW_PS": 0.5, "DET_POINTS": 9,
                   "DET_ERROR_PS": list(range(-24, 25, 6)),
                   "DET_WIDTH_PS": [-30, -22, -15, -7, 1.5, 11, 20, 27, 33]})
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
    assert values["DET_WIDTH_PS"] == pytest.approx(params["DET_WIDTH_PS"])
    assert values["DET_POINTS"] == 9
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


KNOTS = np.arange(-24, 25, 6) * 1e-12
WIDTHS = np.array([-30, -22, -15, -7, 1.5, 11, 20, 27, 33]) * 1e-12
CURRENT = 21e-6


def table_charge(error):
    return CURRENT * fit.table_width(error, KNOTS, WIDTHS)


def test_width_table_recovers_a_known_detector():
    error = np.arange(-28e-12, 27e-12, 2.2e-12)
    knots, widths = fit.width_table(error, table_charge(error), CURRENT, range(-24, 25, 6))
    assert knots == pytest.approx(KNOTS)
    assert widths == pytest.approx(WIDTHS, abs=1e-15)


def test_width_table_continues_with_a_slope_of_one_beyond_its_ends():
    assert fit.table_width(40e-12, KNOTS, WIDTHS) == pytest.approx(WIDTHS[-1] + 16e-12)
    assert fit.table_width(-30e-12, KNOTS, WIDTHS) == pytest.approx(WIDTHS[0] - 6e-12)


def test_width_table_offset_and_gain_near_lock():
    offset = fit.table_offset(KNOTS, WIDTHS)
    assert offset == pytest.approx(-6e-12 + 6e-12 * 7 / 8.5)
    slope = (fit.table_width(offset + 6e-12, KNOTS, WIDTHS)
             - fit.table_width(offset - 6e-12, KNOTS, WIDTHS)) / 12e-12
    assert fit.table_gain(KNOTS, WIDTHS, offset) == pytest.approx(slope)
    assert 1.4 < slope < 1.6


@pytest.mark.parametrize("widths, offset", [
    ([-40, -30, -20, -5, 3, -4, -2, 4, 20], -2.25e-12),
    ([-20, -4, 2, -3, -1, 5, 20, 30, 40], 1e-12),
])
def test_width_table_offset_takes_the_rising_zero_nearest_lock(widths, offset):
    assert fit.table_offset(KNOTS, np.array(widths) * 1e-12) == pytest.approx(offset)


def test_width_table_refuses_a_charge_that_falls_with_the_error():
    error = np.arange(-28e-12, 27e-12, 2.2e-12)
    with pytest.raises(fit.FitError):
        fit.width_table(error, -table_charge(error), CURRENT, range(-24, 25, 6))


def test_width_table_needs_windows_between_every_knot():
    error = np.arange(1e-12, 27e-12, 2e-12)
    with pytest.raises(fit.FitError):
        fit.width_table(error, table_charge(error), CURRENT, range(-24, 25, 6))


def test_width_table_without_a_rising_zero_fails():
    with pytest.raises(fit.FitError):
        fit.table_offset(KNOTS, WIDTHS + 50e-12)
