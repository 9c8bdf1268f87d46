import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "wires_table.py"
spec = importlib.util.spec_from_file_location("wires_table", SCRIPT)
wires_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wires_table)

LIMITS = """
[[spec]]
name = "spur"
figure = "lock.spur_dbc"
max = -35
unit = "dBc"
about = "reference spur"

[[spec]]
name = "f_high"
figure = "tuning.f_high_ghz"
min = 4.8
unit = "GHz"
corners = ["tt"]
about = "highest frequency"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
"""


ABOUT = {"spur": "reference spur", "f_high": "highest frequency"}


def values(path, lines):
    path.mkdir(parents=True, exist_ok=True)
    (path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},,schematic\n" for row, where, value in lines))


def run(runs, bench, corner, status, figures, wscale="2.0"):
    folder = runs / f"{bench}-{corner}"
    (runs / f"{bench}-{corner}.status").write_text(f"exit={status} seconds=60\n")
    if figures is None:
        folder.mkdir(parents=True)
        return
    deck = folder / "spec" / bench / f"{corner}_wscale_{wscale}"
    deck.mkdir(parents=True)
    (deck / "header.spice").write_text(f"* {corner}\n.param cspread=1.0\n.param wscale={wscale}\n")
    values(folder / "spec", [(row, f"{corner} wscale={wscale}", value) for row, value, _ in figures])
    table = "| Row | Limit | Worst | Status |\n|---|---|---|---|\n" + "".join(
        f"| {ABOUT[row]} | | {value} | {judgement} on the schematic |\n"
        for row, value, judgement in figures)
    (folder / "spec" / "table.md").write_text(table)


@pytest.fixture
def study(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    reference = tmp_path / "brimdll"
    values(reference / "spec", [("spur", "tt", -46.0), ("spur", "ss", -43.0), ("spur", "ff", -40.0),
                                ("f_high", "tt", 7.0)])
    runs = tmp_path / "wires"
    runs.mkdir()
    run(runs, "lock", "tt", 0, [("spur", -45.0, "met")])
    run(runs, "lock", "ss", 1, [("spur", -34.0, "missed")])
    run(runs, "lock", "ff", 1, None)
    run(runs, "tuning", "tt", 0, [("f_high", 6.0, "met")])
    return wires_table.spec_rows(limits), reference, runs


def test_known_answer(study):
    lines = {(line["row"], line["corner"]): line for line in wires_table.build(*study)}
    tt = lines["spur", "tt"]
    assert float(tt["margin_1x"]) == pytest.approx(11.0)
    assert float(tt["margin_2x"]) == pytest.approx(10.0)
    assert (tt["status_2x"], tt["margin_moved"], tt["run_2x"]) == ("met", "no", "lock-tt")
    ss = lines["spur", "ss"]
    assert float(ss["margin_2x"]) == pytest.approx(-1.0)
    assert (ss["status_2x"], ss["margin_moved"]) == ("missed", "yes")
    high = lines["f_high", "tt"]
    assert float(high["margin_1x"]) == pytest.approx(2.2)
    assert float(high["margin_2x"]) == pytest.approx(1.2)
    assert high["margin_moved"] == "yes"
    assert lines["logic_failures", ""]["status_2x"].endswith("not wire-dependent")


def test_a_crashed_run_is_recorded_without_a_figure(study):
    lines = {(line["row"], line["corner"]): line for line in wires_table.build(*study)}
    ff = lines["spur", "ff"]
    assert ff["status_2x"] == "crashed (exit 1)"
    assert ff["value_2x"] == "" and ff["margin_2x"] == ""


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(order):
    group = [{"corner": "tt", "margin_2x": "10"}, {"corner": "ss", "margin_2x": "-1"},
             {"corner": "ff", "margin_2x": ""}]
    assert wires_table.worst(group[::order])["corner"] == "ss"


def test_a_run_without_its_header_fails(study):
    rows, reference, runs = study
    next((runs / "lock-ss").rglob("header.spice")).unlink()
    with pytest.raises(wires_table.TableError, match="no header.spice"):
        wires_table.build(rows, reference, runs)


def test_a_header_without_wscale_two_fails(study):
    rows, reference, runs = study
    header = next((runs / "lock-tt").rglob("header.spice"))
    header.write_text("* tt\n.param wscale=1.0\n")
    with pytest.raises(wires_table.TableError, match="wscale is not 2.0"):
        wires_table.build(rows, reference, runs)


def test_a_garbled_value_fails(study):
    rows, reference, runs = study
    values(reference / "spec", [("spur", "tt", "n/a")])
    with pytest.raises(wires_table.TableError, match="garbled value"):
        wires_table.build(rows, reference, runs)


def test_a_garbled_status_fails(study):
    rows, reference, runs = study
    (runs / "lock-tt.status").write_text("done\n")
    with pytest.raises(wires_table.TableError, match="garbled status"):
        wires_table.build(rows, reference, runs)


def test_a_run_not_made_fails(study):
    rows, reference, runs = study
    (runs / "tuning-tt.status").unlink()
    with pytest.raises(wires_table.TableError, match="has not been made"):
        wires_table.build(rows, reference, runs)


def test_a_missing_reference_figure_fails(study):
    rows, reference, runs = study
    values(reference / "spec", [("spur", "tt", -46.0)])
    with pytest.raises(wires_table.TableError, match="no 1x figure"):
        wires_table.build(rows, reference, runs)


def test_the_status_is_the_run_own_judgement(study):
    rows, reference, runs = study
    table = runs / "lock-tt" / "spec" / "table.md"
    table.write_text(table.read_text().replace("met on", "missed on"))
    lines = {(line["row"], line["corner"]): line for line in wires_table.build(rows, reference, runs)}
    assert lines["spur", "tt"]["status_2x"] == "missed"


def test_a_run_without_its_table_fails(study):
    rows, reference, runs = study
    (runs / "lock-tt" / "spec" / "table.md").unlink()
    with pytest.raises(wires_table.TableError, match="table.md"):
        wires_table.build(rows, reference, runs)


def test_a_row_the_table_does_not_judge_fails(study):
    rows, reference, runs = study
    (runs / "lock-tt" / "spec" / "table.md").write_text("| Row | Status |\n|---|---|\n")
    with pytest.raises(wires_table.TableError, match="does not judge spur"):
        wires_table.build(rows, reference, runs)
