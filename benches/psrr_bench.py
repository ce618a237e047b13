"""Supply rejection bench"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.offset_bench import OFFSET_TRIM_KEYS, OffsetError, offset_trim_lines, read_log
from benches.op_guard import OperatingPointError, check_log
from trim.measure import MeasureError, level_db, worst
from trim.procedure import TRIM_TEMPERATURE, TRIM_VDD
from trim.spice_device import FIXTURE, RECORD_OPTIONS, SimulationError, run_ngspice
from trim.wrdata import RecordError, read_complex

TOP_GAIN = 63
POINTS = {"100k": 100e3, "1m": 1e6}
AC = "ac dec 20 10k 2meg"

# Records at offset code 0 with a clean code supply, and at the trimmed code with every code pin
# and en driven from vdd
CODE_ZERO = ("ripple_nominal.txt", "ripple_top.txt")
TRIMMED = ("ripple_trim_nominal.txt", "ripple_trim_top.txt")


class PsrrError(ValueError):
    """The header lacks the corner's conditions."""


def conditions(header_text):
    """The corner's temperature and vdd, the last .temp and .param vdd of the model header."""
    temperatures = re.findall(r"^\.temp\s+(\S+)", header_text, re.M | re.I)
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", header_text, re.M | re.I)
    if not temperatures or not supplies:
        raise PsrrError("the header sets no .temp or no .param vdd")
    return float(temperatures[-1]), float(supplies[-1])


def _set_conditions(temperature, vdd):
    return [f"option temp={temperature:g}", f"alter vdd dc={vdd:g}",
            f"alter @vcode[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]"]


def _record(name):
    return [AC, "let ripple = v(outp)-v(outn)", f"wrdata {name} ripple"]


def deck(header, netlist, temperature, vdd):
    return "\n".join([
        "* Supply rejection at offset code 0 and at the trimmed offset code",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{FIXTURE}"',
        "vdd vdd 0 {vdd} ac 1",
        "iprim 0 ip dc 0",
        "* The default relative tolerance leaves the operating point's outputs about 1 mV apart",
        "* from one solution to the next, more than a code step.",
        ".options reltol=1e-5",
        ".control",
        *RECORD_OPTIONS,

        # trim the offset at 27 C and 1.8 V, then return to the corner
        *_set_conditions(TRIM_TEMPERATURE, TRIM_VDD),
        *offset_trim_lines(),
        *_set_conditions(temperature, vdd),

        # code 0, clean code supply
        "alter vocode dc=0",
        *_record(CODE_ZERO[0]),

        # trimmed code, code pins and en on vdd
        "alter vocode dc=$code",
        "alter @vcode[acmag] = 1",
        *_record(TRIMMED[0]),
        f"alter vgcode dc={TOP_GAIN}",
        *_record(TRIMMED[1]),

        # code 0 at the top gain code, clean code supply
        "alter @vcode[acmag] = 0",
        "alter vocode dc=0",
        *_record(CODE_ZERO[1]),
        ".endc",
        ".end",
        "",
    ])


def rejection(records, point):
    """The worse rejection, in dB, over the records of the output ripple for 1 V on vdd."""
    return worst([-level_db(*read_complex(record), point) for record in records], "min")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature, vdd = conditions(Path(header).read_text())

    print(f"psrr: offset trimmed at {TRIM_TEMPERATURE} C and {TRIM_VDD} V, ripple at {temperature:g} C and "
          f"{vdd:g} V", flush=True)
    log = run_ngspice(deck(header, netlist, temperature, vdd), folder, "psrr")
    check_log(folder / "psrr.log")
    code = read_log(log, OFFSET_TRIM_KEYS)[("final",)][0]
    print(f"psrr_offset_code = {code:.0f}")
    for name, point in POINTS.items():
        print(f"psrr_{name}_db = {rejection([folder / record for record in CODE_ZERO], point):.3f}")
        print(f"psrr_trim_{name}_db = {rejection([folder / record for record in TRIMMED], point):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (PsrrError, OffsetError, MeasureError, RecordError, SimulationError, OperatingPointError) as error:
        sys.exit(f"psrr bench: {error}")
