"""Records on the channel model"""

import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.characterise import write_card
from trim.measure import MeasureError, fit_tone, ripple_db, settling_time, thd_db
from trim.model_device import ModelDevice
from trim.procedure import TrimError, trim

AMPLITUDES = (1.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 15.0)
FREQUENCIES = (1e3, 3e3, 10e3, 30e3, 100e3, 200e3, 300e3, 500e3, 1e6)
FULL_SCALE_AMPS = 10.0
THD_LIMIT_DB = -40.0
COMPRESSION = 0.01

PARTS = 1000
COIL_SPREAD = 0.3
SEED = 7
WORKERS = 4
FLATNESS_LIMIT_DB = 1.5

PARAMETER = re.compile(r"^\+\s*(\w+)=(\S+)$", re.M)


class CardError(ValueError):
    """A model card that is missing or garbled."""


def read_card(path):
    """The parameters of a model card written by model/characterise.py."""
    path = Path(path)
    if not path.is_file():
        raise CardError(f"{path}: no such model card")
    found = PARAMETER.findall(path.read_text())
    if not found:
        raise CardError(f"{path}: no parameters")
    try:
        return {name: float(value) for name, value in found}
    except ValueError as error:
        raise CardError(f"{path}: unparsed parameter ({error})") from None


# Linearity

def crossing(levels, values, limit=THD_LIMIT_DB):
    """The first level at which values rise through limit, interpolated on log levels, or None if they never do.

    A record that starts above the limit crosses at its first level.
    """
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or levels.size < 2 or np.any(np.diff(levels) <= 0) or np.any(levels <= 0):
        raise MeasureError("crossing: levels must be positive and rising, one value each")
    if np.any(np.isnan(values)):
        raise MeasureError("crossing: a value is not a number")
    above = np.flatnonzero(values > limit)
    if above.size == 0:
        return None
    index = int(above[0])
    if index == 0:
        return float(levels[0])
    low, high = values[index - 1], values[index]
    fraction = (limit - low) / (high - low) if np.isfinite(low) else 1.0
    span = np.log(levels[index - 1:index + 1])
    return float(np.exp(span[0] + fraction * (span[1] - span[0])))


def compression_volts(params, compression=COMPRESSION):
    """Coil input voltage at which the input transconductor's gain has fallen by compression."""
    gm, limit, knee = params["coil_gm"], params["coil_limit"], params["coil_knee"]
    # The large-signal gain of soft_limit is (1 + u^k)^(-1/k) at u = gm v / limit.
    drive = ((1 - compression) ** -knee - 1) ** (1 / knee)
    return drive * limit / gm


@dataclass
class TonePoint:
    amps: float
    frequency: float
    thd_db: float
    gain_error_pct: float


def tone_point(device, frequency, amps, small_signal):
    """THD and gain error of the channel for a sine of primary current."""
    device.current_amps = amps
    capture = device.capture(frequency)
    fundamental = fit_tone(capture.time, capture.value, frequency).amplitude
    error = 100 * (fundamental / (amps * abs(small_signal)) - 1)
    return TonePoint(amps, frequency, thd_db(capture.time, capture.value, frequency), error)


def linearity(card, osdi, folder, vdd, codes):
    """THD and gain error over AMPLITUDES and FREQUENCIES on the model at one corner."""
    device = ModelDevice(card, osdi, folder, vdd=vdd, codes=codes, periods=8.0, settling_s=60e-6)
    points = []
    for frequency in FREQUENCIES:
        small_signal = device.gain_at(frequency)
        for amps in AMPLITUDES:
            points.append(tone_point(device, frequency, amps, small_signal))
        print(f"records: linearity at {frequency / 1e3:g} kHz, THD at {FULL_SCALE_AMPS:g} A "
              f"{_at(points, frequency, FULL_SCALE_AMPS).thd_db:.1f} dBc", flush=True)
    return points


def _at(points, frequency, amps):
    return next(point for point in points if point.frequency == frequency and point.amps == amps)


def linear_limits(points):
    """Largest linear di/dt (A/us) at each frequency, and the full-scale frequency, both at THD_LIMIT_DB."""
    frequencies = sorted({point.frequency for point in points})
    slopes = {}
    for frequency in frequencies:
        row = sorted((point for point in points if point.frequency == frequency), key=lambda point: point.amps)
        amps = crossing([point.amps for point in row], [point.thd_db for point in row])
        slopes[frequency] = None if amps is None else 2 * math.pi * frequency * amps / 1e6
    full_scale = crossing(frequencies, [_at(points, frequency, FULL_SCALE_AMPS).thd_db for frequency in frequencies])
    return slopes, full_scale


def overload_recovery(card, osdi, folder, vdd, codes, amps=10.0, rise_s=50e-9):
    """Settling time within 10% of a 10 A step whose edge overloads the coil input."""
    device = ModelDevice(card, osdi, folder, vdd=vdd, codes=codes)
    time, value = device.step(start_s=20e-6, stop_s=80e-6, rise_s=rise_s, amps=amps)
    return settling_time(time, value, 20e-6)


# Trim over many parts

@dataclass(frozen=True)
class Part:
    number: int
    corner: str
    spread: float
    hall_factor: float
    coil_factor: float


def draw_parts(corners, corner_samples, count=PARTS, seed=SEED):
    """Parts with the coil spread uniform over +-COIL_SPREAD and Hall and coil corner factors drawn from a
    normal with the mean and covariance of corner_samples (pairs of Hall and coil corners), the corners taken
    in turn."""
    samples = np.asarray(corner_samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 2 or samples.shape[0] < 3 or not np.all(np.isfinite(samples)):
        raise MeasureError("parts: the corner samples must be three or more finite (Hall, coil) pairs")
    relative = samples / samples.mean(axis=0)
    covariance = np.cov(relative, rowvar=False)
    random = np.random.default_rng(seed)
    spreads = random.uniform(1 - COIL_SPREAD, 1 + COIL_SPREAD, count)
    factors = random.multivariate_normal([1.0, 1.0], covariance, count)
    return [Part(index, corners[index % len(corners)], float(spreads[index]), float(factors[index, 0]),
                 float(factors[index, 1])) for index in range(count)]


def part_params(params, part):
    """A card's parameters for one part: its Hall and coil corners moved by the part's factors."""
    moved = dict(params)
    for name in params:
        if name.startswith("hall_tau"):
            moved[name] = params[name] / part.hall_factor
    moved["coil_cap"] = params["coil_cap"] / part.coil_factor
    return moved


@dataclass
class PartResult:
    part: Part
    gain_code: int | None
    corner_code: int | None
    captures: int
    ripple_db: float | None
    error: str = ""


def trim_part(job):
    """Trim one part on its process's trim model and measure it on its corner's model."""
    part, cards, osdi, folder, vdds, codes = job
    folder = Path(folder) / f"part{part.number:04d}"
    folder.mkdir(parents=True, exist_ok=True)
    trim_card = write_card(part_params(cards[part.corner]["trim"], part), folder / "trim.spice", "part at trim")
    corner_card = write_card(part_params(cards[part.corner]["corner"], part), folder / "corner.spice",
                             "part at its corner")
    device = ModelDevice(trim_card, osdi, folder / "trim", vdd=1.8, codes=codes, spread=part.spread)
    try:
        result = trim(device)
    except TrimError as error:
        return PartResult(part, None, None, device.captures, None, str(error))
    held = ModelDevice(corner_card, osdi, folder / "corner", vdd=vdds[part.corner],
                       codes=(result.gain, result.corner), spread=part.spread)
    frequency, response = held.response()
    return PartResult(part, result.gain, result.corner, result.captures, ripple_db(frequency, abs(response)))


def trim_parts(parts, cards, osdi, folder, vdds, codes, workers=WORKERS):
    jobs = [(part, cards, osdi, folder, vdds, codes) for part in parts]
    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for result in pool.map(trim_part, jobs, chunksize=4):
            results.append(result)
            if len(results) % 100 == 0:
                print(f"records: {len(results)} of {len(parts)} parts trimmed", flush=True)
    return results


def yield_pct(results, limit=FLATNESS_LIMIT_DB):
    """Share of parts that trimmed and meet the flatness limit, in %; a part whose trim failed counts as lost."""
    if not results:
        raise MeasureError("yield: no parts")
    good = sum(1 for result in results if result.ripple_db is not None and result.ripple_db <= limit)
    return 100 * good / len(results)

