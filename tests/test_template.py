import klayout.db as db
import pytest

from kadelo import ROOT, BuildError, layout, library, template
from kadelo.template import nm

CELLS = library()


def test_every_number_on_the_grid():
    assert template.problems() == []


@pytest.mark.parametrize("name, value", [("NMOS_ROW", (0.5025, 1.48)), ("POST_WIDTH", 0.302), ("M2_OFFSET", 0.2451)])
def test_number_off_the_grid(name, value):
    numbers = dict(template.NUMBERS, **{name: value})
    assert any(name in problem and "off the 0.005 um grid" in problem for problem in template.problems(numbers))


def test_height_is_thirteen_tracks():
    assert template.TRACKS == 13
    assert nm(template.HEIGHT) == 13 * nm(template.TRACK) == 5460


@pytest.mark.parametrize("height", [5.455, 5.465])
def test_height_off_the_tracks(height):
    numbers = dict(template.NUMBERS, HEIGHT=height)
    assert any("is not 13 tracks" in problem for problem in template.problems(numbers))


def test_generator_refuses_a_bad_template(monkeypatch):
    monkeypatch.setattr(template, "NWELL_BOTTOM", 2.4625)
    monkeypatch.setitem(template.NUMBERS, "NWELL_BOTTOM", 2.4625)
    with pytest.raises(BuildError, match="INV_X1: template: NWELL_BOTTOM = 2.4625 is off the 0.005 um grid"):
        layout.generate("INV_X1", ROOT / "build/cdl/INV_X1.cdl")


def ring_holes(cell):
    """Widths in um of every hole in the cell's Activ, and the count of tie polygons."""
    drawn = layout.generate(cell, ROOT / f"build/cdl/{cell}.cdl")
    top = drawn.cell(cell)
    activ = db.Region(top.begin_shapes_rec(drawn.layer(1, 0))).merged()
    ties = [polygon for polygon in activ.each() if polygon.bbox().left < 0]
    holes = [db.Polygon(list(polygon.each_point_hole(index))) for polygon in ties for index in range(polygon.holes())]
    return [hole.bbox().width() / 1000 for hole in holes], len(ties)


@pytest.mark.parametrize("cell", CELLS)
def test_ring_hole_in_every_cell(cell):
    width = layout.sticks.load(cell, layout.cdl.read(ROOT / f"build/cdl/{cell}.cdl", cell)).sites
    holes, ties = ring_holes(cell)
    assert ties == 2
    if width == 1:
        assert holes == []
    else:
        assert len(holes) >= 2
        assert min(holes) >= template.RING_HOLE_MIN
