"""The report of make corners, restated from the report.json and spec/values.csv of its signoff run."""

import argparse
import csv
import dataclasses
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from kadelo import ROOT, BuildError

NAME = "kadelo_corners"
CONFIG = f"signoff/{NAME}.toml"
RUN_DIR = ROOT / "build" / "signoff" / NAME
OUT = ROOT / "build" / "reports" / "corners.md"

STATUSES = ("pass", "fail", "error")
CHECK_STATUSES = ("pass", "fail", "error", "open", "n/a")
VERDICTS = ("PASS", "OPEN", "FAIL", "PARTIAL")

# a measured row as signoff words it: "0.5337 pA (at most 1) at ff_1p32V_m40C; 14 values from 0 to 0.53, 2 outside"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURED = re.compile(
    rf"(?P<value>{NUMBER})(?: (?P<unit>\S+))? \((?P<limit>at least [^,()]+(?:, at most [^,()]+)?|at most [^,()]+|no limit)\)"
    rf" at (?P<where>.+?)(?:; (?P<count>\d+) values from (?P<least>{NUMBER}) to (?P<greatest>{NUMBER})"
    rf"(?:, (?P<outside>\d+) outside)?)?")
LOOKS_MEASURED = re.compile(r"\S+(?: \S+)? \((?:at least|at most|no limit)")
STRETCH_NOTE = re.compile(r"stretch row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<text>.*)")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class ReportError(BuildError):
    """A run folder that can't be reported, with the file and the problem named."""


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


@dataclasses.dataclass
class Row:
    """A spec row: its item (or stretch note), and its figures once values.csv is read."""
    name: str
    status: str
    text: str
    pending: str = None
    stretch: bool = False
    limit: str = ""
    unit: str = ""
    worst: str = ""
    where: str = ""
    count: int = 0
    netlists: set = dataclasses.field(default_factory=set)
    figures: dict = dataclasses.field(default_factory=dict)

    @property
    def measured(self):
        return bool(self.count)

    @property
    def result(self):
        if self.stretch:
            return f"stretch, {self.status}"
        return "open" if self.pending is not None and self.status != "pass" else self.status


@dataclasses.dataclass
class Run:
    """What names the run: the commit, its start and its wall time."""
    commit: str
    started: datetime.datetime
    seconds: int


# reading

def read_json(path):
    if not path.is_file():
        raise ReportError(f"{shown(path)}: no such file; run make corners first")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{shown(path)} can't be read as JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{shown(path)} holds no report object")

    for key, kind in (("version", str), ("name", str), ("verdict", str), ("not_run", list), ("checks", dict)):
        if key not in data:
            raise ReportError(f"{shown(path)} has no section {key}")
        if not isinstance(data[key], kind):
            raise ReportError(f"{shown(path)}: the section {key} is not a {kind.__name__}")
    if data["name"] != NAME:
        raise ReportError(f"{shown(path)} is a report of {data['name']}, not of {NAME}")
    if data["verdict"] not in VERDICTS:
        raise ReportError(f"{shown(path)} has the verdict {data['verdict']!r}, which is none of {', '.join(VERDICTS)}")

    for name, check in data["checks"].items():
        where = f"{shown(path)}: check {name}"
        if not isinstance(check, dict):
            raise ReportError(f"{where} is not an object")
        for key, kind in (("status", str), ("seconds", (int, float)), ("items", list), ("notes", list)):
            if not isinstance(check.get(key), kind):
                raise ReportError(f"{where} has no {key}")
        if check["status"] not in CHECK_STATUSES:
            raise ReportError(f"{where} has the status {check['status']!r}")
        for number, item in enumerate(check["items"], 1):
            if not (isinstance(item, dict) and isinstance(item.get("name"), str) and item.get("status") in STATUSES
                    and isinstance(item.get("text"), str) and isinstance(item.get("pending", ""), str)):
                raise ReportError(f"{where}: item {number} can't be read: {json.dumps(item)[:120]}")
        if not all(isinstance(note, str) for note in check["notes"]):
            raise ReportError(f"{where} has a note that is not text")
    if "spec" not in data["checks"]:
        raise ReportError(f"{shown(path)} has no spec check")
    return data


def measured(row, text, where):
    """Fills in the row's figures from signoff's words, or refuses words that look measured and don't read."""
    if not LOOKS_MEASURED.match(text):
        if row.status == "pass" or row.stretch and not row.status.startswith("not measured"):
            raise ReportError(f"{where}: the row {row.name} is {row.status} without a figure: {text}")
        return row
    match = MEASURED.fullmatch(text)
    if not match:
        raise ReportError(f"{where}: the row {row.name} can't be read: {text}")
    row.limit, row.unit = match["limit"], match["unit"] or ""
    row.worst, row.where = match["value"], match["where"]
    row.count = int(match["count"] or 1)
    return row


def spec_rows(data, path):
    """The rows of the spec check, in its order, with the stretch rows of its notes after them."""
    spec = data["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    rows = []
    for item in spec["items"]:
        # pending/ROW and ROW/schematic are no rows of their own, and run is a check that broke
        if "/" in item["name"] or item["name"] == "run":
            continue
        row = Row(item["name"], item["status"], item["text"], item.get("pending"))
        # a row without a layout yet has its figures in ROW/schematic
        source = items.get(f"{row.name}/schematic", item)
        rows.append(measured(row, source["text"], shown(path)))
    for note in spec["notes"]:
        match = STRETCH_NOTE.fullmatch(note)
        if match:
            row = Row(match["name"], match["status"], match["text"], stretch=True)
            rows.append(measured(row, match["text"], shown(path)))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise ReportError(f"{shown(path)} gives a spec row twice")
    return rows


def read_values(path, rows):
    """Each measured row's figures from values.csv, as {corner: [values]}; the corners in the file's order."""
    wanted = {row.name: row for row in rows if row.measured}
    if not wanted:
        return []
    if not path.is_file():
        raise ReportError(f"{shown(path)}: no such file, and the report gives {len(wanted)} measured rows")
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{shown(path)} can't be read: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{shown(path)} does not begin with the header {','.join(VALUES_HEADER)}")

    corners = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(VALUES_HEADER) or not words[1].strip():
            raise ReportError(f"{shown(path)}: line {number} can't be read: {','.join(words)}")
        name, where, text, _, netlist = words
        if name not in wanted:
            raise ReportError(f"{shown(path)}: line {number} gives the row {name}, which report.json does not measure")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{shown(path)}: line {number} gives {name} the value {text!r}")
        corner = where.split()[0]
        if corner not in corners:
            corners.append(corner)
        wanted[name].figures.setdefault(corner, []).append(value)
        wanted[name].netlists.add(netlist)

    for row in wanted.values():
        count = sum(map(len, row.figures.values()))
        if count != row.count:
            raise ReportError(f"{shown(path)} gives the row {row.name} {count} values, and report.json {row.count}")
    return corners


# writing

def cell(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


def figure(values):
    """One corner's figure, or the least and greatest of several (samples, or a value printed more than once)."""
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g} to {max(values):.5g} ({len(values)})"


def run_line(run):
    return (f"The run was `make corners` (signoff run {CONFIG}) at commit {run.commit}, started "
            f"{run.started:%Y-%m-%d %H:%M} UTC, and took {run.seconds} s of wall time.")


def report(data, rows, corners, run, run_dir):
    lines = [f"Generated by kadelo/corners.py (make corners) from {shown(run_dir / 'report.json')} and "
             f"{shown(run_dir / 'spec' / 'values.csv')}; rebuilt, not edited.",
             "",
             "# Signoff at the corners that CI does not run",
             "",
             f"signoff {data['version']} judged the library over the corners of {CONFIG}. {run_line(run)}",
             "",
             f"Verdict: **SIGNOFF {data['verdict']}** ({data['name']}).",
             ""]
    if data["not_run"]:
        lines += [f"Not run: {', '.join(data['not_run'])}.", ""]

    lines += ["## Checks", "", "| Check | Result | Items passed | Time (s) |", "| --- | --- | --- | --- |"]
    for name, check in data["checks"].items():
        passed = sum(item["status"] == "pass" for item in check["items"])
        lines.append(f"| {name} | {check['status']} | {passed} of {len(check['items'])} | {check['seconds']:.0f} |")
    notes = [(name, note) for name, check in data["checks"].items() for note in check["notes"]]
    if notes:
        lines += ["", "The checks noted:", ""]
        lines += [f"- {name}: {cell(note)}" for name, note in notes]

    lines += ["", "## Specification rows", "",
              "Each row's worst figure and where signoff found it.", "",
              "| Row | Result | Limit | Unit | Worst | Where | Values |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        if row.measured:
            lines.append(f"| {row.name} | {row.result} | {row.limit} | {row.unit} | {row.worst} | {cell(row.where)} "
                         f"| {row.count} |")
        else:
            lines.append(f"| {row.name} | {row.result} | | | not measured | | 0 |")

    measured_rows = [row for row in rows if row.measured]
    if measured_rows:
        lines += ["", "Figures at each corner, from values.csv. Where a corner has several values (mismatch samples), "
                  "the least and the greatest are given, with their count. A blank is a corner that the row leaves out.",
                  "",
                  "| Row | Limit | Unit | " + " | ".join(corners) + " |",
                  "| --- " * (3 + len(corners)) + "|"]
        for row in measured_rows:
            label = row.name + "".join(f" ({netlist})" for netlist in sorted(row.netlists - {"layout"}))
            lines.append(f"| {label} | {row.limit} | {row.unit} | "
                         + " | ".join(figure(row.figures.get(corner, [])) for corner in corners) + " |")

    missed = [(name, item) for name, check in data["checks"].items() for item in check["items"] if item["status"] != "pass"]
    lines += ["", "## Failing items", ""]
    if missed:
        lines += ["| Item | Result | What signoff says | Pending row |", "| --- | --- | --- | --- |"]
        for name, item in missed:
            result = "open" if "pending" in item else item["status"]
            lines.append(f"| {data['name']}:{name}:{item['name']} | {result} | {cell(item['text'])} "
                         f"| {cell(item.get('pending', 'none'))} |")
    else:
        lines.append("No item failed.")
    return "\n".join(lines) + "\n"


def commit():
    """The short commit, with "plus uncommitted changes" when a tracked file differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"git can't name the commit of {ROOT}: {error}") from None
    return head + " plus uncommitted changes" * bool(changed)


def write(run_dir, out, run):
    """Reads the run and writes the report in one rename, so that a refusal leaves the old one."""
    data = read_json(run_dir / "report.json")
    rows = spec_rows(data, run_dir / "report.json")
    corners = read_values(run_dir / "spec" / "values.csv", rows)
    text = report(data, rows, corners, run, run_dir)

    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=out.parent, prefix=f".{out.name}.", delete=False) as stream:
        temporary = Path(stream.name)
        try:
            stream.write(text)
        except BaseException:
            temporary.unlink()
            raise
    os.replace(temporary, out)
    return data["verdict"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the report of a make corners run")
    parser.add_argument("--run", default=str(RUN_DIR.relative_to(ROOT)), help="the signoff run's folder")
    parser.add_argument("--out", default=str(OUT.relative_to(ROOT)))
    parser.add_argument("--started", type=int, required=True, help="the run's start, in seconds since 1970")
    parser.add_argument("--seconds", type=int, required=True, help="the run's wall time")
    args = parser.parse_args(argv)
    if args.seconds < 0:
        parser.error("--seconds can't be negative")

    out = ROOT / args.out
    try:
        run = Run(commit(), datetime.datetime.fromtimestamp(args.started, datetime.timezone.utc), args.seconds)
        verdict = write(ROOT / args.run, out, run)
    except BuildError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    print(f"corners: SIGNOFF {verdict}; wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
