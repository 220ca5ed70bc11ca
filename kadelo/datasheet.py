"""Datasheet page of DLYP_X1 from the Liberty files of the six CI corners and its LEF."""

import argparse
import os
import sys
from pathlib import Path

from kadelo import ROOT, BuildError, characterise, codeorder, lef, liberty, pulsereport, verilog
from kadelo import template as t

LIB_DIR = ROOT / "build" / "lib"
LEF_DIR = ROOT / "build" / "lef"
OUT_DIR = ROOT / "build" / "datasheets"
PULSE_REPORT = ROOT / "reports" / "pulse.md"
CELLS = ("DLYP_X1",)

PIN_MEANINGS = {
    "A": "data input",
    "B1": "code bit, weight 2, static",
    "B0": "code bit, weight 1, static",
}
SUPPLY_MEANINGS = {"primary_power": "power supply", "primary_ground": "ground"}

PAPER = ('Fu et al., "Monolithic Low-Power 6-Gb/s Optical Transmitter for a Silicon HBT-Based Carrier Injection '
         'Electroabsorption Modulator"')


def corner_delays(path):
    """{(code, edge): ps} at the specify point, with the slew in ns and load in fF of that point."""
    library = liberty.read(path)
    time_ps, load_pf = codeorder.units(library, path)
    arcs = codeorder.arcs(library, path)
    delays, points = {}, set()
    for code in codeorder.CODES:
        for edge in codeorder.EDGES:
            entry, slew, load = verilog.table_point(arcs[code], edge, f"{codeorder.shown(path)}: code {code}")
            delays[code, edge] = float(entry) * time_ps
            points.add((float(slew) * time_ps / 1000, float(load) * load_pf * 1000))
    if len(points) != 1:
        raise BuildError(f"{codeorder.shown(path)}: the tables put the point {verilog.POINT} at different slews or loads")
    return library, delays, points.pop()


def least_step(delays):
    """The least step between neighbouring codes over both edges, with its edge and codes."""
    steps = [(delays[slower, edge] - delays[faster, edge], edge, slower, faster)
             for edge in codeorder.EDGES
             for slower, faster in zip(codeorder.CODES, codeorder.CODES[1:])]
    return min(steps)


def pin_rows(library, path):
    cell = library.get_group("cell", codeorder.CELL)
    _, load_pf = codeorder.units(library, path)
    rows = []
    for pin in cell.get_groups("pin"):
        name = pin.args[0]
        direction = liberty.text(pin.get("direction", ""))
        if direction == "output":
            function = liberty.text(pin.get("function", ""))
            rows.append(f"| {name} | output | | {name} = {function}, delayed by the code |")
            continue
        if name not in PIN_MEANINGS:
            raise BuildError(f"{codeorder.shown(path)}: {codeorder.CELL} has a pin {name} that the datasheet "
                             "does not describe")
        try:
            capacitance = float(liberty.text(pin["capacitance"])) * load_pf * 1000
        except (TypeError, ValueError):
            raise BuildError(f"{codeorder.shown(path)}: pin {name} of {codeorder.CELL} has no capacitance") from None
        rows.append(f"| {name} | {direction} | {capacitance:.2f} | {PIN_MEANINGS[name]} |")
    for pin in cell.get_groups("pg_pin"):
        meaning = SUPPLY_MEANINGS.get(liberty.text(pin.get("pg_type", "")), "")
        rows.append(f"| {pin.args[0]} | inout | | {meaning} |")
    return rows


def page(cell, lib_dir=LIB_DIR, lef_dir=LEF_DIR, pulse_report=PULSE_REPORT):
    if cell not in CELLS:
        raise BuildError(f"{cell}: the datasheet writer knows only {', '.join(CELLS)}")
    corners = characterise.corners()
    paths = [Path(lib_dir) / f"kadelo_{corner.name}.lib" for corner in corners]
    lef_path = Path(lef_dir) / f"{cell}.lef"
    missing = [codeorder.shown(path) for path in paths if not path.is_file()]
    if missing:
        raise BuildError(f"{cell}: no Liberty file at {', '.join(missing)}")
    width, height = lef.size(lef_path, cell)
    rates = pulsereport.read_rates(pulse_report)

    results = {}
    for corner, path in zip(corners, paths):
        library, delays, point = corner_delays(path)
        if library.args[0] != path.stem:
            raise BuildError(f"{codeorder.shown(path)} holds the library {library.args[0]}, not {path.stem}")
        results[corner.name] = (library, path, delays, point)
    points = {point for *_, point in results.values()}
    if len(points) != 1:
        raise BuildError(f"{cell}: the corners put the point {verilog.POINT} at different slews or loads")
    slew, load = points.pop()
    typical = results.get(codeorder.TYPICAL)
    if typical is None:
        raise BuildError(f"{cell}: the corners of {codeorder.shown(characterise.LIMITS)} hold no {codeorder.TYPICAL}")

    names = ", ".join(codeorder.shown(path) for path in paths)
    lines = [
        f"Written by `make datasheets` (python -m kadelo.datasheet {cell}) from {names} and "
        f"{codeorder.shown(lef_path)}, with the pulse bench's data rates from {codeorder.shown(Path(pulse_report))}; "
        "rebuilt, not edited.",
        "",
        f"# {cell}",
        "",
        f"{cell} is a programmable delay inverter (Y = !A). The code pins B1 and B0 set the delay from A to Y. "
        "The codes are binary weighted, with B0 switching one unit of the cell's code branch and B1 two, "
        "so code 00 (B1 B0) is the slowest and code 11 the fastest. The code pins are static. They are set "
        "between frames and never switch Y. Liberty therefore gives them no timing arc, only their capacitance.",
        "",
        "| Pin | Direction | Capacitance (fF) | Function |",
        "| --- | --- | ---: | --- |",
        *pin_rows(typical[0], typical[1]),
        "",
        f"Capacitances are those of the typical corner ({codeorder.TYPICAL}). The cell is {width:g} um wide and "
        f"{height:g} um tall, {width / t.SITE_WIDTH:g} sites of {t.SITE_WIDTH:g} um, with an area of "
        f"{width * height:.2f} um2.",
        "",
        "## Delay",
        "",
        f"The table gives the cell_rise and cell_fall from A to Y of each code in ps, at {slew:g} ns input slew and "
        f"{load:g} fF load, as `make lib` (python -m kadelo.characterise) wrote them into the Liberty file of each "
        "corner. The least step is the smallest difference between neighbouring codes at that point, over both "
        "edges.",
        "",
        "| Corner | 00 rise | 01 rise | 10 rise | 11 rise | 00 fall | 01 fall | 10 fall | 11 fall | Least step |",
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |",
    ]
    for name, (_, _, delays, _) in results.items():
        cells = [f"{delays[code, edge]:.1f}" for edge in codeorder.EDGES for code in codeorder.CODES]
        step, edge, slower, faster = least_step(delays)
        lines.append(f"| {name} | {' | '.join(cells)} | {step:.2f} ({edge.removeprefix('cell_')}, "
                     f"{slower} > {faster}) |")
    lines += [
        "",
        "## Data rate",
        "",
        f"In the block's pre-emphasis path, three {cell} stages feed the NAND2_X2 and NOR2_X2 pulse gates, whose "
        "BUF_X2 buffers drive 20 fF each, and each pulse lasts about as long as the whole chain. The table gives the "
        "highest data rate at which the code-11 pulse still fits one unit interval, and the codes whose two pulses "
        "both fit one unit interval at 6 Gb/s, from the pulse bench's run at every corner.",
        "",
        "| Corner | Highest rate, code 11 (Gb/s) | Codes within one UI at 6 Gb/s |",
        "| --- | ---: | --- |",
        *(f"| {name} | {pulsereport.format_rate(rate)} | {', '.join(codes) or 'none'} |"
          for name, (rate, codes) in rates.items()),
    ]
    lines += [
        "",
        f"The reference paper ({PAPER}) gives these figures for its own delay cell and pulses.",
        "",
        "| Reference figure | Value (ps) | Section |",
        "| --- | --- | --- |",
        "| Delay settings | 27, 30 and 38 | III-B |",
        "| Peaking durations | 80 and 115 | IV |",
        "",
        "They come from another design, in a 130 nm SiGe BiCMOS process, and from another load. They are shown "
        f"for comparison only and are no pass marks for {cell}.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet page of a cell")
    parser.add_argument("cell")
    parser.add_argument("--lib-dir", default=str(LIB_DIR.relative_to(ROOT)))
    parser.add_argument("--lef-dir", default=str(LEF_DIR.relative_to(ROOT)))
    parser.add_argument("--out", help="default: build/datasheets/CELL.md")
    args = parser.parse_args(argv)
    out = ROOT / (args.out or OUT_DIR / f"{args.cell}.md")
    try:
        text = page(args.cell, ROOT / args.lib_dir, ROOT / args.lef_dir)
    except BuildError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)
    print(f"datasheet: wrote {codeorder.shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
