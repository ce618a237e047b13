"""Sensitivity drift bench"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.op_guard import OperatingPointError, check_log
from trim.procedure import REFERENCE_HZ, TRIM_TEMPERATURE, TRIM_VDD
from trim.spice_device import FIXTURE, SimulationError, run_ngspice

RUNS = ("corner", "trim")

LINE = re.compile(r"^drift: sensitivity (\S+)(.*)$", re.M)


class DriftError(ValueError):
    """The bench's log lacks a sensitivity, or holds one that cannot be used."""


def _sensitivity(run):
    # Three linear points, because ngspice returns a single row for two.
    return [f"ac lin 3 {REFERENCE_HZ:g} {2 * REFERENCE_HZ:g}", "let gain = abs(v(outp)-v(outn))",
            "let value = gain[0]", 'set sensitivity = "$&value"', f'echo "drift: sensitivity {run} $sensitivity"']


def control_lines():
    """The corner as the header sets it, then 27 C and 1.8 V of the same process in the same session."""
    lines = _sensitivity("corner")

    # move to the trim conditions
    # The code supply's PWL levels were fixed from .param vdd at the parse, so it is given a DC value
    # of its own. At ss_hot and ff_cold these alters matched separate decks with .temp 27 and
    # .param vdd=1.8 to 11 digits. A cell parameter written in vdd or temper is fixed at the parse
    # too, so repeat that comparison after such a change.
    lines += [f"option temp={TRIM_TEMPERATURE:g}", f"alter vdd dc={TRIM_VDD:g}", f"alter vcode dc={TRIM_VDD:g}"]
    return lines + _sensitivity("trim")


def deck(header, netlist):
    return "\n".join([
        "* Sensitivity drift at 1 kHz against the trim conditions",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{FIXTURE}"',
        "vdd vdd 0 {vdd}",
        "iprim 0 ip dc 0 ac 1",
        ".control",
        *control_lines(),
        ".endc",
        ".end",
        "",
    ])


def read_log(text):
    """Sensitivity of each run in V/A, by run name."""
    values = {}
    for run, rest in LINE.findall(text):
        if run not in RUNS:
            raise DriftError(f"drift line for an unknown run '{run}'")
        if run in values:
            raise DriftError(f"the log holds two sensitivities of the {run} run")
        try:
            value = float(rest)
        except ValueError:
            raise DriftError(f"drift line '{run}{rest}' holds no number") from None
        if not math.isfinite(value):
            raise DriftError(f"the {run} sensitivity is {value}, not finite")
        values[run] = value

    missing = [run for run in RUNS if run not in values]
    if missing:
        raise DriftError(f"the log lacks the {' and '.join(missing)} sensitivity")
    return values


def drift_pct(values):
    """Change of the corner's sensitivity from the trim conditions' own, in percent."""
    for run in RUNS:
        if values[run] <= 0:
            raise DriftError(f"the {run} sensitivity is {values[run]:g} V/A, not positive")
    return 100 * (values["corner"] / values["trim"] - 1)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temperature = os.environ.get("SIGNOFF_TEMP", "?")
    supply = os.environ.get("SIGNOFF_VDD", "?")

    print(f"drift: {corner} at {temperature} C and {supply} V, against {TRIM_TEMPERATURE} C and {TRIM_VDD} V",
          flush=True)
    log = run_ngspice(deck(header, netlist), folder, "drift")
    check_log(folder / "drift.log")
    values = read_log(log)
    print(f"sens_corner_mv_a = {values['corner'] * 1e3:.5f}")
    print(f"sens_trim_mv_a = {values['trim'] * 1e3:.5f}")
    print(f"drift_pct = {drift_pct(values):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (DriftError, SimulationError, OperatingPointError) as error:
        sys.exit(f"drift bench: {error}")
