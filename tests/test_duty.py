import math

import numpy as np
import pytest

from brimdll.duty import duty_extremes, duty_pct
from conftest import TOUT, trapezoid, uneven_grid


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
