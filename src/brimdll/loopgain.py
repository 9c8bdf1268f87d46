"""Integral-loop gain and bandwidth of the MDLL from fitted line and pump parameters."""

import math

import numpy as np


def bandwidth_hz(gain, fref_hz):
    """Bandwidth of e[k+1] = (1 - G) e[k], by the exact discrete response.

    bandwidth = fref / 2pi * arccos(1 - G^2 / (2 (1 - G))), which is close to G fref / 2pi for
    small G. G must lie between 0 and 1. Above G = 2(sqrt(2) - 1), about 0.83, the response
    stays within 3 dB up to half the reference frequency, which is then the bandwidth.
    """
    gain = float(gain)
    fref_hz = float(fref_hz)
    if not (0 < gain < 1):
        raise ValueError(f"loop gain must lie between 0 and 1, not {gain}")
    if not (math.isfinite(fref_hz) and fref_hz > 0):
        raise ValueError(f"reference frequency must be positive, not {fref_hz}")
    argument = 1 - gain**2 / (2 * (1 - gain))
    if argument < -1:
        return fref_hz / 2
    return fref_hz / (2 * math.pi) * math.acos(argument)


def loop_gain(n, kvco_hz_per_v, icp_a, c1_f, fout_hz):
    """G = N Kvco Icp / (C1 fout^2), the share of a timing error that one cycle removes."""
    values = (n, kvco_hz_per_v, icp_a, c1_f, fout_hz)
    if not all(math.isfinite(float(v)) and float(v) > 0 for v in values):
        raise ValueError(f"loop gain needs positive finite inputs, not {values}")
    return n * kvco_hz_per_v * icp_a / (c1_f * fout_hz**2)


def kvco_ghz_per_v(vctrl_v, frequency_ghz, target_ghz):
    """Slope of a band's table at the segment that holds the target frequency.

    The table's frequencies must rise with VCTRL; a target outside the table is an error.
    """
    vctrl_v = np.asarray(vctrl_v, dtype=float)
    frequency_ghz = np.asarray(frequency_ghz, dtype=float)
    if vctrl_v.shape != frequency_ghz.shape or vctrl_v.ndim != 1 or len(vctrl_v) < 2:
        raise ValueError("a band table needs matching VCTRL and frequency rows of two or more")
    if not (np.all(np.isfinite(vctrl_v)) and np.all(np.isfinite(frequency_ghz))):
        raise ValueError("band table holds a value that is not finite")
    if np.any(np.diff(vctrl_v) <= 0) or np.any(np.diff(frequency_ghz) <= 0):
        raise ValueError("band table does not rise with VCTRL")
    if not frequency_ghz[0] <= target_ghz <= frequency_ghz[-1]:
        raise ValueError(f"{target_ghz} GHz lies outside the band's "
                         f"{frequency_ghz[0]:.3f} to {frequency_ghz[-1]:.3f} GHz")
    k = min(int(np.searchsorted(frequency_ghz, target_ghz, side="right")) - 1, len(vctrl_v) - 2)
    k = max(k, 0)
    return (frequency_ghz[k + 1] - frequency_ghz[k]) / (vctrl_v[k + 1] - vctrl_v[k])


def detector_gain(params, f_ghz):
    """The detector's gain near lock at an output frequency.

    DET_GAIN holds one gain for each frequency of DET_FREQ_GHZ, and the gain is interpolated
    on a straight line between them and held beyond the ends; a single DET_GAIN holds at
    every frequency, and a set without one has a gain of 1.
    """
    gains = np.atleast_1d(np.asarray(params.get("DET_GAIN", 1.0), dtype=float))
    if len(gains) == 1:
        return float(gains[0])
    frequencies = np.asarray(params.get("DET_FREQ_GHZ", ()), dtype=float)
    if frequencies.shape != gains.shape or np.any(np.diff(frequencies) <= 0):
        raise ValueError("DET_GAIN needs one gain for each rising frequency of DET_FREQ_GHZ")
    if not (np.all(np.isfinite(gains)) and np.all(gains > 0)):
        raise ValueError(f"detector gains must be positive, not {gains.tolist()}")
    return float(np.interp(f_ghz, frequencies, gains))


def plan_gains(params, trim, n_values, fref_mhz, fout_ghz, step_mhz=1.0):
    """Loop gain at every band that reaches each point of the frequency plan.

    ``params`` holds LINE_VCTRL_V, LINE_FREQ_GHZ (a row per band), PUMP_UA_PER_GHZ (by trim),
    C1_PF and optionally DET_GAIN with DET_FREQ_GHZ, the detector's gain near lock at the
    loop's frequency (see detector_gain), which multiplies the pump current. The reference runs over ``fref_mhz`` in ``step_mhz`` steps with both ends kept,
    wherever N times it lies within ``fout_ghz``. Returns (G, reference in MHz) pairs.
    """
    vctrl = np.asarray(params["LINE_VCTRL_V"], dtype=float)
    table = np.asarray(params["LINE_FREQ_GHZ"], dtype=float).reshape(-1, len(vctrl))
    icp_per_ghz = float(params["PUMP_UA_PER_GHZ"][trim]) * 1e-6
    c1_f = float(params["C1_PF"]) * 1e-12
    gains = []
    for n in n_values:
        low = max(fref_mhz[0], fout_ghz[0] * 1e3 / n)
        high = min(fref_mhz[1], fout_ghz[1] * 1e3 / n)
        if low > high:
            continue
        references = np.append(np.arange(low, high, step_mhz), high)
        for fref in references:
            target = n * fref / 1e3
            for row in table:
                if not row[0] <= target <= row[-1]:
                    continue
                kvco = kvco_ghz_per_v(vctrl, row, target) * 1e9
                icp = icp_per_ghz * detector_gain(params, target) * target
                gain = loop_gain(n, kvco, icp, c1_f, target * 1e9)
                gains.append((gain, float(fref)))
    if not gains:
        raise ValueError("no band reaches any point of the frequency plan")
    return gains
