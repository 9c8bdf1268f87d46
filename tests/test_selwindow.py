import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import selwindow  # noqa: E402

CASES = Path(__file__).parent / "cases"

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


EARLY = {"fb": [0.25e-9, 0.5e-9], "ref": [0.3e-9], "sel": [4.2e-9]}


def shifted(edge, by):
    early = {name: list(rises) for name, rises in EARLY.items()}
    early[edge] = [t + by for t in early[edge]]
    return early


def test_repeat_gap_finds_the_largest_difference_in_either_order():
    assert selwindow.repeat_gap(EARLY, EARLY) == 0.0
    assert selwindow.repeat_gap(EARLY, shifted("ref", -0.03e-12)) == pytest.approx(0.03e-12)
    wider = shifted("fb", 0.2e-12)
    wider["ref"] = [0.3e-9 + 0.01e-12]
    assert selwindow.repeat_gap(EARLY, wider) == pytest.approx(0.2e-12)
    assert selwindow.repeat_gap(wider, EARLY) == pytest.approx(0.2e-12)


def test_repeat_gap_other_edges_do_not_pair():
    fewer = shifted("fb", 0.0)
    fewer["fb"] = fewer["fb"][:1]
    assert selwindow.repeat_gap(EARLY, fewer) is None
    assert selwindow.repeat_gap(fewer, EARLY) is None
    none = shifted("sel", 0.0)
    none["sel"] = []
    assert selwindow.repeat_gap(none, none) is None


def test_repeat_gap_refuses_a_value_that_is_not_finite():
    with pytest.raises(ValueError, match="not finite"):
        selwindow.repeat_gap(EARLY, shifted("sel", float("nan")))


def points_bench(corner="tt", wscale=1.0):
    params = {"rspread": 1.0, "cspread": 1.0, "wscale": wscale, "sigvt1": 0.02}
    return selwindow.runner.Bench(folder=Path("."), header="", netlist="", corner=corner,
                                  vdd=0.7, temp=25, pdk="", params=params)


def test_read_points_gives_the_committed_plans():
    points = selwindow.read_points(CASES / "selwindow_points.json", points_bench())
    assert list(points) == ["f4g0"]
    assert points["f4g0"]["vctrl"] == 0.3859
    assert points["f4g0"]["early"]["ref"] == [0.3e-9]


def test_read_points_missing_or_made_with_other_parameters_tunes(tmp_path):
    assert selwindow.read_points(tmp_path / "none.json", points_bench()) == {}
    assert selwindow.read_points(CASES / "selwindow_points.json", points_bench(wscale=2.0)) == {}


def test_read_points_refuses_another_corner_and_a_garbled_file(tmp_path):
    with pytest.raises(selwindow.BenchError, match="not ss"):
        selwindow.read_points(CASES / "selwindow_points.json", points_bench("ss"))
    text = (CASES / "selwindow_points.json").read_text()
    cut = tmp_path / "cut.json"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(selwindow.BenchError, match="garbled"):
        selwindow.read_points(cut, points_bench())
    lost = tmp_path / "lost.json"
    lost.write_text(text.replace('"refdelay"', '"ref_delay"'))
    with pytest.raises(selwindow.BenchError, match="garbled"):
        selwindow.read_points(lost, points_bench())
    worded = tmp_path / "worded.json"
    worded.write_text(text.replace('"vctrl": 0.3859', '"vctrl": "0.3859"'))
    with pytest.raises(selwindow.BenchError, match="vctrl is not a number"):
        selwindow.read_points(worded, points_bench())


def fake_runs(monkeypatch, early):
    """held_run and tuned_plan without ngspice: the held run gives ``early`` at the committed
    point and the committed edges at a tuned one."""
    calls = []

    def held_run(bench, plan, run_name):
        calls.append(run_name)
        return {"early": early if run_name == "committed" else EARLY, "band": plan["band"]}

    def tuned_plan(bench, table, name, ndiv, fref):
        calls.append("tune")
        return {"ndiv": ndiv, "fref": fref, "band": 5}

    monkeypatch.setattr(selwindow, "held_run", held_run)
    monkeypatch.setattr(selwindow, "tuned_plan", tuned_plan)
    return calls


def committed_plan():
    return {"ndiv": 16, "fref": 250e6, "band": 4, "early": EARLY}


def test_point_run_keeps_a_committed_point_that_repeats(monkeypatch):
    calls = fake_runs(monkeypatch, shifted("fb", 0.04e-12))
    result = selwindow.point_run(points_bench(), None, "f4g0", 16, 250e6, committed_plan())
    assert calls == ["committed"]
    assert not result["tuned"] and result["band"] == 4


def test_point_run_tunes_when_the_committed_point_does_not_repeat(monkeypatch):
    calls = fake_runs(monkeypatch, shifted("sel", 0.06e-12))
    result = selwindow.point_run(points_bench(), None, "f4g0", 16, 250e6, committed_plan())
    assert calls == ["committed", "tune", "run"]
    assert result["tuned"] and result["band"] == 5


def test_point_run_tunes_without_a_point_or_for_another_frequency(monkeypatch):
    calls = fake_runs(monkeypatch, EARLY)
    assert selwindow.point_run(points_bench(), None, "f4g0", 16, 250e6)["tuned"]
    assert selwindow.point_run(points_bench(), None, "f4g8", 19, 4.8e9 / 19,
                               committed_plan())["tuned"]
    assert calls == ["tune", "run", "tune", "run"]
