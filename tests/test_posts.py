import numpy as np
import pytest

from benches.headroom import smallest
from benches.psrr_bench import rejection
from benches.startup_post import settle
from trim.measure import MeasureError, level_db
from trim.wrdata import RecordError

FREQUENCY = np.logspace(4, 6.3, 47)


def write_ac(path, gain):
    response = gain * np.ones_like(FREQUENCY) / (1 + 1j * FREQUENCY / 1e5)
    rows = [f"{f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(FREQUENCY, response)]
    path.write_text(" frequency ripple ripple\n" + "\n".join(rows) + "\n")
    return path


def write_margins(path, columns):
    names = " ".join(columns)
    rows = [" ".join(["0"] + [f"{values[i]:g}" for values in columns.values()]) for i in range(3)]
    path.write_text(f" time {names}\n" + "\n".join(rows) + "\n")
    return path


def test_level_at_a_pole():
    response = 0.1 / (1 + 1j * FREQUENCY / 1e5)
    assert level_db(FREQUENCY, response, 1e5) == pytest.approx(-20 - 3.0103, abs=0.02)


def test_level_outside_the_grid_fails():
    with pytest.raises(MeasureError):
        level_db(FREQUENCY, np.ones_like(FREQUENCY), 1e7)


def test_rejection_takes_the_worse_record_in_either_order(tmp_path):
    quiet = write_ac(tmp_path / "quiet.txt", 1e-3)
    loud = write_ac(tmp_path / "loud.txt", 1e-2)
    # 1e-2 V/V falling by 3 dB at its pole is 43 dB of rejection
    assert rejection([quiet, loud], 1e5) == pytest.approx(43.01, abs=0.05)
    assert rejection([loud, quiet], 1e5) == pytest.approx(43.01, abs=0.05)


def test_rejection_of_a_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        rejection([write_ac(tmp_path / "quiet.txt", 1e-3), tmp_path / "none.txt"], 1e5)


def test_smallest_margin_in_either_order(tmp_path):
    first = write_margins(tmp_path / "a.txt", {"sat_a": [0.2, 0.1, 0.3], "sat_b": [0.09, 0.5, 0.5]})
    second = write_margins(tmp_path / "b.txt", {"sat_c": [0.4, 0.07, 0.4]})
    assert smallest(tmp_path, ["a.txt", "b.txt"]) == (0.07, "sat_c")
    assert smallest(tmp_path, ["b.txt", "a.txt"]) == (0.07, "sat_c")


def test_negative_margin_is_the_smallest(tmp_path):
    write_margins(tmp_path / "a.txt", {"sat_a": [0.2, -0.05, 0.3], "sat_b": [0.09, 0.5, 0.5]})
    assert smallest(tmp_path, ["a.txt"]) == (-0.05, "sat_a")


def test_garbled_margins_fail(tmp_path):
    (tmp_path / "a.txt").write_text(" time sat_a\n 0 0.1\n 1 nan\n")
    with pytest.raises(RecordError):
        smallest(tmp_path, ["a.txt"])


def write_startup(path, amplitude, common):
    time = np.linspace(0, 160e-6, 8001)
    output = amplitude * np.sin(2 * np.pi * 100e3 * time)
    rows = [f" {t:.9e} {o:.6e} {common:.6e} {common:.6e} {common:.6e}" for t, o in zip(time, output)]
    path.write_text(" time out hall_cm coil_cm sum_cm\n" + "\n".join(rows) + "\n")
    return path


def test_settled_start_reads_its_time(tmp_path):
    seconds, unsettled = settle(write_startup(tmp_path / "good.txt", 0.04, 0.0))
    assert seconds == 0.0
    assert unsettled == ""


def test_dead_channel_reads_the_whole_record(tmp_path):
    seconds, unsettled = settle(write_startup(tmp_path / "dead.txt", 0.0, 0.0))
    assert seconds == pytest.approx(160e-6)
    assert "no final tone" in unsettled


def test_common_mode_that_never_settles_reads_the_whole_record(tmp_path):
    seconds, unsettled = settle(write_startup(tmp_path / "stuck.txt", 0.04, 0.3))
    assert seconds == pytest.approx(160e-6)
    assert "never settled" in unsettled


def test_garbled_startup_record_fails(tmp_path):
    (tmp_path / "bad.txt").write_text(" time out hall_cm coil_cm sum_cm\n 0 0 0 0 0\n 1 nan 0 0 0\n")
    with pytest.raises(RecordError):
        settle(tmp_path / "bad.txt")
