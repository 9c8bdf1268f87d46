"""Duty cycle of a clock waveform."""

import numpy as np

from brimdll.waveform import crossings


def whole_periods(t, v, level):
    """Rising crossings of ``level`` and the one fall inside each period between them."""
    rises = crossings(t, v, level, "rise")
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising crossings of {level}, a whole period needs 2")
    falls = crossings(t, v, level, "fall")

    # crossings alternate, so each period holds exactly one fall
    falls = falls[(falls >= rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1:
        raise ValueError("rising and falling crossings do not alternate")
    return rises, falls


def duty_pct(t, v, level):
    """Duty cycle in percent, the high share of the whole periods between the first and last rise.

    A period runs from one rising crossing of ``level`` to the next, and at least one whole
    period must be present.
    """
    rises, falls = whole_periods(t, v, level)
    high = np.sum(falls - rises[:-1])
    return 100.0 * float(high / (rises[-1] - rises[0]))


def frequency(t, v, level):
    """Mean frequency in Hz over the whole periods between the first and last rising crossing."""
    rises = crossings(t, v, level, "rise")
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising crossings of {level}, a whole period needs 2")
    return (len(rises) - 1) / float(rises[-1] - rises[0])


def period_duties(t, v, level):
    """Duty cycle in percent of each whole period, in time order."""
    rises, falls = whole_periods(t, v, level)
    return 100.0 * (falls - rises[:-1]) / np.diff(rises)


def duty_drift(t, v, level):
    """Duty over the later half of the whole periods less that over the earlier half, in percent.

    A clock that is still settling drifts; one that has settled gives nearly zero. At least two
    whole periods must be present.
    """
    rises, falls = whole_periods(t, v, level)
    count = len(falls)
    if count < 2:
        raise ValueError(f"{count} whole period, the drift needs 2")
    half = count // 2

    def share(first, last):
        high = np.sum(falls[first:last] - rises[first:last])
        return 100.0 * float(high / (rises[last] - rises[first]))

    return share(count - half, count) - share(0, half)


def duty_extremes(values):
    """Lowest and highest of a list of duty cycles in percent, as ``(min, max)``."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise ValueError("no duty values given")
    if not np.all(np.isfinite(values)):
        raise ValueError("duty values contain NaN or infinite entries")
    if np.any((values < 0) | (values > 100)):
        raise ValueError("duty values must lie within 0 to 100 %")
    return float(values.min()), float(values.max())


def duty_statistics(values):
    """Lowest, highest, mean and sample sigma of a list of duty cycles in percent.

    Sigma needs at least two values.
    """
    values = list(values)
    low, high = duty_extremes(values)
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("a sigma needs at least two duty values")
    return low, high, float(values.mean()), float(values.std(ddof=1))


def farthest_from_half(values):
    """Index of the duty cycle farthest from 50 %; the first such one on a tie."""
    values = list(values)
    duty_extremes(values)
    values = np.asarray(values, dtype=float)
    return int(np.argmax(np.abs(values - 50.0)))
