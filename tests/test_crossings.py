"""Crossings runner tests"""

import pytest

from benches.crossings import Outcome, ParseError, Row, judge, judge_run, parse_output

TRIM = """trim ss_m40_1v62_low: gain_code=31, corner_code=7, ripple_db=0.61, bw_mhz=2.7, settle_us=1.25
row flatness, met on the schematic: 0.61 dB (at most 1.5) at ss_m40_1v62_low
row function, unmet on the schematic: 1.25 us (at most 1) at ss_m40_1v62_low
Not a sign-off. Schematic of bias, gmc_core, outamp; runs in build/crossings/ss_m40_1v62_low/trim/spec
"""

ROWS = [
    Row("flatness", "trim.ripple_db", high=1.5, unit="dB"),
    Row("bandwidth", "trim.bw_mhz", low=1.0, unit="MHz"),
    Row("function", "trim.settle_us", high=1.0, unit="us"),
]


def results(lines):
    return {line[1]: line[5] for line in lines}


def test_known_output_is_read_and_judged():
    outcome = parse_output(TRIM, "trim", "ss_m40_1v62_low")
    assert outcome.error == ""
    assert outcome.figures["ripple_db"] == [0.61]
    assert outcome.figures["gain_code"] == [31]
    lines = judge_run(ROWS, "trim", outcome)
    assert results(lines) == {"flatness": "pass", "bandwidth": "pass", "function": "miss", "": "recorded"}
    assert [line[0] for line in lines if line[1] == ""] == ["trim.gain_code", "trim.corner_code"]


def test_garbled_figure_fails():
    garbled = TRIM.replace("ripple_db=0.61", "ripple_db=0.6.1")
    with pytest.raises(ParseError):
        parse_output(garbled, "trim", "ss_m40_1v62_low")


def test_stray_line_fails():
    with pytest.raises(ParseError):
        parse_output(TRIM + "ripple_db 0.61\n", "trim", "ss_m40_1v62_low")


def test_summary_of_another_corner_fails():
    with pytest.raises(ParseError):
        parse_output(TRIM, "trim", "sf_27_1v62")


def test_missing_figure_is_a_miss():
    outcome = parse_output(TRIM.replace(", bw_mhz=2.7", ""), "trim", "ss_m40_1v62_low")
    assert results(judge_run(ROWS, "trim", outcome))["bandwidth"] == "miss (not printed)"


def test_figure_that_is_not_a_number_is_a_miss():
    outcome = parse_output(TRIM.replace("bw_mhz=2.7", "bw_mhz=none"), "trim", "ss_m40_1v62_low")
    assert results(judge_run(ROWS, "trim", outcome))["bandwidth"] == "miss (not a number)"


def test_failed_bench_is_a_miss_on_every_row():
    failed = "trim ss_m40_1v62_low: command exited 1: trim bench: capture clips; see build/x/command.log\n"
    outcome = parse_output(failed, "trim", "ss_m40_1v62_low")
    assert outcome.error.startswith("command exited 1")
    lines = judge_run(ROWS, "trim", outcome)
    assert len(lines) == len(ROWS)
    assert all(line[5].startswith("miss (command exited 1") for line in lines)


def test_no_summary_is_an_error():
    outcome = parse_output("Not a sign-off. Schematic of bias\n", "trim", "ss_m40_1v62_low")
    assert outcome.error


def test_range_is_read_as_two_values():
    outcome = parse_output("stab fs_27_1v62: pm_out_dm_deg=38.5..71.2\n", "stab", "fs_27_1v62")
    assert outcome.figures["pm_out_dm_deg"] == [38.5, 71.2]


@pytest.mark.parametrize("values", [[38.5, 71.2], [71.2, 38.5]])
def test_lowest_value_is_worst_for_a_least_limit(values):
    verdict = judge(Row("stability_out_dm", "stab.pm_out_dm_deg", low=45), values)
    assert (verdict.value, verdict.passed) == ("38.5", False)


@pytest.mark.parametrize("values", [[0.4, 1.2], [1.2, 0.4]])
def test_highest_value_is_worst_for_a_most_limit(values):
    verdict = judge(Row("flatness", "trim.ripple_db", high=1.5), values)
    assert (verdict.value, verdict.passed) == ("1.2", True)


@pytest.mark.parametrize("values", [[0.795, 0.83], [0.83, 0.795]])
def test_value_furthest_outside_a_band_is_worst(values):
    verdict = judge(Row("thd_level", "thd.vout_vpp", low=0.79, high=0.81), values)
    assert (verdict.value, verdict.passed) == ("0.83", False)


def test_value_on_the_limit_passes():
    assert judge(Row("function", "trim.settle_us", high=1.0), [1.0]).passed


def test_stretch_and_fewer_corners_are_marked():
    rows = [Row("flatness_stretch", "trim.ripple_db", high=0.5, stretch=True),
            Row("idd", "idd.idd_ma", high=1.3, corners=["tt"])]
    trim = judge_run(rows, "trim", Outcome(figures={"ripple_db": [0.61]}))
    idd = judge_run(rows, "idd", Outcome(figures={"idd_ma": [0.7]}))
    assert trim[0][5] == "miss, stretch"
    assert idd[0][5] == "pass, row holds at tt only"
