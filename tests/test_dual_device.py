"""Two-axis device tests"""

import numpy as np
import pytest

import trim.spice_device as spice_device
from trim import SyntheticDevice, trim
from trim.dual_device import DUAL_FIXTURE, DualDevice, dual_nominal_codes
from trim.spice_device import FIXTURE, SimulationError, SpiceDevice, nominal_codes
from trim.wrdata import RecordError


class Runs:
    """Stands in for ngspice: keeps each deck and writes the record that write gives."""

    def __init__(self, write=None):
        self.decks = []
        self.write = write

    def __call__(self, deck, folder, name, minutes=20):
        print(f"fake ngspice: {name}")
        self.decks.append(deck)
        if self.write is not None:
            self.write(deck, folder)
        return ""


def record_name(deck):
    return next(line.split()[1] for line in deck.splitlines() if line.startswith("wrdata "))


def tone_record(deck, folder):
    # four periods of a 0.2 V tone at the deck's own frequency, after 40 us
    frequency = float(deck.splitlines()[0].split()[3])
    time = 40e-6 + np.arange(801) / (200 * frequency)
    value = 0.2 * np.sin(2 * np.pi * frequency * (time - 40e-6))
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, value))
    (folder / record_name(deck)).write_text(f" time v(out)\n{rows}\n")


def garbled_record(deck, folder):
    (folder / record_name(deck)).write_text(" time v(out)\n 0 1\n 1e-6 garbled\n")


@pytest.fixture
def runs(monkeypatch):
    fake = Runs()
    monkeypatch.setattr(spice_device, "run_ngspice", fake)
    return fake


def dual(tmp_path, channel, **options):
    settings = dict(channel=channel, held=(12, 13), held_offset=-5, codes=(31, 4), offset=17, spread=1.2,
                    held_spread=0.8)
    settings.update(options)
    return DualDevice(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / channel, **settings)


def lines(deck):
    return deck.splitlines()


# deck text

def test_channel_x_deck(tmp_path, runs):
    print("checking the deck of channel x")
    runs.write = tone_record
    dual(tmp_path, "x", temperature=27, vdd=1.8).capture(37e3)
    deck = lines(runs.decks[0])
    assert f'.include "{DUAL_FIXTURE}"' in deck
    assert f'.include "{FIXTURE}"' not in deck
    assert ".param gcode_x=31 fcode_x=4 ocode_x=17 spread_x=1.2 gcode_y=12 fcode_y=13 ocode_y=-5 spread_y=0.8" in deck
    assert "vsupply vsupply 0 {vdd}" in deck
    assert "iprim 0 ip_x dc 0 sin(0 3 37000)" in deck
    assert "ihold_ip_y 0 ip_y dc 0" in deck
    assert "wrdata capture01.txt v(outp_x)-v(outn_x)" in deck
    assert [line for line in deck if line.startswith(("vdd ", "iprim 0 ip ", "ihold_ip_x"))] == []
    assert deck.index(".temp 27") > deck.index(f'.include "{(tmp_path / "header.spice").resolve()}"')


def test_channel_y_deck(tmp_path, runs):
    print("checking the deck of channel y")
    runs.write = tone_record
    dual(tmp_path, "y").capture(300e3)
    deck = lines(runs.decks[0])
    assert ".param gcode_x=12 fcode_x=13 ocode_x=-5 spread_x=0.8 gcode_y=31 fcode_y=4 ocode_y=17 spread_y=1.2" in deck
    assert "iprim 0 ip_y dc 0 sin(0 3 300000)" in deck
    assert "ihold_ip_x 0 ip_x dc 0" in deck
    assert "wrdata capture01.txt v(outp_y)-v(outn_y)" in deck
    assert not any("ip_x dc 0 sin" in line or "outp_x" in line or line.startswith("ihold_ip_y") for line in deck)


@pytest.mark.parametrize("channel, other", [("x", "y"), ("y", "x")])
def test_set_codes_moves_the_selected_channel_alone(tmp_path, runs, channel, other):
    print(f"checking that set_codes moves channel {channel} alone")
    runs.write = tone_record
    device = dual(tmp_path, channel)
    device.set_codes(40, 11)
    device.capture(1e3)
    deck = runs.decks[0]
    assert f"gcode_{channel}=40 fcode_{channel}=11" in deck
    assert f"gcode_{other}=12 fcode_{other}=13" in deck
    assert device.codes == (40, 11) and device.held == (12, 13)


@pytest.mark.parametrize("channel, other", [("x", "y"), ("y", "x")])
def test_set_offset_moves_the_selected_channel_alone(tmp_path, runs, channel, other):
    print(f"checking that set_offset moves channel {channel} alone")
    runs.write = tone_record
    device = dual(tmp_path, channel)
    device.set_offset(-127)
    device.capture(1e3)
    device.set_offset(127)
    device.capture(1e3)
    first, second = runs.decks
    assert f"ocode_{channel}=-127 " in first and f"ocode_{other}=-5 " in first
    assert f"ocode_{channel}=127 " in second and f"ocode_{other}=-5 " in second
    assert device.offset == 127 and device.held_offset == -5 and device.codes == (31, 4)


def test_held_offset_defaults_to_zero(tmp_path, runs):
    print("checking that the held offset code defaults to zero")
    runs.write = tone_record
    device = DualDevice(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "x", channel="x",
                        held=(12, 13), codes=(31, 4))
    device.capture(1e3)
    assert "ocode_x=0 " in runs.decks[0] and "ocode_y=0 " in runs.decks[0]
    assert device.offset == device.held_offset == 0


@pytest.mark.parametrize("channel, other", [("x", "y"), ("y", "x")])
def test_response_and_step_decks(tmp_path, runs, channel, other):
    print(f"checking the response and step decks of channel {channel}")
    device = dual(tmp_path, channel)
    with pytest.raises(RecordError):
        device.response()
    with pytest.raises(RecordError):
        device.step()
    response, step = map(lines, runs.decks)
    assert "iprim 0 ip_%s dc 0 ac 1" % channel in response
    assert f"ihold_ip_{other} 0 ip_{other} dc 0" in response
    assert f"wrdata response.txt v(outp_{channel})-v(outn_{channel})" in response
    assert any(line.startswith(f"bprim 0 ip_{channel} i={{time < 2e-05 ? 0 :") for line in step)
    assert f"ihold_ip_{other} 0 ip_{other} dc 0" in step
    assert f"wrdata step.txt v(outp_{channel})-v(outn_{channel})" in step


def test_single_channel_deck_is_unchanged(tmp_path, runs):
    print("checking the single channel's deck")
    runs.write = tone_record
    SpiceDevice(None, tmp_path / "cells.spice", tmp_path, codes=(24, 7)).capture(1e3)
    deck = lines(runs.decks[0])
    assert f'.include "{FIXTURE}"' in deck
    assert ".param gcode=24 fcode=7 ocode=0 spread=1" in deck
    assert "vdd vdd 0 {vdd}" in deck
    assert "iprim 0 ip dc 0 sin(0 3 1000)" in deck
    assert "wrdata capture01.txt v(outp)-v(outn)" in deck
    assert not any(line.startswith(("ihold", "vsupply")) for line in deck)


@pytest.mark.parametrize("code", [-127, -1, 1, 127])
def test_single_channel_offset_code(tmp_path, runs, code):
    print(f"checking the single channel's deck at offset code {code}")
    runs.write = tone_record
    device = SpiceDevice(None, tmp_path / "cells.spice", tmp_path, codes=(24, 7), offset=-code)
    device.set_offset(code)
    device.capture(1e3)
    assert f".param gcode=24 fcode=7 ocode={code} spread=1" in lines(runs.decks[0])
    assert device.offset == code


# records

def test_capture_returns_the_record(tmp_path, runs):
    print("checking that a capture returns its record")
    runs.write = tone_record
    capture = dual(tmp_path, "y").capture(37e3)
    assert capture.frequency == 37e3
    assert capture.time[0] == pytest.approx(40e-6)
    assert np.max(capture.value) == pytest.approx(0.2, rel=1e-3)
    assert capture.value[50] == pytest.approx(0.2, rel=1e-6)


def test_missing_record_fails(tmp_path, runs):
    print("checking that a missing record fails")
    with pytest.raises(RecordError):
        dual(tmp_path, "x").capture(1e3)


def test_garbled_record_fails(tmp_path, runs):
    print("checking that a garbled record fails")
    runs.write = garbled_record
    with pytest.raises(RecordError):
        dual(tmp_path, "y").capture(1e3)


def test_garbled_record_fails_the_trim_and_keeps_the_codes(tmp_path, runs):
    print("checking that a garbled record fails the trim")
    runs.write = garbled_record
    device = dual(tmp_path, "x")
    with pytest.raises(RecordError):
        trim(device)
    assert device.codes == (31, 4) and device.held == (12, 13)
    assert device.offset == 17 and device.held_offset == -5


def test_failed_simulation_fails(tmp_path, monkeypatch):
    print("checking that a failed simulation fails")

    def failing(deck, folder, name, minutes=20):
        raise SimulationError(f"{name}: ngspice failed")

    monkeypatch.setattr(spice_device, "run_ngspice", failing)
    with pytest.raises(SimulationError):
        dual(tmp_path, "y").capture(1e3)


# arguments

@pytest.mark.parametrize("options", [dict(channel="z"), dict(channel="X"), dict(held=(64, 7)), dict(held=(24, 16))])
def test_bad_channel_or_held_codes_fail(tmp_path, options):
    print(f"checking that {options} is refused")
    with pytest.raises(ValueError):
        dual(tmp_path, **{"channel": "x", **options})


@pytest.mark.parametrize("name", ["offset", "held_offset"])
@pytest.mark.parametrize("code", [128, -128, 2.5, True, "3"])
def test_bad_offset_codes_fail(tmp_path, name, code):
    print(f"checking that {name} {code!r} is refused")
    with pytest.raises((ValueError, TypeError)):
        dual(tmp_path, "x", **{name: code})


@pytest.mark.parametrize("code", [128, -128, 0.5, False, None])
def test_bad_offset_code_is_refused_and_kept(tmp_path, code):
    print(f"checking that set_offset({code!r}) is refused")
    device = dual(tmp_path, "y")
    with pytest.raises((ValueError, TypeError)):
        device.set_offset(code)
    assert device.offset == 17


# nominal codes

def test_nominal_codes_of_each_channel(tmp_path):
    print("checking the nominal codes of each channel")
    fixture = tmp_path / "codes.spice"
    fixture.write_text("* codes\n.param gcode_x=11 fcode_x=3 gcode_y=40 fcode_y=12 spread_x=1 spread_y=1\n")
    assert nominal_codes(fixture, "_x") == (11, 3)
    assert nominal_codes(fixture, "_y") == (40, 12)
    with pytest.raises(SimulationError):
        nominal_codes(fixture)
    assert dual_nominal_codes("x") == dual_nominal_codes("y") == nominal_codes() == (24, 7)


@pytest.mark.parametrize("text", [
    "* codes\n",
    "* codes\n.param gcode_x=11\n",
    "* codes\n.param gcode_x=11 fcode_x=99\n",
])
def test_missing_or_bad_nominal_codes_fail(tmp_path, text):
    print("checking that missing or bad nominal codes fail")
    fixture = tmp_path / "codes.spice"
    fixture.write_text(text)
    with pytest.raises((SimulationError, ValueError)):
        nominal_codes(fixture, "_x")
