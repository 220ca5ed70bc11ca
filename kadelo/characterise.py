"""Characteriser: Liberty tables from ngspice runs on the netlists that signoff extract writes."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import os
import queue
import sys
import time
from pathlib import Path

import yaml
from liberty.types import parse_boolean_function

from kadelo import CELLS_DIR, ROOT, BuildError, lef, library, spice

LIMITS = ROOT / "signoff" / "kadelo.limits.toml"
LEF_DIR = ROOT / "build" / "lef"
OUT_DIR = ROOT / "build" / "lib"
RUNS_DIR = ROOT / "build" / "characterise"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
RAILS = ("VDD", "VSS")

# table axes; loads are for drive 1 and scale with the cell's drive
SLEWS_NS = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64)
LOADS_FF = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0)

# pin capacitance and the code pins' energy are taken at this slew and load
PIN_SLEW_NS = SLEWS_NS[3]
PIN_LOAD_FF = LOADS_FF[3]

# thresholds as shares of VDD
DELAY_AT = 0.5
SLEW_FROM, SLEW_TO = 0.2, 0.8

# Each edge is held until the output has settled. The hold is sized from a pull of
# 60 kohm at drive 1, several times the slowest X1 cell at ss 1.08 V -40 C, so that the
# supply charge of an edge is complete before the next one starts.
HOLD_PS = 400.0
HOLD_OHM = 60e3

# The time step stays under a twentieth of the ramp and under 4 ps. With a slow ramp
# into a small load the output swings far faster than the input, and a 27 ps step put
# a slew 10 % high.
TMAX_PS = 4.0

# seconds for one ngspice job, far past the slowest table
JOB_TIMEOUT = 900


class CharacterisationError(spice.SpiceError):
    """A job that failed, with its cell, arc and corner named."""


Corner = spice.Corner


def corners(limits=LIMITS):
    return spice.corners(limits)


@dataclasses.dataclass(frozen=True)
class Logic:
    """What cells/CELL/logic.yaml says: each output's function, the code pins and the drive."""
    cell: str
    outputs: dict
    codes: tuple = ()
    drive: int = 1


def read_logic(cell, folder=CELLS_DIR):
    """The cell's logic, or None for a cell with no logic.yaml (taps and fills)."""
    path = Path(folder) / cell / "logic.yaml"
    if not path.is_file():
        return None
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise BuildError(f"{cell}: {path} can't be read: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("outputs"), dict) or not data["outputs"]:
        raise BuildError(f"{cell}: {path} gives no outputs")
    unknown = set(data) - {"outputs", "codes", "drive"}
    if unknown:
        raise BuildError(f"{cell}: {path} has unknown keys {sorted(unknown)}")
    drive = data.get("drive", 1)
    if not isinstance(drive, int) or drive < 1:
        raise BuildError(f"{cell}: {path} gives a drive that is not a whole number ({drive!r})")
    outputs = {str(name): str(function) for name, function in data["outputs"].items()}
    return Logic(cell, outputs, tuple(data.get("codes", ())), drive)


@dataclasses.dataclass(frozen=True)
class Arc:
    """One timing arc: a pin to an output, with the other inputs held at side and the codes at when."""
    pin: str
    output: str
    positive: bool
    side: tuple = ()
    when: tuple = ()

    @property
    def name(self):
        held = "".join(f"_{pin}={level}" for pin, level in self.when)
        return f"{self.pin}_{self.output}{held}"


def function_of(logic, output, inputs):
    """The output's function as a sympy expression, over inputs only."""
    try:
        function = parse_boolean_function(logic.outputs[output])
    except Exception as error:
        raise BuildError(f"{logic.cell}: the function of {output} can't be read: {error}") from None
    names = {symbol.name for symbol in function.free_symbols}
    strange = sorted(names - set(inputs))
    if strange:
        raise BuildError(f"{logic.cell}: the function of {output} names {strange[0]}, which is no input")
    codes = sorted(names & set(logic.codes))
    if codes:
        raise BuildError(f"{logic.cell}: the function of {output} names the code pin {codes[0]}")
    return function


def value(function, levels):
    """The function's value for {pin: 0 or 1}."""
    symbols = {symbol: bool(levels[symbol.name]) for symbol in function.free_symbols}
    return bool(function.subs(symbols))


def arcs(logic, inputs):
    """Every arc of a cell, in the order of its outputs and inputs."""
    found = []
    for output in logic.outputs:
        function = function_of(logic, output, inputs)
        names = {symbol.name for symbol in function.free_symbols}
        for pin in inputs:
            if pin not in names:
                continue
            others = [other for other in inputs if other in names and other != pin]
            sensitive = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = value(function, {**side, pin: 0}), value(function, {**side, pin: 1})
                if low != high:
                    sensitive.append((tuple(side.items()), high))
            if len(sensitive) != 1:
                raise BuildError(f"{logic.cell}: {pin} to {output} is sensitised by {len(sensitive)} states "
                                 f"of the other inputs; the characteriser takes exactly one")
            side, positive = sensitive[0]
            for levels in itertools.product((0, 1), repeat=len(logic.codes)):
                found.append(Arc(pin, output, positive, side, tuple(zip(logic.codes, levels))))
    return found


@dataclasses.dataclass
class Cell:
    """A cell as the characteriser sees it."""
    name: str
    ports: list
    netlist: str
    area: float
    logic: Logic = None

    @property
    def outputs(self):
        return [port for port in self.ports if self.logic and port in self.logic.outputs]

    @property
    def inputs(self):
        return [port for port in self.ports if port not in RAILS and port not in self.outputs]

    @property
    def loads_ff(self):
        return [load * self.logic.drive for load in LOADS_FF]


def lef_area(cell, folder=LEF_DIR):
    """The cell's area in um2 from the SIZE of its LEF."""
    width, height = lef.size(Path(folder) / f"{cell}.lef", cell)
    return round(width * height, 4)


def load_cell(name, extracted=spice.EXTRACTED_DIR, cells=CELLS_DIR, lefs=LEF_DIR):
    netlist = spice.read_extracted(name, extracted)
    cell = Cell(name, netlist.ports, str(Path(extracted) / f"{name}.spice"), lef_area(name, lefs),
                read_logic(name, cells))
    for rail in RAILS:
        if rail not in cell.ports:
            raise BuildError(f"{name}: the extracted netlist has no port {rail}")
    if cell.logic:
        for pin in (*cell.logic.outputs, *cell.logic.codes):
            if pin not in cell.ports:
                raise BuildError(f"{name}: logic.yaml names {pin}, which is no port of the extracted netlist")
    return cell


# decks

@dataclasses.dataclass(frozen=True)
class Job:
    cell: str
    corner: Corner
    arc: Arc = None

    @property
    def group(self):
        return self.arc.name if self.arc else "pins"

    @property
    def where(self):
        return f"{self.cell} {self.group} at {self.corner.name}"


def header(job, cell, pdk_root):
    corner = job.corner
    return [f"* {job.where}, written by kadelo/characterise.py",
            f".lib {Path(pdk_root) / MODELS} mos_{corner.process}",
            f".temp {corner.temp:g}",
            f".include {cell.netlist}",
            f"VDD vdd 0 {corner.vdd:g}",
            "VSS vss 0 0",
            f"X1 {' '.join(port.lower() for port in cell.ports)} {cell.name}"]


def source(pin, level):
    """A pin's source, held at level until a run alters its pulse."""
    return f"V{pin.lower()} {pin.lower()} 0 PULSE({level:g} {level:g} 0 1p 1p 1n 2n)"


def edge_lines(vdd, pin, drive):
    """Control lines that ramp pin up over $slew and down again, each level held until the
    output has settled into $load."""
    return [f"let ramp = $slew / {SLEW_TO - SLEW_FROM:g}",
            f"let hold = {HOLD_PS:g}p + $load * {HOLD_OHM / drive:g}",
            "let t2 = 20p + ramp + hold",
            "let tstop = t2 + ramp + hold",
            "let tmax = ramp / 20",
            f"if tmax > {TMAX_PS:g}p",
            f"let tmax = {TMAX_PS:g}p",
            "end",
            f"alter @v{pin.lower()}[pulse] = [ 0 {vdd:g} 20p $&ramp $&ramp $&hold 1 ]",
            "tran 0.5p $&tstop 0 $&tmax"]


def arc_deck(job, cell, pdk_root):
    """A whole 7 x 7 table of one arc: each point ramps the pin up, then down."""
    arc, vdd = job.arc, job.corner.vdd
    held = dict(arc.side) | dict(arc.when)
    lines = header(job, cell, pdk_root)
    for pin in cell.inputs:
        level = 0 if pin == arc.pin else held.get(pin, 0) * vdd
        lines.append(source(pin, level))
    for output in cell.outputs:
        lines.append(f"C{output.lower()} {output.lower()} 0 {cell.loads_ff[0]:g}f")

    out, pin = arc.output.lower(), arc.pin.lower()
    first, second = ("rise", "fall") if arc.positive else ("fall", "rise")
    mid, low, high = DELAY_AT * vdd, SLEW_FROM * vdd, SLEW_TO * vdd

    def slew(edge, name):
        start, stop = (low, high) if edge == "rise" else (high, low)
        return f"meas tran {name} trig v({out}) val={start:g} {edge}=1 targ v({out}) val={stop:g} {edge}=1"

    lines += [".control", f"foreach slew {' '.join(f'{slew:g}n' for slew in SLEWS_NS)}",
              f"foreach load {' '.join(f'{load:g}f' for load in cell.loads_ff)}",
              f"alter c{out} = $load",
              *edge_lines(vdd, arc.pin, cell.logic.drive),
              f"meas tran d1 trig v({pin}) val={mid:g} rise=1 targ v({out}) val={mid:g} {first}=1",
              slew(first, "s1"),
              f"meas tran d2 trig v({pin}) val={mid:g} fall=1 targ v({out}) val={mid:g} {second}=1",
              slew(second, "s2"),
              "meas tran q1 integ i(vdd) from=0 to=$&t2",
              "meas tran q2 integ i(vdd) from=$&t2 to=$&tstop",
              "echo point $slew $load $&d1 $&s1 $&d2 $&s2 $&q1 $&q2 $&t2 $&tstop",
              "destroy all", "end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state(levels, inputs):
    """The name of an input state, such as "010" over the inputs in port order, or "-" for none."""
    return "".join(str(levels.get(pin, 0)) for pin in inputs) or "-"


def states(cell):
    """Every input state as {pin: level}, in the order the pins job runs them."""
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def ramp_levels(cell, pin):
    """The levels of every input while pin is ramped for its capacitance: the other inputs as
    its first arc holds them, so that its output switches, and otherwise low (a code pin)."""
    levels = {other: 0 for other in cell.inputs}
    for arc in arcs(cell.logic, cell.inputs):
        if arc.pin == pin:
            return levels | dict(arc.side) | dict(arc.when)
    return levels


def pins_deck(job, cell, pdk_root):
    """Leakage in each input state, then each input ramped up and down at the pin point."""
    vdd = job.corner.vdd
    lines = header(job, cell, pdk_root)
    for pin in cell.inputs:
        lines.append(source(pin, 0))
    for output in cell.outputs:
        lines.append(f"C{output.lower()} {output.lower()} 0 {PIN_LOAD_FF * cell.logic.drive:g}f")
    lines.append(".control")

    def hold(levels):
        return [f"alter @v{pin.lower()}[pulse] = [ {levels[pin] * vdd:g} {levels[pin] * vdd:g} 0 1p 1p 1n 2n ]"
                for pin in cell.inputs]

    # the inputs' own sources count too, because a high gate leaks into its driver
    inputs = [f"let input{index} = i(v{pin.lower()})" for index, pin in enumerate(cell.inputs)]
    echoed = "".join(f" $&input{index}" for index in range(len(cell.inputs)))
    for levels in states(cell):
        lines += [*hold(levels), "op", "let supply = i(vdd)", *inputs,
                  f"echo leak {state(levels, cell.inputs)} $&supply{echoed}", "destroy all"]

    for pin in cell.inputs:
        lines += [*hold(ramp_levels(cell, pin)), f"set slew = {PIN_SLEW_NS:g}n", f"set load = {PIN_LOAD_FF:g}f",
                  *edge_lines(vdd, pin, cell.logic.drive),
                  f"meas tran c1 integ i(v{pin.lower()}) from=0 to=$&t2",
                  f"meas tran c2 integ i(v{pin.lower()}) from=$&t2 to=$&tstop",
                  "meas tran q1 integ i(vdd) from=0 to=$&t2",
                  "meas tran q2 integ i(vdd) from=$&t2 to=$&tstop",
                  f"echo pin {pin} $&c1 $&c2 $&q1 $&q2 $&t2 $&tstop",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def numbers(words, count, job, what):
    """count numbers from the words of a result line, or the job's error naming what is missing."""
    if len(words) != count:
        raise CharacterisationError(f"{job.where}: {what} has {len(words)} of its {count} measures; "
                                    f"a simulation or a measure failed")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise CharacterisationError(f"{job.where}: {what} can't be read: {' '.join(words)}") from None
    if not all(math.isfinite(value) for value in values):
        raise CharacterisationError(f"{job.where}: {what} is not a finite number: {' '.join(words)}")
    return values


def result_lines(log, job, prefix):
    if not log.is_file():
        raise CharacterisationError(f"{job.where}: ngspice wrote no log")
    return [line.split()[1:] for line in log.read_text().splitlines() if line.split()[:1] == [prefix]]


def read_arc(log, job, cell):
    """The table points of an arc run, in seconds, coulombs and seconds: {(slew, load): values}."""
    points = result_lines(log, job, "point")
    grid = [(slew, load) for slew in SLEWS_NS for load in cell.loads_ff]
    if len(points) != len(grid):
        raise CharacterisationError(f"{job.where}: ngspice gave {len(points)} of the {len(grid)} table points")
    table = {}
    for (slew, load), words in zip(grid, points):
        what = f"the point at {slew:g} ns and {load:g} fF"
        if words[:2] != [f"{slew:g}n", f"{load:g}f"]:
            raise CharacterisationError(f"{job.where}: {what} came back as {' '.join(words[:2])}")
        values = numbers(words[2:], 8, job, what)
        if min(values[:4]) <= 0:
            raise CharacterisationError(f"{job.where}: {what} has a delay or slew that is not positive")
        table[slew, load] = values
    return table


def read_pins(log, job, cell):
    """The currents of the VDD source and of each input's source in each input state, and each
    input's charges: ({state: [VDD, inputs...] in A}, {pin: values})."""
    names = [state(levels, cell.inputs) for levels in states(cell)]
    leaks = result_lines(log, job, "leak")
    if [words[:1] for words in leaks] != [[name] for name in names]:
        raise CharacterisationError(f"{job.where}: ngspice gave the leakage of {len(leaks)} of the "
                                    f"{len(names)} input states")
    leakage = {name: numbers(words[1:], 1 + len(cell.inputs), job, f"the leakage in state {name}")
               for name, words in zip(names, leaks)}
    pins = result_lines(log, job, "pin")
    if [words[:1] for words in pins] != [[pin] for pin in cell.inputs]:
        raise CharacterisationError(f"{job.where}: ngspice gave the charge of {len(pins)} of the "
                                    f"{len(cell.inputs)} inputs")
    charges = {pin: numbers(words[1:], 6, job, f"the charge of {pin}") for pin, words in zip(cell.inputs, pins)}
    return leakage, charges


def run_job(job, cell, pdk_root, folders, ngspice="ngspice", times=None):
    """Runs one job in a free worker folder and reads its results."""
    folder = folders.get()
    start = time.monotonic()
    try:
        name = f"{job.cell}.{job.group}.{job.corner.name}"
        text = arc_deck(job, cell, pdk_root) if job.arc else pins_deck(job, cell, pdk_root)
        try:
            spice.run(folder, text, spice.spiceinit(pdk_root), job.where, name, ngspice=ngspice,
                      timeout=JOB_TIMEOUT)
        except spice.SpiceError as error:
            raise CharacterisationError(str(error)) from None
        if times is not None:
            times[job] = time.monotonic() - start
        log = folder / f"{name}.log"
        return read_arc(log, job, cell) if job.arc else read_pins(log, job, cell)
    finally:
        folders.put(folder)


def jobs_of(cell, corners):
    """The pins job and one job for each arc, at every corner; none for a cell with no logic."""
    if cell.logic is None:
        return []
    cell_arcs = arcs(cell.logic, cell.inputs)
    return [job for corner in corners for job in (Job(cell.name, corner), *(Job(cell.name, corner, arc) for arc in cell_arcs))]


def characterise(cells, corners, workers, pdk_root, runs=RUNS_DIR, ngspice="ngspice"):
    """Every job of every cell at every corner; returns {job: results}.

    The first job that fails stops the run; the others are cancelled, and nothing
    is returned for any of them.
    """
    folders = queue.Queue()
    for number in range(workers):
        folder = Path(runs) / f"worker{number}"
        folder.mkdir(parents=True, exist_ok=True)
        folders.put(folder)

    jobs = [(job, cell) for cell in cells for job in jobs_of(cell, corners)]
    results, times = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, cell, pdk_root, folders, ngspice, times): job for job, cell in jobs}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    # wall time of each ngspice run, for the CI time report
    lines = [f"{job.where}\t{seconds:.2f}" for job, seconds in sorted(times.items(), key=lambda item: item[0].where)]
    (Path(runs) / "times.tsv").write_text("job\tseconds\n" + "\n".join(lines) + "\n")
    return results


def main(argv=None):
    from kadelo import liberty

    parser = argparse.ArgumentParser(description="Liberty of the drawn cells at the corners of a limits file")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--limits", default=str(LIMITS.relative_to(ROOT)))
    parser.add_argument("--out", default=str(OUT_DIR.relative_to(ROOT)))
    parser.add_argument("--runs", default=str(RUNS_DIR.relative_to(ROOT)), help="the workers' run folders")
    parser.add_argument("--cells", nargs="+", help="default: every drawn cell")
    parser.add_argument("--target", default="make lib", help="the make target that each file's header names")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    pdk_root = os.environ.get("PDK_ROOT")
    out = Path(args.out)
    try:
        if not pdk_root:
            raise BuildError("PDK_ROOT is not set")
        chosen = corners(Path(args.limits))
        targets = [out / f"kadelo_{corner.name}.lib" for corner in chosen]
        for target in targets:
            target.unlink(missing_ok=True)
        cells = [load_cell(name) for name in (args.cells or library())]
        results = characterise(cells, chosen, args.workers, pdk_root, Path(args.runs))
        command = f"{args.target} (python -m kadelo.characterise --limits {args.limits})"
        for corner, target in zip(chosen, targets):
            liberty.write(target, liberty.library(target.stem, corner, cells, results), command)
            print(f"wrote {target}")
    except BuildError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # run as kadelo.characterise, so that kadelo.liberty sees the same Job and Arc classes
    from kadelo.characterise import main as entry
    sys.exit(entry())
