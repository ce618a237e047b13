"""Start-up time and final amplitude from the startup deck's records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.measure import MeasureError, worst
from benches.startup_settling import NotSettled, amplitude_ratio, final_amplitude, startup_time
from trim.wrdata import RecordError, read_series

TONE_HZ = 100e3
RECORDS = ("start_vss.txt", "start_vdd.txt", "start_share.txt")
REFERENCE = "start_reference.txt"


def settle(path):
    """Start-up time of one record, or the record's length, a lower bound, when it never settles."""
    time, output, *commons = read_series(path, 4)
    try:
        return startup_time(time, output, commons, TONE_HZ), ""
    except NotSettled as error:
        return time[-1] - time[0], str(error)


def amplitude(path):
    time, output, *_ = read_series(path, 4)
    return final_amplitude(time, output, TONE_HZ)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    times, amplitudes = [], []
    for record in RECORDS:
        seconds, unsettled = settle(folder / record)
        times.append(seconds)
        if unsettled:
            print(f"startup: {record} never settled ({unsettled}); its figure is the record's length", flush=True)
        else:
            print(f"startup: {record} settles after {seconds * 1e6:.2f} us", flush=True)
        amplitudes.append(amplitude(folder / record))
    reference = amplitude(folder / REFERENCE)
    for record, value in zip(RECORDS, amplitudes):
        print(f"startup: {record} ends at {value / reference:.4f} of the reference amplitude", flush=True)
    print(f"settle_us = {worst(times, 'max') * 1e6:.3f}")
    print(f"amplitude = {amplitude_ratio(amplitudes, reference):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RecordError) as error:
        sys.exit(f"startup: {error}")
