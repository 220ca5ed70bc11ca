import shutil

import klayout.db as db
import pytest

from kadelo import ROOT, BuildError, layout, lef


@pytest.fixture
def inverter(tmp_path, cases):
    (tmp_path / "INV_X1").mkdir()
    shutil.copy(ROOT / "cells/INV_X1/stick.yaml", tmp_path / "INV_X1")
    drawn = layout.generate("INV_X1", cases / "cdl" / "INV_X1.cdl", folder=tmp_path)
    return drawn


def write(drawn, tmp_path, cases):
    drawn.write(str(tmp_path / "INV_X1.gds"))
    return lef.macro("INV_X1", tmp_path / "INV_X1.gds", cases / "cdl" / "INV_X1.cdl")


def test_macro(inverter, tmp_path, cases):
    text = write(inverter, tmp_path, cases)
    assert "SIZE 1.92 BY 5.46 ;" in text and "SITE KadeloSite ;" in text
    for pin, direction, use in [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]:
        block = text.split(f"  PIN {pin}\n")[1].split(f"  END {pin}")[0]
        assert f"DIRECTION {direction} ;" in block and f"USE {use} ;" in block and "RECT" in block
    assert "OBS" not in text
    assert text.startswith("# written by kadelo/lef.py")


def test_unlabelled_port(inverter, tmp_path, cases):
    shapes = inverter.cell("INV_X1").shapes(inverter.layer(8, 25))
    shapes.erase(next(shape for shape in shapes.each() if shape.text_string == "A"))
    with pytest.raises(BuildError, match="INV_X1: port A has no Metal1 label"):
        write(inverter, tmp_path, cases)


def test_label_off_its_pin(inverter, tmp_path, cases):
    shapes = inverter.cell("INV_X1").shapes(inverter.layer(8, 25))
    label = next(shape for shape in shapes.each() if shape.text_string == "Y")
    label.text_trans = db.Trans(db.Vector(960, 2460))
    with pytest.raises(BuildError, match="INV_X1: the label Y stands on no Metal1 pin shape"):
        write(inverter, tmp_path, cases)


def test_missing_gds(tmp_path, cases):
    with pytest.raises(BuildError, match="INV_X1: no GDS"):
        lef.macro("INV_X1", tmp_path / "INV_X1.gds", cases / "cdl" / "INV_X1.cdl")


def test_site():
    assert "SITE KadeloSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.46 ;" in lef.site()


@pytest.mark.parametrize("text, message", [
    (None, "no LEF at"),
    ("", "holds no MACRO INV_X1"),
    ("MACRO OTHER\n  SIZE 1 BY 1 ;\nEND OTHER\n", "holds no MACRO INV_X1"),
    ("MACRO INV_X1\n  SIZE 1.92 BY ;\nEND INV_X1\n", "must give exactly one SIZE"),
    ("MACRO INV_X1\n  SIZE 1.92 BY 5.46 ;\n  SIZE 1.92 BY 5.46 ;\nEND INV_X1\n", "must give exactly one SIZE"),
    ("MACRO INV_X1\n  SIZE 0 BY 5.46 ;\nEND INV_X1\n", "not positive"),
])
def test_size_refused(tmp_path, text, message):
    if text is not None:
        (tmp_path / "INV_X1.lef").write_text(text)
    with pytest.raises(BuildError, match=message):
        lef.size(tmp_path / "INV_X1.lef", "INV_X1")




def test_size_of_one_macro_among_many(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO A_X1\n  SIZE 1.44 BY 3.78 ;\nEND A_X1\nMACRO INV_X1\n  SIZE 1.92 BY 5.46 ;\nEND INV_X1\n")
    assert lef.size(path, "INV_X1") == (1.92, 5.46)
    assert lef.size(path, "A_X1") == (1.44, 3.78)
