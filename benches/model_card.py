"""Model cards at a corner and at its trim conditions"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.characterise import TRIM_TEMPERATURE, TRIM_VDD, FitError, characterise, signoff_bench, write_card
from records.model_runs import compression_volts
from trim.spice_device import SimulationError, nominal_codes
from trim.wrdata import RecordError


def corner_khz(params, code):
    tau = params["hall_tau0"] + sum(params[f"hall_tau_bit{bit}"] for bit in range(4) if code >> bit & 1)
    return 1 / (2 * math.pi * tau) / 1e3


def main():
    bench = signoff_bench()
    codes = nominal_codes()

    # characterise at the corner and at 27 C and 1.8 V of its process
    params = characterise(bench.conditions(), bench.folder / "blocks_corner", codes)
    write_card(params, bench.folder / "model_corner.spice", f"Ortblend model at {bench.corner}")
    trimming = characterise(bench.conditions(trim=True), bench.folder / "blocks_trim", codes)
    write_card(trimming, bench.folder / "model_trim.spice",
               f"Ortblend model at {TRIM_TEMPERATURE} C and {TRIM_VDD} V of {bench.corner}'s process")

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
