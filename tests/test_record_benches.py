"""Record bench measurement tests"""

import math

import numpy as np
import pytest

from benches import noise_spectrum_post
from benches.linearity_post import gain_error_pct, tone_figures
from benches.noise_spectrum_post import integrated_rms
from trim.measure import MeasureError
from trim.wrdata import RecordError

FREQUENCY = np.logspace(1, 7, 241)


# noise integration

def test_flat_density_integrates_to_its_bandwidth():
    # 10 nV/sqrt(Hz) over 100 Hz to 1 MHz is 10e-9 * sqrt(999900) = 9.9995 uV
    density = np.full_like(FREQUENCY, 10e-9)
    assert integrated_rms(FREQUENCY, density, 100, 1e6) == pytest.approx(9.9995e-6, rel=1e-6)


def test_band_edges_between_grid_points():
    density = np.full_like(FREQUENCY, 10e-9)
    assert integrated_rms(FREQUENCY, density, 150, 2.5e6) == pytest.approx(10e-9 * math.sqrt(2.5e6 - 150), rel=1e-6)


def test_flicker_density_integrates_to_its_log_span():
    # 1/f power of 1e-12 V^2 at 1 Hz gives 1e-12 * ln(1e4) V^2 over 100 Hz to 1 MHz
    density = np.sqrt(1e-12 / FREQUENCY)
    assert integrated_rms(FREQUENCY, density, 100, 1e6) == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-6)


def test_rising_density_power_law():
    # power rising as f: 1e-20 f V^2/Hz integrates to 0.5e-20 (f2^2 - f1^2)
    density = np.sqrt(1e-20 * FREQUENCY)
    expected = math.sqrt(0.5e-20 * (1e12 - 1e4))
    assert integrated_rms(FREQUENCY, density, 100, 1e6) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("low, high", [(5, 1e6), (100, 2e7), (1e6, 100), (0, 1e6)])
def test_band_outside_the_grid_or_empty_fails(low, high):
    with pytest.raises(MeasureError):
        integrated_rms(FREQUENCY, np.full_like(FREQUENCY, 1e-8), low, high)


@pytest.mark.parametrize("garble", ["nan", "zero", "falling", "short", "length"])
def test_garbled_density_fails(garble):
    frequency, density = FREQUENCY.copy(), np.full_like(FREQUENCY, 1e-8)
    if garble == "nan":
        density[10] = np.nan
    elif garble == "zero":
        density[10] = 0
    elif garble == "falling":
        frequency = frequency[::-1]
    elif garble == "short":
        frequency, density = frequency[:1], density[:1]
    else:
        density = density[:-1]
    with pytest.raises(MeasureError):
        integrated_rms(frequency, density, 100, 1e6)


# noise post on written records

def write_records(folder, density=20e-9, pole_hz=2e6, log="operating point done\n"):
    rows = "\n".join(f" {f:.8e} {density:.8e}" for f in FREQUENCY)
    (folder / "density.txt").write_text(" frequency onoise_spectrum\n" + rows + "\n")
    response = 0.04 / (1 + 1j * FREQUENCY / pole_hz)
    rows = "\n".join(f" {f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(FREQUENCY, response))
    (folder / "response.txt").write_text(" frequency v v\n" + rows + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)


def printed(capsys):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines())}


def test_post_integrates_to_the_bandwidth(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise_spectrum_post.main()
    figures = printed(capsys)
    # a single pole at 2 MHz is 3 dB down at 2 MHz, relative to 1 kHz
    assert figures["bw_mhz"] == pytest.approx(2.0, rel=2e-3)
    assert figures["vn_1m_uv"] == pytest.approx(20e-3 * math.sqrt(1e6 - 100), rel=1e-4)
    assert figures["vn_bw_uv"] == pytest.approx(20e-3 * math.sqrt(2e6 - 100), rel=2e-3)


def test_post_without_density_fails(tmp_path, monkeypatch):
    write_records(tmp_path)
    (tmp_path / "density.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RecordError):
        noise_spectrum_post.main()


def test_post_without_log_fails(tmp_path, monkeypatch):
    write_records(tmp_path, log=None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RuntimeError):
        noise_spectrum_post.main()


# linearity

def distorted(frequency, amplitude=0.38, drive_amps=10.0, periods=18, rate=100e6):
    time = 60e-6 + np.arange(int(round(periods * rate / frequency))) / rate
    angle = 2 * np.pi * frequency * time
    output = amplitude * np.sin(angle) + 0.01 * amplitude * np.sin(2 * angle) + 0.02 * amplitude * np.cos(3 * angle)
    drive = drive_amps * np.sin(angle)
    return time, output + 1e-3, drive


def test_tone_figures_of_a_distorted_sine():
    # harmonics of 1% and 2% give sqrt(5e-4), -33.01 dBc; 0.38 V for 10 A against 0.04 V/A is -5%
    time, output, drive = distorted(300e3)
    amplitude, thd, error = tone_figures(time, output, drive, 300e3, 0.04)
    assert amplitude == pytest.approx(10.0, rel=1e-6)
    assert thd == pytest.approx(10 * math.log10(5e-4), abs=0.01)
    assert error == pytest.approx(-5.0, abs=0.01)


def test_gain_error_sign_and_size():
    assert gain_error_pct(0.44, 10, 0.04) == pytest.approx(10.0)
    assert gain_error_pct(0.2, 10, 0.04) == pytest.approx(-50.0)
    assert gain_error_pct(0.4, 5, 0.04) == pytest.approx(100.0)


@pytest.mark.parametrize("values", [(0, 10, 0.04), (0.4, -10, 0.04), (0.4, 10, float("nan")), (0.4, None, 0.04),
                                    (0.4, 10, float("inf"))])
def test_gain_error_of_a_bad_figure_fails(values):
    with pytest.raises(MeasureError):
        gain_error_pct(*values)


def test_tone_without_drive_fails():
    time, output, _ = distorted(100e3, periods=6)
    with pytest.raises(MeasureError):
        tone_figures(time, output, np.zeros_like(time), 100e3, 0.04)
