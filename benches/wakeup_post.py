"""Wake-up time from the wakeup deck's record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.startup_post import settle

RECORD = "wake.txt"


def main():
    seconds, unsettled = settle(Path(os.environ["SIGNOFF_DIR"]) / RECORD)
    if unsettled:
        print(f"wakeup: never settled ({unsettled}); its figure is the record's length", flush=True)
    else:
        print(f"wakeup: settles {seconds * 1e6:.2f} us after en rises", flush=True)
    print(f"wake_us = {seconds * 1e6:.3f}")


if __name__ == "__main__":
    main()
