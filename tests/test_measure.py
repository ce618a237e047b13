"""Measurement tests"""

import math

import numpy as np
import pytest

from trim.measure import (
    MeasureError,
    bandwidth_hz,
    fit_tone,
    phase_margin_deg,
    ripple_db,
    settling_time,
    thd_db,
    worst,
)


def grid(low=10.0, high=10e6, per_decade=60):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def tone(frequency, periods, amplitude=0.3, phase=0.7, offset=-0.05, rate=20e6, start=3e-6):
    time = start + np.arange(int(round(periods * rate / frequency))) / rate
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


# fit_tone

def test_fit_tone_recovers_amplitude_phase_offset():
    time, value = tone(37e3, 5)
    result = fit_tone(time, value, 37e3)
    assert result.amplitude == pytest.approx(0.3, abs=1e-3)
    assert result.phase == pytest.approx(0.7, abs=1e-3)
    assert result.offset == pytest.approx(-0.05, abs=1e-3)
    assert result.residual < 1e-6


def test_fit_tone_negative_phase():
    time, value = tone(1e3, 4.5, amplitude=0.08, phase=-1.2, offset=0.002)
    result = fit_tone(time, value, 1e3)
    assert result.amplitude == pytest.approx(0.08, abs=1e-3)
    assert result.phase == pytest.approx(-1.2, abs=1e-3)


def test_fit_tone_with_noise_reports_residual():
    time, value = tone(300e3, 8, amplitude=1.0, offset=0.0)
    value = value + 0.02 * np.random.default_rng(3).standard_normal(value.size)
    result = fit_tone(time, value, 300e3)
    assert result.amplitude == pytest.approx(1.0, abs=3e-3)
    assert result.residual == pytest.approx(0.02, rel=0.1)


@pytest.mark.parametrize("garble", ["nan", "three_periods", "other_tone", "empty", "missing"])
def test_fit_tone_rejects(garble):
    time, value = tone(37e3, 5)
    if garble == "nan":
        value[100] = np.nan
    elif garble == "three_periods":
        time, value = tone(37e3, 3)
    elif garble == "other_tone":
        time, value = tone(74e3, 10)
    elif garble == "empty":
        time, value = np.array([]), np.array([])
    else:
        value = None
    with pytest.raises(MeasureError):
        fit_tone(time, value, 37e3)


# ripple_db

def test_ripple_flat_is_zero():
    frequency = grid()
    assert ripple_db(frequency, np.full(frequency.size, 0.04)) == pytest.approx(0, abs=1e-9)


def test_ripple_one_pole():
    frequency = np.unique(np.concatenate((grid(), [100.0, 1e3, 500e3])))
    response = 1 / (1 + 1j * frequency / 2e6)
    expected = 10 * math.log10(1 + 0.25**2) - 10 * math.log10(1 + (1e3 / 2e6) ** 2)
    assert ripple_db(frequency, response) == pytest.approx(expected, abs=1e-6)


def bumps(frequency, *shapes):
    level = np.zeros(frequency.size)
    for centre, height in shapes:
        level += height * np.exp(-((np.log10(frequency / centre) / 0.1) ** 2))
    return 10 ** (level / 20)


@pytest.mark.parametrize("shapes, expected", [
    (((37e3, 1.2),), 1.2),
    (((37e3, 1.2), (300e3, -0.8)), 1.2),
    (((37e3, -1.2), (300e3, 0.8)), 1.2),
    (((3e3, 0.5), (200e3, -0.9)), 0.9),
    (((3e3, -0.9), (200e3, 0.5)), 0.9),
])
def test_ripple_picks_largest_deviation(shapes, expected):
    frequency = np.unique(np.concatenate((grid(), [3e3, 37e3, 200e3, 300e3])))
    assert ripple_db(frequency, bumps(frequency, *shapes)) == pytest.approx(expected, abs=1e-6)


def test_ripple_ignores_peaks_outside_band():
    frequency = grid()
    response = bumps(frequency, (40.0, 6.0), (2e6, -6.0), (37e3, 0.4))
    assert ripple_db(frequency, response) == pytest.approx(0.4, abs=0.01)


def test_ripple_interpolates_reference_and_edges():
    frequency = grid(13, 10e6, per_decade=7)
    assert not np.any(np.isclose(frequency, 1e3))
    response = 10 ** (2 * np.log10(frequency / 1e3) / 20)
    assert ripple_db(frequency, response) == pytest.approx(2 * math.log10(500), abs=1e-6)
    assert ripple_db(frequency, response, high=50e3) == pytest.approx(2 * math.log10(50), abs=1e-6)
    assert ripple_db(frequency, 1 / response, low=300, high=5e3) == pytest.approx(
        2 * math.log10(5), abs=1e-6)


@pytest.mark.parametrize("low, high", [(1e3, 1e7), (10.0, 100e3)])
def test_ripple_rejects_short_grid(low, high):
    frequency = grid(low, high)
    with pytest.raises(MeasureError):
        ripple_db(frequency, np.ones(frequency.size))


def test_ripple_rejects_nan():
    frequency = grid()
    response = np.ones(frequency.size)
    response[40] = np.nan
    with pytest.raises(MeasureError):
        ripple_db(frequency, response)


# bandwidth_hz

def test_bandwidth_one_pole():
    frequency = grid(10, 100e6)
    response = 0.04 / (1 + 1j * frequency / 2e6)
    assert bandwidth_hz(frequency, response) == pytest.approx(2e6, rel=2e-3)


def test_bandwidth_finds_first_fall():
    frequency = grid(11, 100e6)
    s = 1j * frequency / 100e3
    notch = (s**2 + 1) / (s**2 + s + 1)
    response = notch / (1 + 1j * frequency / 2e6)
    lower_edge = 100e3 * (math.sqrt(1.25) - 0.5)
    assert bandwidth_hz(frequency, response) == pytest.approx(lower_edge, rel=5e-3)


def test_bandwidth_with_peaking():
    frequency = grid(10, 100e6)
    s = 1j * frequency / 1e6
    response = 1 / (s**2 + s / 1.2 + 1)
    magnitude = lambda f: abs(1 / ((1j * f / 1e6) ** 2 + (1j * f / 1e6) / 1.2 + 1))
    low, high = 1e6, 10e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > math.sqrt(0.5) else (low, middle)
    assert bandwidth_hz(frequency, response) == pytest.approx(low, rel=5e-3)


@pytest.mark.parametrize("garble", ["flat", "nan", "no_reference"])
def test_bandwidth_rejects(garble):
    frequency = grid(10, 100e6)
    response = 1 / (1 + 1j * frequency / 2e6)
    if garble == "flat":
        response = np.ones(frequency.size)
    elif garble == "nan":
        response[10] = np.nan
    else:
        frequency = frequency * 1e3
    with pytest.raises(MeasureError):
        bandwidth_hz(frequency, response)


# settling_time

def step_record(level_before, level_after, tau=50e-9, start=1e-6):
    time = np.linspace(0, 5e-6, 20001)
    rise = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    return time, level_before + (level_after - level_before) * rise


@pytest.mark.parametrize("before, after", [(0.0, 0.04), (0.04, 0.0), (0.3, -0.1)])
def test_settling_exponential(before, after):
    time, value = step_record(before, after)
    assert settling_time(time, value, 1e-6) == pytest.approx(50e-9 * math.log(10), rel=0.01)


def test_settling_tolerance():
    time, value = step_record(0.0, 1.0)
    assert settling_time(time, value, 1e-6, tolerance=0.02) == pytest.approx(
        50e-9 * math.log(50), rel=0.01)


def test_settling_ringing_uses_last_exit():
    decay, angular = 1 / 200e-9, 2 * np.pi * 10e6
    ringing = lambda t: np.exp(-decay * t) * np.cos(angular * t)
    dense = np.linspace(0, 2e-6, 2_000_001)
    expected = dense[np.flatnonzero(np.abs(ringing(dense)) > 0.1)[-1]]

    time = np.linspace(-0.5e-6, 3e-6, 40001)
    value = np.where(time < 0, 0.0, 1 - ringing(np.clip(time, 0, None)))
    result = settling_time(time, value, 0.0)
    assert result == pytest.approx(expected, abs=2e-9)
    assert result > 300e-9


@pytest.mark.parametrize("garble", ["diverges", "no_step", "oscillates", "start_outside", "nan"])
def test_settling_rejects(garble):
    time, value = step_record(0.0, 1.0)
    start = 1e-6
    if garble == "diverges":
        value = np.exp(time / 0.5e-6)
    elif garble == "no_step":
        value = np.full(time.size, 0.5)
    elif garble == "oscillates":
        value = value + 0.5 * np.sin(2 * np.pi * 3e6 * time)
    elif garble == "start_outside":
        start = 9e-6
    else:
        value[500] = np.nan
    with pytest.raises(MeasureError):
        settling_time(time, value, start)


# thd_db

def distorted(periods, rate=20e6, frequency=100e3):
    time = np.arange(int(round(periods * rate / frequency))) / rate
    angle = 2 * np.pi * frequency * time
    value = 0.4 * np.sin(angle) + 0.004 * np.sin(2 * angle + 0.3) + 0.002 * np.cos(3 * angle) + 0.9
    return time, value


def test_thd_known_harmonics():
    time, value = distorted(10.4)
    expected = 20 * math.log10(math.hypot(0.004, 0.002) / 0.4)
    assert thd_db(time, value, 100e3) == pytest.approx(expected, abs=0.1)


def test_thd_counts_only_asked_harmonics():
    time, value = distorted(10)
    expected = 20 * math.log10(0.002 / 0.4)
    assert thd_db(time, value, 100e3, harmonics=[3]) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("garble", ["short", "nan", "no_fundamental"])
def test_thd_rejects(garble):
    time, value = distorted(10)
    if garble == "short":
        time, value = distorted(1.5)
    elif garble == "nan":
        value[7] = np.nan
    else:
        value = 0.01 * np.sin(2 * np.pi * 200e3 * time)
    with pytest.raises(MeasureError):
        thd_db(time, value, 100e3)


# phase_margin_deg

def loop(frequency, gain, poles):
    response = np.full(frequency.size, gain, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * frequency / pole
    return response


def test_phase_margin_two_poles():
    gain, first, second = 1000.0, 1e3, 2e6
    # |T| = 1 is a quadratic in f squared
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    squared = (-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a)
    crossing = math.sqrt(squared)
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))

    frequency = grid(1, 1e9, 40)
    assert phase_margin_deg(frequency, loop(frequency, gain, [first, second])) == pytest.approx(
        expected, abs=0.5)


def test_phase_margin_unwraps_past_minus_180():
    poles = [1e3, 100e3, 200e3]
    frequency = grid(1, 1e9, 40)
    magnitude = lambda f: abs(loop(np.array([f]), 1000.0, poles)[0])
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    expected = 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)
    assert expected < 0
    result = phase_margin_deg(frequency, loop(frequency, 1000.0, poles))
    assert result == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("garble", ["never_crosses", "starts_below", "nan"])
def test_phase_margin_rejects(garble):
    frequency = grid(1, 1e9, 40)
    response = loop(frequency, 1000.0, [1e3, 2e6])
    if garble == "never_crosses":
        frequency, response = frequency[:200], response[:200]
    elif garble == "starts_below":
        response = response / 2000
    else:
        response[50] = np.nan
    with pytest.raises(MeasureError):
        phase_margin_deg(frequency, response)


# worst

@pytest.mark.parametrize("values", [[1.2, 3.4, -0.5], [3.4, -0.5, 1.2], [-0.5, 1.2, 3.4]])
def test_worst_both_senses(values):
    assert worst(values, "max") == 3.4
    assert worst(values, "min") == -0.5


@pytest.mark.parametrize("values, sense", [([], "max"), ([1.0, float("nan")], "min"), ([1.0], "mean"), (None, "max")])
def test_worst_rejects(values, sense):
    with pytest.raises(MeasureError):
        worst(values, sense)
