"""Two-axis trim bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.op_guard import OperatingPointError, check_log
from trim.dual_device import CHANNELS, DualDevice, dual_nominal_codes, other_channel
from trim.measure import bandwidth_hz, ripple_db, settling_time
from trim.procedure import TRIM_TEMPERATURE, TRIM_VDD, TrimError, trim
from trim.spice_device import SimulationError

STEP_START = 5e-6
STEP_STOP = 45e-6


def trim_channel(header, netlist, folder, channel, codes, corner):
    """Trim one channel with the other held at its nominal codes; the (gain, corner, offset) codes and the result."""
    other = other_channel(channel)
    print(f"dual trim: {corner}, trimming channel {channel} at {TRIM_TEMPERATURE} C and {TRIM_VDD} V"
          f" with channel {other} held at {codes[other]}, offset code 0", flush=True)
    trimmer = DualDevice(header, netlist, folder / f"trim_{channel}", channel=channel, held=codes[other],
                         temperature=TRIM_TEMPERATURE, vdd=TRIM_VDD, codes=codes[channel])
    result = trim(trimmer)
    print(f"dual trim: channel {channel}, {result.captures} captures in {result.passes} passes", flush=True)
    if result.offset_beyond_span:
        print(f"dual trim: channel {channel}'s offset is beyond the offset code's span, held at {result.offset}",
              flush=True)
    return result


def measure_channel(header, netlist, folder, channel, results):
    """Response and step of one channel at the corner, with both channels at their trimmed codes."""
    other = other_channel(channel)
    part = DualDevice(header, netlist, folder / f"corner_{channel}", channel=channel,
                      held=(results[other].gain, results[other].corner), held_offset=results[other].offset,
                      codes=(results[channel].gain, results[channel].corner), offset=results[channel].offset)
    frequency, response = part.response()
    check_log(part.folder / "response.log")
    magnitude = abs(response)
    time, value = part.step(start_s=STEP_START, stop_s=STEP_STOP)
    print(f"dual trim: channel {channel} measured", flush=True)
    return {f"ripple_{channel}_db": ripple_db(frequency, magnitude),
            f"bw_{channel}_mhz": bandwidth_hz(frequency, magnitude) / 1e6,
            f"settle_{channel}_us": settling_time(time, value, STEP_START) * 1e6}


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    nominal = {channel: dual_nominal_codes(channel) for channel in CHANNELS}

    # Trim both channels side by side, each with the other at its nominal codes. The channels
    # couple far below a code step, so the held codes do not move either answer, and the two
    # searches take half the time of one after the other.
    with ThreadPoolExecutor(max_workers=len(CHANNELS)) as pool:
        jobs = {channel: pool.submit(trim_channel, header, netlist, folder, channel, nominal, corner)
                for channel in CHANNELS}
        results = {channel: job.result() for channel, job in jobs.items()}
    for channel in CHANNELS:
        result = results[channel]
        print(f"gain_code_{channel} = {result.gain}")
        print(f"corner_code_{channel} = {result.corner}")
        print(f"offset_code_{channel} = {result.offset}")
        print(f"offset_residual_{channel}_mv = {result.offset_residual_volts * 1e3:.4f}")

    # measure each channel at the corner with both channels trimmed
    with ThreadPoolExecutor(max_workers=len(CHANNELS)) as pool:
        jobs = [pool.submit(measure_channel, header, netlist, folder, channel, results) for channel in CHANNELS]
        figures = [job.result() for job in jobs]
    for measured in figures:
        for name, value in measured.items():
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, SimulationError, OperatingPointError, ValueError) as error:
        sys.exit(f"dual trim bench: {error}")
