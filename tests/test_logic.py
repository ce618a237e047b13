import pytest

from tb.logic_bench import LogicError, Tally, count, nominal_offset, reset_codes_check, total

LOG = """trim_register_tb: reset values
reset codes x: gain 24, corner 7, offset 0
reset codes y: gain 24, corner 7, offset 0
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
    assert reset_codes_check(LOG, 24, 7, 0) == Tally(2, 0)


@pytest.mark.parametrize("codes", [(25, 7, 0), (24, 6, 0), (7, 24, 0), (48, 7, 0), (12, 7, 0), (24, 7, 1),
                                   (24, 7, -1), (24, 0, 7)])
def test_other_reset_codes_fail_on_both_channels(codes):
    assert reset_codes_check(LOG, *codes) == Tally(2, 2)


@pytest.mark.parametrize("channel", ["x", "y"])
@pytest.mark.parametrize("codes", ["gain 48, corner 7, offset 0", "gain 24, corner 7, offset 64",
                                   "gain 24, corner 7, offset -3"])
def test_one_channel_off_fails_once(channel, codes):
    log = LOG.replace(f"reset codes {channel}: gain 24, corner 7, offset 0", f"reset codes {channel}: {codes}")
    assert reset_codes_check(log, 24, 7, 0) == Tally(2, 1)


def test_offset_sign_is_read():
    log = LOG.replace("offset 0", "offset -25")
    assert reset_codes_check(log, 24, 7, -25) == Tally(2, 0)
    assert reset_codes_check(log, 24, 7, 25) == Tally(2, 2)
    assert reset_codes_check(LOG.replace("offset 0", "offset 25"), 24, 7, -25) == Tally(2, 2)


def test_missing_reset_codes_fail():
    with pytest.raises(LogicError):
        reset_codes_check("checks = 5\nfailures = 0\n", 24, 7, 0)


@pytest.mark.parametrize("channel", ["x", "y"])
def test_missing_channel_reset_codes_fail(channel):
    log = "".join(line for line in LOG.splitlines(keepends=True) if not line.startswith(f"reset codes {channel}:"))
    with pytest.raises(LogicError):
        reset_codes_check(log, 24, 7, 0)


def test_repeated_or_unknown_channel_reset_codes_fail():
    with pytest.raises(LogicError):
        reset_codes_check(LOG.replace("reset codes y:", "reset codes x:"), 24, 7, 0)
    with pytest.raises(LogicError):
        reset_codes_check(LOG.replace("reset codes y:", "reset codes z:"), 24, 7, 0)
    with pytest.raises(LogicError):
        reset_codes_check(LOG + "reset codes y: gain 24, corner 7, offset 0\n", 24, 7, 0)


@pytest.mark.parametrize("line", ["reset codes: gain 24, corner 7", "reset codes x: gain 24, corner 7"])
def test_old_reset_line_fails(line):
    log = "".join(f"{line.replace('x:', f'{channel}:')}\n" for channel in "xy")
    with pytest.raises(LogicError):
        reset_codes_check(log, 24, 7, 0)


@pytest.mark.parametrize("line", ["reset codes x: gain x, corner 7, offset 0",
                                  "reset codes y: gain 24, corner z, offset 0",
                                  "reset codes x: gain 24, corner 7, offset x",
                                  "reset codes y: gain 24, corner 7, offset +-3",
                                  "reset codes x: gain -24, corner 7, offset 0",
                                  "reset codes y: gain 24, corner 7, offset 1.5"])
def test_unknown_reset_codes_fail(line):
    channel = line.split()[2][0]
    log = LOG.replace(f"reset codes {channel}: gain 24, corner 7, offset 0", line)
    with pytest.raises(LogicError):
        reset_codes_check(log, 24, 7, 0)


def fixture(folder, text):
    path = folder / "codes.spice"
    path.write_text(f"* Trim code fixture\n{text}\nvcode vcode 0 1.8\n")
    return path


@pytest.mark.parametrize("line, offset", [(".param gcode=24 fcode=7 ocode=0 spread=1", 0),
                                          (".param gcode=24 fcode=7 spread=1\n.param ocode=-40 enable=1", -40),
                                          (".PARAM ocode=25", 25)])
def test_nominal_offset_of_the_fixture(tmp_path, line, offset):
    assert nominal_offset(fixture(tmp_path, line)) == offset


@pytest.mark.parametrize("line", [".param gcode=24 fcode=7 spread=1", ".param gcode=24 ocode_x=0 ocode_y=0",
                                  ".param ocode=1\n.param ocode=2", ".param ocode=128", ".param ocode=-128",
                                  ".param ocode=x", "* .param ocode=0"])
def test_missing_or_bad_nominal_offset_fails(tmp_path, line):
    with pytest.raises(LogicError):
        nominal_offset(fixture(tmp_path, line))


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(OSError):
        nominal_offset(tmp_path / "none.spice")


def test_totals_add_every_part_in_either_order():
    parts = [Tally(30342, 17), Tally(1, 1), Tally(200, 0)]
    assert total(parts) == Tally(30543, 18)
    assert total(parts[::-1]) == Tally(30543, 18)
