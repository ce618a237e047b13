"""Clamp record tests"""

import pytest

from records import run as runner
from records.files import read_csv
from records.output import describe_netlists, parse
from records.writers import check_series, clamp_points, step_name, worst_margin, worst_series, write_clamp
from trim.measure import MeasureError

CELLS = ["bias", "coil_clamp", "gmc_core", "outamp"]
CORNERS = {"tt": {"process": "tt", "vdd": 1.8, "temp": 27},
           "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40}}
SWEEP = "edge=5e-8,2e-7 amps=10,-10 reversal=0,1"
POINTS = [(edge, amps, reversal) for amps in (10.0, -10.0) for reversal in (0.0, 1.0) for edge in (5e-8, 2e-7)]

FIGURES = ("emf_peak={emf}, gate_high=1.70, gate_low=0.30, gate_margin_mv={margin}, supply_rise_ma=0.04, "
           "supply_fall_ma=0.05, line_ma={line}, res_p_peak_mw={power_p}, "
           "res_n_peak_mw={power_n}, res_p_energy_nj=1.5, res_n_energy_nj=1.6")


def figures(margin=300.0, line=8.0, power_p=60.0, power_n=55.0, emf=17.8):
    return dict(margin=margin, line=line, power_p=power_p, power_n=power_n, emf=emf)


def printed(corner, points):
    """signoff sim's output for a clamp run at one corner, one line a point."""
    lines = [f"clamp {corner} amps={amps!r} edge={edge:g} reversal={reversal!r}: " + FIGURES.format(**found)
             for (edge, amps, reversal), found in points.items()]
    return "\n".join(lines) + "\nNot a sign-off. Schematic of bias, outamp; runs in x\n"


def clamp_run(corner, points):
    text = printed(corner, points)
    return runner.Run("clamp", corner, "x", [], parse(text, ["clamp"], corner).summaries,
                      describe_netlists(CELLS, ["bias", "outamp"]))


def context(tmp_path):
    return runner.Context("abc1234", tmp_path, CELLS, CORNERS)


def record(corners=("tt", "ss_cold"), at=SWEEP):
    return runner.Record("clamp", ("clamp",), corners, write_clamp, config=runner.CHANNEL_CONFIG, at=at)


# the sweep

def test_points_cover_size_sign_and_reversal():
    assert clamp_points(record()) == POINTS
    assert step_name(10.0, 1.0) == "-10 to 10 A"
    assert step_name(-10.0, 1.0) == "10 to -10 A"
    assert step_name(-10.0, 0.0) == "0 to -10 A"


def test_committed_record_sweeps_reversals_at_its_worst_corners():
    committed = runner.RECORDS["clamp"]
    points = clamp_points(committed)
    assert (2e-8, -10.0, 1.0) in points and (5e-7, 10.0, 0.0) in points
    assert set(committed.corners) == {"ss_cold", "ff_cold"}


def test_runner_passes_each_swept_parameter_on_its_own():
    _, command = runner.command_of(record(), "ss_cold")
    assert command[-6:] == ["--at", "edge=5e-8,2e-7", "--at", "amps=10,-10", "--at", "reversal=0,1"]


@pytest.mark.parametrize("at", ["edge=5e-8,2e-7", "temp=-40,125 amps=10 reversal=0", "edge=5e-8 amps= reversal=0",
                                "edge=5e-8 amps=10 reversal=2"])
def test_another_sweep_is_refused(at):
    with pytest.raises(ValueError):
        clamp_points(record(at=at))


# worst of the sweep

@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_is_the_smallest_of_either_order(order):
    margins = dict(zip(POINTS[::order], [120.0, -31.3, 45.0, 8.0, 300.0, 12.5, 77.0, 90.0]))
    found = {("ss_cold", point): dict(gate_margin_mv=margin) for point, margin in margins.items()}
    point, margin = worst_margin(found, "ss_cold", POINTS)
    assert margin == -31.3 and margins[point] == -31.3


def test_worst_margin_with_a_failed_run_is_none():
    found = {("tt", point): dict(gate_margin_mv=100.0) for point in POINTS}
    found["tt", POINTS[3]] = "signoff sim ran past 120 minutes"
    assert worst_margin(found, "tt", POINTS) is None


@pytest.mark.parametrize("larger", ["tt", "ss_cold"])
def test_worst_series_takes_the_larger_line_at_the_worst_corner(larger):
    smaller = "ss_cold" if larger == "tt" else "tt"
    point = POINTS[0]
    found = {(larger, point): dict(res_p_peak_mw=33.0, res_n_peak_mw=29.0),
             (smaller, point): dict(res_p_peak_mw=30.0, res_n_peak_mw=31.0)}
    assert worst_series(found, ["tt", "ss_cold"], point, ("res_p_peak_mw", "res_n_peak_mw")) == (larger, 33.0)
    assert worst_series(found, ["tt", "ss_cold"], point, ("res_n_peak_mw", "res_p_peak_mw")) == (larger, 33.0)


@pytest.mark.parametrize("name,value", [("line_ma", 0.0), ("res_p_peak_mw", -61.5), ("res_n_energy_nj", float("inf")),
                                        ("res_n_peak_mw", None)])
def test_garbled_series_figure_is_refused(name, value):
    found = {name: 1.0 for name in ("line_ma", "res_p_peak_mw", "res_n_peak_mw", "res_p_energy_nj", "res_n_energy_nj")}
    found[name] = value
    with pytest.raises(MeasureError):
        check_series(found)


# files

def test_record_keeps_every_point_apart(tmp_path, capsys):
    tt = {point: figures(margin=400.0 - index) for index, point in enumerate(POINTS)}
    cold = {point: figures(margin=200.0 - 30 * index, line=8.0 + index) for index, point in enumerate(POINTS)}
    written, failures = write_clamp(record(), [clamp_run("tt", tt), clamp_run("ss_cold", cold)], context(tmp_path))
    assert failures == []
    _, header, rows = read_csv(tmp_path / "clamp.csv")
    assert len(rows) == 16
    margin = header.index("gate_margin_mv")
    first = [row for row in rows if row[0] == "ss_cold"][7]
    assert first[1:5] == ["200", "10", "-10", "ok"] and first[margin] == "-10"
    text = (tmp_path / "clamp.md").read_text()

    # the smallest margin at ss_cold is the last point, the reversal from 10 A to -10 A over 200 ns
    assert "| ss_cold | -10 | 10 to -10 A, 200 ns edge |" in text
    assert "| tt | 393 | 10 to -10 A, 200 ns edge |" in text
    assert "| -10 to 10 A | 50 | 398 | 140 |" in text
    assert "largest line current 15 mA" in capsys.readouterr().out


def test_record_tables_the_larger_line_at_its_worst_corner(tmp_path, capsys):
    tt = {point: figures(line=8.3, power_p=70.1, power_n=68.0) for point in POINTS}
    cold = {point: figures(line=7.9, power_p=63.0, power_n=66.0) for point in POINTS}
    cold[POINTS[1]] = figures(line=9.5, power_p=2.3, power_n=2.6)
    _, failures = write_clamp(record(), [clamp_run("tt", tt), clamp_run("ss_cold", cold)], context(tmp_path))
    assert failures == []
    text = (tmp_path / "clamp.md").read_text()
    assert "| 0 to 10 A | 50 | 8.3 | 7.9 | 8.3 (tt) |" in text
    assert "| 0 to 10 A | 200 | 8.3 | 9.5 | 9.5 (ss_cold) |" in text
    assert "| 0 to 10 A | 50 | 70.1 / 68 | 63 / 66 | 70.1 (tt) |" in text
    assert "| 0 to 10 A | 200 | 70.1 / 68 | 2.3 / 2.6 | 70.1 (tt) |" in text


def test_missing_point_fails_that_point(tmp_path, capsys):
    points = {point: figures() for point in POINTS[:-1]}
    _, failures = write_clamp(record(("tt",)), [clamp_run("tt", points)], context(tmp_path))
    assert len(failures) == 1 and "10 to -10 A, 200 ns edge" in failures[0]
    _, header, rows = read_csv(tmp_path / "clamp.csv")
    assert [row[header.index("status")] for row in rows] == ["ok"] * 7 + ["failed"]
    assert "| tt | failed |" in (tmp_path / "clamp.md").read_text()


def test_garbled_figure_fails_that_point(tmp_path, capsys):
    points = {point: figures() for point in POINTS}
    points[POINTS[2]] = figures(line=-1.3)
    _, failures = write_clamp(record(("tt",)), [clamp_run("tt", points)], context(tmp_path))
    assert len(failures) == 1 and "line_ma" in failures[0] and "-10 to 10 A, 50 ns edge" in failures[0]


def test_run_without_a_figure_fails(tmp_path, capsys):
    text = printed("tt", {point: figures() for point in POINTS}).replace(", res_n_energy_nj=1.6", "", 1)
    run = runner.Run("clamp", "tt", "x", [], parse(text, ["clamp"], "tt").summaries,
                     describe_netlists(CELLS, ["bias", "outamp"]))
    _, failures = write_clamp(record(("tt",)), [run], context(tmp_path))
    assert len(failures) == 1 and "res_n_energy_nj" in failures[0]


def test_failed_point_leaves_the_others_of_its_run(tmp_path, capsys):
    text = printed("tt", {point: figures() for point in POINTS[:-1]})
    text = text.replace("Not a sign-off.", f"clamp tt amps=-10.0 edge=2e-07 reversal=1.0: ngspice: Timestep too small\n"
                                           "Not a sign-off.")
    run = runner.Run("clamp", "tt", "x", [], parse(text, ["clamp"], "tt").summaries,
                     describe_netlists(CELLS, ["bias", "outamp"]), error="clamp amps=-10.0: ngspice: Timestep too small")
    _, failures = write_clamp(record(("tt",)), [run], context(tmp_path))
    assert len(failures) == 1 and "Timestep too small" in failures[0] and "10 to -10 A, 200 ns edge" in failures[0]
    _, header, rows = read_csv(tmp_path / "clamp.csv")
    assert [row[header.index("status")] for row in rows] == ["ok"] * 7 + ["failed"]
