import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"


def write(cell, out, folder):
    if not HDL21.is_file():
        pytest.fail(f"no Hdl21 environment at {HDL21}; run make first")
    return subprocess.run([str(HDL21), "-m", "kadelo.netlist", cell, str(out), "--folder", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_inverter(tmp_path):
    run = write("INV_X1", tmp_path / "INV_X1.cdl", ROOT / "cells")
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
def test_refuses(tmp_path, cases, cell, message):
    run = write(cell, tmp_path / f"{cell}.cdl", cases / "netlists")
    assert run.returncode != 0
    assert __import__("re").search(message, run.stderr), run.stderr
    assert not (tmp_path / f"{cell}.cdl").exists()


@pytest.mark.parametrize("cell", sorted(path.parent.name for path in (ROOT / "cells").glob("*/netlist.py")))
def test_every_netlist_writes(tmp_path, cell):
    run = write(cell, tmp_path / f"{cell}.cdl", ROOT / "cells")
    assert run.returncode == 0, run.stderr


def resize(cell, out, *sizes):
    return subprocess.run([str(HDL21), "-m", "kadelo.netlist", cell, str(out), *[f"--size={size}" for size in sizes]],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_resized_cell(tmp_path):
    run = resize("DLYP_X1", tmp_path / "DLYP_X1.cdl", "b0_n=0.98")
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
def test_resize_refused(tmp_path, cell, size, message):
    run = resize(cell, tmp_path / f"{cell}.cdl", size)
    assert run.returncode != 0
    assert __import__("re").search(message, run.stderr), run.stderr
    assert not (tmp_path / f"{cell}.cdl").exists()
