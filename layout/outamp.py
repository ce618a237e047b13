# Output amplifier with both gain arrays

import math
import os
import sys
from collections import defaultdict

import klayout.db as db

import units as u
from offdac import PORTS as OFFDAC_PORTS, draw_offdac

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
OUTPUT = os.path.join(ROOT, "build", "gds", "outamp.gds")

PORTS = ("vdd vss ib ibd vcm vhp vhn vcp vcn gc0 gc1 gc2 gc3 gc4 gc5 oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 en "
         "outp outn fbp fbn cmo cmi").split()
RAILS = {"n": "vss", "r": "vss", "p": "vdd"}

# Differential pairs of nets routed as mirror images: their tracks are the lowest of each channel,
# stacked p sides below and n sides above the first pair, over the same span, and their spines
# stand two slots apart with no other spine near them. Any coupling that reaches one side alone
# turns supply ripple into output.
PAIRS = [("sump", "sumn")]
PAIRS += [(f"{array}.{leg}p{bit}", f"{array}.{leg}n{bit}") for array in ("xhall", "xcoil")
          for leg, bit in [("l", k) for k in range(6)] + [("lt", "")]]
PAIRS += [(f"{array}.ap{bit}", f"{array}.an{bit}") for array in ("xhall", "xcoil") for bit in range(5)]
PAIRS += [("xcore.xp", "xcore.xn"), ("fbn", "fbp"), ("outp", "outn"), ("xcore.zp", "xcore.zn")]

# The summing nodes and the legs that switch onto them keep a free track and slot to their shields,
# since every fF to vss there adds to the amplifier's noise gain.
SPACED = {pair for pair in PAIRS if pair[0] == "sump" or ".l" in pair[0]}
PAIR_GUARD = 1
SHIELD = "vss~"

# placement and routing grid (um)
GAP = 1.4
MAX_FINGER = 20.0
PAIR_FINGERS = 6
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.38
TRACK_SPACE = 0.5
SLOT_PITCH = 1.0
SPINE_WIDTH = 0.4
WALL_CLEAR = 2.0
PORT_WIDTH = 0.8
PORT_LENGTH = 2.0
EDGE = 2.0
DIODE_SIDE = 1.0

# MIM units: pins drop on met3 to the channel below the row, and the channel above keeps its
# met3 1.34 um from the capm
MIM_LIFT = 1.0
MIM_BOTTOM_TAB = 1.0
MIM_TOP_TAB = 1.9
MIM_CLEAR = 1.5
MIM_PAD = 0.8
MIM_ABOVE = 2.0


# Matched pairs, left to right. A token names the p and n units of one resistor or switch pair (f1 is
# xrfp1 and xrfn1, l5a is xrlp5a and xrln5a), and each pair takes the other order from the pair
# before it, so that both sides see the same neighbours. Hall and coil pairs alternate, with Rf and
# the common-mode sense at the centre of the resistor block.
RESISTOR_PLAN = """
    dummy dummy
    xhall.f1 xcoil.f1 xhall.f2 xcoil.f2 xhall.f3 xcoil.f3 xhall.f4 xcoil.f4
    xhall.s5 xcoil.s5 xhall.s4 xcoil.s4 xhall.s3 xcoil.s3 xhall.s2 xcoil.s2 xhall.s1 xcoil.s1
    xhall.l5a xcoil.l5a xhall.l5b xcoil.l5b
    f1 xcore.s1 f2 xcore.s2 f3 xcore.s3 f4 xcore.s4
    xhall.l4a xcoil.l4a xhall.l4b xcoil.l4b xhall.l3a xcoil.l3a xhall.l3b xcoil.l3b
    xhall.l2a xcoil.l2a xhall.l2b xcoil.l2b xhall.l1a xcoil.l1a xhall.l1b xcoil.l1b
    xhall.l0a xcoil.l0a xhall.l0b xcoil.l0b xhall.ta xcoil.ta xhall.tb xcoil.tb
    dummy dummy
    xcore.z
"""
SWITCH_PLAN = "dummy s5 d5 d4 s4 s3 d3 d2 s2 s1 d1 d0 s0 t dummy"


def pairs(plan, device, prefix=""):
    """Unit names of a plan: each token a p and n pair of device (xr or xm), in alternating order."""
    names, count = [], 0
    for token in plan.split():
        if token == "dummy":
            names.append(token)
            continue
        path, _, short = (prefix + token).rpartition(".")
        head = f"{path}.{device}" if path else device
        pair = [f"{head}{short[0]}{side}{short[1:]}" for side in "pn"]
        names += pair if count % 2 == 0 else pair[::-1]
        count += 1
    return names


def core(names):
    return [name if name == "dummy" else f"xcore.{name}" for name in names]


# Rows from the bottom: kind and units left to right ("dummy" copies its neighbour). The input pair's
# halves stand on the diagonals of the first two rows, and so do the Miller units of the two MIM
# rows ("c"); "d" is the offset DAC, drawn by layout/offdac.py.
FLOORPLAN = [
    ("n", core(["dummy", "xm1a", "xm2a", "dummy",
                "dummy", "xm7p0", "xm7n0", "xm7n1", "xm7p1", "dummy",
                "dummy", "xmnb", "xmct", "xmt", "dummy",
                "dummy", "xmc1", "xmc2", "dummy",
                "xmop", "xmon"]) + ["xmnie", "xdgc0", "xdgc1", "xdgc2", "xdgc3", "xdgc4", "xdgc5", "xden"]),
    ("n", core(["dummy", "xm2b", "xm1b", "dummy"]) + [f"{array}.xmni{bit}" for array in ("xhall", "xcoil")
                                                      for bit in range(6)]),
    ("p", core(["dummy", "xmlp0", "xmln0", "xmln1", "xmlp1", "xmpb", "xmpn", "xmlp2", "xmln2", "xmln3", "xmlp3", "dummy",
                "dummy", "xmcp0", "xmcn0", "xmco", "xmcd", "xmcn1", "xmcp1", "dummy",
                "dummy", "xm5p0", "xm5n0", "xm5n1", "xm5p1", "xm5p2", "xm5n2", "xm5n3", "xm5p3", "dummy",
                "xmxp", "xmxn"]) + ["xmpie"]),
    ("p", pairs(SWITCH_PLAN, "xm", "xhall.") + pairs(SWITCH_PLAN, "xm", "xcoil.")
     + [f"{array}.xmpi{bit}" for array in ("xhall", "xcoil") for bit in range(6)]),
    ("r", pairs(RESISTOR_PLAN, "xr")),
    ("c", ["xcfp"] + core(["xcsp", "xccp0", "xccn0", "xccn1", "xccp1"])),
    ("c", ["xcfn"] + core(["xcsn", "xccn2", "xccp2", "xccp3", "xccn3"])),
    ("d", ["xoffset"]),
]


def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckts(path, found):
    name = None
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "devices": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0].lower().startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            found[name]["devices"].append((words[0], nets[:-1], nets[-1], params))
    return found


def flat_devices():
    """Every device of outamp but the offset DAC, by its path, with the nets of outamp."""
    subckts = {}
    for name in ("garray6.spice", "outamp.spice"):
        read_subckts(os.path.join(CELLS, name), subckts)
    if subckts["outamp"]["ports"] != PORTS:
        raise RuntimeError(f"outamp ports differ from the script's: {subckts['outamp']['ports']}")
    devices = {}

    def expand(cell, prefix, mapping):
        for instance, nets, model, params in subckts[cell]["devices"]:
            wired = [mapping.get(net, prefix + net) for net in nets]
            if model == "offdac":
                devices[prefix + instance] = (model, wired, params)
            elif model in subckts:
                expand(model, f"{prefix}{instance}.", dict(zip(subckts[model]["ports"], wired)))
            else:
                devices[prefix + instance] = (model, wired, params)

    expand("outamp", "", {port: port for port in PORTS})
    return devices


def mos_kind(model):
    for suffix, kind in (("nfet_01v8_lvt", "nlvt"), ("pfet_01v8_lvt", "plvt"), ("nfet_01v8", "n"), ("pfet_01v8", "p")):
        if model.endswith(suffix):
            return kind
    raise RuntimeError(f"no MOS unit for {model}")


def mim_element(layout, name, side):
    """A MIM unit lifted above its two met3 pins: B (bottom plate) and T (top plate, met4 to a via3 pad)."""
    cell = layout.create_cell(name)
    unit = u.mim(layout, f"{name}_unit", side)
    x0, y0 = u.MIM_PLATE, MIM_LIFT
    cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(x0, y0))))

    # Drop the bottom plate
    bottom_x = x0 + MIM_BOTTOM_TAB
    u.box(cell, "met3", bottom_x - MIM_PAD / 2, 0.0, bottom_x + MIM_PAD / 2, y0)

    # Carry the top plate out past the clearance to unrelated met3
    top_x = x0 + side + MIM_TOP_TAB
    tab_y = y0 + 1.0
    u.box(cell, "met4", x0 + side - 1.0, tab_y, top_x + MIM_PAD / 2, tab_y + MIM_PAD)
    u.box(cell, "met3", top_x - MIM_PAD / 2, 0.0, top_x + MIM_PAD / 2, tab_y + MIM_PAD)
    for dx in (-0.2, 0.2):
        for dy in (0.2, 0.6):
            u.square(cell, "via3", top_x + dx, tab_y + dy, 0.2)
    width = top_x + MIM_PAD / 2 + MIM_CLEAR
    pins = [("B", u.snap(bottom_x), SPINE_WIDTH), ("T", u.snap(top_x), SPINE_WIDTH)]
    return u.Unit(cell, u.snap(width), u.snap(y0 + side + u.MIM_PLATE), pins)


class Element:
    def __init__(self, unit, nets, layer="met1", reach=0.05):
        self.unit = unit
        self.nets = nets
        self.layer = layer
        self.reach = reach


def offdac_element(layout, nets):
    """The offset DAC turned over, so that its met2 pins face the channel below it on met3 risers."""
    dac, pins = draw_offdac(layout)
    labels = dac.shapes(u.layer(layout, "met2.label"))
    labels.clear()
    cell = layout.create_cell("oa_offdac")
    area = dac.dbbox()
    cell.insert(db.DCellInstArray(dac.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(-area.left, area.top))))
    reach = max(area.top - y for _, y in pins.values()) + 0.2
    unit = u.Unit(cell, u.snap(area.width()), u.snap(area.height()),
                  [(port, u.snap(x - area.left), SPINE_WIDTH) for port, (x, _) in pins.items()])
    return Element(unit, dict(zip(OFFDAC_PORTS, nets)), "met3", u.snap(reach))


class Builder:
    def __init__(self, layout):
        self.layout = layout
        self.devices = flat_devices()
        self.units = {}
        self.placed = set()

    def unit(self, key, make):
        if key not in self.units:
            self.units[key] = make()
        return self.units[key]

    def mos_unit(self, kind, width, length, fingers):
        name = f"oa_{kind}_w{width:g}_l{length:g}_f{fingers}".replace(".", "p")
        return self.unit(name, lambda: u.mos(self.layout, name, kind, width, length, fingers))

    def res_unit(self, width, body):
        name = f"oa_res_w{width:g}_l{body:g}".replace(".", "p")
        return self.unit(name, lambda: u.resistor(self.layout, name, width, body))

    def shape(self, name):
        """Unit geometry of a device: MOS (kind, finger width, length, fingers) or resistor (width, body)."""
        model, _, params = self.devices[name]
        width, length = float(params["w"]), float(params["l"])
        if "res_high_po" in model:
            return "r", (width, length)
        fingers = 1
        if name.split(".")[-1] in ("xm1a", "xm1b", "xm2a", "xm2b"):
            fingers = PAIR_FINGERS
        elif width > MAX_FINGER:
            fingers = math.ceil(width / MAX_FINGER)
        return "m", (mos_kind(model), u.snap(width / fingers), length, fingers)

    def element(self, name, like, kind):
        if name == "dummy":
            sort, geometry = self.shape(like)
            if sort == "r":
                return Element(self.res_unit(*geometry), {"A": "vss", "B": "vss"})
            rail = RAILS[kind]
            unit = self.mos_unit(geometry[0], geometry[1], geometry[2], 1)
            return Element(unit, {"S": rail, "D": rail, "G": rail})
        model, nets, params = self.devices[name]
        self.placed.add(name)
        if model == "offdac":
            return offdac_element(self.layout, nets)
        if "diode" in model:
            unit = self.unit("oa_diode", lambda: u.diode(self.layout, "oa_diode", "n", DIODE_SIDE, DIODE_SIDE))
            return Element(unit, {"K": nets[1]})
        if "cap_mim" in model:
            side = float(params["w"])
            cell_name = f"oa_mim_{side:g}".replace(".", "p")
            unit = self.unit(cell_name, lambda: mim_element(self.layout, cell_name, side))
            return Element(unit, {"T": nets[0], "B": nets[1]}, "met3")
        sort, geometry = self.shape(name)
        if sort == "r":
            return Element(self.res_unit(*geometry), {"A": nets[0], "B": nets[1]})
        drain, gate, source, _ = nets
        return Element(self.mos_unit(*geometry), {"S": source, "D": drain, "G": gate})

    def row(self, kind, names):
        row = Row(kind)
        x = 0.0
        for index, name in enumerate(names):
            like = None
            if name == "dummy":
                after = names[index + 1] if index + 1 < len(names) else "dummy"
                like = after if after != "dummy" else names[index - 1]
            element = self.element(name, like, kind)
            if kind in "np" and index:
                row.taps.append(u.snap(x + GAP / 2))
                x += GAP
            row.items.append((element, u.snap(x)))
            x += element.unit.width
        if kind in "np":
            row.taps = [u.snap(-GAP / 2)] + row.taps + [u.snap(x + GAP / 2)]
        elif kind == "r":
            row.taps = [u.snap(-GAP / 2), u.snap(x + GAP / 2)]
        return row


class Row:
    def __init__(self, kind):
        self.kind = kind
        self.items = []
        self.taps = []

    @property
    def width(self):
        element, x = self.items[-1]
        return x + element.unit.width

    @property
    def height(self):
        return max(element.unit.height for element, _ in self.items)

    def pins(self):
        for element, x in self.items:
            for role, px, width in element.unit.pins:
                yield element.nets[role], u.snap(x + px), width, element.layer, element.reach


def plan_spines(channels, blocked, walls, low, high):
    """A met3 slot for every net that leaves its channel or is a port, nearest its pins' median.

    The pairs come first. A spine may not cross a row in walls (row index, left, right) within
    its own span of channels, since MIM plates fill those rows on met3, nor a met3 riser that
    blocked holds by slot and channel.
    """
    used_in, xs_of = defaultdict(set), defaultdict(list)
    for index, pins in enumerate(channels):
        for net, x, _, _, _ in pins:
            used_in[net].add(index)
            xs_of[net].append(x)
    lonely = [net for net, xs in xs_of.items() if len(xs) < 2 and net not in PORTS]
    if lonely:
        raise RuntimeError(f"nets with one pin: {sorted(lonely)}")
    absent = [net for net in PORTS if net not in xs_of]
    if absent:
        raise RuntimeError(f"ports with no pin: {absent}")
    taken = set()
    spines = {}
    groups = [list(pair) for pair in PAIRS if all(net in used_in for net in pair)]
    order = sorted(used_in, key=lambda net: (net not in PORTS, -len(used_in[net]), net))
    groups += [[net] for net in order if not any(net in pair for pair in PAIRS)]
    for group in groups:
        if not any(net in PORTS or len(used_in[net]) > 1 for net in group):
            continue
        xs = sorted(x for net in group for x in xs_of[net])
        home = round(xs[len(xs) // 2] / SLOT_PITCH)
        first = 0 if any(net in PORTS for net in group) else min(min(used_in[net]) for net in group)
        last = max(max(used_in[net]) for net in group)
        crossed = [(left, right) for row, left, right in walls if first <= row < last]
        reach = 2 * (len(group) - 1)
        guard = guard_of(tuple(group)) if reach else 0
        margin = max(guard, 1)

        def allowed(slot):
            if not low <= slot <= high - reach:
                return False
            if any(t in taken for t in range(slot - margin, slot + reach + margin + 1)):
                return False
            if any(first <= channel <= last for t in range(slot - margin, slot + reach + margin + 1)
                   for channel in blocked.get(t, ())):
                return False
            edges = (slot - guard, slot + reach + guard)
            return not any(left - WALL_CLEAR < x * SLOT_PITCH < right + WALL_CLEAR
                           for left, right in crossed for x in edges)

        slot = next(s for step in range(100000) for s in (home + step, home - step) if allowed(s))
        taken.update(range(slot - guard, slot + reach + guard + 1))
        for index, net in enumerate(group):
            spines[net] = u.snap((slot + 2 * index) * SLOT_PITCH)
    return spines


def shield_spines(pair, spines):
    """The vss spines on either side of a pair's spines, in its guard slots."""
    if not all(net in spines for net in pair):
        return []
    guard = guard_of(pair)
    return [u.snap(spines[pair[0]] - guard * SLOT_PITCH), u.snap(spines[pair[1]] + guard * SLOT_PITCH)]


def guard_of(pair):
    return PAIR_GUARD + 1 if pair in SPACED else PAIR_GUARD


def pack_tracks(pins, spines):
    """Each net's span in the channel, the rest packed by left edge and the pairs stacked above them."""
    spans = {}
    for net, x, _, _, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        if net in spines:
            spans[net] = (min(low, spines[net]), max(high, spines[net]))

    # Give both nets of a pair the span of either
    present = [pair for pair in PAIRS if any(net in spans for net in pair)]
    for pair in present:
        low = min(spans[net][0] for net in pair if net in spans)
        high = max(spans[net][1] for net in pair if net in spans)
        for net in pair:
            if net in spans:
                spans[net] = (low, high)

    # Pack the other nets from the bottom
    ends, track_of = [], {}
    stacked = {net for pair in present for net in pair} | {"vss"} if present else set()
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        if net in stacked:
            continue
        free = [t for t, end in enumerate(ends) if low - TRACK_WIDTH - TRACK_SPACE > end]
        track = free[0] if free else len(ends)
        if not free:
            ends.append(high)
        ends[track] = high
        track_of[net] = track
    if not present:
        return spans, track_of, len(ends)

    # Stack the pairs at the top, the first pair highest, each between vss shields. Pins drop
    # from the row above, so a pair's drops cross only its own partner and the pairs above it,
    # which the other side's drops cross too.
    stack = []
    for index, pair in enumerate(reversed(present)):
        gap = [None] if pair in SPACED else []
        stack += [f"{SHIELD}{index}"] + gap + list(pair) + gap
    stack.append("vss")
    walls = [x for pair in present for x in shield_spines(pair, spines)]
    low = min([spans[net][0] for pair in present for net in pair if net in spans] + walls + [spines["vss"]])
    high = max([spans[net][1] for pair in present for net in pair if net in spans] + walls + [spines["vss"]])
    for position, net in enumerate(stack):
        if net is None:
            continue
        track_of[net] = len(ends) + position
        if net.startswith("vss"):
            start, end = spans.get(net, (low, high))
            spans[net] = (min(start, low), max(end, high))
    return spans, track_of, len(ends) + len(stack)


def via1(cell, x, y, width):
    """via1 with met1 as narrow as a pin, so that it keeps the pin pitch."""
    u.square(cell, "via1", x, y, u.VIA1)
    u.box(cell, "met1", x - max(width, 0.26) / 2, y - 0.16, x + max(width, 0.26) / 2, y + 0.16)
    u.box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def draw(layout):
    builder = Builder(layout)
    top = layout.create_cell("outamp")
    rows = [builder.row(kind, names) for kind, names in FLOORPLAN]
    missing = set(builder.devices) - builder.placed
    if missing:
        raise RuntimeError(f"devices not placed: {sorted(missing)}")

    # Set the offset DAC's pins on the spine grid beyond the MIM rows
    mim_rows = [row for row in rows if row.kind == "c"]
    dac_row = rows[-1]
    dac, _ = dac_row.items[0]
    first_pin = min(px for _, px, _ in dac.unit.pins)
    clear = max(row.width for row in mim_rows) + WALL_CLEAR + SLOT_PITCH
    slot = math.ceil(max(clear, first_pin) / SLOT_PITCH)
    dac_row.items = [(dac, u.snap(slot * SLOT_PITCH - first_pin))]
    width = max(row.width for row in rows)

    # Plan the channels below the rows and the spines between them
    channels = []
    for row in rows:
        pins = list(row.pins())
        if row.kind in RAILS:
            pins += [(RAILS[row.kind], x, u.PIN_WIDTH, "met1", 0.05) for x in row.taps]
        channels.append(pins)
    blocked = defaultdict(set)
    for index, row in enumerate(rows):
        if row in mim_rows or row is dac_row:
            for _, x, _, _, _ in row.pins():
                for d in (-1, 0, 1):
                    blocked[round(x / SLOT_PITCH) + d].add(index)
    walls = [(index, -EDGE, row.width) for index, row in enumerate(rows) if row.kind == "c"]
    spines = plan_spines(channels, blocked, walls, 1, int(width // SLOT_PITCH) - 1)
    plans = [pack_tracks(pins, spines) for pins in channels]

    # Stack the rows, each on its channel
    y = 0.0
    track_y = []
    for row, (_, _, count) in zip(rows, plans):
        track_y.append([u.snap(y + 0.5 + k * TRACK_PITCH) for k in range(count)])
        y += max(2.0, count * TRACK_PITCH + 0.6)
        if row.kind in RAILS:
            row.tap_y = u.snap(y)
            row.base = u.snap(y + u.TAP_HEIGHT + (1.0 if row.kind == "r" else 0.3))
        else:
            row.base = u.snap(y + 0.5)
        y = row.base + row.height + (MIM_ABOVE if row.kind == "c" else 0.8)
    bottom = -EDGE

    # Draw the units, taps and wells
    for row in rows:
        for element, x in row.items:
            top.insert(db.DCellInstArray(element.unit.cell.cell_index(), db.DTrans(db.DVector(x, row.base))))
        row.landings = {}
        if row.kind not in RAILS:
            continue
        tap_kind = "n" if row.kind == "p" else "p"
        x0, x1 = row.taps[0] - 0.3, row.taps[-1] + 0.3
        center = u.tap_strip(top, tap_kind, x0, x1, row.tap_y)
        for x in row.taps:
            row.landings[x] = u.tap_landing(top, x, center)
            if row.kind != "r":
                u.tap_column(top, tap_kind, x, row.tap_y, row.base + row.height - 0.3)
        if row.kind == "p":
            u.box(top, "nwell", x0 - 0.3, row.tap_y - 0.3, x1 + 0.3, row.base + row.height + 0.3)

    # Drop every pin to its track and join the tracks to the spines
    crossings = defaultdict(list)
    shields = []
    half = TRACK_WIDTH / 2
    for row, pins, (spans, track_of, _), ys in zip(rows, channels, plans, track_y):
        for net, x, pin_width, layer, lift in pins:
            ty = ys[track_of[net]]
            if layer == "met3":
                u.box(top, "met3", x - SPINE_WIDTH / 2, ty - 0.2, x + SPINE_WIDTH / 2, row.base + lift)
                u.via2(top, x, ty)
                continue
            reach = row.landings.get(x, row.base + 0.05)
            u.box(top, "met1", x - pin_width / 2, ty - 0.16, x + pin_width / 2, reach)
            via1(top, x, ty, pin_width)
        for net, (low, high) in spans.items():
            ty = ys[track_of[net]]
            u.box(top, "met2", low - half, ty - half, high + half, ty + half)
            net = net.split("~")[0]
            if net == "vss":
                shields.append((ty, low, high))
            if net in spines:
                u.via2(top, spines[net], ty)
                crossings[net].append(ty)

    # Run the spines, the ports down to the bottom edge
    for net, sx in spines.items():
        low, high = min(crossings[net]), max(crossings[net])
        if net in PORTS:
            low = bottom
            u.box(top, "met3", sx - PORT_WIDTH / 2, bottom, sx + PORT_WIDTH / 2, bottom + PORT_LENGTH)
            u.box(top, "met3.pin", sx - PORT_WIDTH / 2, bottom, sx + PORT_WIDTH / 2, bottom + PORT_LENGTH)
            u.label(top, "met3.label", net, sx, bottom + PORT_LENGTH / 2)
        u.box(top, "met3", sx - SPINE_WIDTH / 2, low - 0.2, sx + SPINE_WIDTH / 2, high + 0.2)

    # Flank each pair's spines with vss, tied to every vss track they cross
    for pair in PAIRS:
        walls = shield_spines(pair, spines)
        if not walls:
            continue
        low = min(bottom if net in PORTS else min(crossings[net]) for net in pair)
        high = max(max(crossings[net]) for net in pair)
        for sx in walls:
            u.box(top, "met3", sx - SPINE_WIDTH / 2, low - 0.2, sx + SPINE_WIDTH / 2, high + 0.2)
            for ty, start, end in shields:
                if low - 0.2 <= ty <= high + 0.2 and start <= sx <= end:
                    u.via2(top, sx, ty)

    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    print("drawing outamp", flush=True)
    top = draw(layout)
    size = top.dbbox()
    print(f"outamp {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2", flush=True)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}", flush=True)


if __name__ == "__main__":
    main()
