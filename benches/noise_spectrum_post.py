"""Integrated noise and bandwidth from the noise_spectrum deck's records."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.op_guard import check_log
from trim.measure import MeasureError, bandwidth_hz
from trim.wrdata import read_columns, read_complex

LOW_HZ = 100.0
HIGH_HZ = 1e6


def _density(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise MeasureError("frequency and density must be one-dimensional and of one length")
    if frequency.size < 2:
        raise MeasureError("a density needs at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("the density holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rise strictly")
    if np.any(density <= 0):
        raise MeasureError("a noise density must be positive")
    return frequency, density


def _power_at(frequency, power, point):
    return float(np.exp(np.interp(math.log(point), np.log(frequency), np.log(power))))


def _segment(low, high, power_low, power_high):
    # Integrate a power law between the two points, as ngspice's own total does.
    span = math.log(high / low)
    exponent = math.log(power_high / power_low) / span
    if abs(exponent + 1) < 1e-9:
        return power_low * low * span
    return power_low * low / (exponent + 1) * ((high / low) ** (exponent + 1) - 1)


def integrated_rms(frequency, density, low, high):
    """rms over low to high of a density in V/sqrt(Hz), following a power law between points."""
    frequency, density = _density(frequency, density)
    if not 0 < low < high:
        raise MeasureError(f"band {low!r} to {high!r} Hz is empty")
    tolerance = 1e-9 * high
    if low < frequency[0] - tolerance or high > frequency[-1] + tolerance:
        raise MeasureError(f"grid {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    power = density**2

    # cut the grid at the band's edges
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    levels = np.concatenate(([_power_at(frequency, power, low)], power[inside], [_power_at(frequency, power, high)]))

    total = sum(_segment(points[i], points[i + 1], levels[i], levels[i + 1]) for i in range(points.size - 1))
    return math.sqrt(total)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    check_log(folder / "run.log")

    # measure the band of the same channel
    frequency, response = read_complex(folder / "response.txt")
    bandwidth = bandwidth_hz(frequency, abs(response))

    # integrate over the row's band and over the channel's band
    frequency, density = read_columns(folder / "density.txt")
    print(f"vn_1m_uv = {integrated_rms(frequency, density, LOW_HZ, HIGH_HZ) * 1e6:.3f}")
    print(f"bw_mhz = {bandwidth / 1e6:.4f}")
    print(f"vn_bw_uv = {integrated_rms(frequency, density, LOW_HZ, bandwidth) * 1e6:.3f}")


if __name__ == "__main__":
    main()
