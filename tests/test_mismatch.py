import math

import numpy as np
import pytest

from brimdll.mismatch import NetlistError, standard_normal, threshold_sigma, with_draws

CELLS = """\
* two cells and a level above them
.subckt inv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=4
Nn OUT IN VSS VSS nmos_lvt
+ l=20n nfin=16
C1 OUT VSS '0.15f*wscale*cspread' m=1
.ends
.subckt chain VDD VSS A Z
xa VDD VSS A B inv
xb VDD VSS B Z inv
cb B VSS 1f
.ends chain
"""


def shifts(netlist):
    """Device name of each subcircuit copy with its delvtrand value."""
    values = {}
    subcircuit = None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            subcircuit = words[1]
        elif words and words[0][0] in "Nn":
            values[f"{subcircuit}/{words[0]}"] = float(words[-1].split("=")[1])
    return values


def test_sigma_scales_with_one_over_root_fins():
    assert threshold_sigma(0.020, 1) == pytest.approx(0.020)
    assert threshold_sigma(0.020, 4) == pytest.approx(0.010)
    assert threshold_sigma(0.020, 16) == pytest.approx(0.005)
    assert threshold_sigma(0.020, 240) == pytest.approx(1.291e-3, rel=1e-3)


def test_every_instance_gets_its_own_copy():
    netlist, draws = with_draws(CELLS, ["chain"], 7, 0.020)
    assert ".subckt inv__chain_xa VDD VSS IN OUT" in netlist
    assert ".subckt inv__chain_xb VDD VSS IN OUT" in netlist
    assert "xa VDD VSS A B inv__chain_xa" in netlist
    assert "xb VDD VSS B Z inv__chain_xb" in netlist
    assert ".subckt chain VDD VSS A Z" in netlist
    assert [draw.path for draw in draws] == ["chain/xa/np", "chain/xa/nn", "chain/xb/np",
                                             "chain/xb/nn"]
    values = shifts(netlist)
    assert len(set(values.values())) == 4
    assert values["inv__chain_xa/Np"] == pytest.approx(draws[0].shift, abs=1e-9)


def test_continuation_joined_and_other_lines_kept():
    netlist, _ = with_draws(CELLS, ["chain"], 7, 0.020)
    assert "Nn OUT IN VSS VSS nmos_lvt l=20n nfin=16 delvtrand=" in netlist
    assert "C1 OUT VSS '0.15f*wscale*cspread' m=1" in netlist
    assert "cb B VSS 1f" in netlist


def test_same_seed_same_values():
    first, _ = with_draws(CELLS, ["chain"], 3, 0.020)
    again, _ = with_draws(CELLS, ["chain"], 3, 0.020)
    other, _ = with_draws(CELLS, ["chain"], 4, 0.020)
    assert first == again
    assert shifts(first) != shifts(other)


def test_draw_belongs_to_the_device_path():
    # swapping the two instances' lines leaves each device's draw where it was
    swapped = CELLS.replace("xa VDD VSS A B inv\nxb VDD VSS B Z inv",
                            "xb VDD VSS B Z inv\nxa VDD VSS A B inv")
    _, draws = with_draws(CELLS, ["chain"], 5, 0.020)
    _, draws_swapped = with_draws(swapped, ["chain"], 5, 0.020)
    assert {d.path: d.shift for d in draws} == {d.path: d.shift for d in draws_swapped}


def test_shift_is_sigma_times_the_same_normal():
    _, draws = with_draws(CELLS, ["chain"], 11, 0.020)
    for draw in draws:
        assert draw.sigma == pytest.approx(0.020 / math.sqrt(draw.nfin))
        assert draw.shift == pytest.approx(draw.sigma * standard_normal(11, draw.path))
    # 16 fins against 4 fins: the sigma halves
    assert draws[1].sigma == pytest.approx(draws[0].sigma / 2)


def test_spread_over_many_seeds():
    # 2000 draws of a 4-fin device: sigma 10 mV, known to about 1.6 % (one sigma)
    values = np.array([threshold_sigma(0.020, 4) * standard_normal(seed, "chain/xa/np")
                       for seed in range(2000)])
    assert values.std() == pytest.approx(0.010, rel=0.06)
    assert abs(values.mean()) < 0.010 * 4 / math.sqrt(2000)


def test_nominal_netlist_has_zero_shifts():
    netlist, draws = with_draws(CELLS, ["chain"], None, 0.020)
    assert all(draw.shift == 0.0 for draw in draws)
    assert set(shifts(netlist).values()) == {0.0}


@pytest.mark.parametrize("text, tops, message", [
    (CELLS, ["missing"], "not in the netlist"),
    (CELLS.replace("xb VDD VSS B Z inv", "xb VDD VSS B Z nand"), ["chain"], "nand"),
    (CELLS.replace("nfin=4", "w=80n"), ["chain"], "without nfin"),
    (CELLS.replace("nfin=4", "nfin=2.5"), ["chain"], "fin count"),
    (CELLS.replace("nfin=4", "nfin=4 m=2"), ["chain"], "m=2"),
    (CELLS.replace("nfin=4", "nfin=4 delvtrand=0.01"), ["chain"], "already"),
    (CELLS.replace("Np OUT", "Mp OUT"), ["chain"], "M device"),
    (CELLS.replace(".ends chain", ""), ["chain"], "no .ends"),
    (CELLS + CELLS, ["chain"], "twice"),
    (CELLS, ["chain", "chain"], "repeats"),
])
def test_garbled_netlist_fails(text, tops, message):
    with pytest.raises(NetlistError, match=message):
        with_draws(text, tops, 1, 0.020)


@pytest.mark.parametrize("seed", [-1, 1.5, "3", True])
def test_bad_seed_fails(seed):
    with pytest.raises(NetlistError, match="seed"):
        with_draws(CELLS, ["chain"], seed, 0.020)


@pytest.mark.parametrize("sigvt1, nfin", [(-0.02, 1), (math.nan, 1), (0.02, 0)])
def test_bad_sigma_fails(sigvt1, nfin):
    with pytest.raises(NetlistError):
        threshold_sigma(sigvt1, nfin)
