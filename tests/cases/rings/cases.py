"""Test cases of the rule deck rules/rings.drc, drawn by the layout generator and changed with klayout.db.

    python tests/cases/rings/cases.py OUT [--build build]
"""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

# run as a script, so the project root goes on the path
ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from kadelo import cdl, layout, library, rings  # noqa: E402
from kadelo import stick as sticks  # noqa: E402
from kadelo import template as t  # noqa: E402
from kadelo.template import nm  # noqa: E402

TOP = "CASES"
GAP = rings.GAP
KIT = {**layout.LAYERS, "Via1": (19, 0), "Metal2": (10, 0)}


def limit(name):
    """A limit of the specification, in um, as the rule deck states it."""
    found = re.search(rf"^{name} = (\d+\.\d+)$", rings.DECK.read_text(), re.M)
    if not found:
        raise SystemExit(f"{rings.DECK} states no {name}")
    return float(found[1])


RING_DIST = limit("RING_DIST")
DRAIN_SPACE = limit("DRAIN_SPACE")
TOO_CLOSE = round(DRAIN_SPACE - 2 * t.GRID, 3)

FULL_NMOS = round(t.NMOS_ROW[1] - t.NMOS_ROW[0], 3)
OUTER_BARS = {"ptap": t.PTAP_BOTTOM_BAR, "ntap": t.NTAP_TOP_BAR}
POST_SPANS = {"ptap": (t.PTAP_BOTTOM_BAR[1], t.PTAP_MIDDLE_BAR[0]), "ntap": (t.NTAP_MIDDLE_BAR[1], t.NTAP_TOP_BAR[0])}
HOLE = {"ptap": t.PTAP_MIDDLE_BAR[0] - t.PTAP_BOTTOM_BAR[1], "ntap": t.NTAP_TOP_BAR[0] - t.NTAP_MIDDLE_BAR[1]}


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    rule: str          # the one rule it must fire, or None
    description: str


# The as-drawn DLYP_X1 goes in under its case name, so the deck takes only the full-row stage of the
# drain cases for a chain stage here. The bench's run on the library checks the drawn one's chain net.
CASES = [
    *(Case(f"as_drawn_{cell}", None, f"{cell} as the generator draws it") for cell in library()),
    Case("ptap_post_removed", "RING.n", "INV_X1 without its left ptap post between the bars"),
    Case("ptap_post_slit", "RING.n", f"INV_X1 with a {t.GRID} um slit across its left ptap post"),
    Case("ntap_post_removed", "RING.p", "INV_X1 without its left ntap post between the bars"),
    Case("ntap_post_slit", "RING.p", f"INV_X1 with a {t.GRID} um slit across its left ntap post"),
    Case("ptap_one_contact", None, "INV_X1 with one contact left on its ptap ring, at the top of its left post"),
    Case("ptap_no_contact", "RING.tie", "INV_X1 with no contact left on its ptap ring"),
    Case("fill_no_contact", "RING.tie", "FILL1 with no contact left on its solid ptap tie"),
    Case("ntap_hole_1p245", None, "DLYP_X1 with its ntap top bar raised to a PMOS hole 2.49 um high"),
    Case("ntap_hole_1p255", "RING.dist", "DLYP_X1 with its ntap top bar raised to a PMOS hole 2.51 um high"),
    Case("ptap_hole_1p245", None, "DLYP_X1 with its ptap bottom bar lowered to an NMOS hole 2.49 um high"),
    Case("ptap_hole_1p255", "RING.dist", "DLYP_X1 with its ptap bottom bar lowered to an NMOS hole 2.51 um high"),
    Case("chain_drains_1p00", None, "two DLYP_X1 with full-row NMOS across a shared VSS rail, Y drains 1.00 um apart"),
    Case("chain_drains_0p99", "DRAIN.space", "the same pair 0.01 um closer, Y drains 0.99 um apart"),
    Case("inverter_drains_0p99", None, "two INV_X1 with full-row NMOS across a shared VSS rail, Y drains 0.99 um apart"),
    Case("wired_drains_0p99", "DRAIN.space", "that INV_X1 pair, each Y wired in Metal2 to the Y of a DLYP_X1 of its own"),
]

ERRORS = {
    "no_vss_label": ("INV_X1", "INV_X1 without its VSS label"),
    "no_vdd_label": ("INV_X1", "INV_X1 without its VDD label"),
    "garbled": ("INV_X1", "the first half of the INV_X1 GDS"),
    "no_y_label": ("DLYP_X1", "DLYP_X1 without its Y label"),
}


# shapes of a drawn cell

@dataclasses.dataclass
class Drawn:
    layout: object       # the klayout Layout, kept alive with its cell
    cell: object
    posts: list          # x of every post, um
    width: float


def draw(cell, cdl_path):
    netlist = cdl.read(cdl_path, cell)
    stick = sticks.load(cell, netlist)
    drawn = layout.generate(cell, cdl_path)
    return Drawn(drawn, drawn.cell(cell), [post * t.SITE_WIDTH for post in stick.posts], stick.width)


def shapes(drawn, name):
    return drawn.cell.shapes(drawn.layout.layer(*KIT[name]))


def region(drawn, name):
    return db.Region(shapes(drawn, name))


def replace(drawn, name, found):
    target = shapes(drawn, name)
    target.clear()
    target.insert(found.merged())


def area(x1, y1, x2, y2):
    return db.Region(layout.box(x1, y1, x2, y2))


def ring(drawn, name):
    """The Activ of the ptap or ntap ring, found by its outer bar."""
    low, high = OUTER_BARS[name]
    return region(drawn, "Activ").interacting(area(0, low, drawn.width, high))


def post(drawn, name, index):
    """The part of a post between the bars of a ring."""
    low, high = POST_SPANS[name]
    x, half = drawn.posts[index], t.POST_WIDTH / 2
    return area(x - half, low, x + half, high)


# changes

def remove_post(drawn, name, index=0):
    cut = post(drawn, name, index)
    replace(drawn, "Activ", region(drawn, "Activ") - cut)
    replace(drawn, "Cont", region(drawn, "Cont").not_inside(cut))


def slit_post(drawn, name, index=0):
    """Cuts a slit of one grid step across a post, in the gap between its contacts nearest the post's middle."""
    cut = post(drawn, name, index)
    span = cut.bbox()
    contacts = sorted((polygon.bbox() for polygon in region(drawn, "Cont").inside(cut).each()), key=lambda box: box.bottom)
    edges = [span.bottom] + [edge for box in contacts for edge in (box.bottom, box.top)] + [span.top]
    gaps = list(zip(edges[::2], edges[1::2]))
    low, high = min(gaps, key=lambda gap: abs(gap[0] + gap[1] - span.bottom - span.top))
    y = nm(layout.grid((low + high) / 2000))
    replace(drawn, "Activ", region(drawn, "Activ") - db.Region(db.Box(span.left, y, span.right, y + nm(t.GRID))))


def keep_contacts(drawn, name, count):
    """Removes every contact on a ring but the count highest, leftmost first."""
    found = ring(drawn, name)
    contacts = region(drawn, "Cont")
    kept = sorted(contacts.interacting(found).each(), key=lambda polygon: (-polygon.bbox().top, polygon.bbox().left))[:count]
    replace(drawn, "Cont", contacts.not_interacting(found) + db.Region(kept))


def move_bar(drawn, name, hole):
    """Moves the outer bar of a ring away from its devices until its hole is hole um high, the posts and
    the bar's contacts going with it."""
    low, high = OUTER_BARS[name]
    shift = hole - HOLE[name] if name == "ntap" else HOLE[name] - hole
    half = t.POST_WIDTH / 2
    before = ring(drawn, name)
    old = area(-half, low, drawn.width + half, high)
    after = before - old + area(-half, low + shift, drawn.width + half, high + shift)
    for x in drawn.posts:
        after += area(x - half, min(low, low + shift), x + half, max(high, high + shift))
    replace(drawn, "Activ", region(drawn, "Activ") - before + after)

    contacts = region(drawn, "Cont")
    moved = contacts.inside(old)
    replace(drawn, "Cont", contacts - moved + moved.moved(0, nm(shift)))

    # the ptap ring keeps its pSD, and the ntap ring its NWell enclosure
    if name == "ptap":
        replace(drawn, "pSD", region(drawn, "pSD").not_interacting(before) + after.sized(nm(t.PTAP_PSD_ENCLOSURE)))
    else:
        well = region(drawn, "NWell").bbox()
        top = nm(high + shift + t.NWELL_TIE_ENCLOSURE)
        replace(drawn, "NWell", region(drawn, "NWell") + db.Region(db.Box(well.left, well.bottom, well.right, top)))


def drop_label(drawn, text):
    target = shapes(drawn, "Metal1.text")
    for shape in [shape for shape in target.each() if shape.is_text() and shape.text_string == text]:
        target.erase(shape)


def label(drawn, text):
    """The position of a Metal1 label, in um."""
    for shape in shapes(drawn, "Metal1.text").each():
        if shape.is_text() and shape.text_string == text:
            return shape.dtext.trans.disp.to_p()
    raise LookupError(f"{drawn.cell.name} has no {text} label")


def full_nmos(build, folder, cell, devices):
    """A CDL of cell with the named NMOS widened to the whole NMOS row."""
    lines = []
    for line in (Path(build) / "cdl" / f"{cell}.cdl").read_text().splitlines():
        if line.split()[:1] and line.split()[0] in {f"M{device}" for device in devices}:
            line = re.sub(r"\bW=[0-9.]+u\b", f"W={FULL_NMOS:g}u", line)
        lines.append(line)
    path = Path(folder) / "cdl" / f"{cell}_full_nmos.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# the geometry cases in one layout

class Sheet:
    """The layout that holds every case, with the cells that several cases share."""

    def __init__(self, build, folder):
        self.build, self.folder = Path(build), Path(folder)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.shared = {}

    def library_cell(self, cell):
        return draw(cell, self.build / "cdl" / f"{cell}.cdl")

    def copy(self, name, drawn):
        cell = self.layout.create_cell(name)
        cell.copy_tree(drawn.cell)
        return cell

    def share(self, name, cell, devices):
        """A library cell with full-row NMOS, drawn once. The chain stage keeps the name DLYP_X1,
        because the deck finds the delay-chain stages by that cell name."""
        if name not in self.shared:
            drawn = draw(cell, full_nmos(self.build, self.folder, cell, devices))
            self.shared[name] = (self.copy(name, drawn), drawn)
        return self.shared[name]

    def group(self, name, places):
        """A case cell holding instances, each (cell, flip, x, y) by its frame."""
        group = self.layout.create_cell(name)
        for cell, drawn, flip, x, y in places:
            group.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y) * rings.framed(flip, drawn.width)))
        return group


def overlap(space):
    """How far the lower cell of a pair across the VSS rail moves up so that full-row NMOS drains stand space apart."""
    return round(2 * t.NMOS_ROW[0] - space, 3)


def across_vss(sheet, name, shared, cell, devices, space):
    """Two cells across a shared VSS rail, the lower one flipped about the x axis, their NMOS drains space um apart."""
    component, drawn = sheet.share(shared, cell, devices)
    return sheet.group(name, [(component, drawn, "R0", 0.0, 0.0), (component, drawn, "MX", 0.0, -t.HEIGHT + overlap(space))])


def wired(sheet, name):
    """The full-row inverter pair with its drains TOO_CLOSE apart, each Y taken by Via1 and Metal2 to the Y of
    a chain stage of its own. The stages stand apart from each other, so their own drains are far apart."""
    inverter, inverter_drawn = sheet.share("INV_X1_FULL", "INV_X1", ["mn"])
    stage, stage_drawn = sheet.share("DLYP_X1", "DLYP_X1", ["mna", "mnx"])
    upper_stage = inverter_drawn.width + GAP
    lower_stage = upper_stage + stage_drawn.width + GAP
    places = [
        (inverter, inverter_drawn, "R0", 0.0, 0.0),
        (inverter, inverter_drawn, "MX", 0.0, -t.HEIGHT + overlap(TOO_CLOSE)),
        (stage, stage_drawn, "R0", upper_stage, 0.0),
        (stage, stage_drawn, "MX", lower_stage, -t.HEIGHT),
    ]
    group = sheet.group(name, places)

    points = []
    for _, drawn, flip, x, y in places:
        points.append((db.DTrans(x, y) * rings.framed(flip, drawn.width)) * label(drawn, "Y"))
    width = t.VIA1 + 2 * t.VIA1_ENCLOSURE
    metal2 = group.shapes(sheet.layout.layer(*KIT["Metal2"]))
    via1 = group.shapes(sheet.layout.layer(*KIT["Via1"]))
    for start, end in ((points[0], points[2]), (points[1], points[3])):
        metal2.insert(db.DPath([start, db.DPoint(end.x, start.y), end], width, width / 2, width / 2))
        for point in (start, end):
            via1.insert(db.DBox(point.x - t.VIA1 / 2, point.y - t.VIA1 / 2, point.x + t.VIA1 / 2, point.y + t.VIA1 / 2))
    return group


def build_case(sheet, case):
    name = case.name
    if name.startswith("as_drawn_"):
        return sheet.copy(name, sheet.library_cell(name.removeprefix("as_drawn_")))
    if name.startswith("chain_drains"):
        return across_vss(sheet, name, "DLYP_X1", "DLYP_X1", ["mna", "mnx"], DRAIN_SPACE if name.endswith("1p00") else TOO_CLOSE)
    if name == "inverter_drains_0p99":
        return across_vss(sheet, name, "INV_X1_FULL", "INV_X1", ["mn"], TOO_CLOSE)
    if name == "wired_drains_0p99":
        return wired(sheet, name)

    if name == "fill_no_contact":
        drawn = sheet.library_cell("FILL1")
        keep_contacts(drawn, "ptap", 0)
        return sheet.copy(name, drawn)

    tie = name[:4]
    if name.startswith(("ptap_hole", "ntap_hole")):
        drawn = sheet.library_cell("DLYP_X1")
        move_bar(drawn, tie, 2 * (RING_DIST - t.GRID if name.endswith("1p245") else RING_DIST + t.GRID))
    else:
        drawn = sheet.library_cell("INV_X1")
        if name.endswith("post_removed"):
            remove_post(drawn, tie)
        elif name.endswith("post_slit"):
            slit_post(drawn, tie)
        elif name == "ptap_one_contact":
            keep_contacts(drawn, tie, 1)
        elif name == "ptap_no_contact":
            keep_contacts(drawn, tie, 0)
        else:
            raise ValueError(f"no drawing for case {name}")
    return sheet.copy(name, drawn)


def write_geometry(folder, build=ROOT / "build"):
    """Writes every geometry case into folder/CASES.gds, each in a cell of its own name under TOP and
    GAP apart in a row, and returns the path and {name: box}, a box being (left, bottom, right, top) in nm."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sheet = Sheet(build, folder)
    boxes, x = {}, 0
    for case in CASES:
        cell = build_case(sheet, case)
        extent = cell.bbox()
        sheet.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - extent.left, -extent.bottom)))
        boxes[case.name] = (x, 0, x + extent.width(), extent.height())
        x += extent.width() + nm(GAP)
    gds = folder / f"{TOP}.gds"
    sheet.layout.write(str(gds))
    return gds, boxes


def write_alone(gds, case, cell, path):
    """Writes the cell of one geometry case, with all below it, as a GDS of its own under a library cell's name."""
    found = db.Layout()
    found.read(str(gds))
    source = found.cell(case)
    source.name = cell
    options = db.SaveLayoutOptions()
    options.select_cell(source.cell_index())
    found.write(str(path), options)
    return path


def write_errors(folder, build=ROOT / "build"):
    """Writes every case that the bench must refuse and returns {name: path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, (cell, _) in ERRORS.items():
        drawn = draw(cell, Path(build) / "cdl" / f"{cell}.cdl")
        path = paths[name] = folder / f"{name}.gds"
        if name == "garbled":
            drawn.layout.write(str(path))
            data = path.read_bytes()
            path.write_bytes(data[:len(data) // 2])
            continue
        drop_label(drawn, {"no_vss_label": "VSS", "no_vdd_label": "VDD", "no_y_label": "Y"}[name])
        drawn.layout.write(str(path))
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the test cases of rules/rings.drc")
    parser.add_argument("out", help="folder for the GDS files")
    parser.add_argument("--build", default=str(ROOT / "build"), help="folder holding cdl/ (default: build)")
    args = parser.parse_args(argv)
    gds, _ = write_geometry(args.out, args.build)
    errors = write_errors(args.out, args.build)
    for case in CASES:
        print(f"{case.name:<22} {case.rule or 'none':<12} {case.description}")
    print(f"geometry cases in {gds}")
    for name, (cell, description) in ERRORS.items():
        print(f"{name:<22} {cell:<12} {description}, in {errors[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
