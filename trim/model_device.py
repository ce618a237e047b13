"""Verilog-A channel model in ngspice"""

from pathlib import Path

from .spice_device import CODES, MODEL_FIXTURE, SpiceDevice


class ModelDevice(SpiceDevice):
    """The channel's Verilog-A model, with the bench sensors, through the channel fixture.

    card is a model card written by model/characterise.py, which defines the ortblend subcircuit
    around the compiled model in osdi. The model carries the corner in its parameters, so a deck
    needs no kit header, only the supply.
    """

    fixtures = (MODEL_FIXTURE, CODES)

    def __init__(self, card, osdi, folder, *, vdd, **options):
        super().__init__(None, card, folder, vdd=vdd, **options)
        self.osdi = Path(osdi).resolve()

    def control(self):
        return [f"pre_osdi {self.osdi}", *super().control()]
