"""Output amplifier leaf bench: gain errors against the resistor units' ideal gain."""

import pytest

from benches.outamp_gain_post import errors, ideal_gain, read_values

UNITS = {"r_fb_ohm": 50e3, "r_fix_ohm": 56.25e3, "r_arm_ohm": 55.8e3, "r_leg_ohm": 55.8e3}


def log(gc0=0.88, gc63=4.40, **resistors):
    values = {**UNITS, **resistors}
    lines = [f"{name} = {value}" for name, value in values.items()]
    lines += [f"gain_gc0 = {gc0}", f"gain_gc63 = {gc63}", "Note: Simulation executed"]
    return "\n".join(lines)


def test_exact_r2r_ladder_gives_the_binary_law():
    # legs of exactly twice the arm: code c adds c / (64 R) to the fixed leg's conductance
    values = read_values(log())
    fixed = 200e3 / 225e3
    assert ideal_gain(values, 0) == pytest.approx(fixed)
    assert ideal_gain(values, 63) == pytest.approx(fixed + 200e3 * 63 / (64 * 55.8e3))
    assert ideal_gain(values, 32) == pytest.approx(fixed + 200e3 / (2 * 55.8e3))
    assert ideal_gain(values, 1) == pytest.approx(fixed + 200e3 / (64 * 55.8e3))


def test_short_legs_raise_the_top_code():
    # each leg 1% short: the ladder draws more than the binary law, code 0 is unchanged
    values = read_values(log(r_leg_ohm=55.8e3 * 0.99))
    assert ideal_gain(values, 0) == pytest.approx(200e3 / 225e3)
    assert ideal_gain(values, 63) > ideal_gain(read_values(log()), 63)


def test_errors_in_percent_and_the_larger_one_is_kept_in_either_order():
    values = read_values(log())
    ideal0, ideal63 = ideal_gain(values, 0), ideal_gain(values, 63)
    low, high, worst = errors(read_values(log(gc0=ideal0 * 0.99, gc63=ideal63 * 0.98)))
    assert low == pytest.approx(-1.0)
    assert high == pytest.approx(-2.0)
    assert worst == pytest.approx(-2.0)
    low, high, worst = errors(read_values(log(gc0=ideal0 * 0.98, gc63=ideal63 * 0.99)))
    assert worst == pytest.approx(-2.0)
    assert low == pytest.approx(-2.0)


def test_a_gain_twice_the_ideal_reads_plus_one_hundred():
    values = read_values(log())
    _, high, worst = errors(read_values(log(gc63=2 * ideal_gain(values, 63))))
    assert high == pytest.approx(100.0)
    assert worst == pytest.approx(100.0)


def test_an_inverted_output_reads_minus_two_hundred():
    values = read_values(log())
    low, _, worst = errors(read_values(log(gc0=-ideal_gain(values, 0))))
    assert low == pytest.approx(-200.0)
    assert worst == pytest.approx(-200.0)


def test_a_value_that_is_no_resistance_or_not_finite_fails():
    with pytest.raises(ValueError, match="r_fb_ohm"):
        read_values(log(r_fb_ohm=-50e3))
    with pytest.raises(ValueError, match="gain_gc63"):
        read_values(log(gc63="nan"))


def test_a_missing_or_garbled_value_fails():
    with pytest.raises(ValueError, match="r_arm_ohm"):
        read_values(log().replace("r_arm_ohm", "r_arms"))
    with pytest.raises(ValueError, match="gain_gc0"):
        read_values("\n".join(line for line in log().splitlines() if not line.startswith("gain_gc0")))
    with pytest.raises(ValueError, match="unparsed"):
        read_values(log().replace("gain_gc0 = 0.88", "gain_gc0 = 0.8.8"))
    with pytest.raises(ValueError, match="twice"):
        read_values(log() + "\ngain_gc0 = 0.9")
