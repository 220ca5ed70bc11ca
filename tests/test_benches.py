import re
import shutil
import subprocess

import pytest

from conftest import ROOT

HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
DECK = ROOT / "benches" / "dlyp_codes.sp"


def standins(out, *options):
    if not HDL21_PYTHON.is_file():
        pytest.fail(f"no Hdl21 environment at {HDL21_PYTHON}; run make first")
    return subprocess.run([str(HDL21_PYTHON), "-m", "kadelo.benchcells", str(out), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def subckts(text):
    return re.findall(r"^\.subckt (\S+)", text, re.MULTILINE)


# stand-in cells

def netlists_only(tmp_path, drawn=("DLYP_X1",)):
    """A cells folder with the path cells, where only those in drawn keep their stick."""
    cells = tmp_path / "cells"
    for cell in ("DLYP_X1", "NAND2_X2", "NOR2_X2", "BUF_X2"):
        shutil.copytree(ROOT / "cells" / cell, cells / cell)
        if cell not in drawn:
            (cells / cell / "stick.yaml").unlink()
    return cells


def test_standins_hold_the_undrawn_path_cells_and_the_driver(tmp_path):
    out = tmp_path / "cells.sp"
    result = standins(out, "--cells", str(netlists_only(tmp_path)))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert subckts(text) == ["NAND2_X2", "NOR2_X2", "BUF_X2", "INV_X2"]
    assert "Xmna1 Y A x1 VSS sg13_lv_nmos w=0.98u l=0.13u" in text
    assert "make bench-cells" in text.splitlines()[0]


def test_a_drawn_cell_is_left_to_signoff(tmp_path):
    out = tmp_path / "cells.sp"
    result = standins(out, "--cells", str(netlists_only(tmp_path, drawn=("DLYP_X1", "NAND2_X2"))))
    assert result.returncode == 0, result.stderr
    assert subckts(out.read_text()) == ["NOR2_X2", "BUF_X2", "INV_X2"]


def test_every_path_cell_is_drawn(tmp_path):
    out = tmp_path / "cells.sp"
    result = standins(out)
    assert result.returncode == 0, result.stderr
    assert subckts(out.read_text()) == ["INV_X2"]


def test_a_path_cell_without_a_netlist_fails(tmp_path):
    cells = tmp_path / "cells"
    for cell in ("DLYP_X1", "NAND2_X2", "BUF_X2"):
        shutil.copytree(ROOT / "cells" / cell, cells / cell)
    out = tmp_path / "cells.sp"
    result = standins(out, "--cells", str(cells))
    assert result.returncode == 1
    assert "NOR2_X2: the benches need it, and it has no netlist.py" in result.stderr
    assert not out.exists()


# the steps of the dlyp_codes bench, on given delays in ps

def steps_section():
    text = DECK.read_text()
    start = text.index("setplot const")
    return text[start:text.index(".endc", start)]


def figures(tmp_path, chain_rise, chain_fall, middle_rise, middle_fall):
    # vectors made before the first analysis sit in the const plot, as the bench's do
    lines = ["* steps of the dlyp_codes bench on given delays", "V1 a 0 1", "R1 a 0 1", ".control"]
    for name, values in (("chain_rise", chain_rise), ("chain_fall", chain_fall),
                         ("middle_rise", middle_rise), ("middle_fall", middle_fall)):
        lines.append(f"let {name} = vector(4)")
        lines += [f"let {name}[{k}] = {value}" for k, value in enumerate(values)]
    lines += ["op", steps_section(), ".endc", ".end"]
    (tmp_path / "steps.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "steps.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rror" not in result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


IN_ORDER = [190.0, 150.0, 137.0, 130.0]


def test_least_middle_step_on_the_rising_output(tmp_path):
    found = figures(tmp_path, IN_ORDER, IN_ORDER, [58.0, 46.0, 42.0, 40.5], [59.0, 46.0, 41.0, 38.0])
    assert found["step_min_ps"] == pytest.approx(1.5)
    assert found["chain_step_min_ps"] == pytest.approx(7.0)


def test_least_middle_step_on_the_falling_output(tmp_path):
    found = figures(tmp_path, IN_ORDER, IN_ORDER, [59.0, 46.0, 41.0, 38.0], [58.0, 46.0, 42.0, 40.5])
    assert found["step_min_ps"] == pytest.approx(1.5)


def test_least_chain_step_after_either_input_edge(tmp_path):
    middle = [58.0, 46.0, 42.0, 40.0]
    after_rise = figures(tmp_path, [190.0, 150.0, 137.0, 132.5], IN_ORDER, middle, middle)
    assert after_rise["chain_step_min_ps"] == pytest.approx(4.5)
    after_fall = figures(tmp_path, IN_ORDER, [190.0, 150.0, 137.0, 132.5], middle, middle)
    assert after_fall["chain_step_min_ps"] == pytest.approx(4.5)


def test_codes_01_and_10_swapped_in_the_chain(tmp_path):
    middle = [58.0, 46.0, 42.0, 40.0]
    found = figures(tmp_path, [190.0, 137.0, 137.5, 130.0], IN_ORDER, middle, middle)
    assert found["chain_step_min_ps"] == pytest.approx(-0.5)
    assert found["chain_rise_01_10_ps"] == pytest.approx(-0.5)
    assert found["chain_fall_01_10_ps"] == pytest.approx(13.0)


def test_steps_just_either_side_of_zero(tmp_path):
    middle = [58.0, 46.0, 42.0, 40.0]
    over = figures(tmp_path, [190.0, 150.0, 130.001, 130.0], IN_ORDER, middle, middle)
    assert over["chain_step_min_ps"] == pytest.approx(0.001, abs=1e-6)
    under = figures(tmp_path, [190.0, 150.0, 129.999, 130.0], IN_ORDER, middle, middle)
    assert under["chain_step_min_ps"] == pytest.approx(-0.001, abs=1e-6)
