"""Reads the CDL that kadelo/netlist.py writes: one subcircuit of M lines."""

import dataclasses
import re
from pathlib import Path

from kadelo import BuildError

SIZE = re.compile(r"^([WL])=([0-9.]+)u$", re.I)
MODEL_TYPE = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str          # n or p
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float


@dataclasses.dataclass
class Netlist:
    cell: str
    ports: list
    directions: dict
    devices: dict

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found |= {device.drain, device.gate, device.source, device.bulk}
        return found


def parse(text, cell, origin="CDL"):
    """The one subcircuit in text, which must be cell."""
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not (line.startswith("*") and not line.startswith("*.PININFO"))]
    if not lines or not lines[0].upper().startswith(".SUBCKT"):
        raise BuildError(f"{cell}: {origin} does not begin with .SUBCKT")
    words = lines[0].split()
    if len(words) < 2 or words[1] != cell:
        raise BuildError(f"{cell}: {origin} holds {words[1] if len(words) > 1 else 'no name'}, not {cell}")
    netlist = Netlist(cell, words[2:], {}, {})
    if lines[-1].upper() != ".ENDS":
        raise BuildError(f"{cell}: {origin} does not end with .ENDS")
    for line in lines[1:-1]:
        if line.startswith("*.PININFO"):
            for item in line.split()[1:]:
                pin, _, direction = item.partition(":")
                netlist.directions[pin] = direction
            continue
        words = line.split()
        if not words[0].upper().startswith("M") or len(words) != 8 or words[5] not in MODEL_TYPE:
            raise BuildError(f"{cell}: {origin} has a line that is no kit MOS device: {line}")
        sizes = {}
        for word in words[6:]:
            found = SIZE.match(word)
            if not found:
                raise BuildError(f"{cell}: {origin} has a size it can't read in: {line}")
            sizes[found.group(1).upper()] = float(found.group(2))
        name = words[0][1:]
        if name in netlist.devices:
            raise BuildError(f"{cell}: {origin} has device {name} twice")
        netlist.devices[name] = Device(name, MODEL_TYPE[words[5]], words[1], words[2], words[3], words[4],
                                       sizes.get("W", 0.0), sizes.get("L", 0.0))
    return netlist


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{cell}: no CDL at {path}; run make cdl")
    return parse(path.read_text(), cell, str(path))
