"""Trim on the model over the coil spread"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.characterise import (TRIM_TEMPERATURE, TRIM_VDD, FitError, characterise, compile_model, signoff_bench,
                                write_card)
from trim.measure import ripple_db, worst
from trim.model_device import ModelDevice
from trim.procedure import TrimError, trim
from trim.spice_device import SimulationError, nominal_codes
from trim.wrdata import RecordError

SPREADS = (0.7, 0.85, 1.0, 1.15, 1.3)


def main():
    bench = signoff_bench()
    codes = nominal_codes()
    osdi = compile_model(bench.folder)

    # build the trim model at 27 C and 1.8 V of this process, and the model at the corner
    process = f"{TRIM_TEMPERATURE} C and {TRIM_VDD} V of {bench.corner}'s process"
    print(f"model_trim: characterising at {process}", flush=True)
    trim_card = write_card(characterise(bench.conditions(trim=True), bench.folder / "blocks_trim", codes),
                           bench.folder / "model_trim.spice", f"Ortblend model at {process}")
    if bench.at_trim_conditions():
        print(f"model_trim: {bench.corner} lies at the trim's conditions, so its model is the trim model", flush=True)
        corner_card = trim_card
    else:
        print(f"model_trim: characterising at {bench.corner}", flush=True)
        corner_card = write_card(characterise(bench.conditions(), bench.folder / "blocks_corner", codes),
                                 bench.folder / "model_corner.spice", f"Ortblend model at {bench.corner}")

    # trim each part, then measure it at the corner with the held codes
    # A part whose trim does not finish keeps the codes it had, so it is measured with those and counted.
    ripples, unfinished = [], 0
    for spread in SPREADS:
        name = f"{spread:.2f}".replace(".", "p")
        part = ModelDevice(trim_card, osdi, bench.folder / f"trim_{name}", vdd=TRIM_VDD, codes=codes, spread=spread)
        try:
            result = trim(part)
            story = f"trims to gc {result.gain}, fc {result.corner} in {result.captures} captures"
        except TrimError as error:
            unfinished += 1
            story = f"does not finish its trim ({error}) and keeps gc {part.codes[0]}, fc {part.codes[1]}"
        held = ModelDevice(corner_card, osdi, bench.folder / f"corner_{name}", vdd=bench.vdd, codes=part.codes,
                           spread=spread)
        frequency, response = held.response()
        ripples.append(ripple_db(frequency, abs(response)))
        print(f"model_trim: coil at {spread:g} times nominal {story}, ripple {ripples[-1]:.3f} dB at {bench.corner}",
              flush=True)
    print(f"ripple_db = {worst(ripples, 'max'):.4f}")
    print(f"unfinished = {unfinished}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, RecordError, SimulationError, ValueError, KeyError) as error:
        sys.exit(f"model_trim bench: {error}")
