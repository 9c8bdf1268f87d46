"""Reading ngspice transient data and finding threshold crossings."""

from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")


def load_wrdata(path, names):
    """Read an ngspice ``wrdata`` file into ``{name: (t, v)}``.

    Every row holds one (time, value) pair for each entry of ``names``, in order, without a
    header. The file must be present and non-empty, fully numeric and finite, with the same
    column count on every row, one time shared by all pairs of a row, and strictly increasing
    time. Anything else raises ValueError.
    """
    names = list(names)
    if not names:
        raise ValueError("load_wrdata needs at least one vector name")
    if len(set(names)) != len(names):
        raise ValueError(f"vector names repeat: {names}")

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ValueError(f"{path}: cannot read wrdata file ({err.strerror})") from err
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise ValueError(f"{path}: wrdata file is empty")

    columns = 2 * len(names)
    try:
        data = np.loadtxt(lines, dtype=float, comments=None, ndmin=2)
    except ValueError as err:
        raise ValueError(f"{path}: garbled wrdata file, {_first_fault(lines)}") from err

    if data.shape[1] != columns:
        raise ValueError(
            f"{path}: {data.shape[1]} columns, but {len(names)} vectors need {columns}"
        )
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 1
        raise ValueError(f"{path}: NaN or infinite value in data row {row}")

    t = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], t):
            raise ValueError(f"{path}: time column of {names[k]} differs from {names[0]}")
    if len(t) < 2:
        raise ValueError(f"{path}: only one time point")
    steps = np.diff(t)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise ValueError(
            f"{path}: time does not increase at data row {row} (ngspice prints 8 digits "
            "unless numdgt is set, which can merge close time points)"
        )

    return {
        name: (t.copy(), data[:, 2 * k + 1].copy()) for k, name in enumerate(names)
    }


def _first_fault(lines):
    """Describe the first line that stops numpy from reading the table."""
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        for field in fields:
            try:
                float(field)
            except ValueError:
                return f"line {number}: {field!r} is not a number"
        if width is None:
            width = len(fields)
        elif len(fields) != width:
            return f"line {number} has {len(fields)} columns where the first has {width}"
    return "no single line at fault"


def check_trace(t, v):
    """Return ``t`` and ``v`` as float arrays after checking that they form a waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional arrays")
    if len(t) != len(v):
        raise ValueError(f"time has {len(t)} points but value has {len(v)}")
    if len(t) < 2:
        raise ValueError(f"waveform has {len(t)} points, at least 2 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase strictly")
    return t, v


def check_times(times, label="edge times"):
    """Return ``times`` as a float array after checking that it is finite and increasing."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{label} must be a one-dimensional array")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{label} contain NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{label} do not increase strictly")
    return times


def crossings(t, v, level, edge="rise"):
    """Times at which ``v`` crosses ``level``, linearly interpolated between samples.

    A sample counts as high when it is at or above ``level``, so rising and falling crossings
    alternate and a waveform that only touches the level from below gives a rise and a fall at
    the same time. ``edge`` is "rise", "fall" or "both".
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = check_trace(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("crossing level must be finite")

    high = v >= level
    change = np.flatnonzero(high[1:] != high[:-1])
    if edge == "rise":
        change = change[high[change + 1]]
    elif edge == "fall":
        change = change[~high[change + 1]]

    t0, t1 = t[change], t[change + 1]
    v0, v1 = v[change], v[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
