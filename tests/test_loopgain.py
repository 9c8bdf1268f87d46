import math

import pytest

from brimdll import loopgain

# two bands over 0.2 to 0.5 V; band 1's slope is twice band 0's at 4.0 GHz
VCTRL = [0.2, 0.3, 0.4, 0.5]
SLOW = [3.7, 3.9, 4.1, 4.3]
STEEP = [3.2, 3.6, 4.0, 4.4]


def params(rows):
    return {"LINE_VCTRL_V": VCTRL, "LINE_FREQ_GHZ": rows,
            "PUMP_UA_PER_GHZ": [5.0, 10.0, 12.5, 15.0], "C1_PF": 1.2}


def test_bandwidth_matches_the_design_review_figures():
    # G = 0.25 and 0.15 at a 300 MHz reference give 13.8 and 7.8 MHz
    assert loopgain.bandwidth_hz(0.25, 300e6) == pytest.approx(13.83e6, rel=2e-3)
    assert loopgain.bandwidth_hz(0.15, 300e6) == pytest.approx(7.8e6, rel=1e-2)


def test_bandwidth_of_a_small_gain_is_g_fref_over_two_pi():
    assert loopgain.bandwidth_hz(0.01, 250e6) == pytest.approx(0.01 * 250e6 / (2 * math.pi),
                                                               rel=1e-2)


def test_bandwidth_of_a_large_gain_is_half_the_reference():
    # the 3 dB point reaches fref / 2 at G = 2 (sqrt(2) - 1), and the bandwidth stays there above
    edge = 2 * (math.sqrt(2) - 1)
    assert loopgain.bandwidth_hz(edge - 1e-9, 200e6) == pytest.approx(100e6, rel=1e-3)
    assert loopgain.bandwidth_hz(0.8345, 200e6) == 100e6
    assert loopgain.bandwidth_hz(0.99, 250e6) == 125e6


@pytest.mark.parametrize("gain", [0.0, -0.1, 1.0, 1.5, float("nan")])
def test_bandwidth_refuses_a_gain_outside_zero_to_one(gain):
    with pytest.raises(ValueError):
        loopgain.bandwidth_hz(gain, 250e6)


def test_loop_gain_known_answer():
    # N 16, 2.5 GHz/V, 49 uA, 1.2 pF, 4 GHz: 16 * 2.5e9 * 49e-6 / (1.2e-12 * 16e18)
    assert loopgain.loop_gain(16, 2.5e9, 49e-6, 1.2e-12, 4e9) == pytest.approx(0.10208, rel=1e-4)


def test_loop_gain_refuses_a_negative_capacitor():
    with pytest.raises(ValueError):
        loopgain.loop_gain(16, 2.5e9, 49e-6, -1.2e-12, 4e9)


def test_kvco_takes_the_segment_holding_the_target():
    assert loopgain.kvco_ghz_per_v(VCTRL, [3.0, 3.2, 3.6, 4.2], 3.4) == pytest.approx(4.0)
    assert loopgain.kvco_ghz_per_v(VCTRL, [3.0, 3.2, 3.6, 4.2], 4.0) == pytest.approx(6.0)
    assert loopgain.kvco_ghz_per_v(VCTRL, [3.0, 3.2, 3.6, 4.2], 4.2) == pytest.approx(6.0)


@pytest.mark.parametrize("target", [2.9, 4.3])
def test_kvco_refuses_a_target_outside_the_band(target):
    with pytest.raises(ValueError):
        loopgain.kvco_ghz_per_v(VCTRL, [3.0, 3.2, 3.6, 4.2], target)


def test_kvco_refuses_a_table_that_falls():
    with pytest.raises(ValueError):
        loopgain.kvco_ghz_per_v(VCTRL, [3.0, 3.2, 3.1, 4.2], 3.5)


@pytest.mark.parametrize("rows", [[SLOW, STEEP], [STEEP, SLOW]])
def test_plan_gains_cover_every_band_in_either_order(rows):
    gains = loopgain.plan_gains(params(rows), 1, [16], (250.0, 250.0), (3.2, 4.8))
    values = sorted(g for g, _ in gains)
    assert len(values) == 2
    # 10 uA/GHz at 4 GHz is 40 uA; 2 and 4 GHz/V
    expected = [loopgain.loop_gain(16, kvco, 40e-6, 1.2e-12, 4e9) for kvco in (2e9, 4e9)]
    assert values == pytest.approx(expected)
    assert values[1] == pytest.approx(2 * values[0])


def test_plan_gains_use_the_trim_asked_for():
    low = loopgain.plan_gains(params([SLOW]), 0, [16], (250.0, 250.0), (3.2, 4.8))
    high = loopgain.plan_gains(params([SLOW]), 3, [16], (250.0, 250.0), (3.2, 4.8))
    assert high[0][0] == pytest.approx(3 * low[0][0])


def test_plan_gains_keep_both_ends_of_the_reference():
    gains = loopgain.plan_gains(params([STEEP]), 1, [16], (200.0, 275.0), (3.2, 4.8),
                                step_mhz=10.0)
    references = [fref for _, fref in gains]
    assert references[0] == pytest.approx(200.0)
    assert references[-1] == pytest.approx(275.0)


def test_plan_gains_fail_when_no_band_reaches_the_plan():
    with pytest.raises(ValueError):
        loopgain.plan_gains(params([[1.0, 1.1, 1.2, 1.3]]), 1, [16], (200.0, 300.0), (3.2, 4.8))


def test_plan_gains_refuse_a_garbled_table():
    garbled = params([SLOW])
    garbled["LINE_FREQ_GHZ"] = [[3.7, 3.9, 4.1]]
    with pytest.raises(ValueError):
        loopgain.plan_gains(garbled, 1, [16], (250.0, 250.0), (3.2, 4.8))


def test_plan_gains_take_the_detector_gain_near_lock():
    plain = loopgain.plan_gains(params([SLOW]), 1, [16], (250.0, 250.0), (3.2, 4.8))
    boosted = params([SLOW])
    boosted["DET_GAIN"] = 1.5
    assert loopgain.plan_gains(boosted, 1, [16], (250.0, 250.0), (3.2, 4.8))[0][0] == \
        pytest.approx(1.5 * plain[0][0])


def test_detector_gain_follows_the_loop_frequency():
    sets = {"DET_FREQ_GHZ": [3.2, 4.0, 4.8], "DET_GAIN": [1.1, 1.3, 1.5]}
    assert loopgain.detector_gain(sets, 4.0) == pytest.approx(1.3)
    assert loopgain.detector_gain(sets, 4.4) == pytest.approx(1.4)
    assert loopgain.detector_gain(sets, 3.0) == pytest.approx(1.1)
    assert loopgain.detector_gain(sets, 5.0) == pytest.approx(1.5)
    assert loopgain.detector_gain({"DET_GAIN": 1.25}, 3.5) == pytest.approx(1.25)
    assert loopgain.detector_gain({}, 3.5) == 1.0


@pytest.mark.parametrize("garbled", [
    {"DET_FREQ_GHZ": [3.2, 4.0], "DET_GAIN": [1.1, 1.3, 1.5]},
    {"DET_FREQ_GHZ": [4.0, 3.2, 4.8], "DET_GAIN": [1.1, 1.3, 1.5]},
    {"DET_FREQ_GHZ": [3.2, 4.0, 4.8], "DET_GAIN": [1.1, -1.3, 1.5]},
])
def test_detector_gain_refuses_a_garbled_set(garbled):
    with pytest.raises(ValueError):
        loopgain.detector_gain(garbled, 4.0)


def test_plan_gains_take_the_detector_gain_at_each_frequency():
    plain = loopgain.plan_gains(params([SLOW]), 1, [16], (250.0, 250.0), (3.2, 4.8))
    varied = params([SLOW])
    varied.update({"DET_FREQ_GHZ": [3.2, 4.0, 4.8], "DET_GAIN": [1.0, 2.0, 3.0]})
    assert loopgain.plan_gains(varied, 1, [16], (250.0, 250.0), (3.2, 4.8))[0][0] == \
        pytest.approx(2.0 * plain[0][0])
