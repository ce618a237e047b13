"""Trim device interface"""

import abc
import math
from dataclasses import dataclass

import numpy as np

GAIN_TOP = 63
CORNER_TOP = 15
CORNER_MIDDLE = 8
OFFSET_TOP = 127
GARBLES = ("nan", "short", "clip", "wrong_tone", "noise")


@dataclass
class Capture:
    time: np.ndarray
    value: np.ndarray
    frequency: float


class Device(abc.ABC):
    """A channel whose codes can be set and whose output can be captured with a tone on the primary."""

    clip_volts: float

    @property
    @abc.abstractmethod
    def codes(self) -> tuple[int, int]:
        """Present (gain, corner) codes."""

    @abc.abstractmethod
    def set_codes(self, gain: int, corner: int) -> None:
        ...

    @property
    @abc.abstractmethod
    def offset(self) -> int:
        """Present signed offset code."""

    @abc.abstractmethod
    def set_offset(self, code: int) -> None:
        ...

    @abc.abstractmethod
    def capture(self, frequency: float) -> Capture:
        """Differential output in volts against time, with the primary current a sine at frequency."""


def check_codes(gain, corner):
    for name, code, top in (("gain", gain, GAIN_TOP), ("corner", corner, CORNER_TOP)):
        if isinstance(code, bool) or int(code) != code or not 0 <= code <= top:
            raise ValueError(f"{name} code {code!r} is outside 0 to {top}")
    return int(gain), int(corner)


def check_offset(code):
    if isinstance(code, bool) or int(code) != code or not -OFFSET_TOP <= code <= OFFSET_TOP:
        raise ValueError(f"offset code {code!r} is outside {-OFFSET_TOP} to {OFFSET_TOP}")
    return int(code)


# code laws of the channel

def gain_law(code, nominal_factor=1.0):
    """Coil path gain relative to nominal."""
    return (0.45 + 1.778 * np.asarray(code) / 64) / nominal_factor


def corner_law(code, unit=0.025):
    """Hall corner relative to its code-8 value, with each bank step adding unit times the code-8 capacitance."""
    return 1 / (1 + (np.asarray(code) - CORNER_MIDDLE) * unit)


class SyntheticDevice(Device):
    """The analytic Hall and coil channel, with switches that garble its captures."""

    def __init__(
        self,
        *,
        gain_volts_per_amp=0.040,
        hall_corner_hz=37e3,
        coil_corner_hz=37e3,
        coil_spread=1.0,
        hall_pole_hz=500e3,
        gain_nominal_factor=1.0,
        corner_unit=0.025,
        current_amps=2.0,
        hall_offset_volts=20e-3,
        coil_offset_volts=8e-3,
        offset_step_volts=0.98e-3,
        noise_volts=50e-6,
        seed=1,
        clip_volts=0.8,
        sample_rate_hz=20e6,
        periods=5.0,
        settling_s=20e-6,
        codes=(20, CORNER_MIDDLE),
        offset=0,
        garble=None,
        garble_from=1,
    ):
        if garble is not None and garble not in GARBLES:
            raise ValueError(f"garble {garble!r} is not one of {', '.join(GARBLES)}")
        self.gain_volts_per_amp = gain_volts_per_amp
        self.hall_corner_hz = hall_corner_hz
        self.coil_corner_hz = coil_corner_hz
        self.coil_spread = coil_spread
        self.hall_pole_hz = hall_pole_hz
        self.gain_nominal_factor = gain_nominal_factor
        self.corner_unit = corner_unit
        self.current_amps = current_amps
        self.hall_offset_volts = hall_offset_volts
        self.coil_offset_volts = coil_offset_volts
        self.offset_step_volts = offset_step_volts
        self.noise_volts = noise_volts
        self.clip_volts = clip_volts
        self.sample_rate_hz = sample_rate_hz
        self.periods = periods
        self.settling_s = settling_s
        self.garble = garble
        self.garble_from = garble_from
        self.captures = 0
        self._random = np.random.default_rng(seed)
        self._codes = check_codes(*codes)
        self._offset = check_offset(offset)

    @property
    def codes(self):
        return self._codes

    def set_codes(self, gain, corner):
        self._codes = check_codes(gain, corner)

    @property
    def offset(self):
        return self._offset

    def set_offset(self, code):
        self._offset = check_offset(code)

    def output_offset(self, gain=None, code=None):
        """Output DC in volts at the present or the given gain and offset codes."""
        gain = self._codes[0] if gain is None else gain
        code = self._offset if code is None else code
        coil = self.coil_offset_volts * gain_law(gain, self.gain_nominal_factor)
        return float(self.hall_offset_volts + coil + code * self.offset_step_volts)

    def response(self, frequency, codes=None):
        """Output over primary current in V/A at the present or the given codes."""
        gain, corner = self._codes if codes is None else check_codes(*codes)
        s = 1j * np.asarray(frequency, dtype=float)
        hall_corner = self.hall_corner_hz * corner_law(corner, self.corner_unit)
        hall = 1 / (1 + s / hall_corner) / (1 + s / self.hall_pole_hz)
        coil_gain = gain_law(gain, self.gain_nominal_factor) * self.coil_spread
        coil = coil_gain * (s / self.coil_corner_hz) / (1 + s / self.coil_corner_hz)
        return self.gain_volts_per_amp * (hall + coil)

    def capture(self, frequency):
        self.captures += 1
        garble = self.garble if self.captures >= self.garble_from else None

        # pick the record length and the tone actually played
        periods = 3.0 if garble == "short" else self.periods
        tone = frequency * 1.7 if garble == "wrong_tone" else frequency
        current = self.current_amps * (20 if garble == "clip" else 1)
        count = int(math.ceil(periods * self.sample_rate_hz / frequency))
        time = self.settling_s + np.arange(count) / self.sample_rate_hz

        # build the settled output
        response = complex(self.response(tone))
        amplitude = abs(response) * current
        value = amplitude * np.sin(2 * np.pi * tone * time + np.angle(response)) + self.output_offset()
        noise = 0.2 * amplitude if garble == "noise" else self.noise_volts
        value += noise * self._random.standard_normal(count)
        value = np.clip(value, -self.clip_volts, self.clip_volts)
        if garble == "nan":
            value[count // 2] = np.nan
        return Capture(time, value, float(frequency))
