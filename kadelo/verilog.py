"""Verilog models of the cells with logic, their specify delays read from the typical Liberty."""

import argparse
import math
import re
import sys
from pathlib import Path

from kadelo import ROOT, BuildError
from kadelo import liberty

TYPICAL = ROOT / "build" / "lib" / "kadelo_tt_1p20V_27C.lib"
OUT_DIR = ROOT / "build" / "verilog"

# the table point of every specify delay: the fourth input slew and the fourth load
POINT = (3, 3)


def expression(function, pins=None):
    """A Liberty function as a Verilog expression; with pins, every name must be one of them."""
    text = function.strip()
    if text in ("0", "1"):
        return f"1'b{text}"
    if not re.fullmatch(r"[A-Za-z0-9_!&|^() ]+", text):
        raise BuildError(f"the function {function!r} has a term that the Verilog writer can't map")
    # Liberty reads a space between two terms as AND; we ask for the & instead
    if re.search(r"[A-Za-z0-9_)]\s+[A-Za-z0-9_(!]", text):
        raise BuildError(f"the function {function!r} joins two terms with a space; write & between them")
    if pins is not None:
        strange = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text)) - set(pins))
        if strange:
            raise BuildError(f"the function {function!r} names {strange[0]}, which is no input of the cell")
    return text.replace("!", "~")


def condition(when):
    """A Liberty when as a Verilog condition."""
    terms = []
    for term in when.split("&"):
        term = term.strip()
        if not re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", term):
            raise BuildError(f"the condition {when!r} is not a product of pins")
        terms.append(term)
    return " && ".join(terms)


def table_point(group, kind, where):
    """The text of the table entry at POINT, with its slew and load."""
    tables = group.get_groups(kind)
    if len(tables) != 1:
        raise BuildError(f"{where}: {len(tables)} {kind} tables")
    table = tables[0]
    try:
        slews = [word.strip() for word in table["index_1"][0].value.split(",")]
        loads = [word.strip() for word in table["index_2"][0].value.split(",")]
        line = [word.strip() for word in table["values"][POINT[0]].value.split(",")]
        entry = line[POINT[1]]
        if not math.isfinite(float(entry)):
            raise ValueError(entry)
        return entry, slews[POINT[0]], loads[POINT[1]]
    except (TypeError, IndexError, ValueError, AttributeError):
        raise BuildError(f"{where}: the {kind} table has no entry at {POINT}") from None


def model(cell):
    """The Verilog text of one Liberty cell group, or None for a cell with no logic."""
    name = cell.args[0]
    pins = cell.get_groups("pin")
    outputs = [pin for pin in pins if pin["direction"] == "output"]
    if not outputs:
        return None
    inputs = [pin.args[0] for pin in pins if pin["direction"] == "input"]
    ports = [pin.args[0] for pin in pins]

    lines = [f"module {name} ({', '.join(ports)});"]
    lines += [f"  input {pin};" for pin in inputs]
    lines += [f"  output {pin.args[0]};" for pin in outputs]
    for pin in outputs:
        function = pin["function"]
        if function is None:
            raise BuildError(f"{name}: output {pin.args[0]} has no function")
        try:
            mapped = expression(liberty.text(function), inputs)
        except BuildError as error:
            raise BuildError(f"{name}: {error}") from None
        lines.append(f"  assign {pin.args[0]} = {mapped};")

    paths, points = [], set()
    for pin in outputs:
        for timing in pin.get_groups("timing"):
            source = liberty.text(timing["related_pin"])
            where = f"{name}: {source} to {pin.args[0]}"
            rise, *rise_at = table_point(timing, "cell_rise", where)
            fall, *fall_at = table_point(timing, "cell_fall", where)
            points.add((*rise_at,))
            points.add((*fall_at,))
            path = f"({source} => {pin.args[0]}) = ({rise}, {fall});"
            when = timing["when"]
            paths.append(f"    if ({condition(liberty.text(when))}) {path}" if when is not None else f"    {path}")
    if len(points) > 1:
        raise BuildError(f"{name}: its tables put the specify point at different slews or loads")
    if paths:
        slew, load = points.pop()
        lines += [f"  // cell_rise and cell_fall of the typical Liberty at {slew} ns input slew and {load} pF load",
                  "  specify", *paths, "  endspecify"]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(typical, out):
    """Writes OUT/CELL.v for each cell with logic; returns the paths."""
    group = liberty.read(typical)
    unit = group["time_unit"]
    if unit is None or liberty.text(unit) != "1ns":
        raise BuildError(f"{typical}: its time_unit is {unit}, and the models' timescale is 1ns")
    written = []
    for cell in group.get_groups("cell"):
        text = model(cell)
        if text is None:
            continue
        path = Path(out) / f"{cell.args[0]}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"// {cell.args[0]}: written by make verilog (python -m kadelo.verilog) from "
                        f"{Path(typical).name}; rebuilt, not edited\n"
                        "`timescale 1ns / 1ps\n`celldefine\n" + text + "`endcelldefine\n")
        written.append(path)
    if not written:
        raise BuildError(f"{typical}: no cell has an output, so no model was written")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog models from the typical Liberty")
    parser.add_argument("--lib", default=str(TYPICAL.relative_to(ROOT)))
    parser.add_argument("--out", default=str(OUT_DIR.relative_to(ROOT)))
    args = parser.parse_args(argv)
    try:
        for path in write(ROOT / args.lib, ROOT / args.out):
            print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    except BuildError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
