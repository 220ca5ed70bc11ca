"""Template probe: moves each template number just past the kit rule that sets it and runs the kit's DRC.

The probe cell is an inverter whose devices fill both rows and stand at the
left post's limit, with no ports but the rails, so that every edge of the stack
is at its tightest. Each probe draws it with one number changed and must see
the named rules fire; the unchanged cell must be clean. Every probe is placed
in one flat layout, GAP apart in a row, the kit's DRC runs once on it, and each
marker is counted for the probe whose box holds it.
"""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import klayout.db as db

from kadelo import ROOT, BuildError, cdl, layout, rdb, run_logged, stick
from kadelo import template as t

DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
CELL = "PROBE"
STICK = {"sites": 4, "rows": {"n": "VSS mn Y", "p": "VDD mp Y"}}
TIMEOUT = 600
GAP = 25.0      # um between probes; the deck's longest reach on our layers is 20 um (LU.a, LU.b)


@dataclasses.dataclass(frozen=True)
class Probe:
    name: str
    number: str
    value: object
    rules: frozenset
    change: str


def probe(name, number, value, rules, change):
    return Probe(name, number, value, frozenset(rules.split()), change)


CLEAN = [
    Probe("base", None, None, frozenset(), "the probe cell as the template draws it"),
    Probe("tie_reach_limit", "sites", 25, frozenset(), "a 25-site tap, its middle bars 6.00 um from a contact"),
]
PROBES = [
    probe("bottom_bar_up", "PTAP_BOTTOM_BAR", (-0.125, 0.175), "pSD.j", "ptap bottom bar 0.025 up"),
    probe("nmos_row_down", "NMOS_ROW", (0.475, 1.48), "pSD.j", "NMOS row 0.025 lower"),
    probe("nmos_row_up", "NMOS_ROW", (0.50, 1.485), "Gat.d Cnt.e", "NMOS row 0.005 higher"),
    probe("nmos_pads_down", "NMOS_GATE_PADS", (1.545, 1.845), "Gat.d Cnt.e", "NMOS gate pads 0.005 down"),
    probe("nmos_pads_up", "NMOS_GATE_PADS", (1.555, 1.855), "Gat.d Cnt.e", "NMOS gate pads 0.005 up"),
    probe("ptap_middle_down", "PTAP_MIDDLE_BAR", (1.915, 2.215), "Gat.d Cnt.e", "ptap middle bar 0.005 down"),
    probe("ptap_middle_up", "PTAP_MIDDLE_BAR", (1.925, 2.225), "NW.f", "ptap middle bar 0.005 up"),
    probe("nwell_down", "NWELL_BOTTOM", 2.455, "NW.f", "NWell lower edge 0.005 down"),
    probe("nwell_up", "NWELL_BOTTOM", 2.465, "NW.e", "NWell lower edge 0.005 up"),
    probe("ntap_middle_down", "NTAP_MIDDLE_BAR", (2.695, 2.995), "NW.e", "ntap middle bar 0.005 down"),
    probe("ntap_middle_up", "NTAP_MIDDLE_BAR", (2.705, 3.005), "Gat.d Cnt.e", "ntap middle bar 0.005 up"),
    probe("pmos_pads_down", "PMOS_GATE_PADS", (3.065, 3.365), "Gat.d Cnt.e", "PMOS gate pads 0.005 down"),
    probe("pmos_pads_up", "PMOS_GATE_PADS", (3.075, 3.375), "Gat.d Cnt.e", "PMOS gate pads 0.005 up"),
    probe("pmos_row_down", "PMOS_ROW", (3.435, 4.96), "Gat.d Cnt.e", "PMOS row 0.005 lower"),
    probe("pmos_row_up", "PMOS_ROW", (3.44, 4.975), "pSD.i", "PMOS row 0.015 higher"),
    probe("pmos_psd_top_up", "PMOS_PSD", (3.10, 5.285), "pSD.d1", "PMOS pSD top 0.015 up"),
    probe("pmos_psd_top_down", "PMOS_PSD", (3.10, 5.255), "pSD.i", "PMOS pSD top 0.015 down"),
    probe("pmos_psd_bottom_up", "PMOS_PSD", (3.145, 5.27), "pSD.i", "PMOS pSD bottom 0.045 up"),
    probe("pmos_psd_bottom_down", "PMOS_PSD", (3.025, 5.27), "pSD.d1", "PMOS pSD bottom 0.075 down"),
    probe("pmos_psd_inset_less", "PMOS_PSD_INSET", 0.175, "pSD.d1", "PMOS pSD 0.005 nearer the ntap posts"),
    probe("pmos_psd_inset_more", "PMOS_PSD_INSET", 0.185, "pSD.c", "PMOS pSD 0.005 further from the ntap posts"),
    probe("top_bar_down", "NTAP_TOP_BAR", (5.295, 5.595), "pSD.d1", "ntap top bar 0.015 down"),
    probe("nwell_top_down", "NWELL_TOP", 5.845, "NW.e", "NWell upper edge 0.005 down"),
    probe("nwell_sides_in", "NWELL_TIE_ENCLOSURE", 0.235, "NW.e", "NWell sides 0.005 in"),
    probe("post_narrower", "POST_WIDTH", 0.29, "Cnt.c", "posts 0.01 narrower"),
    probe("ptap_psd_less", "PTAP_PSD_ENCLOSURE", 0.025, "pSD.c1", "ptap pSD 0.005 tighter"),
    probe("activ_to_post", "ACTIV_SPACE", 0.205, "Act.b pSD.d", "devices 0.005 nearer the left post"),
    probe("one_site_ring", "sites", 1, "Act.b", "a one-site cell drawn as a ring, not solid"),
    probe("tie_reach_past", "sites", 26, "LU.d LU.d1", "a 26-site tap, its middle bars 6.24 um from a contact"),
]
TEMPLATE = dict(t.NUMBERS)


def probe_netlist():
    """The probe inverter, its devices as wide as the rows of the template in force."""
    width_n = round(t.NMOS_ROW[1] - t.NMOS_ROW[0], 3)
    width_p = round(t.PMOS_ROW[1] - t.PMOS_ROW[0], 3)
    return cdl.parse(f".SUBCKT {CELL} VDD VSS\n"
                     f"Mmn Y A VSS VSS sg13_lv_nmos W={width_n}u L={t.GATE_LENGTH}u\n"
                     f"Mmp Y A VDD VDD sg13_lv_pmos W={width_p}u L={t.GATE_LENGTH}u\n.ENDS\n", CELL)


def draw(item):
    """The probe cell with the item's change, as a klayout Layout. The template numbers are put back afterwards."""
    try:
        if item.number not in (None, "sites"):
            setattr(t, item.number, item.value)
        drawing = layout.Drawing(CELL)
        if item.number == "sites":
            # tie probes have no devices, and skip the stick reader's own limits on purpose
            ring = stick.Stick(CELL, item.value, [0, item.value], 0.0, {})
            layout.draw_rings(drawing, ring, solid=False)
            drawing.finish({"VDD", "VSS"})
            return drawing.layout
        netlist = probe_netlist()
        data = dict(STICK, origin=t.POST_WIDTH / 2 + t.ACTIV_SPACE)
        found = stick.parse(CELL, data, netlist)
        layout.draw_rings(drawing, found)
        layout.draw_metal(drawing, found, netlist, *layout.draw_devices(drawing, found, netlist))
        drawing.finish(set(netlist.ports))
        return drawing.layout
    finally:
        for number, value in TEMPLATE.items():
            setattr(t, number, value)


def combine(probes):
    """Every probe's cell, flat in one top cell and GAP apart in a row: (Layout, {name: box}).

    A box is (left, bottom, right, top) of the drawn cell in nm, in top-cell coordinates.
    """
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell(CELL)
    boxes, left = {}, 0
    for item in probes:
        drawn = draw(item)
        cell = drawn.cell(CELL)
        if cell is None or cell.bbox().empty():
            raise BuildError(f"probe {item.name}: the drawing is empty, so it has no box")
        if item.name in boxes:
            raise BuildError(f"probe {item.name}: the name is used twice")
        move = db.ICplxTrans(left - cell.bbox().left, 0)
        for index in drawn.layer_indexes():
            top.shapes(combined.layer(drawn.get_info(index))).insert(cell.begin_shapes_rec(index), move)
        placed = cell.bbox().transformed(move)
        boxes[item.name] = (placed.left, placed.bottom, placed.right, placed.top)
        left = placed.right + t.nm(GAP)
    return combined, boxes


def violations(report):
    """{rule: count} from a KLayout report database."""
    return rdb.violations(report, "probe")


def attribute(report, boxes):
    """{name: {rule: count}}, each violation of the report counted for the probe whose box holds it."""
    return rdb.attribute(report, boxes, CELL, "probe")


def run_drc(gds, run_dir):
    """Runs the kit's DRC once on gds and returns its full report, checked to have finished."""
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    command = [sys.executable, str(DRC), f"--path={gds}", f"--topcell={CELL}", f"--run_dir={run_dir}", "--no_density"]
    log = run_dir / "drc.log"

    code = run_logged(command, log, run_dir, TIMEOUT)
    if code is None:
        raise BuildError(f"probe: the kit's DRC did not finish in {TIMEOUT} s; see {log}")

    # run_drc.py exits 1 when it finds violations, and also when it fails
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    finished = "Total DRC Run time" in log.read_text(errors="replace")
    if code not in (0, 1) or not finished or len(reports) != 1:
        raise BuildError(f"probe: the kit's DRC stopped (exit {code}); see {log}")
    found = violations(reports[0])
    if bool(found) != (code == 1):
        raise BuildError(f"probe: the kit's DRC exit {code} disagrees with its report of {sum(found.values())} violations")
    return reports[0]


def judge(results):
    """Rows of (name, change, expected, fired, verdict) and the count of probes that missed."""
    rows, misses = [], 0
    for item in CLEAN + PROBES:
        fired = results[item.name]
        if item.rules:
            verdict = "MISS" if item.rules - set(fired) else "fires"
        else:
            verdict = "MISS" if fired else "clean"
        rows.append((item.name, item.change, " ".join(sorted(item.rules)) or "none", fired, verdict))
        misses += verdict == "MISS"
    return rows, misses


def report(rows, misses):
    lines = ["# Template probe", "",
             "Written by kadelo/probe.py (make probe) on the kit's DRC deck. Each row draws the probe cell with one template number moved "
             "just past the kit rule that sets it and runs the kit's KLayout DRC (run_drc.py with --no_density).", "",
             "| Probe | Change | Rules expected | Rules that fired (count) | Result |", "| --- | --- | --- | --- | --- |"]
    for name, change, expected, fired, verdict in rows:
        seen = ", ".join(f"{rule} ({count})" for rule, count in sorted(fired.items())) or "none"
        lines.append(f"| {name} | {change} | {expected} | {seen} | {verdict} |")
    lines += ["", f"{len(rows) - misses} of {len(rows)} probes as expected."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="probe the template numbers with the kit's DRC")
    parser.add_argument("--out", default=str(ROOT / "build" / "probe"))
    args = parser.parse_args(argv)
    folder = Path(args.out)
    run_dir = folder / "drc"
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / f"{CELL}.gds"
    try:
        combined, boxes = combine(CLEAN + PROBES)
        combined.write(str(gds))
        results = attribute(run_drc(gds, run_dir), boxes)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    rows, misses = judge(results)
    text = report(rows, misses)
    (folder / "template_probe.md").write_text(text)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
