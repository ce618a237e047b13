"""Trim register flow"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "trim_register.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"

# Guards only, far beyond the few minutes that the flow and OpenSTA take.
FLOW_MINUTES = 60
STA_MINUTES = 10

SETTINGS = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*")
ROUTE_COUNT = re.compile(r".*Number of violations = (\d+)\.\s*")


class FlowError(RuntimeError):
    """A flow step failed or left a report that cannot be read."""


def run(command, log_path, minutes, what, cwd, env=None):
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except FileNotFoundError:
            raise FlowError(f"{what}: {command[0]} is not on the path") from None
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what}: still running after {minutes} minutes") from None
    if done.returncode != 0:
        raise FlowError(f"{what} failed with exit code {done.returncode}; see {log_path}")


def read_report(path):
    if not Path(path).is_file():
        raise FlowError(f"missing report {path}")
    return Path(path).read_text()


def settings(text, names=SETTINGS):
    """Values of the flow's variables from the lines 'NAME: value' of make's print targets."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: *(.*?)\s*$", text, re.M)
        if len(found) != 1 or not found[0]:
            raise FlowError(f"the flow gives no value of {name}")
        values[name] = found[0]
    return values


def drc_violations(text):
    """Violations listed in a detailed route DRC report."""
    violations = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("violation type:"):
            violations += 1
        elif line and not line.startswith(("srcs:", "bbox =")):
            raise FlowError(f"unparsed line in the DRC report: {line!r}")
    return violations


def final_route_violations(log):
    """The detailed router's violation count after its last iteration."""
    counts = []
    for line in log.splitlines():
        if "Number of violations" in line:
            found = ROUTE_COUNT.fullmatch(line)
            if not found:
                raise FlowError(f"unparsed violation count in the route log: {line.strip()!r}")
            counts.append(int(found[1]))
    if not counts:
        raise FlowError("the route log gives no violation count")
    return counts[-1]


def worst_slack(text):
    """The smallest slack of a report_checks report, in ns."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        found = SLACK.fullmatch(line)
        if not found:
            raise FlowError(f"unparsed slack line: {line.strip()!r}")
        value = float(found[1])
        if found[2] == "VIOLATED" and value == 0:
            raise FlowError(f"a violated slack rounds to zero: {line.strip()!r}")
        if (found[2] == "VIOLATED") != (value < 0):
            raise FlowError(f"slack line contradicts itself: {line.strip()!r}")
        slacks.append(value)
    if not slacks:
        raise FlowError("the timing report holds no path")
    return min(slacks)


def time_corner(corner, liberty, results, folder):
    """Setup and hold slack with one corner's Liberty loaded."""
    prefix = folder / corner
    for kind in ("setup", "hold"):
        Path(f"{prefix}_{kind}.rpt").unlink(missing_ok=True)
    env = dict(os.environ, STA_LIBERTY=liberty, STA_NETLIST=str(results / "6_final.v"), STA_SDC=str(SDC),
               STA_SPEF=str(results / "6_final.spef"), STA_REPORTS=str(prefix))
    run(["sta", "-no_init", "-exit", str(STA_SCRIPT)], folder / f"sta_{corner}.log", STA_MINUTES,
        f"OpenSTA at the {corner} corner", folder, env)
    setup = worst_slack(read_report(f"{prefix}_setup.rpt"))
    hold = worst_slack(read_report(f"{prefix}_hold.rpt"))
    print(f"flow: {corner} corner, worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns", flush=True)
    return setup, hold


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    # ask the flow for its libraries and folders
    run(make + [f"print-{name}" for name in SETTINGS], folder / "settings.log", STA_MINUTES,
        "reading the flow settings", work)
    flow = settings(read_report(folder / "settings.log"))

    # run the stock flow
    print(f"flow: running ORFS on sky130hd in {work}", flush=True)
    start = time.monotonic()
    run(make, folder / "flow.log", FLOW_MINUTES, "ORFS", work)
    print(f"flow: ORFS finished in {time.monotonic() - start:.0f} s", flush=True)

    # check the final route
    violations = drc_violations(read_report(Path(flow["REPORTS_DIR"]) / "5_route_drc.rpt"))
    logged = final_route_violations(read_report(Path(flow["LOG_DIR"]) / "5_2_route.log"))
    if logged != violations:
        raise FlowError(f"the DRC report lists {violations} violations, the route log {logged}")

    # time each corner alone
    results = Path(flow["RESULTS_DIR"])
    setup_slow, hold_slow = time_corner("slow", flow["SLOW_LIB_FILES"], results, folder)
    setup_fast, hold_fast = time_corner("fast", flow["FAST_LIB_FILES"], results, folder)

    print(f"violations = {violations}")
    print(f"setup_slow_ns = {setup_slow:.4f}")
    print(f"hold_slow_ns = {hold_slow:.4f}")
    print(f"setup_fast_ns = {setup_fast:.4f}")
    print(f"hold_fast_ns = {hold_fast:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow bench: {error}")
