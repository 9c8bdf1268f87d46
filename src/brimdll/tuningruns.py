"""Frequency against VCTRL for every band, read back from the tuning bench's run logs."""

import re
from pathlib import Path

from brimdll import runner

RUN_NAME = re.compile(r"band(\d{2})_v(\d{4})\.log")


class TuningError(Exception):
    pass


def read_points(folder, bands=16, ends=(0.20, 0.50)):
    """{band: [(vctrl, GHz), ...]} sorted by VCTRL, from every run log of one tuning run folder.

    Each band must have a finished run at both ends of the fine range; a log that did not reach
    its end, reported an error or has no positive period fails.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise TuningError(f"{folder}: no such run folder")
    points = {}
    for log in sorted(folder.glob("band*_v*.log")):
        match = RUN_NAME.fullmatch(log.name)
        if not match:
            raise TuningError(f"{log}: not a tuning run name")
        band = int(match.group(1))
        vctrl = int(match.group(2)) / 1e4
        try:
            period = runner.check(log.read_text(errors="replace"), log.stem, ("period",))["period"]
        except runner.RunError as problem:
            raise TuningError(str(problem)) from None
        if not period > 0:
            raise TuningError(f"{log}: period {period} is not positive")
        points.setdefault(band, {})[vctrl] = 1e-9 / period

    for band in range(bands):
        for end in ends:
            if end not in points.get(band, {}):
                raise TuningError(f"{folder}: no run of band {band} at {end:.2f} V")
    extra = sorted(set(points) - set(range(bands)))
    if extra:
        raise TuningError(f"{folder}: runs of band {extra[0]}, beyond the {bands} bands")
    return {band: sorted(runs.items()) for band, runs in sorted(points.items())}
