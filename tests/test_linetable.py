import numpy as np
import pytest

from brimdll.linetable import (
    guess_vctrl,
    measured_middle,
    middle_frequencies,
    nearest_band,
    rivals,
    scaled_guess,
)

POINTS = [0.2, 0.3, 0.4, 0.5]

# bands 0.4 GHz apart, 1 GHz over the 0.3 V range, 3.0 GHz at the middle for band 0
TABLE = [[2.5 + 0.4 * band + (v - 0.2) / 0.3 for v in POINTS] for band in range(5)]


def test_middle_frequencies():
    np.testing.assert_allclose(middle_frequencies(TABLE, POINTS, 0.35), [3.0, 3.4, 3.8, 4.2, 4.6])


@pytest.mark.parametrize("target, band", [(4.0, 2), (4.1, 3), (3.45, 1), (9.0, 4), (1.0, 0)])
def test_nearest_band(target, band):
    assert nearest_band(TABLE, POINTS, target, 0.35) == band


def test_nearest_band_takes_the_lower_on_a_tie():
    table = [[2.5, 3.0, 3.5, 4.0], [3.0, 3.5, 4.0, 4.5]]
    assert nearest_band(table, POINTS, 3.25, 0.3) == 0


def test_nearest_band_in_a_falling_table_order():
    reversed_bands = TABLE[::-1]
    assert nearest_band(reversed_bands, POINTS, 4.1, 0.35) == 1


def test_guess_vctrl():
    assert guess_vctrl(TABLE, POINTS, 2, 4.0) == pytest.approx(0.41)
    assert guess_vctrl(TABLE, POINTS, 3, 4.0) == pytest.approx(0.29)


@pytest.mark.parametrize("scale, vctrl", [(1.02, 0.3864706), (0.98, 0.4344898)])
def test_scaled_guess_follows_the_measured_ends(scale, vctrl):
    # band 2 gives 4.0 GHz at 0.41 V by the table; the top runs 2 % fast or slow
    ends = [(0.2, scale * 3.3), (0.5, scale * 4.3)]
    assert scaled_guess(TABLE, POINTS, 2, 4.0, ends) == pytest.approx(vctrl, abs=1e-6)
    assert scaled_guess(TABLE, POINTS, 2, 4.0, ends[::-1]) == pytest.approx(vctrl, abs=1e-6)


@pytest.mark.parametrize("ends", [[], [(0.2, 0.0)], [(0.2, float("nan")), (0.5, 4.3)]])
def test_scaled_guess_refuses_bad_ends(ends):
    with pytest.raises(ValueError):
        scaled_guess(TABLE, POINTS, 2, 4.0, ends)


@pytest.mark.parametrize("order", [1, -1])
def test_measured_middle_in_both_orders(order):
    points = [(0.2, 3.0), (0.38, 3.9), (0.5, 4.5)][::order]
    assert measured_middle(points, 0.35) == pytest.approx(3.75)


@pytest.mark.parametrize("points", [
    [(0.2, 3.0)],
    [(0.2, 3.0), (0.2, 3.1)],
    [(0.2, 3.0), (0.5, 2.9)],
    [(0.2, 3.0), (0.5, float("nan"))],
    [(0.36, 3.0), (0.5, 4.0)],
])
def test_measured_middle_refuses_bad_points(points):
    with pytest.raises(ValueError):
        measured_middle(points, 0.35)


def test_no_rival_when_the_neighbours_are_far():
    assert rivals(TABLE, POINTS, 2, 3.8, 3.85, 0.35, 0.04) == []


def test_rival_above_when_the_top_runs_slow():
    # the top 2 % slow: band 2 at 3.724, band 3 at 4.116 GHz
    assert rivals(TABLE, POINTS, 2, 3.724, 4.0, 0.35, 0.04) == [3]


def test_rival_below_when_the_top_runs_fast():
    # the top 5 % fast on band 3: band 3 at 4.41, band 2 at 3.99 GHz
    assert rivals(TABLE, POINTS, 3, 4.41, 4.0, 0.35, 0.04) == [2]


def test_rivals_at_the_ends_of_the_table():
    assert rivals(TABLE, POINTS, 0, 3.0, 3.2, 0.35, 1.0) == [1]
    assert rivals(TABLE, POINTS, 4, 4.6, 4.4, 0.35, 1.0) == [3]


@pytest.mark.parametrize("table", [
    [[3.0, 3.5, 3.4, 4.0]],
    [[3.0, 3.5, 4.0]],
    [[3.0, 3.5, float("nan"), 4.0]],
    [],
])
def test_garbled_tables_fail(table):
    with pytest.raises(ValueError):
        middle_frequencies(table, POINTS, 0.35)
