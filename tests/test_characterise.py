from pathlib import Path

import numpy as np
import pytest

from model.characterise import (
    OFFSET_CODES,
    Bench,
    FitError,
    amplifier_deck,
    amplifier_levels_deck,
    bit_weights,
    extract,
    fit_amplifier,
    fit_limit,
    fit_noise,
    fit_offset,
    fit_stage,
    law,
    level_nodesets,
    offset_label,
    read_levels,
    read_op,
    soft_limit,
    split_poles,
)
from trim.spice_device import SimulationError
from trim.wrdata import RecordError

FREQUENCY = np.logspace(1, 7.3, 127)
S = 2j * np.pi * FREQUENCY


def stage(gain, tau, zero, late):
    return gain * (1 + S * zero) / ((1 + S * tau) * (1 + S * late))


def amplifier(gain, b1, b2):
    return gain / (1 + b1 * S + b2 * S * S)


# Fits on synthetic block responses

def test_stage_fit_recovers_gain_and_time_constants():
    gain, tau, zero, late, residual = fit_stage(FREQUENCY, stage(1.99, 4.44e-6, 11e-9, 5.4e-9))
    assert gain == pytest.approx(1.99, rel=1e-4)
    assert tau == pytest.approx(4.44e-6, rel=1e-4)
    assert zero == pytest.approx(11e-9, rel=1e-3)
    assert late == pytest.approx(5.4e-9, rel=1e-3)
    assert residual < 1e-6


def test_stage_fit_keeps_an_inverting_gain():
    gain, tau, *_ = fit_stage(FREQUENCY, stage(-2.0, 3e-6, 0, 1e-9))
    assert gain == pytest.approx(-2.0, rel=1e-4)
    assert tau == pytest.approx(3e-6, rel=1e-4)


def test_split_poles_gives_the_slow_pole_first_either_way():
    slow, fast = 4e-6, 5e-9
    assert split_poles(slow + fast, slow * fast) == pytest.approx((slow, fast))
    assert split_poles(fast + slow, fast * slow) == pytest.approx((slow, fast))
    assert split_poles(3e-6, 0.0) == (3e-6, 0.0)
    with pytest.raises(FitError):
        split_poles(1e-6, 1e-12)
    with pytest.raises(FitError):
        split_poles(-1e-6, 0)


def test_stage_fit_refuses_a_resonance():
    resonant = 2 / (1 + S * 1e-7 + (S * 2e-7) ** 2) / (1 + S * 4e-6)
    with pytest.raises(FitError):
        fit_stage(FREQUENCY, resonant)


def test_stage_fit_refuses_garbled_input():
    response = stage(2, 4e-6, 0, 1e-9)
    response[40] = np.nan
    with pytest.raises(FitError):
        fit_stage(FREQUENCY, response)
    with pytest.raises(FitError):
        fit_stage(FREQUENCY[:5], stage(2, 4e-6, 0, 1e-9)[:5])
    with pytest.raises(FitError):
        fit_stage(FREQUENCY, stage(2, 4e-6, 0, 1e-9)[:-1])


def test_amplifier_fit_recovers_gain_and_poles():
    gain, b1, b2, residual = fit_amplifier(FREQUENCY, amplifier(2.21, 5.4e-8, 1.27e-15))
    assert gain == pytest.approx(2.21, rel=1e-4)
    assert b1 == pytest.approx(5.4e-8, rel=1e-3)
    assert b2 == pytest.approx(1.27e-15, rel=1e-3)
    assert residual < 1e-6


def test_amplifier_fit_refuses_a_right_half_plane_pole():
    with pytest.raises(FitError):
        fit_amplifier(FREQUENCY, amplifier(2.0, -5e-8, 1e-15))


def test_noise_fit_recovers_white_flicker_and_exponent():
    density = 1.3e-14 + 1.0e-11 / FREQUENCY ** 1.15
    white, flicker, exponent, residual = fit_noise(FREQUENCY, density)
    assert white == pytest.approx(1.3e-14, rel=1e-3)
    assert flicker == pytest.approx(1.0e-11, rel=1e-2)
    assert exponent == pytest.approx(1.15, abs=0.005)
    assert residual < 1e-3


def test_noise_fit_with_a_given_exponent():
    density = 4e-14 + 2e-10 / FREQUENCY
    white, flicker, exponent, _ = fit_noise(FREQUENCY, density, exponent=1.0)
    assert (white, flicker, exponent) == pytest.approx((4e-14, 2e-10, 1.0), rel=1e-6)


def test_noise_fit_refuses_garbled_density():
    density = 1e-14 + 1e-11 / FREQUENCY
    density[10] = -1e-14
    with pytest.raises(FitError):
        fit_noise(FREQUENCY, density)
    with pytest.raises(FitError):
        fit_noise(FREQUENCY, 1e-14 * (1 + np.sin(FREQUENCY) ** 2) ** 4)


def test_limit_fit_recovers_a_soft_limit():
    voltage = np.linspace(-1, 1, 201)
    current = soft_limit(voltage, 27.6e-6, 20.3e-6, 6.0) + 0.3e-6
    gm, limit, knee, residual = fit_limit(voltage, current)
    assert gm == pytest.approx(27.6e-6, rel=2e-3)
    assert limit == pytest.approx(20.3e-6, rel=1e-2)
    assert knee == pytest.approx(6.0, abs=0.25)
    assert residual < 2e-3


def test_limit_fit_refuses_a_falling_or_one_sided_sweep():
    voltage = np.linspace(-1, 1, 201)
    with pytest.raises(FitError):
        fit_limit(voltage, -soft_limit(voltage, 27e-6, 20e-6, 4))
    half = voltage[voltage >= -0.01]
    with pytest.raises(FitError):
        fit_limit(half, soft_limit(half, 27e-6, 20e-6, 4))
    with pytest.raises(FitError):
        fit_limit(voltage, np.where(voltage > 0.5, np.nan, voltage * 1e-5))


def test_bit_weights_and_law():
    values = {0: 0.88, 1: 0.94, 2: 0.99, 4: 1.10, 8: 1.33, 16: 1.77, 32: 2.66}
    base, steps = bit_weights(values)
    assert base == 0.88
    assert steps == pytest.approx([0.06, 0.11, 0.22, 0.45, 0.89, 1.78])
    assert law(base, steps, 0) == 0.88
    assert law(base, steps, 0b101000) == pytest.approx(0.88 + 0.45 + 1.78)
    assert law(base, steps, 63) == pytest.approx(0.88 + sum(steps))


def offset_outputs(step, base=0.0, bit_errors=None):
    """Differential output at each offset code, with each magnitude bit off by its error in steps."""
    bit_errors = bit_errors or {}
    outputs = {}
    for code in OFFSET_CODES:
        magnitude = sum((1 << bit) + bit_errors.get(1 << bit, 0) for bit in range(7) if abs(code) >> bit & 1)
        outputs[code] = base + (1 if code >= 0 else -1) * magnitude * step
    return outputs


def test_offset_fit_recovers_the_step():
    step, worst = fit_offset(offset_outputs(0.98e-3, base=-2.1e-3))
    assert step == pytest.approx(0.98e-3, rel=1e-9)
    assert abs(worst) < 1e-9


def test_offset_fit_finds_the_worst_code_in_either_order():
    # The slope through code 0 moves by the codes' errors times the codes over 9557, the sum of the codes squared.
    _, worst = fit_offset(offset_outputs(1.1e-3, bit_errors={2: 0.2, 32: -0.3}))
    assert worst == pytest.approx((32 - 0.3) / (1 - 9.2 / 9557) - 32, abs=1e-9)
    _, worst = fit_offset(offset_outputs(1.1e-3, bit_errors={2: -0.3, 32: 0.2}))
    assert worst == pytest.approx((2 - 0.3) / (1 + 5.8 / 9557) - 2, abs=1e-9)


def test_offset_fit_refuses_a_swapped_sign():
    outputs = {code: -value for code, value in offset_outputs(0.98e-3).items()}
    with pytest.raises(FitError, match="not up"):
        fit_offset(outputs)


def test_offset_fit_refuses_bits_that_are_not_binary():
    with pytest.raises(FitError, match="code \\+8"):
        fit_offset(offset_outputs(0.98e-3, bit_errors={8: 0.8}))
    with pytest.raises(FitError, match="code \\+1 "):
        fit_offset(offset_outputs(0.98e-3, bit_errors={1: 0.55}))
    with pytest.raises(FitError, match="code \\+4"):
        fit_offset(offset_outputs(0.98e-3, bit_errors={4: -4}))


def test_offset_fit_refuses_a_sign_bit_that_does_not_mirror():
    # The off bits leak into the positive side, so code 0 sits two steps up and -64 is four steps short.
    outputs = {code: value + 2 * 0.98e-3 * (code >= 0) for code, value in offset_outputs(0.98e-3).items()}
    with pytest.raises(FitError, match="code -64"):
        fit_offset(outputs)
    outputs = offset_outputs(0.98e-3)
    outputs[-64] = outputs[64]
    with pytest.raises(FitError):
        fit_offset(outputs)


def test_offset_fit_refuses_a_missing_or_garbled_code():
    outputs = offset_outputs(0.98e-3)
    del outputs[16]
    with pytest.raises(FitError, match="no output at code 16"):
        fit_offset(outputs)
    outputs = offset_outputs(0.98e-3)
    outputs[-64] = float("nan")
    with pytest.raises(FitError):
        fit_offset(outputs)


# Records

def test_read_op(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" vdd idd_core v_iref\n 1.8 2.0e-4 8.3e-1\n")
    assert read_op(path) == {"vdd": 1.8, "idd_core": 2.0e-4, "v_iref": 0.83}
    path.write_text(" vdd idd_core\n 1.8 nan\n")
    with pytest.raises(RecordError):
        read_op(path)
    path.write_text(" vdd idd_core\n 1.8\n")
    with pytest.raises(RecordError):
        read_op(path)
    with pytest.raises(RecordError):
        read_op(tmp_path / "missing.txt")


# Bench conditions

@pytest.mark.parametrize("temperature, vdd, same", [(27, 1.8, True), (125, 1.62, False), (27, 1.62, False),
                                                     (-40, 1.8, False), (27.0, 1.98, False)])
def test_corner_at_the_trim_conditions(temperature, vdd, same):
    bench = Bench(Path("h.spice"), Path("n.spice"), Path("."), "c", vdd, temperature)
    assert bench.at_trim_conditions() is same


# Amplifier levels

LEVELS_LOG = """Circuit: levels
Trying gmin =   1.0000E-03 Note: One successful gmin step
levels: other -127
vcm = 1.0006e+00
xout.xcore.zp = 1.1163e+00
xout.xcoil.gb0 = 0.0000e+00
xout.xrfp1.rb = 1.0057e+00
vddo#branch = -3.1e-04
levels: other 127
vcm = 1.0006e+00
xout.xcore.zp = 1.0998e+00
xout.xcoil.gb0 = 0.0000e+00
xout.xrfp1.rb = 1.0060e+00
vddo#branch = -3.1e-04
"""


def test_levels_are_read_per_operating_point_without_branch_currents():
    negative, positive = read_levels(LEVELS_LOG, 2)
    assert negative == {"vcm": 1.0006, "xout.xcore.zp": 1.1163, "xout.xcoil.gb0": 0.0, "xout.xrfp1.rb": 1.0057}
    assert positive["xout.xcore.zp"] == pytest.approx(1.0998)


@pytest.mark.parametrize("log", ["", "levels: nominal\n", LEVELS_LOG.replace("1.1163e+00", "1.1l63")])
def test_levels_missing_or_garbled_fail(log):
    with pytest.raises(SimulationError):
        read_levels(log, 2)


def test_level_nodesets_leave_out_the_code_logic():
    nominal = {"vcm": 1.0006, "xout.xcore.zp": 1.1102, "xout.xcoil.gb0": 1.8, "xout.xrfp1.rb": 1.0058}
    lines = level_nodesets(nominal, read_levels(LEVELS_LOG, 2))
    assert lines == [".nodeset v(vcm)=1.0006 v(xout.xcore.zp)=1.1102"]


def test_amplifier_deck_takes_the_nodesets_before_its_analyses():
    plain = amplifier_deck("h.spice", "n.spice", None, None, 24)
    started = amplifier_deck("h.spice", "n.spice", None, None, 24, [".nodeset v(vcm)=1.0006"])
    assert ".nodeset v(vcm)=1.0006" not in plain
    assert started.index(".nodeset v(vcm)=1.0006") < started.index(".control")
    assert started.replace(".nodeset v(vcm)=1.0006\n", "") == plain


def test_levels_deck_at_other_codes_flips_every_gain_bit_and_both_offset_signs():
    deck = amplifier_levels_deck("h.spice", "n.spice", 27, 1.8, 24, others=True)
    assert " gb0=1 gb1=1 gb2=1 gb3=0 gb4=0 gb5=1 " in deck
    assert " ob0=1 ob1=1 ob2=1 ob3=1 ob4=1 ob5=1 ob6=1 ob7=1 " in deck
    assert deck.count("\nop\n") == 2 and "alter voc7 dc = 0" in deck
    nominal = amplifier_levels_deck("h.spice", "n.spice", 27, 1.8, 24)
    assert " gb0=0 gb1=0 gb2=0 gb3=1 gb4=1 gb5=0 " in nominal and nominal.count("\nop\n") == 1


def _complex(path, name, response):
    rows = [f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(FREQUENCY, response)]
    path.write_text(f" frequency {name} {name}\n" + "\n".join(rows) + "\n")


def _real(path, names, columns):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def synthetic_blocks(folder, gain_code, corner_code):
    """Records of the three block runs for known parameters, as ngspice's wrdata writes them."""
    taus = {0: 3.6e-6, 1: 3.7e-6, 2: 3.82e-6, 4: 4.05e-6, 8: 4.52e-6}
    taus[corner_code] = 3.6e-6 + sum(taus[1 << bit] - 3.6e-6 for bit in range(4) if corner_code >> bit & 1)
    for code, tau in taus.items():
        _complex(folder / f"hall_{code}.txt", "v(vhp)-v(vhn)", stage(1.99, tau, 11e-9, 5e-9))
    _complex(folder / "coil.txt", "v(vcp)-v(vcn)", stage(1.98, 4.5e-6, 11e-9, 5e-9))
    weights = {0: 0.88, 1: 0.94, 2: 0.99, 4: 1.10, 8: 1.33, 16: 1.77, 32: 2.66}
    weights[63] = 0.88 + sum(weights[1 << bit] - 0.88 for bit in range(6))
    weights[gain_code] = 0.88 + sum(weights[1 << bit] - 0.88 for bit in range(6) if gain_code >> bit & 1)
    for code, weight in weights.items():
        b1 = 4.6e-8 + 1.6e-8 * code / 63
        _complex(folder / f"coil_gain_{code}.txt", "v(outp)-v(outn)", amplifier(weight, b1, 1.0e-15))
    b1 = 4.6e-8 + 1.6e-8 * gain_code / 63
    _complex(folder / "hall_gain.txt", "v(outp)-v(outn)", amplifier(1.99, b1, 1.0e-15))
    voltage = np.linspace(-1, 1, 201)
    current = soft_limit(voltage, 27.6e-6, 20e-6, 6.0)
    _real(folder / "limit.txt", ["time", "v(vd)", "i(vshort)"], [(voltage + 1) * 1e-3, voltage, current + 0.1e-6])
    _real(folder / "limit_common.txt", ["vdd", "i_common"], [[1.8], [0.4e-6]])
    _real(folder / "core_op.txt", ["vdd", "idd_core", "vcm_bias", "v_iref"], [[1.8], [2.0e-4], [1.0], [0.83]])
    _real(folder / "amp_op.txt", ["vdd", "idd_amp", "vcm_out"], [[1.8], [4.8e-4], [1.01]])
    for code, output in offset_outputs(0.97e-3, base=0.4e-3, bit_errors={2: 0.1}).items():
        _real(folder / f"offset_{offset_label(code)}.txt", ["vdd", "offset_out"], [[1.8], [output]])
    white = (1.3e-14 + 1e-11 / FREQUENCY) * np.abs((1 + S * 11e-9) / ((1 + S * taus[corner_code]) * (1 + S * 5e-9))) ** 2
    _real(folder / "noise_hall.txt", ["frequency", "onoise_spectrum"], [FREQUENCY, np.sqrt(white)])
    white = (1.2e-14 + 2e-11 / FREQUENCY) * np.abs((1 + S * 11e-9) / ((1 + S * 4.5e-6) * (1 + S * 5e-9))) ** 2
    _real(folder / "noise_coil.txt", ["frequency", "onoise_spectrum"], [FREQUENCY, np.sqrt(white)])
    for code, level in ((0, 3.4e-14), (63, 6.7e-14)):
        b1 = 4.6e-8 + 1.6e-8 * code / 63
        density = (level + 1e-10 / FREQUENCY ** 1.16) / np.abs(1 + b1 * S + 1.0e-15 * S * S) ** 2
        _real(folder / f"noise_out_{code}.txt", ["frequency", "onoise_spectrum"], [FREQUENCY, np.sqrt(density)])


def test_extract_recovers_every_parameter(tmp_path):
    synthetic_blocks(tmp_path, 24, 7)
    params = extract(tmp_path, 24, 7)
    expected = {
        "idd": 6.8e-4, "iref_resistance": 83e3, "coil_bias_resistance": 250e3, "vcm": 1.0, "out_common": 1.01,
        "hall_gain": 1.99, "hall_tau0": 3.6e-6, "hall_tau_bit0": 0.1e-6, "hall_tau_bit1": 0.22e-6,
        "hall_tau_bit2": 0.45e-6, "hall_tau_bit3": 0.92e-6, "hall_zero_tau": 11e-9, "hall_late_tau": 5e-9,
        "coil_gm": 27.6e-6, "coil_limit": 20e-6, "coil_loss": 27.6e-6 / 1.98, "coil_cap": 4.5e-6 * 27.6e-6 / 1.98,
        "coil_zero_tau": 11e-9, "coil_late_tau": 5e-9,
        "out_hall_weight": 1.99, "out_coil_weight0": 0.88, "out_coil_bit0": 0.06, "out_coil_bit5": 1.78,
        "out_b1_low": 4.6e-8, "out_b1_high": 6.2e-8, "out_b2_low": 1.0e-15, "out_b2_high": 1.0e-15,
        "hall_white": 1.3e-14, "coil_white": 1.2e-14, "coil_flicker": 2e-11,
        "out_white_low": 3.4e-14, "out_white_high": 6.7e-14, "out_flicker_high": 1e-10,
        "offset_step": 0.97e-3,
    }
    for name, value in expected.items():
        assert params[name] == pytest.approx(value, rel=0.01), name
    assert params["coil_knee"] == pytest.approx(6.0, abs=0.25)
    assert params["out_flicker_exponent"] == pytest.approx(1.16, abs=0.01)


@pytest.mark.parametrize("record", ["coil_gain_16.txt", "offset_m64.txt"])
def test_extract_fails_on_a_missing_record(tmp_path, record):
    synthetic_blocks(tmp_path, 24, 7)
    (tmp_path / record).unlink()
    with pytest.raises(RecordError):
        extract(tmp_path, 24, 7)


def test_extract_fails_on_a_garbled_offset_record(tmp_path):
    synthetic_blocks(tmp_path, 24, 7)
    (tmp_path / "offset_8.txt").write_text(" vdd offset_out\n 1.8 -\n")
    with pytest.raises(RecordError):
        extract(tmp_path, 24, 7)
