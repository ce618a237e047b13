import numpy as np
import pytest

from benches.dual_overload_post import gate_margin, overload_deviation
from benches.dual_startup_post import startup_worst
from benches.dual_xtalk_post import crosstalk_db, worst_crosstalk
from trim.measure import MeasureError
from trim.wrdata import RecordError

TONE = 100e3
FREQUENCY = np.logspace(2, 6, 21)


# start-up records

def write_startup(path, rise, common=0.0, stop=140e-6):
    time = np.linspace(0, stop, 7001)
    output = 0.04 * (1 - np.exp(-time / rise)) * np.sin(2 * np.pi * TONE * time)
    rows = [f" {t:.9e} {o:.6e} {common:.6e} {common:.6e} {common:.6e}" for t, o in zip(time, output)]
    path.write_text(" time out hall_cm coil_cm sum_cm\n" + "\n".join(rows) + "\n")
    return path.name


def test_startup_reads_the_slower_channel_in_either_order(tmp_path):
    # a period's rms is within 10% once it is centred past rise ln 10, so 15 us passes from 30 us on
    fast = write_startup(tmp_path / "fast.txt", 2e-6)
    slow = write_startup(tmp_path / "slow.txt", 15e-6)
    assert startup_worst(tmp_path, [fast, slow]) == pytest.approx(29.84e-6, abs=0.2e-6)
    assert startup_worst(tmp_path, [slow, fast]) == pytest.approx(29.84e-6, abs=0.2e-6)
    assert startup_worst(tmp_path, [fast]) == pytest.approx(9.84e-6, abs=0.2e-6)


def test_startup_of_a_stuck_channel_reads_the_whole_record(tmp_path):
    good = write_startup(tmp_path / "good.txt", 2e-6)
    stuck = write_startup(tmp_path / "stuck.txt", 2e-6, common=0.3)
    assert startup_worst(tmp_path, [good, stuck]) == pytest.approx(140e-6)


def test_startup_with_a_missing_channel_fails(tmp_path):
    good = write_startup(tmp_path / "good.txt", 2e-6)
    with pytest.raises(RecordError):
        startup_worst(tmp_path, [good, "none.txt"])


# crosstalk records

def response(gain, pole=1e5):
    return FREQUENCY, gain / (1 + 1j * FREQUENCY / pole)


def write_ac(path, gain, pole=1e5):
    frequency, value = response(gain, pole)
    rows = [f"{f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(frequency, value)]
    path.write_text(" frequency out out\n" + "\n".join(rows) + "\n")


def test_crosstalk_against_own_sensitivity():
    # 40 uV/A coupled against 40 mV/A own is -60 dB, at the band's low end
    assert crosstalk_db(response(40e-6), response(0.04)) == pytest.approx(-60.0, abs=0.01)


def test_crosstalk_peak_inside_the_band():
    # a coupled response rising as f/1 MHz reaches 2 mV/A at 1 MHz
    frequency = FREQUENCY
    coupled = (frequency, 2e-3 * 1j * frequency / 1e6)
    assert crosstalk_db(coupled, response(0.02, 1e7)) == pytest.approx(-20.0, abs=0.01)


def test_crosstalk_outside_the_grid_fails():
    frequency, value = response(40e-6)
    with pytest.raises(MeasureError):
        crosstalk_db((frequency[:-2], value[:-2]), response(0.04))


def test_worse_victim_wins_in_either_order(tmp_path):
    write_ac(tmp_path / "x_from_x.txt", 0.04)
    write_ac(tmp_path / "y_from_y.txt", 0.04)
    write_ac(tmp_path / "y_from_x.txt", 4e-6)
    write_ac(tmp_path / "x_from_y.txt", 40e-6)
    assert worst_crosstalk(tmp_path) == pytest.approx(-60.0, abs=0.01)
    write_ac(tmp_path / "y_from_x.txt", 40e-6)
    write_ac(tmp_path / "x_from_y.txt", 4e-6)
    assert worst_crosstalk(tmp_path) == pytest.approx(-60.0, abs=0.01)


def test_crosstalk_with_a_missing_record_fails(tmp_path):
    write_ac(tmp_path / "x_from_x.txt", 0.04)
    write_ac(tmp_path / "y_from_y.txt", 0.04)
    write_ac(tmp_path / "y_from_x.txt", 4e-6)
    with pytest.raises(RecordError):
        worst_crosstalk(tmp_path)


def test_crosstalk_of_exactly_zero_fails():
    frequency, _ = response(1.0)
    with pytest.raises(MeasureError):
        crosstalk_db((frequency, np.zeros_like(frequency, dtype=complex)), response(0.04))


# overload records

def test_overload_on_different_grids():
    # a 1 kHz reading that a 3 mV bump disturbs at 10 us, on two unequal grids
    event_time = np.linspace(0, 20e-6, 401)
    reference_time = np.linspace(0, 20e-6, 157)
    reading = lambda time: 0.04 * np.cos(2 * np.pi * 1e3 * time)
    bump = 3e-3 * np.exp(-(((event_time - 10e-6) / 1e-6) ** 2))
    event = (event_time, reading(event_time) + bump)
    reference = (reference_time, reading(reference_time))
    assert overload_deviation(event, reference, 2e-6) == pytest.approx(3e-3, rel=1e-3)
    assert overload_deviation(reference, event, 2e-6) == pytest.approx(3e-3, rel=1e-3)


def test_overload_takes_the_larger_sign():
    time = np.linspace(0, 20e-6, 201)
    disturbance = np.where(time > 12e-6, -2e-3, 0.0) + np.where((time > 5e-6) & (time < 6e-6), 1e-3, 0.0)
    assert overload_deviation((time, disturbance), (time, np.zeros_like(time)), 2e-6) == pytest.approx(2e-3)


def test_overload_before_the_window_does_not_count():
    time = np.linspace(0, 20e-6, 201)
    disturbance = np.where(time < 1e-6, 5e-3, 0.0)
    assert overload_deviation((time, disturbance), (time, np.zeros_like(time)), 2e-6) == 0.0


def test_overload_of_a_short_reference_fails():
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(MeasureError):
        overload_deviation((time, np.zeros_like(time)), (time[:150], np.zeros(150)), 2e-6)


def test_overload_of_a_garbled_record_fails():
    time = np.linspace(0, 20e-6, 201)
    value = np.zeros_like(time)
    value[50] = np.nan
    with pytest.raises(MeasureError):
        overload_deviation((time, value), (time, np.zeros_like(time)), 2e-6)


def gates(high_p=1.0, high_n=1.0, low_p=0.9, low_n=0.9):
    supply_high = np.full(4, 1.8)
    supply_low = np.full(4, 0.01)
    gate_p = np.array([0.9, high_p, low_p, 0.9])
    gate_n = np.array([0.9, low_n, high_n, 0.9])
    return gate_p, gate_n, supply_high, supply_low


def test_gate_margin_above_in_either_gate():
    # 2.0 V against 1.8 + 0.3 V leaves 100 mV
    assert gate_margin(*gates(high_p=2.0)) == pytest.approx(0.1)
    assert gate_margin(*gates(high_n=2.0)) == pytest.approx(0.1)


def test_gate_margin_below_against_the_own_vss():
    # -0.25 V against 0.01 - 0.3 V leaves 40 mV
    assert gate_margin(*gates(low_p=-0.25)) == pytest.approx(0.04)
    assert gate_margin(*gates(low_n=-0.25)) == pytest.approx(0.04)


def test_gate_margin_takes_the_worse_side():
    assert gate_margin(*gates(high_p=2.0, low_n=-0.5)) == pytest.approx(-0.21)
    assert gate_margin(*gates(high_n=2.2, low_p=-0.25)) == pytest.approx(-0.1)


def test_gate_margin_of_unequal_series_fails():
    gate_p, gate_n, supply_high, supply_low = gates()
    with pytest.raises(MeasureError):
        gate_margin(gate_p, gate_n[:3], supply_high, supply_low)


# the post's own records

def write_records(folder, victim_x_bump=0.0, victim_y_bump=0.0):
    time = np.linspace(0, 60e-6, 601)
    reading = 0.04 * np.cos(2 * np.pi * 1e3 * time)
    gate = np.full_like(time, 0.9)
    high, low = np.full_like(time, 1.8), np.zeros_like(time)
    bump = lambda start, size: size * np.exp(-(((time - start) / 1e-6) ** 2))
    np.savetxt(folder / "overload_event.txt", np.column_stack(
        [time, reading + bump(45e-6, victim_y_bump), gate, gate, high, low]), header="time out_y gp gn h l", comments="")
    np.savetxt(folder / "overload_reference.txt", np.column_stack([time, reading, reading]),
               header="time out_x out_y", comments="")
    np.savetxt(folder / "enable_event.txt", np.column_stack([time, reading + bump(5.2e-6, victim_x_bump)]),
               header="time out_x", comments="")


def test_post_reads_each_victim_against_its_own_reference(tmp_path, monkeypatch, capsys):
    import benches.dual_overload_post as post
    write_records(tmp_path, victim_x_bump=1.5e-3, victim_y_bump=-0.5e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    printed = capsys.readouterr().out
    assert "overload_mv = 0.5" in printed
    assert "enable_mv = 1.5" in printed


def test_post_fails_without_the_enable_record(tmp_path, monkeypatch):
    import benches.dual_overload_post as post
    write_records(tmp_path)
    (tmp_path / "enable_event.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception):
        post.main()
