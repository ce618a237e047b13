"""Phase margins from the stab deck's injection records."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.op_guard import check_log
from benches.loop_gain import double_injection, loop_margin_deg
from trim.measure import MeasureError, worst
from trim.wrdata import read_complex

LOOPS = {
    "pm_out_dm_deg": "out_dm",
    "pm_out_cm_deg": "out_cm",
    "pm_hall_cm_deg": "hall_cm",
    "pm_cin_cm_deg": "cin_cm",
    "pm_loss_cm_deg": "loss_cm",
}
CODES = (0, 63)


def margin(folder, loop, code):
    frequency, tv = read_complex(folder / f"tv_{loop}_{code}.txt")
    other, ti = read_complex(folder / f"ti_{loop}_{code}.txt")
    if not np.array_equal(frequency, other):
        raise MeasureError(f"{loop} at gc = {code}: the two injection runs differ in frequency")
    return loop_margin_deg(frequency, double_injection(tv, ti))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    check_log(folder / "run.log")
    for figure, loop in LOOPS.items():
        margins = [margin(folder, loop, code) for code in CODES]
        for code, value in zip(CODES, margins):
            print(f"stab: {loop} at gc {code}: {value:.1f} deg", flush=True)
        print(f"{figure} = {worst(margins, 'min'):.2f}")


if __name__ == "__main__":
    main()
