"""Record runner"""

import argparse
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from benches.crossings import ParseError, load
from records import model_writers, writers
from records.output import describe_netlists, parse

ROOT = Path(__file__).resolve().parent.parent
RECORDS_CONFIG = "signoff/records/ortblend_records.toml"
CHANNEL_CONFIG = "signoff/ortblend.toml"
OUT = "build/records"
DOCUMENTS = "doc/records"
JOBS = 2
TIMEOUT_MINUTES = 120
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


@dataclass(frozen=True)
class Record:
    name: str
    benches: tuple
    corners: tuple
    write: object
    config: str = RECORDS_CONFIG
    at: str = ""
    minutes: float = 5.0


# The records, longest first. A record runs its benches together in one signoff sim at each corner,
# and its writer turns the runs into files under doc/records.
RECORDS = {record.name: record for record in (
    Record("trim", ("trim",), CORNERS, writers.write_trim, config=CHANNEL_CONFIG, minutes=8),
    Record("linearity_point", ("linearity_point",), CORNERS, writers.write_linearity, minutes=5),
    Record("sensitivity", ("sensitivity",), CORNERS, writers.write_sensitivity,
           at="temp=-40,0,27,85,125", minutes=3),
    Record("noise_spectrum", ("noise_spectrum", "noise"), ("ss_hot",), writers.write_noise_spectrum, minutes=2),
    Record("model", ("model_card",), CORNERS, model_writers.write_model, minutes=6),
    # The clamp's sweep runs at its two worst corners: the gates come nearest vdd + 0.3 V at ss_cold,
    # and the lines carry most current at ff_cold, where the resistors are lowest.
    Record("clamp", ("clamp",), ("ss_cold", "ff_cold"), writers.write_clamp, config=CHANNEL_CONFIG,
           at="edge=2e-8,5e-8,1e-7,2e-7,3e-7,5e-7 amps=10,-10 reversal=0,1", minutes=20),
)}


@dataclass
class Run:
    """One signoff sim of a record at one corner: its summaries, or the reason it gave none."""

    record: str
    corner: str
    folder: str
    command: list
    summaries: list = field(default_factory=list)
    netlists: str = ""
    error: str = ""
    minutes: float = 0.0

    def summary(self, bench, **at):
        """The summary of bench at this corner and sweep point, which must hold figures."""
        for summary in self.summaries:
            if summary.bench == bench and _same_point(summary.at, at):
                if summary.error:
                    raise ParseError(f"{bench}{summary.where()} failed: {summary.error}")
                return summary
        point = "".join(f" {name}={value}" for name, value in at.items())
        raise ParseError(f"signoff sim printed no summary of {bench}{point}")

    def data(self, bench, *parts):
        """A file that a bench left in its run folder."""
        return ROOT / self.folder / "spec" / bench / self.corner / Path(*parts)


def _same_point(printed, asked):
    if set(printed) != set(asked):
        return False
    try:
        return all(float(printed[name]) == float(asked[name]) for name in asked)
    except ValueError:
        return all(str(printed[name]) == str(asked[name]) for name in asked)


@dataclass
class Context:
    commit: str
    documents: Path
    cells: list
    corners: dict
    out: str = OUT


# Runs

def command_of(record, corner):
    folder = f"{OUT}/{record.name}/{corner}"
    command = ["signoff", "sim", record.config, *record.benches, "--corner", corner, "-j", "1", "--out", folder]
    for sweep in record.at.split():
        command += ["--at", sweep]
    return folder, command


def simulate(record, corner, cells):
    folder, command = command_of(record, corner)
    run = Run(record.name, corner, folder, command)
    print(f"records: {record.name} at {corner} started", flush=True)
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=TIMEOUT_MINUTES * 60)
    except subprocess.TimeoutExpired:
        run.error = f"signoff sim ran past {TIMEOUT_MINUTES} minutes"
    else:
        (ROOT / folder).mkdir(parents=True, exist_ok=True)
        (ROOT / folder / "signoff.out").write_text(done.stdout + done.stderr)
        run.error = _read(run, done, record.benches, cells)
    run.minutes = (time.monotonic() - start) / 60

    state = f"failed: {run.error}" if run.error else f"{len(run.summaries)} summaries"
    print(f"records: {record.name} at {corner} done in {run.minutes:.1f} min, {state}", flush=True)
    return run


def _read(run, done, benches, cells):
    """Fill the run from what signoff sim printed, and return the reason it failed, if it did."""
    try:
        printed = parse(done.stdout, benches, run.corner)
        run.summaries = printed.summaries
        run.netlists = describe_netlists(cells, printed.schematic)
    except ParseError as error:
        last = done.stderr.strip().splitlines()[-1:]
        detail = f" ({last[0]})" if last and done.returncode else ""
        return f"{error}{detail}"
    if not run.summaries:
        return f"signoff sim printed no summary, exit status {done.returncode}"
    failed = [f"{summary.bench}{summary.where()}: {summary.error}" for summary in run.summaries if summary.error]
    return "; ".join(failed)


def run_all(records, cells):
    # Start the longest records first, two simulations at a time.
    jobs = [(record, corner) for record in sorted(records, key=lambda record: -record.minutes)
            for corner in record.corners]
    pool = ThreadPoolExecutor(max_workers=JOBS)
    futures = {(record.name, corner): pool.submit(simulate, record, corner, cells) for record, corner in jobs}
    try:
        return {key: future.result() for key, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)


# Context of the files

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (not a git work tree)"
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    changed = [line for line in state.stdout.splitlines() if not line[3:].startswith(("doc/records/", "doc/plots/"))]
    return head.stdout.strip() + (" with local changes" if changed else "")


def library(config):
    tables = load(config)
    cells = [cell for table in tables for cell in table.get("library", {}).get("cells", [])]
    corners = {corner["name"]: corner for table in tables for corner in table.get("corner", [])}
    return cells, corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m records.run", description="Run the records and write doc/records.")
    parser.add_argument("names", nargs="*", metavar="NAME", help=f"records to run: {', '.join(RECORDS)} (default all)")
    names = parser.parse_args(argv).names or list(RECORDS)
    unknown = [name for name in names if name not in RECORDS]
    if unknown:
        parser.error(f"no record {', '.join(unknown)}; the records are {', '.join(RECORDS)}")
    records = [RECORDS[name] for name in names]

    start = time.monotonic()
    cells, corners = library(RECORDS_CONFIG)
    context = Context(commit(), ROOT / DOCUMENTS, cells, corners)
    count = sum(len(record.corners) for record in records)
    print(f"records: {', '.join(names)}, {count} runs, {JOBS} at a time", flush=True)

    # Run every record at each of its corners
    runs = run_all(records, cells)

    # Write each record's files
    failures = []
    for record in records:
        written, failed = record.write(record, [runs[record.name, corner] for corner in record.corners], context)
        for path in written:
            print(f"records: wrote {path.relative_to(ROOT)}", flush=True)
        failures += [f"{record.name}: {reason}" for reason in failed]

    minutes = (time.monotonic() - start) / 60
    print(f"records: {len(records)} records in {minutes:.1f} min, {len(failures)} failures", flush=True)
    for failure in failures:
        print(f"records: failed {failure}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
