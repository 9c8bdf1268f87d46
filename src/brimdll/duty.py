"""Duty cycle of a clock waveform."""

import math

import numpy as np

from brimdll.waveform import crossings


def duty_pct(t, v, level):
    """Duty cycle in percent, the high share of the whole periods between the first and last rise.

    A period runs from one rising crossing of ``level`` to the next, and at least one whole
    period must be present.
    """
    rises = crossings(t, v, level, "rise")
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising crossings of {level}, a whole period needs 2")
    falls = crossings(t, v, level, "fall")

    # crossings alternate, so each period holds exactly one fall
    falls = falls[(falls >= rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1:
        raise ValueError("rising and falling crossings do not alternate")

    high = np.sum(falls - rises[:-1])
    return 100.0 * float(high / (rises[-1] - rises[0]))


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
