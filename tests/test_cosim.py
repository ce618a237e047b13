import numpy as np
import pytest

from tb.cosim import TONE_HZ, amplitude, deck, within
from trim.measure import MeasureError


def test_amplitude_reads_each_window_alone():
    time = np.arange(0, 300e-6, 10e-9)
    level = np.where(time < 150e-6, 0.04, 0.057)
    value = level * np.sin(2 * np.pi * TONE_HZ * time) + 1e-3
    assert amplitude(time, value, (60e-6, 140e-6)) == pytest.approx(0.04, rel=1e-4)
    assert amplitude(time, value, (200e-6, 300e-6)) == pytest.approx(0.057, rel=1e-4)
    with pytest.raises(MeasureError):
        amplitude(time, value, (200e-6, 205e-6))


def test_within_is_relative_and_two_sided():
    assert within("test", 1.009, 1.0, 0.01)
    assert within("test", 0.991, 1.0, 0.01)
    assert not within("test", 1.02, 1.0, 0.01)
    assert not within("test", 0.5, 1.0, 0.01)
    assert not within("test", 2.0, 1.0, 0.01)


def test_deck_lists_the_code_pins_most_significant_first():
    text = deck("card.spice", "model.osdi", "register.vvp", 1.8)
    line = next(line for line in text.splitlines() if line.startswith("aregister"))
    assert line.index("fc3_d") < line.index("fc0_d") < line.index("gc5_d") < line.index("gc0_d")
