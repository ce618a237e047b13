import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import bias  # noqa: E402


def test_every_mirror_branch_is_centred_on_the_row():
    found = bias.centroids(bias.PLAN, bias.MIRROR)
    capitals = {name: x for name, x in found.items() if name[0].isupper()}
    assert len(capitals) == 12
    for name, x in capitals.items():
        assert x == pytest.approx(0.0, abs=0.01), name


def test_share_units_of_the_two_channels_mirror_each_other():
    found = bias.centroids(bias.PLAN, bias.MIRROR)
    for branch in "hcl":
        assert found[branch + "x"] == pytest.approx(-found[branch + "y"], abs=0.01)
    assert (found["s0"] + found["s1"] + found["s2"]) / 3 == pytest.approx(0.0, abs=0.01)


def test_a_unit_moved_off_its_place_shows_in_the_centroid():
    plan = bias.PLAN.replace("Hx Hx Cx Hy", "Hx Cx Hx Hy")
    found = bias.centroids(plan, bias.MIRROR)
    assert found["Hx"] == pytest.approx(18.0 / 3, abs=0.01)
    assert found["Cx"] == pytest.approx(-18.0 / 3, abs=0.01)


def test_unit_counts_follow_the_schematic():
    plan = bias.tokens(bias.PLAN)
    for token, count in {"Hx": 3, "Hy": 3, "Lx": 3, "Ox": 4, "Dy": 4, "Rf": 4, "Pb": 4}.items():
        assert plan.count(token) == count, token
    assert plan[0] == plan[-1] == "--"


def test_drawn_devices_equal_the_schematic():
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    rows, placed = bias.floorplan(bias.Library(layout), bias.read_schematic())
    assert bias.drawn_sizes(rows) == bias.schematic_sizes(bias.read_schematic())
    assert len(placed) == len(set(placed))
