# Offset DAC layout

import os
import sys
from collections import defaultdict

import klayout.db as db

import units as u

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "offdac.gds")

PORTS = "vdd vss ib sump sumn oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7".split()
BITS = 7

# Source array, top row first: bit number of each 2/8 unit, "-" an off unit on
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

# Rows of the source block, bottom first: L the bus leakage copy, D the
# reference diode, B the bit rows of the plan. The diode rows sit on both
# sides of the bits so that their centroids meet.
STACK = "LLLLDDDDD" + "BBBBBBBB" + "DDDDDLLLL"
ROW_UNITS = 16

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

# Resistor segments in series from vdd to the diode's source
RESISTOR_BODY = 15.09
RESISTOR_NETS = [("vdd", "ra"), ("ra", "rb"), ("rb", "vgs")]

# Antenna diodes on the code inputs
ANTENNA_SIDE = 0.5


def plan():
    """Bit of every source unit as rows of ROW_UNITS, bottom row first."""
    rows = [line.split() for line in PLAN.strip().splitlines()][::-1]
    if len(rows) != STACK.count("B") or any(len(row) != ROW_UNITS for row in rows):
        raise ValueError("plan does not fill the bit rows")
    return rows


def bit_gate(entry):
    return "vdd" if entry == "-" else f"g{entry}"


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

    def __init__(self, name, kind, gap=GAP):
        self.name = name
        self.kind = kind
        self.gap = gap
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
        return found

    def tap_net(self):
        return {"p": "vdd", "n": "vss"}.get(self.kind)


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

    # Add the reference resistor, its segments abutted in one implant block
    row = Row("resistor", "r", gap=0.0)
    segment = u.resistor(layout, "rpd_segment", 1.0, RESISTOR_BODY)
    for a, b in RESISTOR_NETS:
        row.add(segment, [a, b])
    rows.append(row)

    # Add the code inverters, antenna diodes and gate switches, n side
    row = Row("logic_n", "n")
    antenna = u.diode(layout, "antenna", "n", ANTENNA_SIDE, ANTENNA_SIDE)
    for bit in range(8):
        row.add(antenna, [f"oc{bit}"])
        row.add(unit("n", 0.5, 0.15), ["vss", f"oc{bit}", f"ob{bit}"])
        if bit < BITS:
            row.add(unit("n", 0.42, 0.15), [f"g{bit}", f"oc{bit}", "vg"])
    rows.append(row)

    # Add the reference sink, 16 units and one copy, each end and the copy's drain partner off
    gates = ["vss"] + ["nd"] * 9 + ["nd", "vss"] + ["nd"] * 7 + ["vss"]
    nets = finger_nets("vss", "nd", gates)
    nets[2 * 11] = "vg"
    row = Row("sink", "n")
    row.add(unit("n", UNIT_W, UNIT_L, len(gates)), nets)
    rows.append(row)

    # Add the input mirror, code inverters, gate switches and sign switches, p side
    row = Row("logic_p", "p")
    row.add(unit("plvt", 8.0, 2.0), ["vdd", "ib", "ib"])
    row.add(unit("plvt", 8.0, 2.0), ["vdd", "ib", "nd"])
    for bit in range(8):
        row.add(unit("p", 1.0, 0.15), ["vdd", f"oc{bit}", f"ob{bit}"])
        if bit < BITS:
            row.add(unit("p", 0.42, 0.15), ["vdd", f"oc{bit}", f"g{bit}"])
            row.add(unit("p", 0.42, 0.15), [f"g{bit}", f"ob{bit}", "vg"])
    sign = unit("plvt", 0.55, 0.35)
    row.add(sign, ["bus", "oc7", "sump"])
    row.add(sign, ["bus", "ob7", "sumn"])
    row.add(sign, ["lbus", "ob7", "sump"])
    row.add(sign, ["lbus", "oc7", "sumn"])
    rows.append(row)

    # Add the source block, each row with an off unit at both ends
    array = unit("p", UNIT_W, UNIT_L, ROW_UNITS + 2)
    bits = iter(plan())
    for index, kind in enumerate(STACK):
        row = Row(f"array{index}", "p")
        if kind == "L":
            nets = finger_nets("vdd", "lbus", ["vdd"] * (ROW_UNITS + 2))
        elif kind == "D":
            nets = finger_nets("vgs", "vg", ["vdd"] + ["vg"] * ROW_UNITS + ["vdd"])
        else:
            nets = finger_nets("vdd", "bus", ["vdd"] + [bit_gate(e) for e in next(bits)] + ["vdd"])
        row.add(array, nets)
        rows.append(row)
    return rows


def via1(cell, x, y):
    """via1 whose met1 is no wider than a pin, for pins at the short-gate pitch."""
    u.square(cell, "via1", x, y, u.VIA1)
    u.box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    u.box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    u.square(cell, "via2", x, y, u.VIA2)
    u.box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    u.box(cell, "met3", x - RISER_WIDTH / 2, y - 0.165, x + RISER_WIDTH / 2, y + 0.165)


def draw_offdac(layout):
    """Draw cell offdac; returns (cell, {port: (x, y)}), each port a met2 pin on the top edge."""
    cell = layout.create_cell("offdac")
    rows = build_rows(layout)
    right = max(row.width for row in rows)

    # Stack each channel under its row
    y = 0.0
    for row in rows:
        row.tracks = {net: u.snap(y + 0.4 + k * TRACK_PITCH) for k, net in enumerate(row.nets())}
        y += len(row.tracks) * TRACK_PITCH + 0.5
        row.base = u.snap(y)
        y = row.base + row.height
        if row.kind != "r":
            row.tap_y = u.snap(y + 0.3)
            y = row.tap_y + u.TAP_HEIGHT
        y += ROW_GAP

    # Give every net met3 riser beside the rows that needs one
    channels = defaultdict(set)
    for row in rows:
        for net in row.tracks:
            channels[net].add(row.name)
    risers = [net for net in PORTS if net in channels]
    risers += [net for net in channels if net not in risers and len(channels[net]) > 1]
    riser_x = {}
    x = right + 2.0
    for net in risers:
        riser_x[net] = u.snap(x)
        x += PORT_PITCH if net in PORTS else RISER_PITCH
    top = u.snap(y + 2.0)

    # Draw the units, taps and wells
    for row in rows:
        for unit, x, _ in row.items:
            cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(x, row.base))))
        if row.kind == "r":
            continue
        tap_kind = "n" if row.kind == "p" else "p"
        center = u.tap_strip(cell, tap_kind, -1.2, row.width + 0.6, row.tap_y)
        landing = u.tap_landing(cell, -0.8, center)
        net = row.tap_net()
        ty = row.tracks[net]
        u.box(cell, "met1", -0.93, ty - 0.16, -0.67, landing)
        via1(cell, -0.8, ty)
    well = [row for row in rows if row.kind == "p"]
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
        if row.kind != "r":
            net = row.tap_net()
            low, high = spans.get((row.name, net), (-0.8, -0.8))
            spans[row.name, net] = (min(low, -0.8), high)

    # Run the tracks out to the risers
    crossings = defaultdict(list)
    half = TRACK_WIDTH / 2
    for row in rows:
        for net, ty in row.tracks.items():
            low, high = spans[row.name, net]
            if net in riser_x:
                high = riser_x[net]
                via2(cell, high, ty)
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
