import pytest

from benches.psrr_bench import CODE_ZERO, TRIMMED, PsrrError, conditions, deck

HEADER = """* run at ss_hot, 1.62 V, 125 C
.param mismatch_factor=1
.temp 27
.param vdd=1.8
.temp 125
.param vdd = 1.62
"""


# the corner's conditions

def test_last_temperature_and_supply_win():
    assert conditions(HEADER) == (125.0, 1.62)


def test_header_without_supply_fails():
    with pytest.raises(PsrrError, match="vdd"):
        conditions(".temp 27\n.param corner_factor=1\n")


def test_header_without_temperature_fails():
    with pytest.raises(PsrrError, match="temp"):
        conditions(".param vdd=1.8\n")


# the deck

def test_trim_runs_at_27_c_and_1v8_before_the_corner():
    text = deck("header.spice", "cells.spice", 125, 1.62)
    trim = text.index("option temp=27\nalter vdd dc=1.8\n")
    code = text.index("alter vocode dc = $code")
    corner = text.index("option temp=125\nalter vdd dc=1.62\n")
    assert trim < code < corner
    assert text.index(f"wrdata {CODE_ZERO[0]}") > corner


def test_only_the_trimmed_records_drive_the_code_pins_from_vdd():
    text = deck("header.spice", "cells.spice", 27, 1.8)
    on = text.index("alter @vcode[acmag] = 1")
    off = text.index("alter @vcode[acmag] = 0")
    assert text.index(f"wrdata {CODE_ZERO[0]}") < on
    assert on < text.index(f"wrdata {TRIMMED[0]}") < text.index(f"wrdata {TRIMMED[1]}") < off
    assert off < text.index(f"wrdata {CODE_ZERO[1]}")
    assert text.index("alter vocode dc=$code") < text.index(f"wrdata {TRIMMED[0]}")
    assert "vdd vdd 0 {vdd} ac 1" in text
