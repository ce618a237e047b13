"""Gain, corner and offset trim"""

import itertools
import math
from dataclasses import dataclass

import numpy as np

from .device import CORNER_MIDDLE, CORNER_TOP, GAIN_TOP, OFFSET_TOP, check_codes, check_offset
from .measure import MeasureError, fit_tone

# a part is trimmed once, at these conditions
TRIM_TEMPERATURE = 27
TRIM_VDD = 1.8

REFERENCE_HZ = 1e3
GAIN_HZ = 300e3
CORNER_HZ = 37e3

MAX_RESIDUAL = 0.05
MAX_PASSES = 3

# nominal code laws for the first step of a search
GAIN_LAW_OFFSET = 0.45
GAIN_LAW_STEP = 1.778 / 64
CORNER_UNIT = 0.025

# The Hall path still gives about -4% of the 1 kHz level in phase with the
# coil path at 300 kHz, so the gain prior adds it back before scaling.
HALL_RESIDUE = 0.04

PREDICT_REACH = 3
REFERENCE_REACH = 8

# offset step at the output before the part's own is known, and the span its own must lie in
OFFSET_STEP = 0.98e-3
OFFSET_STEP_SPAN = (0.5, 2.0)


class TrimError(Exception):
    """The trim could not finish; the device keeps the codes it had before."""


@dataclass(frozen=True)
class Result:
    """The codes that the trim set.

    offset_residual_volts is the output mean at the final codes, from the newest capture at the final
    gain code moved by the offset step, so it is measured when that capture was made at the final
    offset code. offset_beyond_span is set when the offset code is held at an end of its range with
    more than half a step left.
    """

    gain: int
    corner: int
    reference: float
    captures: int
    passes: int
    offset: int
    offset_residual_volts: float
    offset_beyond_span: bool


@dataclass(frozen=True)
class _Reading:
    gain: int
    offset: int
    mean: float


@dataclass(frozen=True)
class _Knob:
    name: str
    index: int
    frequency: float
    top: int
    sense: int

    def prior_slope(self, code, level):
        # Relative level change per code in the rising sense. The corner
        # prior takes half the bank step, because each path carries half the
        # signal at the crossover.
        if self.name == "gain":
            return (level + HALL_RESIDUE) * GAIN_LAW_STEP / (GAIN_LAW_OFFSET + GAIN_LAW_STEP * code)
        return 0.5 * CORNER_UNIT / (1 + (code - CORNER_MIDDLE) * CORNER_UNIT)

    def codes(self, code, partner):
        return (code, partner) if self.index == 0 else (partner, code)


GAIN = _Knob("gain", 0, GAIN_HZ, GAIN_TOP, +1)
CORNER = _Knob("corner", 1, CORNER_HZ, CORNER_TOP, -1)
KNOBS = {"gain": GAIN, "corner": CORNER}


class _Session:
    def __init__(self, device, max_captures):
        self.device = device
        self.max_captures = max_captures
        self.captures = 0
        self.amplitudes = {}
        self.slopes = {}
        self.cross = {}
        self.searched = set()
        self.reference = None
        self.reference_codes = None
        self.readings = []

    # captures

    def capture(self, frequency):
        if self.captures >= self.max_captures:
            raise TrimError(f"capture budget of {self.max_captures} spent")
        self.captures += 1
        capture = self.device.capture(frequency)

        # reject a garbled capture before trusting its fit
        if capture.frequency != frequency:
            raise TrimError(f"asked for {frequency:g} Hz and got a capture at {capture.frequency:g} Hz")
        value = np.asarray(capture.value, dtype=float)
        if value.size and np.all(np.isfinite(value)) and np.max(np.abs(value)) >= self.device.clip_volts:
            raise TrimError(f"capture at {frequency:g} Hz clips at {self.device.clip_volts:g} V")
        tone = fit_tone(capture.time, value, frequency)
        if tone.residual > MAX_RESIDUAL:
            raise TrimError(
                f"capture at {frequency:g} Hz fits with {100 * tone.residual:.1f}% residual,"
                f" above {100 * MAX_RESIDUAL:.0f}%")
        self.readings.append(_Reading(self.device.codes[0], self.device.offset, tone.offset))
        return tone.amplitude

    def amplitude(self, frequency, codes):
        key = (frequency, *codes)
        if key not in self.amplitudes:
            self.device.set_codes(*codes)
            self.amplitudes[key] = self.capture(frequency)
        return self.amplitudes[key]

    def take_reference(self):
        self.reference_codes = self.device.codes
        self.reference = self.amplitude(REFERENCE_HZ, self.reference_codes)

    # knob errors, signed so that they grow with the code

    def points(self, knob):
        for (frequency, *codes), amplitude in self.amplitudes.items():
            if frequency == knob.frequency:
                error = knob.sense * (amplitude / self.reference - 1)
                yield codes[knob.index], codes[1 - knob.index], error

    def measure(self, knob, code, partner):
        self.amplitude(knob.frequency, knob.codes(code, partner))

        # learn how the partner code moves this error
        same = sorted((other, error) for at, other, error in self.points(knob) if at == code)
        if len(same) >= 2:
            (first, low), (last, high) = same[0], same[-1]
            self.cross[knob.name] = (high - low) / (last - first)
        return next(error for at, other, error in self.points(knob) if (at, other) == (code, partner))

    def predict(self, knob, code, partner):
        # nearest measured point, moved along both slopes
        points = [
            (abs(at - code) + abs(other - partner), abs(other - partner), at, other, error)
            for at, other, error in self.points(knob)]
        if not points:
            return None
        _, away, at, other, error = min(points)
        if away > PREDICT_REACH:
            return None
        cross = self.cross.get(knob.name)
        if cross is None:
            cross = 0.0 if knob is GAIN else -0.5 * self.slopes.get("gain", 0.0)
        return error + self.slopes[knob.name] * (code - at) + cross * (partner - other)

    def gain_error(self, codes):
        """The 300 kHz error at codes, predicted from a capture at the same gain code where there is one."""
        gain, corner = codes
        if (GAIN_HZ, gain, corner) not in self.amplitudes and "gain" in self.slopes:
            if any(at == gain for at, other, error in self.points(GAIN)):
                guess = self.predict(GAIN, gain, corner)
                if guess is not None:
                    return guess
        return self.amplitude(GAIN_HZ, codes) / self.reference - 1

    # one knob

    def search(self, knob):
        code = self.device.codes[knob.index]
        partner = self.device.codes[1 - knob.index]
        errors = {at: error for at, other, error in self.points(knob) if other == partner}
        slope = self.slopes.get(knob.name)
        learned = slope is not None

        # The corner found before the gain is ever set is thrown away by the
        # next pass, so that first corner search takes one step only.
        coarse = knob is CORNER and not self.searched
        self.searched.add(knob.name)

        # start from the present code, or jump from a prediction
        if code not in errors:
            guess = self.predict(knob, code, partner) if learned else None
            if guess is not None and abs(guess) > slope / 2:
                code = self.step(knob, code, guess, slope, errors)
            errors[code] = self.measure(knob, code, partner)
        if slope is None:
            slope = knob.prior_slope(code, 1 + knob.sense * errors[code])

        steps = 0
        while abs(errors[code]) > slope / 2:
            low = max((at for at, error in errors.items() if error < 0), default=-1)
            high = min((at for at, error in errors.items() if error > 0), default=knob.top + 1)
            if high - low <= 1 or (coarse and steps):
                break
            target = code - errors[code] / slope
            step = self.step(knob, code, errors[code], slope, errors)
            if step in errors:
                break

            # take the end of the range unmeasured when the target lies well past it
            if target < -1.5 or target > knob.top + 1.5:
                errors[step] = errors[code] + slope * (step - code)
                code = step
                break

            # take the neighbour unmeasured when this part's own slope puts it within half a step
            if learned and abs(step - code) == 1 and abs(errors[code]) <= 1.5 * slope:
                errors[step] = errors[code] + slope * (step - code)
                code = step
                break

            errors[step] = self.measure(knob, step, partner)
            steps += 1
            secant = (errors[step] - errors[code]) / (step - code)
            if secant > 0:
                slope = secant
                learned = True
            code = step

        best = min(errors, key=lambda at: (abs(errors[at]), at))
        self.device.set_codes(*knob.codes(best, partner))
        self.slopes[knob.name] = slope
        return best

    def step(self, knob, code, error, slope, errors):
        # secant step, clamped to the range and inside the bracket
        low = max((at for at, value in errors.items() if value < 0), default=-1)
        high = min((at for at, value in errors.items() if value > 0), default=knob.top + 1)
        target = code - error / slope
        step = int(round(target)) if math.isfinite(target) else code
        if step == code:
            step = code + (1 if error < 0 else -1)
        return min(max(step, low + 1, 0), high - 1, knob.top)

    def settle_cycle(self, *candidates):
        errors = [abs(self.gain_error(codes)) for codes in candidates]
        best = min(range(len(candidates)), key=lambda i: (errors[i], candidates[i]))
        self.device.set_codes(*candidates[best])

    # offset code

    def offset_step(self):
        """The part's own step in volts a code and True, or the prior step and False."""
        widest = None
        for first, second in itertools.combinations(self.readings, 2):
            span = abs(second.offset - first.offset)
            if first.gain == second.gain and span and (widest is None or span > widest[0]):
                widest = (span, (second.mean - first.mean) / (second.offset - first.offset))
        if widest is None:
            return OFFSET_STEP, False

        # A step far from the prior means a dead or reversed offset DAC, which no code can correct.
        low, high = (OFFSET_STEP * factor for factor in OFFSET_STEP_SPAN)
        if not low <= widest[1] <= high:
            raise TrimError(
                f"the offset code moves the output by {widest[1] * 1e3:.3f} mV a code, outside"
                f" {low * 1e3:.2f} to {high * 1e3:.2f} mV")
        return widest[1], True

    def offset_target(self, reading, step):
        """The offset code that zeroes the mean of reading, unclamped."""
        return reading.offset - int(round(reading.mean / step))

    def preset_offset(self):
        self.device.set_offset(_clamp_offset(self.offset_target(self.readings[-1], OFFSET_STEP)))

    def correct_offset(self):
        """Set the offset code for the present gain code, and return the residual in volts and
        whether the code is held at an end of its range."""
        gain = self.device.codes[0]
        while True:
            # newest capture at this gain code, or one more at the shortest tone
            readings = [reading for reading in self.readings if reading.gain == gain]
            if not readings:
                self.capture(GAIN_HZ)
                continue
            reading = readings[-1]

            # move the code and predict its residual
            step, learned = self.offset_step()
            target = self.offset_target(reading, step)
            code = _clamp_offset(target)
            self.device.set_offset(code)
            residual = reading.mean + (code - reading.offset) * step
            beyond = target != code and abs(residual) > step / 2

            # Check a move made with the prior step by capturing again, since the part's own step
            # can be 15% away from it. The new capture also gives the part's own step.
            if code == reading.offset or learned or self.captures >= self.max_captures:
                return residual, beyond
            self.capture(GAIN_HZ)


def _clamp_offset(code):
    return min(max(code, -OFFSET_TOP), OFFSET_TOP)


def trim(device, order=("gain", "corner"), start=None, max_captures=10):
    """Set the gain and corner codes so the 300 kHz and 37 kHz amplitudes equal the 1 kHz one, and
    the offset code so the output's mean is zero at the gain code found."""
    if sorted(order) != ["corner", "gain"]:
        raise ValueError(f"order {order!r} must name gain and corner once each")
    before = check_codes(*device.codes)
    offset_before = check_offset(device.offset)
    session = _Session(device, max_captures)

    try:
        # take the reference at the start codes
        if start is not None:
            device.set_codes(*check_codes(*start))
        session.take_reference()

        # cancel most of the offset from the reference's mean
        session.preset_offset()

        # repeat the pair until neither code moves
        corner_fits = {}
        for passes in range(1, MAX_PASSES + 1):
            moved = False
            for name in order:
                gain, corner = device.codes
                code = session.search(KNOBS[name])
                if name == "corner":
                    corner_fits[gain] = code
                    moved |= code != corner
                    continue
                moved |= code != gain

                # The coil path leaks about 0.2% into the 1 kHz level at the
                # top gain codes, so a reference taken at a far-off start
                # code would pull the answer. Take it again at the new code.
                if abs(code - session.reference_codes[0]) > REFERENCE_REACH:
                    session.take_reference()

                # A gain code whose corner is known and differs from the
                # present one means the pair would cycle between two gain
                # codes. Keep the one with the smaller 300 kHz error at its
                # own corner, so every order and start ends the same way.
                if code != gain and corner_fits.get(code, corner) != corner:
                    session.settle_cycle((gain, corner), (code, corner_fits[code]))
                    moved = False
                    break
            if not moved:
                break

        # The coil stage's offset passes through the gain array, so the offset moves with the gain
        # code and is corrected again at the final one. This costs no capture when a capture at that
        # gain code exists and the part's own step is known, one when either is missing, and two at
        # most. The checking capture is left out when the budget is spent.
        residual, beyond = session.correct_offset()
    except MeasureError as error:
        device.set_codes(*before)
        device.set_offset(offset_before)
        raise TrimError(str(error)) from error
    except BaseException:
        device.set_codes(*before)
        device.set_offset(offset_before)
        raise

    gain, corner = device.codes
    return Result(gain, corner, session.reference, session.captures, passes, device.offset, residual, beyond)
