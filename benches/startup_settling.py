"""Start-up settling with a tone running"""

import numpy as np

from trim.measure import MeasureError, fit_tone

FINAL_PERIODS = 4
SAMPLES_PER_PERIOD = 64


class NotSettled(MeasureError):
    """The record ends before the channel has settled, or with no tone at the output."""


def _uniform(time, value, frequency):
    """Resample onto a grid of whole periods, starting at the record's first point."""
    step = 1 / (frequency * SAMPLES_PER_PERIOD)
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def startup_time(time, output, commons, frequency, amplitude_tolerance=0.1, common_tolerance=0.05, common_band=0.15):
    """Time after which the output tone keeps its final amplitude and every common mode stays near its final level.

    output is the differential output, commons a list of common-mode levels (volts). Each common mode is judged
    against its own mean over the final periods, because the Hall stage settles below VCM by design, and a final
    level more than common_band from the set point is a stuck loop. Each period of the tone is judged on its own,
    so the answer is the end of the last period that misses.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    commons = [np.asarray(common, dtype=float) for common in commons]
    if time.ndim != 1 or time.size < 2 or any(series.shape != time.shape for series in [output, *commons]):
        raise MeasureError("start-up record: every series needs one value for each time point")
    if not all(np.all(np.isfinite(series)) for series in [time, output, *commons]):
        raise MeasureError("start-up record: a value is not finite")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("start-up record: time does not rise")
    period = 1 / frequency
    if time[-1] - time[0] < (FINAL_PERIODS + 1) * period:
        raise MeasureError("start-up record: too short for a final amplitude")

    # final amplitude from the last periods
    tail = time >= time[-1] - FINAL_PERIODS * period
    try:
        final = fit_tone(time[tail], output[tail], frequency).amplitude
    except MeasureError as error:
        raise NotSettled(f"start-up record: no final tone ({error})") from None

    # reject a common mode that ends far from its set point
    for common in commons:
        final_level = np.mean(common[tail])
        if abs(final_level) > common_band:
            raise NotSettled(f"start-up record: a common mode ends {final_level * 1000:.0f} mV from its set point, so it never settled")

    # judge one period at a time, each common mode against its final level
    grid, wave = _uniform(time, output, frequency)
    grid_commons = [np.interp(grid, time, common - np.mean(common[tail])) for common in commons]
    last_miss, missed = None, False
    for first in range(0, grid.size - SAMPLES_PER_PERIOD + 1, SAMPLES_PER_PERIOD):
        window = slice(first, first + SAMPLES_PER_PERIOD)
        piece = wave[window] - np.mean(wave[window])
        amplitude = np.sqrt(2 * np.mean(piece ** 2))
        drift = max((np.max(np.abs(common[window])) for common in grid_commons), default=0.0)
        missed = abs(amplitude / final - 1) > amplitude_tolerance or drift > common_tolerance
        if missed:
            last_miss = grid[first + SAMPLES_PER_PERIOD - 1]
    if missed:
        raise NotSettled("start-up record: the last period still misses, so it never settled")
    return 0.0 if last_miss is None else last_miss - time[0]


def final_amplitude(time, output, frequency):
    """Amplitude of the output tone over the record's last periods."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != output.shape or time.size < 2:
        raise MeasureError("amplitude record: one output value is needed for each time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))):
        raise MeasureError("amplitude record: a value is not finite")
    period = 1 / frequency
    if time[-1] - time[0] < (FINAL_PERIODS + 1) * period:
        raise MeasureError("amplitude record: too short for a final amplitude")
    tail = time >= time[-1] - FINAL_PERIODS * period
    return fit_tone(time[tail], output[tail], frequency).amplitude


def amplitude_ratio(amplitudes, reference):
    """The ratio of a run's final amplitude to the reference's that lies farthest from 1."""
    if not amplitudes:
        raise MeasureError("amplitude ratio: no run to compare")
    if not (np.isfinite(reference) and reference > 0):
        raise MeasureError(f"amplitude ratio: the reference amplitude is {reference}")
    ratios = [amplitude / reference for amplitude in amplitudes]
    if not all(np.isfinite(ratio) and ratio >= 0 for ratio in ratios):
        raise MeasureError("amplitude ratio: an amplitude is not a finite, non-negative number")
    return max(ratios, key=lambda ratio: abs(ratio - 1))
