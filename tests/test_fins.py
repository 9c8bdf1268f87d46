import pytest

from brimdll.fins import NetlistError, placements, read_cells, read_netlists, total


def test_known_hierarchy(cases):
    cells = read_netlists([cases / "datasheet_fins_top.spice"])
    top = total(cells, "top")
    # pair = 2 x 5 + 4 = 14, top = 3 x 14 + 5 = 47
    assert total(cells, "inv").fins == 5
    assert total(cells, "pair").fins == 14
    assert top.fins == 47
    assert top.devices == 3 * 5 + 2
    assert top.capacitance == pytest.approx(0.65e-12 + 3 * 0.5e-12)
    assert top.wire_capacitance == pytest.approx(1e-15 + 7 * 0.15e-15)
    assert top.resistors == 1
    assert placements(cells, "top") == {"top": 1, "pair": 3, "inv": 7}


def test_rows_add_up_to_the_total(cases):
    cells = read_netlists([cases / "datasheet_fins_top.spice"])
    rows = sum(cells[name].fins * count for name, count in placements(cells, "top").items())
    assert rows == total(cells, "top").fins


def test_garbled_fin_count_fails(cases):
    with pytest.raises(NetlistError, match="nfin"):
        read_netlists([cases / "datasheet_fins_garbled.spice"])


def test_unended_subcircuit_fails(cases):
    with pytest.raises(NetlistError, match="no .ends"):
        read_netlists([cases / "datasheet_fins_unended.spice"])


def test_missing_netlist_fails(cases):
    with pytest.raises(NetlistError, match="no such netlist"):
        read_netlists([cases / "no_such.spice"])


def test_undefined_cell_fails():
    cells = read_cells(".subckt top A\nx1 A B missing\n.ends\n", "inline")
    with pytest.raises(NetlistError, match="missing"):
        total(cells, "top")


def test_multiplier_and_odd_capacitor_fail():
    with pytest.raises(NetlistError, match="multiplier"):
        read_cells(".subckt a A\nN1 A A 0 0 nmos_lvt nfin=2 m=2\n.ends\n", "inline")
    with pytest.raises(NetlistError, match="capacitor"):
        read_cells(".subckt a A\nC1 A 0 1p\n.ends\n", "inline")
