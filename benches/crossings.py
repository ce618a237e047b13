"""Benches at the crossings"""

import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings/ortblend_crossings.toml"
CHANNEL = "signoff/ortblend.toml"
DOCUMENT = "doc/crossings.md"
OUT = "build/crossings"
BENCHES = ("trim", "headroom", "stab", "startup", "idd", "clamp")
CORE = "gmc_core"
JOBS = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?|none")
FIGURE = re.compile(r"(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)")
NO_FIGURES = "no line 'name = number' was printed"


class ParseError(ValueError):
    """A line of signoff's output that is not in any form it prints."""


@dataclass
class Row:
    name: str
    figure: str
    low: float | None = None
    high: float | None = None
    unit: str = ""
    stretch: bool = False
    corners: list = field(default_factory=list)

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return f"at most {self.high:g}"

    def margin(self, value):
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)


@dataclass
class Outcome:
    """What one signoff sim run gave: its figures by name, or the reason it gave none."""

    figures: dict = field(default_factory=dict)
    error: str = ""


@dataclass
class Verdict:
    value: str
    passed: bool
    reason: str = ""


# Configuration

def load(path, seen=()):
    """A configuration and every file it includes, as a list of tables, the file itself first."""
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    with open(ROOT / path, "rb") as stream:
        table = tomllib.load(stream)
    included = table.get("include", [])
    tables = [table]
    for name in [included] if isinstance(included, str) else included:
        tables += load(name, seen + (path,))
    return tables


def rows_of(tables, benches):
    rows = []
    for table in tables:
        for entry in table.get("spec", []):
            if entry["figure"].split(".")[0] in benches:
                rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                                entry.get("stretch", False), entry.get("corners", [])))
    return rows


def crossings(path):
    """The corners that the crossings configuration adds to the channel's."""
    return load(path)[0].get("corner", [])


def core_layout(path):
    """The layout that the channel configuration gives the core, or an empty string."""
    tables = load(path)
    for table in tables:
        for cell in table.get("cell", []):
            if cell.get("name") == CORE and "layout" in cell:
                return cell["layout"].replace("{cell}", CORE)
    for table in tables:
        if CORE in table.get("library", {}).get("cells", []) and table["library"].get("layout"):
            return table["library"]["layout"].replace("{cell}", CORE)
    return ""


# Output of signoff sim

def parse_value(text):
    """The numbers that a summary shows for one figure, or [None] for one that was not a number."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ParseError(f"{text!r} is not a number")
    if text == "none":
        return [None]
    return [float(part) for part in (match["low"], match["high"]) if part is not None]


def parse_output(text, bench, corner):
    """The figures of one bench at one corner, from what signoff sim printed."""
    label = f"{bench} {corner}: "
    outcome = None
    for line in text.splitlines():
        if not line.strip() or line.startswith(("row ", "Not a sign-off.")):
            continue
        if not line.startswith(label):
            raise ParseError(f"unexpected line: {line!r}")
        if outcome is not None:
            raise ParseError(f"a second summary of {bench} at {corner}: {line!r}")
        body = line[len(label):]
        if not FIGURE.match(body):
            outcome = Outcome(error=body)
            continue
        outcome = Outcome()
        for part in body.split(", "):
            match = FIGURE.fullmatch(part)
            if not match:
                raise ParseError(f"{part!r} is not a figure, in {line!r}")
            outcome.figures[match["name"]] = parse_value(match["value"])
    if outcome is None:
        return Outcome(error="signoff sim printed no summary")
    if not outcome.figures and not outcome.error:
        outcome.error = NO_FIGURES
    return outcome


# Judgement

def judge(row, values):
    """The worst of a figure's values against its row."""
    if values is None:
        return Verdict("none", False, "not printed")
    if any(value is None or not math.isfinite(value) for value in values):
        return Verdict("none", False, "not a number")
    worst = min(values, key=row.margin)
    return Verdict(f"{worst:.5g}", row.margin(worst) >= 0)


def judge_run(rows, bench, outcome):
    """Table lines (figure, row, limit, value, unit, result) for one bench at one corner."""
    lines = []
    owned = [row for row in rows if row.figure.split(".")[0] == bench]
    for row in owned:
        if outcome.error:
            verdict = Verdict("none", False, outcome.error)
        else:
            verdict = judge(row, outcome.figures.get(row.figure.split(".", 1)[1]))
        result = "pass" if verdict.passed else "miss"
        if verdict.reason:
            result += f" ({verdict.reason})"
        if row.stretch:
            result += ", stretch"
        if row.corners:
            result += f", row holds at {', '.join(row.corners)} only"
        lines.append((row.figure, row.name, row.limit(), verdict.value, row.unit, result))
    for name, values in outcome.figures.items():
        figure = f"{bench}.{name}"
        if not any(row.figure == figure for row in owned):
            shown = "none" if None in values else "..".join(f"{value:.5g}" for value in values)
            lines.append((figure, "", "no row", shown, "", "recorded"))
    return lines


# Runs

def simulate(bench, corner):
    """Run one bench at one corner through signoff, and keep what it printed."""
    folder = ROOT / OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", f"{OUT}/{corner}/{bench}"]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{bench}.out").write_text(done.stdout + done.stderr)
    outcome = parse_output(done.stdout, bench, corner)
    if not outcome.figures and outcome.error == "signoff sim printed no summary":
        reason = done.stderr.strip().splitlines()[-1:] or [f"exit status {done.returncode}"]
        outcome.error = f"signoff sim printed no summary: {reason[0]}"
    minutes = (time.monotonic() - start) / 60
    state = f"error: {outcome.error}" if outcome.error else f"{len(outcome.figures)} figures"
    print(f"crossings: {bench} at {corner} done in {minutes:.1f} min, {state}", flush=True)
    return outcome


def run_all(corners):
    # Start every trim first, because they are the longest runs.
    jobs = [(bench, corner["name"]) for bench in BENCHES for corner in corners]
    pool = ThreadPoolExecutor(max_workers=JOBS)
    futures = {job: pool.submit(simulate, *job) for job in jobs}
    try:
        return {job: future.result() for job, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)


# Document

def describe(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    passives = f"res and cap {res}" if res == cap else f"res {res}, cap {cap}"
    return f"{corner['process']}, {corner['temp']:g} C, {corner['vdd']:.2f} V, {passives}"


def table(heading, lines):
    text = ["| " + " | ".join(heading) + " |", "|---" * len(heading) + "|"]
    text += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def write_document(corners, judged, layout, minutes):
    if layout:
        source = (f"The core ({CORE}) is simulated from its extracted layout ({layout}), and the other blocks "
                  "from their schematics.")
    else:
        source = "Every figure is from the schematic, because no layout is set for the core in signoff/ortblend.toml."
    misses = [(corner["name"], line) for corner in corners for line in judged[corner["name"]]
              if line[5].startswith("miss")]
    text = [
        "Generated by benches/crossings.py with `make crossings`. Edits to this file are overwritten.",
        "",
        "# Ortblend at the crossings",
        "",
        f"These are the figures of the {', '.join(BENCHES[:-1])} and {BENCHES[-1]} benches at each crossing of the "
        "specification's ranges that no locked corner covers. The corners are added to the channel's own "
        f"configuration by {CONFIG}, which make check never runs. {source}",
        "",
        "The trim bench trims each part at 27 C and 1.8 V of the crossing's process and then measures it at the "
        "crossing, because a part is always trimmed. The other benches are set up as in the sign-off run. "
        "Each figure is held to its row in signoff/ortblend.limits.toml or signoff/ortblend.toml, and where a "
        "bench prints a figure more than once, its worst value is shown. A bench that fails is a miss on every "
        "row it feeds, with the reason given. Stretch rows gate nothing, and a row that the specification states "
        "at fewer corners is judged here for information.",
        "",
        f"You can regenerate this file with `make crossings`, which took {minutes:.0f} minutes with two "
        f"simulations at a time. Each run's output is kept in {OUT}/.",
        "",
        "## Crossings",
        "",
        table(("Corner", "Conditions"), [(corner["name"], describe(corner)) for corner in corners]),
        "",
        "## Misses",
        "",
    ]
    if misses:
        shown = [(name, figure, row, limit, value if value == "none" else f"{value} {unit}".strip(), result)
                 for name, (figure, row, limit, value, unit, result) in misses]
        text.append(table(("Corner", "Figure", "Row", "Limit", "Value", "Result"), shown))
    else:
        text.append("Every row was met at every crossing.")
    for corner in corners:
        text += ["", f"## {corner['name']}", "", table(("Figure", "Row", "Limit", "Value", "Unit", "Result"), judged[corner["name"]])]
    (ROOT / DOCUMENT).write_text("\n".join(text) + "\n")
    return misses


def main():
    start = time.monotonic()
    corners = crossings(CONFIG)
    if not corners:
        sys.exit(f"crossings: {CONFIG} adds no corner")
    rows = rows_of(load(CONFIG), BENCHES)
    layout = core_layout(CHANNEL)
    print(f"crossings: {len(BENCHES)} benches at {len(corners)} corners, {JOBS} at a time", flush=True)

    # Run every bench at every crossing
    outcomes = run_all(corners)

    # Judge and write the document
    judged = {corner["name"]: [line for bench in BENCHES for line in judge_run(rows, bench, outcomes[bench, corner["name"]])]
              for corner in corners}
    misses = write_document(corners, judged, layout, (time.monotonic() - start) / 60)
    gating = {row.name for row in rows if not row.stretch and not row.corners}
    binding = [miss for miss in misses if miss[1][1] in gating]
    print(f"crossings: {len(misses)} misses, {len(binding)} of them binding, written to {DOCUMENT}", flush=True)

    # Fail on a binding miss, so that make shows it
    if binding:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except ParseError as error:
        sys.exit(f"crossings: {error}")
