"""Model record files under doc/records"""

import re
import subprocess
from collections import Counter
from pathlib import Path

import numpy as np

from model.characterise import compile_model
from records import model_runs as runs_on_model
from records.files import RecordFileError, read_csv, table, write_csv, write_markdown, number
from records.writers import PROBLEMS, comments, failure_section, generated
from trim.measure import MeasureError
from trim.spice_device import SimulationError, nominal_codes

SAMPLE = re.compile(r"^\s*(hall_corner_khz|coil_corner_khz)\s*=\s*(\S+)\s*$", re.M)
POINT_TONES = (300e3, 100e3)
SHOWN_FREQUENCIES = (200e3, 300e3, 500e3, 1e6)
MODEL_PROBLEMS = (*PROBLEMS, runs_on_model.CardError, SimulationError)
ROOT = Path(__file__).resolve().parent.parent
CORE_SAMPLES = 30
CORE_MINUTES = 30


def cards(run):
    """The corner and trim model cards that the model_card bench left in a run."""
    found = {"corner": run.data("model_card", "model_corner.spice"), "trim": run.data("model_card", "model_trim.spice")}
    for path in found.values():
        if not path.is_file():
            raise RecordFileError(f"{path} is missing")
    return found


def transistor_points(path):
    """THD and gain error at 10 A by corner and tone from the transistor linearity record."""
    path = Path(path)
    _, header, rows = read_csv(path, ("corner", "tone_hz", "status", "thd_db", "gain_error_pct"))
    points = {}
    for row in rows:
        found = dict(zip(header, row))
        if found["status"] == "ok":
            points[found["corner"], float(found["tone_hz"])] = (float(found["thd_db"]), float(found["gain_error_pct"]))
    return points


def corner_samples(folder):
    """(Hall, coil) corner pairs in kHz from each sample's log of a core mismatch run."""
    logs = sorted(Path(folder).glob("spec/core/*sample*/run.log"))
    if not logs:
        raise RecordFileError(f"{folder}: no sample logs of the core bench")
    pairs = []
    for log in logs:
        found = dict(SAMPLE.findall(log.read_text(errors="replace")))
        if set(found) != {"hall_corner_khz", "coil_corner_khz"}:
            raise RecordFileError(f"{log}: the Hall and coil corners are not both printed")
        pairs.append((float(found["hall_corner_khz"]), float(found["coil_corner_khz"])))
    return pairs


def _slope(slopes, frequency):
    """A linear di/dt, or a lower bound where the sweep's largest amplitude stays below the THD limit."""
    if slopes[frequency] is None:
        return f"above {number(2 * np.pi * frequency * max(runs_on_model.AMPLITUDES) / 1e6, 3)}"
    return number(slopes[frequency], 3)


def _full_scale(full_scale):
    if full_scale is None:
        return f"above {number(max(runs_on_model.FREQUENCIES) / 1e3, 4)}"
    return number(full_scale / 1e3, 4)


def write_model(record, runs, context):
    """The model's linearity record and the trim record over many parts."""
    codes = nominal_codes()
    folder = ROOT / context.out / record.name
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(folder)
    found = {}
    for run in runs:
        try:
            if run.error:
                raise MeasureError(run.error)
            found[run.corner] = {"cards": cards(run), "figures": run.summary("model_card")}
        except MODEL_PROBLEMS as error:
            run.error = str(error)

    written = []
    written += _linearity(record, runs, context, found, osdi, folder, codes)

    written += _parts(record, runs, context, found, osdi, folder, codes)
    return written, [f"{run.corner}: {run.error}" for run in runs if run.error]


# linearity on the model

def _linearity(record, runs, context, found, osdi, folder, codes):
    points, limits = {}, {}
    for run in runs:
        if run.corner not in found:
            continue
        try:
            vdd = float(context.corners[run.corner]["vdd"])
            card = found[run.corner]["cards"]["corner"]
            print(f"records: model linearity at {run.corner}", flush=True)
            points[run.corner] = runs_on_model.linearity(card, osdi, folder / f"linearity_{run.corner}", vdd, codes)
            slopes, full_scale = runs_on_model.linear_limits(points[run.corner])
            recovery = runs_on_model.overload_recovery(card, osdi, folder / f"recovery_{run.corner}", vdd, codes)
            limits[run.corner] = (slopes, full_scale, recovery)
        except MODEL_PROBLEMS as error:
            run.error = str(error)
            points.pop(run.corner, None)

    try:
        transistors = transistor_points(context.documents / "linearity_point.csv")
        transistor_error = ""
    except RecordFileError as error:
        transistors, transistor_error = {}, str(error)

    # write the data
    rows = [(corner, number(point.frequency, 6), number(point.amps, 4), number(point.thd_db, 5),
             number(point.gain_error_pct, 5)) for corner, listed in points.items() for point in listed]
    header = ("corner", "frequency_hz", "amps", "thd_db", "gain_error_pct")
    written = [write_csv(context.documents / "model_linearity.csv", comments(record, runs, context), header, rows)]

    # write the document
    limit_lines, check_lines = [], []
    for corner, (slopes, full_scale, recovery) in limits.items():
        linear_v = found[corner]["figures"].figure("coil_linear_v")
        limit_lines.append((corner, *(_slope(slopes, frequency) for frequency in SHOWN_FREQUENCIES),
                            _full_scale(full_scale),
                            number(recovery * 1e6, 3), number(linear_v, 3)))
        for tone in POINT_TONES:
            model = next(point for point in points[corner] if point.frequency == tone and point.amps == 10.0)
            measured = transistors.get((corner, tone))
            check_lines.append((corner, f"{tone / 1e3:g} kHz", number(model.thd_db, 4),
                                "missing" if measured is None else number(measured[0], 4),
                                "" if measured is None else number(model.thd_db - measured[0], 3),
                                number(model.gain_error_pct, 3),
                                "missing" if measured is None else number(measured[1], 3)))
    paragraphs = [
        "The model of each corner, characterised from block runs of bias, gmc_core (extracted) and outamp by the "
        f"model_card bench, is driven at the nominal codes (gc = {codes[0]}, fc = {codes[1]}) with a sine of "
        f"primary current at {', '.join(f'{a:g}' for a in runs_on_model.AMPLITUDES)} A and "
        f"{', '.join(f'{f / 1e3:g}' for f in runs_on_model.FREQUENCIES)} kHz, through the bench sensors. THD is "
        "the rms of harmonics 2 to 9 over the fundamental, and the gain error is the fundamental over the model's "
        "small-signal gain at the same frequency, minus one. The model's only large-signal term is the coil "
        "input transconductor's limit, fitted to a swept transfer of the drawn core (design review D6), so the "
        "other blocks are taken as linear here. THD below about -100 dBc is the simulator's own floor.",
        f"The largest linear di/dt is 2 pi f times the amplitude at which THD reaches "
        f"{runs_on_model.THD_LIMIT_DB:g} dBc, interpolated on log amplitude. The full-scale frequency is where a "
        f"{runs_on_model.FULL_SCALE_AMPS:g} A sine reaches it, interpolated on log frequency. The recovery is "
        "the settling time within 10% after a 10 A step whose 50 ns edge (200 A/us) overloads the coil input. "
        "The coil input range is the differential voltage at which the input transconductor's gain has fallen "
        "by 1%.",
        "## Limits of operation",
        table(("Corner", *(f"Linear di/dt at {f / 1e3:g} kHz (A/us)" for f in SHOWN_FREQUENCIES),
               "Full-scale frequency (kHz)", "Recovery from 200 A/us (us)", "Coil input for 1% compression (V)"),
              limit_lines),
        "## Model against the transistors",
        "Each corner's model point at 10 A is set beside the transistor point of the linearity_point record "
        "(the channel on transistors, extracted core, at the same codes and tones)"
        + (f". That record could not be read: {transistor_error}." if transistor_error else "."),
        table(("Corner", "Tone", "THD, model (dBc)", "THD, transistors (dBc)", "Difference (dB)",
               "Gain error, model (%)", "Gain error, transistors (%)"), check_lines),
        *failure_section([run for run in runs if run.error]),
        "## Data",
        "model_linearity.csv beside this file holds one row a corner, frequency and amplitude, with the columns "
        "corner, frequency_hz, amps, thd_db and gain_error_pct.",
    ]
    written.append(write_markdown(context.documents / "model_linearity.md", generated(record, runs, context),
                                  "Linearity on the model", paragraphs))
    for corner, (slopes, full_scale, recovery) in limits.items():
        print(f"records: model linearity at {corner}: di/dt at 300 kHz {_slope(slopes, 300e3)} A/us, "
              f"full scale to {_full_scale(full_scale)} kHz, "
              f"recovery {recovery * 1e6:.2f} us", flush=True)
    return written


# trim over many parts

def core_mismatch(folder):
    """Run the core's own bench over its mismatch samples at tt and return its run folder."""
    command = ["signoff", "sim", "signoff/gmc_core.toml", "core", "--corner", "tt", "--samples", str(CORE_SAMPLES),
               "-j", "2", "--out", str(folder)]
    print(f"records: core mismatch run, {' '.join(command)}", flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=CORE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"core mismatch run: still running after {CORE_MINUTES} minutes") from None
    if done.returncode != 0:
        raise MeasureError(f"core mismatch run failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return ROOT / folder


def _parts(record, runs, context, found, osdi, folder, codes):
    results, error = [], ""
    try:
        samples = corner_samples(core_mismatch(folder / "core_mismatch"))
        if len(samples) != CORE_SAMPLES:
            raise MeasureError(f"core mismatch run: {len(samples)} sample logs, not {CORE_SAMPLES}")
        corners = [run.corner for run in runs if run.corner in found]
        if not corners:
            raise MeasureError("no corner has model cards")
        parts = runs_on_model.draw_parts(corners, samples)
        model_cards = {corner: {kind: runs_on_model.read_card(path) for kind, path in found[corner]["cards"].items()}
                       for corner in corners}
        vdds = {corner: float(context.corners[corner]["vdd"]) for corner in corners}
        print(f"records: trimming {len(parts)} model parts, {runs_on_model.WORKERS} at a time", flush=True)
        results = runs_on_model.trim_parts(parts, model_cards, osdi, folder / "parts", vdds, codes)
    except MODEL_PROBLEMS as problem:
        error = str(problem)

    # write the data
    rows = [(result.part.number, result.part.corner, number(result.part.spread, 5), number(result.part.hall_factor, 6),
             number(result.part.coil_factor, 6), "" if result.gain_code is None else result.gain_code,
             "" if result.corner_code is None else result.corner_code, result.captures,
             "" if result.ripple_db is None else number(result.ripple_db, 4), result.error) for result in results]
    header = ("part", "corner", "spread", "hall_factor", "coil_factor", "gain_code", "corner_code", "captures",
              "ripple_db", "error")
    written = [write_csv(context.documents / "trim_parts.csv", comments(record, runs, context), header, rows)]

    # write the document
    paragraphs = [
        f"{runs_on_model.PARTS} parts are drawn with a fixed seed. Each part's coil sensitivity is uniform within "
        f"+-{runs_on_model.COIL_SPREAD:.0%} of nominal, and its Hall and coil corners are moved by factors drawn "
        "from a normal with the mean and covariance of the 30 samples of the core's own mismatch run (the "
        "corner_ratio row's bench on the extracted core at tt). The parts are shared among the five corners in "
        "turn. Each part is trimmed by the production procedure on the model characterised at 27 C and 1.8 V of "
        "its corner's process, and its flatness is then measured, with the held codes, on the model "
        "characterised at its corner, from 100 Hz to 500 kHz relative to 1 kHz.",
    ]
    if results:
        ripples = [result.ripple_db for result in results if result.ripple_db is not None]
        failed = [result for result in results if result.ripple_db is None]
        captures = Counter(result.captures for result in results if result.ripple_db is not None)
        by_corner = []
        for corner in dict.fromkeys(result.part.corner for result in results):
            mine = [result for result in results if result.part.corner == corner]
            values = [result.ripple_db for result in mine if result.ripple_db is not None]
            by_corner.append((corner, len(mine), number(runs_on_model.yield_pct(mine), 4),
                              number(max(values), 3) if values else "none",
                              sum(1 for result in mine if result.ripple_db is None)))
        gains = [result.gain_code for result in results if result.gain_code is not None]
        corners = Counter(result.corner_code for result in results if result.corner_code is not None)
        paragraphs += [
            "## Results",
            f"Yield against the flatness limit of {runs_on_model.FLATNESS_LIMIT_DB:g} dB is "
            f"{runs_on_model.yield_pct(results):.1f}% of {len(results)} parts, with {len(failed)} parts whose trim "
            f"did not finish counted as lost. The worst flatness of a trimmed part is {max(ripples):.3f} dB and the "
            f"median {float(np.median(ripples)):.3f} dB.",
            table(("Corner", "Parts", "Yield (%)", "Worst flatness (dB)", "Trims not finished"), by_corner),
            "Captures per trimmed part:",
            table(("Captures", "Parts"), sorted(captures.items())),
            f"The gain codes run from {min(gains)} to {max(gains)} (median {int(np.median(gains))}), and the corner "
            "codes are spread as follows:",
            table(("Corner code", "Parts"), sorted(corners.items())),
        ]
        if failed:
            reasons = Counter(result.error for result in failed)
            paragraphs += ["Trims that did not finish, by reason:",
                           table(("Reason", "Parts"), sorted(reasons.items()))]
    else:
        paragraphs += ["## Failed run", f"No part was trimmed: {error}"]
    paragraphs += [
        *failure_section([run for run in runs if run.error]),
        "## Data",
        "trim_parts.csv beside this file holds one row a part, with the columns part, corner, spread (coil "
        "sensitivity over nominal), hall_factor and coil_factor (corner over its mean), gain_code, corner_code, "
        "captures, ripple_db and error (the reason a trim did not finish).",
    ]
    written.append(write_markdown(context.documents / "trim_parts.md", generated(record, runs, context),
                                  "Trim over many parts", paragraphs))
    if results:
        print(f"records: trim over {len(results)} model parts: yield {runs_on_model.yield_pct(results):.1f}%",
              flush=True)
    return written
