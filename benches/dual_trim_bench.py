"""Two-axis trim bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.op_guard import OperatingPointError, check_log
from trim.dual_device import CHANNELS, DualDevice, dual_nominal_codes, other_channel
from trim.measure import bandwidth_hz, ripple_db, settling_time
from trim.procedure import TRIM_TEMPERATURE, TRIM_VDD, TrimError, trim
from trim.spice_device import SimulationError

STEP_START = 20e-6


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    codes = {channel: dual_nominal_codes(channel) for channel in CHANNELS}

    # trim x with y at its nominal codes, then y with x at its trimmed codes
    for channel in CHANNELS:
        other = other_channel(channel)
        print(f"dual trim: {corner}, trimming channel {channel} at {TRIM_TEMPERATURE} C and {TRIM_VDD} V"
              f" with channel {other} held at {codes[other]}", flush=True)
        trimmer = DualDevice(header, netlist, folder / f"trim_{channel}", channel=channel, held=codes[other],
                             temperature=TRIM_TEMPERATURE, vdd=TRIM_VDD, codes=codes[channel])
        result = trim(trimmer)
        codes[channel] = (result.gain, result.corner)
        print(f"dual trim: channel {channel}, {result.captures} captures in {result.passes} passes", flush=True)
        print(f"gain_code_{channel} = {result.gain}")
        print(f"corner_code_{channel} = {result.corner}")

    # measure each channel at the corner with both channels trimmed
    for channel in CHANNELS:
        print(f"dual trim: measuring channel {channel} at {corner}", flush=True)
        part = DualDevice(header, netlist, folder / f"corner_{channel}", channel=channel,
                          held=codes[other_channel(channel)], codes=codes[channel])
        frequency, response = part.response()
        check_log(part.folder / "response.log")
        magnitude = abs(response)
        print(f"ripple_{channel}_db = {ripple_db(frequency, magnitude):.4f}")
        print(f"bw_{channel}_mhz = {bandwidth_hz(frequency, magnitude) / 1e6:.4f}")
        time, value = part.step(start_s=STEP_START)
        print(f"settle_{channel}_us = {settling_time(time, value, STEP_START) * 1e6:.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (TrimError, SimulationError, OperatingPointError, ValueError) as error:
        sys.exit(f"dual trim bench: {error}")
