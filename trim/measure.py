"""Tone and response measurements"""

import math
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """A record that cannot give the asked figure."""


@dataclass(frozen=True)
class Tone:
    amplitude: float
    phase: float
    offset: float
    residual: float


HALF_POWER_DB = 20 * math.log10(math.sqrt(0.5))


# input checks

def _series(name, data, dtype=float):
    if data is None:
        raise MeasureError(f"{name} is missing")
    array = np.asarray(data, dtype=dtype)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _record(time, value):
    time = _series("time", time)
    value = _series("value", value)
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} samples and value {value.size}")
    if time.size < 8:
        raise MeasureError(f"a record of {time.size} samples is too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def _grid(frequency, response, dtype=float):
    frequency = _series("frequency", frequency)
    response = _series("response", response, dtype)
    if frequency.size != response.size:
        raise MeasureError(f"frequency has {frequency.size} points and response {response.size}")
    if frequency.size < 2:
        raise MeasureError("a response needs at least two points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rise strictly")
    return frequency, response


def _tone_frequency(frequency):
    if frequency is None or not math.isfinite(frequency) or frequency <= 0:
        raise MeasureError(f"tone frequency {frequency!r} is not a positive number")
    return float(frequency)


def _weights(time):
    # Weight each sample by its share of the record, so that an uneven
    # simulator time step does not favour its dense stretches.
    step = np.diff(time)
    weights = np.empty_like(time)
    weights[0] = step[0] / 2
    weights[-1] = step[-1] / 2
    weights[1:-1] = (step[:-1] + step[1:]) / 2
    return weights


def _periods(time, frequency):
    span = time[-1] - time[0] + np.median(np.diff(time))
    return span * frequency


def _fit(time, value, frequency, harmonics):
    # build sine, cosine and offset columns
    columns = [np.ones_like(time)]
    for harmonic in harmonics:
        angle = 2 * np.pi * harmonic * frequency * time
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)

    # solve the weighted least squares
    root = np.sqrt(_weights(time))
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the record is too coarse to resolve the tones")
    error = value - basis @ solution
    rms = math.sqrt(float(np.sum(_weights(time) * error**2) / np.sum(_weights(time))))
    return solution, rms


def _in_phase(sine, cosine):
    return math.hypot(sine, cosine), math.atan2(cosine, sine)


# tone fit

def fit_tone(time, value, frequency):
    """Fit offset + amplitude * sin(2 pi f t + phase); residual is the rms error over the amplitude."""
    time, value = _record(time, value)
    frequency = _tone_frequency(frequency)
    periods = _periods(time, frequency)
    if periods < 4 * (1 - 1e-9):
        raise MeasureError(f"the record holds {periods:.2f} periods, fewer than four")

    if 1 / float(np.median(np.diff(time))) < 2.5 * frequency:
        raise MeasureError(f"the sample rate is too low for a tone at {frequency:g} Hz")

    solution, rms = _fit(time, value, frequency, [1])
    amplitude, phase = _in_phase(solution[1], solution[2])
    if amplitude == 0 or amplitude <= rms:
        raise MeasureError(f"no tone at {frequency:g} Hz above the noise")
    return Tone(amplitude, phase, float(solution[0]), rms / amplitude)


# frequency response

def _db_at(frequency, level_db, point):
    return float(np.interp(math.log10(point), np.log10(frequency), level_db))


def _magnitude_db(magnitude):
    magnitude = np.abs(magnitude)
    if np.any(magnitude <= 0):
        raise MeasureError("a magnitude of zero has no level in dB")
    return 20 * np.log10(magnitude)


def _covers(frequency, point):
    tolerance = 1e-9 * point
    return frequency[0] - tolerance <= point <= frequency[-1] + tolerance


def level_db(frequency, magnitude, point):
    """Level in dB at one frequency, interpolated in log frequency."""
    frequency, magnitude = _grid(frequency, magnitude, complex)
    if not _covers(frequency, point):
        raise MeasureError(f"grid {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {point:g} Hz")
    return _db_at(frequency, _magnitude_db(magnitude), point)


def ripple_db(frequency, magnitude, reference=1e3, low=100, high=500e3):
    """Largest deviation in dB from the reference gain over low to high."""
    frequency, magnitude = _grid(frequency, magnitude, complex)
    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    for point in (reference, low, high):
        if not _covers(frequency, point):
            raise MeasureError(
                f"grid {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {point:g} Hz")
    level = _magnitude_db(magnitude)

    # sample the band and its two edges
    inside = (frequency > low) & (frequency < high)
    band = np.concatenate((
        [_db_at(frequency, level, low)],
        level[inside],
        [_db_at(frequency, level, high)],
    ))
    return float(np.max(np.abs(band - _db_at(frequency, level, reference))))


def bandwidth_hz(frequency, magnitude, reference=1e3):
    """First frequency above the reference where the gain is 3 dB below the reference gain."""
    frequency, magnitude = _grid(frequency, magnitude, complex)
    if not _covers(frequency, reference):
        raise MeasureError(f"grid does not cover the reference {reference:g} Hz")
    level = _magnitude_db(magnitude) - _db_at(frequency, _magnitude_db(magnitude), reference)

    # find the first point below the -3 dB line
    above = frequency > reference
    below = np.flatnonzero(above & (level < HALF_POWER_DB))
    if below.size == 0:
        raise MeasureError("the gain never falls 3 dB below its reference within the data")
    index = int(below[0])
    if frequency[index - 1] < reference:
        left_frequency, left_level = reference, 0.0
    else:
        left_frequency, left_level = frequency[index - 1], level[index - 1]

    # interpolate the crossing in log frequency
    fraction = (HALF_POWER_DB - left_level) / (level[index] - left_level)
    span = math.log10(frequency[index] / left_frequency)
    return float(left_frequency * 10 ** (fraction * span))


# step response

def settling_time(time, value, start, tolerance=0.1):
    """Time from start until the value stays within tolerance * step of its final value."""
    time, value = _record(time, value)
    if start is None or not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start!r} lies outside the record")
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance {tolerance!r} must lie between 0 and 1")

    # take the final value from the last 5% of the record
    tail_start = time[-1] - 0.05 * (time[-1] - time[0])
    tail = time >= tail_start
    final = float(np.mean(value[tail]))
    initial = float(np.interp(start, time, value))
    step = final - initial
    if step == 0 or abs(step) <= 1e-12 * float(np.max(np.abs(value))):
        raise MeasureError("the record holds no step")
    band = tolerance * abs(step)

    # find the last exit from the band, counting the start as a point outside
    after = time > start
    time = np.concatenate(([start], time[after]))
    value = np.concatenate(([initial], value[after]))
    index = int(np.flatnonzero(np.abs(value - final) > band)[-1])
    if index + 1 >= time.size or time[index + 1] >= tail_start:
        raise MeasureError("the value never settles within the record")
    left = abs(value[index] - final) - band
    right = abs(value[index + 1] - final) - band
    crossing = time[index] + (time[index + 1] - time[index]) * left / (left - right)
    return float(crossing - start)


# distortion

def thd_db(time, value, frequency, harmonics=range(2, 10)):
    """Harmonic rms sum over the fundamental in dB, from a fit on whole periods."""
    time, value = _record(time, value)
    frequency = _tone_frequency(frequency)
    harmonics = [int(order) for order in harmonics]
    if not harmonics or min(harmonics) < 2:
        raise MeasureError("harmonic orders must be 2 or higher")
    periods = _periods(time, frequency)
    if periods < 2 * (1 - 1e-9):
        raise MeasureError(f"the record holds {periods:.2f} periods, fewer than two")

    # keep whole periods at the end of the record
    step = float(np.median(np.diff(time)))
    whole = math.floor(periods + 1e-6)
    keep = time >= time[-1] + step - whole / frequency - step / 2
    time, value = time[keep], value[keep]
    if 1 / step < 2.5 * max(harmonics) * frequency:
        raise MeasureError("the sample rate is too low for the highest harmonic")

    # fit the fundamental and every harmonic together
    solution, rms = _fit(time, value, frequency, [1] + harmonics)
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    fundamental = float(amplitudes[0])
    if fundamental == 0 or fundamental <= rms:
        raise MeasureError(f"no fundamental at {frequency:g} Hz above the noise")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if distortion == 0:
        return -math.inf
    return 20 * math.log10(distortion / fundamental)


# loop stability

def phase_margin_deg(frequency, loop_gain):
    """180 degrees plus the unwrapped phase of the loop gain where its magnitude crosses one."""
    frequency, loop_gain = _grid(frequency, loop_gain, complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise MeasureError("the loop gain starts below one")
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain holds a zero")

    # find the first fall through one
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("the loop gain never crosses one within the data")
    index = int(below[0])

    # interpolate the crossing in log frequency
    level = np.log(magnitude[index - 1:index + 1])
    fraction = level[0] / (level[0] - level[1])
    phase = np.degrees(np.unwrap(np.angle(loop_gain[:index + 1])))
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180 + crossing_phase)


# worst case

def worst(values, sense):
    """The highest ('max') or lowest ('min') of several figures."""
    if sense not in ("max", "min"):
        raise MeasureError(f"sense {sense!r} must be 'max' or 'min'")
    if values is None:
        raise MeasureError("no figures given")
    figures = [float(value) for value in values]
    if not figures:
        raise MeasureError("no figures given")
    if any(math.isnan(figure) for figure in figures):
        raise MeasureError("a figure is NaN")
    return max(figures) if sense == "max" else min(figures)
