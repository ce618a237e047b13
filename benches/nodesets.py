"""Operating point nodesets of the channel and two-axis fixtures"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ortblend.toml"

# fixture, the bench whose tt run gives the deck, and the file written
FIXTURES = (
    ("channel", "idd", ROOT / "benches" / "channel_nodesets.spice"),
    ("two-axis", "dual_idd", ROOT / "benches" / "dual_nodesets.spice"),
)

VALUE = re.compile(r"^(\S+) = (\S+)\s*$")
PER_LINE = 6


def run(command, **options):
    print(f"nodesets: {' '.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, **options)
    if done.returncode != 0:
        sys.exit(f"nodesets: {command[0]} failed:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def operating_point(bench):
    """Every node voltage of the bench's deck at tt, by name."""
    run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=ROOT)
    folder = ROOT / "build" / "signoff" / f"ortblend.sim.{bench}" / "spec" / bench / "tt"
    spice = ROOT / "build" / "signoff" / f"ortblend.sim.{bench}" / "spice"
    deck = (folder / "run.sp").read_text()

    # keep the circuit, replace the analyses by one operating point
    circuit = deck[:deck.index(".control")]
    circuit = "\n".join(line for line in circuit.splitlines() if not line.lower().startswith(".tran"))
    (folder / "nodesets.sp").write_text(f"{circuit}\n.control\nop\nprint all\n.endc\n.end\n")
    log = run(["ngspice", "-b", "nodesets.sp"], cwd=folder, env=os.environ | {"SPICE_USERINIT_DIR": str(spice)})
    if "gmin stepping" in log.lower() and "completed" not in log.lower():
        sys.exit(f"nodesets: the operating point of {bench} did not converge")
    values = {}
    for line in log.splitlines():
        found = VALUE.match(line)
        if found and found[1].startswith("xdut."):
            values[found[1]] = float(found[2])
    if len(values) < 100:
        sys.exit(f"nodesets: only {len(values)} nodes inside the macro in the log of {bench}")
    return values


def main():
    for name, bench, target in FIXTURES:
        values = operating_point(bench)
        items = [f"v({node})={value:.5g}" for node, value in sorted(values.items())]
        lines = [f"* Operating point of the {name} fixture at tt, as nodesets",
                 f"* Written by benches/nodesets.py from the {bench} bench, and written again by it",
                 "* whenever a cell or the drawn core changes. Do not edit.",
                 "* From these ngspice reaches the operating point in a few Newton iterations, where a",
                 "* few levels alone left it to gmin stepping at most corners and mismatch samples."]
        for start in range(0, len(items), PER_LINE):
            lines.append((".nodeset " if start == 0 else "+ ") + " ".join(items[start:start + PER_LINE]))
        target.write_text("\n".join(lines) + "\n")
        print(f"nodesets: {len(items)} nodes of the {name} fixture in {target.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
