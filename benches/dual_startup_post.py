"""Dual start-up time from the dual_startup deck's records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.startup_post import settle
from trim.measure import worst

RECORDS = ("start_x.txt", "start_y.txt")


def startup_worst(folder, records=RECORDS):
    """The longer start-up of the two channels, in seconds; a channel that never settles counts its record's length."""
    times = []
    for record in records:
        seconds, unsettled = settle(Path(folder) / record)
        times.append(seconds)
        if unsettled:
            print(f"dual_startup: {record} never settled ({unsettled}); its figure is the record's length", flush=True)
        else:
            print(f"dual_startup: {record} settles after {seconds * 1e6:.2f} us", flush=True)
    return worst(times, "max")


def main():
    seconds = startup_worst(os.environ["SIGNOFF_DIR"])
    print(f"settle_us = {seconds * 1e6:.3f}")


if __name__ == "__main__":
    main()
