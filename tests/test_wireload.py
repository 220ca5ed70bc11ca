import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from kadelo import run_logged, wireload

ROOT = wireload.ROOT
ROUTED_SPEF = ROOT / wireload.SPEF
ROUTED_GDS = ROOT / "build" / "block" / "6_final.gds"
METAL2 = (10, 0)

# the cell pins on y3, whose own wiring the cells' extracted netlists already hold
Y3_PINS = (("DLYP_X1", "Y"), ("NAND2_X2", "B"), ("NOR2_X2", "B"))

# the block's nets in fF, each under the case deck's load (din_b 4, y3 3, the others 2)
UNDER = {"din_b": "3.5", "y1": "1.5", "y2": "1.5", "y3": "2.5", "rise_g": "1.2", "fall_g": "1.2",
         "rise_n": "1.2", "fall": "1.2"}
BENCH_NETS = ["din", "y1", "y2", "y3", "rise_g", "fall_g", "rise_n", "fall"]


@pytest.fixture
def case(cases):
    return cases / "wireload"


def write_spef(path, totals, unit="1 FF"):
    lines = ['*SPEF "ieee 1481-1999"', '*DESIGN "pe_edge"', f"*C_UNIT {unit}", ""]
    for net, total in totals.items():
        lines += [f"*D_NET {net} {total}", "*CAP", f"1 {net} {total}", "*END", ""]
    path.write_text("\n".join(lines))
    return path


def run(capsys, deck, spef):
    code = wireload.main(["--deck", str(deck), "--spef", str(spef)])
    out, err = capsys.readouterr()
    return code, dict(line.split(" = ") for line in out.splitlines()), err


def test_deck_loads(case):
    loads = wireload.assumed(case / "deck.sp")
    assert list(loads) == BENCH_NETS
    assert all(value == Decimal(3 if net == "y3" else 4 if net == "din" else 2) for net, value in loads.items())


def test_mapped_spef_in_pf(case, capsys):
    code, figures, err = run(capsys, case / "deck.sp", case / "mapped.spef")
    assert (code, err) == (0, "")
    assert figures == {"wire_din_ff": "3.5", "wire_y1_ff": "1.5", "wire_y2_ff": "1.5", "wire_y3_ff": "2.5",
                       "wire_rise_g_ff": "1.2", "wire_fall_g_ff": "1.2", "wire_rise_n_ff": "1.2",
                       "wire_fall_ff": "1.2", "wire_excess_ff": "-0.5"}


@pytest.mark.parametrize("y3, excess", [("3.001", "0.001"), ("2.999", "-0.001")])
def test_excess_either_side_of_zero(case, capsys, tmp_path, y3, excess):
    spef = write_spef(tmp_path / "block.spef", UNDER | {"y3": y3})
    code, figures, _ = run(capsys, case / "deck.sp", spef)
    assert code == 0
    assert (figures["wire_y3_ff"], figures["wire_excess_ff"]) == (y3, excess)


@pytest.mark.parametrize("order", [["y1", "y3"], ["y3", "y1"]])
def test_greatest_excess_in_either_order(case, capsys, tmp_path, order):
    # y1 is 0.5 fF over its 2 fF and y3 0.2 fF over its 3 fF
    over = {"y1": "2.5", "y3": "3.2"}
    totals = {net: over[net] for net in order} | {net: value for net, value in UNDER.items() if net not in over}
    code, figures, _ = run(capsys, case / "deck.sp", write_spef(tmp_path / "block.spef", totals))
    assert (code, figures["wire_excess_ff"]) == (0, "0.5")


def test_din_is_read_as_din_b(case, capsys, tmp_path):
    spef = write_spef(tmp_path / "block.spef", UNDER | {"din": "9.0"})
    assert run(capsys, case / "deck.sp", spef)[1]["wire_din_ff"] == "3.5"


@pytest.mark.parametrize("value, ff", [("4f", "4"), ("4F", "4"), ("4fF", "4"), ("0.004p", "4"), ("4000a", "4"),
                                       ("4e-15", "4"), (".5f", "0.5"), ("4", "4e15")])
def test_values(value, ff):
    assert wireload.farads_to_ff(value, "case") == Decimal(ff)


@pytest.mark.parametrize("value", ["4x", "4fx", "{cw}", "-4f", "f", "4e", "nan", "4ff2"])
def test_values_refused(value):
    with pytest.raises(wireload.WireLoadError, match="case: the value"):
        wireload.farads_to_ff(value, "case")


@pytest.mark.parametrize("line, message", [
    ("Cw_y1 y2 0 2f", "Cw_y1: the line 'Cw_y1 y2 0 2f' is not"),
    ("Cw_y1 y1 vdd 2f", "Cw_y1: the line"),
    ("Cw_y1 y1 0 2f m=2", "Cw_y1: the line"),
    ("Cw_y1 y1 0 2x", "Cw_y1: the value '2x'"),
    ("Cw_y1 y1 0 2f\nCw_y1 y1 0 1f", "net y1: a second Cw_ line"),
])
def test_deck_lines_refused(case, tmp_path, line, message):
    deck = tmp_path / "deck.sp"
    deck.write_text((case / "deck.sp").read_text().replace("Cw_y1 y1 0 2f\n", f"{line}\n"))
    with pytest.raises(wireload.WireLoadError, match=message):
        wireload.assumed(deck)


def test_deck_without_loads(case, capsys):
    code, figures, err = run(capsys, case / "no_loads.sp", case / "mapped.spef")
    assert (code, figures) == (1, {})
    assert err == "wireload: tests/cases/wireload/no_loads.sp: no Cw_ line, so no net has an assumed wire load\n"


def test_net_missing_from_spef(case, capsys):
    code, figures, err = run(capsys, case / "deck.sp", case / "no_y3.spef")
    assert (code, figures) == (1, {})
    assert err == ("wireload: tests/cases/wireload/no_y3.spef: net y3: no *D_NET, where "
                   "tests/cases/wireload/deck.sp assumes a wire load on y3\n")


def test_garbled_d_net(case, capsys):
    code, figures, err = run(capsys, case / "deck.sp", case / "garbled.spef")
    assert (code, figures) == (1, {})
    assert err == ("wireload: tests/cases/wireload/garbled.spef: line 11: the *D_NET line '*D_NET y2 1.5 1.7' "
                   "is garbled\n")


@pytest.mark.parametrize("change, message", [
    (("*C_UNIT 1 PF", "*C_UNIT 1 NF"), "the \\*C_UNIT line '\\*C_UNIT 1 NF' is not of PF or FF"),
    (("*C_UNIT 1 PF", ""), "a \\*D_NET before any \\*C_UNIT line"),
    (("*C_UNIT 1 PF", "*C_UNIT 0 PF"), "the \\*C_UNIT line '\\*C_UNIT 0 PF' is not of PF or FF"),
    (("*7 y3\n", ""), "net \\*7 has no \\*NAME_MAP entry"),
    (("*7 y3\n", "*7 y3 y3\n"), "a \\*NAME_MAP entry that is not"),
    (("*D_NET *7 0.0025", "*D_NET *7 -0.0025"), "is garbled"),
    (("*D_NET *7 0.0025", "*D_NET *7 2.5fF"), "is garbled"),
    (("*D_NET *7 0.0025", "*D_NET *7"), "is garbled"),
    (("*D_NET *8 0.0012", "*D_NET *7 0.0012"), "net y3: a second \\*D_NET"),
])
def test_spef_refused(case, tmp_path, change, message):
    spef = tmp_path / "block.spef"
    spef.write_text((case / "mapped.spef").read_text().replace(*change))
    with pytest.raises(wireload.WireLoadError, match=message):
        wireload.routed(spef)


@pytest.mark.parametrize("missing", ["deck", "spef"])
def test_missing_file(case, capsys, tmp_path, missing):
    files = {"deck": case / "deck.sp", "spef": case / "mapped.spef"} | {missing: tmp_path / "none"}
    code, figures, err = run(capsys, files["deck"], files["spef"])
    assert (code, figures) == (1, {})
    assert err == f"wireload: {tmp_path / 'none'}: can't be read: No such file or directory\n"


def test_routed_block():
    # as signoff runs it after the pulse bench: from the project root, with no arguments
    if not ROUTED_SPEF.is_file():
        pytest.fail(f"no {wireload.SPEF}; run make block first")
    result = subprocess.run([sys.executable, "-m", "kadelo.wireload"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert (result.returncode, result.stderr) == (0, "")
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    loads = wireload.assumed(ROOT / wireload.DECK)
    assert list(figures) == [f"wire_{net}_ff" for net in loads] + ["wire_excess_ff"]
    assert all(figures[f"wire_{net}_ff"] > 0 for net in loads)
    assert figures["wire_excess_ff"] == pytest.approx(max(figures[f"wire_{net}_ff"] - float(load)
                                                          for net, load in loads.items()), abs=1e-5)


def label_point(gds, net):
    """A point in um on a Metal2 shape of net, which the flow names in each shape's property 1."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("pe_edge")
    for shape in top.shapes(layout.layer(*METAL2)).each():
        if shape.property(1) == net and shape.is_path() and shape.path.num_points() == 2:
            center = shape.bbox().center()
            return center.x * layout.dbu, center.y * layout.dbu
    pytest.fail(f"{gds}: no straight Metal2 path carries the net name {net}")


def spice_caps(path, net, subckt=None):
    """Sum in fF of the capacitors on net at the top of a Magic netlist, or inside subckt."""
    if not Path(path).is_file():
        pytest.fail(f"magic wrote no {path}")
    total, scope = 0.0, None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            scope = fields[1]
        elif fields[0].lower() == ".ends":
            scope = None
        elif scope == subckt and fields[0].upper().startswith("C") and net in fields[1:3] and fields[1] != fields[2]:
            value = re.fullmatch(r"(-?[\d.]+(?:e-?\d+)?)f?", fields[3])
            if not value:
                pytest.fail(f"{path}: the capacitor value in {line!r} is not in fF")
            total += float(value.group(1))
    return total


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="OpenRCX's maximum deck gives y3 1.64 times Magic's "
                   "maximum-corner figure (7.14 against 4.36 fF), most of it in the coupling to fall")
def test_y3_against_magic(tmp_path):
    if not shutil.which("magic"):
        pytest.fail("no magic on the PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        pytest.fail(f"no Magic setup at {rcfile}")
    for path in (ROUTED_GDS, ROUTED_SPEF):
        if not path.is_file():
            pytest.fail(f"no {path.relative_to(ROOT)}; run make block first")

    # The routed GDS labels its ports only, so we label y3 on one of its Metal2 wires. The
    # maximum-corner style matches the OpenRCX deck that make block uses.
    x, y = label_point(ROUTED_GDS, "y3")
    (tmp_path / "extract.tcl").write_text(f"""gds read {ROUTED_GDS}
load pe_edge
box {x}um {y}um {x}um {y}um
label y3 c metal2
extract style ngspice(hrhc)
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o cells.spice
ext2spice hierarchy off
ext2spice -o flat.spice
quit -noprompt
""")
    log = tmp_path / "magic.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"]
    code = run_logged(command, log, tmp_path, timeout=60)
    # magic exits with 0 after an error in its script, so the log is searched too
    if code != 0 or "Error parsing" in log.read_text():
        pytest.fail(f"magic failed (exit {code}); see {log}")

    # Magic leaves device capacitance to the MOS models, so the flat y3 is wire and the cells'
    # own wiring on their pins, which we take off as each cell gives it alone.
    flat = spice_caps(tmp_path / "flat.spice", "y3")
    pins = sum(spice_caps(tmp_path / "cells.spice", pin, cell) for cell, pin in Y3_PINS)
    if flat <= 0 or pins <= 0:
        pytest.fail(f"Magic gives y3 {flat:.3f} fF and its pins {pins:.3f} fF")
    magic = flat - pins
    openrcx = float(wireload.routed(ROUTED_SPEF)["y3"])
    assert 0.7 <= openrcx / magic <= 1.4, f"OpenRCX {openrcx:.3f} fF, Magic {magic:.3f} fF"
