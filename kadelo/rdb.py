"""KLayout report databases: the violations they hold, and the box of a combined layout that holds each one."""

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from kadelo import BuildError
from kadelo.template import nm

MARGIN = 1.0    # um around each box, because an edge-pair marker can run a little past the shapes it measures

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POINT = rf"{NUMBER},{NUMBER}"
EDGE = rf"\({POINT};{POINT}\)"
SHAPES = {
    "edge-pair": re.compile(rf"{EDGE}[|/]{EDGE}"),
    "polygon": re.compile(rf"\({POINT}(?:[;/]{POINT})*\)"),
    "box": re.compile(EDGE),
    "edge": re.compile(EDGE),
}


def read(report, tool):
    """The root of a report database, with its categories and items. A missing or unreadable report raises BuildError."""
    report = Path(report)
    if not report.is_file():
        raise BuildError(f"{tool}: no DRC report at {report}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise BuildError(f"{tool}: DRC report {report} can't be read: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise BuildError(f"{tool}: DRC report {report} has no categories or items")
    return root


def categories(report, tool):
    """The rule names of a report's categories, in its order."""
    return [(category.findtext("name") or "").strip() for category in read(report, tool).find("categories").findall("category")]


def read_items(report, tool):
    """(rule, item) of every violation in a report database."""
    pairs = []
    for item in read(report, tool).find("items").findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise BuildError(f"{tool}: DRC report {report} has an item with no rule")
        pairs.append((rule, item))
    return pairs


def violations(report, tool):
    """{rule: count} from a report database."""
    found = {}
    for rule, _ in read_items(report, tool):
        found[rule] = found.get(rule, 0) + 1
    return found


def extent(item, label, top, tool):
    """(left, bottom, right, top) in nm around every coordinate of a report item's values."""
    if (item.findtext("cell") or "").strip() != top:
        raise BuildError(f"{tool}: {label} is not in the top cell {top}")
    values = [(value.text or "").strip() for value in item.findall("values/value")]
    if not values:
        raise BuildError(f"{tool}: {label} has no value")
    xs, ys = [], []
    for value in values:
        kind, _, shape = value.partition(": ")
        if kind not in SHAPES or not SHAPES[kind].fullmatch(shape):
            raise BuildError(f"{tool}: {label} has a value that can't be read: {value!r}")
        for x, y in re.findall(f"({NUMBER}),({NUMBER})", shape):
            xs.append(nm(float(x)))
            ys.append(nm(float(y)))
    return min(xs), min(ys), max(xs), max(ys)


def attribute(report, boxes, top, tool):
    """{name: {rule: count}}, each violation of the report counted for the box that holds it.

    A box is (left, bottom, right, top) in nm, grown here by MARGIN. A name without a box, and
    an item that can't be read, lies in no box or crosses a box's edge, raise BuildError.
    """
    for name, box in boxes.items():
        if box is None:
            raise BuildError(f"{tool} {name}: no box, so its violations can't be told apart")
    grow = nm(MARGIN)
    grown = {name: (left - grow, bottom - grow, right + grow, high + grow) for name, (left, bottom, right, high) in boxes.items()}
    found = {name: {} for name in boxes}

    for number, (rule, item) in enumerate(read_items(report, tool), 1):
        label = f"DRC item {number} ({rule}) of {report}"
        left, bottom, right, high = extent(item, label, top, tool)
        label += f" at {item.findtext('values/value').strip()}"
        inside, across = [], []
        for name, (box_left, box_bottom, box_right, box_top) in grown.items():
            if box_left <= left and box_bottom <= bottom and right <= box_right and high <= box_top:
                inside.append(name)
            elif left <= box_right and box_left <= right and bottom <= box_top and box_bottom <= high:
                across.append(name)
        if across:
            raise BuildError(f"{tool}: {label} crosses the edge of the box of {across[0]}")
        if not inside:
            raise BuildError(f"{tool}: {label} lies in no box")
        if len(inside) > 1:
            raise BuildError(f"{tool}: {label} lies in the boxes of {' and '.join(inside)}")
        counts = found[inside[0]]
        counts[rule] = counts.get(rule, 0) + 1
    return found
