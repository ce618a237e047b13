import re

import numpy as np
import pytest

from tb.cosim import (CHANNELS, CODE_PINS, FIXTURE_PORTS, ROOT, TONE_HZ, amplitude, channel_nodes, channel_subcircuit,
                      deck, pin_levels, within)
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


def test_within_is_relative_and_two_sided():
    assert within("test", 1.009, 1.0, 0.01)
    assert within("test", 0.991, 1.0, 0.01)
    assert not within("test", 1.02, 1.0, 0.01)
    assert not within("test", 0.5, 1.0, 0.01)
    assert not within("test", 2.0, 1.0, 0.01)


def test_deck_lists_the_code_pins_most_significant_first():
    text = deck("card.spice", "model.osdi", "register.vvp", 1.8)
    line = next(line for line in text.splitlines() if line.startswith("aregister"))
    vector = re.findall(r"\[([^]]*)\]", line)[1].split()
    assert vector == [f"{pin}_d" for pin in reversed(CODE_PINS)]
    order = ["fc3_y_d", "fc0_y_d", "gc5_y_d", "gc0_y_d", "fc3_x_d", "fc0_x_d", "gc5_x_d", "gc0_x_d"]
    places = [vector.index(node) for node in order]
    assert places == sorted(places)


def test_code_pins_follow_the_register_vector():
    text = (ROOT / "tb" / "cosim_top.sv").read_text()
    width = re.search(r"output\s+logic\s+\[(\d+):0\]\s+codes", text)
    assert int(width[1]) + 1 == len(CODE_PINS) == 20
    slices = re.findall(r"\.(gc|fc)(_y)?\(codes\[(\d+):(\d+)\]\)", text)
    assert len(slices) == 4
    for name, y, high, low in slices:
        channel = "y" if y else "x"
        width = int(high) - int(low) + 1
        assert CODE_PINS[int(low):int(high) + 1] == [f"{name}{bit}_{channel}" for bit in range(width)]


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


def test_channel_nodes_share_only_supply_and_reference():
    assert channel_nodes("y")[:5] == ["vdd", "iref", "ip_y", "outp_y", "outn_y"]
    assert channel_nodes("x")[5:] == [f"fc{bit}_x" for bit in range(4)] + [f"gc{bit}_x" for bit in range(6)]
    assert len(channel_nodes("x")) == len(FIXTURE_PORTS)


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
    """Code pin levels at the bits of codes, a channel's (gain, corner) each."""
    result = {}
    for pin in CODE_PINS:
        name, channel = pin.split("_")
        code = codes[channel][0 if name.startswith("gc") else 1]
        result[pin] = np.array([0.0, (code >> int(name[2:]) & 1) * vdd])
    return result


CODES = {"x": (40, 7), "y": (12, 7)}


def test_pins_at_their_written_bits_pass():
    assert pin_levels(levels(CODES), CODES, 1.8) == [True] * 20


def test_pin_levels_catch_a_doubled_code_and_swapped_channels():
    assert pin_levels(levels({"x": (20, 7), "y": (12, 7)}), CODES, 1.8).count(False) == 4
    assert pin_levels(levels({"x": (12, 7), "y": (40, 7)}), CODES, 1.8).count(False) == 4
    assert pin_levels(levels({"x": (40, 7), "y": (12, 14)}), CODES, 1.8).count(False) == 2


def test_pin_just_off_its_level_fails():
    pins = levels(CODES)
    pins["gc3_x"] = pins["gc3_x"] + 0.06
    assert pin_levels(pins, CODES, 1.8).count(False) == 1
    pins = levels(CODES)
    pins["fc0_y"] = pins["fc0_y"] / 2
    assert pin_levels(pins, CODES, 1.8).count(False) == 1


def test_missing_pin_fails():
    pins = levels(CODES)
    del pins["fc3_y"]
    with pytest.raises(KeyError):
        pin_levels(pins, CODES, 1.8)
