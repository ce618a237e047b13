"""Distortion and gain error at 10 A from the linearity deck's records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.op_guard import check_log
from trim.measure import MeasureError, fit_tone, level_db, thd_db
from trim.wrdata import read_complex, read_series

TONES = {"300k": 300e3, "100k": 100e3}


def gain_error_pct(output_amplitude, drive_amplitude, small_signal_gain):
    """Large-signal gain over the small-signal gain, minus one, in percent."""
    for name, value in (("output amplitude", output_amplitude), ("drive amplitude", drive_amplitude),
                        ("small-signal gain", small_signal_gain)):
        if value is None or not value > 0 or value == float("inf"):
            raise MeasureError(f"{name} {value!r} is not a positive number")
    return 100 * (output_amplitude / drive_amplitude / small_signal_gain - 1)


def tone_figures(time, output, drive, frequency, small_signal_gain):
    """Drive amplitude in A, THD in dBc and gain error in percent of one settled tone."""
    output_tone = fit_tone(time, output, frequency)
    drive_tone = fit_tone(time, drive, frequency)
    error = gain_error_pct(output_tone.amplitude, drive_tone.amplitude, small_signal_gain)
    return drive_tone.amplitude, thd_db(time, output, frequency), error


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    check_log(folder / "run.log")
    frequency, response = read_complex(folder / "small_signal.txt")

    # measure each tone
    for label, tone in TONES.items():
        gain = 10 ** (level_db(frequency, response, tone) / 20)
        time, output, drive = read_series(folder / f"tone_{label}.txt", 2)
        drive, thd, error = tone_figures(time, output, drive, tone, gain)
        print(f"drive_{label}_a = {drive:.4f}")
        print(f"thd_{label}_db = {thd:.3f}")
        print(f"gain_error_{label}_pct = {error:.3f}")


if __name__ == "__main__":
    main()
