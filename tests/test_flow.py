import pytest

from flow.trim_flow import FlowError, drc_violations, final_route_violations, settings, worst_slack

DRC_REPORT = """  violation type: Short
    srcs: net:_041_ net:_042_
    bbox = ( 21.39, 30.43 ) - ( 21.53, 30.57 ) on Layer met1
  violation type: Metal Spacing
    srcs: net:clk iterm:_113_/A
    bbox = ( 40.02, 12.1 ) - ( 40.16, 12.24 ) on Layer met2
  violation type: Cut Short
    srcs: net:rdata[0] obstruction:
    bbox = ( 5.1, 5.4 ) - ( 5.27, 5.57 ) on Layer via
"""


def route_log(*counts):
    lines = []
    for iteration, violations in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {iteration}th optimization iteration.",
                  f"    Completing 100% with {violations} violations.",
                  f"[INFO DRT-0199]   Number of violations = {violations}."]
    return "\n".join(lines) + "\n"


def path(slack, state="MET"):
    return f"""Startpoint: address[1] (input port clocked by clk)
Endpoint: rdata[0] (output port clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
  20.0000   20.0000   clock clk (rise edge)
            15.9000   data required time
            -6.6437   data arrival time
-------------------------------------------------------------
{slack:>19.4f}   slack ({state})

"""


def test_drc_report_count():
    assert drc_violations(DRC_REPORT) == 3


def test_clean_drc_report():
    assert drc_violations("") == 0


def test_unparsed_drc_line_fails():
    with pytest.raises(FlowError):
        drc_violations(DRC_REPORT + "  3 violations of min area\n")


def test_last_route_iteration_counts():
    assert final_route_violations(route_log(11, 0)) == 0
    assert final_route_violations(route_log(0, 11)) == 11


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError):
        final_route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_garbled_route_count_fails():
    with pytest.raises(FlowError):
        final_route_violations(route_log(11, 0) + "[INFO DRT-0199]   Number of violations = many.\n")


def test_slack_of_one_path():
    assert worst_slack(path(9.2563)) == pytest.approx(9.2563, abs=1e-4)


def test_worst_slack_in_either_order():
    assert worst_slack(path(9.2563) + path(0.8212)) == pytest.approx(0.8212, abs=1e-4)
    assert worst_slack(path(0.8212) + path(9.2563)) == pytest.approx(0.8212, abs=1e-4)


def test_negative_slack_is_the_worst_in_either_order():
    assert worst_slack(path(1.25) + path(-0.5, "VIOLATED")) == pytest.approx(-0.5, abs=1e-4)
    assert worst_slack(path(-0.5, "VIOLATED") + path(1.25)) == pytest.approx(-0.5, abs=1e-4)


def test_report_without_paths_fails():
    with pytest.raises(FlowError):
        worst_slack("No paths found.\n")


def test_garbled_slack_line_fails():
    with pytest.raises(FlowError):
        worst_slack(path(9.2563) + "   nan   slack (MET)\n")


def test_slack_contradicting_its_state_fails():
    with pytest.raises(FlowError):
        worst_slack(path(0.25, "VIOLATED"))
    with pytest.raises(FlowError):
        worst_slack(path(-0.25, "MET"))


def test_violated_slack_rounded_to_zero_fails():
    with pytest.raises(FlowError):
        worst_slack("            0.0000   slack (VIOLATED)\n")


def test_flow_settings():
    text = ("SLOW_LIB_FILES: /pdk/ss.lib\nFAST_LIB_FILES: /pdk/ff.lib\nRESULTS_DIR: /w/results\n"
            "REPORTS_DIR: /w/reports\nLOG_DIR: /w/logs\n")
    values = settings(text)
    assert values["SLOW_LIB_FILES"] == "/pdk/ss.lib"
    assert values["FAST_LIB_FILES"] == "/pdk/ff.lib"


def test_empty_flow_setting_fails():
    with pytest.raises(FlowError):
        settings("SLOW_LIB_FILES: \nFAST_LIB_FILES: /pdk/ff.lib\n", ("SLOW_LIB_FILES", "FAST_LIB_FILES"))
