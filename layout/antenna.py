"""Antenna check of the drawn leaves"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "antenna"
MAGIC_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic"
KIT_SCRIPT = MAGIC_DIR / "check_antenna.py"
FINISHED = "antennacheck finished."
VIOLATION = "Antenna violation detected"
RATIO = re.compile(r"^Effective antenna ratio (\S+) > limit")

CONVERT = """gds read {gds}
load {cell}
writeall force
quit -noprompt
"""

# The kit's script leaves its findings in Magic's feedback areas and prints no
# count, so the same steps run once more here in debug mode, which prints each
# violation with its ratio and layer.
COUNTED = """crashbackups stop
drc off
snap internal
load {cell} -dereference
select top cell
expand
extract do local
extract no all
extract all
antennacheck debug
antennacheck
quit -noprompt
"""


class AntennaError(RuntimeError):
    """The check could not run, or found a violation."""


def magic(folder, script, name):
    path = folder / name
    path.write_text(script)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(folder / ".magicrc"), str(path)],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    (folder / (path.stem + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise AntennaError(f"magic exited with {done.returncode} on {name}")
    return done.stdout


def violations(text):
    """Violations printed by the debug run, as (layer, ratio) pairs; a run that did not finish fails."""
    if FINISHED not in text:
        raise AntennaError("the antenna check did not finish")
    found = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not line.startswith(VIOLATION):
            continue
        match = RATIO.match(lines[index + 1]) if index + 1 < len(lines) else None
        if not match:
            raise AntennaError(f"unread violation: {line.strip()}")
        found.append((line[len(VIOLATION):].replace("at plane", "").strip(), float(match.group(1))))
    return found


def check(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise AntennaError(f"{gds.relative_to(ROOT)} is missing; run make layout")
    folder = WORK / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(MAGIC_DIR / "sky130A.magicrc", folder / ".magicrc")

    # Convert the GDS to Magic's cells
    magic(folder, CONVERT.format(gds=gds, cell=cell), "convert.tcl")
    if not (folder / f"{cell}.mag").is_file():
        raise AntennaError(f"magic wrote no {cell}.mag")

    # Run the kit's script, then count
    report = folder / f"{cell}_ant.txt"
    subprocess.run([sys.executable, str(KIT_SCRIPT), str(folder / cell), str(report)], cwd=folder,
                   stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    if not report.is_file() or FINISHED not in report.read_text(errors="replace"):
        raise AntennaError(f"the kit's antenna script did not finish on {cell}")
    return violations(magic(folder, COUNTED.format(cell=cell), "count.tcl"))


def main(cells):
    if not cells:
        sys.exit("antenna: name the cells to check")
    if not KIT_SCRIPT.is_file():
        sys.exit(f"antenna: {KIT_SCRIPT} is missing")
    failed = []
    for cell in cells:
        try:
            found = check(cell)
        except (AntennaError, OSError, subprocess.SubprocessError) as error:
            print(f"antenna {cell}: {error}", flush=True)
            failed.append(cell)
            continue
        print(f"antenna {cell}: {len(found)} violations", flush=True)
        for layer, ratio in found:
            print(f"antenna {cell}: ratio {ratio:g} on {layer}", flush=True)
        if found:
            failed.append(cell)
    if failed:
        sys.exit(f"antenna: failed on {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv[1:])
