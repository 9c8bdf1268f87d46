import numpy as np
import pytest

from brimdll.baseline import step_deviation
from conftest import TREF

PS = 1e-12
LEAD = 12
AFTER = 32
STEP = 20 * PS
FIRST = 5.3e-9
SWITCH = FIRST + (LEAD - 0.25) * TREF
V0 = 0.38


def ripple(t, phase):
    """Locked VCTRL ripple, periodic in the reference cycle and sloped at mid-cycle."""
    x = (t - phase) / TREF
    return 0.4e-3 * np.sin(2 * np.pi * x) + 0.15e-3 * np.cos(4 * np.pi * x)


def response(t):
    """Known step answer: a pumped charge that rises and decays over the cycles."""
    age = np.clip((t - SWITCH) / TREF, 0.0, None)
    return 0.8e-3 * age * np.exp(-age / 6.0)


def runs(drift=0.0):
    """Stepped and still runs on a 1 ps grid, with the reference edges of the stepped run."""
    times = np.arange(FIRST - 1e-9, FIRST + (LEAD + AFTER + 1) * TREF, 1e-12)
    creep = drift * (times - FIRST) / TREF
    still = V0 + ripple(times, FIRST) + creep
    after = times >= SWITCH
    stepped = np.where(after, V0 + ripple(times, FIRST + STEP) + response(times), still) + \
        np.where(after, creep, 0.0)
    refin = FIRST + np.arange(LEAD + AFTER) * TREF + np.where(np.arange(LEAD + AFTER) >= LEAD,
                                                              STEP, 0.0)
    return times, stepped, still, refin


def still_deviation(times, stepped, still, refin):
    """The figure as taken from two runs: stepped minus still, half a cycle after each edge."""
    sample = refin[LEAD:] + TREF / 2
    return np.interp(sample, times, stepped) - np.interp(sample, times, still)


def agreement(model, top):
    return 100 * np.max(np.abs(model - top)) / np.max(np.abs(top))


def test_baseline_gives_the_two_run_deviation():
    times, stepped, still, refin = runs()
    deviation, base, drift = step_deviation((times, stepped), refin, LEAD, AFTER, TREF / 2, STEP)
    np.testing.assert_allclose(deviation, still_deviation(times, stepped, still, refin),
                               atol=1e-9)
    assert base == pytest.approx(V0 + ripple(FIRST + STEP + TREF / 2, FIRST), abs=1e-9)
    assert abs(drift) < 1e-9


def test_baseline_gives_the_two_run_figure():
    times, stepped, still, refin = runs()
    deviation, _, _ = step_deviation((times, stepped), refin, LEAD, AFTER, TREF / 2, STEP)
    old = still_deviation(times, stepped, still, refin)
    model = 1.1 * response(refin[LEAD:] + TREF / 2)
    assert agreement(model, deviation) == pytest.approx(agreement(model, old), abs=1e-3)


def test_baseline_needs_the_step_shift():
    # read at the unshifted phase the mid-cycle slope of the ripple shows up as an offset
    times, stepped, still, refin = runs()
    deviation, _, _ = step_deviation((times, stepped), refin, LEAD, AFTER, TREF / 2, 0.0)
    offset = deviation - still_deviation(times, stepped, still, refin)
    assert np.all(np.abs(offset) > 5e-6)


def test_drift_is_measured():
    times, stepped, _, refin = runs(drift=2e-6)
    _, _, drift = step_deviation((times, stepped), refin, LEAD, AFTER, TREF / 2, STEP)
    assert drift == pytest.approx(2e-6, rel=1e-6)


def test_drift_before_the_step_moves_the_figure():
    # an unsettled top: the baseline misses the drift by the last cycle after the step
    times, stepped, still, refin = runs(drift=-3e-6)
    deviation, _, _ = step_deviation((times, stepped), refin, LEAD, AFTER, TREF / 2, STEP)
    error = np.max(np.abs(deviation - still_deviation(times, stepped, still, refin)))
    assert error == pytest.approx(3e-6 * (AFTER - 1 + 2.5), rel=1e-6)


@pytest.mark.parametrize("lead, after, cycles", [(3, AFTER, 4), (LEAD, AFTER + 1, 4),
                                                  (LEAD, AFTER, 1)])
def test_short_runs_fail(lead, after, cycles):
    times, stepped, _, refin = runs()
    with pytest.raises(ValueError):
        step_deviation((times, stepped), refin[:LEAD + AFTER - (LEAD - lead)], lead, after,
                       TREF / 2, STEP, cycles)


def test_trace_that_stops_early_fails():
    times, stepped, _, refin = runs()
    keep = times < refin[-1]
    with pytest.raises(ValueError):
        step_deviation((times[keep], stepped[keep]), refin, LEAD, AFTER, TREF / 2, STEP)


def test_garbled_edges_fail():
    times, stepped, _, refin = runs()
    refin = refin.copy()
    refin[5] = np.nan
    with pytest.raises(ValueError):
        step_deviation((times, stepped), refin, LEAD, AFTER, TREF / 2, STEP)
