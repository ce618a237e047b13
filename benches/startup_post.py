"""Start-up time from the startup deck's two records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.measure import worst
from trim.startup import startup_time
from trim.wrdata import read_series

TONE_HZ = 100e3
RECORDS = ("start_vss.txt", "start_vdd.txt")


def settle(path):
    time, output, *commons = read_series(path, 4)
    return startup_time(time, output, commons, TONE_HZ)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    times = []
    for record in RECORDS:
        times.append(settle(folder / record))
        print(f"startup: {record} settles after {times[-1] * 1e6:.2f} us", flush=True)
    print(f"settle_us = {worst(times, 'max') * 1e6:.3f}")


if __name__ == "__main__":
    main()
