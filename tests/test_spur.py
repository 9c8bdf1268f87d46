import math

import numpy as np
import pytest

from brimdll.spur import spur_dbc, spur_from_edges
from brimdll.waveform import crossings, load_wrdata
from conftest import FOUT, FREF, N, TOUT, TREF, trapezoid, uneven_grid, write_wrdata

CYCLES = 12


def stretched_rises(error, cycles=CYCLES):
    """Rises of a ring running at (Tref + error)/N whose edge is pulled back at each REF edge."""
    k = np.arange(N * cycles + 1)
    return k * TOUT + error * (k % N) / N


def lone_edge_rises(error, cycles=CYCLES):
    k = np.arange(N * cycles + 1)
    return k * TOUT + error * (k % N == 0)


def pm_sine(beta, grid_step=1e-12, cycles=CYCLES):
    t = uneven_grid(cycles * TREF, grid_step)
    phase = 2 * np.pi * FOUT * t + beta * np.sin(2 * np.pi * FREF * t)
    return t, 0.35 + 0.35 * np.sin(phase)


def sideband_pair(t, upper, lower):
    return (
        np.cos(2 * np.pi * FOUT * t)
        + upper * np.cos(2 * np.pi * (FOUT + FREF) * t)
        + lower * np.cos(2 * np.pi * (FOUT - FREF) * t)
    )


# static error once a reference period

@pytest.mark.parametrize("error", [2e-12, 4e-12, 8e-12])
def test_period_stretch_gives_error_over_tout(error):
    expected = 20 * math.log10(error / TOUT)
    rises = stretched_rises(error)
    from_waveform = spur_dbc(*trapezoid(rises), FREF, FOUT)
    from_edges = spur_from_edges(rises, FREF, FOUT)
    assert from_waveform == pytest.approx(expected, abs=0.5)
    assert from_edges == pytest.approx(expected, abs=0.5)
    assert from_waveform == pytest.approx(from_edges, abs=1.0)


def test_doubling_the_error_adds_6_db():
    spurs = [spur_dbc(*trapezoid(stretched_rises(e)), FREF, FOUT) for e in (2e-12, 4e-12, 8e-12)]
    steps = np.diff(spurs)
    np.testing.assert_allclose(steps, 20 * math.log10(2), atol=0.2)

    edge_spurs = [spur_from_edges(stretched_rises(e), FREF, FOUT) for e in (2e-12, 4e-12, 8e-12)]
    np.testing.assert_allclose(np.diff(edge_spurs), 20 * math.log10(2), atol=0.2)


def test_lone_moved_edge_gives_2_pi_error_over_tref():
    error = 4e-12
    expected = 20 * math.log10(2 * math.pi * error / TREF)
    rises = lone_edge_rises(error)
    assert spur_from_edges(rises, FREF, FOUT) == pytest.approx(expected, abs=0.2)
    assert spur_dbc(*trapezoid(rises), FREF, FOUT) == pytest.approx(expected, abs=0.5)


def test_clean_clock_has_no_spur():
    rises = stretched_rises(0.0)
    assert spur_dbc(*trapezoid(rises), FREF, FOUT) < -100
    assert spur_from_edges(rises, FREF, FOUT) < -100


def test_spur_through_wrdata(tmp_path):
    t, v = trapezoid(stretched_rises(4e-12))
    write_wrdata(tmp_path / "lock.txt", t, v)
    t, v = load_wrdata(tmp_path / "lock.txt", ["clkout"])["clkout"]
    assert spur_dbc(t, v, FREF, FOUT) == pytest.approx(20 * math.log10(4e-12 / TOUT), abs=0.5)


# sinusoidal phase modulation

@pytest.mark.parametrize("beta", [0.01, 0.04])
def test_sine_pm_gives_half_the_index(beta):
    t, v = pm_sine(beta)
    expected = 20 * math.log10(beta / 2)
    assert spur_dbc(t, v, FREF, FOUT) == pytest.approx(expected, abs=0.05)
    rises = crossings(t, v, 0.35, "rise")
    assert spur_from_edges(rises, FREF, FOUT, cycles=CYCLES - 1) == pytest.approx(
        expected, abs=0.05
    )


# the larger sideband, either way round

@pytest.mark.parametrize("upper, lower", [(0.01, 0.004), (0.004, 0.01)])
def test_waveform_takes_the_larger_sideband(upper, lower):
    t = uneven_grid(8 * TREF, 2e-12)
    assert spur_dbc(t, sideband_pair(t, upper, lower), FREF, FOUT) == pytest.approx(
        -40.0, abs=0.05
    )


def edge_sidebands(rises):
    """Sidebands at fout -+ fref of the rises taken as phase samples, summed directly."""
    k = np.arange(len(rises))
    phase = 2 * np.pi * FOUT * (rises - rises[0] - k * TOUT)
    lines = [abs(np.sum(np.exp(-1j * (phase + 2 * np.pi * k * m / N)))) for m in (-1, 0, 1)]
    return 20 * np.log10(lines[0] / lines[1]), 20 * np.log10(lines[2] / lines[1])


@pytest.mark.parametrize("mirror", [False, True])
def test_edges_take_the_larger_sideband(mirror):
    # strong modulation at fref and 2 fref makes the two sidebands differ by several dB
    k = np.arange(N * 8)
    x = k / N
    phase = 0.6 * np.sin(2 * np.pi * x) + 0.4 * np.sin(4 * np.pi * x)
    if mirror:
        phase = -phase
    rises = k * TOUT + phase / (2 * np.pi * FOUT)

    lower, upper = edge_sidebands(rises)
    assert abs(upper - lower) > 3
    assert (upper > lower) != mirror
    assert spur_from_edges(rises, FREF, FOUT) == pytest.approx(max(lower, upper), abs=0.01)


# record length and window

def test_last_cycles_are_used():
    early = stretched_rises(20e-12, cycles=8)
    late = early[-1] + stretched_rises(1e-12, cycles=8)[1:]
    rises = np.concatenate((early, late))
    clean = 20 * math.log10(1e-12 / TOUT)
    assert spur_dbc(*trapezoid(rises), FREF, FOUT, cycles=7) == pytest.approx(clean, abs=0.5)
    assert spur_dbc(*trapezoid(rises), FREF, FOUT) > clean + 10
    assert spur_from_edges(rises, FREF, FOUT, cycles=8) == pytest.approx(clean, abs=0.5)
    assert spur_from_edges(rises, FREF, FOUT) > clean + 10


def test_too_few_periods():
    rises = stretched_rises(4e-12, cycles=4)
    t, v = trapezoid(rises)
    with pytest.raises(ValueError, match="3 reference periods, at least 4"):
        spur_dbc(t, v, FREF, FOUT)
    with pytest.raises(ValueError, match="3 reference periods, at least 4"):
        spur_from_edges(rises[: 4 * N - 1], FREF, FOUT)
    with pytest.raises(ValueError, match="at least 4"):
        spur_dbc(*trapezoid(stretched_rises(4e-12)), FREF, FOUT, cycles=3)
    with pytest.raises(ValueError, match="only 11 present"):
        spur_dbc(*trapezoid(stretched_rises(4e-12)), FREF, FOUT, cycles=20)


# no carrier at fout

def test_flat_trace_has_no_carrier():
    t = uneven_grid(8 * TREF, 2e-12)
    with pytest.raises(ValueError, match="no carrier"):
        spur_dbc(t, np.full_like(t, 0.35), FREF, FOUT)


def test_half_rate_clock_has_no_carrier():
    k = np.arange(N // 2 * 8 + 1)
    rises = k * 2 * TOUT
    with pytest.raises(ValueError, match="no carrier"):
        spur_dbc(*trapezoid(rises), FREF, FOUT)
    with pytest.raises(ValueError, match="no carrier"):
        spur_from_edges(rises, FREF, FOUT)


def test_noise_has_no_carrier():
    t = uneven_grid(8 * TREF, 2e-12)
    noise = np.random.default_rng(5).normal(size=len(t))
    with pytest.raises(ValueError, match="no carrier"):
        spur_dbc(t, noise, FREF, FOUT)


def test_off_frequency_edges_have_no_carrier():
    rises = np.arange(N * 8) / 3.9e9
    with pytest.raises(ValueError, match="no carrier"):
        spur_from_edges(rises, FREF, FOUT)


# bad arguments

@pytest.mark.parametrize("fout", [3.9e9, 0.0, -4e9, math.nan])
def test_frequency_plan_must_be_whole(fout):
    rises = stretched_rises(0.0)
    with pytest.raises(ValueError):
        spur_dbc(*trapezoid(rises), FREF, fout)
    with pytest.raises(ValueError):
        spur_from_edges(rises, FREF, fout)


def test_edges_must_increase():
    rises = stretched_rises(0.0)
    rises[5], rises[6] = rises[6], rises[5]
    with pytest.raises(ValueError, match="increase"):
        spur_from_edges(rises, FREF, FOUT)
