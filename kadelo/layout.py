"""Layout generator: draws a cell from its stick and CDL with klayout.db and writes build/gds/CELL.gds."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

from kadelo import BuildError, cdl, stick as sticks
from kadelo import template as t
from kadelo.template import nm

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "prBoundary": (189, 4),
}
ROW_SIDE = {"n": "top", "p": "bottom"}     # each device row is aligned to its gate pads
RAIL_OF_ROW = {"n": "VSS", "p": "VDD"}


def read_cell(cell, gds):
    """The layout and top cell of a drawn cell's GDS, at the 1 nm grid it is drawn on."""
    gds = Path(gds)
    if not gds.is_file():
        raise BuildError(f"{cell}: no GDS at {gds}; run make gds")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BuildError(f"{cell}: {gds} can't be read: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise BuildError(f"{cell}: {gds} holds no cell {cell}")
    if layout.dbu != 0.001:
        raise BuildError(f"{cell}: {gds} has a database unit of {layout.dbu} um, not 0.001")
    return layout, top


def pad_band(name):
    """The gate pad band of device row n or p."""
    return {"n": t.NMOS_GATE_PADS, "p": t.PMOS_GATE_PADS}[name]


def pad_contact(name):
    """The bottom of the gate pad contacts in row n or p."""
    low, high = pad_band(name)
    return (low + high - t.CONT) / 2


def grid(value, down=True):
    steps = value / t.GRID
    steps = math.floor(steps + 1e-6) if down else math.ceil(steps - 1e-6)
    return round(steps * t.GRID, 3)


def box(x1, y1, x2, y2):
    return db.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def contact_stack(low, high):
    """Contact bottoms filling [low, high] at the least pitch, centred on the grid."""
    pitch = t.CONT + t.CONT_SPACE
    if high - low < t.CONT - 1e-9:
        return []
    count = int(math.floor((high - low - t.CONT) / pitch + 1e-6)) + 1
    start = grid(low + (high - low - t.CONT - (count - 1) * pitch) / 2)
    return [round(start + index * pitch, 3) for index in range(count)]


class Drawing:
    """One cell under construction, with Metal1 kept per net."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.regions = {layer: db.Region() for layer in LAYERS}
        self.metal = {}
        self.poly = {}               # net: Region of its gates, pads and poly runs
        self.poly_contacts = {}      # net: [Box] of contacts from poly to Metal1
        self.runs = db.Region()      # poly runs of routes
        self.landings = []           # (net, column, level, Box) of Metal1 where a poly run meets a contact
        self.pins = []               # (net, [(x, y1, y2)]): the vertical straps that may take a net's pin, best first
        self.labels = []

    def add(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, net, x1, y1, x2, y2):
        self.metal.setdefault(net, db.Region()).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def contact(self, x, y):
        """A contact with its lower left corner at x, y."""
        self.add("Cont", x, y, x + t.CONT, y + t.CONT)

    def gate(self, net, x1, y1, x2, y2):
        """GatPoly of one net."""
        self.add("GatPoly", x1, y1, x2, y2)
        self.poly.setdefault(net, db.Region()).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def poly_contact(self, net, x, y):
        """A contact from the poly of net to Metal1, lower left corner at x, y."""
        self.contact(x, y)
        self.poly_contacts.setdefault(net, []).append(box(x, y, x + t.CONT, y + t.CONT))

    def finish(self, ports):
        for net, region in self.metal.items():
            self.regions["Metal1"] += region
            if net in ports:
                self.regions["Metal1.pin"] += region
        for layer, region in self.regions.items():
            index = self.layout.layer(*LAYERS[layer])
            self.cell.shapes(index).insert(region.merged())
        text_layer = self.layout.layer(*LAYERS["Metal1.text"])
        for net, x, y in self.labels:
            self.cell.shapes(text_layer).insert(db.Text(net, db.Trans(db.Vector(nm(x), nm(y)))))


def draw_rings(drawing, stick, solid=None):
    """Both rings, the rails and the post straps. One-site cells draw their ties solid."""
    solid = stick.sites == 1 if solid is None else solid
    width = stick.width
    posts = [post * t.SITE_WIDTH for post in stick.posts]
    half = t.POST_WIDTH / 2
    bottom, middle_p, middle_n, top = t.PTAP_BOTTOM_BAR, t.PTAP_MIDDLE_BAR, t.NTAP_MIDDLE_BAR, t.NTAP_TOP_BAR

    # ties: rings, or solid in a one-site cell
    ptap, ntap = db.Region(), db.Region()
    if solid:
        ptap.insert(box(-half, bottom[0], width + half, middle_p[1]))
        ntap.insert(box(-half, middle_n[0], width + half, top[1]))
    else:
        for low, high in (bottom, middle_p):
            ptap.insert(box(-half, low, width + half, high))
        for low, high in (middle_n, top):
            ntap.insert(box(-half, low, width + half, high))
        for x in posts:
            ptap.insert(box(x - half, bottom[0], x + half, middle_p[1]))
            ntap.insert(box(x - half, middle_n[0], x + half, top[1]))
    drawing.regions["Activ"] += ptap + ntap
    drawing.regions["pSD"] += ptap.sized(nm(t.PTAP_PSD_ENCLOSURE))
    drawing.add("NWell", -half - t.NWELL_TIE_ENCLOSURE, t.NWELL_BOTTOM, width + half + t.NWELL_TIE_ENCLOSURE, t.NWELL_TOP)

    # rails, with the outer bars contacted under them at every site centre
    drawing.wire("VSS", 0, -t.RAIL_WIDTH / 2, width, t.RAIL_WIDTH / 2)
    drawing.wire("VDD", 0, t.HEIGHT - t.RAIL_WIDTH / 2, width, t.HEIGHT + t.RAIL_WIDTH / 2)
    centres = [t.M2_OFFSET + site * t.SITE_WIDTH for site in range(stick.sites)]
    for x in centres:
        drawing.contact(x - t.CONT / 2, (bottom[0] + bottom[1] - t.CONT) / 2)
        drawing.contact(x - t.CONT / 2, (top[0] + top[1] - t.CONT) / 2)

    # posts: contacts from the middle bar outwards, and a strap to the rail
    clear = t.CONT_SPACE + t.CONT / 2
    ptap_top = (middle_p[0] + middle_p[1] - t.CONT) / 2
    ntap_bottom = (middle_n[0] + middle_n[1] - t.CONT) / 2
    pitch = t.CONT + t.CONT_SPACE
    ptap_rows = [ptap_top - index * pitch for index in range(20) if ptap_top - index * pitch >= (bottom[0] + bottom[1]) / 2 + clear - 1e-9]
    ntap_rows = [ntap_bottom + index * pitch for index in range(20)
                 if ntap_bottom + index * pitch + t.CONT <= (top[0] + top[1]) / 2 - clear + 1e-9]
    for x in posts:
        for y in ptap_rows + ntap_rows:
            drawing.contact(x - t.CONT / 2, y)
        drawing.wire("VSS", x - t.M1_WIDTH / 2, 0, x + t.M1_WIDTH / 2, ptap_top + t.CONT + t.M1_ENDCAP)
        drawing.wire("VDD", x - t.M1_WIDTH / 2, ntap_bottom - t.M1_ENDCAP, x + t.M1_WIDTH / 2, t.HEIGHT)
    drawing.add("prBoundary", 0, 0, width, t.HEIGHT)
    drawing.labels += [("VSS", width / 2, 0), ("VDD", width / 2, t.HEIGHT)]


def gate_tails(stick):
    """The top of the poly of each PMOS gate that a route's high poly run ends on, by column."""
    tops = {}
    row = stick.rows.get("p", [])
    for paths in stick.routes.values():
        for path in paths:
            for before, point in zip(path, path[1:]):
                if not point.poly or point.level not in t.HIGH_POLY:
                    continue
                for end in (before, point):
                    if end.column < len(row) and row[end.column].kind == "gate":
                        tops[end.column] = max(tops.get(end.column, 0), t.HIGH_POLY[end.level][1])
    return tops


def beside(stick, name, row, own, other, widths, tops, bottoms):
    """Whether the poly of the gate in column own runs within POLY_TO_ACTIV (in y) of Activ that only
    the device in column other adds, so that it must keep POLY_TO_ACTIV from it in x."""
    mine = device_span(name, widths[row[own].device], row[own].device in bottoms)
    theirs = device_span(name, widths[row[other].device], row[other].device in bottoms)
    if name == "n":
        poly = (mine[0] - t.POLY_ENDCAP, t.NMOS_GATE_PADS[1])
    else:
        poly = (t.PMOS_GATE_PADS[0], max(mine[1] + t.POLY_ENDCAP, tops.get(own, 0)))
    extra = [(theirs[0], min(theirs[1], mine[0])), (max(theirs[0], mine[1]), theirs[1])]
    reach = t.POLY_TO_ACTIV - 1e-9
    return any(high > low + 1e-9 and high > poly[0] - reach and low < poly[1] + reach for low, high in extra)


def bottom_devices(stick, widths):
    """The NMOS drawn at the bottom of their row: each one under NMOS_TOP_MIN, and every device of a
    diffusion strip in which such a device shares a column with one at the top whose Activ it would not meet."""
    row = stick.rows.get("n", [])
    low, high = sticks.row_span("n")
    found, strip = set(), []
    for column in [*row, sticks.Column("break")]:
        if column.kind in ("gate", "diffusion"):
            strip.append(column)
            continue
        gates = [part.device for part in strip if part.kind == "gate"]
        narrow = {device for device in gates if widths.get(device, high - low) < t.NMOS_TOP_MIN - 1e-9}
        found |= narrow
        for left, middle, right in zip(strip, strip[1:], strip[2:]):
            if middle.kind == "diffusion" and left.kind == right.kind == "gate" \
                    and (left.device in narrow) != (right.device in narrow) \
                    and widths[left.device] + widths[right.device] < high - low - 1e-9:
                found |= set(gates)
        strip = []
    return found


def place_columns(stick, widths=None, bottoms=None):
    """Centre x of every column, from the left Activ edge at the stick's origin."""
    widths = widths or {}
    tops = gate_tails(stick)
    bottoms = bottom_devices(stick, widths) if bottoms is None else bottoms
    lefts, rights = [], []
    for index in range(stick.columns):
        kind = stick.kind(index)
        left = right = 0.0
        for name, row in stick.rows.items():
            if index >= len(row) or row[index].kind != kind:
                continue
            column = row[index]
            before = row[index - 1].kind if index > 0 else "break"
            after = row[index + 1].kind if index + 1 < len(row) else "break"
            if kind == "gate":
                left = right = t.GATE_LENGTH / 2
            elif kind == "break":
                left = right = t.ACTIV_SPACE / 2
            elif column.contacted:
                left = max(left, t.CONT / 2 + (t.CONT_TO_GATE if before == "gate" else t.CONT_IN_ACTIV))
                right = max(right, t.CONT / 2 + (t.CONT_TO_GATE if after == "gate" else t.CONT_IN_ACTIV))
            else:
                left, right = max(left, t.POLY_SPACE / 2), max(right, t.POLY_SPACE / 2)
            # a gate pad over this column keeps POLY_SPACE from the gate on its far side
            pad = t.CONT / 2 + t.CONT_IN_POLY
            if index + 1 < len(row) and row[index + 1].kind == "gate" and row[index + 1].pad == "<" and before == "gate":
                left = max(left, pad + t.POLY_SPACE)
            if index > 0 and row[index - 1].kind == "gate" and row[index - 1].pad == ">" and after == "gate":
                right = max(right, pad + t.POLY_SPACE)
            # a gate keeps its poly off the part of a shared column's Activ that the device on the
            # other side adds, such as a wider device's below a narrower one's endcap
            if kind == "diffusion" and before == "gate" and after == "gate":
                edge = t.CONT / 2 + t.CONT_IN_ACTIV if column.contacted else t.POLY_SPACE / 2
                if widths.get(row[index - 1].device) and widths.get(row[index + 1].device):
                    if beside(stick, name, row, index - 1, index + 1, widths, tops, bottoms):
                        left = max(left, edge + t.POLY_TO_ACTIV)
                    if beside(stick, name, row, index + 1, index - 1, widths, tops, bottoms):
                        right = max(right, edge + t.POLY_TO_ACTIV)
        lefts.append(left)
        rights.append(right)
    centres, x = [], stick.origin
    for left, right in zip(lefts, rights):
        centres.append(round(x + left, 3))
        x += left + right
    return centres


def device_span(name, width, bottom=False):
    """The Activ y range of a device of this width in row name, at the row's bottom where asked."""
    low, high = sticks.row_span(name)
    top = ROW_SIDE[name] == "top" and not bottom
    return (round(high - width, 3), high) if top else (low, round(low + width, 3))


def draw_devices(drawing, stick, netlist):
    widths = {name: device.width for name, device in netlist.devices.items()}
    bottoms = bottom_devices(stick, widths)
    centres = place_columns(stick, widths, bottoms)
    posts = [post * t.SITE_WIDTH for post in stick.posts]
    pads = {}            # gate net: [(column under the pad, row)]
    diffusion = {}       # (row, column): (low, high, net)
    hosts = {}           # (row, column) under a gate pad
    for name, row in stick.rows.items():
        pad_low, pad_high = pad_band(name)
        contact_y = pad_contact(name)
        for index, column in enumerate(row):
            if column.kind != "gate":
                continue
            device = netlist.devices[column.device]
            low, high = device_span(name, device.width, device.name in bottoms)
            x = centres[index]
            left, right = centres[index - 1], centres[index + 1]
            outer_left = left - (t.CONT / 2 + t.CONT_IN_ACTIV if row[index - 1].contacted else t.POLY_SPACE / 2)
            outer_right = right + (t.CONT / 2 + t.CONT_IN_ACTIV if row[index + 1].contacted else t.POLY_SPACE / 2)
            drawing.add("Activ", outer_left, low, outer_right, high)
            for post in posts:
                if outer_left - t.ACTIV_SPACE < post + t.POST_WIDTH / 2 - 1e-9 and outer_right + t.ACTIV_SPACE > post - t.POST_WIDTH / 2 + 1e-9:
                    raise BuildError(f"{stick.cell}: device {device.name} comes within {t.ACTIV_SPACE} um of the post "
                                     f"at {post:.2f} um; move the origin or widen the cell")
            for side in (index - 1, index + 1):
                span = diffusion.get((name, side), (low, high, row[side].net))
                diffusion[(name, side)] = (min(span[0], low), max(span[1], high), row[side].net)

            # gate, with its pad over the neighbouring diffusion
            half = device.length / 2
            if name == "n":
                drawing.gate(column.net, x - half, low - t.POLY_ENDCAP, x + half, pad_high)
            else:
                drawing.gate(column.net, x - half, pad_low, x + half, high + t.POLY_ENDCAP)
            if column.pad == "^":
                draw_bridges(drawing, row, index, centres, half, (pad_low, pad_high))
                continue
            host = index - 1 if column.pad == "<" else index + 1
            reach = t.CONT / 2 + t.CONT_IN_POLY
            drawing.gate(column.net, min(centres[host] - reach, x - half), pad_low, max(centres[host] + reach, x + half), pad_high)
            drawing.poly_contact(column.net, centres[host] - t.CONT / 2, contact_y)
            pads.setdefault(column.net, []).append((host, name))
            hosts[(name, host)] = column.net

    # pSD over every ring hole that holds a PMOS device
    if "p" in stick.rows:
        for left, right in zip(posts, posts[1:]):
            inside = [centres[index] for index, column in enumerate(stick.rows["p"]) if column.kind == "gate" and left < centres[index] < right]
            if inside:
                drawing.add("pSD", left + t.PMOS_PSD_INSET, t.PMOS_PSD[0], right - t.PMOS_PSD_INSET, t.PMOS_PSD[1])
    return centres, pads, diffusion, hosts


def draw_bridges(drawing, row, index, centres, half, band):
    """Joins a pad-less gate in the pad band to each gate of its net one diffusion column away."""
    column = row[index]
    for other in (index - 2, index + 2):
        if 0 <= other < len(row) and row[other].kind == "gate" and row[other].net == column.net:
            drawing.gate(column.net, min(centres[index], centres[other]) - half, band[0],
                         max(centres[index], centres[other]) + half, band[1])


@dataclasses.dataclass(frozen=True)
class Terminal:
    """Metal1 of one net at one column of a row: a contact strap or a gate pad."""
    kind: str              # contact or pad
    row: str
    index: int
    x: float
    y1: float
    y2: float


def pad_metal(name):
    """The y range of the Metal1 over a gate pad contact in row n or p."""
    y = pad_contact(name)
    return y - t.M1_ENDCAP, y + t.CONT + t.M1_ENDCAP


def draw_metal(drawing, stick, netlist, centres, pads, diffusion, hosts):
    terminals = {}       # net: [Terminal]
    for (name, index), (low, high, net) in sorted(diffusion.items()):
        column = stick.rows[name][index]
        if not column.contacted:
            continue
        first, last = low + t.CONT_IN_ACTIV, high - t.CONT_IN_ACTIV
        if (name, index) in hosts:
            # keep this column's metal clear of the gate strap that ends over it
            contact_y = pad_contact(name)
            if name == "n":
                last = min(last, contact_y - 2 * t.M1_ENDCAP - t.M1_SPACE)
            else:
                first = max(first, contact_y + t.CONT + 2 * t.M1_ENDCAP + t.M1_SPACE)
        rows = contact_stack(first, last)
        if not rows:
            raise BuildError(f"{stick.cell}: diffusion {net} in row {name} column {index} has no room for a contact")
        x = centres[index] - t.CONT / 2
        for y in rows:
            drawing.contact(x, y)
        y1, y2 = rows[0] - t.M1_ENDCAP, rows[-1] + t.CONT + t.M1_ENDCAP
        if net == RAIL_OF_ROW[name]:
            y1, y2 = (0, y2) if name == "n" else (y1, t.HEIGHT)
            drawing.wire(net, x, y1, x + t.CONT, y2)
        elif net in sticks.RAILS:
            raise BuildError(f"{stick.cell}: {net} in row {name} has no rail beside it")
        terminals.setdefault(net, []).append(Terminal("contact", name, index, centres[index], y1, y2))

    for net, places in pads.items():
        for index, name in places:
            terminals.setdefault(net, []).append(Terminal("pad", name, index, centres[index], *pad_metal(name)))

    unplaced = sorted(set(stick.routes) - set(terminals))
    if unplaced:
        raise BuildError(f"{stick.cell}: route {unplaced[0]} has no contact or gate pad to start from")
    for net in sorted(set(terminals) - set(sticks.RAILS)):
        if net in stick.routes:
            draw_route(drawing, stick, netlist, net, terminals[net], centres)
        else:
            route(drawing, stick, netlist, net, terminals, hosts)
    check_landings(drawing, stick)
    place_pins(drawing, stick, drawing.pins)
    pinned = {net for net, *_ in drawing.pins}
    for port in netlist.ports:
        if port not in sticks.RAILS and port not in pinned:
            raise BuildError(f"{stick.cell}: port {port} has no Metal1 strap to take its pin")
    check_net_spacing(stick, drawing.metal, t.M1_SPACE, "Metal1")
    check_notches(stick, drawing.metal, t.M1_SPACE, "Metal1")
    check_poly(drawing, stick)
    check_joined(drawing, stick)


def route(drawing, stick, netlist, net, terminals, hosts):
    """Joins the Metal1 of one signal net: a vertical strap in one column, and bars to the others."""
    own = terminals[net]
    spine = choose_spine(stick, net, terminals, hosts)
    x = next(terminal.x for terminal in own if terminal.index == spine)
    half = t.M1_WIDTH / 2
    reach = [(terminal.y1, terminal.y2) for terminal in own if terminal.index == spine]
    for terminal in own:
        if terminal.index == spine:
            drawing.wire(net, terminal.x - half, terminal.y1, terminal.x + half, terminal.y2)
            continue
        left, right = min(x, terminal.x) - half, max(x, terminal.x) + half
        band = pad_metal(terminal.row)
        bar = (left, band[0], right, band[1])
        by_band = terminal.kind == "pad" or hosts.get((terminal.row, terminal.index), net) == net
        if by_band and not blocked(bar, net, terminals, "pad", terminal.row):
            # up or down into the gate pad band, then along it
            drawing.wire(net, terminal.x - half, min(terminal.y1, band[0]), terminal.x + half, max(terminal.y2, band[1]))
        else:
            # along the inner end of the contacts, inside the row
            inner = terminal.y2 - t.M1_WIDTH if terminal.row == "n" else terminal.y1
            bar = (left, inner, right, inner + t.M1_WIDTH)
            if terminal.kind == "pad" or blocked(bar, net, terminals, "contact", terminal.row):
                raise BuildError(f"{stick.cell}: net {net} can't be joined from column {terminal.index} to its strap in "
                                 f"column {spine} in row {terminal.row}: another net's metal lies between")
            drawing.wire(net, terminal.x - half, terminal.y1, terminal.x + half, terminal.y2)
        drawing.wire(net, *bar)
        reach.append((bar[1], bar[3]))

    y1, y2 = min(low for low, _ in reach), max(high for _, high in reach)
    drawing.wire(net, x - half, y1, x + half, y2)
    if net in netlist.ports:
        drawing.pins.append((net, [(x, y1, y2)]))


def place_pins(drawing, stick, pins):
    """Widens a strap of each pin over the nearer of its two nearest Metal2 tracks, so that a Via1
    fits, and labels it there. The widened strap keeps M1_SPACE to every other net and leaves no
    notch in its own; the first strap of the pin's list that has such a track takes it."""
    half = t.M1_WIDTH / 2
    via = t.VIA1 / 2 + t.VIA1_ENCLOSURE
    for net, straps in pins:
        others = db.Region()
        for other, region in drawing.metal.items():
            if other != net:
                others += region
        for x, y1, y2 in straps:
            if y2 - y1 < t.VIA1 + 2 * t.VIA1_ENDCAP - 1e-9:
                continue
            below = t.M2_OFFSET + math.floor((x - t.M2_OFFSET) / t.M2_PITCH + 1e-9) * t.M2_PITCH
            tracks = [track for track in (below, below - t.M2_PITCH, below + t.M2_PITCH) if abs(track - x) < t.M2_PITCH + 1e-9]
            tracks.sort(key=lambda track: abs(track - x))
            placed = False
            for track in tracks:
                strap = box(min(x - half, round(track - via, 3)), y1, max(x + half, round(track + via, 3)), y2)
                if too_close(others, db.Region(strap), t.M1_SPACE) is None \
                        and notch(drawing.metal[net] + db.Region(strap), t.M1_SPACE) is None:
                    drawing.metal[net].insert(strap)
                    drawing.labels.append((net, round(track, 3), grid((y1 + y2) / 2)))
                    placed = True
                    break
            if placed:
                break
        else:
            if all(y2 - y1 < t.VIA1 + 2 * t.VIA1_ENDCAP - 1e-9 for _, y1, y2 in straps):
                raise BuildError(f"{stick.cell}: pin {net} is too short for a Via1")
            where = " or ".join(f"{x:.3f}" for x, _, _ in straps)
            raise BuildError(f"{stick.cell}: pin {net} at x = {where} um can't be widened over a Metal2 track "
                             f"clear of the other nets")


def level_span(stick, net, own, point):
    """The y range of Metal1 at a point of a route."""
    if point.level in ("n", "p"):
        found = [terminal for terminal in own if terminal.row == point.level and terminal.index == point.column]
        if not found:
            raise BuildError(f"{stick.cell}: route {net} reaches column {point.column} in row {point.level}, "
                             f"where {net} has no contact or gate pad")
        return min(terminal.y1 for terminal in found), max(terminal.y2 for terminal in found)
    if point.level in ("npad", "ppad"):
        return pad_metal(point.level[0])
    if point.level in t.CHANNEL_TRACKS:
        return t.CHANNEL_TRACKS[point.level]
    middle = sum(t.HIGH_POLY[point.level]) / 2
    return middle - t.CONT / 2, middle + t.CONT / 2


def draw_route(drawing, stick, netlist, net, own, centres):
    """Draws a net as its stick's routes say: the straps over its contacts and pads, then each path."""
    half = t.M1_WIDTH / 2
    for terminal in own:
        drawing.wire(net, terminal.x - half, terminal.y1, terminal.x + half, terminal.y2)
    straps = []
    for path in stick.routes[net]:
        for before, point in zip(path, path[1:]):
            if point.poly:
                draw_run(drawing, stick, net, before, point, centres)
                continue
            low, high = level_span(stick, net, own, before), level_span(stick, net, own, point)
            x1, x2 = sorted((centres[before.column], centres[point.column]))
            y1, y2 = min(low[0], high[0]), max(low[1], high[1])
            drawing.wire(net, x1 - half, y1, x2 + half, y2)
            if x1 == x2:
                straps.append((y2 - y1, x1, y1, y2))
    if net in netlist.ports:
        if not straps:
            raise BuildError(f"{stick.cell}: route {net} has no vertical run for its pin")
        drawing.pins.append((net, [(x, y1, y2) for _, x, y1, y2 in sorted(straps, reverse=True)]))


def draw_run(drawing, stick, net, start, end, centres):
    """A poly run of a route, with a contact and Metal1 landing at each end, or the gate it ends on."""
    low, high = t.JUMPER_POLY if end.level == "t2" else t.HIGH_POLY[end.level]
    reach = t.CONT / 2 + t.CONT_IN_POLY
    edges = []
    for point in (start, end):
        x = centres[point.column]
        row = stick.rows.get("p", []) if point.level in t.HIGH_POLY else []
        column = row[point.column] if point.column < len(row) else None
        if column is not None and column.kind == "gate":
            if column.net != net:
                raise BuildError(f"{stick.cell}: route {net} ends its poly on the gate of {column.device}, "
                                 f"which is {column.net}")
            # the gate's poly goes on up to the run
            drawing.gate(net, x - t.GATE_LENGTH / 2, t.PMOS_ROW[0], x + t.GATE_LENGTH / 2, high)
            edges.append((x - t.GATE_LENGTH / 2, x + t.GATE_LENGTH / 2))
            continue
        middle = (low + high) / 2
        drawing.poly_contact(net, x - t.CONT / 2, middle - t.CONT / 2)
        landing = (x - t.CONT / 2 - t.M1_ENDCAP, middle - t.CONT / 2, x + t.CONT / 2 + t.M1_ENDCAP, middle + t.CONT / 2)
        drawing.wire(net, *landing)
        drawing.landings.append((net, point.column, point.level, box(*landing)))
        edges.append((x - reach, x + reach))
    x1, x2 = min(edge[0] for edge in edges), max(edge[1] for edge in edges)
    drawing.gate(net, x1, low, x2, high)
    drawing.runs.insert(box(x1, low, x2, high))


def choose_spine(stick, net, terminals, hosts):
    """The column of a net's vertical strap. A net in both rows crosses the middle bars there."""
    own = terminals[net]
    columns = sorted({terminal.index for terminal in own})
    rows = {terminal.row for terminal in own}
    if len(rows) == 1:
        return columns[0]

    def clear(index):
        for name, row in stick.rows.items():
            if hosts.get((name, index), net) != net:
                return False
            if any(terminal.row == name and terminal.index == index for terminal in own):
                continue
            column = row[index] if index < len(row) else None
            if column and column.kind == "diffusion" and column.contacted and column.net != net:
                return False
        return True

    both = [index for index in columns if {terminal.row for terminal in own if terminal.index == index} == rows]
    for index in both + [index for index in columns if index not in both]:
        if clear(index):
            return index
    named = " and ".join(", ".join(map(str, columns)).rsplit(", ", 1))
    raise BuildError(f"{stick.cell}: net {net} stands in column{'s' if len(columns) > 1 else ''} {named}, "
                     f"and none lets it cross the middle bars clear of other nets")


def blocked(bar, net, terminals, kind, row):
    """Whether a bar comes within M1_SPACE of another net's contact strap or pad of this kind in this row."""
    space = t.M1_SPACE - 1e-9
    for other, found in terminals.items():
        if other == net:
            continue
        for terminal in found:
            if terminal.kind != kind or terminal.row != row:
                continue
            half = t.M1_WIDTH / 2
            if (bar[0] < terminal.x + half + space and terminal.x - half - space < bar[2]
                    and bar[1] < terminal.y2 + space and terminal.y1 - space < bar[3]):
                return True
    return False


def too_close(a, b, space):
    """The box where two regions overlap, or else come closer than space, or None."""
    a, b = a.merged(), b.merged()
    overlap = a & b
    if not overlap.is_empty():
        return overlap.bbox()
    pairs = a.separation_check(b, nm(space))
    return None if pairs.is_empty() else pairs.bbox()


def notch(region, space):
    """The box where a net's own merged shapes come closer than space, across a gap or a notch, or None."""
    pairs = region.merged().space_check(nm(space))
    return None if pairs.is_empty() else pairs.bbox()


def check_notches(stick, regions, space, layer):
    """Stops the build where one net's shapes on a layer leave a gap or notch narrower than space."""
    for net in sorted(regions):
        close = notch(regions[net], space)
        if close is not None:
            raise BuildError(f"{stick.cell}: the {layer} of {net} comes within {space} um of itself "
                             f"near x = {close.center().x / 1000:.3f}, y = {close.center().y / 1000:.3f} um")


def closest_nets(regions, space):
    """The first two nets, by name, whose regions come within space, with where; or None."""
    nets = sorted(regions)
    for first, name in enumerate(nets):
        for other in nets[first + 1:]:
            close = too_close(regions[name], regions[other], space)
            if close is not None:
                return name, other, close
    return None


def check_net_spacing(stick, regions, space, layer):
    """Stops the build where two nets' shapes on one layer touch or come closer than space."""
    found = closest_nets(regions, space)
    if found:
        name, other, close = found
        raise BuildError(f"{stick.cell}: the {layer} of {name} and {other} come within {space} um of each other "
                         f"near x = {close.center().x / 1000:.3f}, y = {close.center().y / 1000:.3f} um")


def check_landings(drawing, stick):
    """Stops the build where the contact that ends a poly jumper has no room, because another
    net's Metal1 lies within M1_SPACE of its landing."""
    for net, column, level, landing in drawing.landings:
        for other in sorted(set(drawing.metal) - {net}):
            if too_close(drawing.metal[other], db.Region(landing), t.M1_SPACE) is not None:
                raise BuildError(f"{stick.cell}: the poly jumper of {net} has no room for its contact at column "
                                 f"{column} on {level}: the Metal1 of {other} comes within {t.M1_SPACE} um")


def check_poly(drawing, stick):
    """Stops the build where poly runs come near Activ."""
    activ = drawing.regions["Activ"].merged()
    near = drawing.runs.merged().sized(nm(t.POLY_TO_ACTIV)) & activ
    if not near.is_empty():
        centre = near.bbox().center()
        raise BuildError(f"{stick.cell}: a poly run comes within {t.POLY_TO_ACTIV} um of Activ near "
                         f"x = {centre.x / 1000:.3f}, y = {centre.y / 1000:.3f} um")
    check_net_spacing(stick, drawing.poly, t.POLY_SPACE, "poly")


def check_joined(drawing, stick):
    """Stops the build where a signal net's Metal1 and poly, joined at its poly contacts, are not one piece."""
    for net in sorted((set(drawing.metal) | set(drawing.poly)) - set(sticks.RAILS)):
        pieces = [polygon for polygon in drawing.metal.get(net, db.Region()).merged().each()]
        pieces += [polygon for polygon in drawing.poly.get(net, db.Region()).merged().each()]
        parent = list(range(len(pieces)))

        def root(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k
        for contact in drawing.poly_contacts.get(net, []):
            touching = [k for k, polygon in enumerate(pieces) if polygon.touches(contact)]
            for k in touching[1:]:
                parent[root(k)] = root(touching[0])
        count = len({root(k) for k in range(len(pieces))})
        if count > 1:
            raise BuildError(f"{stick.cell}: net {net} is drawn in {count} pieces that its Metal1 and poly do not join")


def generate(cell, cdl_path, folder=None):
    wrong = t.problems()
    if wrong:
        raise BuildError(f"{cell}: template: {wrong[0]}")
    netlist = cdl.read(cdl_path, cell)
    stick = sticks.load(cell, netlist, **({"folder": folder} if folder else {}))
    drawing = Drawing(cell)
    draw_rings(drawing, stick)
    if stick.columns:
        draw_metal(drawing, stick, netlist, *draw_devices(drawing, stick, netlist))
    drawing.finish(set(netlist.ports))
    return drawing.layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a cell from its stick and CDL")
    parser.add_argument("cell")
    parser.add_argument("cdl")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        layout = generate(args.cell, args.cdl)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
