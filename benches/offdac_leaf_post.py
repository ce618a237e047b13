"""Span and largest code step of the offset DAC alone."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.op_guard import check_log

BITS = 7
FIGURE = re.compile(r"^(dac_na_\w+) = (\S+)\s*$")


def read_currents(text):
    """The deck's currents in nA, by name; every bit, code zero and full code must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    names = ["dac_na_zero", "dac_na_full"] + [f"dac_na_bit{bit}" for bit in range(BITS)]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"currents missing from the log: {', '.join(missing)}")
    return found


def steps(currents):
    """Span in nA, and the largest and smallest step between neighbouring codes in LSB.

    The step into code 2^k turns bit k on and every lower bit off, so it is bit k's
    current less the sum of the lower bits'. The other steps only turn bit 0 on.
    """
    zero = currents["dac_na_zero"]
    bits = [currents[f"dac_na_bit{bit}"] - zero for bit in range(BITS)]
    span = currents["dac_na_full"] - zero
    if span <= 0:
        raise ValueError(f"the full code gives {span:.3f} nA against code zero")
    lsb = span / (2 ** BITS - 1)
    carries = [(bits[bit] - sum(bits[:bit])) / lsb for bit in range(BITS)]
    return span, max(carries), min(carries)


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    check_log(log)
    span, largest, smallest = steps(read_currents(log.read_text(errors="replace")))
    print(f"span_na = {span:.4f}")
    print(f"step_max_lsb = {largest:.4f}")
    print(f"step_min_lsb = {smallest:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"offdac_leaf_post: {error}")
