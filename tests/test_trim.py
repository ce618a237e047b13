"""Trim procedure tests"""

import functools
import math

import numpy as np
import pytest

from trim import SyntheticDevice, TrimError, ripple_db, trim
from trim.device import GARBLES

BAND = np.unique(np.concatenate((np.logspace(2, math.log10(500e3), 300), [1e3])))

# coil spread, Hall corner at code 8, coil corner
PARTS = {
    "low_spread": dict(coil_spread=0.7, hall_corner_hz=35e3, coil_corner_hz=38e3),
    "high_spread": dict(coil_spread=1.3, hall_corner_hz=39e3, coil_corner_hz=36e3),
}
ORDERS = [("gain", "corner"), ("corner", "gain")]
STARTS = [None, (0, 0), (63, 15)]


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
    device = SyntheticDevice(**PARTS["low_spread"])
    with pytest.raises(TrimError):
        trim(device, start=(0, 0), max_captures=3)
    assert device.codes == (20, 8)


# garbled captures

@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("garble_from", [1, 4])
def test_garbled_capture_fails_and_restores(garble, garble_from):
    device = SyntheticDevice(**PARTS["high_spread"], codes=(31, 5), garble=garble, garble_from=garble_from)
    with pytest.raises(TrimError):
        trim(device, start=(0, 0))
    assert device.codes == (31, 5)
    assert device.captures == garble_from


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
