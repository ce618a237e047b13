"""Model against the transistors"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.characterise import Conditions, FitError, characterise, compile_model, write_card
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
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = nominal_codes()

    # build the model at the corner
    print(f"model: characterising at {corner}", flush=True)
    osdi = compile_model(folder)
    card = write_card(characterise(Conditions(header, netlist), folder / "blocks", codes), folder / "model.spice",
                      f"Ortblend model at {corner}")

    # compare at nominal codes
    transistors = SpiceDevice(header, netlist, folder / "transistors", codes=codes)
    model = ModelDevice(card, osdi, folder / "model", vdd=vdd, codes=codes)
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
