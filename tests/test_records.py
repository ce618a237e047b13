"""Record runner tests"""

import numpy as np
import pytest

from benches.crossings import ParseError
from benches.trim_bench import STEP_START, STEP_STOP
from records import run as runner
from records.curves import agreement_pct, drift_pct, relative_db, resample, step_grid, worst_corner
from records.files import RecordFileError, column, read_csv, write_csv
from records.output import Summary, describe_netlists, parse
from records.plots import load_curves, load_parts
from records.writers import captures, write_linearity, write_sensitivity, write_trim
from trim.measure import MeasureError

CELLS = ["bias", "gmc_core", "outamp"]
SWEEP = """sensitivity tt temp=-40.0: sens_mv_a=40.047
sensitivity tt temp=125.0: sens_mv_a=39.09
Not a sign-off. Schematic of bias, outamp; runs in build/records/sensitivity/tt/spec
"""
TRIM = """trim ss_hot: gain_code=33, corner_code=7, ripple_db=0.31, bw_mhz=2.92, settle_us=0.26
row flatness, met on the schematic: 0.31 dB (at most 1.5) at ss_hot
Not a sign-off. Schematic of bias, outamp; runs in build/records/trim/ss_hot/spec
"""


# signoff sim output

def test_sweep_is_read_point_by_point():
    printed = parse(SWEEP, ["sensitivity"], "tt")
    assert [summary.at for summary in printed.summaries] == [{"temp": "-40.0"}, {"temp": "125.0"}]
    assert printed.summaries[1].figure("sens_mv_a") == 39.09
    assert printed.schematic == ["bias", "outamp"]


def test_rows_are_skipped_and_figures_read():
    summary = parse(TRIM, ["trim"], "ss_hot").summaries[0]
    assert summary.figure("gain_code") == 33 and summary.figure("settle_us") == 0.26


def test_failed_bench_keeps_its_reason():
    text = "trim ss_hot: command exited 1: trim bench: capture clips\nNot a sign-off. Schematic of bias; runs in x\n"
    summary = parse(text, ["trim"], "ss_hot").summaries[0]
    assert summary.error.startswith("command exited 1")
    with pytest.raises(ParseError):
        summary.figure("gain_code")


@pytest.mark.parametrize("text", [
    SWEEP + "sens 40\n",
    SWEEP.replace("sens_mv_a=40.047", "sens_mv_a=40.0.47"),
    SWEEP.replace("Not a sign-off. ", ""),
    SWEEP + SWEEP.splitlines()[0] + "\n",
    SWEEP.replace("sensitivity tt", "sensitivity ss_hot"),
])
def test_garbled_output_fails(text):
    with pytest.raises(ParseError):
        parse(text, ["sensitivity"], "tt")


def test_missing_figure_fails():
    with pytest.raises(ParseError):
        Summary("trim", "tt", figures={"ripple_db": [0.1]}).figure("bw_mhz")


def test_range_is_not_one_figure():
    with pytest.raises(ParseError):
        Summary("trim", "tt", figures={"ripple_db": [0.1, 0.2]}).figure("ripple_db")


def test_netlists_are_described():
    assert describe_netlists(CELLS, ["bias", "outamp"]) == \
        "gmc_core from its extracted layout, bias and outamp from their schematics"
    assert describe_netlists(CELLS, CELLS) == "bias, gmc_core and outamp from their schematics"
    with pytest.raises(ParseError):
        describe_netlists(CELLS, ["bias", "ota"])


# figures and curves

def test_relative_level_of_a_pole():
    frequency = np.logspace(1, 7, 121)
    level = relative_db(frequency, 0.04 / (1 + 1j * frequency / 1e5))
    assert level[np.argmin(abs(frequency - 1e5))] == pytest.approx(-3.0103, abs=1e-3)
    assert level[np.argmin(abs(frequency - 1e3))] == pytest.approx(0.0, abs=1e-3)


def test_drift_sign_and_size():
    assert drift_pct({-40.0: 40.0, 27.0: 39.5, 125.0: 39.0}) == pytest.approx(-2.5)
    assert drift_pct({125.0: 41.0, -40.0: 40.0}) == pytest.approx(2.5)


@pytest.mark.parametrize("values", [{-40.0: 40.0}, {125.0: 40.0}, {-40.0: 0.0, 125.0: 1.0}, {-40.0: float("nan"), 125.0: 1.0}])
def test_drift_without_both_ends_fails(values):
    with pytest.raises(MeasureError):
        drift_pct(values)


def test_agreement():
    assert agreement_pct(347.7, 347.0) == pytest.approx(0.20173, abs=1e-4)
    assert agreement_pct(340.0, 350.0) == pytest.approx(-2.857, abs=1e-3)
    with pytest.raises(MeasureError):
        agreement_pct(1.0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    thd = dict(list({"tt": -36.4, "ss_hot": -34.9, "ff_cold": -38.0}.items())[::order])
    error = dict(list({"tt": -8.7, "ss_hot": 3.1, "ff_cold": -9.2}.items())[::order])
    assert worst_corner(thd, "max") == ("ss_hot", -34.9)
    assert worst_corner(thd, "min") == ("ff_cold", -38.0)
    assert worst_corner(error, "abs") == ("ff_cold", -9.2)


@pytest.mark.parametrize("values, sense", [({}, "max"), ({"tt": float("nan")}, "max"), ({"tt": 1.0}, "worst")])
def test_worst_corner_rejects(values, sense):
    with pytest.raises(MeasureError):
        worst_corner(values, sense)


def test_step_is_read_on_its_grid():
    grid = step_grid(0.0, 80.0, 19.8, 22.0, 0.01, 1.0)
    assert grid[0] == 0.0 and grid[-1] == 80.0
    assert 250 < grid.size < 400
    time = np.linspace(0, 80, 8001)
    value = np.where(time < 20, 0.0, 40.0 * (1 - np.exp(-(time - 20) / 0.1)))
    read = resample(time, value, grid)
    assert read[np.argmin(abs(grid - 19.9))] == 0.0
    assert read[-1] == pytest.approx(40.0)


def test_grid_past_the_record_fails():
    with pytest.raises(MeasureError):
        resample(np.linspace(0, 60, 100), np.zeros(100), np.linspace(0, 80, 10))


# record files

def test_csv_round_trip(tmp_path):
    path = write_csv(tmp_path / "a.csv", ["Generated by a test.", "Netlists: none."], ("x", "tt_db"),
                     [("1", "0.5"), ("2", "-0.25")])
    comments, header, rows = read_csv(path, ["x"])
    assert comments[1] == "Netlists: none."
    assert column(path, header, rows, "tt_db") == [0.5, -0.25]


@pytest.mark.parametrize("text", [
    "x,y\n1,2\n",
    "# made by hand\nx,y\n1,2\n",
    "# Generated by a test.\nx,y\n",
    "# Generated by a test.\nx,y\n1,2,3\n",
])
def test_garbled_csv_fails(tmp_path, text):
    (tmp_path / "a.csv").write_text(text)
    with pytest.raises(RecordFileError):
        read_csv(tmp_path / "a.csv")


def test_missing_csv_fails(tmp_path):
    with pytest.raises(RecordFileError):
        read_csv(tmp_path / "none.csv")


def test_curves_need_numbers(tmp_path):
    (tmp_path / "a.csv").write_text("# Generated by a test.\nfrequency_hz,tt_db\n10,0\n100,none\n")
    with pytest.raises(RecordFileError):
        load_curves(tmp_path / "a.csv", "frequency_hz", "_db")


def test_parts_are_read_and_checked(tmp_path):
    header = "part,spread,corner_offset,gain_code,corner_code,captures,ripple_db\n"
    path = tmp_path / "parts.csv"
    path.write_text("# Generated by a test.\n" + header + "1,1.1,0.02,24,7,4,0.3\n2,0.8,-0.05,31,8,6,0.5\n")
    gain, corner, ripple, _ = load_parts(path)
    assert list(gain) == [24, 31] and list(corner) == [7, 8] and list(ripple) == [0.3, 0.5]
    path.write_text("# Generated by a test.\n" + header + "1,1.1,0.02,64,7,4,0.3\n")
    with pytest.raises(RecordFileError):
        load_parts(path)
    path.write_text("# Generated by a test.\n" + header.replace(",ripple_db", "") + "1,1.1,0.02,24,7,4\n")
    with pytest.raises(RecordFileError):
        load_parts(path)


def test_capture_count_is_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim: tt, trimming at 27 C and 1.8 V\ntrim: 3 captures in 1 passes\ngain_code = 24\n")
    assert captures(log) == 3
    log.write_text("trim: tt, trimming at 27 C and 1.8 V\n")
    with pytest.raises(RecordFileError):
        captures(log)
    with pytest.raises(RecordFileError):
        captures(tmp_path / "none.log")


# writers with a failed run

CORNERS = {"tt": {"process": "tt", "vdd": 1.8, "temp": 27}, "ss_hot": {"process": "ss", "vdd": 1.62, "temp": 125}}


def context(tmp_path):
    return runner.Context("abc1234", tmp_path, CELLS, CORNERS)


def test_failed_sensitivity_run_is_written_down(tmp_path, capsys):
    record = runner.RECORDS["sensitivity"]
    record = runner.Record(record.name, record.benches, ("tt", "ss_hot"), record.write, at="temp=-40,125")
    good = runner.Run("sensitivity", "tt", "x", [], parse(SWEEP, ["sensitivity"], "tt").summaries,
                      describe_netlists(CELLS, ["bias", "outamp"]))
    bad = runner.Run("sensitivity", "ss_hot", "y", [], error="signoff sim ran past 120 minutes")
    written, failures = write_sensitivity(record, [good, bad], context(tmp_path))
    comments, header, rows = read_csv(tmp_path / "sensitivity.csv")
    assert comments[0].startswith("Generated by `make records`") and "commit abc1234" in comments[0]
    assert comments[1] == "Netlists: gmc_core from its extracted layout, bias and outamp from their schematics."
    assert [row[4] for row in rows] == ["ok", "ok", "failed", "failed"]
    assert rows[2][6] == "signoff sim ran past 120 minutes"
    assert failures and all(failure.startswith("ss_hot") for failure in failures)
    document = (tmp_path / "sensitivity.md").read_text()
    assert document.startswith("Generated by") and "| Drift, -40 to 125 C (%) | -2.39 | failed |" in document
    assert "ran past 120 minutes" in document


def test_linearity_run_without_a_figure_fails(tmp_path, capsys):
    text = ("linearity_point tt: drive_300k_a=10, thd_300k_db=-36.4, gain_error_300k_pct=-8.7, drive_100k_a=10, "
            "thd_100k_db=-66.5\nNot a sign-off. Schematic of bias, outamp; runs in x\n")
    run = runner.Run("linearity_point", "tt", "x", [], parse(text, ["linearity_point"], "tt").summaries, "netlists")
    record = runner.RECORDS["linearity_point"]
    record = runner.Record(record.name, record.benches, ("tt",), record.write)
    _, failures = write_linearity(record, [run], context(tmp_path))
    assert failures == ["tt: linearity_point at tt printed no gain_error_100k_pct"]
    _, _, rows = read_csv(tmp_path / "linearity_point.csv")
    assert [row[2] for row in rows] == ["failed", "failed"]


def write_trim_folder(folder, pole_hz=4e6, tau_s=2e-6):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("trim: tt, trimming at 27 C and 1.8 V\ntrim: 4 captures in 2 passes\n")
    (folder / "corner").mkdir()
    frequency = np.logspace(1, 7, 121)
    response = 0.04 / (1 + 1j * frequency / pole_hz)
    rows = "\n".join(f" {f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(frequency, response))
    (folder / "corner" / "response.txt").write_text(" frequency v v\n" + rows + "\n")
    time = np.linspace(0, STEP_STOP, 8001)
    step = np.where(time < STEP_START, 0.0, 0.04 * (1 - np.exp(-(time - STEP_START) / tau_s)))
    rows = "\n".join(f" {t:.8e} {v:.8e}" for t, v in zip(time, step))
    (folder / "corner" / "step.txt").write_text(" time v\n" + rows + "\n")


def test_trim_corner_without_its_step_is_written_down(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    text = ("trim {corner}: gain_code=24, corner_code=7, ripple_db=0.13, bw_mhz=4.75, settle_us=0.21\n"
            "Not a sign-off. Schematic of bias, outamp; runs in x\n")
    runs = []
    for corner in ("tt", "ss_hot"):
        write_trim_folder(tmp_path / "build" / corner / "spec" / "trim" / corner)
        printed = parse(text.format(corner=corner), ["trim"], corner)
        runs.append(runner.Run("trim", corner, f"build/{corner}", [], printed.summaries, "netlists"))
    (tmp_path / "build/ss_hot/spec/trim/ss_hot/corner/step.txt").unlink()
    record = runner.Record("trim", ("trim",), ("tt", "ss_hot"), write_trim)
    _, failures = write_trim(record, runs, context(tmp_path / "doc"))
    assert len(failures) == 1 and failures[0].startswith("ss_hot") and "step.txt" in failures[0]
    _, header, rows = read_csv(tmp_path / "doc" / "trim_codes.csv")
    assert [(row[0], row[1], row[2], row[4]) for row in rows] == [("tt", "ok", "24", "4"), ("ss_hot", "failed", "", "")]
    frequency, curves, _ = load_curves(tmp_path / "doc" / "trim_response.csv", "frequency_hz", "_db")
    assert list(curves) == ["tt"]
    assert np.interp(4e6, frequency, curves["tt"]) == pytest.approx(-3.01, abs=0.02)
    time, steps, _ = load_curves(tmp_path / "doc" / "trim_step.csv", "time_us", "_mv")
    assert steps["tt"][0] == 0.0 and steps["tt"][-1] == pytest.approx(40.0)


def test_trim_record_gives_both_settling_times(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    text = ("trim {corner}: gain_code=24, corner_code=7, ripple_db=0.13, bw_mhz=4.75, settle_us=0.21\n"
            "Not a sign-off. Schematic of bias, outamp; runs in x\n")
    runs = []
    for corner, tau_s in (("tt", 1e-6), ("ss_hot", 3e-6)):
        write_trim_folder(tmp_path / "build" / corner / "spec" / "trim" / corner, tau_s=tau_s)
        printed = parse(text.format(corner=corner), ["trim"], corner)
        runs.append(runner.Run("trim", corner, f"build/{corner}", [], printed.summaries, "netlists"))
    record = runner.Record("trim", ("trim",), ("tt", "ss_hot"), write_trim)
    _, failures = write_trim(record, runs, context(tmp_path / "doc"))
    assert failures == []
    _, header, rows = read_csv(tmp_path / "doc" / "trim_codes.csv")
    column = header.index("settle_1pct_us")

    # an exponential step settles to 1% after tau ln 100
    assert [float(row[column]) for row in rows] == [pytest.approx(4.605, abs=0.02), pytest.approx(13.82, abs=0.05)]


def test_unknown_record_is_refused():
    with pytest.raises(SystemExit):
        runner.main(["no_such_record"])
