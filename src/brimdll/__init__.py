"""Measurements on brimdll simulation waveforms, shared by the testbenches."""

from brimdll.duty import duty_extremes, duty_pct
from brimdll.lockmeas import (
    detector_errors,
    period_stretch,
    residual,
    settle_time,
    window_errors,
)
from brimdll.spur import spur_dbc, spur_from_edges
from brimdll.waveform import crossings, load_wrdata

__all__ = [
    "crossings",
    "detector_errors",
    "duty_extremes",
    "duty_pct",
    "load_wrdata",
    "period_stretch",
    "residual",
    "settle_time",
    "spur_dbc",
    "spur_from_edges",
    "window_errors",
]
