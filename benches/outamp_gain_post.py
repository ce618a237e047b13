"""Coil-input gain of the output amplifier against the gain that its resistor units set."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.op_guard import check_log

FIGURE = re.compile(r"^((?:r_\w+_ohm)|(?:gain_gc\d+)) = (\S+)\s*$")
NAMES = ("r_fb_ohm", "r_fix_ohm", "r_arm_ohm", "r_leg_ohm", "gain_gc0", "gain_gc63")

# units in series: feedback resistor, fixed leg, ladder leg (the termination is one leg too)
FB_UNITS = 4
FIX_UNITS = 4
LEG_UNITS = 2
BITS = 6


def read_values(text):
    """Resistances in Ohm and gains, by name; each must be there once and finite, and every resistance positive."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"unparsed value in '{line.strip()}'") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"missing from the log: {', '.join(missing)}")
    for name in NAMES:
        if not abs(found[name]) < float("inf"):
            raise ValueError(f"{name} = {found[name]} is not finite")
        if name.startswith("r_") and found[name] <= 0:
            raise ValueError(f"{name} = {found[name]} is not a resistance")
    return found


def ideal_gain(values, code):
    """Differential gain of one array into the summing node, with ideal switches.

    Every leg ends at a virtual ground (summing node or dump), so the ladder's node
    voltages do not depend on the code: walk up from the termination, then divide down.
    """
    arm = values["r_arm_ohm"]
    leg = LEG_UNITS * values["r_leg_ohm"]
    below = [leg / 2]
    for _ in range(BITS - 2):
        below.append(1 / (1 / leg + 1 / (arm + below[-1])))
    levels = [1.0]
    for impedance in reversed(below):
        levels.append(levels[-1] * impedance / (arm + impedance))
    levels = levels[::-1]
    ladder = sum(levels[bit] / leg for bit in range(BITS) if code >> bit & 1)
    return FB_UNITS * values["r_fb_ohm"] * (1 / (FIX_UNITS * values["r_fix_ohm"]) + ladder)


def errors(values):
    """Gain error in percent at codes 0 and 63, and the one of larger size."""
    low = (values["gain_gc0"] / ideal_gain(values, 0) - 1) * 100
    high = (values["gain_gc63"] / ideal_gain(values, 63) - 1) * 100
    worst = low if abs(low) >= abs(high) else high
    return low, high, worst


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    check_log(log)
    values = read_values(log.read_text(errors="replace"))
    low, high, worst = errors(values)
    print(f"ideal_gc0 = {ideal_gain(values, 0):.5f}")
    print(f"ideal_gc63 = {ideal_gain(values, 63):.5f}")
    print(f"error_gc0_pct = {low:.4f}")
    print(f"error_gc63_pct = {high:.4f}")
    print(f"gain_error_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, RuntimeError) as error:
        sys.exit(f"outamp_gain_post: {error}")
