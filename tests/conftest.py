import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def write_cdl():
    """Runs kadelo/netlist.py in the Hdl21 environment, as make does."""
    python = ROOT / ".venv-hdl21" / "bin" / "python"
    if not python.is_file():
        pytest.fail(f"no Hdl21 environment at {python}; run make first")

    def write(cell, out, *options):
        return subprocess.run([str(python), "-m", "kadelo.netlist", cell, str(out), *options],
                              cwd=ROOT, capture_output=True, text=True, timeout=120)
    return write


@pytest.fixture
def fake_ngspice(tmp_path):
    """An ngspice stand-in: a shell script with the given body."""
    def make(body):
        path = tmp_path / "ngspice"
        path.write_text("#!/bin/sh\n" + body + "\n")
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
        return str(path)
    return make
