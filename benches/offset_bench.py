"""Offset bench"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.op_guard import OperatingPointError, check_log
from trim.device import OFFSET_TOP
from trim.procedure import OFFSET_STEP, TRIM_TEMPERATURE, TRIM_VDD
from trim.spice_device import FIXTURE, SimulationError, run_ngspice

BITS = tuple(2 ** bit for bit in range(7))
DRIFT_TEMPERATURES = (-40, 125)

LINE = re.compile(r"^offset: (\S+)((?: \S+)+)\s*$", re.M)


class OffsetError(ValueError):
    """The bench's log lacks a figure, or holds one that is not finite."""


def _measure(name, expression="v(outp)-v(outn)"):
    # Each analysis opens a new plot, so a value is kept in a control variable, not a vector.
    return ["op", f"let value = {expression}", f'set {name} = "$&value"']


def _offset_and_sensitivity(temperature):
    # Step the primary from 0 to 1 A in one sweep, whose second point starts from the first.
    return ["dc iprim 0 1 1", "let out = v(outp)-v(outn)", "let value = out[0]", 'set offset = "$&value"',
            "let value = out[1]-out[0]", 'set sensitivity = "$&value"',
            f'echo "offset: sensitivity {temperature} $sensitivity"']


def _set_code(name, update):
    return [f"let code = {update}",
            f"if code > {OFFSET_TOP}", f"  let code = {OFFSET_TOP}", "end",
            f"if code < {-OFFSET_TOP}", f"  let code = {-OFFSET_TOP}", "end",
            'set code = "$&code"', "alter vocode dc = $code", *_measure("residual"),
            f'echo "offset: {name} $code $residual"']


def offset_trim_lines():
    """Offset and sensitivity at the deck's conditions, then the code set from the prior step and
    corrected once by the part's own; the code is left in $code and on vocode."""
    lines = [*_offset_and_sensitivity(TRIM_TEMPERATURE), 'echo "offset: v0 $offset"', 'set v0 = "$offset"',
             *_set_code("first", f"floor(-($v0)/{OFFSET_STEP:g} + 0.5)")]

    # correct once with the part's own step, the secant from code 0
    lines += ["let step = {0}".format(OFFSET_STEP), "if $code <> 0", "  let step = ($residual - ($v0))/$code", "end",
              'set step = "$&step"', 'echo "offset: step $step"']
    lines += ["let moved = floor(($residual)/($step) + 0.5)", "if moved = 0",
              '  echo "offset: final $code $residual"', "else",
              *(f"  {line}" for line in _set_code("final", "$code - moved")), "end"]
    return lines


def trim_lines():
    """The offset trim at 27 C, then the code held over temperature."""
    lines = offset_trim_lines()

    # hold the code over temperature
    # Each temperature is set by option and swept on its own, because a sweep of temp after the
    # alters above crashed ngspice at ss_hot (a heap fault).
    for temperature in DRIFT_TEMPERATURES:
        lines += [f"option temp={temperature}", *_offset_and_sensitivity(temperature),
                  f'echo "offset: held {temperature} $offset"']
    return lines


def dac_lines():
    """Offset and sensitivity at 27 C, then each bit alone and the top bit with the sign set."""
    lines = [*_offset_and_sensitivity(TRIM_TEMPERATURE), 'echo "offset: v0 $offset"']
    for code in (*BITS, -BITS[-1]):
        lines += [f"alter vocode dc={code}", *_measure("vc"), f'echo "offset: code {code} $vc"']
    return lines


def deck(header, netlist, mode):
    control = {"trim": trim_lines, "dac": dac_lines}[mode]
    return "\n".join([
        "* Offset trim at zero primary current",
        f'.include "{Path(header).resolve()}"',
        f".temp {TRIM_TEMPERATURE:g}",
        f".param vdd={TRIM_VDD:g}",
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{FIXTURE}"',
        "vdd vdd 0 {vdd}",
        "iprim 0 ip dc 0",
        "* The default relative tolerance leaves the operating point's outputs about 1 mV apart",
        "* from one solution to the next, more than a code step.",
        ".options reltol=1e-5",
        ".control",
        *control(),
        ".endc",
        ".end",
        "",
    ])


OFFSET_TRIM_KEYS = [("v0",), ("sensitivity", TRIM_TEMPERATURE), ("step",), ("first",), ("final",)]
TRIM_KEYS = [*OFFSET_TRIM_KEYS, *(("held", temperature) for temperature in DRIFT_TEMPERATURES),
             *(("sensitivity", temperature) for temperature in DRIFT_TEMPERATURES)]
DAC_KEYS = [("v0",), ("sensitivity", TRIM_TEMPERATURE), *(("code", code) for code in (*BITS, -BITS[-1]))]


def read_log(text, needed):
    """The bench's echoed values: a number by name and key, and the set codes as (code, residual)."""
    values = {}
    for name, rest in LINE.findall(text):
        try:
            numbers = [float(field) for field in rest.split()]
        except ValueError:
            raise OffsetError(f"offset line '{name}{rest}' holds a value that is not a number") from None
        if not all(math.isfinite(number) for number in numbers):
            raise OffsetError(f"offset line '{name}{rest}' holds a value that is not finite")
        if name in ("first", "final"):
            if len(numbers) != 2:
                raise OffsetError(f"offset line '{name}{rest}' needs a code and a residual")
            values[(name,)] = tuple(numbers)
        else:
            values[(name, *numbers[:-1])] = numbers[-1]

    missing = [" ".join(str(part) for part in key) for key in needed if key not in values]
    if missing:
        raise OffsetError(f"the log lacks {', '.join(missing)}")
    return values


def _sensitivity(values, temperature):
    sensitivity = values[("sensitivity", temperature)]
    if sensitivity <= 0:
        raise OffsetError(f"the sensitivity at {temperature} C is {sensitivity:g} V/A, not positive")
    return sensitivity


def dac_outputs(offset, weights, negative_top):
    """Output at every code from -127 to 127, by superposition of the bit weights.

    weights[k] is the output change of bit k alone with the sign clear, and negative_top the change of
    code -64. With a negative code the same sinks draw from the other summing node, so its bits scale
    by negative_top / weights[6].
    """
    if len(weights) != len(BITS) or weights[-1] == 0:
        raise OffsetError("the DAC needs seven bit weights with a non-zero top bit")
    scale = negative_top / weights[-1]
    outputs = {}
    for code in range(-OFFSET_TOP, OFFSET_TOP + 1):
        magnitude = sum(weight for bit, weight in zip(BITS, weights) if abs(code) & bit)
        outputs[code] = offset + (magnitude if code >= 0 else scale * magnitude)
    return outputs


def largest_step(outputs):
    codes = sorted(outputs)
    return max(abs(outputs[high] - outputs[low]) for low, high in zip(codes, codes[1:]))


def span(outputs):
    """The smaller of the two reaches from code 0, in volts."""
    return min(abs(outputs[OFFSET_TOP] - outputs[0]), abs(outputs[-OFFSET_TOP] - outputs[0]))


def trim_figures(values):
    """Offset before and after the trim and its drift, in A and mA of primary current."""
    sensitivity = _sensitivity(values, TRIM_TEMPERATURE)
    if values[("step",)] <= 0:
        raise OffsetError(f"a code step of {values[('step',)]:g} V does not raise the output")
    code, residual = values[("final",)]
    trimmed = residual / sensitivity
    drift = [abs(values[("held", temperature)] / _sensitivity(values, temperature) - trimmed)
             for temperature in DRIFT_TEMPERATURES]
    return {"before_a": abs(values[("v0",)]) / sensitivity, "after_ma": abs(trimmed) * 1e3,
            "drift_ma": max(drift) * 1e3, "code": code}


def dac_figures(values):
    """Largest step between neighbouring codes and the shorter reach, in mA and A of primary current."""
    sensitivity = _sensitivity(values, TRIM_TEMPERATURE)
    offset = values[("v0",)]
    weights = [values[("code", bit)] - offset for bit in BITS]
    outputs = dac_outputs(offset, weights, values[("code", -BITS[-1])] - offset)
    return {"step_max_ma": largest_step(outputs) / sensitivity * 1e3, "span_a": span(outputs) / sensitivity}


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("trim", "dac"):
        raise OffsetError(f"mode {mode!r} is neither trim nor dac")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    print(f"offset: {corner}, {mode} at {TRIM_TEMPERATURE} C and {TRIM_VDD} V", flush=True)
    log = run_ngspice(deck(header, netlist, mode), folder, f"offset_{mode}")
    check_log(folder / f"offset_{mode}.log")
    if mode == "trim":
        result = trim_figures(read_log(log, TRIM_KEYS))
        print(f"offset: code {result['code']:+.0f}, held at "
              f"{' and '.join(f'{temperature} C' for temperature in DRIFT_TEMPERATURES)}", flush=True)
        print(f"offset_before_a = {result['before_a']:.5f}")
        print(f"offset_after_ma = {result['after_ma']:.4f}")
        print(f"offset_drift_ma = {result['drift_ma']:.4f}")
        print(f"offset_code = {result['code']:.0f}")
    else:
        result = dac_figures(read_log(log, DAC_KEYS))
        print(f"dac_step_max_ma = {result['step_max_ma']:.4f}")
        print(f"dac_span_a = {result['span_a']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OffsetError, SimulationError, OperatingPointError) as error:
        sys.exit(f"offset bench: {error}")
