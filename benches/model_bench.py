"""Model against the transistors"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.characterise import FitError, characterise, compile_model, signoff_bench, write_card
from trim.measure import worst
from trim.model_device import ModelDevice
from trim.spice_device import SimulationError, SpiceDevice, nominal_codes
from trim.wrdata import RecordError

MATCH_HZ = 37e3
BAND = (100.0, 1e6)


def error_db(model, transistors):
    """Model gain over transistor gain in dB, for complex gains of the same sign convention."""
    model, transistors = abs(complex(model)), abs(complex(transistors))
    if not (math.isfinite(model) and math.isfinite(transistors)) or model == 0 or transistors == 0:
        raise ValueError("model error: a gain is zero or not finite")
    return 20 * math.log10(model / transistors)


def main():
    bench = signoff_bench()
    codes = nominal_codes()

    # build the model at the corner
    print(f"model: characterising at {bench.corner}", flush=True)
    osdi = compile_model(bench.folder)
    card = write_card(characterise(bench.conditions(), bench.folder / "blocks", codes), bench.folder / "model.spice",
                      f"Ortblend model at {bench.corner}")

    # compare at nominal codes
    transistors = SpiceDevice(bench.header, bench.netlist, bench.folder / "transistors", codes=codes)
    model = ModelDevice(card, osdi, bench.folder / "model", vdd=bench.vdd, codes=codes)
    error = error_db(model.gain_at(MATCH_HZ), transistors.gain_at(MATCH_HZ))
    print(f"model: at 37 kHz the model is {error:+.4f} dB from the transistors", flush=True)

    # report the whole band for information
    frequency, reference = transistors.response()
    other, response = model.response()
    if not np.array_equal(frequency, other):
        raise ValueError("model error: the two responses differ in frequency")
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    band = [error_db(a, b) for a, b in zip(response[inside], reference[inside])]
    print(f"model: worst over 100 Hz to 1 MHz {worst(np.abs(band), 'max'):.4f} dB", flush=True)
    print(f"err37k_db = {abs(error):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, RecordError, SimulationError, ValueError, KeyError) as error:
        sys.exit(f"model bench: {error}")
