"""The parameter file that the Verilator builds of the logic and firmware benches read at run time."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "src"))
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def written(params, tmp_path):
    path = logic.write_values(params, tmp_path / "set.values")
    return {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines()}


def package_reads():
    text = logic.RUNTIME_PACKAGE.read_text()
    names = re.findall(r'^\s*"(\w+)":', text, re.MULTILINE)
    sizes = dict(re.findall(r"localparam int (\w+) = (\d+);", text))
    return names, sizes


def test_the_tt_set_is_written_as_its_file_gives_it(tmp_path):
    params = logic.read_params(ROOT / "model" / "params" / "tt.svh")
    params["path"] = ROOT / "model" / "params" / "tt.svh"
    values = written(params, tmp_path)
    assert values["CORNER_NAME"] == ["tt"]
    assert values["LINE_POINTS"] == ["4"]
    assert values["LINE_VCTRL_V"] == ["0.2000", "0.3000", "0.4000", "0.5000"]
    assert len(values["LINE_FREQ_GHZ"]) == 64
    assert values["LINE_FREQ_GHZ"][:2] == ["2.08653", "2.37278"]
    assert values["LINE_FREQ_GHZ"][-1] == "7.44848"
    assert [float(value) for value in values["DET_WIDTH_PS"]][0] == pytest.approx(-42.3373, abs=1e-9)
    assert float(values["PRESET_V"][0]) == params["PRESET_V"]
    assert float(values["DIV_DELAY_PS"][0]) == params["DIV_DELAY_PS"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_committed_set_gives_what_the_package_reads(corner, tmp_path):
    path = ROOT / "model" / "params" / f"{corner}.svh"
    params = logic.read_params(path)
    params["path"] = path
    values = written(params, tmp_path)
    names, sizes = package_reads()
    assert sorted(values) == sorted(names)
    assert int(sizes["PARAMS_COUNT"]) == len(values)
    assert values["LINE_POINTS"] == [sizes["LINE_POINTS"]]
    assert values["DET_POINTS"] == [sizes["DET_POINTS"]]
    assert len(values["DET_ERROR_PS"]) == len(values["DET_WIDTH_PS"]) == int(sizes["DET_POINTS"])


def test_a_scaled_end_set_keeps_its_scaled_table(tmp_path):
    sets = {}
    for corner in ("ss", "ff"):
        sets[corner] = logic.read_params(ROOT / "model" / "params" / f"{corner}.svh")
    derived = logic.end_sets(sets, tmp_path)
    values = written(derived["slow_end"], tmp_path)
    scaled = [float(value) for value in values["LINE_FREQ_GHZ"]]
    assert scaled == pytest.approx([value for row in derived["slow_end"]["table"] for value in row])
    original = [value for row in sets["ss"]["table"] for value in row]
    ratios = [new / old for new, old in zip(scaled, original)]
    assert ratios[0] < 0.9
    assert max(ratios) - min(ratios) < 1e-3
    assert values["CORNER_NAME"] == ["slow_end"]


@pytest.mark.parametrize("name", ["params_expression.svh", "params_twice.svh"])
def test_a_set_it_cannot_write_whole_fails(name, tmp_path):
    path = CASES / name
    with pytest.raises(logic.BenchError):
        logic.write_values({"text": path.read_text(), "path": path}, tmp_path / "set.values")
