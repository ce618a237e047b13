"""Model characterisation from block runs"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.nodesets import CODE_MOVED_VOLTS, NodesetError, steady_nodes
from trim.device import GAIN_TOP, OFFSET_TOP
from trim.procedure import TRIM_TEMPERATURE, TRIM_VDD
from trim.spice_device import RECORD_OPTIONS, SimulationError, nominal_codes, run_ngspice
from trim.wrdata import RecordError, read_columns, read_complex, read_series

MODULE = "ortblend_va"
SOURCE = ROOT / "model" / "ortblend.va"

# fit bands
STAGE_BAND = (10.0, 5e6)
AMP_BAND = (10.0, 2e6)
NOISE_BAND = (10.0, 1e6)
MAX_RESIDUAL = 0.02
NOISE_RESIDUAL = 0.25

BANK_CODES = (0, 1, 2, 4, 8)
GAIN_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
OFFSET_CODES = (0, 1, 2, 4, 8, 16, 32, 64, -64)
OFFSET_TOLERANCE = 0.5
HALL_TIED_CODE = 20
COIL_SWEEP_VOLTS = 1.0
COIL_SWEEP_SECONDS = 2e-3
COMMON_PROBE_VOLTS = 0.05
LEVEL = re.compile(r"^(\S+) = (\S+)\s*$")


class FitError(ValueError):
    """A block response that the model's form does not describe."""


# Fits

def fit_rational(frequency, response, zeros, poles, band):
    """Real coefficients of H(s) = (1 + n1 s + ...) / (a0 + a1 s + ...) over band, and the worst relative error.

    Solving H(s) (a0 + a1 s + ...) - (n1 s + ...) = 1 in the least-squares sense is linear in the
    coefficients and weights every frequency by its relative error.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise FitError("response: frequency and response differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("response: a value is not finite")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3 * (zeros + poles + 1):
        raise FitError(f"response: {np.count_nonzero(inside)} points in {band[0]:g} to {band[1]:g} Hz")
    s = 2j * np.pi * frequency[inside]
    h = response[inside]
    if np.any(h == 0):
        raise FitError("response: a point is zero")
    columns = [h * s ** power for power in range(poles + 1)] + [-s ** power for power in range(1, zeros + 1)]
    columns = np.stack(columns, axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([np.ones(h.size), np.zeros(h.size)])
    scale = np.abs(matrix).max(axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    solution = solution / scale
    denominator = solution[:poles + 1]
    numerator = np.concatenate([[1.0], solution[poles + 1:]])
    model = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    residual = float(np.max(np.abs(model / h - 1)))
    return numerator, denominator, residual


def split_poles(b1, b2):
    """Time constants (slow, fast) of (1 + s t1)(1 + s t2) = 1 + b1 s + b2 s^2, fast = 0 for b2 <= 0."""
    if b1 <= 0:
        raise FitError(f"poles: first-order term {b1:.3g} is not positive")
    if b2 <= 0:
        return b1, 0.0
    discriminant = b1 * b1 - 4 * b2
    if discriminant < 0:
        raise FitError(f"poles: complex pair where a real pair was expected (b1 {b1:.3g}, b2 {b2:.3g})")
    root = np.sqrt(discriminant)
    return (b1 + root) / 2, (b1 - root) / 2


def fit_stage(frequency, response, band=STAGE_BAND):
    """Gain, time constants of the main pole, the zero and the late pole of
    H = gain (1 + s zero) / ((1 + s tau)(1 + s late))."""
    numerator, denominator, residual = fit_rational(frequency, response, 1, 2, band)
    if residual > MAX_RESIDUAL:
        raise FitError(f"stage: fit residual {residual:.2%} is above {MAX_RESIDUAL:.0%}")
    a0, a1, a2 = denominator
    tau, late = split_poles(a1 / a0, a2 / a0)
    return 1 / a0, tau, numerator[1], late, residual


def fit_amplifier(frequency, response, band=AMP_BAND):
    """Gain and b1, b2 of H = gain / (1 + b1 s + b2 s^2)."""
    _, denominator, residual = fit_rational(frequency, response, 0, 2, band)
    if residual > MAX_RESIDUAL:
        raise FitError(f"amplifier: fit residual {residual:.2%} is above {MAX_RESIDUAL:.0%}")
    a0, a1, a2 = denominator
    if a1 / a0 <= 0 or a2 / a0 < 0:
        raise FitError(f"amplifier: unstable or inverted poles (b1 {a1 / a0:.3g}, b2 {a2 / a0:.3g})")
    return 1 / a0, a1 / a0, a2 / a0, residual


def _noise_terms(f, d, exponent):
    matrix = np.stack([1 / d, 1 / (f ** exponent * d)], axis=1)
    scale = matrix.max(axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, np.ones(f.size), rcond=None)
    white, flicker = np.maximum(solution / scale, 0.0)
    residual = float(np.max(np.abs((white + flicker / f ** exponent) / d - 1)))
    return float(white), float(flicker), residual


def fit_noise(frequency, density, band=NOISE_BAND, exponent=None):
    """White term W, flicker term K and exponent a of a power density W + K/f^a, on relative error.

    Without an exponent given, the best one from 0.5 to 2 is taken.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise FitError("noise: frequency and density differ in shape")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise FitError("noise: a density is not finite and positive")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 6:
        raise FitError(f"noise: {np.count_nonzero(inside)} points in {band[0]:g} to {band[1]:g} Hz")
    f, d = frequency[inside], density[inside]
    exponents = np.arange(0.5, 2.001, 0.01) if exponent is None else [exponent]
    fits = [(*_noise_terms(f, d, a), a) for a in exponents]
    white, flicker, residual, exponent = min(fits, key=lambda fit: fit[2])
    if white == 0 and flicker == 0:
        raise FitError("noise: neither a white nor a flicker term fits")
    if residual > NOISE_RESIDUAL:
        raise FitError(f"noise: fit residual {residual:.0%} is above {NOISE_RESIDUAL:.0%}")
    return white, flicker, float(exponent), residual


def soft_limit(voltage, gm, limit, knee):
    """Current of a transconductor that is linear at gm and levels off at +-limit."""
    drive = gm * np.asarray(voltage, dtype=float) / limit
    return limit * drive / (1 + np.abs(drive) ** knee) ** (1 / knee)


def fit_limit(voltage, current, small=0.05):
    """gm, limit and knee of soft_limit from a swept transfer, gm from the points within +-small volts."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise FitError("limit: voltage and current differ in shape")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise FitError("limit: a value is not finite")
    near = np.abs(voltage) <= small
    if np.count_nonzero(near) < 3 or voltage.min() > -4 * small or voltage.max() < 4 * small:
        raise FitError("limit: the sweep does not cover both sides of zero")
    current = current - np.interp(0.0, voltage, current)
    gm = np.polyfit(voltage[near], current[near], 1)[0]
    if gm <= 0:
        raise FitError(f"limit: small-signal gm {gm:.3g} is not positive")
    peak = np.max(np.abs(current))
    best = None
    for knee in np.arange(1.0, 12.01, 0.25):
        for limit in peak * np.linspace(0.9, 1.6, 141):
            error = np.sum((soft_limit(voltage, gm, limit, knee) - current) ** 2)
            if best is None or error < best[0]:
                best = (error, limit, knee)
    error, limit, knee = best
    residual = float(np.sqrt(error / voltage.size) / peak)
    if residual > MAX_RESIDUAL:
        raise FitError(f"limit: fit residual {residual:.2%} of the peak is above {MAX_RESIDUAL:.0%}")
    return float(gm), float(limit), float(knee), residual


def bit_weights(values):
    """Weight at code 0 and the step of each bit, from values at code 0 and at each single-bit code."""
    base = values[0]
    bits = sorted(code for code in values if code and code & (code - 1) == 0)
    return base, [values[code] - base for code in bits]


def law(base, steps, code):
    return base + sum(step for bit, step in enumerate(steps) if code >> bit & 1)


def fit_offset(outputs, tolerance=OFFSET_TOLERANCE):
    """Output volts per step of the offset code, and the worst departure of a code from that many steps, in steps.

    outputs maps each code of OFFSET_CODES to the differential output there. The step is the least-squares
    slope through code 0, and every code must lie within tolerance steps of its share, so that the bits are
    binary and the sign bit mirrors the magnitude.
    """
    missing = [code for code in OFFSET_CODES if code not in outputs]
    if missing:
        raise FitError(f"offset: no output at code {', '.join(str(code) for code in missing)}")
    if not all(np.isfinite(outputs[code]) for code in OFFSET_CODES):
        raise FitError("offset: an output is not finite")
    codes = np.array([code for code in OFFSET_CODES if code], dtype=float)
    shifts = np.array([outputs[code] - outputs[0] for code in OFFSET_CODES if code])
    step = float(np.sum(codes * shifts) / np.sum(codes * codes))
    if step <= 0:
        raise FitError(f"offset: a positive code moves the output by {step * 1e3:+.4g} mV a step, not up")
    errors = shifts / step - codes
    worst = int(np.argmax(np.abs(errors)))
    if abs(errors[worst]) > tolerance:
        raise FitError(f"offset: code {codes[worst]:+.0f} lies {errors[worst]:+.2f} steps from its share "
                       f"(step {step * 1e3:.4f} mV), beyond the {tolerance:g} step of a binary code")
    return step, float(errors[worst])


# Decks

def _bits(prefix, count, code):
    return " ".join(f"{prefix}{bit}={code >> bit & 1}" for bit in range(count))


def _preamble(title, header, netlist, temperature, vdd):
    lines = [f"* {title}", f'.include "{header}"']
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    lines.append(f'.include "{netlist}"')
    return lines


REFERENCE = f"""
vdd vdd 0 {{vdd}}
.include "{ROOT / 'benches' / 'reference.spice'}"
ven en 0 {{vdd}}
xbias vdd 0 iref en 0 vcm ib_hall ib_cin ib_loss ib_out ib_dac vcm_y ib_hall_y ib_cin_y ib_loss_y ib_out_y
+ ib_dac_y bias
"""

CODE_PINS = """
vfc0 fc0 0 {vdd*fb0}
vfc1 fc1 0 {vdd*fb1}
vfc2 fc2 0 {vdd*fb2}
vfc3 fc3 0 {vdd*fb3}
"""

GAIN_PINS = """
vgc0 gc0 0 {vdd*gb0}
vgc1 gc1 0 {vdd*gb1}
vgc2 gc2 0 {vdd*gb2}
vgc3 gc3 0 {vdd*gb3}
vgc4 gc4 0 {vdd*gb4}
vgc5 gc5 0 {vdd*gb5}
"""

OFFSET_PINS = "\n".join(f"voc{bit} oc{bit} 0 {{vdd*ob{bit}}}" for bit in range(8))

# The stages drive both gain arrays into summing nodes held at the common mode, as the amplifier's loop holds them.
# With the amplifier drawn, its extraction holds the arrays only inside it, so the core deck loads the stages
# with the arrays' schematic.
CORE = """
vibo ib_out 0 1.0
vibd ib_dac 0 1.0

* Hall drive at the bridge's common mode, coil drive floating on the core's own bias
vhcm hcm 0 1.0
vhp hp hcm dc 0 ac 0.5
vhn hcm hn dc 0 ac 0.5
vcs cp cn dc 0 ac 1

xcore vdd 0 ib_hall ib_cin ib_loss vcm hp hn cp cn fc0 fc1 fc2 fc3 vhp vhn vcp vcn
+ cm_hall cm_hall cm_cin cm_cin cm_loss cm_loss gmc_core

esump sump 0 vcm 0 1
esumn sumn 0 vcm 0 1
xhall_array vdd 0 vhp vhn sump sumn {hall_pins} garray6
xcoil_array vdd 0 vcp vcn sump sumn {coil_pins} garray6
"""

# The coil outputs are shorted together, so the swept current is the input transconductor's alone, while
# both common-mode loops keep their node.
LIMIT = """
vibo ib_out 0 1.0
vibd ib_dac 0 1.0
vhcm hp 0 1.0
vhcn hn 0 1.0

* coil drive about the core's common mode, raised by cm
ecm cmd 0 vcm 0 1
vcmo cmx cmd dc {cm}
vd vd 0 pwl(0 {-sweep} {ramp} {sweep})
bcp cpd 0 v=v(cmx)+0.5*v(vd)
bcn cnd 0 v=v(cmx)-0.5*v(vd)
vap cpd cp dc 0
van cnd cn dc 0

* coil outputs shorted
vshort vcp vcn dc 0

xcore vdd 0 ib_hall ib_cin ib_loss vcm hp hn cp cn fc0 fc1 fc2 fc3 vhp vhn vcp vcn
+ cm_hall cm_hall cm_cin cm_cin cm_loss cm_loss gmc_core
"""

AMPLIFIER = """
vibh ib_hall 0 1.0
vibc ib_cin 0 1.0
vibl ib_loss 0 1.0
vddo vddo 0 {vdd}

* stage outputs, ideal about the common mode
ehc hc 0 vcm 0 1
vhp vhp hc dc 0 ac {hall_ac}
vhn hc vhn dc 0 ac {hall_ac}
vcp vcp hc dc 0 ac {coil_ac}
vcn hc vcn dc 0 ac {coil_ac}

xout vddo 0 ib_out ib_dac vcm vhp vhn vcp vcn gc0 gc1 gc2 gc3 gc4 gc5 oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 en
+ outp outn outp outn cm_out cm_out outamp

* output load
cloadp outp 0 5p
cloadn outn 0 5p
rload outp outn 50k

* Start the operating point from its design levels, as the channel fixture does.
.nodeset v(iref)=0.8 v(vcm)=1 v(outp)=1 v(outn)=1
"""


def _tied(code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(6))


def _offset_bits(code):
    """Sign and magnitude bits ob0 to ob7 of a signed offset code."""
    magnitude = abs(code)
    return {**{f"ob{bit}": magnitude >> bit & 1 for bit in range(7)}, "ob7": int(code < 0)}


def offset_label(code):
    return f"m{-code}" if code < 0 else f"{code}"


def _load_arrays(netlist):
    """The gain arrays' schematic, where the netlist holds them only inside a drawn amplifier."""
    text = Path(netlist).read_text(errors="replace").lower() if Path(netlist).is_file() else ""
    if ".subckt garray6" in text:
        return []
    return [f'.include "{ROOT / "cells" / "garray6.spice"}"']


def core_deck(header, netlist, temperature, vdd, corner_code, gain_code):
    lines = _preamble("Core characterisation", header, netlist, temperature, vdd)
    lines += _load_arrays(netlist)
    lines.append(f".param {_bits('fb', 4, corner_code)}")
    lines += [REFERENCE, CODE_PINS,
              CORE.format(hall_pins=_tied(HALL_TIED_CODE), coil_pins=_tied(gain_code)),
              ".control", *RECORD_OPTIONS,
              "op", "let idd_core = -i(vdd)", "let vcm_bias = v(vcm)", "let v_iref = v(iref)",
              "let high = v(vdd)", 'set high = "$&high"', "print idd_core vcm_bias v_iref",
              "wrdata core_op.txt idd_core vcm_bias v_iref"]
    # noise at the nominal corner code, before the bank sweep changes it
    lines += ["noise v(vhp,vhn) vhp dec 20 10 10meg", "setplot previous",
              "wrdata noise_hall.txt onoise_spectrum",
              "noise v(vcp,vcn) vcs dec 20 10 10meg", "setplot previous",
              "wrdata noise_coil.txt onoise_spectrum",
              "ac dec 20 10 20meg", "wrdata coil.txt v(vcp)-v(vcn)"]
    for code in dict.fromkeys([*BANK_CODES, corner_code]):
        lines += [*_pin_levels("fc", 4, code), "ac dec 20 10 20meg", f"wrdata hall_{code}.txt v(vhp)-v(vhn)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def limit_deck(header, netlist, temperature, vdd, corner_code):
    lines = _preamble("Coil input limit", header, netlist, temperature, vdd)
    lines.append(f".param {_bits('fb', 4, corner_code)} cm=0 sweep={COIL_SWEEP_VOLTS:g} ramp={COIL_SWEEP_SECONDS:g}")
    # A slow ramp stands in for a dc sweep, which under signoff's HSPICE compatibility mode needs
    # gmin stepping at every point and takes minutes.
    lines += [REFERENCE, CODE_PINS, LIMIT,
              ".control", *RECORD_OPTIONS,
              f"tran {COIL_SWEEP_SECONDS / 200:g} {COIL_SWEEP_SECONDS:g} 0 {COIL_SWEEP_SECONDS / 200:g}",
              "wrdata limit.txt v(vd) i(vshort)",
              f"alterparam cm={COMMON_PROBE_VOLTS:g}", "reset", "op",
              "let i_common = i(vap)+i(van)", "print i_common", "wrdata limit_common.txt i_common",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _pin_levels(prefix, count, code):
    # Pins move by alter on their sources, which keeps the parsed circuit, to the supply's level.
    # Each analysis opens a new plot, so that level is kept in a control variable.
    return [f"alter v{prefix}{bit} dc = {'$high' if code >> bit & 1 else '0'}" for bit in range(count)]


def _offset_levels(code):
    return [f"alter voc{bit} dc = {'$high' if value else '0'}" for bit, value in enumerate(_offset_bits(code).values())]


def _amplifier_circuit(title, header, netlist, temperature, vdd, gain_code, offset_code=0, nodesets=()):
    lines = _preamble(title, header, netlist, temperature, vdd)
    offset = " ".join(f"{name}={value}" for name, value in _offset_bits(offset_code).items())
    lines.append(f".param {_bits('gb', 6, gain_code)} {offset} hall_ac=0 coil_ac=0.5")
    return [*lines, REFERENCE, GAIN_PINS, OFFSET_PINS, AMPLIFIER, *nodesets]


def amplifier_levels_deck(header, netlist, temperature, vdd, gain_code, others=False):
    """Operating points of the amplifier deck's circuit, printed whole: at its own codes, or at two others.

    The others flip every gain bit and put the offset code at either end of its range, which shows the
    nodes that the code logic drives.
    """
    if not others:
        lines = _amplifier_circuit("Output amplifier levels", header, netlist, temperature, vdd, gain_code)
        lines += [".control", "op", 'echo "levels: nominal"', "print all"]
    else:
        lines = _amplifier_circuit("Output amplifier levels at other codes", header, netlist, temperature, vdd,
                                   GAIN_TOP - gain_code, -OFFSET_TOP)
        lines += [".control", "op", f'echo "levels: other {-OFFSET_TOP}"', "print all",
                  "let high = v(vddo)", 'set high = "$&high"', *_offset_levels(OFFSET_TOP), "op",
                  f'echo "levels: other {OFFSET_TOP}"', "print all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_levels(log, count):
    """Node voltages of each operating point that a levels deck printed, in order."""
    points, values = [], None
    for line in log.splitlines():
        if line.startswith("levels: "):
            values = {}
            points.append(values)
            continue
        found = LEVEL.match(line)
        if values is not None and found and "#" not in found[1]:
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise SimulationError(f"levels: unparsed line '{line.strip()}'") from None
    if len(points) != count or not all(points):
        raise SimulationError(f"levels: {len(points)} operating points printed, not {count}")
    return points


def level_nodesets(nominal, others, per_line=6):
    """Nodeset lines for the nodes that the codes leave in place."""
    try:
        values = steady_nodes(nominal, [(other, CODE_MOVED_VOLTS) for other in others])
    except NodesetError as error:
        raise SimulationError(f"levels: {error}") from None
    items = [f"v({node})={value:.6g}" for node, value in values.items()]
    return [(".nodeset " if start == 0 else "+ ") + " ".join(items[start:start + per_line])
            for start in range(0, len(items), per_line)]


def amplifier_deck(header, netlist, temperature, vdd, gain_code, nodesets=()):
    lines = _amplifier_circuit("Output amplifier characterisation", header, netlist, temperature, vdd,
                               gain_code, nodesets=nodesets)
    lines += [".control", *RECORD_OPTIONS,
              "op", "let idd_amp = -i(vddo)", "let vcm_out = (v(outp)+v(outn))/2", "let high = v(vddo)", 'set high = "$&high"',
              "print idd_amp vcm_out", "wrdata amp_op.txt idd_amp vcm_out"]

    # operating point at each offset code, then back to code 0
    for code in OFFSET_CODES:
        lines += [*_offset_levels(code), "op", "let offset_out = v(outp)-v(outn)",
                  f"wrdata offset_{offset_label(code)}.txt offset_out"]
    lines += _offset_levels(0)
    codes = [*GAIN_CODES, gain_code]
    for code in dict.fromkeys(codes):
        lines += [*_pin_levels("gc", 6, code), "ac dec 20 10 20meg", f"wrdata coil_gain_{code}.txt v(outp)-v(outn)"]
        if code in (0, 63):
            lines += ["noise v(outp,outn) vcp dec 20 10 10meg", "setplot previous",
                      f"wrdata noise_out_{code}.txt onoise_spectrum"]
    lines += [*_pin_levels("gc", 6, gain_code), "alter @vhp[acmag] = 0.5", "alter @vhn[acmag] = 0.5",
              "alter @vcp[acmag] = 0", "alter @vcn[acmag] = 0", "ac dec 20 10 20meg",
              "wrdata hall_gain.txt v(outp)-v(outn)", ".endc", ".end", ""]
    return "\n".join(lines)


# Characterisation

@dataclass
class Conditions:
    """Where the blocks are run: the corner's header and netlist, with an optional temperature and vdd."""

    header: Path
    netlist: Path
    temperature: float | None = None
    vdd: float | None = None


def _run(deck, folder, name):
    log = run_ngspice(deck, folder, name)
    if "Transient op" in log:
        raise SimulationError(f"{name}: the operating point converged only by the transient fallback")
    return log


def read_op(path):
    """Named values of a one-row wrdata record of operating-point vectors."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise RecordError(f"{path}: not one row under its names")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError as error:
        raise RecordError(f"{path}: unparsed row ({error})") from None
    if not all(np.isfinite(values)):
        raise RecordError(f"{path}: a value is not finite")
    return dict(zip(lines[0], values))


def _shaped(path, denominator):
    """A noise record's density in V^2/Hz, times |denominator(s)|^2."""
    frequency, density = read_columns(path)
    s = 2j * np.pi * frequency
    return frequency, density ** 2 * np.abs(denominator(s)) ** 2


def characterise(conditions, folder, codes=None):
    """Every model parameter from runs of bias, gmc_core and outamp, as a dict of name to value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gain_code, corner_code = codes or nominal_codes()
    where = (conditions.header, conditions.netlist, conditions.temperature, conditions.vdd)

    # run the three block decks
    print(f"characterise: core, coil limit and output amplifier runs in {folder}", flush=True)
    _run(core_deck(*where, corner_code, gain_code), folder, "core")
    _run(limit_deck(*where, corner_code), folder, "limit")
    _run(amplifier_deck(*where, gain_code, amplifier_nodesets(where, gain_code, folder)), folder, "amplifier")
    return extract(folder, gain_code, corner_code)


def amplifier_nodesets(where, gain_code, folder):
    """Nodesets for the amplifier deck where its first operating point needs gmin stepping, else none.

    At the ss process every one of the deck's twenty-odd operating points fell back to gmin stepping
    from its few design levels. Starting them from the corner's own levels, taken here, keeps each to
    a few Newton iterations.
    """
    log = _run(amplifier_levels_deck(*where, gain_code), folder, "amplifier_levels")
    if "gmin stepping" not in log.lower():
        return []
    nominal, = read_levels(log, 1)
    log = _run(amplifier_levels_deck(*where, gain_code, others=True), folder, "amplifier_others")
    lines = level_nodesets(nominal, read_levels(log, 2))
    print(f"characterise: amplifier runs from {sum(line.count('v(') for line in lines)} levels of its own",
          flush=True)
    return lines


def extract(folder, gain_code, corner_code):
    """Model parameters from the block runs' records in folder."""
    folder = Path(folder)
    notes = {}

    # Hall stage and bank law
    stages = {code: fit_stage(*read_complex(folder / f"hall_{code}.txt")) for code in dict.fromkeys([*BANK_CODES, corner_code])}
    hall_gain, _, hall_zero, hall_late, _ = stages[corner_code]
    tau_base, tau_steps = bit_weights({code: stages[code][1] for code in BANK_CODES})
    predicted = law(tau_base, tau_steps, corner_code)
    notes["hall_fit_residual"] = max(stage[4] for stage in stages.values())
    notes["bank_law_error"] = predicted / stages[corner_code][1] - 1

    # coil stage and its input limit
    coil_gain, coil_tau, coil_zero, coil_late, notes["coil_fit_residual"] = fit_stage(*read_complex(folder / "coil.txt"))
    _, sweep, shorted = read_series(folder / "limit.txt", 2)
    # The short carries the current that the input transconductor pushes out of vcp into vcn.
    current = np.sign(coil_gain) * shorted
    coil_gm, coil_limit, coil_knee, notes["limit_fit_residual"] = fit_limit(sweep, current)
    coil_loss = coil_gm / abs(coil_gain)
    probe = read_op(folder / "limit_common.txt")["i_common"]
    if probe <= 0:
        raise FitError(f"coil bias: a common-mode probe of {COMMON_PROBE_VOLTS} V drew {probe:.3g} A")

    # output amplifier and gain array law
    amplifier = {code: fit_amplifier(*read_complex(folder / f"coil_gain_{code}.txt"))
                 for code in dict.fromkeys([*GAIN_CODES, gain_code])}
    weight_base, weight_steps = bit_weights({code: amplifier[code][0] for code in GAIN_CODES})
    notes["gain_law_error"] = max(abs(law(weight_base, weight_steps, code) / amplifier[code][0] - 1)
                                  for code in (63, gain_code))
    notes["amplifier_fit_residual"] = max(fit[3] for fit in amplifier.values())
    hall_weight, *_ = fit_amplifier(*read_complex(folder / "hall_gain.txt"))

    # offset DAC
    outputs = {code: read_op(folder / f"offset_{offset_label(code)}.txt")["offset_out"] for code in OFFSET_CODES}
    offset_step, offset_error = fit_offset(outputs)
    print(f"characterise: offset step {offset_step * 1e3:.4f} mV, worst code {offset_error:+.3f} steps from its "
          f"share, output at code 0 {outputs[0] * 1e3:+.4f} mV", flush=True)

    # noise, referred to each stage's input node
    tau_nominal = stages[corner_code][1]
    hall_noise = fit_noise(*_shaped(folder / "noise_hall.txt",
                                    lambda s: (1 + s * tau_nominal) * (1 + s * hall_late) / (1 + s * hall_zero)))
    coil_noise = fit_noise(*_shaped(folder / "noise_coil.txt",
                                    lambda s: (1 + s * coil_tau) * (1 + s * coil_late) / (1 + s * coil_zero)))
    out_noise = {}
    for code in (63, 0):
        _, b1, b2, _ = amplifier[code]
        exponent = out_noise[63][2] if out_noise else None
        out_noise[code] = fit_noise(*_shaped(folder / f"noise_out_{code}.txt", lambda s: 1 + b1 * s + b2 * s * s),
                                    exponent=exponent)
    notes["noise_fit_residual"] = max(fit[3] for fit in [hall_noise, coil_noise, *out_noise.values()])

    core_op = read_op(folder / "core_op.txt")
    amp_op = read_op(folder / "amp_op.txt")
    hall_sign = np.sign(hall_gain)
    coil_sign = np.sign(coil_gain)
    params = {
        "idd": core_op["idd_core"] + amp_op["idd_amp"],
        "iref_resistance": core_op["v_iref"] / 10e-6,
        "coil_bias_resistance": 2 * COMMON_PROBE_VOLTS / probe,
        "vcm": core_op["vcm_bias"],
        "out_common": amp_op["vcm_out"],
        "hall_gain": abs(hall_gain),
        "hall_tau0": tau_base,
        **{f"hall_tau_bit{bit}": step for bit, step in enumerate(tau_steps)},
        "hall_zero_tau": hall_zero,
        "hall_late_tau": hall_late,
        "hall_white": hall_noise[0],
        "hall_flicker": hall_noise[1],
        "hall_flicker_exponent": hall_noise[2],
        "coil_gm": coil_gm,
        "coil_limit": coil_limit,
        "coil_knee": coil_knee,
        "coil_loss": coil_loss,
        "coil_cap": coil_tau * coil_loss,
        "coil_zero_tau": coil_zero,
        "coil_late_tau": coil_late,
        "coil_white": coil_noise[0],
        "coil_flicker": coil_noise[1],
        "coil_flicker_exponent": coil_noise[2],
        "out_hall_weight": hall_sign * hall_weight,
        "out_coil_weight0": coil_sign * weight_base,
        **{f"out_coil_bit{bit}": coil_sign * step for bit, step in enumerate(weight_steps)},
        "out_b1_low": amplifier[0][1],
        "out_b1_high": amplifier[63][1],
        "out_b2_low": amplifier[0][2],
        "out_b2_high": amplifier[63][2],
        "out_white_low": out_noise[0][0],
        "out_white_high": out_noise[63][0],
        "out_flicker_low": out_noise[0][1],
        "out_flicker_high": out_noise[63][1],
        "out_flicker_exponent": out_noise[63][2],
        "offset_step": offset_step,
    }
    for name, value in notes.items():
        print(f"characterise: {name} {value:+.3%}", flush=True)
    return params


# Model card

def write_card(params, path, title):
    """A SPICE file with the model card and an ortblend subcircuit around the Verilog-A device."""
    pins = " ".join(["vdd vss iref hp hn cp cn outp outn", *(f"fc{bit}" for bit in range(4)),
                     *(f"gc{bit}" for bit in range(6)), *(f"oc{bit}" for bit in range(8)), "en"])
    values = "\n".join(f"+ {name}={value:.9g}" for name, value in params.items())
    text = "\n".join([
        f"* {title}",
        "* Generated by model/characterise.py from block runs of bias, gmc_core and outamp.",
        f".model ortblend_model {MODULE}",
        values,
        f".subckt ortblend {pins}",
        f"nmodel {pins} ortblend_model",
        ".ends ortblend",
        "",
    ])
    Path(path).write_text(text)
    return Path(path)


def compile_model(folder):
    """The model compiled by OpenVAF into folder, as the path of its .osdi file."""
    target = Path(folder) / "ortblend.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    if done.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {SOURCE}: {done.stdout}{done.stderr}")
    return target


@dataclass(frozen=True)
class Bench:
    """What signoff gives a command bench: the corner's header and netlist, its run folder, name, supply
    and temperature."""

    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temperature: float

    def conditions(self, trim=False):
        """The corner itself, or 27 C and 1.8 V of its process for the trim."""
        if trim:
            return Conditions(self.header, self.netlist, TRIM_TEMPERATURE, TRIM_VDD)
        return Conditions(self.header, self.netlist)

    def at_trim_conditions(self):
        """True where the corner itself lies at the trim's temperature and supply, as tt does."""
        return math.isclose(self.temperature, TRIM_TEMPERATURE) and math.isclose(self.vdd, TRIM_VDD)


def signoff_bench():
    return Bench(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                 Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_CORNER", "?"),
                 float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
