import pytest

from tb.logic_bench import LogicError, Tally, count, reset_codes_check, total

LOG = """trim_register_tb: reset values
reset codes x: gain 24, corner 7
reset codes y: gain 24, corner 7
mismatch at cycle 12: gc is 00011000, model 00101010 (address 0)
checks = 30342
failures = 17
"""


def test_counts_of_a_log():
    assert count(LOG, "checks") == 30342
    assert count(LOG, "failures") == 17


def test_unknowns_count():
    assert count("unknown: locked[0] is x at cycle 0 after reset, address 2\nunknowns = 3\n", "unknowns") == 3


def test_missing_count_fails():
    with pytest.raises(LogicError):
        count("checks = 30342\n", "failures")


@pytest.mark.parametrize("line", ["checks = ", "checks = 12x", "checks = -4", "checks = x", "checks = 1.5"])
def test_garbled_count_fails(line):
    with pytest.raises(LogicError):
        count(f"{line}\nfailures = 0\n", "checks")


def test_repeated_count_fails():
    with pytest.raises(LogicError):
        count("failures = 0\nfailures = 3\n", "failures")


def test_nominal_reset_codes_pass():
    assert reset_codes_check(LOG, 24, 7) == Tally(2, 0)


@pytest.mark.parametrize("codes", [(25, 7), (24, 6), (7, 24), (48, 7), (12, 7)])
def test_other_reset_codes_fail_on_both_channels(codes):
    assert reset_codes_check(LOG, *codes) == Tally(2, 2)


@pytest.mark.parametrize("channel", ["x", "y"])
def test_one_channel_off_fails_once(channel):
    log = LOG.replace(f"reset codes {channel}: gain 24, corner 7", f"reset codes {channel}: gain 48, corner 7")
    assert reset_codes_check(log, 24, 7) == Tally(2, 1)


def test_missing_reset_codes_fail():
    with pytest.raises(LogicError):
        reset_codes_check("checks = 5\nfailures = 0\n", 24, 7)


@pytest.mark.parametrize("channel", ["x", "y"])
def test_missing_channel_reset_codes_fail(channel):
    log = "".join(line for line in LOG.splitlines(keepends=True) if not line.startswith(f"reset codes {channel}:"))
    with pytest.raises(LogicError):
        reset_codes_check(log, 24, 7)


def test_repeated_or_unknown_channel_reset_codes_fail():
    with pytest.raises(LogicError):
        reset_codes_check(LOG.replace("reset codes y:", "reset codes x:"), 24, 7)
    with pytest.raises(LogicError):
        reset_codes_check(LOG.replace("reset codes y:", "reset codes z:"), 24, 7)
    with pytest.raises(LogicError):
        reset_codes_check(LOG + "reset codes y: gain 24, corner 7\n", 24, 7)


def test_old_single_channel_line_fails():
    with pytest.raises(LogicError):
        reset_codes_check("reset codes: gain 24, corner 7\n", 24, 7)


@pytest.mark.parametrize("line", ["reset codes x: gain x, corner 7", "reset codes y: gain 24, corner z"])
def test_unknown_reset_codes_fail(line):
    channel = line.split()[2][0]
    log = LOG.replace(f"reset codes {channel}: gain 24, corner 7", line)
    with pytest.raises(LogicError):
        reset_codes_check(log, 24, 7)


def test_totals_add_every_part_in_either_order():
    parts = [Tally(30342, 17), Tally(1, 1), Tally(200, 0)]
    assert total(parts) == Tally(30543, 18)
    assert total(parts[::-1]) == Tally(30543, 18)
