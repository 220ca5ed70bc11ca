"""Ring LVS: runs the kit's KLayout LVS, which extracts every MOS with its bulk, on each cell against its CDL."""

import argparse
import concurrent.futures
import os
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db

from kadelo import ROOT, BuildError, cdl, library, run_logged

DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
HEADER = "#%lvsdb-klayout"
TIMEOUT = 600
MATCH = db.NetlistCrossReference.Match
WARNED = db.NetlistCrossReference.MatchWithWarning
AMBIGUOUS = re.compile(r"Matching nets (\S+) vs\. (\S+) from an ambiguous group of nets")


def run(cell, build, folder, deck, python, timeout=TIMEOUT):
    """Runs the kit's LVS on one cell in folder/cell and returns the path of its LVS database."""
    run_dir = folder / cell
    run_dir.mkdir(parents=True, exist_ok=True)

    # stale results
    for old in [run_dir / f"{cell}.lvsdb", run_dir / f"{cell}.log", run_dir / f"{cell}_extracted.cir",
                *run_dir.glob("lvs_run_*.log")]:
        old.unlink(missing_ok=True)

    command = [python, str(deck), f"--layout={build / 'gds' / f'{cell}.gds'}", f"--netlist={build / 'cdl' / f'{cell}.cdl'}",
               f"--topcell={cell}", f"--run_dir={run_dir}"]
    code = run_logged(command, run_dir / "ring_lvs.log", run_dir, timeout)
    if code is None:
        raise BuildError(f"{cell}: the kit's LVS ran past {timeout:g} s and was stopped")

    # run_lvs.py exits 0 on a mismatch too, so a non-zero exit means the run itself failed
    if code != 0:
        raise BuildError(f"{cell}: the kit's LVS stopped with exit {code}; see {run_dir}/ring_lvs.log")
    report = run_dir / f"{cell}.lvsdb"
    if not report.is_file():
        raise BuildError(f"{cell}: the kit's LVS wrote no database {report.name}; see {run_dir}/ring_lvs.log")
    return report


def count(netlist):
    circuits = list(netlist.each_circuit())
    return len(circuits), sum(len(list(circuit.each_device())) for circuit in circuits)


def name(item):
    return "-" if item is None else item.expanded_name()


def judge(report, cell, devices):
    """("match" | "MISMATCH" | "no MOS", reason) from a cell's LVS database; devices is the count in its CDL."""
    report = Path(report)
    if not report.is_file():
        raise BuildError(f"{cell}: no LVS database at {report}")
    text = report.read_text(errors="replace")
    first = text.split("\n", 1)[0].strip()
    if first != HEADER:
        raise BuildError(f"{cell}: {report} is no KLayout LVS database")

    # KLayout's reader takes an empty or cut file without complaint, so every section is checked below
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise BuildError(f"{cell}: LVS database {report} can't be read: {error}") from error
    top = lvs.internal_top_cell()
    if top is None or top.name != cell:
        raise BuildError(f"{cell}: LVS database {report} is for {top.name if top else 'no cell'}")
    layout, schematic, xref = lvs.netlist(), lvs.reference, lvs.xref()
    if layout is None or schematic is None or xref is None:
        raise BuildError(f"{cell}: LVS database {report} lacks a netlist or the cross-reference")

    # cells without MOS
    # The kit's deck extracts no circuit from a layout without devices and calls it a mismatch, even for the
    # kit's own sg13g2_fill_1. Such a cell has no bulk to judge, so it passes only when nothing is extracted
    # on either side.
    layout_count, schematic_count = count(layout), count(schematic)
    if devices == 0:
        if layout_count == schematic_count == (0, 0) and xref.circuit_count() == 0:
            return "no MOS", "no device in the CDL or the layout, nothing compared"
        return "MISMATCH", (f"the CDL has no device, the database holds {layout_count[1]} layout and "
                            f"{schematic_count[1]} schematic devices")

    # cells with MOS
    pair = next((pair for pair in xref.each_circuit_pair()
                 if cell in (pair.first() and pair.first().name, pair.second() and pair.second().name)), None)
    if pair is None:
        raise BuildError(f"{cell}: LVS database {report} has no circuit pair for {cell}")
    # Symmetric nets, such as the middle nodes of the two stacks of a B A A B gate, are paired
    # by a choice that KLayout logs as a warning. Such a pair matches; any other warning does not.
    ambiguous = set(AMBIGUOUS.findall(text))
    faults = []
    for kind, pairs in (("device", xref.each_device_pair(pair)), ("net", xref.each_net_pair(pair)),
                        ("pin", xref.each_pin_pair(pair))):
        for item in pairs:
            chosen = kind == "net" and item.status() == WARNED and (name(item.first()), name(item.second())) in ambiguous
            if (item.status() != MATCH and not chosen) or item.first() is None or item.second() is None:
                faults.append(f"{kind} {name(item.first())}/{name(item.second())} {item.status()}")
    matched = sum(1 for item in xref.each_device_pair(pair) if item.status() == MATCH)
    if pair.status() == MATCH and not faults and matched:
        return "match", f"{matched} devices"
    return "MISMATCH", f"circuit {pair.status()}; " + ", ".join(faults or ["no device pairs"])


def check(cell, build, folder, deck, python, timeout=TIMEOUT):
    netlist = cdl.read(build / "cdl" / f"{cell}.cdl", cell)
    report = run(cell, build, folder, deck, python, timeout)
    return judge(report, cell, len(netlist.devices))


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the kit's KLayout LVS, bulk terminals and all, on every cell")
    parser.add_argument("--cells", nargs="+", help="cells to run (default: the whole library)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="LVS runs at a time (default: the cores)")
    parser.add_argument("--build", default=str(ROOT / "build"), help="folder holding gds/ and cdl/ (default: build)")
    parser.add_argument("--out", help="folder for the run folders (default: $SIGNOFF_DIR, else build/ring_lvs)")
    parser.add_argument("--deck", help="the kit's run_lvs.py (default: under $PDK_ROOT)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds a run may take")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a cell does not match")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be one or more")
    if args.timeout <= 0:
        parser.error("--timeout must be above zero")
    cells = args.cells or library()
    unknown = sorted(set(cells) - set(library()))
    if unknown:
        parser.error(f"not a cell of the library: {' '.join(unknown)}")

    # tools and views
    errors = []
    python = shutil.which(os.environ.get("PYTHON_EXE", ""))
    if not python:
        errors.append(f"PYTHON_EXE ({os.environ.get('PYTHON_EXE', 'not set')}) names no Python; "
                      "it must be one with the klayout module")
    if args.deck:
        deck = Path(args.deck)
    elif os.environ.get("PDK_ROOT"):
        deck = Path(os.environ["PDK_ROOT"]) / DECK
    else:
        deck = None
        errors.append("PDK_ROOT is not set and no --deck was given")
    if deck and not deck.is_file():
        errors.append(f"no LVS deck at {deck}")
    build = Path(args.build)
    for cell in cells:
        if not (build / "gds" / f"{cell}.gds").is_file():
            errors.append(f"{cell}: no GDS at {build / 'gds' / f'{cell}.gds'}; run make gds")
        if not (build / "cdl" / f"{cell}.cdl").is_file():
            errors.append(f"{cell}: no CDL at {build / 'cdl' / f'{cell}.cdl'}; run make cdl")
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1

    # runs
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ring_lvs")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {cell: pool.submit(check, cell, build, folder, deck, python, args.timeout) for cell in cells}
        for cell, future in futures.items():
            try:
                results[cell] = future.result()
            except BuildError as error:
                errors.append(f"{error} (run folder {folder / cell})")
            except OSError as error:
                errors.append(f"{cell}: {error} (run folder {folder / cell})")

    # verdicts
    for cell in cells:
        if cell in results:
            verdict, reason = results[cell]
            print(f"{cell:<10} {verdict:<8} {reason}")
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1
    no_mos = [cell for cell in cells if results[cell][0] == "no MOS"]
    mismatches = sum(1 for verdict, _ in results.values() if verdict == "MISMATCH")
    print(f"no MOS, so no bulk compared: {' '.join(no_mos) or 'none'}")
    print(f"no_mos = {len(no_mos)}")
    print(f"mismatches = {mismatches}")
    if args.strict and mismatches:
        failed = " ".join(cell for cell in cells if results[cell][0] == "MISMATCH")
        print(f"error: cells that do not match in the kit's LVS: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
