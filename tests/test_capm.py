import klayout.db as db
import pytest

from layout.check_capm import violations

CAPM = (89, 44)
MET3 = (70, 20)
POLY = (66, 20)
MET1 = (68, 20)


def draw(path, sides, under=None, under_box=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    x = 0.0
    for side in sides:
        top.shapes(layout.layer(*MET3)).insert(db.DBox(x - 1, -1, x + side + 1, side + 1))
        top.shapes(layout.layer(*CAPM)).insert(db.DBox(x, 0, x + side, side))
        x += side + 5
    if under:
        top.shapes(layout.layer(*under)).insert(db.DBox(*under_box))
    layout.write(str(path))
    return path


def test_units_of_the_core_pass(tmp_path):
    found, units = violations(draw(tmp_path / "unit.gds", [39.38, 39.38]))
    assert units == 2
    assert found == {"capm.6": 0, "capm.10": 0}


def test_oversized_unit_fails_in_either_place(tmp_path):
    assert violations(draw(tmp_path / "a.gds", [39.38, 40.5]))[0]["capm.6"] == 1
    assert violations(draw(tmp_path / "b.gds", [40.5, 39.38]))[0]["capm.6"] == 1


def test_poly_inside_a_unit_fails(tmp_path):
    found, _ = violations(draw(tmp_path / "poly.gds", [20.0], POLY, (5, 5, 6, 6)))
    assert found["capm.10"] == 4


def test_met1_covering_a_whole_unit_passes(tmp_path):
    found, _ = violations(draw(tmp_path / "met1.gds", [20.0], MET1, (-2, -2, 22, 22)))
    assert found["capm.10"] == 0


def test_layout_without_units_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError):
        violations(tmp_path / "empty.gds")
