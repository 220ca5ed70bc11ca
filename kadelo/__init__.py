"""Kadelo, a guard-ringed cell library for IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"


class BuildError(Exception):
    """A source that can't be built, with the cell and part named in its message."""
