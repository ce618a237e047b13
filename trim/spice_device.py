"""Transistor channel in ngspice"""

import math
import re
import subprocess
from pathlib import Path

from .device import Capture, Device, check_codes, check_offset
from .wrdata import read_columns, read_complex

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "channel.spice"
MODEL_FIXTURE = ROOT / "benches" / "fixture.spice"
CODES = ROOT / "benches" / "codes.spice"

# control lines of every deck that writes a wrdata record
RECORD_OPTIONS = ("set wr_singlescale", "set wr_vecnames", "option numdgt=8")

ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|undefined parameter|no such command", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed or wrote no usable record."""


def run_ngspice(deck, folder, name, minutes=20):
    """Write the deck as NAME.sp in folder, run it in batch mode there and return its log text."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or (found := ERROR.search(log)):
        detail = found.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({detail}); see {folder / name}.log")
    return log


class SpiceDevice(Device):
    """The whole channel on transistors, with the bench sensors, through the channel fixture.

    header and netlist are the corner's model header and the cells, as signoff writes them. With
    temperature and vdd set, each deck overrides the header's own (the last .temp and .param win),
    which keeps the corner's process, res and cap. Another fixture differs only in fixtures, supply,
    primary, idle_primaries, output and parameters.
    """

    fixtures = (FIXTURE,)
    supply = "vdd vdd 0 {vdd}"
    primary = "ip"
    idle_primaries = ()
    output = ("outp", "outn")

    def __init__(self, header, netlist, folder, *, temperature=None, vdd=None, codes=(20, 8), offset=0, spread=1.0,
                 current_amps=3.0, settling_s=40e-6, periods=4.0, clip_volts=0.6):
        # Decks run in their own folder, so every path they include is made absolute.
        self.header = None if header is None else Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder)
        self.temperature = temperature
        self.vdd = vdd
        self.spread = spread
        self.current_amps = current_amps
        self.settling_s = settling_s
        self.periods = periods
        self.clip_volts = clip_volts
        self.captures = 0
        self._codes = check_codes(*codes)
        self._offset = check_offset(offset)
        self.folder.mkdir(parents=True, exist_ok=True)

    @property
    def codes(self):
        return self._codes

    def set_codes(self, gain, corner):
        self._codes = check_codes(gain, corner)

    @property
    def offset(self):
        return self._offset

    def set_offset(self, code):
        self._offset = check_offset(code)

    def control(self):
        """Lines that open the deck's control section."""
        return list(RECORD_OPTIONS)

    def parameters(self):
        """Fixture parameters at the present codes, by name."""
        gain, corner = self._codes
        return {"gcode": gain, "fcode": corner, "ocode": self._offset, "spread": self.spread}

    def sources(self, name, value):
        """The primary current source, with every other primary held at zero."""
        held = [f"ihold_{node} 0 {node} dc 0" for node in self.idle_primaries]
        return [f"{name} 0 {self.primary} {value}", *held]

    def deck(self, title, source, analysis, record):
        """A deck around the fixture at the present codes, with source (name, value) on the primary."""
        positive, negative = self.output
        lines = [f"* {title}"]
        if self.header is not None:
            lines.append(f'.include "{self.header}"')
        if self.temperature is not None:
            lines.append(f".temp {self.temperature:g}")
        if self.vdd is not None:
            lines.append(f".param vdd={self.vdd:g}")
        return "\n".join([
            *lines,
            f'.include "{self.netlist}"',
            *(f'.include "{fixture}"' for fixture in self.fixtures),
            ".param " + " ".join(f"{name}={value:g}" for name, value in self.parameters().items()),
            self.supply,
            *self.sources(*source),
            ".control",
            *self.control(),
            analysis,
            f"wrdata {record} v({positive})-v({negative})",
            ".endc",
            ".end",
            "",
        ])

    def capture(self, frequency):
        self.captures += 1
        name = f"capture{self.captures:02d}"
        period = 1 / frequency
        step = period / 200

        # ngspice's first saved point can fall up to a step after the start, so run two steps longer.
        stop = self.settling_s + self.periods * period + 2 * step
        source = ("iprim", f"dc 0 sin(0 {self.current_amps:g} {frequency:g})")
        analysis = f"tran {step:.4g} {stop:.9g} {self.settling_s:.9g} {step:.4g}"
        run_ngspice(self.deck(f"capture at {frequency:g} Hz", source, analysis, f"{name}.txt"), self.folder, name)
        time, value = read_columns(self.folder / f"{name}.txt")
        return Capture(time, value, float(frequency))

    def response(self, start=10.0, stop=10e6, points_per_decade=20):
        """Small-signal output over primary current, in V/A, as (frequency, complex)."""
        source = ("iprim", "dc 0 ac 1")
        analysis = f"ac dec {points_per_decade} {start:g} {stop:g}"
        run_ngspice(self.deck("response", source, analysis, "response.txt"), self.folder, "response")
        return read_complex(self.folder / "response.txt")

    def gain_at(self, frequency):
        """Small-signal output over primary current at one frequency, in V/A, complex."""
        source = ("iprim", "dc 0 ac 1")
        analysis = f"ac lin 3 {frequency * 0.99:.9g} {frequency * 1.01:.9g}"
        run_ngspice(self.deck(f"gain at {frequency:g} Hz", source, analysis, "gain.txt"), self.folder, "gain")
        points, response = read_complex(self.folder / "gain.txt")
        if not math.isclose(points[1], frequency, rel_tol=1e-6):
            raise SimulationError(f"gain: the middle point is {points[1]:g} Hz, not {frequency:g} Hz")
        return complex(response[1])

    def step(self, start_s=20e-6, stop_s=80e-6, rise_s=200e-9, amps=1.0):
        """Output against time for a raised-cosine step of the primary current."""
        end = start_s + rise_s
        source = ("bprim", f"i={{time < {start_s:g} ? 0 : (time > {end:g} ? {amps:g} : "
                           f"{amps / 2:g}*(1 - cos(pi*(time - {start_s:g})/{rise_s:g})))}}")
        analysis = f"tran 10n {stop_s:g}"
        run_ngspice(self.deck("step", source, analysis, "step.txt"), self.folder, "step")
        return read_columns(self.folder / "step.txt")


def nominal_codes(fixture=CODES, suffix=""):
    """The nominal (gain, corner) codes, as the code fixture states them, of the channel whose code
    parameters end in suffix ("_x" in the two-axis fixture)."""
    text = Path(fixture).read_text()
    codes = []
    for name in ("gcode", "fcode"):
        found = re.search(rf"(?im)^\.param\b[^\n]*?\s{name}{re.escape(suffix)}=(\d+)\b", text)
        if not found:
            raise SimulationError(f"{fixture}: no nominal {name}{suffix}")
        codes.append(int(found[1]))
    return check_codes(*codes)
