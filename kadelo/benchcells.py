"""Schematic stand-ins for the cells that the benches need and signoff can't supply yet."""

import argparse
import sys
from pathlib import Path

from kadelo import CELLS_DIR, BuildError, cdl, library
from kadelo import netlist as writer
from kadelo.pulsepath import DRIVER, DRIVER_DIR, PATH_CELLS, subckt


def standins(folder=CELLS_DIR, driver_dir=DRIVER_DIR):
    """The path cells with a netlist but no layout, then the path study's driver, as
    (cell, subcircuit) pairs. A drawn cell is left out, because signoff supplies its
    extracted netlist."""
    drawn = set(library(folder))
    found = []
    for cell in PATH_CELLS:
        if cell in drawn:
            continue
        if not (Path(folder) / cell / "netlist.py").is_file():
            raise BuildError(f"{cell}: the benches need it, and it has no netlist.py under {folder}")
        found.append((cell, subckt(cdl.parse(writer.cdl_text(cell, folder), cell))))
    found.append((DRIVER, subckt(cdl.parse(writer.cdl_text(DRIVER, driver_dir), DRIVER))))
    return found


def write(out, folder=CELLS_DIR, driver_dir=DRIVER_DIR):
    cells = standins(folder, driver_dir)
    lines = ["* Schematic stand-ins for the benches, written by kadelo/benchcells.py (make bench-cells).",
             "* Each is taken from its cells/CELL/netlist.py until the cell is drawn; the driver is the",
             "* path study's own.",
             ""]
    for cell, text in cells:
        lines += [text, ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return [cell for cell, _ in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the benches' schematic stand-ins")
    parser.add_argument("out", type=Path)
    parser.add_argument("--cells", type=Path, default=CELLS_DIR, help="the cells folder")
    args = parser.parse_args(argv)
    try:
        cells = write(args.out, args.cells)
    except BuildError as error:
        print(f"benchcells: {error}", file=sys.stderr)
        return 1
    print(f"benchcells: {args.out} holds {', '.join(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
