# Gm-C core assembly

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

import units as u
from capacitors import box, draw_array, via2
from stages import draw_stages

OUTPUT = os.path.join(ROOT, "build", "gds", "gmc_core.gds")

# Lengths in nm
CHANNEL = 34000
TRACK = 2000
TRACK_PITCH = 4000
LEG = 2000
SIDE = 6000
DROP = 14000

# Channel tracks between the array and the stages: level from the bottom and
# the side of the block that the track runs to
TRACKS = {
    "vhn": (0, "left"), "vhp": (1, "left"), "vss": (2, "left"),
    "fc2": (3, "left"), "fc3": (4, "left"), "fc0": (5, "left"), "fc1": (6, "left"),
    "vcn": (0, "right"), "vcp": (1, "right"), "vdd": (2, "right"),
}

# Supply runs below the stages, feeding their bottom pins from the sides
RUNS = {"vss": -6000, "vdd": -10000}

# Antenna diodes under the code tracks' left ends, in um from the block's left edge
CODES = ("fc0", "fc1", "fc2", "fc3")
ANTENNA_SIDE = 0.5
ANTENNA_TAP = 10.0
ANTENNA_PITCH = 3.0

PORTS = ("vdd vss ib_hall ib_cin ib_loss vcm hp hn cp cn fc0 fc1 fc2 fc3 vhp vhn vcp vcn "
         "cmo_hall cmi_hall cmo_cin cmi_cin cmo_loss cmi_loss").split()


def nm(area):
    return [round(value * 1000) for value in (area.left, area.bottom, area.right, area.top)]


def label(cell, layer, net, x, y):
    number = {"met2": 69, "met3": 70}[layer]
    cell.shapes(cell.layout().layer(number, 5)).insert(db.Text(net, x, y))


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gmc_core")

    print("drawing gm_stages")
    stages, stage_pins = draw_stages(layout)
    print("drawing cap_array")
    array, array_pins = draw_array(layout)

    # Place the array above the stages on one axis
    stage_box = stages.bbox()
    array_box = array.bbox()
    shift = stage_box.top + CHANNEL - array_box.bottom
    top.insert(db.CellInstArray(stages.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(array.cell_index(), db.Trans(0, shift)))
    left, right = array_box.left, array_box.right
    if stage_box.left < left + SIDE + LEG + 2000 or stage_box.right > right - SIDE - LEG - 2000:
        raise RuntimeError("gm_stages is wider than the array leaves room for")
    bottom = stage_box.bottom - DROP
    print(f"array {array_box.width() / 1000:.2f} x {array_box.height() / 1000:.2f} um, "
          f"stages {stage_box.width() / 1000:.2f} x {stage_box.height() / 1000:.2f} um")

    # Route the channel
    edges = {}
    for net, (level, side) in TRACKS.items():
        y = stage_box.top + 4000 + level * TRACK_PITCH
        x1, _, x2, array_y = nm(array_pins[net][0][1])
        array_y += shift
        pin_x = (x1 + x2) // 2
        end = left if side == "left" else right
        box(top, "met3", min(end, pin_x - LEG // 2), y, max(end, pin_x + LEG // 2), y + TRACK)
        box(top, "met2", x1, y, x2, array_y)
        via2(top, x1, y, x2, y + TRACK)
        edges[net] = (end, y)

        # Drop to the stage pin when the stages share the net
        if net in stage_pins and net not in RUNS:
            sx1, sy1, sx2, sy2 = nm(stage_pins[net][0][1])
            box(top, "met2", sx1, sy1, sx2, y + TRACK)
            via2(top, sx1, y, sx2, y + TRACK)
            via2(top, sx1, sy1, sx2, sy2)

    # Feed the supplies down the sides and under the stages
    for net, run in RUNS.items():
        level, side = TRACKS[net]
        y = stage_box.top + 4000 + level * TRACK_PITCH
        x = left + SIDE if side == "left" else right - SIDE - LEG
        via2(top, x, y, x + LEG, y + TRACK)
        box(top, "met2", x, run, x + LEG, y + TRACK)
        sx1, _, sx2, _ = nm(stage_pins[net][0][1])
        box(top, "met2", min(x, sx1), run, max(x + LEG, sx2), run + LEG)
        via2(top, sx1, run, sx2, run + LEG)

    # Carry the stages' bottom pins to the block's edge
    for net, shapes in stage_pins.items():
        layer, area = shapes[0]
        x1, y1, x2, y2 = nm(area)
        if y1 > stage_box.bottom:
            continue
        box(top, layer, x1, bottom, x2, y2)
        label(top, layer, net, (x1 + x2) // 2, bottom + 1000)

    # Protect each code track with a diode beside a substrate tap on the vss leg
    antenna = u.diode(layout, "antenna", "n", ANTENNA_SIDE, ANTENNA_SIDE)
    base = stage_box.top / 1000 + 1.5
    tap_x = left / 1000 + ANTENNA_TAP
    center = u.tap_strip(top, "p", tap_x - 0.5, tap_x + 0.5, base + 0.6)
    landing = u.tap_landing(top, tap_x, center)
    u.via1(top, tap_x, landing - 0.16)
    leg = (left + SIDE + LEG) / 1000
    u.box(top, "met2", leg - 0.5, landing - 0.32, tap_x + 0.16, landing)
    for index, net in enumerate(CODES):
        x = tap_x + ANTENNA_PITCH * (index + 1)
        top.insert(db.DCellInstArray(antenna.cell.cell_index(), db.DTrans(db.DVector(x, base))))
        pin_x = x + antenna.pins[0][1]
        u.box(top, "met1", pin_x - 0.13, base - 0.6, pin_x + 0.13, base + 0.05)
        u.via1(top, pin_x, base - 0.44)
        _, track_y = edges[net]
        u.box(top, "met2", pin_x - 0.3, base - 0.6, pin_x + 0.3, (track_y + TRACK) / 1000)
        x_nm = round(pin_x * 1000)
        via2(top, x_nm - 300, track_y, x_nm + 300, track_y + TRACK)

    # Label the channel nets at the sides
    for net in ("fc0", "fc1", "fc2", "fc3", "vhp", "vhn", "vcp", "vcn"):
        end, y = edges[net]
        label(top, "met3", net, end + 1000 if end == left else end - 1000, y + TRACK // 2)

    missing = [net for net in PORTS if net not in edges and net not in stage_pins]
    if missing:
        raise RuntimeError(f"ports without a label: {missing}")

    box_um = top.dbbox()
    print(f"gmc_core {box_um.width():.2f} x {box_um.height():.2f} um")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
