import pytest

from brimdll.fins import NetlistError
from brimdll.supplysplit import block_sum, read_levels, split_text, supply_paths


@pytest.fixture
def levels(cases):
    path = cases / "datasheet_split.spice"
    return read_levels(path.read_text(), path.name)


def test_paths_in_netlist_order(levels):
    assert supply_paths(levels, "top") == [("xa.x1", "inv"), ("xa.x2", "inv"), ("xb", "inv"),
                                          ("xtie", "inv")]


def test_split_copy(levels):
    lines = split_text(levels, "top").splitlines()
    assert lines[0] == ".subckt pair_split VDD_x1 VDD_x2 VSS IN OUT"
    assert "x1 VDD_x1 VSS IN mid inv" in lines
    assert ".subckt top_split VSS VDD_xa_x1 VDD_xa_x2 VDD_xb VDD_xtie A B" in lines
    assert "xa VDD_xa_x1 VDD_xa_x2 VSS A n1 pair_split" in lines
    # a tie to the supply goes to the instance's own supply net
    assert "xtie VDD_xtie VSS VDD_xtie tie inv" in lines
    assert not any(" VDD " in f" {line} " for line in lines)


def test_element_on_the_supply_fails():
    levels = read_levels(".subckt top VDD VSS\nx1 VDD VSS inv\nc1 VDD VSS 1p\n.ends\n", "inline")
    with pytest.raises(NetlistError, match="belongs to no instance"):
        supply_paths(levels, "top")


def test_instance_off_the_supply_fails():
    levels = read_levels(".subckt top VDD VSS\nx1 VSS VSS inv\n.ends\n", "inline")
    with pytest.raises(NetlistError, match="not on VDD"):
        split_text(levels, "top")


def test_block_sum_known():
    summed, share = block_sum({"a": 1.0e-4, "b": 3.0e-4}, 4.02e-4, 0.01)
    assert summed == pytest.approx(4.0e-4)
    assert share == pytest.approx(-0.02 / 4.02)


def test_block_sum_misses():
    with pytest.raises(ValueError, match="allowed"):
        block_sum({"a": 1.0e-4}, 2.0e-4, 0.01)
    with pytest.raises(ValueError, match="block b"):
        block_sum({"a": 1.0e-4, "b": -1.0e-4}, 2.0e-4, 0.01)
    with pytest.raises(ValueError, match="delivers"):
        block_sum({"a": 1.0e-4}, -1.0e-4, 0.01)
    with pytest.raises(ValueError, match="no block"):
        block_sum({}, 1.0e-4, 0.01)
