"""Ortblend trim"""

from .device import Capture, Device, SyntheticDevice
from .measure import (
    MeasureError,
    Tone,
    bandwidth_hz,
    fit_tone,
    phase_margin_deg,
    ripple_db,
    settling_time,
    thd_db,
    worst,
)
from .procedure import CORNER_HZ, GAIN_HZ, REFERENCE_HZ, Result, TrimError, trim

__all__ = [
    "Capture",
    "Device",
    "SyntheticDevice",
    "MeasureError",
    "Tone",
    "bandwidth_hz",
    "fit_tone",
    "phase_margin_deg",
    "ripple_db",
    "settling_time",
    "thd_db",
    "worst",
    "CORNER_HZ",
    "GAIN_HZ",
    "REFERENCE_HZ",
    "Result",
    "TrimError",
    "trim",
]
