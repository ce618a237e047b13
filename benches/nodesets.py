"""Operating point nodesets of the channel and two-axis fixtures"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim.device import CORNER_TOP, GAIN_TOP, OFFSET_TOP

CONFIG = "signoff/ortblend.toml"

# fixture, the bench whose tt run gives the deck, its code fixture, the channels' suffixes, the temperatures
# that its nodes are checked at, and the file written
# The two-axis benches solve their operating points at 27 C and at ss_hot alone, where the offset code's
# gate bias held at its typical level converges in half the iterations that it takes free.
FIXTURES = (
    ("channel", "idd", ROOT / "benches" / "codes.spice", ("",), (-40, 125),
     ROOT / "benches" / "channel_nodesets.spice"),
    ("two-axis", "dual_idd", ROOT / "benches" / "codes_xy.spice", ("_x", "_y"), (),
     ROOT / "benches" / "dual_nodesets.spice"),
)

VALUE = re.compile(r"^(\S+) = (\S+)\s*$")
PER_LINE = 6

# A node that another code moves by more than this is driven by the code logic.
CODE_MOVED_VOLTS = 0.2

# The typical levels serve every corner, so a node that the temperature range moves by more than
# this starts better from Newton's own guess.
TEMPERATURE_MOVED_VOLTS = 0.15
MIN_NODES = 100


class NodesetError(RuntimeError):
    """An operating point or a code fixture that the nodesets cannot be taken from."""


def run(command, **options):
    print(f"nodesets: {' '.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, **options)
    if done.returncode != 0:
        raise NodesetError(f"{command[0]} failed:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def code_parameters(text, suffixes):
    """The nominal gain, corner and offset codes of each channel, by parameter name, from a code fixture."""
    codes = {}
    for suffix in suffixes:
        for name in ("gcode", "fcode", "ocode"):
            key = f"{name}{suffix}"
            found = re.search(rf"(?im)^\.param\b[^\n]*?\s{re.escape(key)}=(-?\d+)\b", text)
            if not found:
                raise NodesetError(f"the code fixture has no nominal {key}")
            codes[key] = int(found[1])
    return codes


def other_codes(codes):
    """Code sets that flip every gain and corner bit, with the offset code at either end of its range."""
    sets = []
    for offset in (-OFFSET_TOP, OFFSET_TOP):
        flipped = {}
        for key, value in codes.items():
            if key.startswith("gcode"):
                flipped[key] = GAIN_TOP - value
            elif key.startswith("fcode"):
                flipped[key] = CORNER_TOP - value
            elif key.startswith("ocode"):
                flipped[key] = offset
            else:
                raise NodesetError(f"{key} is not a gain, corner or offset code")
        sets.append(flipped)
    return sets


def read_values(log):
    """Every node voltage inside the macro that 'print all' wrote, by name."""
    values = {}
    for line in log.splitlines():
        found = VALUE.match(line)
        if found and found[1].startswith("xdut."):
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise NodesetError(f"unparsed operating point line '{line.strip()}'") from None
    return values


def steady_nodes(nominal, others):
    """The nominal voltages of the nodes to set, in name order.

    others holds (values, limit) pairs, each the operating point at other codes or another
    temperature with the largest move that a node may make there. A node that the codes move by more
    than their limit is driven by the code logic, and a nodeset there holds it against the code. A
    node that the temperature range moves far is set far from its level at the corners. Resistor
    head nodes (.rb) and the extraction's nets named by their position (net_) are left out too. Their
    neighbours fix them, each nodeset costs ngspice a pass over every node in each early iteration,
    and a net_ name changes whenever the layout does.
    """
    kept = {}
    for node, value in sorted(nominal.items()):
        leaf = node.rsplit(".", 1)[-1]
        steady = leaf != "rb" and not leaf.startswith("net_")
        for other, limit in others:
            if node not in other:
                raise NodesetError(f"{node} is missing from an operating point at other codes or temperature")
            steady = steady and abs(other[node] - value) <= limit
        if steady:
            kept[node] = value
    return kept


def nodeset_lines(name, bench, values):
    items = [f"v({node})={value:.5g}" for node, value in values.items()]
    lines = [f"* Operating point of the {name} fixture at tt, as nodesets",
             f"* Written by benches/nodesets.py from the {bench} bench, and written again by it",
             "* whenever a cell or the drawn core changes. Do not edit.",
             "* Nodes that the codes drive or the temperature range moves far, resistor head nodes",
             "* and the extraction's position-named nets are left out, so that a trim at other codes",
             "* or a run at another temperature still reaches its operating point in a few Newton",
             "* iterations."]
    for start in range(0, len(items), PER_LINE):
        lines.append((".nodeset " if start == 0 else "+ ") + " ".join(items[start:start + PER_LINE]))
    return lines


def operating_points(bench, overrides):
    """Node voltages of the bench's deck at tt, as it stands and with each override's lines added."""
    run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=ROOT)
    folder = ROOT / "build" / "signoff" / f"ortblend.sim.{bench}" / "spec" / bench / "tt"
    spice = ROOT / "build" / "signoff" / f"ortblend.sim.{bench}" / "spice"
    deck = (folder / "run.sp").read_text()

    # keep the circuit, replace the analyses by one operating point
    circuit = deck[:deck.index(".control")]
    circuit = "\n".join(line for line in circuit.splitlines() if not line.lower().startswith(".tran"))
    points = []
    for index, override in enumerate(["", *overrides]):
        # The last .param and the last .temp win, so these override the deck's.
        name = f"nodesets{index}.sp"
        (folder / name).write_text(f"{circuit}\n{override}\n.control\nop\nprint all\n.endc\n.end\n")
        log = run(["ngspice", "-b", name], cwd=folder, env=os.environ | {"SPICE_USERINIT_DIR": str(spice)})
        where = override.replace("\n", " ") or "its own codes"
        if "gmin stepping" in log.lower() and "completed" not in log.lower():
            raise NodesetError(f"the operating point of {bench} did not converge at {where}")
        if "Transient op" in log:
            raise NodesetError(f"the operating point of {bench} at {where} came from the transient fallback")
        values = read_values(log)
        if len(values) < MIN_NODES:
            raise NodesetError(f"only {len(values)} nodes inside the macro in the log of {bench} at {where}")
        points.append(values)
    return points[0], points[1:]


def overrides(codes, temperatures):
    """Deck lines for each code set of other_codes and each temperature, with the limit of a node's move."""
    lines = [(".param " + " ".join(f"{key}={value}" for key, value in flipped.items()), CODE_MOVED_VOLTS)
             for flipped in other_codes(codes)]
    lines += [(f".temp {temperature:g}", TEMPERATURE_MOVED_VOLTS) for temperature in temperatures]
    return lines


def main():
    for name, bench, code_fixture, suffixes, temperatures, target in FIXTURES:
        changes = overrides(code_parameters(code_fixture.read_text(), suffixes), temperatures)
        nominal, others = operating_points(bench, [line for line, _ in changes])
        values = steady_nodes(nominal, [(other, limit) for other, (_, limit) in zip(others, changes)])
        target.write_text("\n".join(nodeset_lines(name, bench, values)) + "\n")
        print(f"nodesets: {len(values)} of {len(nominal)} nodes of the {name} fixture in "
              f"{target.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except NodesetError as error:
        sys.exit(f"nodesets: {error}")
