"""Small-signal crosstalk from the dual_xtalk deck's records."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.op_guard import check_log
from trim.measure import level_db, worst
from trim.wrdata import read_complex

REFERENCE_HZ = 1e3
LOW_HZ = 100
HIGH_HZ = 1e6

# victim: record from the other channel's primary, record from its own
PAIRS = {
    "y": ("y_from_x.txt", "y_from_y.txt"),
    "x": ("x_from_y.txt", "x_from_x.txt"),
}


def crosstalk_db(coupled, own, reference=REFERENCE_HZ, low=LOW_HZ, high=HIGH_HZ):
    """Highest coupled response from low to high, in dB below the victim's own response at the reference."""
    frequency, response = coupled
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency > low) & (frequency < high)

    # take the band's edges by interpolation, which also checks that the grid covers them
    levels = [level_db(frequency, response, low), level_db(frequency, response, high)]
    levels += [level_db(frequency, response, point) for point in frequency[inside]]
    return worst(levels, "max") - level_db(*own, reference)


def worst_crosstalk(folder):
    """The higher crosstalk of the two victims, in dB."""
    figures = []
    for victim, (coupled, own) in PAIRS.items():
        figure = crosstalk_db(read_complex(Path(folder) / coupled), read_complex(Path(folder) / own))
        print(f"dual_xtalk: into {victim}, {figure:.2f} dB", flush=True)
        figures.append(figure)
    return worst(figures, "max")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    check_log(folder / "run.log")
    print(f"xtalk_db = {worst_crosstalk(folder):.3f}")


if __name__ == "__main__":
    main()
