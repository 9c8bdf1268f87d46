"""Reference spur of the output clock, from a waveform or from its rising edges."""

import math

import numpy as np

from brimdll.waveform import check_times, check_trace

MIN_CYCLES = 4

# the carrier must hold at least this share of the AC power, so that noise or a flat trace
# can't pass as a clock whose carrier merely happens to be the largest bin
MIN_CARRIER_SHARE = 0.1


def _ratio(fref, fout):
    fref = float(fref)
    fout = float(fout)
    if not (math.isfinite(fref) and math.isfinite(fout) and fref > 0 and fout > 0):
        raise ValueError(f"frequencies must be positive and finite (fref={fref}, fout={fout})")
    ratio = fout / fref
    n = round(ratio)
    if n < 2 or abs(ratio - n) > 1e-9 * ratio:
        raise ValueError(f"fout/fref = {ratio:.9g} is not a whole ratio of 2 or more")
    return fref, fout, n


def _cycles(available, cycles):
    if cycles is None:
        cycles = available
    elif int(cycles) != cycles:
        raise ValueError(f"cycles must be a whole number, not {cycles}")
    cycles = int(cycles)
    if cycles > available:
        raise ValueError(f"{cycles} reference periods asked for, only {available} present")
    if cycles < MIN_CYCLES:
        raise ValueError(
            f"{cycles} reference periods, at least {MIN_CYCLES} are needed"
        )
    return cycles


def _sideband_dbc(lines, carrier_bin, offset, total_power, carrier_power):
    """Larger sideband in dBc after checking the carrier, from line magnitudes."""
    if total_power <= 0:
        raise ValueError("no carrier: the signal has no AC content")
    if np.argmax(lines) != carrier_bin or lines[carrier_bin] <= 0:
        raise ValueError("no carrier: fout is not the largest line near fout")
    if carrier_power < MIN_CARRIER_SHARE * total_power:
        raise ValueError(
            f"no carrier: the line at fout holds only "
            f"{100 * carrier_power / total_power:.1f} % of the AC power"
        )
    sideband = max(lines[carrier_bin - offset], lines[carrier_bin + offset])
    if sideband == 0:
        return -math.inf
    return 20 * math.log10(sideband / lines[carrier_bin])


def _box_resample(t, v, start, stop, samples):
    """Mean of the piecewise-linear waveform over each of ``samples`` equal steps.

    Averaging over the step, rather than picking points, puts the resampler's nulls on the
    aliases of the lines near fout, so sharp clock edges don't fold onto the sidebands.
    """
    grid = start + (stop - start) * np.arange(samples + 1) / samples

    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")) + 1, len(t))
    t = t[first:last]
    v = v[first:last] - np.median(v[first:last])
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))

    # integral up to each grid point, exact for the linear segment it falls in
    k = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, len(t) - 2)
    offset = grid - t[k]
    slope = (v[k + 1] - v[k]) / (t[k + 1] - t[k])
    cumulative = area[k] + offset * (v[k] + slope * offset / 2)

    return np.diff(cumulative) / np.diff(grid)


def spur_dbc(t, v, fref, fout, cycles=None, oversample=64):
    """Reference spur of a clock waveform in dBc, the larger sideband at fout +- fref.

    The last ``cycles`` whole reference periods of the record (all of them by default) are
    resampled uniformly at ``oversample`` points per output period. The window is coherent with
    both fref and fout, so a rectangular window gives exact lines. Raises ValueError if fewer
    than 4 reference periods are present, fout is not a whole multiple of fref, or the line at
    fout is not the largest within fout/2 of it.

    The loop's usual spur source is a static timing error ``e`` at injection. The ring then
    runs slightly off so that its own edge lands ``e`` away from the reference edge, and
    injection puts that edge back once a reference period. One period in every N differs by
    ``e`` and the other N - 1 share the difference, so the edge timing error is a sawtooth of
    ``e`` peak to peak. Its fundamental is a phase modulation of ``2 e / Tout`` at fref, which
    gives sidebands of ``e / Tout`` against the carrier, or ``20*log10(e/Tout)`` dBc for small
    ``e`` (4 ps at 4.0 GHz gives -35.9 dBc). A lone edge moved by ``e`` with the edges around
    it in place is a different pattern and gives only ``2*pi*e/Tref``, 8 dB lower at N = 16.
    """
    t, v = check_trace(t, v)
    fref, fout, n = _ratio(fref, fout)
    if int(oversample) != oversample or oversample < 4:
        raise ValueError(f"oversample must be a whole number of 4 or more, not {oversample}")

    span = t[-1] - t[0]
    available = math.floor(span * fref * (1 + 1e-9))
    cycles = _cycles(available, cycles)

    samples = cycles * n * int(oversample)
    stop = t[-1]
    start = stop - cycles / fref
    resampled = _box_resample(t, v, start, stop, samples)

    spectrum = np.abs(np.fft.rfft(resampled)) / samples
    carrier_bin = n * cycles
    near = spectrum[carrier_bin // 2 : carrier_bin + carrier_bin // 2 + 1]
    total_power = float(np.var(resampled))
    carrier_power = 2 * float(spectrum[carrier_bin]) ** 2
    return _sideband_dbc(
        near, carrier_bin - carrier_bin // 2, cycles, total_power, carrier_power
    )


def spur_from_edges(edge_times, fref, fout, cycles=None):
    """Reference spur in dBc from rising-edge times of the output clock.

    The error of each edge against an ideal grid at 1/fout is taken as phase modulation of
    the carrier, sampled once an output period, over the last ``cycles`` whole reference
    periods of edges. Falling edges are assumed to follow the rising ones. The result is the
    larger of the two sidebands at +-fref, as in ``spur_dbc``, and the same checks apply.
    """
    edges = check_times(edge_times)
    fref, fout, n = _ratio(fref, fout)
    cycles = _cycles(len(edges) // n, cycles)

    count = n * cycles
    edges = edges[-count:]

    # a missing or extra edge slips the phase by a whole cycle, which sampling once an
    # output period can't see, so we check the spacing first
    periods = np.diff(edges) * fout
    if np.any((periods < 0.5) | (periods > 1.5)):
        raise ValueError("no carrier: edges are not spaced about 1/fout apart")

    cycles_late = (edges - edges[0]) * fout - np.arange(count)
    carrier = np.exp(-2j * np.pi * cycles_late)

    lines = np.abs(np.fft.fftshift(np.fft.fft(carrier))) / count
    carrier_bin = count // 2
    carrier_power = float(lines[carrier_bin]) ** 2
    return _sideband_dbc(lines, carrier_bin, cycles, 1.0, carrier_power)
