"""Model cards at a corner and at its trim conditions"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.characterise import (TRIM_TEMPERATURE, TRIM_VDD, Conditions, FitError, characterise, write_card)
from records.model_runs import compression_volts
from trim.spice_device import SimulationError, nominal_codes
from trim.wrdata import RecordError


def corner_khz(params, code):
    tau = params["hall_tau0"] + sum(params[f"hall_tau_bit{bit}"] for bit in range(4) if code >> bit & 1)
    return 1 / (2 * math.pi * tau) / 1e3


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    codes = nominal_codes()

    # characterise at the corner and at 27 C and 1.8 V of its process
    params = characterise(Conditions(header, netlist), folder / "blocks_corner", codes)
    write_card(params, folder / "model_corner.spice", f"Ortblend model at {corner}")
    trimming = characterise(Conditions(header, netlist, TRIM_TEMPERATURE, TRIM_VDD), folder / "blocks_trim", codes)
    write_card(trimming, folder / "model_trim.spice",
               f"Ortblend model at {TRIM_TEMPERATURE} C and {TRIM_VDD} V of {corner}'s process")

    # main figures of the corner's card
    print(f"hall_corner_khz = {corner_khz(params, codes[1]):.4f}")
    print(f"coil_corner_khz = {params['coil_loss'] / params['coil_cap'] / (2 * math.pi) / 1e3:.4f}")
    print(f"coil_linear_v = {compression_volts(params):.4f}")
    print(f"idd_ma = {params['idd'] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, RecordError, SimulationError, KeyError) as error:
        sys.exit(f"model_card bench: {error}")
