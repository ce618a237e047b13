import math

import numpy as np
import pytest

from benches.startup_settling import amplitude_ratio, final_amplitude
from trim.measure import MeasureError

TONE = 100e3


def _tone(amplitude, periods=8, points=64):
    time = np.arange(periods * points) / (TONE * points)
    return time, amplitude * np.sin(2 * math.pi * TONE * time + 0.3)


def test_final_amplitude_reads_the_last_periods():
    time, wave = _tone(0.5)
    wave[: wave.size // 4] *= 0.2
    assert final_amplitude(time, wave, TONE) == pytest.approx(0.5, rel=1e-3)


def test_final_amplitude_catches_a_factor_of_two():
    time, wave = _tone(0.25)
    assert final_amplitude(time, wave, TONE) == pytest.approx(0.25, rel=1e-3)


def test_ratio_picks_the_run_farthest_from_one_in_either_order():
    assert amplitude_ratio([1.0, 0.89, 1.05], 1.0) == pytest.approx(0.89)
    assert amplitude_ratio([1.05, 0.89, 1.0], 1.0) == pytest.approx(0.89)
    assert amplitude_ratio([0.99, 1.03], 2.0) == pytest.approx(0.495)


def test_short_or_garbled_records_fail():
    time, wave = _tone(0.5, periods=3)
    with pytest.raises(MeasureError):
        final_amplitude(time, wave, TONE)
    time, wave = _tone(0.5)
    wave[10] = float("nan")
    with pytest.raises(MeasureError):
        final_amplitude(time, wave, TONE)


def test_a_missing_or_zero_reference_fails():
    with pytest.raises(MeasureError):
        amplitude_ratio([1.0], 0.0)
    with pytest.raises(MeasureError):
        amplitude_ratio([], 1.0)
    with pytest.raises(MeasureError):
        amplitude_ratio([float("nan")], 1.0)
