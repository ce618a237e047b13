"""Twin ratio of the bias branches from the bias_branches deck's log"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.op_guard import OperatingPointError, check_log

BRANCHES = ("hall", "cin", "loss", "out", "dac")
CHANNELS = ("x", "y")

# A branch below this is off or starved, and its ratio would mean nothing
LEAST_A = 1e-6

LINE = re.compile(r"^\s*i_(\w+)_([xy])\s*=\s*(\S+)\s*$")


class BranchError(ValueError):
    """A log that does not give every branch current of both channels."""


def read_currents(text):
    """Branch currents in A as {(branch, channel): value}, from ngspice's print lines."""
    currents = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        branch, channel, word = match.groups()
        if branch not in BRANCHES:
            raise BranchError(f"unknown branch {branch!r} in {line.strip()!r}")
        try:
            value = float(word)
        except ValueError:
            raise BranchError(f"unreadable current in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BranchError(f"current not finite in {line.strip()!r}")
        currents[branch, channel] = value
    missing = [f"i_{b}_{c}" for b in BRANCHES for c in CHANNELS if (b, c) not in currents]
    if missing:
        raise BranchError(f"no current for {', '.join(missing)}")
    return currents


def twin_ratios(currents):
    """Each branch of channel x over its twin of channel y."""
    ratios = {}
    for branch in BRANCHES:
        x, y = currents[branch, "x"], currents[branch, "y"]
        for channel, value in (("x", x), ("y", y)):
            if value < LEAST_A:
                raise BranchError(f"i_{branch}_{channel} is {value:.3g} A, below {LEAST_A:g} A")
        ratios[branch] = x / y
    return ratios


def worst_ratio(ratios):
    """The ratio farthest from 1, with its branch."""
    if not ratios:
        raise BranchError("no ratio given")
    branch = max(ratios, key=lambda name: abs(math.log(ratios[name])))
    return ratios[branch], branch


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    check_log(log)
    ratios = twin_ratios(read_currents(log.read_text(errors="replace")))
    for branch, ratio in ratios.items():
        print(f"bias_branches: {branch} x over y {ratio:.5f}", flush=True)
    ratio, branch = worst_ratio(ratios)
    print(f"bias_branches: worst is {branch}", flush=True)
    print(f"twin_ratio = {ratio:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (OperatingPointError, BranchError) as error:
        sys.exit(f"bias_post: {error}")
