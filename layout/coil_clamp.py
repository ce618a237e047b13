# Coil input protection

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from units import box, cut_row, diode, guard_ring, mim, mos, resistor_through, snap, square

OUTPUT = os.path.join(ROOT, "build", "gds", "coil_clamp.gds")
PORTS = ("vdd", "vss", "cp", "cn", "gp", "gn")

# Devices, as in cells/coil_clamp.spice
SERIES_SEGMENTS = 16
SERIES_WIDTH = 5.0
SERIES_BODY = 245.1
FILTER_WIDTH = 5.0
FILTER_BODY = 23.7
LINE_JUNCTION = 80.0
RAIL_JUNCTION = 40.0
JUNCTION_LENGTH = 0.15
RAIL_DIODE = 20.0
FILTER_UNIT = 34.1

# Floorplan. The p line is drawn left of the axis (x < 0) and the n line is its mirror image,
# with every net's p and n names exchanged. Junction blocks of the lines' clamp, by row and side:
# the top row holds the junctions whose anode is a line, the bottom row those whose well is one.
ACROSS = {
    ("top", -1): ("xdf0", "ap", "dfp"),
    ("top", +1): ("xdr0", "an", "dfn"),
    ("bottom", -1): ("xdr1", "dfn", "ap"),
    ("bottom", +1): ("xdf1", "dfp", "an"),
}

# Line current: 38.1 mA peak at ff_cold for a 10 A step with a 20 ns edge (clamp record). The
# kit's average current density at 90 C is 2.8 mA/um on met1 and met2 and 6.8 mA/um on met3 and
# met4, and 0.36, 0.29, 0.48 and 0.48 mA per mcon, via1, via2 and via3, so a wire of the line
# current is at least 13.6 um of met1 or met2 or 5.6 um of met3 or met4, and every change of
# layer has at least 106 mcons, 132 via1, 80 via2 or 80 via3.
LINE_METAL = 6.0
BUS = 8.0
GAP = 1.5

# Cut sizes, spacings and insets from the metal edges
CUTS = {"via1": (0.15, 0.17, 0.1), "via2": (0.2, 0.2, 0.15), "via3": (0.2, 0.2, 0.15)}
METALS = ("met1", "met2", "met3", "met4")


def cuts(cell, layer, x0, y0, x1, y1):
    size, space, inset = CUTS[layer]
    xs = cut_row(min(x0, x1) + inset, max(x0, x1) - inset, size, space)
    ys = cut_row(min(y0, y1) + inset, max(y0, y1) - inset, size, space)
    for cx in xs:
        for cy in ys:
            square(cell, layer, cx, cy, size)
    return len(xs) * len(ys)


def stack(cell, x0, y0, x1, y1, lower, upper):
    """Metal from lower to upper over one box, with every via between them; returns the least cut count."""
    first, last = METALS.index(lower), METALS.index(upper)
    counts = []
    for level in range(first, last + 1):
        box(cell, METALS[level], x0, y0, x1, y1)
        if level < last:
            counts.append(cuts(cell, f"via{level + 1}", x0, y0, x1, y1))
    return min(counts) if counts else 0


def text(cell, layer, net, x, y):
    number = {"met2": 69, "met3": 70, "met4": 71}[layer]
    cell.shapes(cell.layout().layer(number, 5)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


# Junction: a pfet with its gates, sources and drains on the anode and its well the cathode

FRAME = 3.6


def junction(layout, name, width):
    """Single-gate pfet on its side, in its n ring (cathode) and p ring (vss).

    One gate only: Magic puts a net's whole diffusion on one source, and a second gate on the
    same net would come out with a source of zero area and perimeter, which the kit's BSIM4
    model turns into a junction thousands of times too strong.
    Returns the cell and its boxes: the anode's met4 plate, the cathode's met3 frame (outer and
    inner box) and the p ring's met1 outer box.
    """
    cell = layout.create_cell(name)
    device = mos(layout, f"{name}_pfet", "p", width, JUNCTION_LENGTH)
    length, thickness = device.height, device.width
    cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DCplxTrans(1, 90, False, length, 0.0)))

    # Anode: source, drain and gate under one plate, up to met4
    stack(cell, 0.14, 0.0, length, thickness, "met1", "met4")
    anode = (0.14, thickness / 2 - LINE_METAL / 2, length, thickness / 2 + LINE_METAL / 2)
    box(cell, "met4", *anode)

    # Cathode: n ring in the well, collected on met2 and met3 all round
    gap = 0.45
    ring = (-gap - 0.5, -gap - 0.5, length + gap + 0.5, thickness + gap + 0.5)
    guard_ring(cell, "n", *ring)
    well = (ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    box(cell, "nwell", *well)
    p_ring = (well[0] - 0.9, well[1] - 0.9, well[2] + 0.9, well[3] + 0.9)
    p_outer, _ = guard_ring(cell, "p", *p_ring)
    outer = (p_ring[0] - FRAME, p_ring[1] - FRAME, p_ring[2] + FRAME, p_ring[3] + FRAME)
    inner = (ring[0] + 0.5, ring[1] + 0.5, ring[2] - 0.5, ring[3] - 0.5)
    centre = 0.25
    for x in (ring[0] + centre, ring[2] - centre):
        for cy in cut_row(ring[1] + 0.6, ring[3] - 0.6, 0.15, 0.17):
            square(cell, "via1", x, cy, 0.15)
    for y in (ring[1] + centre, ring[3] - centre):
        for cx in cut_row(ring[0] + 0.35, ring[2] - 0.35, 0.15, 0.17):
            square(cell, "via1", cx, y, 0.15)
    for layer in ("met2", "met3"):
        for side in ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                     (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])):
            box(cell, layer, *side)
    for side in ((outer[0], outer[1], outer[2], ring[1]), (outer[0], ring[3], outer[2], outer[3]),
                 (outer[0], ring[1], ring[0], ring[3]), (ring[2], ring[1], outer[2], ring[3])):
        cuts(cell, "via2", *side)
    return cell, dict(anode=anode, outer=outer, inner=inner, p_ring=p_outer)


def shifted(area, dx, dy):
    return (area[0] + dx, area[1] + dy, area[2] + dx, area[3] + dy)


def place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.DTrans(db.DVector(x, y)).to_itype(0.001))))


def side_box(top, layer, side, u0, y0, u1, y1):
    """Box between distances u0 and u1 from the axis on one side (-1 left, +1 right)."""
    box(top, layer, side * u0, y0, side * u1, y1)


def side_stack(top, side, u0, y0, u1, y1, lower, upper):
    x0, x1 = sorted((side * u0, side * u1))
    return stack(top, x0, y0, x1, y1, lower, upper)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("coil_clamp")
    counts = {}

    junction_cell, j = junction(layout, "line_junction", LINE_JUNCTION)
    jx0, jy0, jx1, jy1 = j["outer"]
    j_width, j_height = jx1 - jx0, jy1 - jy0
    rail_cell, r = junction(layout, "rail_junction", RAIL_JUNCTION)
    rx0, ry0, rx1, ry1 = r["outer"]
    r_width = rx1 - rx0
    series = resistor_through(layout, "series_segment", SERIES_WIDTH, SERIES_BODY)
    filter_res = resistor_through(layout, "filter_resistor", FILTER_WIDTH, FILTER_BODY)
    rail_diode = diode(layout, "rail_diode", "n", RAIL_DIODE, RAIL_DIODE)
    filter_cap = mim(layout, "filter_unit", FILTER_UNIT)

    # Supply rails along the bottom edge
    vss_rail = (0.0, 3.0)
    vdd_rail = (4.5, 7.5)

    # Filter capacitor: a column of units on the axis, plates alternated
    cap_y0 = 12.0
    cap_pitch = FILTER_UNIT + 2.0
    cap_half = FILTER_UNIT / 2
    bus_inner = cap_half + 3.0
    bus_outer = bus_inner + 3.0
    cap_top = cap_y0 + 4 * cap_pitch - 2.0
    for side, net in ((-1, "gp"), (+1, "gn")):
        side_box(top, "met3", side, bus_inner, 0.0, bus_outer, cap_top)
        side_stack(top, side, bus_inner, cap_y0, bus_outer, cap_top, "met3", "met4")
    for k in range(4):
        y = cap_y0 + k * cap_pitch
        place(top, filter_cap.cell, -cap_half, y)
        top_side = -1 if k % 2 == 0 else +1
        middle = y + cap_half
        side_box(top, "met4", top_side, cap_half - 0.2 - 1.0, middle - 3.0, bus_inner + 1.0, middle + 3.0)
        side_box(top, "met3", -top_side, cap_half, middle - 3.0, bus_inner + 1.0, middle + 3.0)

    # Junctions of the lines' clamp, two rows about the channel
    group_y0 = cap_top + 6.0
    channel = 1.5 + LINE_METAL + 1.5 + LINE_METAL + 1.5
    rows = {"bottom": group_y0, "top": group_y0 + j_height + channel}
    placed = {}
    for (row, side), (name, anode, cathode) in ACROSS.items():
        u0 = 1.0
        x = (u0 - jx0) if side > 0 else -(u0 + j_width) - jx0
        y = rows[row] - jy0
        place(top, junction_cell, x, y)
        placed[name] = {key: shifted(area, x, y) for key, area in j.items()}

    # Tracks of the two inner nodes through the channel, drops outside the group
    lower = (rows["bottom"] + j_height + 1.5, rows["bottom"] + j_height + 1.5 + LINE_METAL)
    upper = (lower[1] + 1.5, lower[1] + 1.5 + LINE_METAL)
    group_u1 = 1.0 + j_width
    drop_u = (group_u1 + GAP, group_u1 + GAP + LINE_METAL)

    # dfp: from xdf0's frame down to the upper track, across, down outside and onto xdf1's anode
    frame = placed["xdf0"]["outer"]
    box(top, "met3", frame[0] + 2.0, upper[0], frame[2] - 2.0, frame[1] + 1.0)
    box(top, "met3", frame[0] + 2.0, upper[0], drop_u[1], upper[1])
    anode = placed["xdf1"]["anode"]
    counts["dfp track"] = stack(top, drop_u[0], upper[0], drop_u[1], upper[1], "met3", "met4")
    middle = (anode[1] + anode[3]) / 2
    box(top, "met4", drop_u[0], middle - LINE_METAL / 2, drop_u[1], upper[1])
    box(top, "met4", anode[0], middle - LINE_METAL / 2, drop_u[1], middle + LINE_METAL / 2)

    # dfn: from the inner side of xdr0's frame on met4 down to the lower track, across, down
    # outside and onto xdr1's anode
    frame, inner = placed["xdr0"]["outer"], placed["xdr0"]["inner"]
    hop = (frame[0], inner[0] - 0.5)
    counts["dfn frame"] = stack(top, hop[0], frame[1], hop[1], frame[3], "met3", "met4")
    box(top, "met4", hop[0], lower[0], hop[1], frame[3])
    counts["dfn track"] = stack(top, hop[0], lower[0], hop[1], lower[1], "met3", "met4")
    box(top, "met3", -drop_u[1], lower[0], hop[1], lower[1])
    anode = placed["xdr1"]["anode"]
    counts["dfn drop"] = stack(top, -drop_u[1], lower[0], -drop_u[0], lower[1], "met3", "met4")
    middle = (anode[1] + anode[3]) / 2
    box(top, "met4", -drop_u[1], middle - LINE_METAL / 2, -drop_u[0], lower[1])
    box(top, "met4", -drop_u[1], middle - LINE_METAL / 2, anode[2], middle + LINE_METAL / 2)

    # Series resistors: parallel segments above the junctions, line buses below and above them
    bus_y0 = rows["top"] + j_height + 3.0
    series_y = bus_y0 + BUS
    series_u0 = 5.0
    series_u1 = series_u0 + SERIES_SEGMENTS * series.width
    pad_a, pad_b = [pin[1:] for pin in series.pins]
    line_buses = {}
    for side, line, pin in ((-1, "ap", "cp"), (+1, "an", "cn")):
        for index in range(SERIES_SEGMENTS):
            u = series_u0 + index * series.width
            x = -u - series.width if side < 0 else u
            place(top, series.cell, x, series_y)
            for pad in (pad_a, pad_b):
                stack(top, *shifted(pad, x, series_y), "met1", "met2")
        low = (series_y + pad_a[1], series_y + pad_a[3])
        high = (series_y + pad_b[1], series_y + pad_b[3])
        counts[f"{line} bus"] = side_stack(top, side, series_u0, bus_y0, series_u1, low[1], "met2", "met3")
        counts[f"{pin} bus"] = side_stack(top, side, series_u0, high[0], series_u1, high[1] + BUS, "met2", "met3")
        line_buses[line] = (bus_y0, low[1])
        cell_top = high[1] + BUS
        middle = (series_u0 + series_u1) / 2
        text(top, "met3", pin, side * middle, cell_top - 1.0)

    # Top-row anodes up to their line's bus, bottom-row wells out to it
    strap_u0 = drop_u[1] + GAP
    strap_u1 = strap_u0 + LINE_METAL
    for side, line, top_name, bottom_name in ((-1, "ap", "xdf0", "xdr1"), (+1, "an", "xdr0", "xdf1")):
        anode = placed[top_name]["anode"]
        centre = (anode[0] + anode[2]) / 2
        counts[f"{line} anode"] = stack(top, centre - LINE_METAL / 2, line_buses[line][0], centre + LINE_METAL / 2,
                                        line_buses[line][1], "met3", "met4")
        box(top, "met4", centre - LINE_METAL / 2, (anode[1] + anode[3]) / 2, centre + LINE_METAL / 2,
            line_buses[line][0] + 1.0)
        frame = placed[bottom_name]["outer"]
        side_box(top, "met3", side, strap_u0, rows["bottom"], strap_u1, line_buses[line][1])
        side_box(top, "met3", side, series_u1 - 1.0, line_buses[line][0], strap_u1, line_buses[line][1])
        side_box(top, "met3", side, group_u1 - 1.0, frame[1], strap_u0 + 1.0, frame[3])

    # Gate filter resistors, rail clamps and the supplies beside the capacitor column
    filter_u0 = bus_outer + 2.0
    filter_y = cap_y0
    rail_line = (filter_u0 + filter_res.width + 6.0, filter_u0 + filter_res.width + 8.0)
    rails_u0 = rail_line[1] + 3.0
    trunk = None
    diode_pin = [pin for pin in rail_diode.pins][0]
    for side, line, gate in ((-1, "ap", "gp"), (+1, "an", "gn")):
        # line down the outside at the rail clamps' current
        side_box(top, "met3", side, strap_u0, rows["bottom"], rail_line[1], rows["bottom"] + 2.0)
        side_box(top, "met3", side, rail_line[0], 9.0, rail_line[1], rows["bottom"] + 2.0)

        # filter resistor: line at its top, gate at its bottom
        x = side * filter_u0 - (filter_res.width if side < 0 else 0)
        place(top, filter_res.cell, x, filter_y)
        pad_a, pad_b = [shifted(pin[1:], x, filter_y) for pin in filter_res.pins]
        stack(top, *pad_a, "met1", "met3")
        stack(top, *pad_b, "met1", "met3")
        side_box(top, "met3", side, bus_outer - 1.0, pad_a[1], filter_u0 + 1.0, pad_a[3])
        side_box(top, "met3", side, filter_u0 + filter_res.width - 1.0, pad_b[1], rail_line[0] + 1.0, pad_b[3])

        # rail clamp to vdd on the gate, its anode on met4 to the gate bus
        jx = (side * rails_u0 - rx0) if side > 0 else -(rails_u0 + r_width) - rx0
        jy = 10.0 - ry0
        place(top, rail_cell, jx, jy)
        clamp = {key: shifted(area, jx, jy) for key, area in r.items()}
        anode = clamp["anode"]
        middle = (anode[1] + anode[3]) / 2
        side_box(top, "met4", side, bus_inner + 1.0, middle - 1.5, abs(anode[0] if side < 0 else anode[2]) - 1.0,
                 middle + 1.5)
        frame = clamp["outer"]
        box(top, "met2", frame[0] + 2.0, vdd_rail[0], frame[2] - 2.0, frame[1] + 1.0)

        # rail clamp to vss: n+ diode in its p ring, cathode on the line
        dx = side * (rails_u0 + 2.0) - (RAIL_DIODE if side < 0 else 0)
        dy = clamp["outer"][3] + 3.0
        place(top, rail_diode.cell, dx, dy - 0.6)
        ring = (dx - 1.0, dy - 1.0 - 0.6, dx + RAIL_DIODE + 1.0, dy + RAIL_DIODE + 1.0)
        guard_ring(top, "p", *ring)
        field = (dx + 0.5, dy + 0.5, dx + RAIL_DIODE - 0.5, dy + RAIL_DIODE - 0.5)
        stack(top, *field, "met1", "met3")
        side_box(top, "met3", side, rail_line[0], (field[1] + field[3]) / 2 - 1.0, rails_u0 + 3.0,
                 (field[1] + field[3]) / 2 + 1.0)

        # vss trunk outside everything, tied to each p ring on met1
        trunk_u0 = rails_u0 + max(r_width, RAIL_DIODE + 3.0) + 3.0
        side_box(top, "met1", side, trunk_u0, vss_rail[0], trunk_u0 + 2.0, rows["top"] + j_height)
        side_stack(top, side, trunk_u0, vss_rail[0], trunk_u0 + 2.0, vss_rail[1], "met1", "met2")
        p_ring = clamp["p_ring"]
        side_box(top, "met1", side, abs(p_ring[0] if side < 0 else p_ring[2]) - 0.5, (p_ring[1] + p_ring[3]) / 2 - 0.5,
                 trunk_u0 + 1.0, (p_ring[1] + p_ring[3]) / 2 + 0.5)
        side_box(top, "met1", side, abs(ring[0] if side < 0 else ring[2]) - 0.3, (ring[1] + ring[3]) / 2 - 0.5,
                 trunk_u0 + 1.0, (ring[1] + ring[3]) / 2 + 0.5)
        for name in [value[0] for key, value in ACROSS.items() if key[1] == side]:
            p_ring = placed[name]["p_ring"]
            side_box(top, "met1", side, abs(p_ring[0] if side < 0 else p_ring[2]) - 0.5,
                     (p_ring[1] + p_ring[3]) / 2 - 0.5, trunk_u0 + 1.0, (p_ring[1] + p_ring[3]) / 2 + 0.5)

        # gate pin at the bottom edge
        text(top, "met3", gate, side * (bus_inner + bus_outer) / 2, 1.5)

    # Supply rails across the cell
    width = trunk_u0 + 2.0
    box(top, "met2", -width, vss_rail[0], width, vss_rail[1])
    box(top, "met2", -width, vdd_rail[0], width, vdd_rail[1])
    text(top, "met2", "vss", -width + 2.0, (vss_rail[0] + vss_rail[1]) / 2)
    text(top, "met2", "vdd", -width + 2.0, (vdd_rail[0] + vdd_rail[1]) / 2)

    missing = [port for port in PORTS if not any(shape.text_string == port
                                                  for layer in (69, 70) for shape in top.shapes(layout.layer(layer, 5)).each()
                                                  if shape.is_text())]
    if missing:
        raise RuntimeError(f"ports without a label: {missing}")
    short = {name: count for name, count in counts.items() if count < 80}
    if short:
        raise RuntimeError(f"too few cuts for the line current: {short}")

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    area = top.dbbox()
    print(f"coil_clamp {area.width():.2f} x {area.height():.2f} um")
    for name, count in counts.items():
        print(f"cuts {name}: {count}")
    print(f"wrote {OUTPUT}")



if __name__ == "__main__":
    main()
