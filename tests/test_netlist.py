import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_inverter(tmp_path, write_cdl):
    run = write_cdl("INV_X1", tmp_path / "INV_X1.cdl")
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "INV_X1.cdl").read_text()
    assert ".SUBCKT INV_X1 A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n" in text
    assert "Mmn Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u\n" in text
    assert "Mmp Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u\n" in text


@pytest.mark.parametrize("cell, message", [
    ("NBULK", "NBULK: device mn \\(sg13_lv_nmos\\) has its bulk on Y, not VSS"),
    ("PBULK", "PBULK: device mp \\(sg13_lv_pmos\\) has its bulk on VSS, not VDD"),
    ("NOVSS", "NOVSS: no VSS port"),
    ("GARBLED", "GARBLED: .*netlist.py can't be read: SyntaxError"),
    ("ABSENT", "ABSENT: no netlist at"),
])
def test_refuses(tmp_path, cases, write_cdl, cell, message):
    run = write_cdl(cell, tmp_path / f"{cell}.cdl", "--folder", cases / "netlists")
    assert run.returncode != 0
    assert re.search(message, run.stderr), run.stderr
    assert not (tmp_path / f"{cell}.cdl").exists()


@pytest.mark.parametrize("cell", sorted(path.parent.name for path in (ROOT / "cells").glob("*/netlist.py")))
def test_every_netlist_writes(tmp_path, write_cdl, cell):
    run = write_cdl(cell, tmp_path / f"{cell}.cdl")
    assert run.returncode == 0, run.stderr


def test_resized_cell(tmp_path, write_cdl):
    run = write_cdl("DLYP_X1", tmp_path / "DLYP_X1.cdl", "--size=b0_n=0.98")
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "DLYP_X1.cdl").read_text()
    assert "with b0_n=0.98" in text.splitlines()[0]
    assert "Mmn0 nf B0 VSS VSS sg13_lv_nmos W=0.98u L=0.13u\n" in text


@pytest.mark.parametrize("cell, size, message", [
    ("DLYP_X1", "girth=1.0", "sized\\(\\) refuses \\{'girth': 1.0\\}"),
    ("INV_X1", "n=1.0", "has no sized\\(\\) to resize it"),
    ("DLYP_X1", "b0_n", "b0_n is not name=number"),
    ("DLYP_X1", "b0_n=wide", "b0_n=wide is not name=number"),
])
def test_resize_refused(tmp_path, write_cdl, cell, size, message):
    run = write_cdl(cell, tmp_path / f"{cell}.cdl", f"--size={size}")
    assert run.returncode != 0
    assert re.search(message, run.stderr), run.stderr
    assert not (tmp_path / f"{cell}.cdl").exists()
