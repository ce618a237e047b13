import pytest

from benches.drift_bench import DriftError, control_lines, deck, drift_pct, read_log

CORNER = 0.0386771
TRIM = 0.0400193


def drift_log(corner=CORNER, trim=TRIM, trim_first=False):
    lines = [f"drift: sensitivity corner {corner}", f"drift: sensitivity trim {trim}"]
    if trim_first:
        lines.reverse()
    return "Doing analysis at TEMP = 125.000000\n" + "\nNo. of Data Rows : 3\n".join(lines) + "\n"


# known answers

def test_drift_of_a_falling_sensitivity():
    values = read_log(drift_log())
    assert values == {"corner": pytest.approx(CORNER), "trim": pytest.approx(TRIM)}
    assert drift_pct(values) == pytest.approx(-3.35391, abs=1e-4)


def test_drift_of_a_rising_sensitivity_is_positive():
    assert drift_pct(read_log(drift_log(corner=0.0404, trim=0.0400))) == pytest.approx(1.0, abs=1e-9)


def test_equal_sensitivities_give_no_drift():
    assert drift_pct(read_log(drift_log(corner=TRIM))) == 0


def test_order_of_the_runs_does_not_matter():
    assert read_log(drift_log(trim_first=True)) == read_log(drift_log())
    assert drift_pct(read_log(drift_log(corner=0.041, trim=0.040, trim_first=True))) == pytest.approx(2.5)


def test_runs_are_not_taken_for_each_other():
    # swapping the two figures must change the sign, not leave it
    forward = drift_pct(read_log(drift_log(corner=0.039, trim=0.040)))
    swapped = drift_pct(read_log(drift_log(corner=0.040, trim=0.039)))
    assert forward == pytest.approx(-2.5)
    assert swapped == pytest.approx(100 / 39)


# the deck

def test_deck_measures_the_corner_before_moving_to_the_trim_conditions():
    text = "\n".join(control_lines())
    assert text.index("sensitivity corner") < text.index("option temp=27") < text.index("sensitivity trim")
    assert "alter vdd dc=1.8" in text
    assert "alter vcode dc=1.8" in text
    assert text.count("ac lin 3 1000 2000") == 2


def test_deck_keeps_the_header_conditions_for_the_corner(tmp_path):
    text = deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    above = text[:text.index(".control")]
    assert ".temp" not in above
    assert ".param vdd" not in above
    assert above.index("header.spice") < above.index("cells.spice") < above.index("channel.spice")


# missing or garbled input

@pytest.mark.parametrize("run", ["corner", "trim"])
def test_missing_sensitivity_fails(run):
    with pytest.raises(DriftError, match=f"lacks the {run}"):
        read_log("\n".join(line for line in drift_log().splitlines() if f"sensitivity {run} " not in line))


def test_empty_log_fails():
    with pytest.raises(DriftError, match="lacks the corner and trim"):
        read_log("ngspice chatter only\n")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_sensitivity_that_is_not_finite_fails(value):
    with pytest.raises(DriftError, match="not finite"):
        read_log(drift_log(corner=value))


def test_garbled_sensitivity_fails():
    with pytest.raises(DriftError, match="no number"):
        read_log(drift_log(trim="0.04x"))


def test_unset_variable_fails():
    # ngspice echoes an unset variable as nothing
    with pytest.raises(DriftError, match="no number"):
        read_log(drift_log(trim=""))


def test_repeated_run_fails():
    with pytest.raises(DriftError, match="two sensitivities"):
        read_log(drift_log() + f"drift: sensitivity corner {CORNER}\n")


def test_unknown_run_fails():
    with pytest.raises(DriftError, match="unknown run"):
        read_log(drift_log() + f"drift: sensitivity cold {CORNER}\n")


def test_zero_reference_fails():
    with pytest.raises(DriftError, match="trim sensitivity is 0"):
        drift_pct(read_log(drift_log(trim=0.0)))


def test_negative_sensitivity_fails():
    with pytest.raises(DriftError, match="corner sensitivity is -0.0386771"):
        drift_pct(read_log(drift_log(corner=-CORNER)))
