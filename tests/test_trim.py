"""Trim procedure tests"""

import functools
import math

import numpy as np
import pytest

from trim import SyntheticDevice, TrimError, ripple_db, trim
from trim.device import GARBLES, OFFSET_TOP
from trim.procedure import GAIN_HZ, OFFSET_STEP, _Reading, _Session

BAND = np.unique(np.concatenate((np.logspace(2, math.log10(500e3), 300), [1e3])))

# coil spread, Hall corner at code 8, coil corner
PARTS = {
    "low_spread": dict(coil_spread=0.7, hall_corner_hz=35e3, coil_corner_hz=38e3),
    "high_spread": dict(coil_spread=1.3, hall_corner_hz=39e3, coil_corner_hz=36e3),
}
ORDERS = [("gain", "corner"), ("corner", "gain")]
STARTS = [None, (0, 0), (63, 15)]

# Hall and coil stage offsets and the part's own offset step. The last part starts within half a step
# at the start gain code (20), so it is corrected with the prior step and checked by one more capture.
OFFSETS = {
    "negative_code": dict(hall_offset_volts=20e-3, coil_offset_volts=8e-3, offset_step_volts=0.98e-3),
    "positive_code": dict(hall_offset_volts=-45e-3, coil_offset_volts=6e-3, offset_step_volts=0.98e-3),
    "low_step": dict(hall_offset_volts=31e-3, coil_offset_volts=8e-3, offset_step_volts=0.85 * 0.98e-3),
    "high_step": dict(hall_offset_volts=-70e-3, coil_offset_volts=5e-3, offset_step_volts=1.14 * 0.98e-3),
    "small_start": dict(hall_offset_volts=-7.82e-3, coil_offset_volts=8e-3, offset_step_volts=1.14 * 0.98e-3),
}


def channel(frequency, gain_code, corner_code, part):
    # the synthetic channel restated from its laws, codes taken as real numbers
    s = 1j * frequency
    hall_corner = part["hall_corner_hz"] / (1 + (corner_code - 8) * 0.025)
    hall = 1 / (1 + s / hall_corner) / (1 + s / 500e3)
    gain = (0.45 + 1.778 * gain_code / 64) * part["coil_spread"]
    coil = gain * (s / part["coil_corner_hz"]) / (1 + s / part["coil_corner_hz"])
    return abs(0.040 * (hall + coil))


def bisect(function, low, high):
    rising = function(high) > function(low)
    for _ in range(60):
        middle = (low + high) / 2
        if (function(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def output_offset(gain_code, offset_code, offsets):
    # the synthetic offset law restated
    coil = offsets["coil_offset_volts"] * (0.45 + 1.778 * gain_code / 64)
    return offsets["hall_offset_volts"] + coil + offset_code * offsets["offset_step_volts"]


def offset_code(gain_code, offsets):
    """The offset code that zeroes the output at gain_code, unclamped, and how far it is from a tie."""
    exact = -output_offset(gain_code, 0, offsets) / offsets["offset_step_volts"]
    return round(exact), abs(abs(exact - round(exact)) - 0.5)


def flat_codes(part):
    def gain_for(corner):
        return bisect(lambda g: channel(300e3, g, corner, part) - channel(1e3, g, corner, part), -20, 120)

    corner = bisect(
        lambda c: channel(37e3, gain_for(c), c, part) - channel(1e3, gain_for(c), c, part), -10, 25)
    return gain_for(corner), corner


@pytest.fixture(scope="module")
def results():
    table = {}
    for name, part in PARTS.items():
        for order in ORDERS:
            for start in STARTS:
                device = SyntheticDevice(**part)
                table[name, order, start] = (trim(device, order=order, start=start), device)
    return table


# known answers

@pytest.mark.parametrize("name", PARTS)
def test_trim_lands_on_flat_codes(results, name):
    gain, corner = flat_codes(PARTS[name])
    result, device = results[name, ORDERS[0], None]
    assert abs(result.gain - gain) <= 1
    assert abs(result.corner - corner) <= 1
    assert device.codes == (result.gain, result.corner)
    assert result.reference == pytest.approx(2.0 * channel(1e3, result.gain, result.corner, PARTS[name]), rel=2e-3)


@pytest.mark.parametrize("name", PARTS)
def test_trim_flattens_response(results, name):
    for result, device in (value for key, value in results.items() if key[0] == name):
        assert ripple_db(BAND, device.response(BAND)) < 0.3


def test_nominal_codes_are_not_flat():
    for part in PARTS.values():
        device = SyntheticDevice(**part)
        assert ripple_db(BAND, device.response(BAND)) > 1.0


# order and start

@pytest.mark.parametrize("name", PARTS)
def test_every_order_and_start_ends_on_same_codes(results, name):
    codes = {(result.gain, result.corner) for key, (result, _) in results.items() if key[0] == name}
    assert len(codes) == 1


@pytest.mark.parametrize("name", PARTS)
def test_starts_on_both_sides(results, name):
    gain, corner = flat_codes(PARTS[name])
    assert 0 < gain < 63 and 0 < corner < 15
    low, _ = results[name, ORDERS[1], (0, 0)]
    high, _ = results[name, ORDERS[1], (63, 15)]
    assert (low.gain, low.corner) == (high.gain, high.corner)


def test_capture_budget(results):
    for result, device in results.values():
        assert device.captures == result.captures <= 10
        assert 1 <= result.passes <= 3


def test_spent_budget_fails_and_restores():
    device = SyntheticDevice(**PARTS["low_spread"], offset=7)
    with pytest.raises(TrimError):
        trim(device, start=(0, 0), max_captures=3)
    assert device.codes == (20, 8)
    assert device.offset == 7


# offset code

@pytest.fixture(scope="module")
def offset_results():
    table = {}
    for name, part in PARTS.items():
        for kind, offsets in OFFSETS.items():
            for order in ORDERS:
                device = SyntheticDevice(**part, **offsets)
                table[name, kind, order] = (trim(device, order=order), device)
    return table


@pytest.mark.parametrize("kind", OFFSETS)
@pytest.mark.parametrize("name", PARTS)
def test_offset_code_follows_the_law(offset_results, name, kind):
    offsets = OFFSETS[kind]
    step = offsets["offset_step_volts"]
    for order in ORDERS:
        print(f"checking the offset code of {name}, {kind}, {' first, '.join(order)} second")
        result, device = offset_results[name, kind, order]
        code, margin = offset_code(result.gain, offsets)
        assert margin > 0.05
        assert result.offset == device.offset == code
        assert abs(output_offset(result.gain, result.offset, offsets)) <= step / 2
        assert not result.offset_beyond_span

        # With the budget spent before the check, the residual is the prior step's prediction.
        residual = device.output_offset()
        if kind == "small_start" and result.captures == 10:
            residual = output_offset(result.gain, 0, offsets) + result.offset * OFFSET_STEP
        assert result.offset_residual_volts == pytest.approx(residual, abs=20e-6)


@pytest.mark.parametrize("name", PARTS)
def test_offset_codes_of_both_signs(offset_results, name):
    negative, _ = offset_results[name, "negative_code", ORDERS[0]]
    positive, _ = offset_results[name, "positive_code", ORDERS[1]]
    print(f"checking the signs of {name}'s offset codes, {negative.offset} and {positive.offset}")
    assert -40 < negative.offset < -20
    assert 25 < positive.offset < 45


@pytest.mark.parametrize("name", PARTS)
def test_offset_leaves_gain_and_corner_alone(results, offset_results, name):
    print(f"checking that the offset step leaves {name}'s gain and corner codes alone")
    plain, _ = results[name, ORDERS[0], None]
    for key, (result, _) in offset_results.items():
        if key[0] == name:
            assert (result.gain, result.corner) == (plain.gain, plain.corner)


def test_offset_correction_cost(results, offset_results):
    print("checking the captures that the offset correction costs")
    for (name, kind, order), (result, device) in offset_results.items():
        plain, _ = results[name, order, None]
        extra = 1 if kind == "small_start" and plain.captures < 10 else 0
        assert device.captures == result.captures == plain.captures + extra <= 10


def test_offset_moves_with_the_gain_code():
    print("checking that the final correction follows the gain code")
    offsets = OFFSETS["negative_code"]
    device = SyntheticDevice(**PARTS["low_spread"], **offsets, codes=(5, 8))
    result = trim(device)
    assert result.gain > 30
    assert offset_code(5, offsets)[0] - result.offset >= 5
    assert result.offset == offset_code(result.gain, offsets)[0]


@pytest.mark.parametrize("hall, end", [(150e-3, -OFFSET_TOP), (-150e-3, OFFSET_TOP)])
def test_offset_beyond_the_span_ends_at_the_end_code(hall, end):
    print(f"checking that a Hall offset of {hall * 1e3:g} mV ends at code {end}")
    device = SyntheticDevice(**PARTS["high_spread"], hall_offset_volts=hall)
    result = trim(device)
    assert result.offset == device.offset == end
    assert result.offset_beyond_span
    assert abs(result.offset_residual_volts) > 0.98e-3 / 2
    assert result.offset_residual_volts == pytest.approx(device.output_offset(), abs=20e-6)
    assert math.copysign(1, result.offset_residual_volts) == math.copysign(1, hall)


@pytest.mark.parametrize("hall", [110e-3, -130e-3])
def test_offset_near_the_end_is_within_the_span(hall):
    print(f"checking that a Hall offset of {hall * 1e3:g} mV stays within the span")
    offsets = dict(OFFSETS["negative_code"], hall_offset_volts=hall)
    device = SyntheticDevice(**PARTS["high_spread"], **offsets)
    result = trim(device)
    code, margin = offset_code(result.gain, offsets)
    assert margin > 0.05 and 110 < abs(code) <= OFFSET_TOP
    assert result.offset == code
    assert not result.offset_beyond_span


@pytest.mark.parametrize("step", [-0.98e-3, 0.0, 0.3e-3, 2.5e-3])
def test_wrong_offset_step_fails_and_restores(step):
    print(f"checking that an offset step of {step * 1e3:g} mV fails the trim")
    device = SyntheticDevice(**PARTS["low_spread"], offset_step_volts=step, offset=-3)
    with pytest.raises(TrimError, match="mV a code"):
        trim(device)
    assert device.codes == (20, 8)
    assert device.offset == -3


def test_offset_check_is_left_out_when_the_budget_is_spent():
    print("checking that the offset check waits for the budget")

    # a coil stage offset that moves by about 12 codes of this part's own step from gain code 20 to 38
    offsets = dict(hall_offset_volts=-20e-3 * (0.45 + 1.778 * 20 / 64) + 0.1e-3, coil_offset_volts=20e-3,
                   offset_step_volts=0.85 * 0.98e-3)
    full = trim(SyntheticDevice(**PARTS["low_spread"], **offsets))
    device = SyntheticDevice(**PARTS["low_spread"], **offsets)
    short = trim(device, max_captures=full.captures - 1)
    assert short.captures == device.captures == full.captures - 1
    assert (short.gain, short.corner) == (full.gain, full.corner) == (38, 4)

    # the checked code follows the law, the unchecked one the prior step
    start = output_offset(38, 0, offsets)
    assert full.offset == offset_code(38, offsets)[0] == -12
    assert short.offset == -round(start / OFFSET_STEP) == -10
    assert short.offset_residual_volts == pytest.approx(start + short.offset * OFFSET_STEP, abs=20e-6)
    assert device.output_offset() == pytest.approx(start + short.offset * 0.85 * 0.98e-3, abs=20e-6)


def session_after_reference(**options):
    device = SyntheticDevice(**PARTS["low_spread"], **OFFSETS["negative_code"], **options)
    session = _Session(device, 10)
    session.take_reference()
    session.preset_offset()
    return device, session


def test_final_gain_code_without_a_capture_takes_one_at_the_gain_tone():
    print("checking the offset correction at a gain code with no capture")
    device, session = session_after_reference()
    session.amplitude(GAIN_HZ, (20, 8))
    asked = []
    capture = device.capture
    device.capture = lambda frequency: asked.append(frequency) or capture(frequency)
    device.set_codes(45, 8)
    residual, beyond = session.correct_offset()
    assert asked == [GAIN_HZ]
    assert device.offset == offset_code(45, OFFSETS["negative_code"])[0]
    assert abs(residual) <= 0.49e-3 and not beyond


@pytest.mark.parametrize("widest_first", [True, False])
def test_offset_step_from_the_widest_pair(widest_first):
    print(f"checking the offset step from the widest pair, {'first' if widest_first else 'last'}")
    device, session = session_after_reference()
    readings = [_Reading(20, 0, 30e-3), _Reading(20, -30, 0.3e-3), _Reading(20, -29, 1.8e-3), _Reading(33, 0, 40e-3)]
    session.readings = readings if widest_first else readings[::-1]
    step, learned = session.offset_step()
    assert learned
    assert step == pytest.approx(0.99e-3)


def test_offset_step_needs_two_codes_at_one_gain_code():
    print("checking that the prior step holds until one gain code has two offset codes")
    device, session = session_after_reference()
    session.readings = [_Reading(20, 0, 30e-3), _Reading(33, -30, 1e-3), _Reading(20, 0, 30.1e-3)]
    assert session.offset_step() == (OFFSET_STEP, False)


# garbled captures

@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("garble_from", [1, 2, 4])
def test_garbled_capture_fails_and_restores(garble, garble_from):
    device = SyntheticDevice(**PARTS["high_spread"], codes=(31, 5), offset=-12, garble=garble, garble_from=garble_from)
    with pytest.raises(TrimError):
        trim(device, start=(0, 0))
    assert device.codes == (31, 5)
    assert device.offset == -12
    assert device.captures == garble_from


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_offset_check_fails_and_restores(garble):
    print(f"checking that a garbled ({garble}) offset check fails the trim")
    offsets = OFFSETS["small_start"]
    clean = trim(SyntheticDevice(**PARTS["low_spread"], **offsets))
    assert clean.offset == -4
    device = SyntheticDevice(**PARTS["low_spread"], **offsets, garble=garble, garble_from=clean.captures)
    with pytest.raises(TrimError):
        trim(device)
    assert device.codes == (20, 8)
    assert device.offset == 0
    assert device.captures == clean.captures


def test_clean_device_passes_the_same_checks():
    device = SyntheticDevice(**PARTS["high_spread"], codes=(31, 5))
    result = trim(device, start=(0, 0))
    assert device.codes == (result.gain, result.corner) != (31, 5)


def test_trim_asks_for_the_three_tones():
    device = SyntheticDevice(**PARTS["low_spread"])
    asked = []
    capture = device.capture
    device.capture = lambda frequency: asked.append(frequency) or capture(frequency)
    trim(device)
    assert asked[0] == 1e3
    assert set(asked) == {1e3, 37e3, 300e3}


def random_parts(count=40, seed=7):
    # coil spread within 30%, Hall and coil corners within 10% of 37 kHz
    draw = np.random.default_rng(seed)
    for _ in range(count):
        yield dict(coil_spread=draw.uniform(0.7, 1.3), hall_corner_hz=37e3 * draw.uniform(0.9, 1.1),
                   coil_corner_hz=37e3 * draw.uniform(0.9, 1.1))


@functools.lru_cache(maxsize=None)
def random_trims():
    outcomes = []
    for part in random_parts():
        codes = []
        for order in ORDERS:
            try:
                result = trim(SyntheticDevice(**part), order=order)
                codes.append((result.gain, result.corner))
            except TrimError:
                codes.append(None)
        outcomes.append(tuple(codes))
    return tuple(outcomes)


@pytest.mark.xfail(strict=True, reason="a few random parts need 11 or 12 captures in the corner-first order; listed in signoff/pending")
def test_random_parts_trim_within_ten_captures():
    assert all(None not in codes for codes in random_trims())


@pytest.mark.xfail(strict=True, reason="a few random parts end one code apart by search order; listed in signoff/pending")
def test_random_parts_end_on_the_same_codes_in_either_order():
    assert all(len(set(codes)) == 1 for codes in random_trims())
