"""The routed pe_edge block in figures, from the flow's results and logs, in build/reports/block.md."""

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from kadelo import ROOT, BuildError
from kadelo.area import lef_sizes
from kadelo.layout import read_cell

DESIGN = "pe_edge"
FLOW = ROOT / "build" / "block" / "flow"
RUN = Path("kadelo") / DESIGN / "base"
PLATFORM_LEF = ROOT / "build" / "block" / "platform" / "kadelo.lef"
OUT = ROOT / "build" / "reports" / "block.md"

# the kit's least Metal2 area (M2.d), which a Via1 stacked on a Via2 must still meet
METAL2 = (10, 0)
M2_AREA = 0.144
PHYSICAL = ("TAP", "FILL1")


def metric(metrics, key, where):
    if key not in metrics:
        raise BuildError(f"block: {where} gives no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise BuildError(f"block: {key} in {where} is {value!r}, not a number")
    return value


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BuildError(f"block: {path} can't be read: {error}") from error


def read_def(path):
    """(die box, rows as (x, y, sites, step), {instance: master}, signal wire length) of a DEF, in nm."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BuildError(f"block: {path} can't be read: {error}") from error
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not units or not die:
        raise BuildError(f"block: {path} has no UNITS or DIEAREA line")
    scale = 1000 / int(units.group(1))
    die = [round(int(value) * scale) for value in die.groups()]
    rows = [(round(int(x) * scale), round(int(y) * scale), int(count), round(int(step) * scale))
            for x, y, count, step in re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;",
                                                text, re.M)]
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not rows or not section:
        raise BuildError(f"block: {path} has no ROW lines or no COMPONENTS section")
    instances = dict(re.findall(r"^\s*- (\S+) (\S+) ", section.group(2), re.M))
    if len(instances) != int(section.group(1)):
        raise BuildError(f"block: {path} lists {len(instances)} components where its header says {section.group(1)}")
    return die, rows, instances, wire_length(text, scale, path)


def wire_length(text, scale, path):
    """Length in nm of the signal wires in a DEF's NETS section, each segment from point to point."""
    section = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", text, re.M | re.S)
    if not section:
        raise BuildError(f"block: {path} has no NETS section")
    total = 0
    point = r"\( (-?\d+) (-?\d+)(?: -?\d+)? \)"
    end = r"\( (-?\d+|\*) (-?\d+|\*)(?: -?\d+)? \)"
    for x1, y1, x2, y2 in re.findall(rf"(?:ROUTED|NEW) Metal\d+ {point} {end}", section.group(1)):
        x2, y2 = (x1 if x2 == "*" else x2), (y1 if y2 == "*" else y2)
        total += abs(int(x2) - int(x1)) + abs(int(y2) - int(y1))
    return round(total * scale)


def small_metal2(path, top=DESIGN):
    """(Metal2 shapes under M2.d's area, all Metal2 shapes) of the merged GDS."""
    source, cell = read_cell(top, path)
    metal = db.Region(cell.begin_shapes_rec(source.layer(*METAL2))).merged()
    limit = M2_AREA / source.dbu ** 2
    return sum(1 for polygon in metal.each() if polygon.area() < limit), metal.count()


def version(path, pattern):
    try:
        found = re.search(pattern, Path(path).read_text(), re.M)
    except OSError as error:
        raise BuildError(f"block: {path} can't be read: {error}") from error
    if not found:
        raise BuildError(f"block: {path} names no tool version")
    return found.group(1)


def figures(flow=FLOW, lef=PLATFORM_LEF):
    results, logs = Path(flow) / "results" / RUN, Path(flow) / "logs" / RUN
    die, rows, instances, wire = read_def(results / "6_final.def")
    sizes = lef_sizes(lef, "platform LEF")
    unknown = sorted({master for master in instances.values()} - set(sizes))
    if unknown:
        raise BuildError(f"block: the DEF places {' '.join(unknown)}, which the platform's LEF lacks")

    cell_height = {size[1] for size in sizes.values()}
    if len(cell_height) != 1:
        raise BuildError("block: the library's cells are not all of one height")
    bottoms = [y for _, y, _, _ in rows]
    core = (min(x for x, _, _, _ in rows), min(bottoms), max(x + count * step for x, _, count, step in rows),
            max(bottoms) + cell_height.pop())

    counts = dict(Counter(instances.values()))
    area = {master: count * sizes[master][0] * sizes[master][1] / 1e6 for master, count in counts.items()}

    route = read_json(logs / "5_2_route.json")
    small, metal2 = small_metal2(results / "6_final.gds")
    core_area = (core[2] - core[0]) * (core[3] - core[1]) / 1e6
    die_area = (die[2] - die[0]) * (die[3] - die[1]) / 1e6
    placed = sum(value for master, value in area.items() if master != "FILL1")

    # the flow's own figures, taken from its database, against ours from the DEF and the LEF
    final = read_json(logs / "6_report.json")
    for key, ours in (("finish__design__die__area", die_area), ("finish__design__core__area", core_area),
                      ("finish__design__instance__area", placed),
                      ("finish__design__instance__count", len(instances) - counts.get("FILL1", 0))):
        theirs = metric(final, key, "6_report.json")
        if abs(ours - theirs) > 0.001 * abs(theirs) + 0.01:
            raise BuildError(f"block: {key} is {theirs} in the flow's report and {ours:.4f} from the DEF")
    # the router's wire length against the DEF's segments, within its whole-um rounding
    routed = metric(route, "detailedroute__route__wirelength", "5_2_route.json")
    if abs(wire / 1000 - routed) > 1 + 0.01 * routed:
        raise BuildError(f"block: the router gives {routed} um of wire and the DEF's segments {wire / 1000:.2f} um")
    return {
        "openroad": version(logs / "2_1_floorplan.log", r"^OpenROAD (\S+)"),
        "yosys": version(logs / "1_2_yosys.log", r"^Yosys (\S+)"),
        "counts": counts,
        "area": area,
        "die": ((die[2] - die[0]) / 1000, (die[3] - die[1]) / 1000),
        "core": ((core[2] - core[0]) / 1000, (core[3] - core[1]) / 1000),
        "rows": len(rows),
        "sites": rows[0][2],
        "core_area": core_area,
        "utilisation": placed / core_area,
        "wire_um": routed,
        "violations": metric(route, "detailedroute__route__drc_errors", "5_2_route.json"),
        "small_metal2": small,
        "metal2": metal2,
    }


def report(found):
    cells = sorted(found["counts"], key=lambda name: (name in PHYSICAL, name))
    lines = [
        "# pe_edge block",
        "",
        "Written by `make block` (kadelo/block.py) from the flow's run in build/block/flow: "
        f"OpenROAD-flow-scripts with OpenROAD {found['openroad']} and Yosys {found['yosys']}, "
        "on the platform that make block assembles, with OR_SEED 1 and one thread.",
        "",
        "| Cell | Instances | Area (um2) |",
        "| --- | ---: | ---: |",
    ]
    for cell in cells:
        lines.append(f"| {cell} | {found['counts'][cell]} | {found['area'][cell]:.2f} |")
    lines.append(f"| all | {sum(found['counts'].values())} | {sum(found['area'].values()):.2f} |")
    die, core = found["die"], found["core"]
    lines += [
        "",
        "| Figure | Value |",
        "| --- | ---: |",
        f"| die | {die[0]:.2f} x {die[1]:.2f} um, {die[0] * die[1]:.2f} um2 |",
        f"| core | {core[0]:.2f} x {core[1]:.2f} um, {found['core_area']:.2f} um2 |",
        f"| rows | {found['rows']} of {found['sites']} sites |",
        f"| utilisation, fill left out | {100 * found['utilisation']:.1f} % |",
        f"| routed wire length | {found['wire_um']} um |",
        f"| detailed router's violations | {found['violations']} |",
        f"| Metal2 shapes under M2.d's {M2_AREA} um2 | {found['small_metal2']} of {found['metal2']} |",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow", type=Path, default=FLOW)
    parser.add_argument("--lef", type=Path, default=PLATFORM_LEF)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        text = report(figures(args.flow, args.lef))
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
