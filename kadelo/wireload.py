"""Routed wire load of the pulse bench's nets: the block's SPEF against the deck's Cw_ capacitors."""

import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path

from kadelo import ROOT, BuildError

DECK = "benches/pulse.sp"
SPEF = "build/block/6_final.spef"

# the bench drives din itself, where the block has din_buf in front of the path
BLOCK_NET = {"din": "din_b"}

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpfa])?f?", re.I)
SCALE_FF = {None: Decimal("1e15"), "t": Decimal("1e27"), "g": Decimal("1e24"), "meg": Decimal("1e21"),
            "k": Decimal("1e18"), "m": Decimal("1e12"), "u": Decimal("1e9"), "n": Decimal("1e6"),
            "p": Decimal(1000), "f": Decimal(1), "a": Decimal("0.001")}
C_UNIT_FF = {"PF": Decimal(1000), "FF": Decimal(1)}


class WireLoadError(BuildError):
    """A deck or SPEF that can't give the wire loads, with the file and the net named."""


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise WireLoadError(f"{shown(path)}: can't be read: {reason}") from error


def farads_to_ff(text, where):
    found = VALUE.fullmatch(text)
    if not found:
        raise WireLoadError(f"{where}: the value {text!r} is not a capacitance")
    scale = found.group(2).lower() if found.group(2) else None
    value = Decimal(found.group(1)) * SCALE_FF[scale]
    if value < 0:
        raise WireLoadError(f"{where}: the value {text!r} is negative")
    return value


def assumed(path):
    """{net: assumed wire load in fF} from the deck's lines `Cw_NET NET 0 VALUE`."""
    text = re.sub(r"\n[ \t]*\+", " ", read(path))
    path = shown(path)
    loads = {}
    for line in text.splitlines():
        fields = re.sub(r"\s[$;].*", "", line).split()
        if not fields or not fields[0].lower().startswith("cw_"):
            continue
        name = fields[0]
        if len(fields) != 4 or fields[1].lower() != name[3:].lower() or fields[2] != "0":
            raise WireLoadError(f"{path}: {name}: the line {line.strip()!r} is not `{name} {name[3:]} 0 VALUE`")
        if fields[1] in loads:
            raise WireLoadError(f"{path}: net {fields[1]}: a second Cw_ line")
        loads[fields[1]] = farads_to_ff(fields[3], f"{path}: {name}")
    if not loads:
        raise WireLoadError(f"{path}: no Cw_ line, so no net has an assumed wire load")
    return loads


def routed(path):
    """{net: total capacitance in fF} of every *D_NET of a SPEF."""
    text = read(path)
    path = shown(path)
    names, totals, scale, in_map = {}, {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("//")[0].split()
        if not fields:
            continue
        head = fields[0]
        if in_map and re.fullmatch(r"\*\d+", head):
            if len(fields) != 2:
                raise WireLoadError(f"{path}: line {number}: a *NAME_MAP entry that is not `*INDEX NAME`")
            names[head] = fields[1]
            continue
        in_map = head == "*NAME_MAP"
        if head == "*C_UNIT":
            if (len(fields) != 3 or not re.fullmatch(NUMBER, fields[1]) or Decimal(fields[1]) <= 0
                    or fields[2].upper() not in C_UNIT_FF):
                raise WireLoadError(f"{path}: line {number}: the *C_UNIT line {line.strip()!r} is not of PF or FF")
            scale = Decimal(fields[1]) * C_UNIT_FF[fields[2].upper()]
        elif head == "*D_NET":
            if len(fields) != 3 or not re.fullmatch(NUMBER, fields[2]) or Decimal(fields[2]) < 0:
                raise WireLoadError(f"{path}: line {number}: the *D_NET line {line.strip()!r} is garbled")
            if scale is None:
                raise WireLoadError(f"{path}: line {number}: a *D_NET before any *C_UNIT line")
            name = fields[1]
            if re.fullmatch(r"\*\d+", name):
                if name not in names:
                    raise WireLoadError(f"{path}: line {number}: net {name} has no *NAME_MAP entry")
                name = names[name]
            name = re.sub(r"\\(.)", r"\1", name)
            if name in totals:
                raise WireLoadError(f"{path}: net {name}: a second *D_NET")
            totals[name] = Decimal(fields[2]) * scale
    return totals


def figures(deck, spef):
    """({net: routed capacitance in fF}, the largest routed less assumed capacitance over the nets)."""
    loads = assumed(deck)
    totals = routed(spef)
    wire = {}
    for net in loads:
        block_net = BLOCK_NET.get(net, net)
        if block_net not in totals:
            raise WireLoadError(f"{shown(spef)}: net {block_net}: no *D_NET, where {shown(deck)} assumes "
                                f"a wire load on {net}")
        wire[net] = totals[block_net]
    return wire, max(wire[net] - loads[net] for net in loads)


def main(argv=None):
    parser = argparse.ArgumentParser(description="routed wire load of the pulse bench's nets")
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--spef", default=SPEF)
    args = parser.parse_args(argv)
    try:
        wire, excess = figures(ROOT / args.deck, ROOT / args.spef)
    except WireLoadError as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 1
    for net, value in wire.items():
        print(f"wire_{net}_ff = {float(value):.6g}")
    print(f"wire_excess_ff = {float(excess):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
