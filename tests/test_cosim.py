import re

import numpy as np
import pytest

from tb.cosim import (CHANNEL_PINS, CHANNELS, CODE_PINS, FIXTURE_PORTS, ROOT, TONE_HZ, WRITTEN_OFFSET, amplitude,
                      channel_nodes, channel_subcircuit, deck, mean, pin_levels, register_options, sign_magnitude,
                      within)
from trim.measure import MeasureError
from trim.spice_device import SimulationError


def test_amplitude_reads_each_window_alone():
    time = np.arange(0, 300e-6, 10e-9)
    level = np.where(time < 150e-6, 0.04, 0.057)
    value = level * np.sin(2 * np.pi * TONE_HZ * time) + 1e-3
    assert amplitude(time, value, (60e-6, 140e-6)) == pytest.approx(0.04, rel=1e-4)
    assert amplitude(time, value, (200e-6, 300e-6)) == pytest.approx(0.057, rel=1e-4)
    with pytest.raises(MeasureError):
        amplitude(time, value, (200e-6, 205e-6))


def test_mean_reads_each_window_alone():
    time = np.arange(0, 300e-6, 10e-9)
    level = np.where(time < 150e-6, -0.4e-3, 39.2e-3)
    value = 0.04 * np.sin(2 * np.pi * TONE_HZ * time) + level
    assert mean(time, value, (60e-6, 140e-6)) == pytest.approx(-0.4e-3, abs=1e-6)
    assert mean(time, value, (200e-6, 300e-6)) == pytest.approx(39.2e-3, abs=1e-6)
    with pytest.raises(MeasureError):
        mean(time, value, (200e-6, 205e-6))


def test_mean_without_a_tone_fails():
    time = np.arange(0, 100e-6, 10e-9)
    with pytest.raises(MeasureError):
        mean(time, np.full_like(time, 0.02), (0, 100e-6))


def test_within_is_relative_and_two_sided():
    assert within("test", 1.009, 1.0, 0.01)
    assert within("test", 0.991, 1.0, 0.01)
    assert not within("test", 1.02, 1.0, 0.01)
    assert not within("test", 0.5, 1.0, 0.01)
    assert not within("test", 2.0, 1.0, 0.01)


def test_within_catches_a_swapped_sign():
    assert within("test", -24.6e-3, -24.5e-3, 0.01)
    assert not within("test", 24.5e-3, -24.5e-3, 0.01)
    assert not within("test", -39.2e-3, 39.2e-3, 0.01)


@pytest.mark.parametrize("code, pins", [(0, 0x00), (1, 0x01), (40, 0x28), (-25, 0x99), (127, 0x7f), (-127, 0xff),
                                        (-1, 0x81)])
def test_sign_magnitude(code, pins):
    assert sign_magnitude(code) == pins


@pytest.mark.parametrize("code", [128, -128, 1.5, True, "x"])
def test_sign_magnitude_outside_the_range_fails(code):
    with pytest.raises((ValueError, TypeError)):
        sign_magnitude(code)


def test_register_options_carry_the_written_codes():
    options = dict(option.removeprefix("-Pcosim_top.").split("=") for option in register_options())
    assert options["WRITTEN_OFFSET"] == str(sign_magnitude(WRITTEN_OFFSET["x"]))
    assert options["WRITTEN_OFFSET_Y"] == str(sign_magnitude(WRITTEN_OFFSET["y"]))
    assert WRITTEN_OFFSET["x"] > 0 > WRITTEN_OFFSET["y"]
    assert set(options) == {"WRITE_US", "WRITTEN_GAIN", "WRITTEN_GAIN_Y", "WRITTEN_OFFSET", "WRITTEN_OFFSET_Y"}
    text = (ROOT / "tb" / "cosim_top.sv").read_text()
    for name in options:
        assert re.search(rf"parameter\s+[^=]*\b{name}\s*=", text)


def test_deck_lists_each_port_most_significant_first():
    text = deck("card.spice", "model.osdi", "register.vvp", 1.8)
    line = next(line for line in text.splitlines() if line.startswith("aregister"))
    vector = re.findall(r"\[([^]]*)\]", line)[1].split()
    assert vector == [f"{pin}_d" for channel in CHANNELS for pin in reversed(CHANNEL_PINS[channel])]
    order = ["oc7_x_d", "oc0_x_d", "fc3_x_d", "fc0_x_d", "gc5_x_d", "gc0_x_d", "oc7_y_d", "oc0_y_d", "fc3_y_d",
             "fc0_y_d", "gc5_y_d", "gc0_y_d"]
    places = [vector.index(node) for node in order]
    assert places == sorted(places)
    analog = re.findall(r"\[([^]]*)\]", next(line for line in text.splitlines() if line.startswith("acodes")))
    assert [node.removesuffix("_d") for node in analog[0].split()] == [
        node.removesuffix("_out") for node in analog[1].split()]


def test_code_pins_follow_the_register_ports():
    text = (ROOT / "tb" / "cosim_top.sv").read_text()
    ports = re.findall(r"output\s+logic\s+\[(\d+):0\]\s+codes_(\w+)", text)
    assert [channel for _, channel in ports] == list(CHANNELS)
    for high, channel in ports:
        assert int(high) + 1 == len(CHANNEL_PINS[channel]) == 18
        assert int(high) < 32
    assert len(CODE_PINS) == 36
    slices = re.findall(r"\.(gc|fc|oc)(_y)?\(codes_(\w)\[(\d+):(\d+)\]\)", text)
    assert len(slices) == 6
    for name, y, port, high, low in slices:
        channel = "y" if y else "x"
        assert port == channel
        width = int(high) - int(low) + 1
        assert CHANNEL_PINS[channel][int(low):int(high) + 1] == [f"{name}{bit}_{channel}" for bit in range(width)]


def test_deck_records_both_outputs_then_the_pins_in_order():
    text = deck("card.spice", "model.osdi", "register.vvp", 1.8)
    words = next(line for line in text.splitlines() if line.startswith("wrdata")).split()
    assert words[1:4] == ["cosim.txt", "v(outp_x)-v(outn_x)", "v(outp_y)-v(outn_y)"]
    assert words[4:] == [f"v({pin})" for pin in CODE_PINS]


def test_deck_has_one_model_instance_on_each_channel():
    text = deck("card.spice", "model.osdi", "register.vvp", 1.8)
    instances = [line.split() for line in text.splitlines() if line.startswith("xchannel_")]
    assert [words[0] for words in instances] == ["xchannel_x", "xchannel_y"]
    assert instances[0][1:] == [*channel_nodes("x"), "channel"]
    assert instances[1][1:] == [*channel_nodes("y"), "channel"]
    assert sum(line.startswith("xdut ") for line in text.splitlines()) == 1
    for channel in CHANNELS:
        assert f"iprim_{channel} 0 ip_{channel} dc 0 sin(0 1 {TONE_HZ:g})" in text
        assert f"ren_{channel} vdd en_{channel} 1k" in text


def test_channel_nodes_share_only_supply_and_reference():
    assert channel_nodes("y")[:5] == ["vdd", "iref", "ip_y", "outp_y", "outn_y"]
    assert channel_nodes("x")[5:] == ([f"fc{bit}_x" for bit in range(4)] + [f"gc{bit}_x" for bit in range(6)] +
                                      [f"oc{bit}_x" for bit in range(8)] + ["en_x"])
    assert len(channel_nodes("x")) == len(FIXTURE_PORTS)


def test_fixture_ports_are_the_nodes_of_the_channel_fixture():
    text = (ROOT / "benches" / "fixture.spice").read_text()
    for port in FIXTURE_PORTS:
        assert re.search(rf"(?m)\s{port}(\s|$)", text), port


def test_fixture_becomes_a_subcircuit_with_its_includes_outside(tmp_path):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text('* fixture\n.include sensors.spice\n.INCLUDE "reference.spice"\n.inc extra.spice\n'
                       'rload outp outn 50k\n')
    includes, text = channel_subcircuit(fixture)
    assert includes == [(tmp_path / name).resolve() for name in ("sensors.spice", "reference.spice", "extra.spice")]
    lines = text.splitlines()
    assert lines[0] == f".subckt channel {' '.join(FIXTURE_PORTS)}"
    assert lines[-1] == ".ends channel"
    assert "rload outp outn 50k" in lines
    assert not any(".include" in line for line in lines)


@pytest.mark.parametrize("line", [".subckt inner a b", ".ends inner", ".end", ".lib models.lib tt",
                                  ".include a b.spice"])
def test_fixture_that_cannot_be_wrapped_fails(tmp_path, line):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text(f"* fixture\n{line}\nrload outp outn 50k\n")
    with pytest.raises(SimulationError):
        channel_subcircuit(fixture)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(OSError):
        channel_subcircuit(tmp_path / "none.spice")


def levels(codes, vdd=1.8):
    """Code pin levels at the bits of codes, a channel's (gain, corner, pin word of the offset) each."""
    result = {}
    for pin in CODE_PINS:
        name, channel = pin.split("_")
        code = codes[channel][("gc", "fc", "oc").index(name[:2])]
        result[pin] = np.array([0.0, (code >> int(name[2:]) & 1) * vdd])
    return result


CODES = {"x": (40, 7, 40), "y": (12, 7, -25)}
PIN_WORDS = {"x": (40, 7, 0x28), "y": (12, 7, 0x99)}


def test_pins_at_their_written_bits_pass():
    assert pin_levels(levels(PIN_WORDS), CODES, 1.8) == [True] * 36


def test_pin_levels_catch_a_doubled_code_and_swapped_channels():
    assert pin_levels(levels({"x": (20, 7, 0x28), "y": (12, 7, 0x99)}), CODES, 1.8).count(False) == 4
    assert pin_levels(levels({"x": (12, 7, 0x28), "y": (40, 7, 0x99)}), CODES, 1.8).count(False) == 4
    assert pin_levels(levels({"x": (40, 7, 0x28), "y": (12, 14, 0x99)}), CODES, 1.8).count(False) == 2
    assert pin_levels(levels({"x": (40, 7, 0x50), "y": (12, 7, 0x99)}), CODES, 1.8).count(False) == 4
    assert pin_levels(levels({"x": (40, 7, 0x99), "y": (12, 7, 0x28)}), CODES, 1.8).count(False) == 8


def test_pin_levels_catch_a_swapped_offset_sign():
    assert pin_levels(levels({"x": (40, 7, 0xa8), "y": (12, 7, 0x99)}), CODES, 1.8).count(False) == 1
    assert pin_levels(levels({"x": (40, 7, 0x28), "y": (12, 7, 0x19)}), CODES, 1.8).count(False) == 1
    # two's complement of -25 in place of sign and magnitude
    assert pin_levels(levels({"x": (40, 7, 0x28), "y": (12, 7, 0xe7)}), CODES, 1.8).count(False) == 6


def test_offset_outside_the_range_fails():
    with pytest.raises(ValueError):
        pin_levels(levels(PIN_WORDS), {"x": (40, 7, 128), "y": (12, 7, -25)}, 1.8)


def test_pin_just_off_its_level_fails():
    pins = levels(PIN_WORDS)
    pins["gc3_x"] = pins["gc3_x"] + 0.06
    assert pin_levels(pins, CODES, 1.8).count(False) == 1
    pins = levels(PIN_WORDS)
    pins["fc0_y"] = pins["fc0_y"] / 2
    assert pin_levels(pins, CODES, 1.8).count(False) == 1
    pins = levels(PIN_WORDS)
    pins["oc7_y"] = pins["oc7_y"] - 0.06
    assert pin_levels(pins, CODES, 1.8).count(False) == 1


@pytest.mark.parametrize("pin", ["fc3_y", "oc7_x"])
def test_missing_pin_fails(pin):
    pins = levels(PIN_WORDS)
    del pins[pin]
    with pytest.raises(KeyError):
        pin_levels(pins, CODES, 1.8)
