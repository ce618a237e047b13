"""Distortion and level from the thd deck's record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.op_guard import check_log
from trim.measure import fit_tone, thd_db
from trim.wrdata import read_columns

TONE_HZ = 100e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    check_log(folder / "run.log")
    time, value = read_columns(folder / "tone.txt")
    tone = fit_tone(time, value, TONE_HZ)
    print(f"thd_db = {thd_db(time, value, TONE_HZ):.3f}")
    print(f"vout_vpp = {2 * tone.amplitude:.5f}")


if __name__ == "__main__":
    main()
