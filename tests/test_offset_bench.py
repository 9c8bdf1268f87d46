import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import offset as offset_bench  # noqa: E402

CASES = Path(__file__).parent / "cases"
NOMINAL = {"error0_ps": 3.57, "error1_ps": -0.32, "error2_ps": -4.2, "alignment_ps": 2.07}


def bench(corner="tt", wscale=1.0):
    params = {"rspread": 1.0, "cspread": 1.0, "wscale": wscale, "sigvt1": 0.02}
    return offset_bench.runner.Bench(folder=Path("."), header="", netlist="", corner=corner,
                                     vdd=0.7, temp=25, pdk="", params=params)


def test_read_placement_gives_the_committed_one():
    record = offset_bench.read_placement(CASES / "offset_placement.json", bench())
    assert record["source_offset"] == 4.9e-11
    assert record["errors_ps"] == [3.57, -0.32, -4.2]


def test_read_placement_missing_or_made_with_other_parameters_searches(tmp_path):
    assert offset_bench.read_placement(tmp_path / "none.json", bench()) == {}
    assert offset_bench.read_placement(CASES / "offset_placement.json", bench(wscale=2.0)) == {}


def test_read_placement_refuses_another_corner_and_a_garbled_file(tmp_path):
    with pytest.raises(offset_bench.BenchError, match="not ff"):
        offset_bench.read_placement(CASES / "offset_placement.json", bench("ff"))
    text = (CASES / "offset_placement.json").read_text()
    cut = tmp_path / "cut.json"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(offset_bench.BenchError, match="garbled"):
        offset_bench.read_placement(cut, bench())
    lost = tmp_path / "lost.json"
    lost.write_text(text.replace('"skew_shift"', '"shift"'))
    with pytest.raises(offset_bench.BenchError, match="garbled"):
        offset_bench.read_placement(lost, bench())
    worded = tmp_path / "worded.json"
    worded.write_text(text.replace('"alignment_ps": 2.07', '"alignment_ps": "2.07"'))
    with pytest.raises(offset_bench.BenchError, match="not a number"):
        offset_bench.read_placement(worded, bench())


def test_repeat_gap_finds_the_largest_difference_in_either_order():
    record = offset_bench.read_placement(CASES / "offset_placement.json", bench())
    assert offset_bench.repeat_gap(record, NOMINAL) == 0.0
    moved = dict(NOMINAL, error1_ps=-0.29, alignment_ps=2.0)
    assert offset_bench.repeat_gap(record, moved) == pytest.approx(0.07e-12)
    moved = dict(NOMINAL, error1_ps=-0.22, alignment_ps=2.06)
    assert offset_bench.repeat_gap(record, moved) == pytest.approx(0.1e-12)


def test_repeat_gap_of_a_nominal_seed_without_its_windows_is_endless():
    record = offset_bench.read_placement(CASES / "offset_placement.json", bench())
    cut = {key: value for key, value in NOMINAL.items() if key != "error2_ps"}
    assert offset_bench.repeat_gap(record, cut) == float("inf")


def fake_nominal(monkeypatch, nominal):
    """table_point and seed_run without ngspice; seed_run gives ``nominal`` and the
    placement it ran at."""
    record = offset_bench.read_placement(CASES / "offset_placement.json", bench())
    placed = []
    monkeypatch.setattr(offset_bench, "table_point", lambda _: offset_bench.Point(
        record["band"], record["vtune"], record["sel_high"], record["ref_delay"]))

    def seed_run(bench, fixtures, point, seed):
        placed.append((point.source_offset, point.skew_shift))
        return nominal

    monkeypatch.setattr(offset_bench, "seed_run", seed_run)
    return record, placed


def test_committed_run_keeps_a_placement_that_repeats(monkeypatch):
    record, placed = fake_nominal(monkeypatch, dict(NOMINAL, alignment_ps=2.03))
    point, nominal = offset_bench.committed_run(bench(), "", record)
    assert placed == [(4.9e-11, 1.75e-11)]
    assert (point.source_offset, point.skew_shift) == (4.9e-11, 1.75e-11)
    assert nominal["alignment_ps"] == 2.03


def test_committed_run_searches_when_the_nominal_seed_moved(monkeypatch):
    record, placed = fake_nominal(monkeypatch, dict(NOMINAL, error0_ps=3.63))
    point, nominal = offset_bench.committed_run(bench(), "", record)
    assert nominal is None and point.source_offset == 0.0 and len(placed) == 1


def test_committed_run_searches_for_another_lock_point_or_without_one(monkeypatch):
    record, placed = fake_nominal(monkeypatch, NOMINAL)
    assert offset_bench.committed_run(bench(), "", dict(record, vtune=0.39))[1] is None
    assert offset_bench.committed_run(bench(), "", {})[1] is None
    assert placed == []
