"""Two-axis trim bench tests"""

import os
import runpy
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import trim.dual_device
from benches import dual_trim_bench
from trim import SyntheticDevice, TrimError, ripple_db
from trim.device import gain_law

BENCH = Path(dual_trim_bench.__file__)
FREQUENCY = np.logspace(1, 7, 241)

# coil spread, late pole, step time constant and Hall stage offset of each channel
PARTS = {"x": (0.8, 3e6, 0.1e-6, 20e-3), "y": (1.25, 6e6, 0.2e-6, -45e-3)}


class FakeDual:
    """A synthetic channel of the dual, which keeps how it was made."""

    made = []
    garble = {}
    log = "Doing analysis at TEMP = 27.0\n"

    def __init__(self, header, netlist, folder, *, channel, held, codes, held_offset=0, offset=0, temperature=None,
                 vdd=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spread, self.pole_hz, self.tau_s, hall_offset = PARTS[channel]
        self.part = SyntheticDevice(coil_spread=spread, hall_offset_volts=hall_offset, codes=codes, offset=offset,
                                    garble=self.garble.get(channel))
        self.clip_volts = self.part.clip_volts
        self.channel, self.held, self.held_offset = channel, held, held_offset
        self.temperature, self.vdd = temperature, vdd
        self.start = (codes, offset)
        FakeDual.made.append(self)

    @property
    def codes(self):
        return self.part.codes

    def set_codes(self, gain, corner):
        self.part.set_codes(gain, corner)

    @property
    def offset(self):
        return self.part.offset

    def set_offset(self, code):
        self.part.set_offset(code)

    def capture(self, frequency):
        return self.part.capture(frequency)

    def response(self):
        (self.folder / "response.log").write_text(self.log)
        return FREQUENCY, self.part.response(FREQUENCY) / (1 + 1j * FREQUENCY / self.pole_hz)

    def step(self, start_s, stop_s):
        assert stop_s - start_s >= 40e-6
        time = np.arange(0, stop_s, 10e-9)
        value = 0.04 * (1 - np.exp(-np.clip(time - start_s, 0, None) / self.tau_s))
        return time, value


@pytest.fixture
def bench(monkeypatch, tmp_path):
    FakeDual.made = []
    FakeDual.garble = {}
    FakeDual.log = "Doing analysis at TEMP = 27.0\n"
    monkeypatch.setattr(dual_trim_bench, "DualDevice", FakeDual)
    monkeypatch.setattr(trim.dual_device, "DualDevice", FakeDual)
    for name, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path)),
                        ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    return FakeDual


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def made(bench, kind, channel):
    found = [device for device in bench.made if device.folder.name == f"{kind}_{channel}"]
    assert len(found) == 1
    return found[0]


def test_channels_trimmed_side_by_side_and_measured_together(bench, capsys):
    print("running the bench on two synthetic channels")
    dual_trim_bench.main()
    printed = figures(capsys.readouterr().out)
    assert len(bench.made) == 4
    trim_x, trim_y = made(bench, "trim", "x"), made(bench, "trim", "y")
    corner_x, corner_y = made(bench, "corner", "x"), made(bench, "corner", "y")

    # trim each with the other at its nominal codes, at 27 C and 1.8 V
    codes_x = (int(printed["gain_code_x"]), int(printed["corner_code_x"]))
    codes_y = (int(printed["gain_code_y"]), int(printed["corner_code_y"]))
    offset_x, offset_y = int(printed["offset_code_x"]), int(printed["offset_code_y"])
    assert codes_y[0] < codes_x[0] - 10
    assert (trim_x.channel, trim_x.start, trim_x.held, trim_x.held_offset) == ("x", ((24, 7), 0), (24, 7), 0)
    assert (trim_y.channel, trim_y.start, trim_y.held, trim_y.held_offset) == ("y", ((24, 7), 0), (24, 7), 0)
    assert trim_x.codes == codes_x and trim_y.codes == codes_y
    assert (trim_x.offset, trim_y.offset) == (offset_x, offset_y)
    assert {(device.temperature, device.vdd) for device in (trim_x, trim_y)} == {(27, 1.8)}

    # offset codes from each channel's own law, of opposite signs
    for channel, (gain, _), offset in (("x", codes_x, offset_x), ("y", codes_y, offset_y)):
        output = PARTS[channel][3] + 8e-3 * gain_law(gain)
        assert offset == round(-output / 0.98e-3)
        assert abs(printed[f"offset_residual_{channel}_mv"]) <= 0.49
    assert offset_x < -20 and offset_y > 20

    # measure each at the corner with the other at its trimmed codes
    assert (corner_x.channel, corner_x.codes, corner_x.held) == ("x", codes_x, codes_y)
    assert (corner_y.channel, corner_y.codes, corner_y.held) == ("y", codes_y, codes_x)
    assert (corner_x.offset, corner_x.held_offset) == (offset_x, offset_y)
    assert (corner_y.offset, corner_y.held_offset) == (offset_y, offset_x)
    assert {(device.temperature, device.vdd) for device in (corner_x, corner_y)} == {(None, None)}

    # known answers of each channel, which a swap would break
    assert printed["settle_x_us"] == pytest.approx(0.1 * np.log(10), rel=0.01)
    assert printed["settle_y_us"] == pytest.approx(0.2 * np.log(10), rel=0.01)
    assert printed["bw_x_mhz"] == pytest.approx(3.0, rel=0.15)
    assert printed["bw_y_mhz"] == pytest.approx(6.0, rel=0.15)
    for channel, device in (("x", corner_x), ("y", corner_y)):
        assert printed[f"ripple_{channel}_db"] == pytest.approx(ripple_db(*device.response()), abs=1e-4)
        assert printed[f"ripple_{channel}_db"] < 0.5


@pytest.mark.parametrize("channel", ["x", "y"])
def test_failed_trim_of_either_channel_fails(bench, channel):
    print(f"checking that a failed trim of channel {channel} fails the bench")
    bench.garble = {channel: "nan"}
    with pytest.raises(TrimError):
        dual_trim_bench.main()
    with pytest.raises(SystemExit) as stopped:
        runpy.run_path(str(BENCH), run_name="__main__")
    assert stopped.value.code not in (None, 0)


def test_transient_operating_point_fails(bench):
    print("checking that a response from the transient fallback fails the bench")
    bench.log = "Note: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(SystemExit) as stopped:
        runpy.run_path(str(BENCH), run_name="__main__")
    assert "transient fallback" in str(stopped.value.code)


def test_failed_simulation_exits_non_zero(tmp_path):
    print("running the bench on an empty netlist")
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* empty\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "ripple_x_db" not in done.stdout
