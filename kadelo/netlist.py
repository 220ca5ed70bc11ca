"""Writes a cell's Hdl21 netlist as CDL. Runs in the Hdl21 environment.

Hdl21 7.0.0 has no CDL writer, and its SPICE calls each device as a subcircuit
with quoted values, which the kit's KLayout LVS does not read as a device. We
walk the compiled module instead and write `M` lines with plain values.
"""

import argparse
import decimal
import importlib.util
import sys
from pathlib import Path

import hdl21 as h
import ihp_hdl21

from kadelo import CELLS_DIR, ROOT, BuildError

MODELS = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
DIRECTIONS = {h.PortDir.INPUT: "I", h.PortDir.OUTPUT: "O", h.PortDir.INOUT: "B"}


def load(cell, folder=CELLS_DIR, sizes=None):
    """The cell's Hdl21 module; with sizes, the module that its sized() gives for them."""
    path = Path(folder) / cell / "netlist.py"
    if not path.is_file():
        raise BuildError(f"{cell}: no netlist at {path}")
    spec = importlib.util.spec_from_file_location(f"kadelo_cells.{cell}", path)
    source = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(source)
    except Exception as error:
        raise BuildError(f"{cell}: {path} can't be read: {type(error).__name__}: {error}") from error
    if sizes:
        if not callable(getattr(source, "sized", None)):
            raise BuildError(f"{cell}: {path} has no sized() to resize it")
        try:
            module = source.sized(**sizes)
        except TypeError as error:
            raise BuildError(f"{cell}: sized() refuses {sizes}: {error}") from error
    else:
        module = getattr(source, cell, None)
    if not isinstance(module, h.Module):
        raise BuildError(f"{cell}: {path} defines no Hdl21 module named {cell}")
    return module


def microns(value, cell, device, name):
    if not isinstance(value, h.Prefixed):
        raise BuildError(f"{cell}: device {device} has a {name} that is not a number ({value!r})")
    um = (value.number * decimal.Decimal(10) ** (value.prefix.value + 6)).normalize()
    return f"{um:f}u"


def cdl(cell, module, source):
    """The CDL text of one compiled cell."""
    ports = list(module.ports.values())
    names = [port.name for port in ports]
    for rail in ("VDD", "VSS"):
        if rail not in names:
            raise BuildError(f"{cell}: no {rail} port")
    lines = [f"* {cell}, written by kadelo/netlist.py from {source}",
             f".SUBCKT {cell} {' '.join(names)}",
             "*.PININFO " + " ".join(f"{port.name}:{DIRECTIONS[port.direction]}" for port in ports)]
    for name, instance in module.instances.items():
        call = instance.of
        model = getattr(getattr(call, "module", None), "name", None)
        if model not in MODELS:
            raise BuildError(f"{cell}: device {name} is {model}, not one of {', '.join(MODELS)}")
        conns = {pin: signal.name for pin, signal in instance.conns.items()}
        if conns.get("b") != MODELS[model]:
            raise BuildError(f"{cell}: device {name} ({model}) has its bulk on {conns.get('b')}, not {MODELS[model]}")
        params = call.params
        if int(params.m.number) != 1 or int(params.ng.number) != 1:
            raise BuildError(f"{cell}: device {name} has m or ng other than 1; draw each finger as a device")
        width = microns(params.w, cell, name, "width")
        length = microns(params.l, cell, name, "length")
        lines.append(f"M{name} {conns['d']} {conns['g']} {conns['s']} {conns['b']} {model} W={width} L={length}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def cdl_text(cell, folder=CELLS_DIR, sizes=None):
    """The CDL of a cell, resized by sizes when they are given."""
    module = load(cell, folder, sizes)
    ihp_hdl21.compile(module)
    path = Path(folder).resolve() / cell / "netlist.py"
    source = str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    if sizes:
        source += " with " + ", ".join(f"{name}={value}" for name, value in sorted(sizes.items()))
    return cdl(cell, module, source)


def size(word):
    name, equals, value = word.partition("=")
    if not name or not equals:
        raise argparse.ArgumentTypeError(f"{word} is not name=number")
    try:
        return name, float(value) if "." in value else int(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{word} is not name=number") from None


def write(cell, out, folder=CELLS_DIR, sizes=None):
    text = cdl_text(cell, folder, sizes)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write cells/CELL/netlist.py as CDL")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--folder", default=CELLS_DIR, help="where the cell folders are")
    parser.add_argument("--size", type=size, action="append", default=[], metavar="NAME=UM",
                        help="write the cell that its sized() gives with this width or count")
    args = parser.parse_args(argv)
    try:
        write(args.cell, args.out, args.folder, dict(args.size))
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
