import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import klayout.db as db  # noqa: E402

import units as u  # noqa: E402


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(u.layer(cell.layout(), name)))


# Gate lengths of every branch of the gate contact: short gates on one shared pad,
# gates up to 0.53 um with npc across the gate, longer ones with a fixed npc width.
@pytest.mark.parametrize("length, fingers", [
    (0.15, 1), (0.15, 3), (0.27, 1), (0.35, 2), (0.5, 1), (0.55, 2), (1.0, 1), (4.0, 1),
])
def test_npc_reaches_a_tenth_of_a_micron_beyond_every_poly_licon(length, fingers):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = u.mos(layout, "unit", "n", 1.0, length, fingers).cell
    poly_licons = region(cell, "licon") & region(cell, "poly")
    assert poly_licons.count() == fingers
    reach = int(round(u.NPC_LICON / layout.dbu))
    assert (poly_licons.sized(reach) - region(cell, "npc")).is_empty()
