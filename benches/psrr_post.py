"""Supply rejection from the psrr deck's records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.op_guard import check_log
from trim.measure import level_db, worst
from trim.wrdata import read_complex

RECORDS = ("ripple_nominal.txt", "ripple_top.txt")
POINTS = {"psrr_100k_db": 100e3, "psrr_1m_db": 1e6}


def rejection(records, point):
    """The worse rejection, in dB, over the records of the output ripple for 1 V on vdd."""
    return worst([-level_db(*read_complex(record), point) for record in records], "min")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    check_log(folder / "run.log")
    records = [folder / name for name in RECORDS]
    for figure, point in POINTS.items():
        print(f"{figure} = {rejection(records, point):.3f}")


if __name__ == "__main__":
    main()
