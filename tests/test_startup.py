import numpy as np
import pytest

from trim.measure import MeasureError
from benches.startup_settling import startup_time

FREQUENCY = 100e3


def record(amplitude_tau=10e-6, common_tau=5e-6, common_start=0.5, stop=200e-6):
    time = np.linspace(0, stop, 20001)
    output = 0.04 * (1 - np.exp(-time / amplitude_tau)) * np.sin(2 * np.pi * FREQUENCY * time)
    common = common_start * np.exp(-time / common_tau)
    return time, output, common


def test_amplitude_limited():
    # amplitude within 10% after tau ln 10 = 23 us, judged on whole periods of 10 us
    time, output, common = record(common_start=0.0)
    settle = startup_time(time, output, [common], FREQUENCY)
    assert 15e-6 <= settle <= 30e-6


def test_common_mode_limited():
    # 0.5 V decaying with 30 us falls under 50 mV after 69 us
    time, output, common = record(common_tau=30e-6)
    settle = startup_time(time, output, [common], FREQUENCY)
    assert 65e-6 <= settle <= 80e-6


def test_negative_common_mode_counts_the_same():
    time, output, common = record(common_tau=30e-6)
    assert startup_time(time, output, [-common], FREQUENCY) == startup_time(time, output, [common], FREQUENCY)


def test_worse_common_mode_wins_in_either_order():
    time, output, slow = record(common_tau=30e-6)
    fast = record(common_tau=5e-6)[2]
    assert startup_time(time, output, [slow, fast], FREQUENCY) == startup_time(time, output, [fast, slow], FREQUENCY)
    assert startup_time(time, output, [slow, fast], FREQUENCY) > startup_time(time, output, [fast], FREQUENCY)


def test_dead_output_fails():
    time, output, common = record()
    with pytest.raises(MeasureError):
        startup_time(time, 0 * output, [common], FREQUENCY)


def ringing(time, level=0.2, frequency=5e3):
    return level * np.sin(2 * np.pi * frequency * time)


def test_never_settled_fails():
    time, output, _ = record()
    with pytest.raises(MeasureError):
        startup_time(time, output, [ringing(time)], FREQUENCY)


def test_common_mode_stuck_far_from_vcm_never_settles():
    time, output, _ = record(common_start=0.0)
    with pytest.raises(MeasureError):
        startup_time(time, output, [np.full_like(time, 0.3)], FREQUENCY)
    with pytest.raises(MeasureError):
        startup_time(time, output, [np.full_like(time, -0.3)], FREQUENCY)


def test_common_mode_held_away_from_vcm_counts_as_settled():
    time, output, _ = record(common_start=0.0)
    offset = np.full_like(time, -0.06)
    assert startup_time(time, output, [offset], FREQUENCY) == startup_time(time, output, [0 * offset], FREQUENCY)


def test_garbled_record_fails():
    time, output, common = record()
    output[100] = np.nan
    with pytest.raises(MeasureError):
        startup_time(time, output, [common], FREQUENCY)
    with pytest.raises(MeasureError):
        startup_time(time[:100], output[:100], [common[:100]], FREQUENCY)


# wake-up post

def write_wake(folder, time, output, common, reference_amplitude=0.04):
    columns = [time, output, common, common, common]
    np.savetxt(folder / "wake.txt", np.column_stack(columns), header="time out hall_cm coil_cm sum_cm", comments="")
    tone = reference_amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    np.savetxt(folder / "wake_reference.txt", np.column_stack([time, tone, tone, tone, tone]),
               header="time out out out out", comments="")


def test_wakeup_post_measures_from_the_record_start(tmp_path, monkeypatch, capsys):
    import benches.wakeup_post as post
    time, output, common = record(common_start=0.0, stop=90e-6)
    write_wake(tmp_path, time + 2e-6, output, common)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    figure = float(capsys.readouterr().out.split("wake_us = ")[1].split()[0])
    assert 15 <= figure <= 30


def test_wakeup_post_counts_a_record_that_never_settles_as_its_length(tmp_path, monkeypatch, capsys):
    import benches.wakeup_post as post
    time, output, _ = record(stop=90e-6)
    write_wake(tmp_path, time, output, ringing(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    assert float(capsys.readouterr().out.split("wake_us = ")[1].split()[0]) == pytest.approx(90.0)


def test_wakeup_post_amplitude_against_its_reference(tmp_path, monkeypatch, capsys):
    import benches.wakeup_post as post
    time, output, common = record(common_start=0.0, stop=90e-6)
    write_wake(tmp_path, time, output, common, reference_amplitude=0.045)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    assert float(capsys.readouterr().out.split("amplitude = ")[1]) == pytest.approx(0.04 / 0.045, rel=3e-3)


def test_wakeup_post_fails_without_its_record(tmp_path, monkeypatch):
    import benches.wakeup_post as post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception):
        post.main()
