# Bias layout

import os
import sys
from collections import Counter, defaultdict

import klayout.db as db

import units as u
from stages import segment_body

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "bias.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "bias.gds")

PORTS = ("vdd vss iref en en_y vcm ib_hall ib_cin ib_loss ib_out ib_dac "
         "vcm_y ib_hall_y ib_cin_y ib_loss_y ib_out_y ib_dac_y").split()

# Unit geometries: kind, width, length (um)
GEOMETRY = {
    "mirror": ("n", 4, 16),
    "share": ("n", 4, 4),
    "cascode": ("n", 4, 1),
    "vcm": ("nlvt", 4, 1),
    "pmirror": ("plvt", 8, 2),
    "pshare": ("plvt", 8, 4),
}

# Mirror row tokens: geometry, drain, gate, source. Capitals are 2.5 uA units on
# irefi, lower case the share units on nsd (s0 to s2 form the share diode).
MIRROR = {
    "Rf": ("mirror", "nref", "irefi", "vss"),
    "Pb": ("mirror", "n5", "irefi", "vss"),
    "Hx": ("mirror", "n1", "irefi", "vss"), "Hy": ("mirror", "n1y", "irefi", "vss"),
    "Cx": ("mirror", "n2", "irefi", "vss"), "Cy": ("mirror", "n2y", "irefi", "vss"),
    "Lx": ("mirror", "n3", "irefi", "vss"), "Ly": ("mirror", "n3y", "irefi", "vss"),
    "Dx": ("mirror", "n6", "irefi", "vss"), "Dy": ("mirror", "n6y", "irefi", "vss"),
    "Ox": ("mirror", "n4", "irefi", "vss"), "Oy": ("mirror", "n4y", "irefi", "vss"),
    "hx": ("share", "n1", "nsd", "ns1"), "hy": ("share", "n1y", "nsd", "ns1y"),
    "cx": ("share", "n2", "nsd", "ns2"), "cy": ("share", "n2y", "nsd", "ns2y"),
    "lx": ("share", "n3", "nsd", "ns3"), "ly": ("share", "n3y", "nsd", "ns3y"),
    "s0": ("share", "nsd", "nsd", "nsds"), "s1": ("share", "nsd", "nsd", "nsds1"),
    "s2": ("share", "nsd", "nsd", "nsds2"),
}

# One row, left to right, dummies at the ends. Every 2.5 uA unit is 18 um of pitch and
# every share unit 6 um, so the nine share units fill the three centre slots. A branch
# of four units sits at +-a and +-b slots; a branch of three at -(a + b), +a and +b, its
# twin of the other channel mirrored. Share units pair x with y about the centre.
PLAN = """
    -- Oy Pb Ox Rf Dy Dx Oy Lx Pb Ox Rf Dy Cx Dx Ly Ly Cy Hx Cy Hy Hy
    hx cy lx s1 s0 s2 ly cx hy
    Hx Hx Cx Hy Cx Lx Lx Dx Cy Dy Rf Ox Pb Ly Oy Dx Dy Rf Ox Pb Oy --
"""

CASCODES = {
    "Rf": ("cascode", "irefi", "vcasn", "nref"),
    "Pb": ("cascode", "vpb", "vcasn", "n5"),
    "Hx": ("cascode", "ib_hall", "vcasn_x", "n1"), "Hy": ("cascode", "ib_hall_y", "vcasn_y", "n1y"),
    "Cx": ("cascode", "ib_cin", "vcasn_x", "n2"), "Cy": ("cascode", "ib_cin_y", "vcasn_y", "n2y"),
    "Lx": ("cascode", "ib_loss", "vcasn_x", "n3"), "Ly": ("cascode", "ib_loss_y", "vcasn_y", "n3y"),
    "Dx": ("cascode", "ib_dac", "vcasn_x", "n6"), "Dy": ("cascode", "ib_dac_y", "vcasn_y", "n6y"),
    "Ox": ("cascode", "ib_out", "vcasn_x", "n4"), "Oy": ("cascode", "ib_out_y", "vcasn_y", "n4y"),
    "Vx": ("vcm", "nvd", "nvd", "vss"), "Vy": ("vcm", "nvdy", "nvdy", "vss"),
}

CASCODE_PLAN = "-- Hx Cy Lx Dy Ox Rf Vx -- Vy Pb Oy Dx Ly Cx Hy --"

PMOS = {
    "P0": ("pmirror", "vpb", "vpb", "vdd"), "P1": ("pmirror", "vcasn", "vpb", "vdd"),
    "Vx": ("pmirror", "vcm", "vpb_x", "vdd"), "Vy": ("pmirror", "vcm_y", "vpb_y", "vdd"),
    "pa": ("pshare", "na", "pg", "vdd"), "pb": ("pshare", "pg", "pg", "vdd"),
    "pc": ("pshare", "nsd", "pg", "vdd"),
}

PMOS_PLAN = "-- Vx P0 P1 Vy -- pa pb pc --"

# Resistor tokens: end A, end B, width, length (um)
RESISTORS = {
    "hx": ("ns1", "vss", 1, 110.4), "hy": ("ns1y", "vss", 1, 110.4),
    "cx": ("ns2", "vss", 1, 110.4), "cy": ("ns2y", "vss", 1, 110.4),
    "lx": ("ns3", "vss", 1, 110.4), "ly": ("ns3y", "vss", 1, 110.4),
    "s0": ("nsds", "vss", 1, 110.4), "s1": ("nsds1", "vss", 1, 110.4), "s2": ("nsds2", "vss", 1, 110.4),
    "vx": ("vcm", "nvd", 1, 120), "vy": ("vcm_y", "nvdy", 1, 120),
    "rb": ("nr", "vss", 1, 30),
}

RESISTOR_PLAN = "-- hx cy lx s1 s0 s2 ly cx hy -- vx vy -- rb --"

# Keep resistors in two segments at most. Each extra head adds a resistance that follows
# neither temperature nor the res corner, and the body may shrink by only the 1% of
# length that LVS allows to make up for it. Four segments moved VCM by about 6 mV and
# the drift row at ss_hot from -1.72% to -1.77%.
MAX_SEGMENT = 60.0

# Rows beside the matched ones, by schematic instance
SHARE_PLAN = "-- xmnb0 xmnb1 xmnb2 xmnb3 xmna xmnb4 xmnb5 xmnb6 xmnb7 --"
NMOS_PLAN = ("-- xdaen xmnie xmno1 xmno2 xmnia xmniy xdaeny xmrefoff xmref xmcb xmtnx xmchx xmvnx "
             "xmtny xmchy xmvny xmsh xmcnh xmsd xmsk xmsh2 xmnah xmsd2 xmsk2 --")
PMOS_SIDE_PLAN = ("-- xmsu xmpbh xmpie xmpo1 xmpo2 xmpia xmpiy xmrefp xmtpx xmvpx xmvhx xmh1x xmh2x xmh3x "
                  "xmh4x xmh6x xmh1y xmh2y xmh3y xmh4y xmh6y xmvhy xmvpy xmtpy xmpgh xmsu2 --")

# Antenna diodes, n+ in the substrate
DIODE_SIDE = 1.0

# MIM decoupling of each VCM, top plate first
MIMS = (("xcv", "vcm"), ("xcvy", "vcm_y"))
MIM_SIDE = 20.0

# Placement and wiring grid (um)
GAP = 1.4
ROW_GAP = 8.0
MAX_FINGER = 20.0
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.38
TRACK_SPACE = 0.5
SLOT_PITCH = 1.0
PIN_LENGTH = 2.0
EDGE = 2.0


def tokens(plan):
    return plan.split()


def read_schematic():
    """MOS and diode instances of the bias as {name: (model, nets, params)}."""
    devices = {}
    inside = False
    for raw in open(SCHEMATIC):
        line = raw.split("$")[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "bias"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        nets = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=") for w in words[1:] if "=" in w)
        devices[words[0].lower()] = (nets[-1], nets[:-1], params)
    return devices


def mos_kind(model):
    kind = "p" if "pfet" in model else "n"
    return kind + "lvt" if model.endswith("_lvt") else kind


class Element:
    def __init__(self, unit, nets):
        self.unit = unit
        self.nets = nets


class Library:
    """Unit cells, one for each geometry."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def mos(self, kind, width, length):
        key = ("mos", kind, width, length)
        if key not in self.cells:
            fingers = max(1, int(-(-width // MAX_FINGER)))
            name = f"bias_{kind}_w{width:g}_l{length:g}".replace(".", "p")
            unit = u.mos(self.layout, name, kind, width / fingers, length, fingers)
            unit.size = (kind, float(width), float(length))
            self.cells[key] = unit
        return self.cells[key]

    def resistor(self, width, body):
        key = ("res", width, body)
        if key not in self.cells:
            name = f"bias_res_w{width:g}_l{body:g}".replace(".", "p")
            self.cells[key] = u.resistor(self.layout, name, width, body)
        return self.cells[key]

    def diode(self):
        key = ("diode",)
        if key not in self.cells:
            unit = u.diode(self.layout, "bias_antenna", "n", DIODE_SIDE, DIODE_SIDE)
            unit.size = ("diode", DIODE_SIDE ** 2, 4 * DIODE_SIDE)
            self.cells[key] = unit
        return self.cells[key]


def dummy_neighbour(names, index):
    """The entry whose geometry a dummy copies: the next real one, else the one before."""
    for other in names[index + 1:]:
        if other != "--":
            return other
    for other in reversed(names[:index]):
        if other != "--":
            return other
    raise ValueError("a row of dummies only")


def matched_groups(library, table, plan, rail):
    names = tokens(plan)
    groups = []
    for index, name in enumerate(names):
        like = dummy_neighbour(names, index) if name == "--" else name
        geometry, drain, gate, source = table[like]
        unit = library.mos(*GEOMETRY[geometry])
        nets = {"D": rail, "G": rail, "S": rail} if name == "--" else {"D": drain, "G": gate, "S": source}
        groups.append([Element(unit, nets)])
    return groups


def segments(length):
    return max(1, int(-(-length // MAX_SEGMENT)))


def resistor_groups(library, plan):
    names = tokens(plan)
    groups = []
    for index, name in enumerate(names):
        if name == "--":
            _, _, width, length = RESISTORS[dummy_neighbour(names, index)]
            unit = library.resistor(width, segment_body(width, length, segments(length)))
            groups.append([Element(unit, {"A": "vss", "B": "vss"})])
            continue
        end_a, end_b, width, length = RESISTORS[name]
        count = segments(length)
        unit = library.resistor(width, segment_body(width, length, count))
        nodes = [end_a] + [f"{name}#{i}" for i in range(1, count)] + [end_b]
        groups.append([Element(unit, {"A": nodes[i], "B": nodes[i + 1]}) for i in range(count)])
    return groups


def side_groups(library, devices, plan, rail, placed):
    names = tokens(plan)
    groups = []
    for index, name in enumerate(names):
        like = dummy_neighbour(names, index) if name == "--" else name
        model, nets, params = devices[like]
        if "diode" in model:
            unit = library.diode()
            groups.append([Element(unit, {"K": rail if name == "--" else nets[1]})])
        else:
            unit = library.mos(mos_kind(model), float(params["w"]), float(params["l"]))
            if name == "--":
                wired = {"D": rail, "G": rail, "S": rail}
            else:
                wired = {"D": nets[0], "G": nets[1], "S": nets[2]}
            groups.append([Element(unit, wired)])
        if name != "--":
            placed.append(name)
    return groups


class Row:
    def __init__(self, name, kind, groups):
        self.name = name
        self.kind = kind
        self.items = []
        self.taps = []

        # Centre the groups on the axis, a tap in every gap
        span = sum(e.unit.width for group in groups for e in group) + GAP * (len(groups) - 1)
        x = -span / 2
        for index, group in enumerate(groups):
            if index:
                self.taps.append(u.snap(x - GAP / 2))
            for element in group:
                self.items.append((element, u.snap(x)))
                x += element.unit.width
            x += GAP
        self.x0 = u.snap(-span / 2)
        self.x1 = u.snap(span / 2)
        self.height = max(e.unit.height for e, _ in self.items)

    @property
    def rail(self):
        return "vdd" if self.kind == "p" else "vss"

    def pins(self):
        for element, x in self.items:
            for role, px, width in element.unit.pins:
                yield element.nets[role], u.snap(x + px), width
        for x in self.taps:
            yield self.rail, x, u.PIN_WIDTH

    def move(self, dx):
        self.items = [(element, u.snap(x + dx)) for element, x in self.items]
        self.taps = [u.snap(x + dx) for x in self.taps]
        self.x0, self.x1 = u.snap(self.x0 + dx), u.snap(self.x1 + dx)


class Tier:
    """Rows side by side over one channel, centred on the axis."""

    def __init__(self, rows):
        self.rows = rows
        span = sum(row.x1 - row.x0 for row in rows) + ROW_GAP * (len(rows) - 1)
        x = -span / 2
        for row in rows:
            row.move(x - row.x0)
            x = row.x1 + ROW_GAP
        self.height = max(row.height for row in rows)

    def pins(self):
        for row in self.rows:
            yield from row.pins()


def floorplan(library, devices):
    """Tiers from the bottom up: the mirror row alone, then the cascodes, the PMOS mirror and
    the resistors with the share cell beside them, then the logic and holds."""
    placed = []
    tiers = [
        Tier([Row("mirror", "n", matched_groups(library, MIRROR, PLAN, "vss"))]),
        Tier([
            Row("resistors", "r", resistor_groups(library, RESISTOR_PLAN)),
            Row("cascode", "n", matched_groups(library, CASCODES, CASCODE_PLAN, "vss")),
            Row("pmos", "p", matched_groups(library, PMOS, PMOS_PLAN, "vdd")),
            Row("share", "n", side_groups(library, devices, SHARE_PLAN, "vss", placed)),
        ]),
        Tier([
            Row("logic_n", "n", side_groups(library, devices, NMOS_PLAN, "vss", placed)),
            Row("logic_p", "p", side_groups(library, devices, PMOS_SIDE_PLAN, "vdd", placed)),
        ]),
    ]
    return tiers, placed


def centroids(plan, table):
    """Centre of each branch's units along the row, in um from the row's centre."""
    layout = db.Layout()
    layout.dbu = 0.001
    row = Row("plan", "n", matched_groups(Library(layout), table, plan, "vss"))
    found = defaultdict(list)
    for (element, x), name in zip(row.items, tokens(plan)):
        if name != "--":
            found[name].append(x + element.unit.width / 2)
    return {name: u.snap(sum(xs) / len(xs)) for name, xs in found.items()}


def drawn_sizes(tiers):
    """Count of drawn devices by kind and size, dummies and resistors left out."""
    found = Counter()
    for row in (row for tier in tiers for row in tier.rows):
        for element, _ in row.items:
            if row.kind != "r" and set(element.nets.values()) != {row.rail}:
                found[element.unit.size] += 1
    return found


def schematic_sizes(devices):
    found = Counter()
    for model, _, params in devices.values():
        if "fet" in model:
            found[(mos_kind(model), float(params["w"]), float(params["l"]))] += 1
        elif "diode" in model:
            found[("diode", float(params["area"]), float(params["perim"]))] += 1
    return found


class Wiring:
    """A met2 channel under each tier and a met3 spine for each net that leaves its tier or the block."""

    def __init__(self, tiers):
        self.channels = [list(tier.pins()) for tier in tiers]
        self.place_spines()
        self.assign_tracks()

    def place_spines(self):
        rows_of = defaultdict(set)
        xs_of = defaultdict(list)
        for index, pins in enumerate(self.channels):
            for net, x, _ in pins:
                rows_of[net].add(index)
                xs_of[net].append(x)
        lonely = [net for net, xs in xs_of.items() if len(xs) < 2 and net not in PORTS]
        if lonely:
            raise RuntimeError(f"nets with one pin: {sorted(lonely)}")
        absent = [net for net in PORTS if net not in xs_of]
        if absent:
            raise RuntimeError(f"ports with no pin: {absent}")

        taken = set()
        self.spines = {}
        order = sorted(rows_of, key=lambda net: (net not in PORTS, -len(rows_of[net]), net))
        for net in order:
            if net not in PORTS and len(rows_of[net]) < 2:
                continue
            xs = sorted(xs_of[net])
            home = round(xs[len(xs) // 2] / SLOT_PITCH)
            reach = 1 if net in PORTS else 0
            slot = next(s for step in range(100000) for s in (home + step, home - step)
                        if not any(t in taken for t in range(s - reach - 1, s + reach + 2)))
            taken.update(range(slot - reach, slot + reach + 1))
            self.spines[net] = u.snap(slot * SLOT_PITCH)

    def assign_tracks(self):
        self.tracks = []
        for pins in self.channels:
            spans = {}
            for net, x, _ in pins:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            for net in spans:
                if net in self.spines:
                    low, high = spans[net]
                    spans[net] = (min(low, self.spines[net]), max(high, self.spines[net]))

            # Pack the spans by their left ends
            ends, track_of = [], {}
            for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
                free = [t for t, end in enumerate(ends) if low - TRACK_WIDTH - TRACK_SPACE > end]
                track = free[0] if free else len(ends)
                if not free:
                    ends.append(high)
                ends[track] = high
                track_of[net] = track
            self.tracks.append((track_of, spans, len(ends)))


def via1(cell, x, y, width):
    """via1 within a met1 drop of the pin's own width."""
    u.square(cell, "via1", x, y, u.VIA1)
    u.box(cell, "met1", x - width / 2, y - 0.16, x + width / 2, y + 0.16)


def via3(cell, x, y):
    u.square(cell, "via3", x, y, 0.2)
    u.square(cell, "met3", x, y, 0.4)
    u.square(cell, "met4", x, y, 0.6)


def draw(layout):
    devices = read_schematic()
    tiers, placed = floorplan(Library(layout), devices)
    if drawn_sizes(tiers) != schematic_sizes(devices):
        raise RuntimeError(f"drawn devices differ from the schematic: drawn {sorted(drawn_sizes(tiers).items())}, "
                           f"schematic {sorted(schematic_sizes(devices).items())}")
    twice = {name for name in placed if placed.count(name) > 1}
    if twice:
        raise RuntimeError(f"devices placed twice: {sorted(twice)}")

    cell = layout.create_cell("bias")
    wiring = Wiring(tiers)

    # Stack each tier over its channel
    y = 0.0
    track_y = []
    for tier, (_, _, count) in zip(tiers, wiring.tracks):
        track_y.append([u.snap(y + 0.5 + k * TRACK_PITCH) for k in range(count)])
        y += max(2.0, count * TRACK_PITCH + 0.6)
        tier.tap_y = u.snap(y)
        resistors = any(row.kind == "r" for row in tier.rows)
        tier.base = u.snap(y + u.TAP_HEIGHT + (1.0 if resistors else 0.3))
        y = tier.base + tier.height + 0.8
    top = u.snap(y + EDGE)

    # Draw the units, taps and wells
    for tier in tiers:
        tier.landings = {}
        for row in tier.rows:
            tap_kind = "n" if row.kind == "p" else "p"
            x0, x1 = row.x0 - 1.5, row.x1 + 1.5
            center = u.tap_strip(cell, tap_kind, x0, x1, tier.tap_y)
            for element, x in row.items:
                trans = db.DTrans(db.DVector(x, tier.base))
                cell.insert(db.DCellInstArray(element.unit.cell.cell_index(), trans))
            for x in row.taps:
                tier.landings[x] = u.tap_landing(cell, x, center)
                if row.kind != "r":
                    u.tap_column(cell, tap_kind, x, tier.tap_y, tier.base + row.height - 0.3)
            if row.kind == "p":
                u.box(cell, "nwell", x0 - 0.3, tier.tap_y - 0.3, x1 + 0.3, tier.base + row.height + 0.3)

    # Drop every pin to its track and join the tracks to the spines
    crossings = defaultdict(list)
    half = TRACK_WIDTH / 2
    for tier, pins, (track_of, spans, _), ys in zip(tiers, wiring.channels, wiring.tracks, track_y):
        for net, x, width in pins:
            ty = ys[track_of[net]]
            reach = tier.landings.get(x, tier.base + 0.05)
            u.box(cell, "met1", x - width / 2, ty - 0.16, x + width / 2, reach)
            via1(cell, x, ty, width)
        for net, (low, high) in spans.items():
            ty = ys[track_of[net]]
            u.box(cell, "met2", low - half, ty - half, high + half, ty + half)
            if net in wiring.spines:
                u.via2(cell, wiring.spines[net], ty)
                crossings[net].append(ty)

    # Stack the MIM units right of the upper tiers and their spines
    mim = u.mim(layout, "bias_mim", MIM_SIDE)
    right = max([row.x1 for tier in tiers[1:] for row in tier.rows] + list(wiring.spines.values()))
    mx0 = u.snap(right + 6.0)
    vss_x = wiring.spines["vss"]
    for index, (name, net) in enumerate(MIMS):
        my0 = u.snap(tiers[1].base + index * (MIM_SIDE + 4.0))
        cell.insert(db.DCellInstArray(mim.cell.cell_index(), db.DTrans(db.DVector(mx0, my0))))

        # Lead the top plate on met4 to its spine
        sx, sy = wiring.spines[net], my0 + MIM_SIDE / 2
        if sy < min(crossings[net]) or sy > top:
            raise RuntimeError(f"{net} spine does not reach its MIM lead")
        u.box(cell, "met4", sx - 0.3, sy - 0.5, mx0 + 2.0, sy + 0.5)
        via3(cell, sx, sy)

    # Tie the bottom plates together on their far side and to the vss spine on met2
    plate_x1 = mx0 + MIM_SIDE + u.MIM_PLATE
    plate_y0 = tiers[1].base - u.MIM_PLATE
    plate_y1 = tiers[1].base + len(MIMS) * MIM_SIDE + (len(MIMS) - 1) * 4.0 + u.MIM_PLATE
    u.box(cell, "met3", plate_x1 - 0.5, plate_y0, plate_x1 + 2.0, plate_y1)
    strap_y = u.snap(tiers[1].base + 1.0)
    u.box(cell, "met2", vss_x - 0.2, strap_y - 0.5, plate_x1 + 2.0, strap_y + 0.5)
    for x in (vss_x, plate_x1 + 1.0):
        for dy in (-0.2, 0.2):
            u.via2(cell, x, strap_y + dy)

    # Run the spines, the ports up to the top edge
    pins = {}
    for net, sx in wiring.spines.items():
        low, high = min(crossings[net]), max(crossings[net])
        if net in PORTS:
            high = top - 0.2
        u.box(cell, "met3", sx - 0.2, low - 0.2, sx + 0.2, high + 0.2)
        if net not in PORTS:
            continue
        pin = db.DBox(u.snap(sx - 0.6), top - PIN_LENGTH, u.snap(sx + 0.6), top)
        u.box(cell, "met3", pin.left, pin.bottom, pin.right, pin.top)
        u.box(cell, "met3.pin", pin.left, pin.bottom, pin.right, pin.top)
        u.label(cell, "met3.label", net, sx, top - PIN_LENGTH / 2)
        pins[net] = pin
    absent = set(PORTS) - set(pins)
    if absent:
        raise RuntimeError(f"ports without a pin: {sorted(absent)}")

    print("bias tiers: " + "; ".join(", ".join(f"{row.name} {row.x1 - row.x0:.1f} um" for row in tier.rows)
                                     for tier in tiers))
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    box = cell.dbbox()
    print(f"bias {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height() / 1e6:.4f} mm2")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
