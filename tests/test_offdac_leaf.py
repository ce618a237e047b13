"""Offset DAC leaf bench: span and code steps from the bit currents."""

import pytest

from benches.offdac_leaf_post import read_currents, steps


def log(zero=0.1, bits=(5, 10, 20, 40, 80, 160, 320), full=None):
    lines = [f"dac_na_zero = {zero}"]
    lines += [f"dac_na_bit{bit} = {zero + value}" for bit, value in enumerate(bits)]
    lines.append(f"dac_na_full = {zero + (sum(bits) if full is None else full)}")
    return "\n".join(lines)


def test_ideal_binary_steps_are_one_lsb():
    span, largest, smallest = steps(read_currents(log()))
    assert span == pytest.approx(635)
    assert largest == pytest.approx(1.0)
    assert smallest == pytest.approx(1.0)


def test_large_msb_gives_largest_step_at_the_major_carry():
    # bit 6 at 330 nA: span 645 nA, LSB 5.079 nA, carry step (330 - 315) / LSB
    span, largest, smallest = steps(read_currents(log(bits=(5, 10, 20, 40, 80, 160, 330))))
    assert span == pytest.approx(645)
    assert largest == pytest.approx(15 / (645 / 127))
    assert smallest == pytest.approx(5 / (645 / 127))


def test_small_msb_gives_smallest_step_and_order_does_not_matter():
    # bit 6 short by 10 nA: the carry step falls below one LSB, bit 5 long gives the largest
    span, largest, smallest = steps(read_currents(log(bits=(5, 10, 20, 40, 80, 170, 310))))
    lsb = span / 127
    assert largest == pytest.approx((170 - 155) / lsb)
    assert smallest == pytest.approx((310 - 325) / lsb)
    assert smallest < 0 < largest


def test_zero_current_is_taken_off_every_bit():
    span, largest, _ = steps(read_currents(log(zero=50)))
    assert span == pytest.approx(635)
    assert largest == pytest.approx(1.0)


def test_missing_bit_fails():
    text = "\n".join(line for line in log().splitlines() if "bit3" not in line)
    with pytest.raises(ValueError, match="dac_na_bit3"):
        read_currents(text)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        read_currents(log().replace("dac_na_bit2 = 20.1", "dac_na_bit2 = nan!"))


def test_full_code_below_zero_code_fails():
    with pytest.raises(ValueError, match="full code"):
        steps(read_currents(log(full=-5)))
