"""Area report: every drawn cell beside the kit cells of the same function, in build/reports/area.md."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import klayout.db as db

from kadelo import CELLS_DIR, ROOT, BuildError, library
from kadelo import template as t
from kadelo.layout import LAYERS, read_cell
from kadelo.template import nm

KIT_LEF_NAME = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LEF_NAME

# each drawn cell's comparisons in report order, each a set of kit cells whose areas add up
KIT_CELLS = {
    "INV_X1": [("sg13g2_inv_1",)],
    "NAND2_X1": [("sg13g2_nand2_1",)],
    "NOR2_X1": [("sg13g2_nor2_1",)],
    "DLYP_X1": [("sg13g2_dlygate4sd1_1",), ("sg13g2_inv_1",) * 3],
    "NAND2_X2": [("sg13g2_nand2_2",)],
    "NOR2_X2": [("sg13g2_nor2_2",)],
    "BUF_X2": [("sg13g2_buf_2",)],
    "TIEHL": [("sg13g2_tiehi", "sg13g2_tielo")],
    "FILL1": [("sg13g2_fill_1",)],
    "TAP": [()],
}
NO_KIT_CELL = {"TAP": "none, the kit's cells tie their wells under the rails"}
NOTES = {
    "DLYP_X1": "The kit has no programmable delay stage, so DLYP_X1 stands beside the shortest of its delay gates "
               "and beside three inverters, whose areas are summed.",
    "TIEHL": "The kit cells of TIEHL are summed, because one TIEHL replaces them together.",
    "TAP": "TAP draws the same solid ties as FILL1, and its LEF gives it the class WELLTAP in place of SPACER.",
}

# cells drawn wider than their least width, and why
WIDER = {
    "DLYP_X1": "At 12 sites its A pin lands 0.20 um and 0.28 um from the nearest Metal2 tracks, boxed in by "
               "Y's strap and a post's strap, so that a Via1 landing on either track breaks M1.b "
               "(cells/DLYP_X1/stick.yaml).",
}


@dataclasses.dataclass
class Row:
    cell: str
    width: int                  # nm, from the prBoundary
    span: int | None            # nm, device Activ left to right, None without devices
    kit: tuple                  # kit cell names
    kit_width: int = 0          # nm, summed over the kit cells
    kit_area: float = 0.0       # um2, summed over the kit cells
    kit_height: int = 0         # nm, of the kit cells

    @property
    def sites(self):
        return self.width // nm(t.SITE_WIDTH)

    @property
    def area(self):
        return self.width * nm(t.HEIGHT) / 1e6

    @property
    def least_sites(self):
        return least_sites(self.span)


def least_sites(span):
    """Fewest sites that hold a device Activ span of this many nm between two posts."""
    # a one-site ring would leave a hole under RING_HOLE_MIN, so a cell without devices draws solid ties
    if span is None:
        return 1
    need = span + nm(t.POST_WIDTH) + 2 * nm(t.ACTIV_SPACE)
    return -(-need // nm(t.SITE_WIDTH))


def lef_sizes(path, what="kit LEF"):
    """{macro: (width, height)} in nm from the SIZE lines of a LEF. A missing or garbled file raises BuildError."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{what}: no file at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BuildError(f"{what}: {path} can't be read: {error}") from error

    sizes, macro, properties = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue

        # property definitions hold MACRO lines of their own
        if words == ["PROPERTYDEFINITIONS"] or words == ["END", "PROPERTYDEFINITIONS"]:
            properties = words[0] != "END"
        elif properties:
            continue
        elif words[0] == "MACRO":
            if macro:
                raise BuildError(f"{what}: {path} line {number}: MACRO {macro} has no END")
            if len(words) != 2:
                raise BuildError(f"{what}: {path} line {number}: a MACRO without a name")
            macro = words[1]
        elif macro and words[0] == "SIZE":
            try:
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise ValueError(line.strip())
                size = (nm(float(words[1])), nm(float(words[3])))
            except ValueError as error:
                raise BuildError(f"{what}: {path} line {number}: SIZE of {macro} is not 'SIZE w BY h ;'") from error
            if size[0] <= 0 or size[1] <= 0:
                raise BuildError(f"{what}: {path} line {number}: SIZE of {macro} is not positive")
            sizes[macro] = size
        elif macro and words[:2] == ["END", macro]:
            if macro not in sizes:
                raise BuildError(f"{what}: {path}: MACRO {macro} has no SIZE")
            macro = None
    if macro:
        raise BuildError(f"{what}: {path}: MACRO {macro} has no END")
    if not sizes:
        raise BuildError(f"{what}: {path} holds no MACRO")
    return sizes


def measure(cell, gds):
    """Width and device Activ span of a drawn cell, in nm."""
    layout, top = read_cell(cell, gds)

    boundary = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
    if boundary.empty():
        raise BuildError(f"{cell}: {gds} has no prBoundary")
    if boundary.height() != nm(t.HEIGHT):
        raise BuildError(f"{cell}: prBoundary is {boundary.height() / 1000:g} um tall, not {t.HEIGHT} um")
    if boundary.width() % nm(t.SITE_WIDTH):
        raise BuildError(f"{cell}: prBoundary is {boundary.width() / 1000:g} um wide, not a whole number of {t.SITE_WIDTH} um sites")

    # the rings cross the cell's sides, so the devices are the Activ inside it
    activ = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    devices = activ.inside(db.Region(boundary)).bbox()
    span = None if devices.empty() else devices.width()
    return boundary.width(), span


def drawn_cells(folder):
    """Drawn cells, in the order of KIT_CELLS. A cell without an entry raises BuildError."""
    names = library(folder)
    unknown = [name for name in names if name not in KIT_CELLS]
    if unknown:
        raise BuildError(f"{unknown[0]}: no kit cell is paired with it in kadelo/area.py (KIT_CELLS)")
    if not names:
        raise BuildError(f"no drawn cell (netlist.py and stick.yaml) under {folder}")
    order = list(KIT_CELLS)
    return sorted(names, key=order.index)


def rows(cells=CELLS_DIR, gds=ROOT / "build/gds", lef=KIT_LEF):
    if not Path(lef).is_file():
        raise BuildError(f"kit LEF: no file at {lef}; set PDK_ROOT to the kit's folder")
    sizes = lef_sizes(lef)
    found = []
    for cell in drawn_cells(cells):
        drawn = measure(cell, Path(gds) / f"{cell}.gds")
        for kit in KIT_CELLS[cell]:
            row = Row(cell, *drawn, kit)
            for name in row.kit:
                if name not in sizes:
                    raise BuildError(f"{cell}: kit cell {name} is not in {lef}")
                width, height = sizes[name]
                row.kit_width += width
                row.kit_area += width * height / 1e6
                row.kit_height = height
            found.append(row)
    return found


def kit_name(names):
    """Kit cells as the report names them: a cell taken more than once is counted."""
    counts = {name: names.count(name) for name in names}
    return " + ".join(name if count == 1 else f"{count} x {name}" for name, count in counts.items())


def um(value):
    return f"{value / 1000:.2f}"


def wider_notes(found, reasons=None):
    """A sentence for each cell drawn wider than its least width, with its reason. A wider cell
    without a reason, or a reason for a cell at its least width, raises BuildError."""
    reasons = WIDER if reasons is None else reasons
    notes = []
    for row in {row.cell: row for row in found}.values():
        extra = row.sites - row.least_sites
        if extra > 0 and row.cell not in reasons:
            raise BuildError(f"{row.cell}: drawn at {row.sites} sites, {extra} more than its least width, "
                             f"and kadelo/area.py (WIDER) gives no reason")
        if extra <= 0 and row.cell in reasons:
            raise BuildError(f"{row.cell}: drawn at its least width of {row.least_sites} sites, "
                             f"so its reason in kadelo/area.py (WIDER) no longer holds")
        if extra > 0:
            sites = "one site" if extra == 1 else f"{extra} sites"
            notes.append(f"{row.cell} is drawn {sites} wider than its least width. {reasons[row.cell]}")
    return notes


def report(found, reasons=None):
    heights = {row.kit_height for row in found if row.kit}
    lines = [
        "# Cell area", "",
        "Generated by `make area` (kadelo/area.py) from build/gds/*.gds and the kit's LEF "
        f"($PDK_ROOT/{KIT_LEF_NAME}), so edit the generator rather than this file. "
        f"Each drawn cell stands beside the kit cell of the same function, its width and area taken from the prBoundary "
        f"({t.HEIGHT} um tall) and the kit's from the SIZE lines of the LEF.", "",
        "| Cell | Sites | Width (um) | Area (um2) | Device Activ (um) | Least sites | Least width (um) "
        "| Kit cell | Kit width (um) | Kit area (um2) | Ratio |",
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: | --- | ---: | ---: | ---: |",
    ]
    for row in found:
        least = row.least_sites
        span = "none" if row.span is None else um(row.span)
        drawn = f"| {row.cell} | {row.sites} | {um(row.width)} | {row.area:.2f} | {span} | {least} | {um(least * nm(t.SITE_WIDTH))} "
        if row.kit:
            kit = f"| {kit_name(row.kit)} | {um(row.kit_width)} | {row.kit_area:.2f} | {row.area / row.kit_area:.2f} |"
        else:
            kit = f"| {NO_KIT_CELL.get(row.cell, 'none')} | | | |"
        lines.append(drawn + kit)

    lines.append("")
    note = "The ratio is the Kadelo area over the kit's."
    if len(heights) == 1:
        height = heights.pop() / 1000
        note += (f" The rings make the row {t.HEIGHT} um tall against the kit's {height:g} um, "
                 f"so a cell as wide as its kit cell has a ratio of {t.HEIGHT / height:.2f}.")
    for cell in dict.fromkeys(row.cell for row in found):
        if cell in NOTES:
            note += " " + NOTES[cell]
    lines += [note, ""]
    lines.append(f"The least width is the device Activ span plus, on each side, half a post ({t.POST_WIDTH / 2:g} um) and the "
                 f"Activ space to it ({t.ACTIV_SPACE:g} um), rounded up to whole {t.SITE_WIDTH} um sites. A cell without devices "
                 "needs one site, where its ties are drawn solid.")
    wider = wider_notes(found, reasons)
    if wider:
        lines += ["", " ".join(wider)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the area report of the drawn cells against the kit's")
    parser.add_argument("--cells", default=str(CELLS_DIR))
    parser.add_argument("--gds", default=str(ROOT / "build/gds"), help="folder of CELL.gds")
    parser.add_argument("--lef", default=str(KIT_LEF), help="the kit's standard cell LEF")
    parser.add_argument("--out", default=str(ROOT / "build/reports/area.md"))
    args = parser.parse_args(argv)
    try:
        text = report(rows(args.cells, args.gds, args.lef))
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
