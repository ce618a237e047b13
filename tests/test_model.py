import math
from pathlib import Path

import numpy as np
import pytest

from benches.model_bench import error_db
from model.characterise import compile_model, read_op, soft_limit, write_card
from trim.spice_device import SimulationError, run_ngspice
from trim.wrdata import read_complex, read_series

PARAMS = {
    "idd": 0.7e-3, "iref_resistance": 83e3, "coil_bias_resistance": 250e3, "vcm": 1.0, "out_common": 1.01,
    "hall_gain": 2.0, "hall_tau0": 3.6e-6, "hall_tau_bit0": 0.1e-6, "hall_tau_bit1": 0.2e-6,
    "hall_tau_bit2": 0.4e-6, "hall_tau_bit3": 0.8e-6, "hall_zero_tau": 10e-9, "hall_late_tau": 5e-9,
    "hall_white": 1e-14, "hall_flicker": 0, "coil_gm": 27e-6, "coil_limit": 20e-6, "coil_knee": 6,
    "coil_loss": 13.5e-6, "coil_cap": 60e-12, "coil_zero_tau": 0, "coil_late_tau": 4e-9, "coil_white": 0,
    "coil_flicker": 0, "out_hall_weight": 2.0, "out_coil_weight0": 0.9, "out_coil_bit0": 0.05,
    "out_coil_bit1": 0.1, "out_coil_bit2": 0.2, "out_coil_bit3": 0.4, "out_coil_bit4": 0.8,
    "out_coil_bit5": 1.6, "out_b1_low": 4e-8, "out_b1_high": 7e-8, "out_b2_low": 1e-15, "out_b2_high": 2e-15,
    "out_white_low": 0, "out_white_high": 0, "out_flicker_low": 0, "out_flicker_high": 0, "offset_step": 1.1e-3,
}
PINS = "vdd 0 iref hp hn cp cn outp outn fc0 fc1 fc2 fc3 gc0 gc1 gc2 gc3 gc4 gc5 oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 en"
IDLE_INPUTS = "vhp hp 0 1.0\nvhn hn 0 1.0\nvcp cp 0 1.0\nvcn cn 0 1.0"


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    print("compiling the model with OpenVAF", flush=True)
    return folder, compile_model(folder), write_card(PARAMS, folder / "card.spice", "test card")


def deck(osdi, card, gain_code, corner_code, drive, analysis, record, offset_code=0, enable=1,
         vectors="v(outp)-v(outn)", extra=(), sources=None):
    magnitude = abs(offset_code)
    levels = {f"fc{bit}": corner_code >> bit & 1 for bit in range(4)}
    levels.update({f"gc{bit}": gain_code >> bit & 1 for bit in range(6)})
    levels.update({f"oc{bit}": magnitude >> bit & 1 for bit in range(7)})
    levels.update({"oc7": int(offset_code < 0), "en": enable})
    pins = {pin: f"{1.8 * level:g}" for pin, level in levels.items()}
    pins.update(sources or {})
    return "\n".join([
        "* model equations", f'.include "{card}"', "vdd vdd 0 1.8", "vref iref 0 0.7",
        *(f"v{pin} {pin} 0 {source}" for pin, source in pins.items()), drive, *extra,
        f"xdut {PINS} ortblend", ".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=8", analysis, f"wrdata {record} {vectors}", ".endc", ".end", ""])


def closed_loop(s, code):
    share = code / 63
    b1 = 4e-8 + share * 3e-8
    b2 = 1e-15 + share * 1e-15
    return 1 / (1 + b1 * s + b2 * s * s)


def test_hall_path_follows_its_equation(model):
    folder, osdi, card = model
    drive = "vh hp hn dc 0 ac 1\nvhcm hn 0 1.0\nvcp cp 0 1.0\nvcn cn 0 1.0"
    run_ngspice(deck(osdi, card, 24, 5, drive, "ac dec 10 100 10meg", "hall.txt"), folder, "hall")
    frequency, response = read_complex(folder / "hall.txt")
    s = 2j * np.pi * frequency
    tau = 3.6e-6 + 0.1e-6 + 0.4e-6
    expected = 2.0 * 2.0 * (1 + s * 10e-9) / ((1 + s * tau) * (1 + s * 5e-9)) * closed_loop(s, 24)
    assert np.max(np.abs(response / expected - 1)) < 1e-3


def test_coil_path_follows_its_equation_and_gain_code(model):
    folder, osdi, card = model
    drive = "vhp hp 0 1.0\nvhn hn 0 1.0\nvc cp cn dc 0 ac 1"
    code = 0b101010
    run_ngspice(deck(osdi, card, code, 0, drive, "ac dec 10 100 10meg", "coil.txt"), folder, "coil")
    frequency, response = read_complex(folder / "coil.txt")
    s = 2j * np.pi * frequency
    weight = 0.9 + 0.1 + 0.4 + 1.6
    integrator = 27e-6 / (13.5e-6 + s * 60e-12) / (1 + s * 4e-9)
    expected = weight * integrator * closed_loop(s, code)
    assert np.max(np.abs(response / expected - 1)) < 1e-3


def test_coil_input_levels_off_at_its_limit(model):
    folder, osdi, card = model
    drive = "vhp hp 0 1.0\nvhn hn 0 1.0\nvc cp cn dc 0"
    run_ngspice(deck(osdi, card, 0, 0, drive, "dc vc -1 1 0.05", "limit.txt"), folder, "limit")
    voltage, output = read_series(folder / "limit.txt", 1)
    expected = 0.9 * soft_limit(voltage, 27e-6, 20e-6, 6) / 13.5e-6
    # ngspice's default relative tolerance bounds the agreement of a dc sweep
    assert np.all(np.abs(output - expected) <= 1e-3 * np.abs(expected) + 1e-6)
    assert output[-1] == pytest.approx(0.9 * 20e-6 / 13.5e-6 / (1 + (27 / 20) ** -6) ** (1 / 6), rel=1e-3)


@pytest.mark.parametrize("offset_code, expected_mv", [(37, 40.7), (-90, -99.0), (127, 139.7)])
def test_offset_code_moves_the_output_by_its_steps(model, offset_code, expected_mv):
    folder, osdi, card = model
    name = f"offset_{offset_code:+d}".replace("+", "p").replace("-", "m")
    analysis = "op\nlet offset_out = v(outp)-v(outn)"
    run_ngspice(deck(osdi, card, 24, 7, IDLE_INPUTS, analysis, f"{name}.txt", offset_code=offset_code,
                     vectors="offset_out"), folder, name)
    output = read_op(folder / f"{name}.txt")["offset_out"]
    print(f"offset code {offset_code:+d}: {output * 1e3:+.4f} mV", flush=True)
    assert output * 1e3 == pytest.approx(expected_mv, rel=1e-4)


def test_offset_passes_through_the_output_poles(model):
    folder, osdi, card = model

    # step oc6 at 1 us with gain code 0, whose poles are b1 = 40 ns and b2 = 1e-15 s^2
    sources = {"oc6": "pwl(0 0 1u 0 1.001u 1.8)"}
    run_ngspice(deck(osdi, card, 0, 7, IDLE_INPUTS, "tran 1n 3u 0 1n", "offset_step.txt", sources=sources),
                folder, "offset_step")
    time, output = read_series(folder / "offset_step.txt", 1)

    # compare with the underdamped step response of 1/(1 + b1 s + b2 s^2)
    natural = 1 / math.sqrt(1e-15)
    damping = 4e-8 * natural / 2
    after = np.clip(time - 1.0005e-6, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    shape = 1 - np.exp(-damping * natural * after) * (np.cos(damped * after)
                                                      + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * after))
    final = 64 * 1.1e-3
    error = np.max(np.abs(output - final * shape)) / final
    print(f"offset step response: worst error {error:.2%} of the final value", flush=True)
    assert error < 0.03
    assert output[-1] == pytest.approx(final, rel=1e-4)


def test_disabled_channel_draws_nothing_and_reads_zero(model):
    # 100 kOhm from outp to vdd shows the 1 kOhm pull to vss.
    folder, osdi, card = model
    analysis = "op\nlet idd = -i(vdd)\nlet iref_in = -i(vref)\nlet out_p = v(outp)\nlet out_n = v(outn)"
    vectors = "idd iref_in out_p out_n"
    results = {}
    for enable in (1, 0):
        name = f"enable_{enable}"
        run_ngspice(deck(osdi, card, 24, 7, IDLE_INPUTS, analysis, f"{name}.txt", offset_code=-50, enable=enable,
                         vectors=vectors, extra=["rpull outp vdd 100k"]), folder, name)
        results[enable] = read_op(folder / f"{name}.txt")
        print(f"enable {enable}: {results[enable]}", flush=True)
    on, off = results[1], results[0]
    assert on["idd"] == pytest.approx(0.7e-3 + (1.8 - on["out_p"]) / 100e3, rel=1e-3)
    assert on["iref_in"] == pytest.approx(0.7 / 83e3, rel=1e-3)
    assert on["out_p"] - on["out_n"] == pytest.approx(-50 * 1.1e-3, rel=1e-3)
    assert off["out_p"] == pytest.approx(1.8 * 1e3 / 101e3, rel=1e-3)
    assert abs(off["out_n"]) < 1e-6
    assert abs(off["idd"] - (1.8 - off["out_p"]) / 100e3) < 1e-9
    assert abs(off["iref_in"]) < 1e-9


def test_model_error_in_db():
    assert error_db(2.0, 1.0) == pytest.approx(20 * math.log10(2))
    assert error_db(1.0, 2.0) == pytest.approx(-20 * math.log10(2))
    assert error_db(-1j, 1.0) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        error_db(0.0, 1.0)
    with pytest.raises(ValueError):
        error_db(float("nan"), 1.0)


def test_a_broken_card_fails_the_run(model):
    folder, osdi, _ = model
    card = folder / "broken.spice"
    card.write_text(".model ortblend_model ortblend_va hall_gain=\n")
    with pytest.raises(SimulationError):
        run_ngspice(deck(osdi, card, 0, 0, "vc cp cn dc 0", "op", "broken.txt"), folder, "broken")


@pytest.mark.parametrize("frequency", [1e3, 37e3, 300e3])
def test_model_capture_holds_four_whole_periods(model, frequency):
    from trim.measure import fit_tone
    from trim.model_device import ModelDevice
    folder, osdi, card = model
    device = ModelDevice(card, osdi, folder / f"capture_{frequency:g}", vdd=1.8, codes=(24, 7))
    capture = device.capture(frequency)
    span = capture.time[-1] - capture.time[0] + np.median(np.diff(capture.time))
    assert span * frequency >= 4
    assert fit_tone(capture.time, capture.value, frequency).amplitude > 0


def test_trim_of_a_part_between_two_gain_codes(model):
    # The card is the model at 27 C and 1.8 V of ff_hot's process, and a coil 15% high puts the part
    # half way between gain codes 11 and 12, where the trim once spent its ten captures.
    from trim.model_device import ModelDevice
    from trim.procedure import trim
    folder, osdi, _ = model
    card = Path(__file__).parent / "cases" / "model_ff_hot_trim.spice"
    device = ModelDevice(card, osdi, folder / "between_codes", vdd=1.8, codes=(24, 7), spread=1.15)
    result = trim(device)
    assert (result.gain, result.corner) == (11, 6)
    assert result.captures <= 10
