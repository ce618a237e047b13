# Capacitor array of the gm-C core

import klayout.db as db

from units import LAYERS as UNIT_LAYERS

# Layers beyond the unit drawings' own
LAYERS = dict(UNIT_LAYERS, via3=(70, 44), met4=(71, 20), via4=(71, 44), met5=(72, 20), capm=(89, 44))

# Lengths below are in nm (database units of 1 nm).
UNIT = 39380
PLATE = 140
PITCH_X = 53000
PITCH_Y = 40980
STRIP = 3000

# Each unit is named by its top and bottom plate nets. P and N are the Hall
# trim bank (bit 0 to 3, per side), B the coil copy of bit 3.
KINDS = {
    "H+": ("vhp", "vhn"), "H-": ("vhn", "vhp"),
    "C+": ("vcp", "vcn"), "C-": ("vcn", "vcp"),
    "P0": ("vhp", "bp0"), "P1": ("vhp", "bp1"), "P2": ("vhp", "bp2"), "P3": ("vhp", "bp3"),
    "N0": ("vhn", "bn0"), "N1": ("vhn", "bn1"), "N2": ("vhn", "bn2"), "N3": ("vhn", "bn3"),
    "B+": ("vcp", "cbp"), "B-": ("vcn", "cbn"),
    "--": ("vss", "vss"),
}

# Placement, top row first, columns -5 to 5. Every group is symmetric about
# the centre but for three Hall and three coil units, which form two opposite
# triangles with their centroid on the centre, and the bit-0 pair. The second
# moments of Hall and coil, and of Hall bit 3 and the coil copy, differ by
# under 2% of their mean square distance from the centre, so a bowed gradient
# moves the Hall and coil corners alike. A ring of dummy units surrounds it.
PLAN = """
    H+ C+ H- N3 B- C- P3 N1 C+ H+ B+
    C- P1 N2 B+ H- H+ P2 C+ B- P3 N3
    P3 P2 B+ B+ C- P0 C+ N3 N2 B- H-
    C- B- N3 H+ P3 -- P3 H- N3 B- C+
    H+ B- N2 N3 H- N0 H+ B+ B+ P2 P3
    N3 P3 B- C- P2 C+ H- B+ N2 P1 C-
    B+ H+ C+ N1 P3 C- B- N3 H- C+ H+
"""

# Channel left of each column: met5 tracks for top plates, met2 tracks for
# bottom plates, centres measured leftwards from the column's capm edge.
TOP_TRACKS = {"vhp": 1540, "vhn": 4740, "vcp": 7940, "vcn": 11140}
TOP_WIDTH = 1600
BOTTOM_TRACK = 1240
BOTTOM_PITCH = 1600
BOTTOM_WIDTH = 1000
TAB = 1500

# Buses below the array, top first. The first four carry met3 and met4.
BUSES = ["vhp", "vhn", "vcp", "vcn", "bp3", "bn3", "bp2", "bn2", "bp1", "bn1", "bp0", "bn0", "cbp", "cbn"]
BUS_HEIGHT = 2000
BUS_PITCH = 3000

# Switches: (left edge of the pair, width in nm, nets of the two drains, gate net)
SWITCHES = [
    (-120000, 2000, ("bp1", "bn1"), "fc1"),
    (-105000, 1000, ("bp0", "bn0"), "fc0"),
    (-70000, 8000, ("bp3", "bn3"), "fc3"),
    (-48000, 4000, ("bp2", "bn2"), "fc2"),
    (40000, 8000, ("cbp", "cbn"), "vdd"),
]
GAP = 2000
RAIL = (-121000, 59000)

# Stubs from the buses and the rail to the bottom edge: net and centre
OUTLETS = [("vhp", -17000), ("vhn", -13000), ("vss", 0), ("vcn", 13000), ("vcp", 17000)]
PIN_WIDTH = 2000
PIN_HEIGHT = 2000


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(cell, name, x1, y1, x2, y2, size, space, inset):
    """Fill a box with square cuts, centred, at least inset from every side."""
    pitch = size + space
    columns = max(1, (x2 - x1 - 2 * inset - size) // pitch + 1)
    rows = max(1, (y2 - y1 - 2 * inset - size) // pitch + 1)
    left = x1 + (x2 - x1 - (columns - 1) * pitch - size) // 2 // 5 * 5
    bottom = y1 + (y2 - y1 - (rows - 1) * pitch - size) // 2 // 5 * 5
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, name, x, y, x + size, y + size)


def via1(cell, x1, y1, x2, y2):
    box(cell, "met1", x1, y1, x2, y2)
    box(cell, "met2", x1, y1, x2, y2)
    cuts(cell, "via1", x1, y1, x2, y2, 150, 170, 100)


def via2(cell, x1, y1, x2, y2):
    cuts(cell, "via2", x1, y1, x2, y2, 200, 200, 150)


def via3(cell, x1, y1, x2, y2):
    cuts(cell, "via3", x1, y1, x2, y2, 200, 200, 150)


def via4(cell, x1, y1, x2, y2):
    cuts(cell, "via4", x1, y1, x2, y2, 800, 800, 400)


def plan():
    """Kind of every active unit by (column, row), both counted from the centre."""
    rows = [line.split() for line in PLAN.strip().splitlines()]
    half_rows, half_columns = len(rows) // 2, len(rows[0]) // 2
    return {(column - half_columns, half_rows - row): kind
            for row, line in enumerate(rows) for column, kind in enumerate(line)}


def capm_box(column, row):
    x, y = column * PITCH_X - UNIT // 2, row * PITCH_Y - UNIT // 2
    return x, y, x + UNIT, y + UNIT


def draw_unit(cell, column, row, dummy):
    left, bottom, right, top = capm_box(column, row)
    box(cell, "capm", left, bottom, right, top)
    box(cell, "met3", left - PLATE, bottom - PLATE, right + PLATE, top + PLATE)
    box(cell, "met4", left + 200, bottom + 200, right - 200, top - 200)

    # Contact the top plate at a 2 um grid
    for i in range(20):
        for j in range(20):
            x, y = left + 590 + 2000 * i, bottom + 590 + 2000 * j
            box(cell, "via3", x, y, x + 200, y + 200)

    # Tie a dummy's top plate to its bottom plate beside the capm
    if dummy:
        box(cell, "met3", right, bottom - PLATE, right + 700, top + PLATE)
        box(cell, "met4", right - 200, bottom + 200, right + 600, top - 200)
        cuts(cell, "via3", right + 300, bottom + 300, right + 500, top - 300, 200, 1000, 0)


def draw_tabs(cell, column, row, top_net, bottom_slot):
    """Reach from the unit into its channel and drop onto the tracks of its nets."""
    left, bottom, right, top = capm_box(column, row)
    middle = (bottom + top) // 2
    track = left - BOTTOM_TRACK - bottom_slot * BOTTOM_PITCH
    box(cell, "met3", track - BOTTOM_WIDTH // 2, middle - TAB, left - PLATE, middle + TAB)
    via2(cell, track - BOTTOM_WIDTH // 2, middle - TAB, track + BOTTOM_WIDTH // 2, middle + TAB)
    if top_net is not None:
        track = left - TOP_TRACKS[top_net]
        box(cell, "met4", track - TOP_WIDTH // 2, middle - TAB, left + 200, middle + TAB)
        via4(cell, track - TOP_WIDTH // 2, middle - TAB, track + TOP_WIDTH // 2, middle + TAB)


def draw_row(cell, xs, y, name, inset, size, pitch):
    """A row of square cuts along x, centred on y."""
    first, last = xs
    count = max(1, (last - first - 2 * inset - size) // pitch + 1)
    start = first + (last - first - (count - 1) * pitch - size) // 2 // 5 * 5
    for i in range(count):
        box(cell, name, start + i * pitch, y - size // 2, start + i * pitch + size, y + size // 2)
    return start, start + (count - 1) * pitch + size


def draw_contacts(cell, left, right, middle):
    """Contact a source or drain strip from diffusion up to met1."""
    first, last = draw_row(cell, (left, right), middle, "licon", 120, 170, 340)
    box(cell, "li", first - 80, middle - 85, last + 80, middle + 85)
    first, last = draw_row(cell, (first - 80, last + 80), middle, "mcon", 0, 170, 360)
    box(cell, "met1", first - 60, middle - 145, last + 60, middle + 145)
    return first - 60, last + 60


def draw_switch_pair(cell, x, y, width):
    """Two nfet_01v8 (l = 0.15) with one gate line, sources on the rail below.
    Returns the drain landing centres and the gate pad centre."""
    total = 2 * width + GAP
    box(cell, "nsdm", x - 125, y - 125, x + total + 125, y + 1275)
    box(cell, "poly", x - 130, y + 500, x + total + 130, y + 650)

    # Contact the gate in the gap
    pad = x + width + GAP // 2
    box(cell, "poly", pad - 250, y + 325, pad + 250, y + 825)
    box(cell, "npc", pad - 185, y + 390, pad + 185, y + 760)
    box(cell, "licon", pad - 85, y + 490, pad + 85, y + 660)
    box(cell, "li", pad - 170, y + 410, pad + 170, y + 740)
    box(cell, "mcon", pad - 85, y + 490, pad + 85, y + 660)
    via1(cell, pad - 600, y + 75, pad + 600, y + 1075)

    drains = []
    for side in range(2):
        left = x + side * (width + GAP)
        box(cell, "diff", left, y, left + width, y + 1150)

        # Strap source to the rail
        first, last = draw_contacts(cell, left, left + width, y + 250)
        box(cell, "met1", first, y - 700, last, y + 395)

        # Lift drain to its landing
        first, last = draw_contacts(cell, left, left + width, y + 900)
        centre = left + width // 2
        box(cell, "met1", first, y + 755, last, y + 1300)
        box(cell, "met1", centre - 600, y + 1300, centre + 600, y + 2300)
        via1(cell, centre - 600, y + 1300, centre + 600, y + 2300)
        drains.append(centre)
    return drains, pad


def draw_rail(cell, x1, x2, y):
    """Substrate tap strip on vss, below the switches."""
    box(cell, "tap", x1, y - 1200, x2, y - 700)
    box(cell, "psdm", x1 - 125, y - 1325, x2 + 125, y - 575)
    first, last = draw_row(cell, (x1, x2), y - 950, "licon", 120, 170, 340)
    box(cell, "li", first - 80, y - 1035, last + 80, y - 865)
    draw_row(cell, (first - 80, last + 80), y - 950, "mcon", 0, 170, 360)
    box(cell, "met1", x1, y - 1250, x2, y - 650)


def draw_array(layout):
    cell = layout.create_cell("cap_array")
    kinds = plan()
    columns = max(column for column, _ in kinds) + 1
    rows = max(row for _, row in kinds) + 1

    # Draw units and dummy ring
    for column in range(-columns, columns + 1):
        for row in range(-rows, rows + 1):
            kind = kinds.get((column, row), "--")
            draw_unit(cell, column, row, kind == "--")

    # Tie the ring to a vss frame
    outer_left = capm_box(-columns, 0)[0] - PLATE
    outer_right = capm_box(columns, 0)[2] + 700
    outer_bottom = capm_box(0, -rows)[1] - PLATE
    outer_top = capm_box(0, rows)[3] + PLATE
    box(cell, "met3", outer_left - STRIP, outer_bottom - STRIP, outer_right + STRIP, outer_bottom)
    box(cell, "met3", outer_left - STRIP, outer_top, outer_right + STRIP, outer_top + STRIP)
    box(cell, "met3", outer_left - STRIP, outer_bottom, outer_left, outer_top)
    box(cell, "met3", outer_right, outer_bottom, outer_right + STRIP, outer_top)

    # Lay buses below the array
    bus_left = capm_box(-columns + 1, 0)[0] - 13000
    bus_right = capm_box(columns - 1, 0)[2]
    bus_top = outer_bottom - STRIP - 1000
    bus_y = {net: bus_top - i * BUS_PITCH - BUS_HEIGHT for i, net in enumerate(BUSES)}
    for net, y in bus_y.items():
        box(cell, "met3", bus_left, y, bus_right, y + BUS_HEIGHT)
        if net in TOP_TRACKS:
            box(cell, "met4", bus_left, y, bus_right, y + BUS_HEIGHT)
            for column in range(-columns + 1, columns):
                middle = column * PITCH_X
                via3(cell, middle - 5000, y, middle + 5000, y + BUS_HEIGHT)

    # Run tabs and tracks per column
    for column in range(-columns + 1, columns):
        units = sorted(((row, kinds[column, row]) for row in range(-rows + 1, rows)), reverse=True)
        slots, reach = {}, {}
        left = capm_box(column, 0)[0]
        for row, kind in units:
            top_net, bottom_net = KINDS[kind]
            slot = slots.setdefault(bottom_net, len(slots))
            draw_tabs(cell, column, row, None if kind == "--" else top_net, slot)
            middle = row * PITCH_Y
            for key in (("met2", bottom_net), ("met5", top_net)):
                if key[0] == "met5" and kind == "--":
                    continue
                reach[key] = max(reach.get(key, middle), middle)
        for (layer, net), high in reach.items():
            if layer == "met2":
                track = left - BOTTOM_TRACK - slots[net] * BOTTOM_PITCH
                half = BOTTOM_WIDTH // 2
                low = outer_bottom - STRIP if net == "vss" else bus_y[net]
                box(cell, "met2", track - half, low, track + half, high + TAB)
                if net == "vss":
                    via2(cell, track - half, low, track + half, low + STRIP)
                else:
                    via2(cell, track - half, low, track + half, low + BUS_HEIGHT)
            else:
                track = left - TOP_TRACKS[net]
                half = TOP_WIDTH // 2
                low = bus_y[net]
                box(cell, "met5", track - half, low, track + half, high + TAB)
                via4(cell, track - half, low, track + half, low + BUS_HEIGHT)

    # Place switches on their rail
    switch_y = bus_y[BUSES[-1]] - 3000 - 2300
    edge = switch_y - 8000
    draw_rail(cell, RAIL[0], RAIL[1], switch_y)
    pins = {}
    for x, width, drain_nets, gate_net in SWITCHES:
        drains, pad = draw_switch_pair(cell, x, switch_y, width)
        for centre, net in zip(drains, drain_nets):
            box(cell, "met2", centre - 600, switch_y + 1300, centre + 600, bus_y[net] + BUS_HEIGHT)
            via2(cell, centre - 600, bus_y[net], centre + 600, bus_y[net] + BUS_HEIGHT)
        box(cell, "met2", pad - 1000, edge, pad + 1000, switch_y + 1075)
        pins.setdefault(gate_net, []).append(("met2", db.DBox((pad - 1000) / 1000, edge / 1000, (pad + 1000) / 1000, (edge + PIN_HEIGHT) / 1000)))

    # Bring nets to the bottom edge
    for net, centre in OUTLETS:
        half = PIN_WIDTH // 2
        if net == "vss":
            box(cell, "met2", centre - half, edge, centre + half, outer_bottom)
            via1(cell, centre - half, switch_y - 1250, centre + half, switch_y - 650)
            via2(cell, centre - half, outer_bottom - STRIP, centre + half, outer_bottom)
        else:
            box(cell, "met2", centre - half, edge, centre + half, bus_y[net] + BUS_HEIGHT)
            via2(cell, centre - half, bus_y[net], centre + half, bus_y[net] + BUS_HEIGHT)
        pins.setdefault(net, []).append(("met2", db.DBox((centre - half) / 1000, edge / 1000, (centre + half) / 1000, (edge + PIN_HEIGHT) / 1000)))

    # Label pins
    for net, shapes in pins.items():
        for name, area in shapes:
            centre = area.center()
            cell.shapes(layout.layer(*LAYERS[name + ".label"])).insert(db.DText(net, centre.x, centre.y))
    return cell, pins
