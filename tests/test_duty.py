import math

import numpy as np
import pytest

from brimdll.duty import (duty_drift, duty_extremes, duty_pct, duty_statistics,
                          farthest_from_half, frequency, period_duties)
from conftest import FOUT, TOUT, trapezoid, uneven_grid


@pytest.mark.parametrize("high", [0.45, 0.55])
def test_trapezoid_duty(high):
    t, v = trapezoid(np.arange(40) * TOUT, high=high)
    assert duty_pct(t, v, 0.35) == pytest.approx(100 * high, abs=0.01)


def test_duty_uses_the_level():
    # a sine read at sin(0.05 pi) is high for 45 % of its period
    t = uneven_grid(20 * TOUT, 0.5e-12)
    v = np.sin(2 * np.pi * t / TOUT)
    assert duty_pct(t, v, math.sin(0.05 * math.pi)) == pytest.approx(45.0, abs=0.01)
    assert duty_pct(t, v, -math.sin(0.05 * math.pi)) == pytest.approx(55.0, abs=0.01)


def test_duty_over_whole_periods_only():
    # start and stop inside the high phase, which must not count
    t, v = trapezoid(np.arange(40) * TOUT, high=0.45)
    keep = (t > 0.2 * TOUT) & (t < 38.3 * TOUT)
    assert duty_pct(t[keep], v[keep], 0.35) == pytest.approx(45.0, abs=0.01)


def test_duty_needs_a_whole_period():
    t, v = trapezoid(np.arange(3) * TOUT, high=0.45)
    keep = t < 0.9 * TOUT
    with pytest.raises(ValueError, match="whole period"):
        duty_pct(t[keep], v[keep], 0.35)
    with pytest.raises(ValueError, match="whole period"):
        duty_pct([0, 1, 2], [0.2, 0.2, 0.2], 0.35)


@pytest.mark.parametrize(
    "values", [[47.0, 52.5, 49.0], [52.5, 49.0, 47.0], [49.0, 47.0, 52.5]]
)
def test_extremes_in_any_order(values):
    assert duty_extremes(values) == (47.0, 52.5)


@pytest.mark.parametrize(
    "values, message", [([], "no duty"), ([50, math.nan], "NaN"), ([50, 120], "0 to 100")]
)
def test_extremes_refuse_bad_values(values, message):
    with pytest.raises(ValueError, match=message):
        duty_extremes(values)


def test_period_duties_in_time_order():
    # each period's share set on its own: 45 % for ten periods, then 55 %
    rises = np.arange(21) * TOUT
    t1, v1 = trapezoid(rises, high=0.45)
    t2, v2 = trapezoid(rises + 20 * TOUT, high=0.55)
    t = np.concatenate((t1, t2))
    v = np.concatenate((v1, v2))
    duties = period_duties(t, v, 0.35)
    assert len(duties) == 39
    assert duties[:19] == pytest.approx(np.full(19, 45.0), abs=0.01)
    assert duties[-19:] == pytest.approx(np.full(19, 55.0), abs=0.01)


@pytest.mark.parametrize("first, second", [(0.45, 0.55), (0.55, 0.45)])
def test_drift_has_the_sign_of_the_change(first, second):
    rises = np.arange(21) * TOUT
    t1, v1 = trapezoid(rises, high=first)
    t2, v2 = trapezoid(rises + 20 * TOUT, high=second)
    t = np.concatenate((t1, t2))
    v = np.concatenate((v1, v2))
    assert duty_drift(t, v, 0.35) == pytest.approx(100 * (second - first), abs=0.01)


def test_settled_clock_has_no_drift():
    t, v = trapezoid(np.arange(30) * TOUT, high=0.47)
    assert duty_drift(t, v, 0.35) == pytest.approx(0.0, abs=1e-9)


def test_drift_needs_two_periods():
    t, v = trapezoid(np.arange(3) * TOUT, high=0.47)
    with pytest.raises(ValueError, match="drift needs 2"):
        duty_drift(t, v, 0.35)


def test_statistics_known_answer():
    low, high, mean, sigma = duty_statistics([48.0, 50.0, 52.0])
    assert (low, high, mean) == (48.0, 52.0, pytest.approx(50.0))
    assert sigma == pytest.approx(2.0)


@pytest.mark.parametrize("values, message", [([50.0], "two"), ([], "no duty"),
                                             ([50, math.inf], "NaN")])
def test_statistics_refuse_bad_values(values, message):
    with pytest.raises(ValueError, match=message):
        duty_statistics(values)


@pytest.mark.parametrize(
    "values, index", [([47.0, 52.5, 49.0], 0), ([52.5, 49.0, 47.0], 2), ([49.0, 53.5, 47.0], 1)]
)
def test_farthest_from_half_in_any_order(values, index):
    assert farthest_from_half(values) == index


def test_farthest_from_half_refuses_bad_values():
    with pytest.raises(ValueError):
        farthest_from_half([])


def test_frequency_known_answer():
    # 4.8 GHz trapezoid; a sine at 4.0 GHz read off its midline
    t, v = trapezoid(np.arange(30) / 4.8e9, high=0.47)
    assert frequency(t, v, 0.35) == pytest.approx(4.8e9, rel=1e-9)
    t = uneven_grid(20 * TOUT, 0.5e-12)
    assert frequency(t, np.sin(2 * np.pi * t / TOUT), 0.0) == pytest.approx(FOUT, rel=1e-4)


def test_frequency_needs_a_whole_period():
    with pytest.raises(ValueError, match="whole period"):
        frequency([0, 1e-12, 2e-12], [0.0, 0.7, 0.7], 0.35)
