"""The logic bench's listed misses: which failure lines they take out of the failures figure."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_a_listed_case_at_its_set_is_a_listed_miss():
    line = "icarus ss persistent_error_lol: LOL 23.8 reference cycles after ERR became persistent"
    assert logic.listed_miss(line) == "logic-persist-ss"
    assert logic.listed_miss("verilator ss persistent_error_lol: STATUS 01") == "logic-persist-ss"


def test_the_same_case_at_another_set_still_fails():
    assert logic.listed_miss("icarus tt persistent_error_lol: LOL never rose") is None
    assert logic.listed_miss("icarus ff persistent_error_lol: x") is None


def test_lines_that_name_no_case_still_fail():
    assert logic.listed_miss("icarus ss: the run did not reach its end") is None
    assert logic.listed_miss("ss persistent_error_lol") is None
    assert logic.listed_miss("") is None


def test_every_listed_miss_has_a_pending_row():
    keys = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip()}
    assert set(logic.LISTED_MISSES.values()) <= keys
