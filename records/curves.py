"""Record figures and curve decimation"""

import math

import numpy as np

from trim.measure import MeasureError, level_db

SENSES = ("max", "min", "abs")


def relative_db(frequency, response, reference=1e3):
    """Magnitude in dB relative to its level at the reference frequency."""
    frequency = np.asarray(frequency, dtype=float)
    base = level_db(frequency, response, reference)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    return 20 * np.log10(magnitude) - base


def step_grid(start, stop, edge_start, edge_stop, edge_step, step):
    """Time points at step outside the edge and at edge_step across it."""
    if not start <= edge_start < edge_stop <= stop:
        raise MeasureError("the edge must lie inside the record")
    if not 0 < edge_step <= step:
        raise MeasureError("the edge's spacing must be positive and no coarser than the rest")
    before = np.arange(start, edge_start, step)
    edge = np.arange(edge_start, edge_stop, edge_step)
    after = np.arange(edge_stop, stop, step)
    return np.concatenate((before, edge, after, [stop]))


def resample(time, value, grid):
    """A record read at the grid's points, which must lie within it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a record needs two or more points with one value each")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(grid) <= 0):
        raise MeasureError("time must rise strictly")
    tolerance = 1e-9 * max(abs(time[0]), abs(time[-1]), 1e-30)
    if grid[0] < time[0] - tolerance or grid[-1] > time[-1] + tolerance:
        raise MeasureError(f"the grid {grid[0]:g} to {grid[-1]:g} runs past the record {time[0]:g} to {time[-1]:g}")
    return np.interp(grid, time, value)


def drift_pct(values, low=-40.0, high=125.0):
    """Change from the value at temperature low to the value at high, in percent of the first."""
    found = {float(temperature): value for temperature, value in values.items()}
    for temperature in (low, high):
        if temperature not in found:
            raise MeasureError(f"no value at {temperature:g} C")
        value = found[temperature]
        if value is None or not math.isfinite(value) or value == 0:
            raise MeasureError(f"the value at {temperature:g} C is {value!r}")
    return 100 * (found[high] / found[low] - 1)


def agreement_pct(value, reference):
    """Difference from the reference, in percent of it."""
    if value is None or reference is None or not (math.isfinite(value) and math.isfinite(reference)):
        raise MeasureError(f"{value!r} and {reference!r} are not both numbers")
    if reference == 0:
        raise MeasureError("a reference of zero")
    return 100 * (value / reference - 1)


def worst_corner(values, sense):
    """The (corner, value) with the highest, the lowest or the largest magnitude of value."""
    if sense not in SENSES:
        raise MeasureError(f"sense {sense!r} must be one of {', '.join(SENSES)}")
    if not values:
        raise MeasureError("no figures given")
    for corner, value in values.items():
        if value is None or math.isnan(value):
            raise MeasureError(f"the figure at {corner} is not a number")
    key = {"max": lambda item: item[1], "min": lambda item: -item[1], "abs": lambda item: abs(item[1])}[sense]
    return max(values.items(), key=key)
