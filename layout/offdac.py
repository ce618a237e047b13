# Offset DAC layout

import os
import sys
from collections import defaultdict

import klayout.db as db

import units as u

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "offdac.gds")

PORTS = "vdd vss ib sump sumn oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7".split()

# Port risers from the rows outwards: the summing nodes next to vss, away from ib
RISER_ORDER = "ib vdd oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 vss sump sumn".split()

BITS = 7

# Sink array, top row first: bit number of each 2/8 unit, "-" an off unit on
# the bus. Bit 6 sits on the checkerboard and every smaller bit on a pattern
# that maps onto itself through the array's centre, so each bit's centroid is
# the centre but bit 0, one unit from it beside the off unit.
PLAN = """
    6 6 5 6 3 6 5 6 1 6 5 6 3 6 5 6
    6 5 6 4 6 5 6 4 6 5 6 4 6 5 6 4
    4 6 5 6 4 6 5 6 4 6 5 6 4 6 5 6
    6 5 6 3 6 5 6 2 - 5 6 3 6 5 6 2
    2 6 5 6 3 6 5 0 2 6 5 6 3 6 5 6
    6 5 6 4 6 5 6 4 6 5 6 4 6 5 6 4
    4 6 5 6 4 6 5 6 4 6 5 6 4 6 5 6
    6 5 6 3 6 5 6 1 6 5 6 3 6 5 6 6
"""

# Rows of the sink block, bottom first: L the bus leakage copy, D the
# reference diode, B the bit rows of the plan. The diode rows sit on both
# sides of the bits so that their centroids meet.
STACK = "LLLLDDDDD" + "BBBBBBBB" + "DDDDDLLLL"
ROW_UNITS = 16

# The bus and its leakage copy run on the top track of their rows' channels,
# a slot over a vss shield, so that each meets the same neighbours and
# crossings. Whatever the bus gains over its copy lands on one summing node
# alone and returns as supply ripple in the reading. In the sign switches' row
# the summing nodes and the buses keep a slot apart, and the copy a vss shield
# under it, since every fF on a summing node adds to the amplifier's noise gain.
TOP_TRACKS = {"B": ("bus", " ", "vss"), "L": ("lbus", " ", "vss")}
LOGIC_TOP = ("bus", " ", "sump", "  ", "sumn", "   ", "lbus", "vss")

# The sinks' gate lines and vg run next to the switches over a vss shield, away
# from the code and inverter tracks, which swing with vdd: a gate line that
# picks up the supply turns every set bit's ripple into reading.
GATE_TOP = ("vg",) + tuple(f"g{bit}" for bit in reversed(range(7))) + ("vss",)
MIRROR_TOP = ("vg", "vss")

# The amplifier's gain arrays reach sump from vdd a few fF more than sumn
# (extracted output amplifier), which gives the channel a supply ripple of its
# own. A stretch of sumn, this long to the left of its riser, runs in the lower
# mirror row's channel over the vdd track, with a vss shield between it and ib,
# whose level moves with the bias when the other channel is enabled.
MIRROR0_TOP = ("ib", " ", "vss", "sumn", "vdd")
STRETCH_ROW = "mirror0"
STRETCH_NET = "sumn"
STRETCH_LENGTH = 110.0

# The bus reaches vdd about 2.4 fF more than its copy would (extracted,
# through the sign switches' row), so the lowest copy row runs its copy three
# slots over a vdd track, between it and the shield, which leaves the copy
# about 1 fF over the bus.
BALANCE_ROW = 0
BALANCE_TOP = ("lbus", " ", "  ", "   ", "vdd", "vss")
TOP_GAP = 1.5

# Lengths in um
UNIT_W = 2.0
UNIT_L = 8.0
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.2
RISER_PITCH = 0.8
RISER_WIDTH = 0.34
GAP = 0.7
ROW_GAP = 0.8
EDGE = 1.0
PIN_SIZE = 1.0
PORT_PITCH = 2.0

# The two buses' risers keep their distance from every other riser, so that
# neither picks up more of a supply-following net
SPACED = ("bus", "lbus")
SPACED_GAP = 3.0

# The diode's source resistor, one segment from vss
RESISTOR_BODY = 20.0
RESISTOR_NETS = [("vss", "vgs")]

# Decap on vg: pfet gates over an n-well tied to vss, in accumulation at vg's 0.4 V
DECAP_ROWS = 2
DECAP_W = 10.0
DECAP_L = 8.0
DECAP_FINGERS = 18

# Antenna diodes on the code inputs
ANTENNA_SIDE = 0.5


def plan():
    """Bit of every source unit as rows of ROW_UNITS, bottom row first."""
    rows = [line.split() for line in PLAN.strip().splitlines()][::-1]
    if len(rows) != STACK.count("B") or any(len(row) != ROW_UNITS for row in rows):
        raise ValueError("plan does not fill the bit rows")
    return rows


def bit_gate(entry):
    return "vss" if entry == "-" else f"g{entry}"


def finger_nets(source, drain, gates):
    """Pin nets of a multi-finger device, left to right: S G D G S ..."""
    nets = []
    for index, gate in enumerate(gates):
        nets.append(source if index % 2 == 0 else drain)
        nets.append(gate)
    nets.append(source if len(gates) % 2 == 0 else drain)
    return nets


class Row:
    """Units placed left to right over a channel of tracks."""

    def __init__(self, name, kind, gap=GAP, top=()):
        self.name = name
        self.kind = kind
        self.gap = gap
        self.top = top
        self.items = []
        self.width = 0.0
        self.height = 0.0

    def add(self, unit, nets):
        if len(nets) != len(unit.pins):
            raise ValueError(f"{self.name}: {len(nets)} nets for {len(unit.pins)} pins")
        x = self.width + (self.gap if self.items else 0.0)
        self.items.append((unit, x, nets))
        self.width = u.snap(x + unit.width)
        self.height = max(self.height, unit.height)

    def pins(self):
        for unit, x, nets in self.items:
            for (_, px, width), net in zip(unit.pins, nets):
                yield net, u.snap(x + px), width

    def nets(self):
        found = []
        for net, _, _ in self.pins():
            if net not in found:
                found.append(net)
        tap = self.tap_net()
        if tap and tap not in found:
            found.append(tap)
        found += [net for net in self.top if net not in found]
        ordered = [net for net in found if net not in self.top]
        return ordered + [net for net in reversed(self.top) if net in found]

    def tap_net(self):
        return {"p": "vdd", "n": "vss", "c": "vss"}.get(self.kind)


def build_rows(layout):
    """Every row of the DAC, bottom first."""
    rows = []
    units = {}

    def unit(kind, width, length, fingers=1):
        key = (kind, width, length, fingers)
        if key not in units:
            name = f"{kind}_{width:g}_{length:g}_{fingers}".replace(".", "p")
            units[key] = u.mos(layout, name, kind, width, length, fingers)
        return units[key]

    # Add the decap on vg, in its own n-well
    decap = unit("p", DECAP_W, DECAP_L, DECAP_FINGERS)
    for index in range(DECAP_ROWS):
        row = Row(f"decap{index}", "c")
        row.add(decap, finger_nets("vss", "vss", ["vg"] * DECAP_FINGERS))
        rows.append(row)

    # Add the reference resistor, its segments abutted in one implant block
    row = Row("resistor", "r", gap=0.0)
    segment = u.resistor(layout, "rpd_segment", 1.0, RESISTOR_BODY)
    for a, b in RESISTOR_NETS:
        row.add(segment, [a, b])
    rows.append(row)

    # Add the code inverters, antenna diodes, gate switches and pull-downs, n side
    row = Row("logic_n", "n", top=GATE_TOP)
    antenna = u.diode(layout, "antenna", "n", ANTENNA_SIDE, ANTENNA_SIDE)
    for bit in range(8):
        row.add(antenna, [f"oc{bit}"])
        row.add(unit("n", 0.5, 0.15), ["vss", f"oc{bit}", f"ob{bit}"])
        if bit < BITS:
            row.add(unit("n", 0.42, 0.15), [f"g{bit}", f"oc{bit}", "vg"])
            row.add(unit("n", 0.42, 0.15), ["vss", f"ob{bit}", f"g{bit}"])
    rows.append(row)

    # Add the input mirror over two rows, 16 units and one copy, each row's ends and
    # the copy's drain partner off
    gates = ["vdd"] + ["ib"] * 8 + ["vdd"]
    row = Row("mirror0", "p", top=MIRROR0_TOP)
    row.add(unit("plvt", UNIT_W, UNIT_L, len(gates)), finger_nets("vdd", "ib", gates))
    rows.append(row)
    gates = ["vdd"] + ["ib"] * 5 + ["ib", "vdd"] + ["ib"] * 3 + ["vdd"]
    nets = finger_nets("vdd", "ib", gates)
    nets[2 * 7] = "vg"
    row = Row("mirror1", "p", top=MIRROR_TOP)
    row.add(unit("plvt", UNIT_W, UNIT_L, len(gates)), nets)
    rows.append(row)

    # Add the code inverters and sign switches, p side
    row = Row("logic_p", "p", top=LOGIC_TOP)
    for bit in range(8):
        row.add(unit("p", 1.0, 0.15), ["vdd", f"oc{bit}", f"ob{bit}"])
    sign = unit("plvt", 0.55, 0.35)
    row.add(sign, ["bus", "oc7", "sumn"])
    row.add(sign, ["bus", "ob7", "sump"])
    row.add(sign, ["lbus", "ob7", "sumn"])
    row.add(sign, ["lbus", "oc7", "sump"])
    rows.append(row)

    # Add the sink block, each row with an off unit at both ends
    array = unit("n", UNIT_W, UNIT_L, ROW_UNITS + 2)
    bits = iter(plan())
    for index, kind in enumerate(STACK):
        top = BALANCE_TOP if index == BALANCE_ROW else TOP_TRACKS.get(kind, ())
        row = Row(f"array{index}", "n", top=top)
        if kind == "L":
            nets = finger_nets("vss", "lbus", ["vss"] * (ROW_UNITS + 2))
        elif kind == "D":
            nets = finger_nets("vgs", "vg", ["vss"] + ["vg"] * ROW_UNITS + ["vss"])
        else:
            nets = finger_nets("vss", "bus", ["vss"] + [bit_gate(e) for e in next(bits)] + ["vss"])
        row.add(array, nets)
        rows.append(row)
    return rows


def via1(cell, x, y):
    """via1 whose met1 is no wider than a pin, for pins at the short-gate pitch."""
    u.square(cell, "via1", x, y, u.VIA1)
    u.box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    u.box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y, reach=0.185):
    """via2 onto a riser; reach widens its met2 along the track over nearby via1 pads."""
    u.square(cell, "via2", x, y, u.VIA2)
    u.box(cell, "met2", x - reach, y - 0.14, x + reach, y + 0.14)
    u.box(cell, "met3", x - RISER_WIDTH / 2, y - 0.165, x + RISER_WIDTH / 2, y + 0.165)


def draw_offdac(layout):
    """Draw cell offdac; returns (cell, {port: (x, y)}), each port a met2 pin on the top edge."""
    cell = layout.create_cell("offdac")
    rows = build_rows(layout)
    right = max(row.width for row in rows)

    # Stack each channel under its row
    y = 0.0
    for row in rows:
        row.tracks = {}
        for net in row.nets():
            if net in row.top and not any(name in row.top for name in row.tracks):
                y += TOP_GAP
            row.tracks[net] = u.snap(y + 0.4 + len(row.tracks) * TRACK_PITCH)
        y += len(row.tracks) * TRACK_PITCH + 0.5
        row.base = u.snap(y)
        y = row.base + row.height
        if row.kind != "r":
            row.tap_y = u.snap(y + 0.3)
            y = row.tap_y + u.TAP_HEIGHT
        y += ROW_GAP

    # Give every net that leaves its channel a met3 riser: the ports, the summing
# nodes and the buses beside the rows, the others over the sink block
    channels = defaultdict(set)
    for row in rows:
        for net in row.tracks:
            if net.strip():
                channels[net].add(row.name)
    risers = [net for net in RISER_ORDER if net in channels]
    risers += [net for net in channels if net not in risers and len(channels[net]) > 1]
    riser_x = {}
    x = right + 2.0
    inner = right - 1.0
    for net in risers:
        if net not in PORTS and net not in SPACED:
            riser_x[net] = u.snap(inner)
            inner -= RISER_PITCH
            continue
        if net in SPACED:
            x += SPACED_GAP
        riser_x[net] = u.snap(x)
        x += PORT_PITCH
        if net in SPACED:
            x += SPACED_GAP
    top = u.snap(y + 2.0)

    # Draw the units, taps and wells
    for row in rows:
        for unit, x, _ in row.items:
            cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(x, row.base))))
        if row.kind == "r":
            continue
        tap_kind = "n" if row.kind in ("p", "c") else "p"
        center = u.tap_strip(cell, tap_kind, -1.2, row.width + 0.6, row.tap_y)
        landing = u.tap_landing(cell, -0.8, center)
        net = row.tap_net()
        ty = row.tracks[net]
        u.box(cell, "met1", -0.93, ty - 0.16, -0.67, landing)
        via1(cell, -0.8, ty)
    for kind in ("p", "c"):
        well = [row for row in rows if row.kind == kind]
        u.box(cell, "nwell", -1.7, well[0].base - 0.4, right + 1.2, well[-1].tap_y + u.TAP_HEIGHT + 0.4)

    # Drop every pin to its track
    spans = {}
    for row in rows:
        for net, x, width in row.pins():
            ty = row.tracks[net]
            u.box(cell, "met1", x - 0.13, ty - 0.16, x + 0.13, row.base + 0.05)
            via1(cell, x, ty)
            low, high = spans.get((row.name, net), (x, x))
            spans[row.name, net] = (min(low, x), max(high, x))
        shields = [net for net in row.top if net.strip() and net not in [name for name, _, _ in row.pins()]]
        if row.kind != "r":
            shields.append(row.tap_net())
        for net in shields:
            low, high = spans.get((row.name, net), (-0.8, -0.8))
            spans[row.name, net] = (min(low, -0.8), high)
        if row.name == STRETCH_ROW:
            spans[row.name, STRETCH_NET] = (u.snap(riser_x[STRETCH_NET] - STRETCH_LENGTH), riser_x[STRETCH_NET])

    # Run the tracks out to the risers
    crossings = defaultdict(list)
    half = TRACK_WIDTH / 2
    for row in rows:
        for net, ty in row.tracks.items():
            if not net.strip():
                continue
            low, high = spans[row.name, net]
            if net in riser_x:
                low, high = min(low, riser_x[net]), max(high, riser_x[net])
                reach = min(0.8, max(riser_x[net] - low, high - riser_x[net]))
                via2(cell, riser_x[net], ty, max(0.185, reach))
                crossings[net].append(ty)
            u.box(cell, "met2", low - half, ty - half, high + half, ty + half)

    # Run the risers, the ports up to the top edge
    pins = {}
    for net, x in riser_x.items():
        low, high = min(crossings[net]), max(crossings[net])
        if net in PORTS:
            high = top - PIN_SIZE / 2
        u.box(cell, "met3", x - RISER_WIDTH / 2, low - 0.165, x + RISER_WIDTH / 2, high + 0.165)
        if net not in PORTS:
            continue
        via2(cell, x, high)
        pin = (x - PIN_SIZE / 2, top - PIN_SIZE, x + PIN_SIZE / 2, top)
        u.box(cell, "met2", *pin)
        u.box(cell, "met2.pin", *pin)
        u.label(cell, "met2.label", net, x, top - PIN_SIZE / 2)
        pins[net] = (x, u.snap(top - PIN_SIZE / 2))
    missing = set(PORTS) - set(pins)
    if missing:
        raise RuntimeError(f"ports without a pin: {sorted(missing)}")
    u.box(cell, "boundary", -2.0, -EDGE, riser_x[risers[-1]] + 1.0, top)
    return cell, pins


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    print("drawing offdac", flush=True)
    cell, _ = draw_offdac(layout)
    box = cell.dbbox()
    print(f"offdac: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height() / 1e6:.4f} mm2", flush=True)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
