"""Step settling time from the func deck's record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.measure import settling_time
from trim.wrdata import read_columns

STEP_START = 5e-6


def main():
    time, value = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "step.txt")
    settle = settling_time(time, value, STEP_START, tolerance=0.1)
    print(f"settle_us = {settle * 1e6:.4f}")


if __name__ == "__main__":
    main()
