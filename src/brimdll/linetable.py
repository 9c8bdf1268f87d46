"""Band and control voltage for a target frequency from a line table (GHz by band and VCTRL)."""

import numpy as np


def _checked(table, vctrl_points):
    table = np.asarray(table, dtype=float)
    points = np.asarray(vctrl_points, dtype=float)
    if table.ndim != 2 or len(points) < 2 or table.shape[1] != len(points) or not len(table):
        raise ValueError(f"a line table of shape {table.shape} does not fit {len(points)} VCTRL points")
    if not np.all(np.isfinite(table)) or not np.all(np.isfinite(points)):
        raise ValueError("the line table holds a value that is not a number")
    if np.any(np.diff(points) <= 0) or np.any(np.diff(table, axis=1) <= 0):
        raise ValueError("a band's frequency does not rise with VCTRL")
    return table, points


def middle_frequencies(table, vctrl_points, middle):
    """Each band's frequency at the middle VCTRL, on straight lines between the table's points."""
    table, points = _checked(table, vctrl_points)
    return np.array([np.interp(middle, points, row) for row in table])


def nearest_band(table, vctrl_points, target, middle):
    """Band whose frequency at the middle VCTRL is nearest the target; the lower one on a tie."""
    return int(np.argmin(np.abs(middle_frequencies(table, vctrl_points, middle) - target)))


def guess_vctrl(table, vctrl_points, band, target):
    """VCTRL at which one band of the table gives the target."""
    table, points = _checked(table, vctrl_points)
    return float(np.interp(target, table[band], points))


def measured_middle(points, middle):
    """Frequency at the middle VCTRL on straight lines between measured (VCTRL, GHz) points."""
    points = sorted((float(v), float(f)) for v, f in points)
    voltages = np.array([v for v, _ in points])
    frequencies = np.array([f for _, f in points])
    if len(points) < 2 or not np.all(np.isfinite(frequencies)) or np.any(np.diff(voltages) <= 0):
        raise ValueError("the middle frequency needs two or more points at different VCTRL")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("the measured frequency does not rise with VCTRL")
    if not voltages[0] <= middle <= voltages[-1]:
        raise ValueError(f"the middle VCTRL {middle} V is outside the measured points")
    return float(np.interp(middle, voltages, frequencies))


def rivals(table, vctrl_points, band, middle_ghz, target, middle, guard):
    """Neighbours of ``band`` that may lie nearer the target at the middle VCTRL than ``band``.

    ``middle_ghz`` is the band's measured frequency at the middle VCTRL. Each neighbour's table
    frequency is scaled by the ratio of that measurement to the table, and a neighbour counts as
    a rival unless it lies farther from the target by more than ``guard`` (GHz).
    """
    middles = middle_frequencies(table, vctrl_points, middle)
    scale = middle_ghz / middles[band]
    own = abs(middle_ghz - target)
    return [other for other in (band - 1, band + 1)
            if 0 <= other < len(middles) and abs(scale * middles[other] - target) < own + guard]


def scaled_guess(table, vctrl_points, band, target, measured):
    """VCTRL for the target in one band, with the band's row scaled to measured (VCTRL, GHz)
    points by the mean ratio of each point to the row."""
    table, points = _checked(table, vctrl_points)
    ratios = [float(f) / np.interp(float(v), points, table[band]) for v, f in measured]
    if not ratios or not np.all(np.isfinite(ratios)) or min(ratios) <= 0:
        raise ValueError("the row needs one or more measured points with a frequency above zero")
    return guess_vctrl(table, points, band, target / float(np.mean(ratios)))
