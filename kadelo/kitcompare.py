"""INV_X1 and NAND2_X1 beside the kit's sg13g2_inv_1 and sg13g2_nand2_1 at the typical corner."""

import argparse
import dataclasses
import itertools
import math
import os
import re
import sys
from pathlib import Path

from liberty.types import parse_boolean_function

from kadelo import ROOT, BuildError, lef, liberty, spice
from kadelo import characterise as ch

PAIRS = (("INV_X1", "sg13g2_inv_1"), ("NAND2_X1", "sg13g2_nand2_1"))
OURS_LIB = ROOT / "build" / "lib" / "kadelo_tt_1p20V_27C.lib"
LEF_DIR = ROOT / "build" / "lef"
OUT = ROOT / "build" / "reports" / "kit_comparison.md"
RUNS_DIR = ROOT / "build" / "kitcompare"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_PROCESS = "tt"

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# The second simulation takes the inverters at the kit's fastest slew, where a straight
# ramp comes closest to the kit's tables from about 20 fF up, and at a load where rise and
# fall differ by about 20 % in delay and 34 % in slew, so that a swapped edge falls outside
# the band.
SIMULATED = PAIRS[0]
SIM_SLEW_NS, SIM_LOAD_FF = 0.0186, 39.0
LEAK_LEVELS = {"A": 1}

# Each band is a factor either way, so a doubled or halved figure fails every band below.
# The kit's file doesn't say how it takes pin capacitance, and charge over the whole swing
# gives about 1.3 times its figure, so that band passes 1.3 and still catches a doubled
# kit figure (0.65).
TOLERANCES = {"timing": 0.06, "capacitance": 0.4, "leakage": 0.10, "area": 0.001}

# libraries

@dataclasses.dataclass
class Library:
    """A Liberty file with its units as scales to ps, fF and pW, and its thresholds in percent."""
    path: Path
    group: object
    header: str
    units: dict
    time: float
    load: float
    leakage: float
    input_at: dict
    output_at: dict
    slew: dict
    derate: float
    voltage: float
    temperature: float

    def slew_span(self, edge):
        """A straight ramp's slew in this library's definition, as a share of its full swing time."""
        lower, upper = self.slew[edge]
        return (upper - lower) / 100 / self.derate


def read_library(path):
    """A Liberty file through liberty-parser, with the units and thresholds of its header."""
    path = Path(path)
    group = liberty.read(path)
    where = str(path)
    header = (path.read_text().splitlines() or [""])[0].strip()

    time, load, leakage = (liberty.unit_scale(group, key, where) for key in liberty.UNITS)
    units = {key: liberty.only(group, key, where) for key in liberty.UNITS}
    units = {key: f"({', '.join(liberty.text(part) for part in value)})" if isinstance(value, list) else liberty.text(value)
             for key, value in units.items()}

    def percent(key):
        value = liberty.real(group, key, where)
        if not 0 < value < 100:
            raise BuildError(f"{where} gives {key} as {value:g}, outside 0 to 100 %")
        return value

    edges = ("rise", "fall")
    input_at = {edge: percent(f"input_threshold_pct_{edge}") for edge in edges}
    output_at = {edge: percent(f"output_threshold_pct_{edge}") for edge in edges}
    slew = {edge: (percent(f"slew_lower_threshold_pct_{edge}"), percent(f"slew_upper_threshold_pct_{edge}"))
            for edge in edges}
    for edge, (lower, upper) in slew.items():
        if lower >= upper:
            raise BuildError(f"{where} gives a {edge} slew from {lower:g} to {upper:g} %")
    derate = liberty.real(group, "slew_derate_from_library", where)
    if derate <= 0:
        raise BuildError(f"{where} gives slew_derate_from_library as {derate:g}")
    return Library(path, group, header, units, time, load, leakage, input_at, output_at, slew, derate,
                   liberty.real(group, "nom_voltage", where), liberty.real(group, "nom_temperature", where))


def slew_scale(source, target, edge):
    """The factor that takes a slew of one edge from source's definition to target's, for a straight ramp."""
    return target.slew_span(edge) / source.slew_span(edge)


def ramp_ps(library, slew_ps, edge):
    """The full swing time of a straight ramp whose slew is slew_ps in library's definition."""
    return slew_ps / library.slew_span(edge)


def check_delays(ours, kit):
    for edge in ("rise", "fall"):
        for name, theirs, own in (("input", kit.input_at, ours.input_at), ("output", kit.output_at, ours.output_at)):
            if theirs[edge] != own[edge]:
                raise BuildError(f"{kit.path} takes {name} {edge} delays at {theirs[edge]:g} % and {ours.path} at "
                                 f"{own[edge]:g} %; a delay can't be moved between thresholds")


def cell_of(library, name):
    cells = library.group.get_groups("cell", name)
    if len(cells) != 1:
        raise BuildError(f"{library.path} holds {len(cells)} cells {name} where one must be")
    return cells[0]


def pins_of(cell, direction, library):
    where = f"{library.path}, cell {cell.args[0]}"
    return {liberty.text(pin.args[0]): pin for pin in cell.get_groups("pin")
            if liberty.text(liberty.only(pin, "direction", f"{where}, pin {liberty.text(pin.args[0])}")) == direction}


def pin_of(cell, name, library):
    pins = cell.get_groups("pin", name)
    if len(pins) != 1:
        raise BuildError(f"{library.path}, cell {cell.args[0]} has {len(pins)} pins {name} where one must be")
    return pins[0]


# tables

def read_table(library, timing, kind, where):
    """A delay or slew table in ps over slews in ps and loads in fF."""
    table = liberty.read_table(library.group, timing, kind, f"{where} of {library.path}")
    if not all(value > 0 for line in table.values for value in line):
        raise BuildError(f"{where}: {kind} holds a value that is not a positive number")
    return liberty.Table([slew * library.time for slew in table.slews], [load * library.load for load in table.loads],
                         [[value * library.time for value in line] for line in table.values])


def bracket(axis, x):
    """The index k with axis[k] <= x <= axis[k + 1], and x, or None where x is outside the axis."""
    slack = 1e-9 * max(abs(axis[0]), abs(axis[-1]))
    if x < axis[0] - slack or x > axis[-1] + slack:
        return None
    x = min(max(x, axis[0]), axis[-1])
    for k in range(len(axis) - 1):
        if x <= axis[k + 1]:
            return k, x
    return None


def bilinear(table, slew, load):
    """The table's value at slew and load, bilinear between its points, or None outside its range."""
    across, down = bracket(table.slews, slew), bracket(table.loads, load)
    if across is None or down is None:
        return None
    (i, slew), (j, load) = across, down
    u = (slew - table.slews[i]) / (table.slews[i + 1] - table.slews[i])
    v = (load - table.loads[j]) / (table.loads[j + 1] - table.loads[j])
    values = table.values
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def input_edge(kind, positive):
    """The input edge that makes the output edge of a table kind."""
    output = "rise" if "rise" in kind else "fall"
    return output if positive else ("fall" if output == "rise" else "rise")


def read_arc(library, cell, output, pin, where):
    """The sense and the four timing tables of the arc from pin to output."""
    timings = [timing for timing in output.get_groups("timing")
               if [liberty.text(value) for value in timing.get_attributes("related_pin")] == [pin]]
    if len(timings) != 1:
        raise BuildError(f"{where} has {len(timings)} timing groups from {pin} where one must be")
    timing = timings[0]
    sense = liberty.text(liberty.only(timing, "timing_sense", f"{where}, arc from {pin}"))
    if sense not in ("positive_unate", "negative_unate"):
        raise BuildError(f"{where}: the arc from {pin} is {sense}, which has no single input edge")
    tables = {kind: read_table(library, timing, kind, f"{where}, arc from {pin}") for kind in TIMING}
    return sense == "positive_unate", tables


# comparison

@dataclasses.dataclass
class Point:
    slew: float         # ps, in our definition
    load: float         # fF
    values: dict        # {kind: (ours, kit)} in ps, slews in our definition


@dataclasses.dataclass
class Arc:
    pin: str
    output: str
    points: list
    total: int
    outside_slews: list     # ps, the kit's slews outside our table, in our definition
    outside_loads: list     # fF
    slew_range: tuple       # ps, ours
    load_range: tuple       # fF, ours


@dataclasses.dataclass
class Pair:
    ours: str
    kit: str
    sizes: tuple            # ((width, height) ours, (width, height) kit) in um
    areas: tuple            # Liberty areas in um2
    caps: list              # (pin, figure, ours, kit) in fF
    leakage: list           # (state, ours, kit) in pW, the cell's figure last
    arcs: list


def compare_arc(ours, kit, our_cell, kit_cell, output, pin):
    our_where = f"{ours.path}, cell {our_cell.args[0]}, pin {output}"
    kit_where = f"{kit.path}, cell {kit_cell.args[0]}, pin {output}"
    positive, our_tables = read_arc(ours, our_cell, pin_of(our_cell, output, ours), pin, our_where)
    kit_positive, kit_tables = read_arc(kit, kit_cell, pin_of(kit_cell, output, kit), pin, kit_where)
    if positive != kit_positive:
        raise BuildError(f"{our_where} and {kit_where} give the arc from {pin} different senses")
    axes = {(tuple(table.slews), tuple(table.loads)) for table in kit_tables.values()}
    if len(axes) != 1:
        raise BuildError(f"{kit_where}: the tables of the arc from {pin} have different indices")

    # the kit's slew index follows its input edge and its transitions its output edge
    grid = kit_tables["cell_rise"]
    points, outside_slews, outside_loads = [], set(), set()
    for i, j in itertools.product(range(len(grid.slews)), range(len(grid.loads))):
        slews = {kind: grid.slews[i] * slew_scale(kit, ours, input_edge(kind, positive)) for kind in TIMING}
        load = grid.loads[j]
        mine = {kind: bilinear(our_tables[kind], slews[kind], load) for kind in TIMING}
        if None in mine.values():
            if any(bracket(our_tables[kind].slews, slews[kind]) is None for kind in TIMING):
                outside_slews.add(slews["cell_rise"])
            if any(bracket(our_tables[kind].loads, load) is None for kind in TIMING):
                outside_loads.add(load)
            continue
        values = {}
        for kind in TIMING:
            theirs = kit_tables[kind].values[i][j]
            if kind.endswith("transition"):
                theirs *= slew_scale(kit, ours, "rise" if "rise" in kind else "fall")
            values[kind] = (mine[kind], theirs)
        points.append(Point(slews["cell_rise"], load, values))
    reference = our_tables["cell_rise"]
    return Arc(pin, output, points, len(grid.slews) * len(grid.loads), sorted(outside_slews), sorted(outside_loads),
               (reference.slews[0], reference.slews[-1]), (reference.loads[0], reference.loads[-1]))


def evaluate(condition, levels, where):
    """A Liberty condition or function at {pin: 0 or 1}."""
    try:
        function = parse_boolean_function(condition)
    except Exception as error:
        raise BuildError(f"{where}: {condition!r} can't be read: {error}") from None
    names = {symbol.name for symbol in function.free_symbols}
    strange = sorted(names - set(levels))
    if strange:
        raise BuildError(f"{where}: {condition!r} names {strange[0]}, which is no pin of the cell")
    return ch.value(function, levels)


def leakage_in(library, cell, levels):
    """The leakage of the one state group whose condition holds at the input levels, in pW."""
    where = f"{library.path}, cell {cell.args[0]}"
    levels = dict(levels)
    for name, pin in pins_of(cell, "output", library).items():
        function = liberty.only(pin, "function", f"{where}, pin {name}")
        levels[name] = int(evaluate(liberty.text(function), levels, f"{where}, pin {name}"))
    found = [group for group in cell.get_groups("leakage_power")
             if evaluate(liberty.text(liberty.only(group, "when", f"{where}, leakage_power")), levels, f"{where}, leakage_power")]
    state = liberty.when([(pin, level) for pin, level in levels.items()]).value
    if len(found) != 1:
        raise BuildError(f"{where} gives {len(found)} leakage_power groups for {state} where one must be")
    return liberty.real(found[0], "value", f"{where}, leakage_power for {state}") * library.leakage


def compare(ours, kit, our_name, kit_name, our_lef, kit_lef):
    our_cell, kit_cell = cell_of(ours, our_name), cell_of(kit, kit_name)
    where = f"{ours.path}, cell {our_name}"
    areas = (liberty.real(our_cell, "area", where), liberty.real(kit_cell, "area", f"{kit.path}, cell {kit_name}"))

    inputs, kit_inputs = pins_of(our_cell, "input", ours), pins_of(kit_cell, "input", kit)
    outputs, kit_outputs = pins_of(our_cell, "output", ours), pins_of(kit_cell, "output", kit)
    if sorted(inputs) != sorted(kit_inputs) or sorted(outputs) != sorted(kit_outputs):
        raise BuildError(f"{our_name} has the pins {sorted(inputs) + sorted(outputs)} and {kit_name} "
                         f"{sorted(kit_inputs) + sorted(kit_outputs)}")

    caps = []
    for pin in inputs:
        for figure in ("capacitance", "rise_capacitance", "fall_capacitance"):
            caps.append((pin, figure, liberty.real(inputs[pin], figure, f"{where}, pin {pin}") * ours.load,
                         liberty.real(kit_inputs[pin], figure, f"{kit.path}, cell {kit_name}, pin {pin}") * kit.load))

    leakage = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        state = liberty.when(list(levels.items())).value
        leakage.append((state, leakage_in(ours, our_cell, levels), leakage_in(kit, kit_cell, levels)))
    leakage.append(("cell_leakage_power", liberty.real(our_cell, "cell_leakage_power", where) * ours.leakage,
                    liberty.real(kit_cell, "cell_leakage_power", f"{kit.path}, cell {kit_name}") * kit.leakage))

    arcs = [compare_arc(ours, kit, our_cell, kit_cell, output, pin) for output in outputs for pin in inputs]
    sizes = (lef.size(Path(our_lef) / f"{our_name}.lef", our_name), lef.size(kit_lef, kit_name))
    return Pair(our_name, kit_name, sizes, areas, caps, leakage, arcs)


# second simulation

@dataclasses.dataclass
class Check:
    """A figure of a second run against the same figure in a Liberty file."""
    figure: str
    kind: str
    run: str
    value: float
    reference: float
    source: str
    unit: str
    other: float = None     # the other edge's or state's Liberty figure, which must lie outside the band

    @property
    def tolerance(self):
        return TOLERANCES[self.kind]

    @property
    def ratio(self):
        return self.value / self.reference

    @property
    def problem(self):
        """Why the check fails, or None when it passes."""
        if not within(self.value, self.reference, self.tolerance):
            return (f"{self.figure}: {self.run} gives {self.value:.4g} {self.unit} against {self.reference:.4g} "
                    f"{self.unit} in {self.source}, outside {band(self.tolerance)}")
        if self.other is not None and within(self.value, self.other, self.tolerance):
            return (f"{self.figure}: {self.value:.4g} {self.unit} also lies within {band(self.tolerance)} of "
                    f"{self.other:.4g} {self.unit}, the other edge's or state's, so a swap would pass")
        return None


def within(value, reference, tolerance):
    """Whether value lies within a factor of 1 + tolerance of reference, either way."""
    if not (value > 0 and reference > 0 and math.isfinite(value) and math.isfinite(reference)):
        return False
    return 1 / (1 + tolerance) <= value / reference <= 1 + tolerance


def band(tolerance):
    return f"{1 / (1 + tolerance):.4g} to {1 + tolerance:.4g}"


def subckt_ports(path, cell):
    """The ports of one subcircuit of a SPICE file that holds many."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{cell}: no kit netlist at {path}")
    heads = [line.split() for line in path.read_text().splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1 and line.split()[1] == cell]
    if len(heads) != 1:
        raise BuildError(f"{cell}: {path} holds {len(heads)} subcircuits {cell} where one must be")
    return heads[0][2:]


@dataclasses.dataclass
class Bench:
    """One cell in one ngspice run: its netlist, its library's thresholds and its corner."""
    cell: str
    ports: list
    netlist: Path
    library: Library
    corner: spice.Corner
    pin: str
    output: str
    positive: bool


def deck(bench, pdk_root, slew_ps, load_ff, pins=False, leak=None):
    """The arc's two edges at a point, then optionally the pin's charge and the leakage in one state."""
    library, vdd = bench.library, bench.corner.vdd
    pin, out = bench.pin.lower(), bench.output.lower()
    lines = [f"* {bench.cell} at {slew_ps / 1000:g} ns and {load_ff:g} fF, written by kadelo/kitcompare.py",
             f".lib {Path(pdk_root) / ch.MODELS} mos_{bench.corner.process}",
             f".temp {bench.corner.temp:g}",
             f".include {Path(bench.netlist).resolve()}",
             f"VDD vdd 0 {vdd:g}",
             "VSS vss 0 0",
             ch.source(bench.pin, 0),
             f"X1 {' '.join(port.lower() for port in bench.ports)} {bench.cell}",
             f"C{out} {out} 0 {load_ff:g}f",
             ".control"]

    def edges(slew, load):
        rise, fall = ramp_ps(library, slew, "rise"), ramp_ps(library, slew, "fall")
        hold = ch.HOLD_PS + load * 1e-15 * ch.HOLD_OHM * 1e12
        start = rise + 20 + hold
        stop = start + fall + hold
        step = min(min(rise, fall) / 20, ch.TMAX_PS)
        return [f"alter c{out} = {load * 1e-15:.6e}",
                f"alter @v{pin}[pulse] = [ 0 {vdd:g} 2e-11 {rise * 1e-12:.6e} {fall * 1e-12:.6e} "
                f"{hold * 1e-12:.6e} 1 ]",
                f"tran 0.5p {stop * 1e-12:.6e} 0 {step * 1e-12:.6e}"], start * 1e-12, stop * 1e-12

    # the input rises first, so the output edge that follows it is the arc's first
    first, second = ("rise", "fall") if bench.positive else ("fall", "rise")

    def slew_measure(name, edge):
        lower, upper = (level * vdd / 100 for level in library.slew[edge])
        begin, end = (lower, upper) if edge == "rise" else (upper, lower)
        return f"meas tran {name} trig v({out}) val={begin:g} {edge}=1 targ v({out}) val={end:g} {edge}=1"

    transient, _, _ = edges(slew_ps, load_ff)
    lines += [*transient,
              f"meas tran d1 trig v({pin}) val={library.input_at['rise'] * vdd / 100:g} rise=1 "
              f"targ v({out}) val={library.output_at[first] * vdd / 100:g} {first}=1",
              slew_measure("s1", first),
              f"meas tran d2 trig v({pin}) val={library.input_at['fall'] * vdd / 100:g} fall=1 "
              f"targ v({out}) val={library.output_at[second] * vdd / 100:g} {second}=1",
              slew_measure("s2", second),
              "echo timing $&d1 $&s1 $&d2 $&s2", "destroy all"]

    if pins:
        transient, start, stop = edges(ch.PIN_SLEW_NS * 1000, ch.PIN_LOAD_FF)
        lines += [*transient,
                  f"meas tran c1 integ i(v{pin}) from=0 to={start:.6e}",
                  f"meas tran c2 integ i(v{pin}) from={start:.6e} to={stop:.6e}",
                  "echo pin $&c1 $&c2", "destroy all"]
    if leak is not None:
        level = leak[bench.pin] * vdd
        lines += [f"alter @v{pin}[pulse] = [ {level:g} {level:g} 0 1p 1p 1n 2n ]", "op",
                  "let supply = i(vdd)", f"let input = i(v{pin})", "echo leak $&supply $&input", "destroy all"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def results(log, prefix, count, where):
    """The numbers of the one result line that starts with prefix."""
    if not log.is_file():
        raise BuildError(f"{where}: ngspice wrote no log at {log}")
    found = [line.split()[1:] for line in log.read_text().splitlines() if line.split()[:1] == [prefix]]
    if len(found) != 1 or len(found[0]) != count:
        raise BuildError(f"{where}: {log} has no complete {prefix} result; a simulation or a measure failed")
    try:
        values = [float(word) for word in found[0]]
    except ValueError:
        raise BuildError(f"{where}: the {prefix} result in {log} can't be read: {' '.join(found[0])}") from None
    if not all(math.isfinite(value) for value in values):
        raise BuildError(f"{where}: the {prefix} result in {log} is not finite: {' '.join(found[0])}")
    return values


def simulate(bench, pdk_root, runs, slew_ps, load_ff, pins=False, leak=None, ngspice="ngspice"):
    """Runs a bench in runs/CELL and returns its timing (ps, in its library's definition), pin
    capacitance (fF) and leakage (pW)."""
    folder = Path(runs) / bench.cell
    where = f"{bench.cell} second simulation"
    spice.run(folder, deck(bench, pdk_root, slew_ps, load_ff, pins, leak), spice.spiceinit(pdk_root), where,
              ngspice=ngspice, timeout=300)
    log = folder / "deck.log"
    d1, s1, d2, s2 = results(log, "timing", 4, where)
    if min(d1, s1, d2, s2) <= 0:
        raise BuildError(f"{where}: a delay or slew in {log} is not positive")
    first, second = ("rise", "fall") if bench.positive else ("fall", "rise")
    timing = {f"cell_{first}": d1 * 1e12, f"{first}_transition": s1 * 1e12 / bench.library.derate,
              f"cell_{second}": d2 * 1e12, f"{second}_transition": s2 * 1e12 / bench.library.derate}
    found = {"timing": timing, "folder": folder}
    vdd = bench.corner.vdd
    if pins:
        c1, c2 = results(log, "pin", 2, where)
        found["capacitance"] = (-c1 / vdd + c2 / vdd) / 2 / 1e-15
    if leak is not None:
        found["leakage"] = liberty.leakage_w(str(leak[bench.pin]), results(log, "leak", 2, where), vdd) / 1e-12
    return found


def our_corner(ours, limits):
    name = liberty.text(liberty.only(ours.group, "default_operating_conditions", str(ours.path)))
    matches = [corner for corner in spice.corners(limits) if corner.name == name]
    if len(matches) != 1:
        raise BuildError(f"{ours.path} is at {name}, which {limits} doesn't name once")
    corner = matches[0]
    if (corner.vdd, corner.temp) != (ours.voltage, ours.temperature):
        raise BuildError(f"{ours.path} gives {ours.voltage:g} V and {ours.temperature:g} C, and its corner {name} "
                         f"{corner.vdd:g} V and {corner.temp:g} C")
    return corner


def second_simulation(ours, kit, pairs, extracted, kit_netlist, pdk_root, runs, limits, ngspice="ngspice"):
    """The checks of the inverters' timing at one kit point, the kit's pin capacitance and leakage,
    and every cell's area as width times height from its LEF SIZE."""
    our_name, kit_name = SIMULATED
    our_cell, kit_cell = cell_of(ours, our_name), cell_of(kit, kit_name)
    inputs, outputs = pins_of(our_cell, "input", ours), pins_of(our_cell, "output", ours)
    if len(inputs) != 1 or len(outputs) != 1:
        raise BuildError(f"{ours.path}: {our_name} must have one input and one output for its second simulation")
    [pin], [output] = inputs, outputs
    if set(LEAK_LEVELS) != {pin}:
        raise BuildError(f"{ours.path}: {our_name} has the input {pin}, and the leakage state names "
                         f"{sorted(LEAK_LEVELS)}")
    positive, our_tables = read_arc(ours, our_cell, pin_of(our_cell, output, ours), pin, f"{ours.path}, {our_name}")
    _, kit_tables = read_arc(kit, kit_cell, pin_of(kit_cell, output, kit), pin, f"{kit.path}, {kit_name}")

    # the point must be one of the kit's own
    slew, load = SIM_SLEW_NS * 1000, SIM_LOAD_FF
    grid = kit_tables["cell_rise"]
    try:
        i = next(k for k, value in enumerate(grid.slews) if math.isclose(value, slew, rel_tol=1e-9))
        j = next(k for k, value in enumerate(grid.loads) if math.isclose(value, load, rel_tol=1e-9))
    except StopIteration:
        raise BuildError(f"{kit.path}: {SIM_SLEW_NS:g} ns and {SIM_LOAD_FF:g} fF is no point of {kit_name}'s tables")

    kit_corner = spice.Corner("kit", KIT_PROCESS, kit.voltage, kit.temperature)
    netlist = spice.read_extracted(our_name, extracted)
    benches = [Bench(our_name, netlist.ports, Path(extracted) / f"{our_name}.spice", ours, our_corner(ours, limits),
                     pin, output, positive),
               Bench(kit_name, subckt_ports(kit_netlist, kit_name), Path(kit_netlist), kit, kit_corner,
                     pin, output, positive)]
    for bench in benches:
        missing = sorted({pin, output, "VDD", "VSS"} - set(bench.ports))
        if missing:
            raise BuildError(f"{bench.cell}: the netlist {bench.netlist} has no port {missing[0]}")

    checks = []
    where = f"{SIM_SLEW_NS:g} ns, {SIM_LOAD_FF:g} fF"

    # ours at the kit's slew, in our definition for the edge that drives each table
    slews = {kind: slew * slew_scale(kit, ours, input_edge(kind, positive)) for kind in TIMING}
    if len({round(value, 9) for value in slews.values()}) != 1:
        raise BuildError(f"{kit.path} and {ours.path} define rising and falling slews apart, which one "
                         f"ramp can't serve")
    mine = simulate(benches[0], pdk_root, runs, slews["cell_rise"], load, ngspice=ngspice)
    expected = {kind: bilinear(our_tables[kind], slews[kind], load) for kind in TIMING}
    if None in expected.values():
        raise BuildError(f"{where} lies outside our tables of {our_name}")
    for kind in TIMING:
        checks.append(Check(f"{our_name} {kind} at {where}", "timing", run_name(mine["folder"]),
                            mine["timing"][kind], expected[kind], "our Liberty, bilinear", "ps",
                            expected[opposite(kind)]))

    theirs = simulate(benches[1], pdk_root, runs, slew, load, pins=True, leak=LEAK_LEVELS, ngspice=ngspice)
    for kind in TIMING:
        reference = kit_tables[kind].values[i][j]
        checks.append(Check(f"{kit_name} {kind} at {where}", "timing", run_name(theirs["folder"]),
                            theirs["timing"][kind], reference, "the kit's Liberty", "ps",
                            kit_tables[opposite(kind)].values[i][j]))

    kit_cap = liberty.real(pin_of(kit_cell, pin, kit), "capacitance", f"{kit.path}, {kit_name}, pin {pin}") * kit.load
    checks.append(Check(f"{kit_name} {pin} capacitance", "capacitance", run_name(theirs["folder"]),
                        theirs["capacitance"], kit_cap, "the kit's Liberty", "fF"))
    state = liberty.when(list(LEAK_LEVELS.items())).value
    other_state = {name: 1 - level for name, level in LEAK_LEVELS.items()}
    checks.append(Check(f"{kit_name} leakage at {state}", "leakage", run_name(theirs["folder"]), theirs["leakage"],
                        leakage_in(kit, kit_cell, LEAK_LEVELS), "the kit's Liberty", "pW",
                        leakage_in(kit, kit_cell, other_state)))

    for pair in pairs:
        for name, (width, height), area in zip((pair.ours, pair.kit), pair.sizes, pair.areas):
            checks.append(Check(f"{name} area", "area", f"{width:.2f} x {height:.2f} um from the LEF SIZE",
                                width * height, area, "our Liberty" if name == pair.ours else "the kit's Liberty",
                                "um2"))
    return checks


def opposite(kind):
    return kind.replace("rise", "@").replace("fall", "rise").replace("@", "fall")


def run_name(folder):
    return shown(Path(folder) / "deck.sp")


def shown(path, pdk_root=None):
    """A path as the report gives it: in the project, under $PDK_ROOT, or whole."""
    path = Path(path).resolve()
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    if pdk_root and path.is_relative_to(Path(pdk_root).resolve()):
        return "$PDK_ROOT/" + str(path.relative_to(Path(pdk_root).resolve()))
    return str(path)


# report

def ratio(ours, theirs):
    return f"{ours / theirs:.2f}" if theirs else "n/a"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def header_rows(ours, kit):
    def thresholds(library, edge):
        lower, upper = library.slew[edge]
        return f"{lower:g} to {upper:g} %"

    def delays(library):
        edges = {edge: f"{library.input_at[edge]:g} % in, {library.output_at[edge]:g} % out" for edge in ("rise", "fall")}
        if edges["rise"] == edges["fall"]:
            return edges["rise"]
        return f"{edges['rise']} (rise), {edges['fall']} (fall)"

    rows = [(key, ours.units[key], kit.units[key])
            for key in ("time_unit", "capacitive_load_unit", "leakage_power_unit")]
    rows += [("Nominal voltage and temperature", f"{ours.voltage:g} V, {ours.temperature:g} C",
              f"{kit.voltage:g} V, {kit.temperature:g} C"),
             ("Delay thresholds", delays(ours), delays(kit)),
             ("Slew thresholds, rise", thresholds(ours, "rise"), thresholds(kit, "rise")),
             ("Slew thresholds, fall", thresholds(ours, "fall"), thresholds(kit, "fall")),
             ("Slew derate", f"{ours.derate:g}", f"{kit.derate:g}")]
    lines = ["| Item | Ours | Kit |", "| --- | --- | --- |"]
    lines += [f"| {name} | {mine} | {theirs} |" for name, mine, theirs in rows]
    return lines


def arc_lines(pair, arc):
    lines = []
    for title, kinds in (("Delay", ("cell_rise", "cell_fall")), ("Slew", ("rise_transition", "fall_transition"))):
        columns = " | ".join(f"{kind}, ours (ps) | {kind}, kit (ps) | Ratio" for kind in kinds)
        lines += [f"{title} from {arc.pin} to {arc.output}:", "",
                  f"| Input slew (ns) | Load (fF) | {columns} |",
                  "| ---: | ---: | " + " | ".join("---: | ---: | ---:" for _ in kinds) + " |"]
        for point in arc.points:
            cells = " | ".join(f"{point.values[kind][0]:.1f} | {point.values[kind][1]:.1f} | "
                               f"{ratio(*point.values[kind])}" for kind in kinds)
            lines.append(f"| {point.slew / 1000:g} | {point.load:g} | {cells} |")
        lines.append("")
    return lines


def outside_sentence(arc):
    parts = []
    if arc.outside_slews:
        parts.append(f"its slews of {listing(f'{slew / 1000:g}' for slew in arc.outside_slews)} ns lie outside our "
                     f"{arc.slew_range[0] / 1000:g} to {arc.slew_range[1] / 1000:g} ns")
    if arc.outside_loads:
        parts.append(f"its loads of {listing(f'{load:g}' for load in arc.outside_loads)} fF lie outside our "
                     f"{arc.load_range[0]:g} to {arc.load_range[1]:g} fF")
    sentence = (f"Of the kit's {arc.total} table points, {len(arc.points)} lie inside our tables and are compared "
                f"at its own slew and load, with our value interpolated bilinearly.")
    if parts:
        sentence += f" The others are left out, because {' and '.join(parts)}."
    return sentence


def pair_lines(pair):
    (our_width, our_height), (kit_width, kit_height) = pair.sizes
    lines = [f"## {pair.ours} and {pair.kit}", "",
             f"| Figure | {pair.ours} | {pair.kit} | Ratio | Source |",
             "| --- | ---: | ---: | ---: | --- |",
             f"| Width (um) | {our_width:.2f} | {kit_width:.2f} | {ratio(our_width, kit_width)} | LEF SIZE |",
             f"| Height (um) | {our_height:.2f} | {kit_height:.2f} | {ratio(our_height, kit_height)} | "
             f"LEF SIZE, the row |",
             f"| Area (um2) | {pair.areas[0]:.4f} | {pair.areas[1]:.4f} | {ratio(*pair.areas)} | Liberty area |", ""]
    lines += ["Input capacitance, from each Liberty file:", "",
              f"| Pin | Figure | {pair.ours} (fF) | {pair.kit} (fF) | Ratio |", "| --- | --- | ---: | ---: | ---: |"]
    lines += [f"| {pin} | {figure} | {mine:.3f} | {theirs:.3f} | {ratio(mine, theirs)} |"
              for pin, figure, mine, theirs in pair.caps]
    lines += ["", "Leakage, from each Liberty file, by input state and as the cell's figure:", "",
              f"| State | {pair.ours} (pW) | {pair.kit} (pW) | Ratio |", "| --- | ---: | ---: | ---: |"]
    lines += [f"| {state} | {mine:.1f} | {theirs:.1f} | {ratio(mine, theirs)} |"
              for state, mine, theirs in pair.leakage]
    lines.append("")

    sentences = {outside_sentence(arc) for arc in pair.arcs}
    if len(sentences) == 1:
        lines += [sentences.pop(), ""]
    for arc in pair.arcs:
        if len(sentences) > 1:
            lines += [outside_sentence(arc), ""]
        lines += arc_lines(pair, arc)
    return lines


def check_lines(checks):
    lines = ["| Figure | Second figure | Run | Liberty figure | From | Ratio | Band |",
             "| --- | ---: | --- | ---: | --- | ---: | --- |"]
    for check in checks:
        digits = 4 if check.unit == "um2" else 1 if check.unit in ("ps", "pW") else 3
        lines.append(f"| {check.figure} | {check.value:.{digits}f} {check.unit} | {check.run} | "
                     f"{check.reference:.{digits}f} {check.unit} | {check.source} | {check.ratio:.4f} | "
                     f"{band(check.tolerance)} |")
    return lines


def report(ours, kit, pairs, checks, sources):
    """The report's text; sources names each input as the report shows it."""
    scales = {edge: slew_scale(kit, ours, edge) for edge in ("rise", "fall")}
    if all(math.isclose(scale, 1.0, rel_tol=1e-12) for scale in scales.values()):
        conversion = ("Both files define slews alike, so the factor is 1 for both edges and the kit's slews stand "
                      "as written.")
    else:
        conversion = (f"The factor is {scales['rise']:.4g} for rising and {scales['fall']:.4g} for falling edges, and "
                      f"the kit's slew index and transitions below are given in our definition.")
    our_name, kit_name = SIMULATED
    kit_cap = next(check for check in checks if check.kind == "capacitance")
    pin, _, our_cap, _ = next(pair.caps[0] for pair in pairs if pair.ours == our_name)

    lines = ["# Kadelo cells against the kit's", "",
             f"Generated by `make kit-comparison` (python -m kadelo.kitcompare) from {sources['ours']}, our LEF and "
             f"extracted netlists, and the kit's Liberty, LEF and SPICE netlist, so edit the generator rather than "
             f"this file.", "",
             f"{listing(pair.ours for pair in pairs)} stand beside the kit's "
             f"{listing(pair.kit for pair in pairs)} at the typical corner. Our figures are tt at "
             f"{ours.voltage:.2f} V and {ours.temperature:g} C, and the kit's are typ at {kit.voltage:.2f} V and "
             f"{kit.temperature:g} C. The {abs(ours.temperature - kit.temperature):g} C difference is stated here "
             f"and not corrected. Every ratio is ours over the kit's.", "",
             "## Sources", "",
             "| Source | File | Made by |", "| --- | --- | --- |",
             f"| Our Liberty | {sources['ours']} | `make lib`, whose header reads \"{ours.header.strip('/* ')}\" |",
             f"| Our LEF | {sources['lef']}/CELL.lef | `make lef` |",
             f"| Kit's Liberty | {sources['kit']} | the kit, as shipped |",
             f"| Kit's LEF | {sources['kit_lef']} | the kit, as shipped |",
             f"| Second simulation | {sources['runs']}/CELL/deck.sp | `make kit-comparison`, ngspice on "
             f"{sources['extracted']}/{our_name}.spice and on {kit_name} from {sources['kit_spice']} |", "",
             "## Units and thresholds", "",
             "Both files are read with the units and thresholds of their own headers.", "",
             *header_rows(ours, kit), "",
             "The report gives delays and slews in ps, loads and capacitance in fF, leakage in pW and every slew "
             "in our definition. A slew taken between the lower and upper thresholds L and U and stored with a "
             "derate D spans a straight ramp of slew x D / (U - L), so a slew of the kit is multiplied by "
             "D_kit / (U_kit - L_kit) x (U_ours - L_ours) / D_ours to give ours. " + conversion, ""]
    for pair in pairs:
        lines += pair_lines(pair)

    timing = [check for check in checks if check.kind == "timing"]
    lines += ["## Second simulation", "",
              f"Signoff re-simulates our Liberty at its own table points, but not our values interpolated at the "
              f"kit's points, nor any figure of the kit. `make kit-comparison` therefore runs ngspice itself, with "
              f"the kit's {KIT_PROCESS} models and one thread, on the extracted {our_name} at "
              f"{ours.temperature:g} C and on the kit's {kit_name} netlist at {kit.temperature:g} C. Both take the "
              f"kit's point of {SIM_SLEW_NS:g} ns and {SIM_LOAD_FF:g} fF with a straight input ramp in each "
              f"library's own slew definition. Rise and fall differ there by more than the band, and each timing "
              f"figure must also lie outside the band of the other edge's Liberty figure, so a swapped edge fails. "
              f"The pin capacitance is the charge over the whole swing at {ch.PIN_SLEW_NS:g} ns and "
              f"{ch.PIN_LOAD_FF:g} fF, as our characteriser takes it, and the leakage is a DC point in one state, "
              f"counting the inputs that are high as our characteriser does. The area is width times height from "
              f"the LEF SIZE of each cell, as a hand calculation takes it.", "",
              *check_lines(checks), "",
              f"Every figure lies within its band. A band is a factor either way, so a doubled or halved figure "
              f"fails it. The timing band of {band(TOLERANCES['timing'])} holds {len(timing)} figures whose "
              f"ratios lie between {min(check.ratio for check in timing):.4f} and "
              f"{max(check.ratio for check in timing):.4f}.", "",
              f"The kit's file doesn't say how it takes pin capacitance. Charge over the whole swing gives "
              f"{kit_cap.value:.2f} fF for {kit_name} {pin}, {kit_cap.ratio:.2f} times its Liberty figure, so that band is wider "
              f"than the others, though it still fails a doubled or halved figure. By that same method {our_name} {pin} has {our_cap:.2f} fF in our "
              f"Liberty, {our_cap / kit_cap.value:.2f} times the kit cell's, so the capacitance ratios of the tables "
              f"above compare two definitions as well as two cells.", "",
              f"At the slower input slews and larger loads our delays and slews lie below the kit's. The kit's "
              f"file does not say which input waveform its tables were taken with, and the second simulation "
              f"takes the kit cell at its fastest slew only, so how much of that gap comes from the waveform "
              f"is not measured here."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="our central cells against the kit's at the typical corner")
    parser.add_argument("--ours", default=str(OURS_LIB.relative_to(ROOT)), help="our typical Liberty")
    parser.add_argument("--lef", default=str(LEF_DIR.relative_to(ROOT)), help="folder of our LEF")
    parser.add_argument("--extracted", default=str(spice.EXTRACTED_DIR.relative_to(ROOT)),
                        help="folder of the netlists that signoff extract writes")
    parser.add_argument("--kit-lib", help=f"default: $PDK_ROOT/{KIT_LIB}")
    parser.add_argument("--kit-lef", help=f"default: $PDK_ROOT/{KIT_LEF}")
    parser.add_argument("--kit-spice", help=f"default: $PDK_ROOT/{KIT_SPICE}")
    parser.add_argument("--limits", default=str(ch.LIMITS.relative_to(ROOT)), help="names our corner")
    parser.add_argument("--runs", default=str(RUNS_DIR.relative_to(ROOT)), help="the run folders")
    parser.add_argument("--out", default=str(OUT.relative_to(ROOT)))
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    out = Path(args.out)
    try:
        out.unlink(missing_ok=True)
        if not pdk_root:
            raise BuildError("PDK_ROOT is not set")
        kit_lib = Path(args.kit_lib or Path(pdk_root) / KIT_LIB)
        kit_lef = Path(args.kit_lef or Path(pdk_root) / KIT_LEF)
        kit_spice = Path(args.kit_spice or Path(pdk_root) / KIT_SPICE)

        # inputs that are cheap to look at come first
        spice.read_extracted(SIMULATED[0], args.extracted)
        subckt_ports(kit_spice, SIMULATED[1])
        for our_name, kit_name in PAIRS:
            lef.size(Path(args.lef) / f"{our_name}.lef", our_name)
            lef.size(kit_lef, kit_name)

        ours, kit = read_library(args.ours), read_library(kit_lib)
        if not ours.header.startswith("/*"):
            raise BuildError(f"{ours.path} has no header line naming the command that made it")
        check_delays(ours, kit)
        pairs = [compare(ours, kit, our_name, kit_name, args.lef, kit_lef) for our_name, kit_name in PAIRS]
        checks = second_simulation(ours, kit, pairs, args.extracted, kit_spice, pdk_root, args.runs, args.limits)
        problems = [check.problem for check in checks if check.problem]
        if problems:
            raise BuildError("the second simulation disagrees:\n  " + "\n  ".join(problems))

        sources = {"ours": shown(args.ours, pdk_root), "lef": shown(args.lef, pdk_root),
                   "extracted": shown(args.extracted, pdk_root), "runs": shown(args.runs, pdk_root),
                   "kit": shown(kit_lib, pdk_root), "kit_lef": shown(kit_lef, pdk_root),
                   "kit_spice": shown(kit_spice, pdk_root)}
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report(ours, kit, pairs, checks, sources))
        print(f"wrote {out}")
    except BuildError as error:
        print(f"kitcompare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
