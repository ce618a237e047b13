import numpy as np
import pytest

from benches.loop_gain import double_injection, loop_margin_deg
from trim.measure import MeasureError, phase_margin_deg

FREQUENCY = np.logspace(3, 9, 241)


def loop_gain():
    return 100 / (1 + 1j * FREQUENCY / 1e3) / (1 + 1j * FREQUENCY / 1e6)


def injections(gain, ratio):
    # ratio is the source over the load impedance seen at the break
    return gain * (1 + ratio) + ratio, gain * (1 + 1 / ratio) + 1 / ratio


@pytest.mark.parametrize("ratio", [0.3, 3.0, 0.01 + 0.02j])
def test_recovers_the_loop_gain(ratio):
    gain = loop_gain()
    assert np.allclose(double_injection(*injections(gain, ratio)), gain, rtol=1e-9)


def test_margin_of_the_recovered_loop():
    gain = loop_gain()
    recovered = double_injection(*injections(gain, 0.5))
    crossing = FREQUENCY[np.argmin(np.abs(np.abs(gain) - 1))]
    expected = 180 + np.degrees(np.angle(gain[np.argmin(np.abs(np.abs(gain) - 1))]))
    assert crossing > 1e4
    assert abs(phase_margin_deg(FREQUENCY, recovered) - expected) < 1.0


def test_voltage_ratio_alone_is_not_the_loop_gain():
    gain = loop_gain()
    tv, ti = injections(gain, 0.5)
    assert not np.allclose(double_injection(tv, tv), gain, rtol=1e-3)


@pytest.mark.parametrize("tv, ti", [
    (np.array([1.0, np.nan]), np.array([1.0, 2.0])),
    (np.array([1.0, 2.0]), np.array([1.0])),
    (np.array([]), np.array([])),
    (np.array([-1.0]), np.array([-1.0])),
])
def test_garbled_runs_fail(tv, ti):
    with pytest.raises(MeasureError):
        double_injection(tv, ti)


def test_loop_below_unity_has_no_crossing():
    gain = 0.08 / (1 + 1j * FREQUENCY / 1e5)
    assert loop_margin_deg(FREQUENCY, gain) == 180.0


def test_loop_margin_matches_phase_margin_above_unity():
    gain = loop_gain()
    assert loop_margin_deg(FREQUENCY, gain) == phase_margin_deg(FREQUENCY, gain)


def test_no_loop_at_all_fails():
    with pytest.raises(MeasureError):
        loop_margin_deg(FREQUENCY, 1e-4 * np.ones_like(FREQUENCY))


def test_loop_starting_below_unity_that_rises_fails():
    # a loop that crosses upward has no margin by this definition
    gain = 0.5 * (1 + 1j * FREQUENCY / 1e4) / (1 + 1j * FREQUENCY / 1e8)
    with pytest.raises(MeasureError):
        loop_margin_deg(FREQUENCY, gain)
