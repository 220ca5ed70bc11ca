"""Kadelo, a guard-ringed cell library for IHP SG13G2."""

import os
import signal
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"


def library(folder=CELLS_DIR):
    """Names of the drawn cells under folder, each a folder with a netlist.py and a stick.yaml.

    A cell with a netlist only is sized but not drawn yet, and stands in signoff/pending.
    """
    return sorted(path.parent.name for path in Path(folder).glob("*/netlist.py")
                  if (path.parent / "stick.yaml").is_file())


class BuildError(Exception):
    """A source that can't be built, with the cell and part named in its message."""


def run_logged(command, log, cwd, timeout=None, env=None):
    """Runs a tool with its output in the file log and returns its exit code, or None when it
    ran past timeout seconds.

    The kit's scripts start klayout through a shell, so the tool gets a process group of its own
    and the whole group is killed when it runs too long or the caller is interrupted.
    """
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd, env=env,
                                   start_new_session=True)
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            return None
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
