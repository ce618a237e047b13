"""Datasheet plots from the record CSVs"""

import sys
import textwrap
from pathlib import Path

import numpy as np

from benches.trim_bench import STEP_START
from records.files import GENERATED, RecordFileError, column, read_csv

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
PLOTS = ROOT / "doc" / "plots"
SIZE_IN = (6.4, 4.0)
DPI = 100
BAND_HZ = (100.0, 500e3)
FLATNESS_DB = 1.5
PARTS_COLUMNS = ("part", "spread", "gain_code", "corner_code", "captures", "ripple_db")


# data

def caption(comments):
    """The run and netlists that a CSV's comment lines name, for the foot of its plot."""
    text = " ".join(comments)
    if text.startswith(GENERATED):
        text = "Data: " + text[len(GENERATED):]
    return "\n".join(textwrap.wrap(text.replace("`", ""), 120))


def corner_columns(path, header, suffix):
    names = [name for name in header[1:] if name.endswith(suffix)]
    if not names or len(names) != len(header) - 1:
        raise RecordFileError(f"{path}: columns after the first must all end in {suffix}")
    return {name[:-len(suffix)]: name for name in names}


def load_curves(path, scale, suffix):
    """The scale column and one curve a corner, as arrays, with the caption."""
    comments, header, rows = read_csv(path, [scale])
    if header[0] != scale:
        raise RecordFileError(f"{path}: the first column must be {scale}")
    x = np.array(column(path, header, rows, scale))
    if np.any(np.diff(x) <= 0):
        raise RecordFileError(f"{path}: {scale} must rise strictly")
    curves = {corner: np.array(column(path, header, rows, name))
              for corner, name in corner_columns(path, header, suffix).items()}
    return x, curves, caption(comments)


def load_noise(path):
    comments, header, rows = read_csv(path, ["frequency_hz", "density_nv_rthz"])
    frequency = np.array(column(path, header, rows, "frequency_hz"))
    density = np.array(column(path, header, rows, "density_nv_rthz"))
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise RecordFileError(f"{path}: frequency and density must be positive, frequency rising")
    return frequency, density, caption(comments)


def load_parts(path):
    """Gain codes, corner codes and ripple of the trimmed parts."""
    comments, header, rows = read_csv(path, PARTS_COLUMNS)

    # A part whose trim did not finish has no codes, and the record's text counts it.
    rows = [row for row in rows if row[header.index("ripple_db")] != ""]
    if not rows:
        raise RecordFileError(f"{path}: no part was trimmed")
    gain = np.array(column(path, header, rows, "gain_code"))
    corner = np.array(column(path, header, rows, "corner_code"))
    ripple = np.array(column(path, header, rows, "ripple_db"))
    for name, codes, top in (("gain_code", gain, 63), ("corner_code", corner, 15)):
        if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > top):
            raise RecordFileError(f"{path}: {name} must hold whole numbers from 0 to {top}")
    return gain, corner, ripple, caption(comments)


# figures

def _figure(plt, rows=1, columns=1):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI)
    return figure, axes


def _save(plt, figure, name, text):
    figure.text(0.01, 0.01, text, fontsize=6, va="bottom", ha="left", color="0.3")
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_response(plt):
    frequency, curves, text = load_curves(RECORDS / "trim_response.csv", "frequency_hz", "_db")
    figure, axes = _figure(plt)
    axes.axvspan(*BAND_HZ, color="tab:green", alpha=0.08, label="100 Hz to 500 kHz")
    axes.hlines((-FLATNESS_DB, FLATNESS_DB), *BAND_HZ, colors="tab:green", linestyles="--", linewidth=0.8)
    for corner, level in curves.items():
        axes.semilogx(frequency, level, linewidth=1.2, label=corner)
    axes.set_xlim(10, 10e6)
    axes.set_ylim(-12, 4)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain relative to 1 kHz (dB)")
    axes.set_title("Response after trim")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    return _save(plt, figure, "trim_response.png", text)


def plot_step(plt):
    time, curves, text = load_curves(RECORDS / "trim_step.csv", "time_us", "_mv")
    if "tt" not in curves:
        raise RecordFileError("trim_step.csv has no tt column")
    figure, axes = _figure(plt)
    for corner, output in curves.items():
        if corner != "tt":
            axes.plot(time, output, linewidth=0.6, alpha=0.8, label=corner)
    axes.plot(time, curves["tt"], color="black", linewidth=1.6, label="tt")
    axes.set_xlim(STEP_START * 1e6 - 2, STEP_START * 1e6 + 20)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("v(outp) - v(outn) (mV)")
    axes.set_title("1 A step of primary current after trim")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    return _save(plt, figure, "trim_step.png", text)


def plot_noise(plt):
    frequency, density, text = load_noise(RECORDS / "noise_spectrum.csv")
    figure, axes = _figure(plt)
    axes.axvspan(100, 1e6, color="tab:blue", alpha=0.06, label="100 Hz to 1 MHz")
    axes.loglog(frequency, density, color="tab:blue", linewidth=1.2, label="ss_hot, gc = 63")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise density (nV/sqrt(Hz))")
    axes.set_title("Output noise density at ss_hot")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    return _save(plt, figure, "noise_density.png", text)


def load_sensitivity(path):
    """Sensitivity against temperature, one curve a corner, from the sensitivity record."""
    comments, header, rows = read_csv(path, ["corner", "temp_c", "status", "sens_mv_a"])
    curves = {}
    for row in rows:
        record = dict(zip(header, row))
        if record["status"] != "ok":
            raise RecordFileError(f"{path}: {record['corner']} at {record['temp_c']} C failed")
        curves.setdefault(record["corner"], []).append((float(record["temp_c"]), float(record["sens_mv_a"])))
    if not curves:
        raise RecordFileError(f"{path}: no rows")
    return {corner: np.array(sorted(points)) for corner, points in curves.items()}, caption(comments)


def plot_sensitivity(plt):
    curves, text = load_sensitivity(RECORDS / "sensitivity.csv")
    figure, axes = _figure(plt)
    for corner, points in curves.items():
        axes.plot(points[:, 0], points[:, 1], marker="o", markersize=3, linewidth=1.2, label=corner)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Sensitivity at 1 kHz (mV/A)")
    axes.set_title("Sensitivity over temperature, nominal codes")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    return _save(plt, figure, "sensitivity.png", text)


def plot_parts(plt):
    path = RECORDS / "trim_parts.csv"
    if not path.is_file():
        raise RecordFileError(f"{path.relative_to(ROOT)} is missing, so the trim histogram cannot be drawn; "
                              "it is the trim record over many parts, written by its own run")
    gain, corner, ripple, text = load_parts(path)
    figure, axes = _figure(plt, 1, 3)
    axes[0].hist(gain, bins=np.arange(-0.5, 64.5, 1), color="tab:blue")
    axes[0].set_xlabel("Gain code")
    axes[1].hist(corner, bins=np.arange(-0.5, 16.5, 1), color="tab:orange")
    axes[1].set_xlabel("Corner code")
    axes[2].hist(ripple, bins=20, color="tab:green")
    axes[2].axvline(FLATNESS_DB, color="black", linestyle="--", linewidth=0.8)
    axes[2].set_xlabel("Flatness after trim (dB)")
    axes[0].set_ylabel("Parts")
    figure.suptitle(f"Trim over {gain.size} model parts", fontsize=10)
    return _save(plt, figure, "trim_parts.png", text)


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw every plot that has its data, then fail on any that did not.
    failures = []
    for plot in (plot_response, plot_step, plot_noise, plot_sensitivity, plot_parts):
        try:
            path = plot(plt)
            print(f"datasheet: wrote {path.relative_to(ROOT)}", flush=True)
        except RecordFileError as error:
            failures.append(str(error))
            print(f"datasheet: failed: {error}", flush=True)
    if failures:
        sys.exit(f"datasheet: {len(failures)} of 4 plots not drawn")


if __name__ == "__main__":
    main()
