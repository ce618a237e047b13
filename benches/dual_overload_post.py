"""Overload and enable crosstalk and coil gate margin from the dual_overload deck's records."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.measure import MeasureError
from trim.wrdata import read_series

BURST_START = 2e-6
DISABLE_START = 5e-6
GATE_ALLOWANCE = 0.3
EVENT = "overload_event.txt"
REFERENCE = "overload_reference.txt"
ENABLE = "enable_event.txt"


def _series(name, *arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 or array.size < 2 or array.shape != arrays[0].shape for array in arrays):
        raise MeasureError(f"{name}: every series needs the same number of points, at least two")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError(f"{name}: a value is not finite")
    return arrays


def overload_deviation(event, reference, start):
    """Largest |event - reference| from start to the end of both runs, on the union of their time grids."""
    event_time, event_value = _series("event record", *event)
    reference_time, reference_value = _series("reference record", *reference)
    if np.any(np.diff(event_time) <= 0) or np.any(np.diff(reference_time) <= 0):
        raise MeasureError("time must rise in both records")
    end = event_time[-1]
    if not np.isclose(reference_time[-1], end, rtol=1e-6, atol=0):
        raise MeasureError(f"the runs end at {end:g} s and {reference_time[-1]:g} s")
    if start < max(event_time[0], reference_time[0]) or end <= start:
        raise MeasureError(f"the records do not both cover {start:g} s onwards")

    # compare both runs on every point of either grid in the window
    grid = np.union1d(event_time, reference_time)
    grid = grid[(grid >= start) & (grid <= end)]
    difference = np.interp(grid, event_time, event_value) - np.interp(grid, reference_time, reference_value)
    return float(np.max(np.abs(difference)))


def gate_margin(gate_p, gate_n, supply_high, supply_low, allowance=GATE_ALLOWANCE):
    """Smallest margin of both gates inside supply_low - allowance and supply_high + allowance, in volts."""
    gate_p, gate_n, supply_high, supply_low = _series("gate record", gate_p, gate_n, supply_high, supply_low)
    gates = np.vstack([gate_p, gate_n])
    above = supply_high + allowance - np.max(gates, axis=0)
    below = np.min(gates, axis=0) - (supply_low - allowance)
    return float(min(np.min(above), np.min(below)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, out_y, gate_p, gate_n, supply_high, supply_low = read_series(folder / EVENT, 5)
    reference_time, reference_x, reference_y = read_series(folder / REFERENCE, 2)

    deviation = overload_deviation((time, out_y), (reference_time, reference_y), BURST_START)
    enable = overload_deviation(read_series(folder / ENABLE, 1), (reference_time, reference_x), DISABLE_START)
    margin = gate_margin(gate_p, gate_n, supply_high, supply_low)
    print(f"dual_overload: gates span {min(gate_p.min(), gate_n.min()):.3f} to {max(gate_p.max(), gate_n.max()):.3f} V", flush=True)
    print(f"overload_mv = {deviation * 1e3:.6f}")
    print(f"gate_margin_mv = {margin * 1e3:.2f}")
    print(f"enable_mv = {enable * 1e3:.6f}")


if __name__ == "__main__":
    main()
