"""Pulse bench report: the pulse bench's figures at every corner, held to the path study's extracted run."""

import argparse
import os
import re
import sys
from pathlib import Path

from kadelo import ROOT, BuildError, spice
from kadelo.pulsepath import UI_PS, digest

CONFIGS = (("signoff/kadelo.toml", "signoff/kadelo.limits.toml"),
           ("signoff/kadelo_corners.toml", "signoff/kadelo_corners.limits.toml"))
STUDY = ROOT / "reports" / "pulse_path.md"
OUT = ROOT / "build" / "reports" / "pulse.md"
CODES = ("00", "01", "10", "11")

# every file whose change can move a figure of the report
INPUTS = ("benches/pulse.sp", "signoff/kadelo.toml", "signoff/kadelo_corners.toml", "signoff/kadelo.limits.toml",
          "signoff/kadelo_corners.limits.toml", "cells/DLYP_X1/netlist.py", "cells/NAND2_X2/netlist.py",
          "cells/NOR2_X2/netlist.py", "cells/BUF_X2/netlist.py", "cells/DLYP_X1/stick.yaml",
          "cells/NAND2_X2/stick.yaml", "cells/NOR2_X2/stick.yaml", "cells/BUF_X2/stick.yaml",
          "studies/pulse_path/cells/INV_X2/netlist.py", "kadelo/devices.py", "kadelo/netlist.py", "kadelo/cdl.py",
          "kadelo/benchcells.py", "kadelo/stick.py", "kadelo/layout.py", "kadelo/template.py", "kadelo/pulsereport.py")

# figures that the bench prints for each code
PER_CODE = ("width_rise_n", "width_fall", "first_010", "second_010", "first_101", "second_101")

# The path study's corner tables, extracted with wire resistance, against the bench's figures
# of the same corner and code. Its tables give widths to 0.1 ps and peaks to 0.001.
STUDY_COLUMNS = {"width_rise_n": 5, "width_fall": 6, "first_010": 7, "first_101": 8, "second_010": 9,
                 "second_101": 10}
WIDTH_TOLERANCE_PS = 0.5
PEAK_TOLERANCE = 0.005

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class ReportError(BuildError):
    """A run or a study table that can't be used, with the file and corner named."""


def figure_name(kind, code):
    return f"{kind}_{code}_{'ps' if kind.startswith('width') else 'ratio'}"


def read_log(path, corner):
    """The bench's per-code figures from one run.log, as {(kind, code): value}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {corner}: the bench's log can't be read: {error}") from None
    wanted = {figure_name(kind, code): (kind, code) for kind in PER_CODE for code in CODES}
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        key = wanted[match.group(1)]
        if key in found:
            raise ReportError(f"{path}: {corner}: {match.group(1)} is printed twice")
        try:
            found[key] = float(match.group(2))
        except ValueError:
            raise ReportError(f"{path}: {corner}: {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name, key in wanted.items() if key not in found]
    if missing:
        raise ReportError(f"{path}: {corner}: the bench printed no {missing[0]}")
    return found


def corner_entry(figures):
    """A corner's summary: the wider pulse of each code, the lowest peaks, the highest data rate at
    which the code-11 pulse fits one unit interval, and the codes whose pulses fit one at 6 Gb/s."""
    wider = {code: max(figures["width_rise_n", code], figures["width_fall", code]) for code in CODES}
    narrower = {code: min(figures["width_rise_n", code], figures["width_fall", code]) for code in CODES}
    return {
        "wider": wider,
        "first_peak": min(figures[kind, code] for kind in ("first_010", "first_101") for code in CODES),
        "both_peak": min(figures[kind, code] for kind in PER_CODE[2:] for code in CODES),
        "rate_gbps": 1000.0 / wider["11"] if narrower["11"] > 0 else None,
        "fit_codes": [code for code in reversed(CODES) if narrower[code] > 0 and wider[code] <= UI_PS],
    }


def read_runs(runs):
    """{corner: figures} over the runs, given as (run folder, corners) pairs in corner order."""
    found = {}
    for folder, corners in runs:
        for corner in corners:
            if corner.name in found:
                raise ReportError(f"{folder}: {corner.name} is in two configurations")
            found[corner.name] = read_log(Path(folder) / corner.name / "run.log", corner.name)
    return found


def study_tables(path=STUDY):
    """The path study's extracted corner tables, as {corner: {(kind, code): value}}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: the path study's report can't be read: {error}") from None
    found, corner = {}, None
    for number, line in enumerate(lines, 1):
        heading = re.match(r"^### (\S+), extracted$", line)
        if heading:
            corner = heading.group(1)
            found[corner] = {}
            continue
        if line.startswith("#"):
            corner = None
        if corner is None or not line.startswith("| ") or line.startswith("| Code") or line.startswith("| ---"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 12 or cells[0] not in CODES:
            raise ReportError(f"{path}: line {number}: a row of the {corner} table can't be read")
        try:
            for kind, column in STUDY_COLUMNS.items():
                found[corner][kind, cells[0]] = float(cells[column])
        except ValueError:
            raise ReportError(f"{path}: line {number}: a figure of the {corner} table is not a number") from None
    for corner, table in found.items():
        if len(table) != len(STUDY_COLUMNS) * len(CODES):
            raise ReportError(f"{path}: the {corner} table does not hold every code")
    if not found:
        raise ReportError(f"{path}: no extracted corner table")
    return found


def compare(bench, study):
    """The largest difference of each kind over the corners that both runs hold, as
    {kind: (difference, corner, code)}; stops where one is past its tolerance."""
    shared = [corner for corner in study if corner in bench]
    if not shared:
        raise ReportError("the bench and the path study share no corner")
    largest = {}
    for kind in PER_CODE:
        tolerance = WIDTH_TOLERANCE_PS if kind.startswith("width") else PEAK_TOLERANCE
        unit = " ps" if kind.startswith("width") else ""
        for corner in shared:
            for code in CODES:
                difference = bench[corner][kind, code] - study[corner][kind, code]
                if abs(difference) > tolerance:
                    raise ReportError(f"{kind} of code {code} at {corner} is {bench[corner][kind, code]:g}{unit} in "
                                      f"the bench and {study[corner][kind, code]:g}{unit} in the path study, more "
                                      f"than {tolerance:g}{unit} apart")
                if kind not in largest or abs(difference) > abs(largest[kind][0]):
                    largest[kind] = (difference, corner, code)
    return shared, largest


def fingerprints(root=ROOT):
    found = {}
    for name in INPUTS:
        path = Path(root) / name
        if not path.is_file():
            raise ReportError(f"the report's input {name} is missing")
        found[name] = digest(path)
    return found


def read_inputs(text):
    """The input table of a written report, as {file: digest}."""
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 2 and cells[0] in INPUTS:
            found[cells[0]] = cells[1]
    return found


def format_rate(rate):
    return "no pulse" if rate is None else f"{rate:.2f}"


def report(bench, order, shared, largest, inputs, run):
    lines = ["# Pulse bench at every corner", "",
             "Written by kadelo/pulsereport.py (make pulse-report) from the run.log of each corner of "
             f"{run}, which ran the pulse bench (benches/pulse.sp) on the netlists that signoff extracts, wire "
             "resistance included. The report is held to these inputs by a unit test.", "",
             "| Input | SHA-256, first 16 digits |", "| --- | --- |",
             *(f"| {name} | {value} |" for name, value in inputs.items()), "",
             "## Data rate", "",
             f"The highest rate is 1000 over the wider code-11 pulse, in Gb/s. A code serves 6 Gb/s when both of its "
             f"pulses fit one unit interval ({UI_PS:.1f} ps).", "",
             "| Corner | Wider pulse, 00 (ps) | 01 (ps) | 10 (ps) | 11 (ps) | Lowest first peak | Lowest peak of both "
             "| Highest rate, code 11 (Gb/s) | Codes within one UI at 6 Gb/s |",
             "|" + " --- |" * 9]
    for corner in order:
        entry = corner_entry(bench[corner])
        lines.append(f"| {corner} | " + " | ".join(f"{entry['wider'][code]:.1f}" for code in CODES)
                     + f" | {entry['first_peak']:.3f} | {entry['both_peak']:.3f} | {format_rate(entry['rate_gbps'])} "
                     f"| {', '.join(entry['fit_codes']) or 'none'} |")
    lines += ["", "## Against the path study", "",
              f"At the {len(shared)} corners that the path study's extracted run (reports/pulse_path.md, wire "
              f"resistance included) shares with the bench, every figure below agrees with it to "
              f"{WIDTH_TOLERANCE_PS:g} ps or {PEAK_TOLERANCE:g} of VDD, or the report is not written. The study "
              "measures its waveforms in Python and the bench in ngspice's meas.", "",
              "| Figure | Largest difference | Corner | Code |", "| --- | --- | --- | --- |"]
    for kind in PER_CODE:
        difference, corner, code = largest[kind]
        shown = f"{difference:+.3f} ps" if kind.startswith("width") else f"{difference:+.4f}"
        lines.append(f"| {kind} | {shown} | {corner} | {code} |")
    return "\n".join(lines) + "\n"


def read_rates(path):
    """The data rate table of a written report, as {corner: (rate in Gb/s or None, [codes])}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: the pulse bench report can't be read: {error}") from None
    found = {}
    for number, line in enumerate(text.split("## Against")[0].splitlines(), 1):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 9 or cells[0] in ("Corner", "---"):
            continue
        try:
            rate = None if cells[7] == "no pulse" else float(cells[7])
        except ValueError:
            raise ReportError(f"{path}: line {number}: the rate of {cells[0]} is not a number") from None
        codes = [] if cells[8] == "none" else [code.strip() for code in cells[8].split(",")]
        if any(code not in CODES for code in codes):
            raise ReportError(f"{path}: line {number}: the codes of {cells[0]} can't be read")
        found[cells[0]] = (rate, codes)
    if not found:
        raise ReportError(f"{path}: no data rate table")
    return found


def write(out, text):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the pulse bench's figures at every corner")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--study", type=Path, default=STUDY)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="the folder of signoff's runs")
    args = parser.parse_args(argv)
    try:
        runs, order = [], []
        for config, limits in CONFIGS:
            corners = spice.corners(ROOT / limits)
            runs.append((args.runs / f"{Path(config).stem}.sim.pulse" / "spec" / "pulse", corners))
            order += [corner.name for corner in corners]
        bench = read_runs(runs)
        shared, largest = compare(bench, study_tables(args.study))
        run = " and ".join(f"`signoff sim {config} pulse --samples 0`" for config, _ in CONFIGS)
        text = report(bench, order, shared, largest, fingerprints(), run)
        write(args.out, text)
    except BuildError as error:
        print(f"pulsereport: {error}", file=sys.stderr)
        return 1
    print(f"pulsereport: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
