"""Two-axis channel in ngspice"""

from .device import check_codes, check_offset
from .spice_device import ROOT, SpiceDevice, nominal_codes

DUAL_FIXTURE = ROOT / "benches" / "dual.spice"
DUAL_CODES = ROOT / "benches" / "codes_xy.spice"
CHANNELS = ("x", "y")


def dual_nominal_codes(channel):
    """The nominal (gain, corner) codes of one channel, as the two-axis code fixture states them."""
    return nominal_codes(DUAL_CODES, f"_{check_channel(channel)}")


def check_channel(channel):
    if channel not in CHANNELS:
        raise ValueError(f"channel {channel!r} is not one of {', '.join(CHANNELS)}")
    return channel


def other_channel(channel):
    return next(name for name in CHANNELS if name != check_channel(channel))


class DualDevice(SpiceDevice):
    """One channel of ortblend_xy on transistors, through the two-axis fixture and its supply network.

    set_codes and set_offset move the selected channel's codes, while the other channel keeps the held
    codes and held offset code, and its primary current stays at zero. spread is the selected channel's
    coil spread.
    """

    fixtures = (DUAL_FIXTURE,)
    supply = "vsupply vsupply 0 {vdd}"

    def __init__(self, header, netlist, folder, *, channel, held, held_offset=0, held_spread=1.0, **options):
        self.channel = check_channel(channel)
        self.other = other_channel(channel)
        self.held = check_codes(*held)
        self.held_offset = check_offset(held_offset)
        super().__init__(header, netlist, folder, **options)
        self.held_spread = held_spread
        self.primary = f"ip_{channel}"
        self.idle_primaries = (f"ip_{self.other}",)
        self.output = (f"outp_{channel}", f"outn_{channel}")

    def parameters(self):
        channels = {self.channel: (*self.codes, self.offset, self.spread),
                    self.other: (*self.held, self.held_offset, self.held_spread)}
        values = {}
        for name in CHANNELS:
            gain, corner, offset, spread = channels[name]
            values |= {f"gcode_{name}": gain, f"fcode_{name}": corner, f"ocode_{name}": offset,
                       f"spread_{name}": spread}
        return values
