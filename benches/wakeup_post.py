"""Wake-up time and final amplitude from the wakeup deck's records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.startup_post import TONE_HZ, amplitude, settle
from benches.startup_settling import amplitude_ratio
from trim.measure import MeasureError
from trim.wrdata import RecordError

RECORD = "wake.txt"
REFERENCE = "wake_reference.txt"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seconds, unsettled = settle(folder / RECORD)
    if unsettled:
        print(f"wakeup: never settled ({unsettled}); its figure is the record's length", flush=True)
    else:
        print(f"wakeup: settles {seconds * 1e6:.2f} us after en rises", flush=True)
    ratio = amplitude_ratio([amplitude(folder / RECORD)], amplitude(folder / REFERENCE))
    print(f"wakeup: ends at {ratio:.4f} of the reference amplitude", flush=True)
    print(f"wake_us = {seconds * 1e6:.3f}")
    print(f"amplitude = {ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RecordError) as error:
        sys.exit(f"wakeup: {error}")
