"""Stick descriptions (cells/CELL/stick.yaml): where devices sit, checked against the cell's netlist.

A row is a string of columns, left to right. A column is a diffusion net, a
device (its gate), `|` where the diffusion breaks, or `.` where the row has
nothing. A diffusion net written `~net` gets no contact, and a device may end
in `<` or `>` to put its gate pad over the diffusion on that side (default `<`),
or in `^` for no pad: its poly joins a gate of the same net one column away in
the pad band, or a route reaches it. Column i of one row stands above column i
of the other.

Routes, where given, draw a net's wiring instead of the router. Each is a list
of paths, and a path is a string of points, COLUMN LEVEL, joined in Metal1 by
straight runs; a point written ~COLUMN LEVEL is reached in poly instead. The
levels are n and p (the net's contact or gate pad in that row), npad and ppad
(the gate pad bands), the channel tracks t1, t2 and t3, and the high poly
tracks hp1 and hp2. Poly runs along t2, hp1 or hp2, with a contact where it
meets Metal1; one that ends over a pad-less PMOS gate joins that gate's poly.
"""

import dataclasses
import re
from pathlib import Path

import yaml

from kadelo import CELLS_DIR, BuildError, template
from kadelo.cdl import Netlist

RAILS = ("VDD", "VSS")
KEYS = {"sites", "posts", "origin", "rows", "routes"}
METAL_LEVELS = ("npad", "ppad", *template.CHANNEL_TRACKS, *template.HIGH_POLY)
POLY_LEVELS = ("t2", *template.HIGH_POLY)
LEVELS = ("n", "p", *METAL_LEVELS)
POINT = re.compile(r"^(~?)(\d+)(" + "|".join(sorted(LEVELS, key=len, reverse=True)) + r")$")


def row_span(name):
    """The Activ y range of device row n or p."""
    return {"n": template.NMOS_ROW, "p": template.PMOS_ROW}[name]


@dataclasses.dataclass(frozen=True)
class Column:
    kind: str              # diffusion, gate, break or empty
    net: str = ""          # diffusion: its net; gate: the device's gate net
    device: str = ""
    contacted: bool = True
    pad: str = "<"


@dataclasses.dataclass(frozen=True)
class Point:
    column: int
    level: str
    poly: bool = False     # reached from the point before in poly


@dataclasses.dataclass
class Stick:
    cell: str
    sites: int
    posts: list
    origin: float
    rows: dict             # n, p: [Column]
    routes: dict = dataclasses.field(default_factory=dict)   # net: [[Point]]

    @property
    def width(self):
        return round(self.sites * template.SITE_WIDTH, 3)

    @property
    def columns(self):
        return max((len(row) for row in self.rows.values()), default=0)

    def kind(self, index):
        """The kind of column index over both rows."""
        kinds = {row[index].kind for row in self.rows.values() if index < len(row)} - {"empty"}
        return kinds.pop() if kinds else "empty"


def fail(cell, message):
    raise BuildError(f"{cell}: stick: {message}")


def load(cell, netlist, folder=CELLS_DIR):
    path = Path(folder) / cell / "stick.yaml"
    if not path.is_file():
        fail(cell, f"no stick at {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        fail(cell, f"{path} is not YAML: {str(error).splitlines()[0]}")
    return parse(cell, data, netlist)


def parse(cell, data, netlist):
    """The stick in data (as read from YAML), checked against netlist."""
    if not isinstance(data, dict):
        fail(cell, "must be a mapping with sites, posts and rows")
    unknown = set(data) - KEYS
    if unknown:
        fail(cell, f"unknown key {sorted(unknown)[0]}")
    sites = data.get("sites")
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        fail(cell, f"sites must be a whole number of one or more, not {sites!r}")
    posts = parse_posts(cell, data.get("posts"), sites)
    rows_data = data.get("rows") or {}
    if not isinstance(rows_data, dict) or set(rows_data) - {"n", "p"}:
        fail(cell, "rows must be a mapping of n and p")
    rows = {}
    for name, text in rows_data.items():
        if not isinstance(text, str):
            fail(cell, f"row {name} must be a string of columns")
        rows[name] = parse_row(cell, name, text.split(), netlist)
    origin = data.get("origin", template.POST_WIDTH / 2 + template.ACTIV_SPACE)
    if not isinstance(origin, (int, float)) or isinstance(origin, bool):
        fail(cell, f"origin must be a length in um, not {origin!r}")
    stick = Stick(cell, sites, posts, float(origin), rows)
    check_columns(stick)
    check_devices(stick, netlist)
    check_nets(stick, netlist)
    stick.routes = parse_routes(stick, data.get("routes"), netlist)
    if sites == 1 and stick.columns:
        fail(cell, "a one-site cell draws solid ties and has no room for devices")
    return stick


def parse_posts(cell, posts, sites):
    if posts is None:
        posts = [0, sites]
    if not isinstance(posts, list) or not all(isinstance(post, int) and not isinstance(post, bool) for post in posts):
        fail(cell, f"posts must be a list of site positions, not {posts!r}")
    if not posts or posts[0] != 0 or posts[-1] != sites or posts != sorted(set(posts)):
        fail(cell, f"posts must rise from 0 to {sites} (the cell's edges), not {posts}")
    for left, right in zip(posts, posts[1:]):
        hole = (right - left) * template.SITE_WIDTH - template.POST_WIDTH
        if sites > 1 and hole < template.RING_HOLE_MIN - 1e-9:
            fail(cell, f"posts {left} and {right} leave a ring hole of {hole:.2f} um, under {template.RING_HOLE_MIN} um")
        if (right - left) * template.SITE_WIDTH / 2 > template.TIE_REACH:
            fail(cell, f"posts {left} and {right} leave middle-bar points more than {template.TIE_REACH} um from a contact")
    return posts


def parse_row(cell, name, words, netlist):
    columns = []
    for index, word in enumerate(words):
        if word == "|":
            columns.append(Column("break"))
        elif word == ".":
            columns.append(Column("empty"))
        elif word.rstrip("<>^") in netlist.devices:
            device = netlist.devices[word.rstrip("<>^")]
            pad = word[-1] if word[-1] in "<>^" else "<"
            columns.append(Column("gate", device.gate, device.name, pad=pad))
        else:
            net = word.lstrip("~")
            if net not in netlist.nets:
                fail(cell, f"row {name} column {index}: {word} is neither a device nor a net of the netlist")
            columns.append(Column("diffusion", net, contacted=not word.startswith("~")))
    for index, column in enumerate(columns):
        left = columns[index - 1].kind if index > 0 else "break"
        right = columns[index + 1].kind if index + 1 < len(columns) else "break"
        if column.kind == "gate" and (left != "diffusion" or right != "diffusion"):
            fail(cell, f"row {name} column {index}: device {column.device} needs diffusion on both sides")
        if column.kind == "diffusion" and right == "diffusion":
            fail(cell, f"row {name} column {index + 1}: gate column between {column.net} and "
                       f"{columns[index + 1].net} has no device")
        if column.kind == "diffusion" and not column.contacted and (left != "gate" or right != "gate"):
            fail(cell, f"row {name} column {index}: uncontacted diffusion {column.net} must lie between two gates")
    return columns


def check_columns(stick):
    for index in range(stick.columns):
        kinds = {row[index].kind for row in stick.rows.values() if index < len(row)} - {"empty"}
        if len(kinds) > 1:
            fail(stick.cell, f"column {index} is {' in one row and '.join(sorted(kinds))} in the other")


def check_devices(stick, netlist):
    placed = {}
    for name, row in stick.rows.items():
        for index, column in enumerate(row):
            if column.kind != "gate":
                continue
            device = netlist.devices[column.device]
            if column.device in placed:
                fail(stick.cell, f"device {column.device} stands twice")
            placed[column.device] = name
            if device.kind != name:
                fail(stick.cell, f"device {column.device} is {device.kind}MOS but stands in row {name}")
            sides = {row[index - 1].net, row[index + 1].net}
            if sides != {device.drain, device.source}:
                fail(stick.cell, f"device {column.device} has drain {device.drain} and source {device.source}, "
                                 f"but the stick puts {row[index - 1].net} and {row[index + 1].net} beside it")
            low, high = row_span(name)
            if device.width > high - low + 1e-9:
                fail(stick.cell, f"device {column.device} is {device.width} um wide, more than its row's {high - low:.2f} um")
            if device.width <= 0:
                fail(stick.cell, f"device {column.device} has no width")
    missing = sorted(set(netlist.devices) - set(placed))
    if missing:
        fail(stick.cell, f"device {missing[0]} of the netlist is not in the stick")


def check_nets(stick, netlist):
    named = set(RAILS)
    for row in stick.rows.values():
        named |= {column.net for column in row if column.net}
    missing = sorted(netlist.nets - named)
    if missing:
        fail(stick.cell, f"net {missing[0]} of the netlist is not in the stick")
    for port in netlist.ports:
        if port not in RAILS and not any(port in (device.drain, device.gate, device.source) for device in netlist.devices.values()):
            fail(stick.cell, f"port {port} reaches no device")


def parse_routes(stick, routes, netlist):
    """The routes of a stick, each point checked against its columns and levels."""
    if routes is None:
        return {}
    if not isinstance(routes, dict):
        fail(stick.cell, "routes must be a mapping of nets to lists of paths")
    found = {}
    for net, paths in routes.items():
        if net not in netlist.nets or net in RAILS:
            fail(stick.cell, f"route {net} is not a signal net of the netlist")
        if not isinstance(paths, list) or not paths or not all(isinstance(path, str) for path in paths):
            fail(stick.cell, f"route {net} must be a list of paths, each a string of points")
        found[net] = [parse_path(stick, net, path) for path in paths]
    return found


def parse_path(stick, net, text):
    points = []
    for word in text.split():
        match = POINT.match(word)
        if not match:
            fail(stick.cell, f"route {net}: {word} is not a point (COLUMN LEVEL, with a level of {', '.join(LEVELS)})")
        column = int(match.group(2))
        if column >= stick.columns:
            fail(stick.cell, f"route {net}: column {column} is past the last column, {stick.columns - 1}")
        points.append(Point(column, match.group(3), bool(match.group(1))))
    if len(points) < 2 or points[0].poly:
        fail(stick.cell, f"route {net}: a path needs two points or more and starts in Metal1, not '{text}'")
    for before, point in zip(points, points[1:]):
        where = f"route {net}: {before.column}{before.level} to {point.column}{point.level}"
        if point.poly:
            if before.level != point.level or point.level not in POLY_LEVELS or before.column == point.column:
                fail(stick.cell, f"{where} is no run along {', '.join(POLY_LEVELS)} in poly")
        elif before.column != point.column and (before.level != point.level or point.level not in METAL_LEVELS):
            fail(stick.cell, f"{where} is neither straight up nor along one of {', '.join(METAL_LEVELS)}")
        elif before == point:
            fail(stick.cell, f"{where} goes nowhere")
    return points
