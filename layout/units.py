# SKY130 layers and unit drawings

import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "met2.label": (69, 5),
    "met3.label": (70, 5),
    "met2.pin": (69, 16),
    "met3.pin": (70, 16),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "diode": (81, 23),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "boundary": (235, 4),
}

GRID = 0.005

# contact and via sizes
LICON = 0.17
MCON = 0.17
VIA1 = 0.15
VIA2 = 0.20

# MOS unit spacing
POLY_LICON = 0.07
SD_END = 0.30
SD_INNER = 0.31
GATE_LICON_Y = 0.18
NPC_LICON = 0.10  # npc beyond a poly licon on every side (licon.15)
DIFF_Y = 0.60
PIN_WIDTH = 0.26
SHORT_PIN_PITCH = 0.415

# resistor heads
HEAD = 2.08
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
RES_POLY_X = 0.30
RES_RETURN_GAP = 0.40
RES_POLY_Y = 0.30

# tap strip
TAP_HEIGHT = 0.50


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(x0, y0, x1, y1))


def square(cell, name, cx, cy, size):
    box(cell, name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def label(cell, name, text, x, y):
    trans = db.DTrans(db.DVector(snap(x), snap(y)))
    cell.shapes(layer(cell.layout(), name)).insert(db.DText(text, trans))


def cut_row(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop."""
    count = max(1, int(math.floor((stop - start + space) / (size + space) + 1e-9)))
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2 + size / 2
    return [snap(first + i * (size + space)) for i in range(count)]


def via1(cell, cx, cy):
    square(cell, "via1", cx, cy, VIA1)
    square(cell, "met1", cx, cy, 0.32)
    square(cell, "met2", cx, cy, 0.32)


def via2(cell, cx, cy):
    square(cell, "via2", cx, cy, VIA2)
    square(cell, "met2", cx, cy, 0.38)
    square(cell, "met3", cx, cy, 0.40)


class Unit:
    """A drawn unit: its cell, its size and the pins on its bottom edge."""

    def __init__(self, cell, width, height, pins):
        self.cell = cell
        self.width = width
        self.height = height
        self.pins = pins


def mos(layout, name, kind, width, length, fingers=1):
    """nfet_01v8 ("n"), nfet_01v8_lvt ("nlvt"), pfet_01v8 ("p") or pfet_01v8_lvt ("plvt"), gates vertical.

    Pins are (role, x, width) with role S, D or G, every one on met1 down to y = 0.
    Columns alternate S and D from the left. The well is the row's.
    """
    cell = layout.create_cell(name)
    pins = []

    # Short gates keep their contacts further out, so that the S, G and D pins keep
    # met1 spacing where they all reach y = 0.
    poly_licon = max(POLY_LICON, snap(SHORT_PIN_PITCH - length / 2 - LICON / 2))
    end = SD_END + poly_licon - POLY_LICON
    inner = SD_INNER + 2 * (poly_licon - POLY_LICON)

    # Draw the gates, contacted below the diffusion
    gates = []
    x = end
    for _ in range(fingers):
        gates.append((x, x + length))
        x += length + inner
    diff_x1 = gates[-1][1] + end
    diff_y1 = DIFF_Y + width
    for x0, x1 in gates:
        center = (x0 + x1) / 2
        box(cell, "poly", x0, 0.10, x1, diff_y1 + 0.14)
        square(cell, "licon", center, GATE_LICON_Y + LICON / 2, LICON)
        if length >= 0.27:
            half = max(min(length / 2, 0.265), LICON / 2 + NPC_LICON)
            box(cell, "npc", center - half, GATE_LICON_Y - NPC_LICON,
                center + half, GATE_LICON_Y + LICON + NPC_LICON)
        box(cell, "li", center - 0.165, GATE_LICON_Y, center + 0.165, GATE_LICON_Y + LICON)
        square(cell, "mcon", center, GATE_LICON_Y + MCON / 2, MCON)
        box(cell, "met1", center - 0.145, 0.0, center + 0.145, GATE_LICON_Y + MCON + 0.03)
        pins.append(("G", snap(center), 0.29))

    # Short gates share one poly pad, npc and li strip below the diffusion, each at
    # least its minimum width
    if length < 0.27:
        first, last = (gates[0][0] + gates[0][1]) / 2, (gates[-1][0] + gates[-1][1]) / 2
        box(cell, "npc", first - LICON / 2 - NPC_LICON, GATE_LICON_Y - NPC_LICON,
            last + LICON / 2 + NPC_LICON, GATE_LICON_Y + LICON + NPC_LICON)
        box(cell, "li", first - 0.165, GATE_LICON_Y, last + 0.165, GATE_LICON_Y + LICON)
        box(cell, "poly", first - 0.135, 0.10, last + 0.135, GATE_LICON_Y + LICON + 0.08)

    # Contact the source and drain columns
    box(cell, "diff", 0.0, DIFF_Y, diff_x1, diff_y1)
    columns = [gates[0][0] - poly_licon - LICON / 2]
    columns += [x1 + poly_licon + LICON / 2 for _, x1 in gates]
    licons = cut_row(DIFF_Y + 0.06, diff_y1 - 0.06, LICON, 0.17)
    li_y0 = licons[0] - LICON / 2 - 0.08
    li_y1 = licons[-1] + LICON / 2 + 0.08
    mcons = cut_row(li_y0 + 0.03, li_y1 - 0.03, MCON, 0.19)
    for index, cx in enumerate(columns):
        for cy in licons:
            square(cell, "licon", cx, cy, LICON)
        box(cell, "li", cx - LICON / 2, li_y0, cx + LICON / 2, li_y1)
        for cy in mcons:
            square(cell, "mcon", cx, cy, MCON)
        box(cell, "met1", cx - PIN_WIDTH / 2, 0.0, cx + PIN_WIDTH / 2, mcons[-1] + MCON / 2 + 0.06)
        pins.append(("S" if index % 2 == 0 else "D", snap(cx), PIN_WIDTH))

    # Add implant and threshold layers
    implant = "psdm" if kind in ("p", "plvt") else "nsdm"
    box(cell, implant, -0.125, DIFF_Y - 0.125, diff_x1 + 0.125, diff_y1 + 0.125)
    if kind in ("nlvt", "plvt"):
        box(cell, "lvtn", gates[0][0] - 0.18, DIFF_Y - 0.18, gates[-1][1] + 0.18, diff_y1 + 0.18)

    pins.sort(key=lambda pin: pin[1])
    return Unit(cell, snap(diff_x1), snap(diff_y1 + 0.14), pins)


def resistor(layout, name, width, body):
    """One res_high_po segment standing up, with a met1 return from its top head.

    Pins: A at the bottom head, B at the return line. Implants and RPM fill the
    unit's full width so that abutted segments share one block.
    """
    cell = layout.create_cell(name)
    x0 = RES_POLY_X
    x1 = x0 + width
    y0 = RES_POLY_Y
    body_y0 = y0 + HEAD
    body_y1 = body_y0 + body
    y1 = body_y1 + HEAD
    return_x = x1 + RES_RETURN_GAP + PIN_WIDTH / 2
    unit_width = snap(return_x + PIN_WIDTH / 2 + RES_POLY_X)
    center = (x0 + x1) / 2

    box(cell, "poly", x0, y0, x1, y1)
    box(cell, "polyres", x0, body_y0, x1, body_y1)

    # Contact both heads, the top one back down to the bottom edge
    if width >= 0.19 * 2 + 0.17 + 0.16:
        slots = [x0 + 0.08 + SLOT_WIDTH / 2, x1 - 0.08 - SLOT_WIDTH / 2]
    else:
        slots = [center]
    heads = [(y0, body_y0, +1), (body_y1, y1, -1)]
    for head_y0, head_y1, toward_body in heads:
        if toward_body > 0:
            slot_y0, slot_y1 = head_y1 - SLOT_LENGTH, head_y1
            li_y0, li_y1 = head_y0, head_y1 + 0.08
        else:
            slot_y0, slot_y1 = head_y0, head_y0 + SLOT_LENGTH
            li_y0, li_y1 = head_y0 - 0.08, head_y1
        for sx in slots:
            box(cell, "licon", sx - SLOT_WIDTH / 2, slot_y0, sx + SLOT_WIDTH / 2, slot_y1)
        box(cell, "li", x0, li_y0, x1, li_y1)
        mcons = cut_row(slot_y0 + 0.015, slot_y1 - 0.015, MCON, 0.19)
        for sx in slots:
            for cy in mcons:
                square(cell, "mcon", sx, cy, MCON)
        metal_x0 = min(slots) - MCON / 2 - 0.04
        metal_x1 = max(slots) + MCON / 2 + 0.04
        box(cell, "met1", metal_x0, mcons[0] - MCON / 2 - 0.065, metal_x1, mcons[-1] + MCON / 2 + 0.065)
        if toward_body > 0:
            box(cell, "met1", center - PIN_WIDTH / 2, 0.0, center + PIN_WIDTH / 2, mcons[0])
        else:
            top = mcons[-1] + MCON / 2 + 0.065
            box(cell, "met1", metal_x0, top - 0.30, return_x + PIN_WIDTH / 2, top)
            box(cell, "met1", return_x - PIN_WIDTH / 2, 0.0, return_x + PIN_WIDTH / 2, top)

    # Spread the implants over the unit's full width
    box(cell, "rpm", 0.0, y0 - 0.2, unit_width, y1 + 0.2)
    box(cell, "npc", 0.0, y0 - 0.095, unit_width, y1 + 0.095)
    box(cell, "psdm", 0.0, y0 - 0.11, unit_width, y1 + 0.11)

    pins = [("A", snap(center), PIN_WIDTH), ("B", snap(return_x), PIN_WIDTH)]
    return Unit(cell, unit_width, snap(y1 + 0.2), pins)


def tap_strip(cell, kind, x0, x1, y0):
    """Tap along a row, li only; returns its centre line."""
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, "tap", x0, y0, x1, y0 + TAP_HEIGHT)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + TAP_HEIGHT + 0.125)
    cy = y0 + TAP_HEIGHT / 2
    xs = cut_row(x0 + 0.12, x1 - 0.12, LICON, 0.17)
    for cx in xs:
        square(cell, "licon", cx, cy, LICON)
    box(cell, "li", xs[0] - LICON / 2 - 0.08, cy - LICON / 2 - 0.08, xs[-1] + LICON / 2 + 0.08, cy + LICON / 2 + 0.08)
    return cy


def tap_landing(cell, x, cy):
    """mcon and met1 pad on a tap strip at x; returns the pad's top."""
    square(cell, "mcon", x, cy, MCON)
    box(cell, "met1", x - PIN_WIDTH / 2, cy - MCON / 2 - 0.06, x + PIN_WIDTH / 2, cy + MCON / 2 + 0.12)
    return snap(cy + MCON / 2 + 0.12)


def tap_column(cell, kind, x, y0, y1):
    """Tap standing in a gap between units, joined to the strip at y0."""
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, "tap", x - 0.2, y0, x + 0.2, y1)
    box(cell, implant, x - 0.325, y0, x + 0.325, y1 + 0.125)
    ys = cut_row(y0 + TAP_HEIGHT + 0.12, y1 - 0.12, LICON, 0.17)
    for cy in ys:
        square(cell, "licon", x, cy, LICON)
    box(cell, "li", x - LICON / 2, y0 + TAP_HEIGHT / 2, x + LICON / 2, ys[-1] + LICON / 2 + 0.08)


def diode(layout, name, kind, width, height):
    """Junction diode: n+ in the substrate ("n", diode_pw2nd_05v5) or p+ in an n-well
    ("p", diode_pd2nw_05v5), its diffusion width by height from the origin.

    The diode marker covers the diffusion alone, so that area and perimeter are the
    diffusion's. The well, and the tap or guard ring of the other terminal, are the
    caller's. Pin: K for "n" (the cathode), A for "p" (the anode), met1 down to y = 0.
    """
    cell = layout.create_cell(name)
    x0, y0 = 0.0, DIFF_Y
    x1, y1 = width, DIFF_Y + height
    box(cell, "diff", x0, y0, x1, y1)
    box(cell, "diode", x0, y0, x1, y1)
    box(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    xs = cut_row(x0 + 0.06, x1 - 0.06, LICON, 0.17)
    ys = cut_row(y0 + 0.06, y1 - 0.06, LICON, 0.17)
    for cx in xs:
        for cy in ys:
            square(cell, "licon", cx, cy, LICON)
    box(cell, "li", xs[0] - LICON / 2, ys[0] - LICON / 2 - 0.08, xs[-1] + LICON / 2, ys[-1] + LICON / 2 + 0.08)
    mxs = cut_row(xs[0] - LICON / 2 + 0.0, xs[-1] + LICON / 2, MCON, 0.19)
    mys = cut_row(ys[0] - LICON / 2 - 0.05, ys[-1] + LICON / 2 + 0.05, MCON, 0.19)
    for cx in mxs:
        for cy in mys:
            square(cell, "mcon", cx, cy, MCON)
    center = snap((x0 + x1) / 2)
    box(cell, "met1", mxs[0] - MCON / 2 - 0.06, mys[0] - MCON / 2 - 0.06,
        mxs[-1] + MCON / 2 + 0.06, mys[-1] + MCON / 2 + 0.06)
    box(cell, "met1", center - PIN_WIDTH / 2, 0.0, center + PIN_WIDTH / 2, mys[0])
    pin = "K" if kind == "n" else "A"
    return Unit(cell, snap(x1), snap(y1 + 0.125), [(pin, center, PIN_WIDTH)])


# MIM unit: met3 bottom plate around the capm, met4 top plate inside it
MIM_PLATE = 0.14
MIM_TOP_INSET = 0.20
MIM_VIA_PITCH = 2.0


def mim(layout, name, side):
    """One cap_mim_m3_1 unit, side by side um, capm from the origin.

    The bottom plate is met3 reaching MIM_PLATE past the capm on every side; the top
    plate is met4 MIM_TOP_INSET inside it, contacted by a grid of via3. The caller
    reaches the bottom plate on met3 beyond the capm and the top plate on met4.
    """
    cell = layout.create_cell(name)
    box(cell, "capm", 0.0, 0.0, side, side)
    box(cell, "met3", -MIM_PLATE, -MIM_PLATE, side + MIM_PLATE, side + MIM_PLATE)
    box(cell, "met4", MIM_TOP_INSET, MIM_TOP_INSET, side - MIM_TOP_INSET, side - MIM_TOP_INSET)
    count = max(1, int((side - 2 * 0.59 - 0.2) / MIM_VIA_PITCH) + 1)
    span = (count - 1) * MIM_VIA_PITCH
    first = (side - span) / 2
    for i in range(count):
        for j in range(count):
            square(cell, "via3", first + i * MIM_VIA_PITCH, first + j * MIM_VIA_PITCH, 0.2)
    return Unit(cell, snap(side), snap(side), [])


# Guard rings and straight-through resistors

RING_WIDTH = 0.5


def guard_ring(cell, kind, x0, y0, x1, y1, width=RING_WIDTH):
    """Tap ring ("n" or "p") whose outer edge is the box given, contacted to li, mcon and met1 all round.

    Returns the met1 ring's outer and inner boxes.
    """
    implant = "nsdm" if kind == "n" else "psdm"
    sides = ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width))
    for side in sides:
        box(cell, "tap", *side)
    grow = 0.125
    for sx0, sy0, sx1, sy1 in sides:
        box(cell, implant, sx0 - grow, sy0 - grow, sx1 + grow, sy1 + grow)

    # Cut along the ring's centre line, the corners from the rows
    half = width / 2

    def ring_cuts(name, size, space, inset):
        rows = cut_row(x0 + inset, x1 - inset, size, space)
        columns = cut_row(y0 + half + size + space, y1 - half - size - space, size, space)
        for cy in (y0 + half, y1 - half):
            for cx in rows:
                square(cell, name, cx, cy, size)
        for cx in (x0 + half, x1 - half):
            for cy in columns:
                square(cell, name, cx, cy, size)

    # Contact the ring
    ring_cuts("licon", LICON, 0.17, 0.12)
    li = (width - LICON) / 2 - 0.08
    for sx0, sy0, sx1, sy1 in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                               (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        box(cell, "li", sx0 + li, sy0 + li, sx1 - li, sy1 - li)

    # Land met1 on the li ring
    ring_cuts("mcon", MCON, 0.19, 0.2)
    metal = half - MCON / 2 - 0.06
    outer = (x0 + metal, y0 + metal, x1 - metal, y1 - metal)
    inner = (x0 + width - metal, y0 + width - metal, x1 - width + metal, y1 - width + metal)
    for sx0, sy0, sx1, sy1 in ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                               (outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3])):
        box(cell, "met1", sx0, sy0, sx1, sy1)
    return outer, inner


def resistor_through(layout, name, width, body):
    """One res_high_po segment standing up, contacted at both ends for current that passes through it.

    Each head has its slots, li and a met1 pad across the head; pins A (bottom pad) and B (top pad)
    are given as (role, x0, y0, x1, y1) boxes. Implants and RPM fill the unit's full width so that
    segments placed side by side share one block.
    """
    cell = layout.create_cell(name)
    x0 = RES_POLY_X
    x1 = x0 + width
    y0 = RES_POLY_Y
    body_y0 = y0 + HEAD
    body_y1 = body_y0 + body
    y1 = body_y1 + HEAD
    unit_width = snap(x1 + RES_POLY_X)

    box(cell, "poly", x0, y0, x1, y1)
    box(cell, "polyres", x0, body_y0, x1, body_y1)

    # Contact each head across its width
    slots = [x0 + 0.08 + SLOT_WIDTH / 2, x1 - 0.08 - SLOT_WIDTH / 2] if width >= 0.71 else [(x0 + x1) / 2]
    pads = []
    for slot_y0, slot_y1, li_y0, li_y1 in ((body_y0 - SLOT_LENGTH, body_y0, y0, body_y0 + 0.08),
                                           (body_y1, body_y1 + SLOT_LENGTH, body_y1 - 0.08, y1)):
        for sx in slots:
            box(cell, "licon", sx - SLOT_WIDTH / 2, slot_y0, sx + SLOT_WIDTH / 2, slot_y1)
        box(cell, "li", x0, li_y0, x1, li_y1)
        mcons = cut_row(slot_y0 + 0.015, slot_y1 - 0.015, MCON, 0.19)
        for sx in slots:
            for cy in mcons:
                square(cell, "mcon", sx, cy, MCON)
        pad = (snap(min(slots) - MCON / 2 - 0.04), snap(mcons[0] - MCON / 2 - 0.065),
               snap(max(slots) + MCON / 2 + 0.04), snap(mcons[-1] + MCON / 2 + 0.065))
        box(cell, "met1", *pad)
        pads.append(pad)

    box(cell, "rpm", 0.0, y0 - 0.2, unit_width, y1 + 0.2)
    box(cell, "npc", 0.0, y0 - 0.095, unit_width, y1 + 0.095)
    box(cell, "psdm", 0.0, y0 - 0.11, unit_width, y1 + 0.11)

    pins = [("A", *pads[0]), ("B", *pads[1])]
    return Unit(cell, unit_width, snap(y1 + 0.2), pins)
