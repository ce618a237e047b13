# Hall and coil gm-C stages

import os
from collections import defaultdict

import klayout.db as db

import units as u

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CELLS = os.path.join(ROOT, "cells")

STAGE_INSTANCES = ("xhall", "xcin", "xloss", "xrbp", "xrbn")
PORTS = ("vdd vss ib_hall ib_cin ib_loss vcm hp hn cp cn vhp vhn vcp vcn "
         "cmo_hall cmi_hall cmo_cin cmi_cin cmo_loss cmi_loss").split()
HALL_OUTPUTS = ("vhp", "vhn")
COIL_OUTPUTS = ("vcp", "vcn")

# res_high_po model at tt; the res_high_po_0p35 that Magic extracts wraps it in the combined models
HEAD_OHM_UM = 345.8312
SHEET = 317.3885
LENGTH_MARGIN = 0.009

# placement and routing grid (um)
GROUP_GAP = 1.4
MAX_SEGMENT = 75.0
MAX_FINGER = 20.0
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.38
TRACK_SPACE = 0.5
SLOT_PITCH = 1.0
PIN_LENGTH = 2.0
EDGE = 2.0

# matched resistor blocks on the axis, segments left to right (D is a dummy)
BLOCKS = {
    "deg": (("xhall.xrdeg", "xcin.xrdeg"), "DABBAD"),
    "fb": (("xhall.xrfb", "xloss.xrdeg"), "D" + "ABBA" * 3 + "D"),
}


def read_subckts(path, found):
    name = None
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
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


def stage_devices():
    """Devices of gm_stages as instance.device, wired as cells/gmc_core.spice wires them."""
    subckts = {}
    for name in ("ota_hall.spice", "ota_deg.spice", "gmc_core.spice"):
        read_subckts(os.path.join(CELLS, name), subckts)
    devices = {}
    for instance, nets, model, params in subckts["gmc_core"]["devices"]:
        if instance not in STAGE_INSTANCES:
            continue
        if model not in subckts:
            devices[instance] = (model, nets, params)
            continue
        mapping = dict(zip(subckts[model]["ports"], nets))
        for name, inner, inner_model, inner_params in subckts[model]["devices"]:
            wired = [mapping.get(net, f"{instance}.{net}") for net in inner]
            devices[f"{instance}.{name}"] = (inner_model, wired, inner_params)
    return devices


def local(instance, names):
    return [name if name == "dummy" else f"{instance}.{name}" for name in names]


def floorplan():
    """Rows as (kind, axis blocks, left, right), bottom row first, each side from the axis out."""
    rows = []

    # Place the NMOS current sources, the loss stage's own at the right ends
    tails = ["xmtp0", "xmtn0", "xmtp1", "xmtn1", "xmtp2", "xmtn2", "xmtp3", "xmtn3"]
    rows.append(("n", [], local("xhall", ["dummy"] + tails + ["dummy"]),
                 local("xcin", ["dummy"] + tails + ["dummy"])
                 + local("xloss", ["dummy", "xmnb", "xmtsa", "dummy"])))
    tails = ["xmtp4", "xmtn4", "xmtp5", "xmtn5", "xmtp6", "xmtn6", "xmtp7", "xmtn7"]
    rows.append(("n", [], local("xhall", ["dummy"] + tails + ["dummy"]),
                 local("xcin", ["dummy"] + tails + ["dummy"])
                 + local("xloss", ["dummy", "xmtra", "xmtsb", "xmtrb", "dummy"])))
    common = ["dummy", "xmnb0", "xmnb1", "xmtsa", "xmtra", "xmtsb", "xmtrb"]
    rows.append(("n", [], local("xhall", common + ["xmtfp", "xmtfn", "dummy"]),
                 local("xcin", common) + local("xloss", ["xmtsp", "xmtsn", "dummy"])))

    # Put every resistor in one row, the matched blocks on the axis
    rows.append(("r", ["deg", "fb"], local("xhall", [
        "dummy", "xrca", "xrcb", "xrmtp", "xrmtn", "xrmnb", "xrmtsa", "xrmtra", "xrmtsb",
        "xrmtrb", "xrmtfp", "xrmtfn", "xrmlp", "xrmln", "xrmpib", "xrmpnb", "xrmcm",
        "xrmlfp", "xrmlfn", "dummy",
    ]), local("xcin", [
        "dummy", "xrca", "xrcb", "xrmtp", "xrmtn", "xrmnb", "xrmtsa", "xrmtra", "xrmtsb", "xrmtrb",
    ]) + local("xloss", ["xrmtsp", "xrmtsn"])
        + local("xcin", ["xrmlp", "xrmln", "xrmpib", "xrmpnb", "xrmcm"])
        + local("xloss", [
            "xrmlp", "xrmln", "xrca", "xrcb", "xrmnb", "xrmtsa", "xrmtra", "xrmtsb", "xrmtrb",
            "xrmpib", "xrmpnb", "xrmcm",
        ]) + ["xrbp", "xrbn", "dummy"]))

    # Split the input pairs over two rows, so each quad holds its halves on the diagonals
    rows.append(("n", [], local("xhall", ["dummy", "xm1/0", "xm2/0", "xmsa", "xmra", "xm3", "dummy"]),
                 local("xcin", ["dummy", "xm1/0", "xm2/0", "xmsa", "xmra"])
                 + local("xloss", ["xm1", "dummy", "xmsa", "xmra", "dummy"])))
    rows.append(("n", [], local("xhall", ["dummy", "xm2/1", "xm1/1", "xmsb", "xmrb", "xm4", "dummy"]),
                 local("xcin", ["dummy", "xm2/1", "xm1/1", "xmsb", "xmrb"])
                 + local("xloss", ["xm2", "dummy", "xmsb", "xmrb", "dummy"])))

    # Place the PMOS loads and bias
    loads = ["dummy"] + [f"{side}{i}" for i in range(8) for side in ("xmlp", "xmln")]
    rows.append(("p", [], local("xhall", loads + ["xmlfp", "xmlfn", "dummy"]),
                 local("xcin", loads) + local("xloss", ["xmlp", "xmln", "dummy"])))
    bias = ["dummy", "xmpib0", "xmpib1", "xmpib2", "xmpib3", "xmpnb0", "xmpnb1", "xmcm0", "xmcm1", "dummy"]
    rows.append(("p", [], local("xhall", bias), local("xcin", bias) + local("xloss", [
        "dummy", "xmpib0", "xmpib1", "xmpib2", "xmpib3", "xmpnb", "xmcm0", "xmcm1", "dummy",
    ])))
    return rows


def segment_count(length):
    return max(1, int(-(-length // MAX_SEGMENT)))


def segment_body(width, length, count):
    """Body of each of count segments in series that keeps the schematic's resistance."""
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    head = HEAD_OHM_UM / (weff + 0.1558)
    total = head + SHEET * (length + 0.247) / weff
    body = (total - count * head) * weff / SHEET / count - 0.247

    # Keep the summed length within 1% of the schematic's, which LVS compares.
    return u.snap(max(body, length * (1 - LENGTH_MARGIN) / count))


def mos_kind(model):
    if model.endswith("pfet_01v8_lvt"):
        return "plvt"
    if model.endswith("nfet_01v8_lvt"):
        return "nlvt"
    return "n"


class Element:
    def __init__(self, unit, nets):
        self.unit = unit
        self.nets = nets


class Builder:
    def __init__(self, layout):
        self.layout = layout
        self.devices = stage_devices()
        self.units = {}
        self.placed = set()

    def mos_unit(self, kind, width, length, fingers):
        key = ("mos", kind, width, length, fingers)
        if key not in self.units:
            name = f"gm_{kind}_w{width:g}_l{length:g}_f{fingers}".replace(".", "p")
            self.units[key] = u.mos(self.layout, name, kind, width, length, fingers)
        return self.units[key]

    def res_unit(self, width, body):
        key = ("res", width, body)
        if key not in self.units:
            name = f"gm_res_w{width:g}_l{body:g}".replace(".", "p")
            self.units[key] = u.resistor(self.layout, name, width, body)
        return self.units[key]

    def mos(self, name, like):
        """One MOS entry; a dummy copies its neighbour's unit with every terminal on the rail."""
        if name == "dummy":
            model, _, params = self.devices[like]
            kind = mos_kind(model)
            width, length = float(params["w"]), float(params["l"])
            if width > 20:
                width = 10.0
            rail = "vdd" if kind == "plvt" else "vss"
            unit = self.mos_unit(kind, width, length, 1)
            return [Element(unit, {"S": rail, "D": rail, "G": rail})]
        device, _, half = name.partition("/")
        model, (drain, gate, source, _), params = self.devices[device]
        self.placed.add(device)
        width, length, fingers = float(params["w"]), float(params["l"]), 1

        # Draw each half of an input pair device as six fingers, and any other wide device
        # as fingers of at most 20 um
        if half:
            width, fingers = width / 12, 6
        elif width > MAX_FINGER:
            fingers = int(-(-width // MAX_FINGER))
            width = width / fingers
        unit = self.mos_unit(mos_kind(model), width, length, fingers)
        return [Element(unit, {"S": source, "D": drain, "G": gate})]

    def chain(self, name, count):
        """Nodes of a resistor split into count segments in series."""
        _, nets, params = self.devices[name]
        self.placed.add(name)
        width, length = float(params["w"]), float(params["l"])
        nodes = [nets[0]] + [f"{name}#{i}" for i in range(1, count)] + [nets[1]]
        return width, segment_body(width, length, count), nodes

    def resistor(self, name):
        length = float(self.devices[name][2]["l"])
        width, body, nodes = self.chain(name, segment_count(length))
        unit = self.res_unit(width, body)
        return [Element(unit, {"A": nodes[i], "B": nodes[i + 1]}) for i in range(len(nodes) - 1)]

    def res_dummy(self, like):
        params = self.devices[like][2]
        width, length = float(params["w"]), float(params["l"])
        unit = self.res_unit(width, segment_body(width, length, segment_count(length)))
        return [Element(unit, {"A": "vss", "B": "vss"})]

    def block(self, key):
        (first, second), pattern = BLOCKS[key]
        chains = {"A": self.chain(first, pattern.count("A")), "B": self.chain(second, pattern.count("B"))}
        width = chains["A"][0]
        dummy = self.res_unit(width, max(chains["A"][1], chains["B"][1]))
        used = {"A": 0, "B": 0}
        elements = []
        for letter in pattern:
            if letter == "D":
                elements.append(Element(dummy, {"A": "vss", "B": "vss"}))
                continue
            width, body, nodes = chains[letter]
            index = used[letter]
            used[letter] += 1
            elements.append(Element(self.res_unit(width, body), {"A": nodes[index], "B": nodes[index + 1]}))
        return elements

    def groups(self, kind, names):
        """Abutted element groups for one side of a row."""
        groups = []
        for index, name in enumerate(names):
            after = names[index + 1] if index + 1 < len(names) else None
            before = names[index - 1] if index > 0 else None
            neighbour = after if after not in (None, "dummy") else before
            if kind == "r":
                groups.append(self.res_dummy(neighbour) if name == "dummy" else self.resistor(name))
            else:
                groups.append(self.mos(name, neighbour.split("/")[0] if name == "dummy" else None))
        return groups


class Row:
    def __init__(self, kind):
        self.kind = kind
        self.items = []
        self.taps = []

    def place(self, element, x, mirrored):
        self.items.append((element, x, mirrored))

    @property
    def x0(self):
        return min(x - (e.unit.width if m else 0) for e, x, m in self.items)

    @property
    def x1(self):
        return max(x + (0 if m else e.unit.width) for e, x, m in self.items)

    @property
    def height(self):
        return max(e.unit.height for e, _, _ in self.items)

    def pins(self):
        for element, x, mirrored in self.items:
            for role, px, width in element.unit.pins:
                yield element.nets[role], u.snap(x - px if mirrored else x + px), width


def place_row(builder, kind, blocks, left, right):
    """Blocks centred on the axis, the left side mirrored, a tap landing in every gap."""
    row = Row(kind)

    # Centre the axis blocks
    block_groups = [builder.block(key) for key in blocks]
    span = sum(e.unit.width for group in block_groups for e in group) + GROUP_GAP * max(0, len(blocks) - 1)
    x = -span / 2
    for index, group in enumerate(block_groups):
        if index:
            row.taps.append(u.snap(x - GROUP_GAP / 2))
        for element in group:
            row.place(element, x, False)
            x += element.unit.width
        x += GROUP_GAP
    start = span / 2 + GROUP_GAP if blocks else GROUP_GAP / 2
    if not blocks:
        row.taps.append(0.0)

    # Mirror the left side about the axis
    for names, sign in ((left, -1), (right, +1)):
        offset = start
        if blocks:
            row.taps.append(u.snap(sign * (offset - GROUP_GAP / 2)))
        for group in builder.groups(kind, names):
            for element in group:
                row.place(element, sign * offset, sign < 0)
                offset += element.unit.width
            row.taps.append(u.snap(sign * (offset + GROUP_GAP / 2)))
            offset += GROUP_GAP
    return row


class Router:
    """A met2 channel under each row, met1 drops from the pins and a met3 spine for every net that leaves its channel."""

    def __init__(self, rows):
        self.channels = []
        for row in rows:
            rail = "vdd" if row.kind == "p" else "vss"
            self.channels.append(list(row.pins()) + [(rail, x, u.PIN_WIDTH) for x in row.taps])

    def plan(self):
        used_in = defaultdict(set)
        xs_of = defaultdict(list)
        for index, pins in enumerate(self.channels):
            for net, x, _ in pins:
                used_in[net].add(index)
                xs_of[net].append(x)
        lonely = [net for net, xs in xs_of.items() if len(xs) < 2 and net not in PORTS]
        if lonely:
            raise RuntimeError(f"nets with one pin: {lonely}")
        self.place_spines(used_in, xs_of)
        self.assign_tracks()

    def place_spines(self, used_in, xs_of):
        taken = set()
        self.spines = {}
        order = sorted(used_in, key=lambda net: (net not in PORTS, -len(used_in[net]), net))
        for net in order:
            if net not in PORTS and len(used_in[net]) < 2:
                continue
            xs = sorted(xs_of[net])
            home = round(xs[len(xs) // 2] / SLOT_PITCH)
            reach = 1 if net in PORTS else 0

            # Keep the Hall outputs left of the axis and the coil outputs right of it
            def allowed(slot):
                if net in HALL_OUTPUTS and slot > -2:
                    return False
                if net in COIL_OUTPUTS and slot < 2:
                    return False
                return not any(s in taken for s in range(slot - reach - 1, slot + reach + 2))

            slot = next(s for step in range(100000) for s in (home + step, home - step) if allowed(s))
            taken.update(range(slot - reach, slot + reach + 1))
            self.spines[net] = u.snap(slot * SLOT_PITCH)

    def assign_tracks(self):
        self.tracks = []
        for pins in self.channels:
            spans = {}
            for net, x, _ in pins:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            for net, (low, high) in spans.items():
                if net in self.spines:
                    spans[net] = (min(low, self.spines[net]), max(high, self.spines[net]))

            # Pack the spans by left edge
            ends = []
            track_of = {}
            for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
                free = [t for t, end in enumerate(ends) if low - TRACK_WIDTH - TRACK_SPACE > end]
                track = free[0] if free else len(ends)
                if not free:
                    ends.append(high)
                ends[track] = high
                track_of[net] = track
            self.tracks.append((track_of, spans, len(ends)))


def draw_stages(layout):
    """Draw cell gm_stages into layout; returns (cell, {port: [(layer, DBox)]})."""
    builder = Builder(layout)
    cell = layout.create_cell("gm_stages")
    rows = [place_row(builder, *spec) for spec in floorplan()]
    missing = set(builder.devices) - builder.placed
    if missing:
        raise RuntimeError(f"devices not placed: {sorted(missing)}")
    router = Router(rows)
    router.plan()

    # Stack each channel under its row
    y = 0.0
    track_y = []
    for row, (_, _, count) in zip(rows, router.tracks):
        track_y.append([u.snap(y + 0.5 + k * TRACK_PITCH) for k in range(count)])
        y += max(2.0, count * TRACK_PITCH + 0.6)
        row.tap_y = u.snap(y)
        row.base = u.snap(y + u.TAP_HEIGHT + (1.0 if row.kind == "r" else 0.3))
        y = row.base + row.height + 0.8
    bottom, top = -EDGE, u.snap(y + EDGE)

    # Draw the units, taps and wells
    for row in rows:
        tap_kind = "n" if row.kind == "p" else "p"
        x0, x1 = row.x0 - 1.5, row.x1 + 1.5
        center = u.tap_strip(cell, tap_kind, x0, x1, row.tap_y)
        for element, x, mirrored in row.items:
            trans = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, db.DVector(x, row.base))
            cell.insert(db.DCellInstArray(element.unit.cell.cell_index(), trans))
        row.landings = {}
        for x in row.taps:
            row.landings[x] = u.tap_landing(cell, x, center)
            if row.kind != "r":
                u.tap_column(cell, tap_kind, x, row.tap_y, row.base + row.height - 0.3)
        if row.kind == "p":
            u.box(cell, "nwell", x0 - 0.3, row.tap_y - 0.3, x1 + 0.3, row.base + row.height + 0.3)

    # Drop every pin to its track and join the tracks to the spines
    crossings = defaultdict(list)
    half = TRACK_WIDTH / 2
    for row, pins, (track_of, spans, _), ys in zip(rows, router.channels, router.tracks, track_y):
        for net, x, width in pins:
            ty = ys[track_of[net]]
            reach = row.landings.get(x, row.base + 0.05)
            u.box(cell, "met1", x - width / 2, ty - 0.16, x + width / 2, reach)
            u.via1(cell, x, ty)
        for net, (low, high) in spans.items():
            ty = ys[track_of[net]]
            u.box(cell, "met2", low - half, ty - half, high + half, ty + half)
            if net in router.spines:
                u.via2(cell, router.spines[net], ty)
                crossings[net].append(ty)

    # Run the spines, the ports out to the edge
    pins = {}
    for net, sx in router.spines.items():
        low, high = min(crossings[net]), max(crossings[net])
        if net in HALL_OUTPUTS + COIL_OUTPUTS:
            high = top - 0.2
        elif net in PORTS:
            low = bottom + 0.2
        u.box(cell, "met3", sx - 0.2, low - 0.2, sx + 0.2, high + 0.2)
        if net not in PORTS:
            continue
        y0, y1 = (top - PIN_LENGTH, top) if net in HALL_OUTPUTS + COIL_OUTPUTS else (bottom, bottom + PIN_LENGTH)
        pin = db.DBox(u.snap(sx - 0.6), y0, u.snap(sx + 0.6), y1)
        u.box(cell, "met3", pin.left, pin.bottom, pin.right, pin.top)
        u.box(cell, "met3.pin", pin.left, pin.bottom, pin.right, pin.top)
        u.label(cell, "met3.label", net, sx, (y0 + y1) / 2)
        pins[net] = [("met3", pin)]
    absent = set(PORTS) - set(pins)
    if absent:
        raise RuntimeError(f"ports without a pin: {sorted(absent)}")
    return cell, pins
