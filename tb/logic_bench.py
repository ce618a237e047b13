"""Logic bench"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.characterise import FitError
from tb.cosim import channel_cosim
from trim.measure import MeasureError
from trim.spice_device import CODES, SimulationError, nominal_codes
from trim.wrdata import RecordError

RTL = ROOT / "rtl" / "trim_register.sv"
TESTBENCH = ROOT / "tb" / "trim_register_tb.sv"
RESET_TEST = ROOT / "tb" / "trim_register_reset_tb.sv"

# A guard only, since both testbenches stop themselves by cycle count.
GUARD_SECONDS = 600
SHOWN_LINES = 20

RESET_CODES = re.compile(r"^reset codes (\S+): gain (\S+), corner (\S+), offset (\S+)$", re.M)
NOMINAL_OFFSET = re.compile(r"(?im)^\.param\b[^\n]*?\socode=(-?\d+)\b")
OFFSET_LIMIT = 127
CHANNELS = ("x", "y")
REPORTED = re.compile(r"^(mismatch|directed check failed|unknown)\b.*$", re.M)


class LogicError(RuntimeError):
    """A testbench did not compile, did not finish or printed no usable count."""


@dataclass(frozen=True)
class Tally:
    checks: int
    failures: int


def total(tallies):
    return Tally(sum(tally.checks for tally in tallies), sum(tally.failures for tally in tallies))


def count(log, name):
    """The value of the one line 'NAME = N' in a testbench log."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} lines of '{name} =' in the log, one expected")
    found = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not found:
        raise LogicError(f"garbled count line {lines[0]!r}")
    return int(found[1])


def run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=GUARD_SECONDS,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LogicError(f"{what}: {command[0]} is not on the path") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what}: still running after {GUARD_SECONDS} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        last = output.strip().splitlines()[-3:]
        raise LogicError(f"{what} failed with exit code {done.returncode}: {' / '.join(last)}")
    return output


def compile_sources(folder, name, sources, options=()):
    """Compile the sources with Icarus into folder and return the binary's path."""
    binary = folder / f"{name}.vvp"
    print(f"logic: compiling {name}", flush=True)
    run(["iverilog", "-g2012", *options, "-o", str(binary), *map(str, sources)], folder, f"{name} compile")
    return binary


def simulate(name, sources, folder, plusargs=()):
    """Compile the sources with Icarus, run them and return the log."""
    log_path = folder / f"{name}.log"
    log_path.unlink(missing_ok=True)
    binary = compile_sources(folder, name, sources)
    print(f"logic: running {name}", flush=True)
    log = run(["vvp", "-n", str(binary), *plusargs], folder, f"{name} run")
    log_path.write_text(log)
    reported = [match.group(0) for match in REPORTED.finditer(log)]
    for line in reported[:SHOWN_LINES]:
        print(f"logic: {line}")
    if len(reported) > SHOWN_LINES:
        print(f"logic: {len(reported) - SHOWN_LINES} more in {log_path}")
    return log


def nominal_offset(fixture=CODES):
    """The nominal offset code that the code fixture states."""
    found = NOMINAL_OFFSET.findall(Path(fixture).read_text())
    if len(found) != 1:
        raise LogicError(f"{fixture}: {len(found)} nominal offset codes (ocode), one expected")
    offset = int(found[0])
    if abs(offset) > OFFSET_LIMIT:
        raise LogicError(f"{fixture}: nominal offset code {offset} lies outside -{OFFSET_LIMIT} to {OFFSET_LIMIT}")
    return offset


def reset_codes_check(log, gain, corner, offset):
    """One check for each channel that the register resets to the nominal codes of the code fixture."""
    found = RESET_CODES.findall(log)
    channels = [line[0] for line in found]
    if sorted(channels) != sorted(CHANNELS):
        raise LogicError(f"reset codes of channels {', '.join(channels) or 'none'} in the log, "
                         f"one line for each of {', '.join(CHANNELS)} expected")
    failures = 0
    for channel, *text in found:
        if not (text[0].isdigit() and text[1].isdigit() and re.fullmatch(r"-?\d+", text[2])):
            raise LogicError(f"garbled reset codes of channel {channel}: gain {text[0]}, corner {text[1]}, "
                             f"offset {text[2]}")
        codes = tuple(map(int, text))
        if codes != (gain, corner, offset):
            print(f"logic: channel {channel} resets to gain {codes[0]}, corner {codes[1]} and offset {codes[2]}, "
                  f"the code fixture states gain {gain}, corner {corner} and offset {offset}")
            failures += 1
    return Tally(len(found), failures)


def register_testbench(folder):
    gain, corner = nominal_codes()
    offset = nominal_offset()
    log = simulate("trim_register_tb", [RTL, TESTBENCH], folder,
                   [f"+gain_nominal={gain}", f"+corner_nominal={corner}", f"+offset_nominal={offset}"])
    tally = total([Tally(count(log, "checks"), count(log, "failures")),
                   reset_codes_check(log, gain, corner, offset)])
    print(f"logic: register testbench, {tally.checks} checks, {tally.failures} failures", flush=True)
    return tally


def channel(folder):
    tally = Tally(*channel_cosim(folder, compile_sources))
    print(f"logic: register on both channels' models, {tally.checks} checks, {tally.failures} failures", flush=True)
    return tally


# parts that add their checks and failures to the totals
PARTS = [register_testbench, channel]


def reset_test(folder):
    log = simulate("trim_register_reset_tb", [RTL, RESET_TEST], folder)
    return count(log, "unknowns")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    tally = total([part(folder) for part in PARTS])
    unknowns = reset_test(folder)

    print(f"failures = {tally.failures}")
    print(f"checks = {tally.checks}")
    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, FitError, MeasureError, RecordError, SimulationError, ValueError, OSError, KeyError) as error:
        sys.exit(f"logic bench: {error}")
