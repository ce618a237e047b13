import math

import numpy as np
import pytest

from model.characterise import soft_limit, write_card
from records.model_runs import (
    CardError,
    Part,
    PartResult,
    TonePoint,
    compression_volts,
    crossing,
    draw_parts,
    linear_limits,
    part_params,
    read_card,
    yield_pct,
)
from trim.measure import MeasureError


def test_crossing_interpolates_on_log_levels():
    # -50 dBc at 4 A and -30 dBc at 16 A cross -40 dBc half way in log, at 8 A
    assert crossing([1, 4, 16], [-70, -50, -30]) == pytest.approx(8.0)
    assert crossing([1, 4, 16], [-70, -60, -45]) is None
    assert crossing([1, 4, 16], [-35, -30, -20]) == 1.0
    assert crossing([1, 4, 16], [-math.inf, -20, -10]) == pytest.approx(4.0)


def test_crossing_takes_the_first_rise():
    assert crossing([1, 2, 4, 8], [-30, -50, -30, -20]) == 1.0
    assert crossing([1, 2, 4, 8], [-50, -30, -50, -20]) == pytest.approx(2 ** 0.5)


def test_crossing_refuses_garbled_levels():
    with pytest.raises(MeasureError):
        crossing([4, 1], [-50, -30])
    with pytest.raises(MeasureError):
        crossing([1, 4], [-50])
    with pytest.raises(MeasureError):
        crossing([1, 4], [-50, float("nan")])


def test_compression_volts_is_where_the_soft_limit_loses_one_percent():
    params = {"coil_gm": 27.6e-6, "coil_limit": 20e-6, "coil_knee": 6.0}
    volts = compression_volts(params)
    gain = soft_limit(volts, **{"gm": 27.6e-6, "limit": 20e-6, "knee": 6.0}) / (27.6e-6 * volts)
    assert gain == pytest.approx(0.99, abs=1e-9)
    assert compression_volts(params, 0.1) > volts


def _points(thd_by_frequency):
    amps = (1.0, 4.0, 10.0, 16.0)
    return [TonePoint(a, f, thd, 0.0) for f, row in thd_by_frequency.items() for a, thd in zip(amps, row)]


def test_linear_limits_give_di_dt_and_full_scale_frequency():
    points = _points({100e3: [-90, -70, -60, -50], 300e3: [-80, -50, -40, -30], 1e6: [-60, -35, -20, -10]})
    slopes, full_scale = linear_limits(points)
    assert slopes[100e3] is None
    assert slopes[300e3] == pytest.approx(2 * math.pi * 300e3 * 10 / 1e6)
    assert full_scale == pytest.approx(300e3)
    points = _points({100e3: [-90, -70, -50, -45], 300e3: [-80, -50, -30, -25], 1e6: [-60, -35, -20, -10]})
    _, full_scale = linear_limits(points)
    assert full_scale == pytest.approx(100e3 * 3 ** 0.5)


def test_read_card_round_trip(tmp_path):
    card = write_card({"hall_gain": 1.99, "coil_cap": 6.2e-11}, tmp_path / "card.spice", "test")
    assert read_card(card) == {"hall_gain": 1.99, "coil_cap": 6.2e-11}
    (tmp_path / "bad.spice").write_text(".model m ortblend_va\n+ hall_gain=two\n")
    with pytest.raises(CardError):
        read_card(tmp_path / "bad.spice")
    with pytest.raises(CardError):
        read_card(tmp_path / "missing.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(CardError):
        read_card(tmp_path / "empty.spice")


def test_part_params_move_each_corner_by_its_factor():
    params = {"hall_tau0": 4e-6, "hall_tau_bit3": 1e-6, "hall_gain": 2.0, "coil_cap": 60e-12, "coil_loss": 13e-6}
    moved = part_params(params, Part(0, "tt", 1.0, 1.02, 0.99))
    assert moved["hall_tau0"] == pytest.approx(4e-6 / 1.02)
    assert moved["hall_tau_bit3"] == pytest.approx(1e-6 / 1.02)
    assert moved["coil_cap"] == pytest.approx(60e-12 / 0.99)
    assert moved["hall_gain"] == 2.0 and moved["coil_loss"] == 13e-6
    assert params["hall_tau0"] == 4e-6


def test_draw_parts_follows_the_samples_and_the_coil_spread():
    random = np.random.default_rng(3)
    hall = 37e3 * (1 + 0.01 * random.standard_normal(30))
    coil = hall * (1 + 0.002 * random.standard_normal(30))
    parts = draw_parts(["tt", "ss_hot"], np.stack([hall, coil], axis=1), count=4000, seed=1)
    spreads = np.array([part.spread for part in parts])
    assert spreads.min() >= 0.7 and spreads.max() <= 1.3
    assert spreads.min() < 0.71 and spreads.max() > 1.29
    factors = np.array([[part.hall_factor, part.coil_factor] for part in parts])
    assert np.std(factors[:, 0]) == pytest.approx(np.std(hall / hall.mean(), ddof=1), rel=0.1)
    ratio = factors[:, 1] / factors[:, 0]
    assert np.std(ratio) < 0.5 * np.std(factors[:, 0])
    assert [part.corner for part in parts[:3]] == ["tt", "ss_hot", "tt"]
    assert draw_parts(["tt"], np.stack([hall, coil], axis=1), count=5, seed=1) == \
        draw_parts(["tt"], np.stack([hall, coil], axis=1), count=5, seed=1)
    with pytest.raises(MeasureError):
        draw_parts(["tt"], [[37e3, 37e3]], count=5)


def test_yield_counts_failed_trims_as_lost():
    part = Part(0, "tt", 1.0, 1.0, 1.0)
    results = [PartResult(part, 24, 7, 4, 0.3), PartResult(part, 24, 7, 4, 1.6),
               PartResult(part, None, None, 10, None, "capture budget spent"), PartResult(part, 20, 8, 5, 1.5)]
    assert yield_pct(results) == 50.0
    with pytest.raises(MeasureError):
        yield_pct([])


# Record inputs

def test_transistor_points_read_the_ok_rows(tmp_path):
    from records.model_writers import transistor_points
    from records.files import RecordFileError
    path = tmp_path / "linearity_point.csv"
    path.write_text("# Generated by a test\ncorner,tone_hz,status,drive_a,thd_db,gain_error_pct,reason\n"
                    "tt,300000,ok,10,-35.5,-7.9,\ntt,100000,ok,10,-66.1,-0.1,\nss_hot,300000,failed,,,,crash\n")
    assert transistor_points(path) == {("tt", 300e3): (-35.5, -7.9), ("tt", 100e3): (-66.1, -0.1)}
    path.write_text("corner,tone_hz,status,drive_a,thd_db,gain_error_pct,reason\ntt,300000,ok,10,-35.5,-7.9,\n")
    with pytest.raises(RecordFileError):
        transistor_points(path)
    with pytest.raises(RecordFileError):
        transistor_points(tmp_path / "missing.csv")


def test_corner_samples_read_every_sample_log(tmp_path):
    from records.model_writers import corner_samples
    from records.files import RecordFileError
    for number, (hall, coil) in enumerate([(34.9, 35.1), (34.95, 35.2)], start=1):
        log = tmp_path / "spec" / "core" / f"tt_sample_{number}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"hall_corner_khz = {hall:.10e}\ncoil_corner_khz = {coil:.10e}\n")
    assert corner_samples(tmp_path) == [(34.9, 35.1), (34.95, 35.2)]
    (tmp_path / "spec" / "core" / "tt_sample_2" / "run.log").write_text("hall_corner_khz = 3.49e+01\n")
    with pytest.raises(RecordFileError):
        corner_samples(tmp_path)
    with pytest.raises(RecordFileError):
        corner_samples(tmp_path / "nothing")


def test_parts_plot_skips_failed_trims(tmp_path):
    from records.files import RecordFileError
    from records.plots import load_parts
    header = "part,corner,spread,hall_factor,coil_factor,gain_code,corner_code,captures,ripple_db,error\n"
    path = tmp_path / "trim_parts.csv"
    path.write_text("# Generated by a test.\n" + header + "0,tt,1.1,1,1,21,7,4,0.3,\n"
                    "1,ff_hot,1.0,1,1,,,10,,capture budget of 10 spent\n2,ss_hot,0.8,1,1,41,8,5,0.5,\n")
    gain, corner, ripple, _ = load_parts(path)
    assert list(gain) == [21, 41] and list(corner) == [7, 8] and list(ripple) == [0.3, 0.5]
    path.write_text("# Generated by a test.\n" + header + "1,ff_hot,1.0,1,1,,,10,,capture budget of 10 spent\n")
    with pytest.raises(RecordFileError):
        load_parts(path)
