"""LEF writer: reads a cell's GDS and CDL and writes its abstract, and the site."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from kadelo import BuildError, cdl
from kadelo import template as t
from kadelo.layout import LAYERS, read_cell

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}
CLASSES = {"TAP": "CORE WELLTAP", "FILL1": "CORE SPACER"}
HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def shapes(region):
    """LEF rectangles covering a Manhattan region."""
    lines = []
    for polygon in region.merged().each():
        if not polygon.is_box() and not polygon.is_rectilinear():
            raise BuildError(f"a Metal1 shape at {polygon.bbox()} is not Manhattan")
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = piece.bbox()
            lines.append((b.bottom, b.left, f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"))
    return [line for *_, line in sorted(lines)]


def site():
    return (f"# written by kadelo/lef.py (make lef) from kadelo/template.py\n{HEADER}\n"
            f"SITE {t.SITE}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {t.SITE_WIDTH:g} BY {t.HEIGHT:g} ;\nEND {t.SITE}\n\nEND LIBRARY\n")


def size(path, macro):
    """A macro's width and height in um from its LEF SIZE."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{macro}: no LEF at {path}")
    found = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                      path.read_text(errors="replace"), re.MULTILINE | re.DOTALL)
    if not found:
        raise BuildError(f"{macro}: {path} holds no MACRO {macro}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), re.MULTILINE)
    try:
        if len(sizes) != 1:
            raise ValueError
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise BuildError(f"{macro}: {path} must give exactly one SIZE w BY h ;") from None
    if width <= 0 or height <= 0:
        raise BuildError(f"{macro}: {path} gives a SIZE that is not positive")
    return width, height


def macro(cell, gds, cdl_path):
    netlist = cdl.read(cdl_path, cell)
    layout, top = read_cell(cell, gds)
    metal = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Metal1"])))
    pins = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Metal1.pin"])))
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
    if boundary.empty():
        raise BuildError(f"{cell}: {gds} has no prBoundary")
    labels = {}
    for shape in top.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
        if shape.is_text():
            labels.setdefault(shape.text_string, []).append(shape.text_pos)

    lines = [f"# written by kadelo/lef.py (make lef) from build/gds/{cell}.gds and build/cdl/{cell}.cdl", HEADER,
             f"MACRO {cell}", f"  CLASS {CLASSES.get(cell, 'CORE')} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;", "  SYMMETRY X Y ;", f"  SITE {t.SITE} ;"]
    covered = db.Region()
    for port in netlist.ports:
        if port not in labels:
            raise BuildError(f"{cell}: port {port} has no Metal1 label in {gds}")
        marks = db.Region([db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1) for point in labels[port]])
        shape = pins.interacting(marks).merged()
        if shape.is_empty():
            raise BuildError(f"{cell}: the label {port} stands on no Metal1 pin shape")
        covered += shape
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[netlist.directions.get(port, 'B')]} ;",
                  f"    USE {USES.get(port, 'SIGNAL')} ;"]
        if port in USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;", *shapes(shape), "    END", f"  END {port}"]
    rest = metal - covered
    if not rest.is_empty():
        lines += ["  OBS", "      LAYER Metal1 ;", *shapes(rest), "  END"]
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the LEF abstract of a cell, or the site")
    parser.add_argument("cell", help="a cell name, or 'site'")
    parser.add_argument("out")
    parser.add_argument("--gds")
    parser.add_argument("--cdl")
    args = parser.parse_args(argv)
    try:
        text = site() if args.cell == "site" else macro(args.cell, args.gds, args.cdl)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
