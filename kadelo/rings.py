"""Rings bench: runs the project rule deck rules/rings.drc on every cell, every abutted pair and a finished layout.

Every cell and pair is placed in one layout, GAP apart on a grid, so the deck runs once, and
each marker is counted for the arrangement whose box holds it. A finished layout, such as the
routed block, gets a run of its own.
"""

import argparse
import dataclasses
import itertools
import os
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db

from kadelo import ROOT, BuildError, layout, library, rdb, run_logged
from kadelo import template as t

DECK = ROOT / "rules" / "rings.drc"
TOP = "RINGS"
RULES = ("RING.n", "RING.p", "RING.tie", "RING.dist", "DRAIN.space")
RAILS = ("VSS", "VDD")
FINISHED = "rings.drc finished"
TIMEOUT = 600
GAP = 4.0       # um between arrangements; the deck's longest reach is DRAIN.space, 1.00 um
COLUMNS = 24

FARTHEST = re.compile(r"RING\.dist farthest (NMOS|PMOS) (?:none|(\d+\.\d{3}) um)")
CHAINS = re.compile(r"DRAIN\.space chain nets (\d+)")

# flips of a cell in its own row, and flipped into the row across a rail, as (rotation, mirror)
IN_ROW = {"R0": (0, False), "MY": (2, True)}
ACROSS = {"MX": (0, True), "R180": (2, False)}


@dataclasses.dataclass(frozen=True)
class Arrangement:
    name: str
    places: tuple        # (cell, flip, x, y) of each cell's frame; an x of None abuts the cell before


def arrangements(cells):
    """Every cell alone, then every ordered pair beside each other and across a shared VSS and VDD rail, in every flip."""
    found = [Arrangement(cell, ((cell, "R0", 0.0, 0.0),)) for cell in cells]
    for first, second in itertools.product(cells, repeat=2):
        for left, right in itertools.product(IN_ROW, repeat=2):
            found.append(Arrangement(f"{first} {left} beside {second} {right}",
                                     ((first, left, 0.0, 0.0), (second, right, None, 0.0))))
        for upper, lower in itertools.product(IN_ROW, ACROSS):
            found.append(Arrangement(f"{first} {upper} over {second} {lower} on VSS",
                                     ((first, upper, 0.0, 0.0), (second, lower, 0.0, -t.HEIGHT))))
        for lower, upper in itertools.product(IN_ROW, ACROSS):
            found.append(Arrangement(f"{first} {lower} under {second} {upper} on VDD",
                                     ((first, lower, 0.0, 0.0), (second, upper, 0.0, t.HEIGHT))))
    return found


def framed(name, width):
    """The flip of a cell that keeps its frame, 0 to width by 0 to HEIGHT, in place."""
    rotation, mirror = {**IN_ROW, **ACROSS}[name]
    across_x = name in ("MY", "R180")
    across_y = name in ("MX", "R180")
    return db.DTrans(rotation, mirror, width if across_x else 0.0, t.HEIGHT if across_y else 0.0)


def frame_width(cell, top):
    """The width of a cell's frame, from its prBoundary."""
    boundary = db.Region(top.begin_shapes_rec(top.layout().layer(*layout.LAYERS["prBoundary"])))
    if boundary.is_empty():
        raise BuildError(f"{cell}: no prBoundary, so its frame for abutment is unknown")
    area = boundary.bbox()
    if area.left != 0 or area.bottom != 0 or area.top != t.nm(t.HEIGHT):
        raise BuildError(f"{cell}: the prBoundary {area} is not a frame from the origin, {t.HEIGHT} um high")
    return area.width() * top.layout().dbu


def check_rails(cell, top):
    """Stops where a cell lacks a VSS or VDD label on Metal1, because RING.tie finds each rail by its label."""
    source = top.layout()
    metal = db.Region(top.begin_shapes_rec(source.layer(*layout.LAYERS["Metal1"])))
    texts = db.Texts(top.begin_shapes_rec(source.layer(*layout.LAYERS["Metal1.text"])))
    for rail in RAILS:
        label = texts.with_text(rail, False)
        if label.is_empty():
            raise BuildError(f"{cell}: no {rail} label on Metal1 (8/25), so its rail can't be found")
        if metal.interacting(label).is_empty():
            raise BuildError(f"{cell}: its {rail} label lies on no Metal1")


def combine(gds_of, plan):
    """Every arrangement of plan in one layout under TOP, each cell an instance of its own copy: (Layout, {name: box}).

    A box is (left, bottom, right, top) in nm. gds_of gives each cell's GDS; a missing or
    unreadable GDS, and a cell without its frame or rail labels, raise BuildError.
    """
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell(TOP)
    copies, widths = {}, {}
    for cell in sorted({place[0] for item in plan for place in item.places}):
        if cell not in gds_of:
            raise BuildError(f"{cell}: no GDS given")
        _, found = layout.read_cell(cell, gds_of[cell])
        check_rails(cell, found)
        widths[cell] = frame_width(cell, found)
        copies[cell] = combined.create_cell(cell)
        copies[cell].copy_tree(found)
    if len({item.name for item in plan}) != len(plan):
        raise BuildError("rings: an arrangement name is used twice")

    # each arrangement by its frames, with the box of all it draws
    placed = []
    for item in plan:
        instances, x, area = [], 0.0, db.DBox()
        for cell, name, left, bottom in item.places:
            left = x if left is None else left
            trans = db.DTrans(left, bottom) * framed(name, widths[cell])
            instances.append((copies[cell], trans))
            area += copies[cell].dbbox().transformed(trans)
            x = left + widths[cell]
        placed.append((item.name, instances, area))

    # on a grid, GAP apart
    pitch_x = max(area.width() for *_, area in placed) + GAP
    pitch_y = max(area.height() for *_, area in placed) + GAP
    boxes = {}
    for index, (name, instances, area) in enumerate(placed):
        row, column = divmod(index, COLUMNS)
        shift = db.DTrans(column * pitch_x - area.left, -row * pitch_y - area.bottom)
        for copy, trans in instances:
            top.insert(db.DCellInstArray(copy.cell_index(), shift * trans))
        moved = area.transformed(shift)
        boxes[name] = (t.nm(moved.left), t.nm(moved.bottom), t.nm(moved.right), t.nm(moved.top))
    return combined, boxes


def run_deck(gds, top, run_dir, deck=DECK, timeout=TIMEOUT):
    """Runs the deck once on gds and returns its report and figures, checked to have finished."""
    run_dir.mkdir(parents=True, exist_ok=True)
    report, log = run_dir / f"{top}.lyrdb", run_dir / f"{top}.log"
    for old in (report, log):
        old.unlink(missing_ok=True)
    klayout = shutil.which("klayout")
    if not klayout:
        raise BuildError("rings: no klayout on the PATH")
    if not Path(deck).is_file():
        raise BuildError(f"rings: no rule deck at {deck}")
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"topcell={top}"]

    code = run_logged(command, log, run_dir, timeout)
    if code is None:
        raise BuildError(f"rings: the rule deck did not finish in {timeout:g} s; see {log}")
    text = log.read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines()]
    if code != 0 or FINISHED not in lines:
        errors = [line for line in lines if line.startswith("ERROR")]
        raise BuildError(f"rings: the rule deck stopped (exit {code}){': ' + errors[0] if errors else ''}; see {log}")

    # rules and figures
    found = rdb.categories(report, "rings")
    if sorted(found) != sorted(RULES):
        raise BuildError(f"rings: the report {report} holds the rules {' '.join(found) or 'none'}, not {' '.join(RULES)}")
    figures = {}
    for line in lines:
        match = FARTHEST.fullmatch(line)
        if match:
            figures.setdefault(f"farthest_{match[1].lower()}_um", []).append(None if match[2] is None else float(match[2]))
        match = CHAINS.fullmatch(line)
        if match:
            figures.setdefault("chain_nets", []).append(int(match[1]))
    for name in ("farthest_nmos_um", "farthest_pmos_um", "chain_nets"):
        if len(figures.get(name, [])) != 1:
            raise BuildError(f"rings: the log {log} gives {name} {len(figures.get(name, []))} times, not once")
    return report, {name: values[0] for name, values in figures.items()}


def finished_layout(gds, top):
    """The box of a finished layout's top cell, checked to be readable and to carry its rail labels."""
    _, cell = layout.read_cell(top, gds)
    check_rails(top, cell)
    area = cell.bbox()
    return {top: (area.left, area.bottom, area.right, area.top)}


def tally(results):
    """A line for each rule and arrangement with violations, their count, and the rules that fired, in RULES order.

    A marker under a rule that the deck does not have raises BuildError, so it is never left uncounted.
    """
    unknown = sorted({rule for fired in results.values() for rule in fired} - set(RULES))
    if unknown:
        raise BuildError(f"rings: the report holds markers under {' '.join(unknown)}, which is no rule of the deck")
    lines, count = [], 0
    for name, fired in results.items():
        for rule in RULES:
            if fired.get(rule):
                lines.append(f"{rule:<12} {fired[rule]:>4}  {name}")
                count += fired[rule]
    rules = [rule for rule in RULES if any(fired.get(rule) for fired in results.values())]
    return lines, count, rules


def farthest(*values):
    """The largest of some distances, None where a run had no such transistor."""
    known = [value for value in values if value is not None]
    return max(known) if known else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the project rule deck on every cell, every abutted pair and a finished layout")
    parser.add_argument("--cells", nargs="+", help="cells to run (default: the whole library)")
    parser.add_argument("--build", default=str(ROOT / "build"), help="folder holding gds/ (default: build)")
    parser.add_argument("--layout", nargs=3, metavar=("GDS", "TOP", "STAGES"), action="append", default=[],
                        help="a finished layout, such as the routed block, to run as it is, with the number of "
                             "DLYP_X1 stages whose outputs it must hold")
    parser.add_argument("--out", help="folder for the runs (default: $SIGNOFF_DIR, else build/rings)")
    parser.add_argument("--deck", default=str(DECK), help="the rule deck (default: rules/rings.drc)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds a run may take")
    parser.add_argument("--strict", action="store_true", help="exit 1 when the deck finds a violation")
    args = parser.parse_args(argv)
    if args.timeout <= 0:
        parser.error("--timeout must be above zero")
    cells = args.cells or library()
    unknown = sorted(set(cells) - set(library()))
    if unknown:
        parser.error(f"not a cell of the library: {' '.join(unknown)}")
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rings")

    # cells and pairs, then each finished layout
    results, figures = {}, []
    try:
        plan = arrangements(cells)
        combined, boxes = combine({cell: Path(args.build) / "gds" / f"{cell}.gds" for cell in cells}, plan)
        gds = folder / f"{TOP}.gds"
        folder.mkdir(parents=True, exist_ok=True)
        combined.write(str(gds))
        report, found = run_deck(gds, TOP, folder, args.deck, args.timeout)
        results.update(rdb.attribute(report, boxes, TOP, "rings"))
        figures.append(found)
        for path, top, stages in args.layout:
            name = f"layout {top}"
            if name in results:
                raise BuildError(f"rings: the layout {top} is given twice")
            boxes = finished_layout(path, top)
            report, found = run_deck(Path(path).resolve(), top, folder / name.replace(" ", "_"), args.deck, args.timeout)
            # a renamed or flattened stage would leave DRAIN.space with nothing to check
            if str(found["chain_nets"]) != stages:
                raise BuildError(f"rings: the deck finds {found['chain_nets']} delay-chain nets in {top}, "
                                 f"not the {stages} of its DLYP_X1 stages")
            results[name] = rdb.attribute(report, boxes, top, "rings")[top]
            figures.append(found)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # violations by arrangement, then the figures
    try:
        lines, count, rules = tally(results)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + [f"arrangements = {len(results)}"]))
    for name in ("farthest_nmos_um", "farthest_pmos_um"):
        value = farthest(*(found[name] for found in figures))
        print(f"{name} = {value:.3f}" if value is not None else f"{name}: no such transistor")
    print(f"chain_nets = {sum(found['chain_nets'] for found in figures)}")
    print(f"violations = {count}")
    if args.strict and count:
        print(f"error: the rule deck finds {count} violations: {' '.join(rules)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
