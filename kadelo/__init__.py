"""Kadelo, a guard-ringed cell library for IHP SG13G2."""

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
