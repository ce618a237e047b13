import pytest

from benches.offset_bench import (
    BITS,
    DAC_KEYS,
    TRIM_KEYS,
    OffsetError,
    dac_figures,
    dac_lines,
    dac_outputs,
    largest_step,
    read_log,
    span,
    trim_figures,
    trim_lines,
)

STEP = 0.96e-3
SENSITIVITY = 0.040


def trim_log(offset=8e-3, code=-8, residual=0.3e-3, held=(0.5e-3, -0.6e-3),
             sensitivities=(SENSITIVITY, 0.0401, 0.0391), step=STEP):
    lines = [f"offset: sensitivity 27 {sensitivities[0]}", f"offset: v0 {offset}", f"offset: step {step}",
             f"offset: first {code} {residual * 2}", f"offset: final {code} {residual}",
             f"offset: sensitivity -40 {sensitivities[1]}", f"offset: held -40 {held[0]}",
             f"offset: sensitivity 125 {sensitivities[2]}", f"offset: held 125 {held[1]}"]
    return "ngspice chatter\n" + "\n".join(lines) + "\n"


def dac_log(offset=8e-3, weights=None, negative=None):
    weights = weights or [bit * STEP for bit in BITS]
    negative = -64 * STEP if negative is None else negative
    lines = [f"offset: sensitivity 27 {SENSITIVITY}", f"offset: v0 {offset}"]
    lines += [f"offset: code {bit} {offset + weight}" for bit, weight in zip(BITS, weights)]
    lines.append(f"offset: code -64 {offset + negative}")
    return "\n".join(lines) + "\n"


# known answers of the trim

def test_trim_figures():
    result = trim_figures(read_log(trim_log(), TRIM_KEYS))
    assert result["before_a"] == pytest.approx(8e-3 / SENSITIVITY)
    assert result["after_ma"] == pytest.approx(0.3e-3 / SENSITIVITY * 1e3)
    assert result["code"] == -8


def test_drift_uses_each_temperature_sensitivity():
    result = trim_figures(read_log(trim_log(), TRIM_KEYS))
    trimmed = 0.3e-3 / SENSITIVITY
    assert result["drift_ma"] == pytest.approx(abs(-0.6e-3 / 0.0391 - trimmed) * 1e3)


def test_drift_takes_the_worse_temperature_in_either_order():
    trimmed = 0.3e-3 / SENSITIVITY
    cold_worse = trim_figures(read_log(trim_log(held=(-1.2e-3, 0.4e-3)), TRIM_KEYS))["drift_ma"]
    hot_worse = trim_figures(read_log(trim_log(held=(0.4e-3, -1.2e-3)), TRIM_KEYS))["drift_ma"]
    assert cold_worse == pytest.approx(abs(-1.2e-3 / 0.0401 - trimmed) * 1e3)
    assert hot_worse == pytest.approx(abs(-1.2e-3 / 0.0391 - trimmed) * 1e3)


def test_before_trim_reads_a_negative_offset_as_its_size():
    assert trim_figures(read_log(trim_log(offset=-20e-3), TRIM_KEYS))["before_a"] == pytest.approx(0.5)


# known answers of the DAC

def test_binary_dac():
    result = dac_figures(read_log(dac_log(), DAC_KEYS))
    assert result["step_max_ma"] == pytest.approx(STEP / SENSITIVITY * 1e3, rel=1e-9)
    assert result["span_a"] == pytest.approx(127 * STEP / SENSITIVITY, rel=1e-9)


def test_heavy_top_bit_makes_the_largest_step_at_mid_scale():
    weights = [bit * STEP for bit in BITS]
    weights[-1] = 66 * STEP
    outputs = dac_outputs(0.0, weights, -66 * STEP)
    assert largest_step(outputs) == pytest.approx(3 * STEP)
    assert outputs[64] - outputs[63] == pytest.approx(3 * STEP)


def test_light_top_bit_steps_back_and_counts_by_its_size():
    weights = [bit * STEP for bit in BITS]
    weights[-1] = 62 * STEP
    outputs = dac_outputs(0.0, weights, -62 * STEP)
    assert outputs[64] - outputs[63] == pytest.approx(-STEP)
    assert largest_step(outputs) == pytest.approx(STEP)


def test_negative_codes_follow_the_measured_top_bit():
    weights = [bit * STEP for bit in BITS]
    outputs = dac_outputs(1e-3, weights, -32 * STEP)
    assert outputs[-64] == pytest.approx(1e-3 - 32 * STEP)
    assert outputs[-1] == pytest.approx(1e-3 - 0.5 * STEP)


def test_span_is_the_shorter_reach_in_either_order():
    weights = [bit * STEP for bit in BITS]
    short_negative = dac_outputs(0.0, weights, -0.5 * 64 * STEP)
    short_positive = dac_outputs(0.0, [0.5 * weight for weight in weights], -64 * STEP)
    assert span(short_negative) == pytest.approx(0.5 * 127 * STEP)
    assert span(short_positive) == pytest.approx(0.5 * 127 * STEP)


# the decks

def test_trim_deck_sets_and_corrects_the_code_then_holds_it():
    text = "\n".join(trim_lines())
    assert text.count("alter vocode dc = $code") == 2
    assert "floor(-($v0)/0.00098 + 0.5)" in text
    assert "let step = ($residual - ($v0))/$code" in text
    assert text.index("option temp=-40") > text.rindex("alter vocode dc = $code")


def test_dac_deck_weighs_every_bit_and_both_signs():
    text = "\n".join(dac_lines())
    for bit in BITS:
        assert f"alter vocode dc={bit}\n" in text
    assert "alter vocode dc=-64\n" in text


# missing or garbled input

def test_missing_line_fails():
    with pytest.raises(OffsetError, match="held 125"):
        read_log(trim_log().replace("offset: held 125", "offset: cold 125"), TRIM_KEYS)


def test_missing_bit_fails():
    with pytest.raises(OffsetError, match="code 16"):
        read_log(dac_log().replace("offset: code 16 ", "offset: code 17 "), DAC_KEYS)


def test_garbled_value_fails():
    with pytest.raises(OffsetError, match="not a number"):
        read_log(trim_log().replace("offset: v0 0.008", "offset: v0 0.008x"), TRIM_KEYS)


def test_value_that_is_not_finite_fails():
    with pytest.raises(OffsetError, match="not finite"):
        read_log(trim_log(residual=float("nan")), TRIM_KEYS)


def test_a_sensitivity_of_the_wrong_sign_fails():
    with pytest.raises(OffsetError, match="not positive"):
        trim_figures(read_log(trim_log(sensitivities=(-SENSITIVITY, 0.0401, 0.0391)), TRIM_KEYS))


def test_a_step_that_lowers_the_output_fails():
    with pytest.raises(OffsetError, match="does not raise"):
        trim_figures(read_log(trim_log(step=-STEP), TRIM_KEYS))


def test_dead_top_bit_fails():
    weights = [bit * STEP for bit in BITS]
    weights[-1] = 0.0
    with pytest.raises(OffsetError, match="top bit"):
        dac_outputs(0.0, weights, -64 * STEP)
