"""Smallest saturation margin and switch overdrive from the headroom deck's records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.wrdata import read_table

RECORDS = {"tail_mv": ("headroom_dc.txt", "headroom_tran.txt"), "switch_mv": ("switch_dc.txt", "switch_tran.txt")}


def smallest(folder, records):
    """The smallest value over every column and row of the records, with its column name."""
    found = []
    for record in records:
        names, data = read_table(folder / record)
        columns = data[:, 1:].min(axis=0)
        found += zip(columns, names[1:])
    return min(found)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for figure, records in RECORDS.items():
        value, name = smallest(folder, records)
        print(f"headroom: {figure} set by {name}", flush=True)
        print(f"{figure} = {value * 1000:.1f}")


if __name__ == "__main__":
    main()
