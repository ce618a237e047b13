"""Trim bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.measure import bandwidth_hz, ripple_db, settling_time
from trim.procedure import TRIM_TEMPERATURE, TRIM_VDD, TrimError, trim
from trim.spice_device import SimulationError, SpiceDevice, nominal_codes

STEP_START = 5e-6
STEP_STOP = 85e-6


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # trim at 27 C and 1.8 V of this corner's process
    print(f"trim: {corner}, trimming at {TRIM_TEMPERATURE} C and {TRIM_VDD} V", flush=True)
    trimmer = SpiceDevice(header, netlist, folder / "trim", temperature=TRIM_TEMPERATURE, vdd=TRIM_VDD,
                          codes=nominal_codes())
    result = trim(trimmer)
    print(f"trim: {result.captures} captures in {result.passes} passes", flush=True)
    if result.offset_beyond_span:
        print(f"trim: the offset is beyond the offset code's span, held at {result.offset}", flush=True)
    print(f"gain_code = {result.gain}")
    print(f"corner_code = {result.corner}")
    print(f"offset_code = {result.offset}")
    print(f"offset_residual_mv = {result.offset_residual_volts * 1e3:.4f}")

    # measure the held codes at the corner
    part = SpiceDevice(header, netlist, folder / "corner", codes=(result.gain, result.corner), offset=result.offset)
    frequency, response = part.response()
    magnitude = abs(response)
    print(f"ripple_db = {ripple_db(frequency, magnitude):.4f}")
    print(f"bw_mhz = {bandwidth_hz(frequency, magnitude) / 1e6:.4f}")
    time, value = part.step(start_s=STEP_START, stop_s=STEP_STOP)
    print(f"settle_us = {settling_time(time, value, STEP_START) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, SimulationError, ValueError) as error:
        sys.exit(f"trim bench: {error}")
