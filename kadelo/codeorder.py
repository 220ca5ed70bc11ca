"""DLYP_X1 code order: every Liberty table ordered by code, and the Verilog model equal to the typical Liberty."""

import argparse
import dataclasses
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

from kadelo import ROOT, BuildError, characterise, liberty, verilog

CELL = "DLYP_X1"
LIB_DIR = ROOT / "build" / "lib"
VERILOG = ROOT / "build" / "verilog" / f"{CELL}.v"
OUT = ROOT / "build" / "reports" / "codeorder.md"
TYPICAL = "tt_1p20V_27C"

# codes as B1 B0, slowest first
CODE_PINS = ("B1", "B0")
CODES = ("00", "01", "10", "11")
EDGES = ("cell_rise", "cell_fall")

TIME_UNITS_PS = {"1ps": 1, "10ps": 10, "100ps": 100, "1ns": 1000}

PATH_LINE = re.compile(r"if\s*\((?P<condition>[^()]*)\)\s*\(\s*(?P<source>\w+)\s*=>\s*(?P<output>\w+)\s*\)"
                       r"\s*=\s*\((?P<rise>[^,()]+),(?P<fall>[^,()]+)\)\s*;")
PLAIN_PATH_LINE = re.compile(r"\(\s*\w+\s*=>\s*\w+\s*\)\s*=")


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def code_of(terms, where):
    """The code (B1 B0) that a product of pin terms such as ["!B1", "B0"] names."""
    levels = {}
    for term in terms:
        pin = term.lstrip("!")
        if pin not in CODE_PINS or pin in levels:
            raise BuildError(f"{where}: the condition {' & '.join(terms)} is not one code of {', '.join(CODE_PINS)}")
        levels[pin] = "0" if term.startswith("!") else "1"
    if set(levels) != set(CODE_PINS):
        raise BuildError(f"{where}: the condition {' & '.join(terms)} does not set both {' and '.join(CODE_PINS)}")
    return "".join(levels[pin] for pin in CODE_PINS)


def units(library, path):
    """Picoseconds per time unit and picofarads per load unit of a library."""
    name = shown(path)
    return (liberty.unit_scale(library, "time_unit", name),
            liberty.unit_scale(library, "capacitive_load_unit", name) / 1000)


def arcs(library, path):
    """{code: timing group} of the four arcs from A to Y of DLYP_X1."""
    name = shown(path)
    cells = library.get_groups("cell", CELL)
    if len(cells) != 1:
        raise BuildError(f"{name}: {len(cells)} cells {CELL}, where one must be")
    outputs = cells[0].get_groups("pin", "Y")
    if len(outputs) != 1:
        raise BuildError(f"{name}: {CELL} has {len(outputs)} pins Y, where one must be")

    found = {}
    for timing in outputs[0].get_groups("timing"):
        sources = timing.get_attributes("related_pin")
        source = " ".join(liberty.text(value).strip() for value in sources)
        if source != "A":
            raise BuildError(f"{name}: {CELL} has an arc from {source or 'no pin'} to Y, where only A may have one")
        whens = timing.get_attributes("when")
        if len(whens) != 1:
            raise BuildError(f"{name}: {CELL} has an arc from A to Y with {len(whens)} when attributes, where one must be")
        where = f"{name}: {CELL} A to Y when {liberty.text(whens[0])}"
        code = code_of(verilog.condition(liberty.text(whens[0])).split(" && "), where)
        if code in found:
            raise BuildError(f"{name}: {CELL} has two arcs from A to Y for code {code}")
        found[code] = timing
    missing = [code for code in CODES if code not in found]
    if missing:
        raise BuildError(f"{name}: {CELL} has no arc from A to Y for code {', '.join(missing)}")
    return found


@dataclasses.dataclass
class Step:
    ps: float
    edge: str
    slower: str
    faster: str
    slew_ns: float
    load_pf: float


@dataclasses.dataclass
class Checked:
    path: Path
    arcs: dict
    time_ps: float
    least: Step
    smallest_load_pf: float
    out_of_order: int


def steps(tables, time_ps, load_pf):
    """Every step between neighbouring codes, over both edges and every table point."""
    found = []
    for edge in EDGES:
        for slower, faster in zip(CODES, CODES[1:]):
            first, second = tables[slower, edge], tables[faster, edge]
            for i, slew in enumerate(first.slews):
                for j, load in enumerate(first.loads):
                    ps = (first.values[i][j] - second.values[i][j]) * time_ps
                    found.append(Step(ps, edge, slower, faster, slew * time_ps / 1000, load * load_pf))
    return found


def describe(step):
    return (f"{step.edge} of code {step.slower} is not above code {step.faster} at "
            f"{step.slew_ns:g} ns, {step.load_pf:g} pF (step {step.ps:.3g} ps)")


def read_checked(path):
    """A Liberty file's DLYP_X1 arcs and steps; a BuildError when the file can't be checked."""
    path = Path(path)
    name = shown(path)
    if path.is_file() and not path.read_text(errors="replace").strip():
        raise BuildError(f"{name} is empty")
    library = liberty.read(path)
    time_ps, load_pf = units(library, path)
    found = arcs(library, path)

    tables = {(code, edge): liberty.read_table(library, found[code], edge, f"{name}: {CELL} code {code}")
              for code in CODES for edge in EDGES}
    for edge in EDGES:
        first = tables[CODES[0], edge]
        for code in CODES[1:]:
            other = tables[code, edge]
            if other.slews != first.slews or other.loads != first.loads:
                raise BuildError(f"{name}: the {edge} index of {CELL} code {code} differs from that of code {CODES[0]}")

    every = steps(tables, time_ps, load_pf)
    least = min(every, key=lambda step: step.ps)
    smallest = min(tables[least.slower, least.edge].loads) * load_pf
    return Checked(path, found, time_ps, least, smallest, sum(step.ps <= 0 for step in every))


def order_fault(checked):
    """The message for a file with a step that is not above 0 ps, or None."""
    if checked.least.ps > 0:
        return None
    more = checked.out_of_order - 1
    tail = f", and {more} more points are out of order" if more else ""
    return f"{shown(checked.path)}: {describe(checked.least)}{tail}"


def timescale_ps(text, path):
    match = re.search(r"`timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*/", text)
    if not match:
        raise BuildError(f"{shown(path)} has no `timescale")
    unit = f"{match[1]}{match[2]}"
    if unit not in TIME_UNITS_PS:
        raise BuildError(f"{shown(path)}: its timescale unit {unit} is none of {', '.join(TIME_UNITS_PS)}")
    return TIME_UNITS_PS[unit]


def read_paths(path, conditions):
    """{code: (rise, fall, line number)} of the specify paths of DLYP_X1; conditions maps each
    Verilog condition to its code."""
    path = Path(path)
    name = shown(path)
    if not path.is_file():
        raise BuildError(f"no Verilog model at {name}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BuildError(f"{name} is empty")
    lines = text.splitlines()

    starts = [number for number, line in enumerate(lines) if re.match(rf"\s*module\s+{CELL}\b", line)]
    if len(starts) != 1:
        raise BuildError(f"{name}: {len(starts)} modules {CELL}, where one must be")
    body = lines[starts[0]:]
    ends = [number for number, line in enumerate(body) if line.strip() == "endmodule"]
    body = body[:ends[0]] if ends else []
    opens = [number for number, line in enumerate(body) if line.strip() == "specify"]
    closes = [number for number, line in enumerate(body) if line.strip() == "endspecify"]
    if len(opens) != 1 or len(closes) != 1 or closes[0] < opens[0]:
        raise BuildError(f"{name}: module {CELL} has no single specify block")

    found = {}
    for offset, line in enumerate(body[opens[0] + 1:closes[0]]):
        number = starts[0] + opens[0] + offset + 2
        line = line.split("//")[0].strip()
        if not line:
            continue
        match = PATH_LINE.fullmatch(line)
        if not match:
            if PLAIN_PATH_LINE.match(line):
                raise BuildError(f"{name} line {number}: a path without a code condition")
            raise BuildError(f"{name} line {number}: {line!r} is not a conditional path delay")
        if (match["source"], match["output"]) != ("A", "Y"):
            raise BuildError(f"{name} line {number}: a path from {match['source']} to {match['output']}, "
                             "where only A to Y may have one")
        condition = " && ".join(term.strip() for term in match["condition"].split("&&"))
        if condition not in conditions:
            raise BuildError(f"{name} line {number}: the condition ({condition}) is no code of the typical Liberty")
        code = conditions[condition]
        if code in found:
            raise BuildError(f"{name} line {number}: a second path for code {code}")
        try:
            rise, fall = Decimal(match["rise"].strip()), Decimal(match["fall"].strip())
            if not (rise.is_finite() and fall.is_finite()):
                raise InvalidOperation
        except InvalidOperation:
            raise BuildError(f"{name} line {number}: the delays of code {code} are not numbers") from None
        found[code] = (rise, fall, number)
    missing = [code for code in CODES if code not in found]
    if missing:
        raise BuildError(f"{name}: module {CELL} has no path for code {', '.join(missing)}")
    return found, timescale_ps(text, path)


def same_to_printed_digits(printed, value):
    """Whether the Liberty value, rounded to the last digit that the Verilog prints, equals it."""
    try:
        return Decimal(value).quantize(Decimal(1).scaleb(printed.as_tuple().exponent)) == printed
    except InvalidOperation:
        return False


def compare_verilog(path, typical):
    """The slew and load of the Verilog delays; a BuildError when one differs from the typical Liberty."""
    name = shown(typical.path)
    conditions = {verilog.condition(liberty.text(timing["when"])): code for code, timing in typical.arcs.items()}
    paths, unit_ps = read_paths(path, conditions)
    if unit_ps != typical.time_ps:
        raise BuildError(f"{shown(path)}: its timescale unit is {unit_ps} ps, and the time_unit of {name} "
                         f"{typical.time_ps:g} ps")

    points = set()
    for code in CODES:
        rise, fall, number = paths[code]
        for edge, printed in zip(EDGES, (rise, fall)):
            entry, slew, load = verilog.table_point(typical.arcs[code], edge, f"{name}: {CELL} code {code}")
            points.add((slew, load))
            if not same_to_printed_digits(printed, entry):
                raise BuildError(f"{shown(path)} line {number}: the {edge} of code {code} is {printed}, and {name} "
                                 f"gives {entry} at {slew} ns, {load} pF")
    if len(points) != 1:
        raise BuildError(f"{name}: the tables of {CELL} put the point {verilog.POINT} at different slews or loads")
    return points.pop()


def report(checked, verilog_path, typical, point):
    slew, load = point
    lines = [
        "Written by `make codeorder` (python -m kadelo.codeorder); rebuilt, not edited.",
        "",
        f"# {CELL} code order",
        "",
        f"The check reads the {CELL} tables of each Liberty file below through liberty-parser. At every point of the "
        "cell_rise and cell_fall tables the delay of code 00 must be above that of 01, 01 above 10 and 10 above 11, "
        "and every step between neighbouring codes must be above 0 ps. The table gives the least step in each file "
        "and where it lies.",
        "",
        "| Liberty file | Least step (ps) | Edge | Codes | Slew (ns) | Load (pF) |",
        "| --- | ---: | --- | --- | ---: | ---: |",
    ]
    for item in checked:
        step = item.least
        lines.append(f"| {shown(item.path)} | {step.ps:.2f} | {step.edge} | {step.slower} > {step.faster} "
                     f"| {step.slew_ns:g} | {step.load_pf:g} |")
    limit = ("The 1.0 ps step limit belongs to the dlyp_codes bench, which measures the chain at its real load. "
             "This check asks only for a step above 0 ps.")
    if all(item.least.load_pf == item.smallest_load_pf for item in checked):
        limit = ("Every least step lies at the smallest load of its table, where the cell's own capacitance is a "
                 "large share of the load and squeezes the steps between codes. " + limit)
    lines += [
        "",
        limit,
        "",
        f"The Verilog model {shown(verilog_path)} gives each of the four codes, for both edges, the cell_rise and "
        f"cell_fall of {shown(typical.path)} at {slew} ns input slew and {load} pF load, to the digits it prints.",
    ]
    return "\n".join(lines) + "\n"


def ci_libraries(folder):
    """The Liberty file of each CI corner in folder. make corners writes the other corners' files
    beside them, and CI never builds those, so they are left out."""
    return sorted(Path(folder) / f"kadelo_{corner.name}.lib" for corner in characterise.corners())


def run(libs, verilog_path, out):
    """Checks every file and writes the report; returns the one-line summary or raises BuildError with every fault."""
    if not libs:
        raise BuildError(f"no Liberty file kadelo_*.lib in {shown(LIB_DIR)}")
    checked, faults = [], []
    for path in libs:
        try:
            checked.append(read_checked(path))
        except BuildError as error:
            faults.append(str(error))
            continue
        fault = order_fault(checked[-1])
        if fault:
            faults.append(fault)

    typical = [item for item in checked if TYPICAL in Path(item.path).name]
    named = [path for path in libs if TYPICAL in Path(path).name]
    point = None
    if len(named) != 1:
        faults.append(f"{len(named)} typical Liberty files (name with {TYPICAL}) among those given, "
                      "where one must be to compare the Verilog model")
    elif not typical:
        faults.append(f"{shown(verilog_path)} is not compared, because {shown(named[0])} can't be read")
    else:
        try:
            point = compare_verilog(verilog_path, typical[0])
        except BuildError as error:
            faults.append(str(error))
    if faults:
        raise BuildError("\n".join(faults))

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(report(checked, verilog_path, typical[0], point))
    least = min(checked, key=lambda item: item.least.ps)
    return (f"{len(checked)} Liberty files in code order, least step {least.least.ps:.2f} ps in "
            f"{Path(least.path).name}; {Path(verilog_path).name} equals {Path(typical[0].path).name}; "
            f"wrote {shown(out)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"check the code order of {CELL} in Liberty and its Verilog model")
    parser.add_argument("--lib", nargs="+", metavar="FILE",
                        help="default: build/lib/kadelo_CORNER.lib of each corner of signoff/kadelo.limits.toml")
    parser.add_argument("--verilog", default=str(VERILOG.relative_to(ROOT)))
    parser.add_argument("--out", default=str(OUT.relative_to(ROOT)))
    args = parser.parse_args(argv)
    out = ROOT / args.out
    try:
        libs = [ROOT / path for path in args.lib] if args.lib else ci_libraries(LIB_DIR)
        print(f"codeorder: {run(libs, ROOT / args.verilog, out)}")
    except BuildError as error:
        # a report left from an earlier pass must not stand beside a failure
        out.unlink(missing_ok=True)
        for line in str(error).splitlines():
            print(f"codeorder: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
