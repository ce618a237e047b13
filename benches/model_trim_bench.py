"""Trim on the model over the coil spread"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.characterise import (TRIM_TEMPERATURE, TRIM_VDD, Conditions, FitError, characterise, compile_model,
                                write_card)
from trim.measure import ripple_db, worst
from trim.model_device import ModelDevice
from trim.procedure import TrimError, trim
from trim.spice_device import SimulationError, nominal_codes
from trim.wrdata import RecordError

SPREADS = (0.7, 0.85, 1.0, 1.15, 1.3)


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = nominal_codes()
    osdi = compile_model(folder)

    # build the trim model at 27 C and 1.8 V of this process, and the model at the corner
    print(f"model_trim: characterising at {TRIM_TEMPERATURE} C and {TRIM_VDD} V of {corner}'s process", flush=True)
    trimming = Conditions(header, netlist, TRIM_TEMPERATURE, TRIM_VDD)
    trim_card = write_card(characterise(trimming, folder / "blocks_trim", codes), folder / "model_trim.spice",
                           f"Ortblend model at {TRIM_TEMPERATURE} C and {TRIM_VDD} V of {corner}'s process")
    print(f"model_trim: characterising at {corner}", flush=True)
    corner_card = write_card(characterise(Conditions(header, netlist), folder / "blocks_corner", codes),
                             folder / "model_corner.spice", f"Ortblend model at {corner}")

    # trim each part, then measure it at the corner with the held codes
    ripples = []
    for spread in SPREADS:
        name = f"{spread:.2f}".replace(".", "p")
        part = ModelDevice(trim_card, osdi, folder / f"trim_{name}", vdd=TRIM_VDD, codes=codes, spread=spread)
        result = trim(part)
        held = ModelDevice(corner_card, osdi, folder / f"corner_{name}", vdd=vdd, codes=(result.gain, result.corner),
                           spread=spread)
        frequency, response = held.response()
        ripples.append(ripple_db(frequency, abs(response)))
        print(f"model_trim: coil at {spread:g} times nominal trims to gc {result.gain}, fc {result.corner} "
              f"in {result.captures} captures, ripple {ripples[-1]:.3f} dB at {corner}", flush=True)
    print(f"ripple_db = {worst(ripples, 'max'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, RecordError, SimulationError, TrimError, ValueError, KeyError) as error:
        sys.exit(f"model_trim bench: {error}")
