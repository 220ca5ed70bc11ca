"""Pre-emphasis path study: the block's pulse path over the study corners, at schematic level and
with the drawn cells as signoff extracts them."""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import os
import shutil
import sys
import tomllib
from pathlib import Path

from kadelo import ROOT, BuildError, cdl, spice

STUDY_DIR = ROOT / "studies" / "pulse_path"
OUT_DIR = ROOT / "build" / "studies" / "pulse_path"
EXTRACTED_DIR = spice.EXTRACTED_DIR

# every file whose change can move a figure of the report
INPUTS = ("kadelo/__init__.py", "cells/DLYP_X1/netlist.py", "cells/NAND2_X2/netlist.py",
          "cells/NOR2_X2/netlist.py", "cells/BUF_X2/netlist.py", "cells/INV_X1/netlist.py",
          "studies/pulse_path/cells/INV_X2/netlist.py", "studies/pulse_path/study.toml", "kadelo/devices.py",
          "kadelo/netlist.py", "kadelo/cdl.py", "kadelo/pulsepath.py", "kadelo/spice.py",
          "cells/DLYP_X1/stick.yaml", "cells/NAND2_X2/stick.yaml", "cells/NOR2_X2/stick.yaml",
          "cells/BUF_X2/stick.yaml", "kadelo/stick.py", "kadelo/layout.py", "kadelo/template.py")


Corner = spice.Corner

# study corners
CORNERS = (
    Corner("tt_1p20V_m40C", "tt", 1.20, -40),
    Corner("tt_1p20V_27C", "tt", 1.20, 27),
    Corner("tt_1p20V_125C", "tt", 1.20, 125),
    Corner("ss_1p08V_m40C", "ss", 1.08, -40),
    Corner("ss_1p08V_27C", "ss", 1.08, 27),
    Corner("ss_1p08V_125C", "ss", 1.08, 125),
    Corner("ff_1p32V_m40C", "ff", 1.32, -40),
    Corner("ss_1p08V_150C", "ss", 1.08, 150),
    Corner("sf_1p20V_m40C", "sf", 1.20, -40),
    Corner("fs_1p20V_125C", "fs", 1.20, 125),
)
CODES = ("00", "01", "10", "11")

# 6 Gb/s
UI_PS = 1e6 / 6000
RAMP_PS = 40.0
PORT_FF = 20.0

# Wire load of each net of the path, in fF. The routed block must stay under these
# (pulse_wire_load); the ports carry PORT_FF of output-stage gate on top.
WIRE_FF = {
    "din": 4.0,
    "y1": 2.0,
    "y2": 2.0,
    "y3": 3.0,
    "rise_g": 2.0,
    "fall_g": 2.0,
    "rise_n": 2.0,
    "fall": 2.0,
    "delay": 2.0,           # each net inside a data delay, where a design has one
}
PORTS = ("rise_n", "fall")
WAVES = ("din", "y1", "y2", "y3", "rise_n", "fall")
VECTORS = {net: f"v({net})" for net in WAVES}

# Edges of din in ps. Each window is long enough for code 00 at ss to settle before
# the next one. The 010 and 101 patterns hold din for one unit interval.
WINDOW_PS = 1200.0
EDGES = {
    "rise": 300.0,
    "fall": 1500.0,
    "p010": 2700.0,
    "p101": 5100.0,
}
STOP_PS = 6300.0

TARGETS = (
    # name, figure, sense, limit, unit
    ("code-11 wider port pulse", "fastest_width_ps", "max", 150.0, "ps"),
    ("narrowest port pulse", "width_min_ps", "min", 20.0, "ps"),
    ("lowest first-pulse peak", "peak_min_ratio", "min", 0.90, "of VDD"),
    ("lowest peak of both pulses", "both_min_ratio", "min", 0.90, "of VDD"),
    ("middle-stage least step", "step_min_ps", "min", 1.2, "ps"),
    ("chain least step", "chain_step_min_ps", "min_exclusive", 0.0, "ps"),
)


class StudyError(spice.SpiceError):
    """A run or a result that can't be used, with the corner and code named."""


@dataclasses.dataclass
class Design:
    """One sizing of the path: cell sizes as sized() arguments, which gate pin takes din,
    and the cells of a fixed delay from din to both gates' data pins and then to each one's."""
    name: str
    sizes: dict = dataclasses.field(default_factory=dict)
    nand_din: str = "A"
    nor_din: str = "A"
    data_delay: tuple = ()
    nand_delay: tuple = ()
    nor_delay: tuple = ()
    note: str = ""
    chain: tuple = ("DLYP_X1", "DLYP_X1", "DLYP_X1")
    extracted: tuple = ()  # cells taken from the netlists that signoff extract writes
    extracted_dir: str = "build/extracted"


# cells of the path, the cells a data delay may use, and the study's own driver
PATH_CELLS = ("DLYP_X1", "NAND2_X2", "NOR2_X2", "BUF_X2")
DELAY_CELLS = {"BUF_X2": False, "INV_X1": True}
DRIVER = "INV_X2"
DRIVER_DIR = STUDY_DIR / "cells"
DESIGN_KEYS = {"name", "sizes", "nand_din", "nor_din", "data_delay", "nand_delay", "nor_delay", "note", "chain"}
EXTRACTED_KEYS = {"name", "cells", "note", "folder"}

# the corner of the side-by-side table of schematic and extracted paths
SIDE_CORNER = "ss_1p08V_27C"
PATTERNS = (("p010", "rise_n", "fall"), ("p101", "fall", "rise_n"))
DELAY_KEYS = ("data_delay", "nand_delay", "nor_delay")


def pwl(vdd):
    """The driver's input, so that din follows EDGES through the inverting driver."""
    points = [(0.0, vdd)]

    def edge(start, level):
        points.append((start, vdd - level))
        points.append((start + RAMP_PS, level))

    # din levels: 0 before rise, 1 until fall, then the 010 and 101 patterns
    edge(EDGES["rise"], 0.0)
    edge(EDGES["fall"], vdd)
    edge(EDGES["p010"], 0.0)
    edge(EDGES["p010"] + UI_PS, vdd)
    edge(EDGES["p101"] - WINDOW_PS / 2, 0.0)
    edge(EDGES["p101"], vdd)
    edge(EDGES["p101"] + UI_PS, 0.0)
    points.append((STOP_PS, 0.0))
    return " ".join(f"{time:.3f}p {volts:.4g}" for time, volts in points)


def subckt(netlist):
    """A parsed CDL netlist as an ngspice subcircuit; the kit's MOS models are subcircuits.
    An extracted netlist goes in as it is."""
    if isinstance(netlist, spice.Extracted):
        return netlist.text.strip()
    lines = [f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    for device in netlist.devices.values():
        model = "sg13_lv_nmos" if device.kind == "n" else "sg13_lv_pmos"
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {model} "
                     f"w={device.width:g}u l={device.length:g}u ng=1 m=1")
    lines.append(".ends")
    return "\n".join(lines)


def call(name, netlist, pins):
    missing = [port for port in netlist.ports if port not in pins]
    if missing:
        raise BuildError(f"{netlist.cell}: the path study does not connect {', '.join(missing)}")
    return f"{name} {' '.join(pins[port] for port in netlist.ports)} {netlist.cell}"


def gate_pins(din_pin, data, chain):
    if din_pin not in ("A", "B"):
        raise BuildError(f"din goes to pin A or B of a pulse gate, not {din_pin}")
    other = "B" if din_pin == "A" else "A"
    return {din_pin: data, other: chain}


def deck(corner, code, netlists, design):
    """The path's ngspice deck at one corner and code."""
    rails = {"VDD": "vdd", "VSS": "0"}
    bits = {"B1": "b1", "B0": "b0"}
    stages = [("din", "y1"), ("y1", "y2"), ("y2", "y3")]
    lines = [f"* Pre-emphasis path, {corner.name}, code {code}, written by kadelo/pulsepath.py ({design.name})",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             ".include cells.sp",
             f".temp {corner.temp}",
             "",
             f"VDD vdd 0 {corner.vdd}",
             f"VB1 b1 0 {corner.vdd if code[0] == '1' else 0}",
             f"VB0 b0 0 {corner.vdd if code[1] == '1' else 0}",
             f"VIN in 0 PWL({pwl(corner.vdd)})",
             "",
             call("Xdrv", netlists[DRIVER], {"A": "in", "Y": "din", **rails})]
    for number, ((into, out), cell) in enumerate(zip(stages, design.chain), 1):
        pins = {"A": into, "Y": out, **rails, **(bits if cell == "DLYP_X1" else {})}
        lines.append(call(f"Xs{number}", netlists[cell], pins))
    data = {}
    shared = "din"
    for number, cell in enumerate(design.data_delay, 1):
        lines.append(call(f"Xdd{number}", netlists[cell], {"A": shared, "Y": f"dd{number}", **rails}))
        shared = f"dd{number}"
    for gate, delay in (("nand", design.nand_delay), ("nor", design.nor_delay)):
        net = shared
        for number, cell in enumerate(delay, 1):
            lines.append(call(f"Xd{gate}{number}", netlists[cell], {"A": net, "Y": f"d{gate}{number}", **rails}))
            net = f"d{gate}{number}"
        data[gate] = net
    lines += [call("Xnand", netlists["NAND2_X2"], {**gate_pins(design.nand_din, data["nand"], "y3"), "Y": "rise_g", **rails}),
              call("Xnor", netlists["NOR2_X2"], {**gate_pins(design.nor_din, data["nor"], "y3"), "Y": "fall_g", **rails}),
              call("Xbr", netlists["BUF_X2"], {"A": "rise_g", "Y": "rise_n", **rails}),
              call("Xbf", netlists["BUF_X2"], {"A": "fall_g", "Y": "fall", **rails}),
              ""]
    delay_nets = [f"dd{k}" for k in range(1, len(design.data_delay) + 1)]
    delay_nets += [f"d{gate}{k}" for gate, delay in (("nand", design.nand_delay), ("nor", design.nor_delay))
                   for k in range(1, len(delay) + 1)]
    lines += [f"Cw_{net} {net} 0 {load:g}f" for net, load in WIRE_FF.items() if net != "delay"]
    lines += [f"Cw_{net} {net} 0 {WIRE_FF['delay']:g}f" for net in delay_nets]
    lines += [f"Cp_{port} {port} 0 {PORT_FF:g}f" for port in PORTS]
    lines += ["",
              ".control",
              f"tran 1p {STOP_PS:g}p 0 2p",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "wrdata waves.txt " + " ".join(f"v({net})" for net in WAVES),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# measures

def measure(waves, vdd, where):
    """The figures of one run: delays, port pulse widths and pattern peaks."""
    time = waves["time"]
    half = vdd / 2

    def edge(net, rising, start, stop=None):
        stop = start + WINDOW_PS if stop is None else stop
        found = spice.crossing(time, waves[net], half, rising, start, stop)
        if found is None:
            sense = "rising" if rising else "falling"
            raise StudyError(f"{where}: the measure of {net} found no {sense} edge after {start:g} ps")
        return found

    figures = {}
    for name, rising in (("rise", True), ("fall", False)):
        start = EDGES[name]
        t_din = edge("din", rising, start)
        t_y1 = edge("y1", not rising, t_din)
        t_y2 = edge("y2", rising, t_y1)
        t_y3 = edge("y3", not rising, t_y2)
        figures[f"chain_{name}_ps"] = t_y3 - t_din
        # din rise makes the middle stage's output rise
        figures[f"middle_{'rise' if rising else 'fall'}_ps"] = t_y2 - t_y1

        # the pulse of the port that this edge fires; a pulse that never reaches 50 % is 0 ps wide
        port = "rise_n" if rising else "fall"
        low_pulse = port == "rise_n"
        front = spice.crossing(time, waves[port], half, not low_pulse, t_din, start + WINDOW_PS)
        back = None if front is None else spice.crossing(time, waves[port], half, low_pulse, front, start + WINDOW_PS)
        if front is not None and back is None:
            raise StudyError(f"{where}: the pulse at {port} after the {name} of din does not end inside its window")
        figures[f"width_{port}_ps"] = 0.0 if front is None else back - front

    # Each pattern's bit fires one port's pulse, which the bit's end cuts after one unit
    # interval. The other port's pulse after the bit's end is kept as a return figure.
    for name, port, other in (("p010", "rise_n", "fall"), ("p101", "fall", "rise_n")):
        start = EDGES[name]
        for net, figure in ((port, f"peak_{port}_ratio"), (other, f"return_{other}_ratio")):
            value = spice.extreme(time, waves[net], start, start + WINDOW_PS, greatest=net == "fall")
            if value is None:
                raise StudyError(f"{where}: the measure of {net} has no points in the {name[1:]} pattern")
            figures[figure] = (vdd - value) / vdd if net == "rise_n" else value / vdd
    return figures


# runs

def run_one(run_dir, text, init, vdd, where, ngspice="ngspice"):
    """Runs one deck in its own folder and returns its figures."""
    (Path(run_dir) / "figures.json").unlink(missing_ok=True)
    spice.run(run_dir, text, init, where, name="path", outputs=("waves.txt",), ngspice=ngspice)
    figures = measure(spice.read_waves(run_dir / "waves.txt", where, VECTORS), vdd, where)
    (run_dir / "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    (run_dir / "waves.txt").unlink()
    return figures


def netlists_for(design, folder, extracted_dir=None):
    """CDL of each cell at the design's sizes, through the project's CDL writer, parsed back;
    the design's extracted cells then come from the netlists that signoff extract wrote."""
    from kadelo import netlist as writer

    found = {}
    for cell in sorted(set(PATH_CELLS).union(design.chain, design.data_delay, design.nand_delay, design.nor_delay)):
        sizes = design.sizes.get(cell, {})
        text = writer.cdl_text(cell, sizes=sizes)
        (folder / f"{cell}.cdl").write_text(text)
        found[cell] = cdl.parse(text, cell)
    use_extracted(found, design.extracted, folder, extracted_dir or ROOT / design.extracted_dir)
    text = writer.cdl_text(DRIVER, DRIVER_DIR)
    (folder / f"{DRIVER}.cdl").write_text(text)
    found[DRIVER] = cdl.parse(text, DRIVER)
    return found


def use_extracted(netlists, cells, folder, extracted_dir=EXTRACTED_DIR):
    """Puts the extracted netlist of each of cells in place of its CDL, and a copy in folder."""
    for cell in cells:
        found = spice.read_extracted(cell, extracted_dir)
        if found.ports != netlists[cell].ports:
            raise BuildError(f"{cell}: the extracted netlist's ports {found.ports} are not the CDL's")
        netlists[cell] = found
        (Path(folder) / f"{cell}.spice").write_text(found.text)


def run_design(design, out, workers, pdk_root, corners=CORNERS, ngspice="ngspice"):
    """Every corner and code of one design; returns {corner: {code: figures}}."""
    out.mkdir(parents=True, exist_ok=True)
    netlists = netlists_for(design, out)
    (out / "cells.sp").write_text("\n\n".join(subckt(netlist) for netlist in netlists.values()) + "\n")
    init = spice.spiceinit(pdk_root)

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for corner in corners:
            for code in CODES:
                run_dir = out / corner.name / code
                run_dir.mkdir(parents=True, exist_ok=True)
                shutil.copy(out / "cells.sp", run_dir / "cells.sp")
                where = f"{design.name}, {corner.name} code {code}"
                jobs[pool.submit(run_one, run_dir, deck(corner, code, netlists, design), init, corner.vdd,
                                 where, ngspice)] = where
        failures = []
        for job in concurrent.futures.as_completed(jobs):
            try:
                job.result()
            except BuildError as error:
                failures.append(str(error))
    if failures:
        raise StudyError("\n".join(sorted(failures)))
    return collect(out, corners)


def collect(out, corners=CORNERS):
    """Reads back the figures of every corner and code of a finished run."""
    results = {}
    for corner in corners:
        for code in CODES:
            path = out / corner.name / code / "figures.json"
            if not path.is_file():
                raise StudyError(f"{corner.name} code {code}: no result in {path.parent}")
            try:
                results.setdefault(corner.name, {})[code] = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise StudyError(f"{corner.name} code {code}: {path} can't be read: {error}") from None
    return results


# figures over the corners

FIGURE_NAMES = ("chain_rise_ps", "chain_fall_ps", "middle_rise_ps", "middle_fall_ps",
                "width_rise_n_ps", "width_fall_ps", "peak_rise_n_ratio", "peak_fall_ratio",
                "return_rise_n_ratio", "return_fall_ratio")


def check_complete(results, corners=CORNERS):
    for corner in corners:
        if corner.name not in results:
            raise StudyError(f"{corner.name} code {CODES[0]}: no result for this corner")
        for code in CODES:
            figures = results[corner.name].get(code)
            if figures is None:
                raise StudyError(f"{corner.name} code {code}: no result")
            missing = [name for name in FIGURE_NAMES if name not in figures]
            if missing:
                raise StudyError(f"{corner.name} code {code}: the measure {missing[0]} is missing")


def steps(delays):
    """Steps between neighbouring codes, slower code first: positive when in order."""
    return [delays[CODES[k]] - delays[CODES[k + 1]] for k in range(len(CODES) - 1)]


def summary(results, corners=CORNERS):
    """Each target's figure at each corner, and the worst over the corners with where it was found."""
    check_complete(results, corners)
    per_corner = {}
    for corner in corners:
        codes = results[corner.name]
        widths = {code: [codes[code]["width_rise_n_ps"], codes[code]["width_fall_ps"]] for code in CODES}
        peaks = [codes[code][f"peak_{port}_ratio"] for code in CODES for port in PORTS]
        fastest = max(widths["11"])
        per_corner[corner.name] = {
            "fastest_width_ps": fastest,
            "width_min_ps": min(min(pair) for pair in widths.values()),
            "width_max_ps": max(max(pair) for pair in widths.values()),
            "peak_min_ratio": min(peaks),
            "return_min_ratio": min(codes[code][f"return_{port}_ratio"] for code in CODES for port in PORTS),
            "both_min_ratio": min(min(pair) for code in CODES for pair in pattern_peaks(codes[code]).values()),
            "rate_gbps": 1000.0 / fastest if fastest > 0 else None,
            "fit_codes": [code for code in reversed(CODES) if all(0 < width <= UI_PS for width in widths[code])],
            "step_min_ps": min(min(steps({code: codes[code][f"middle_{edge}_ps"] for code in CODES}))
                               for edge in ("rise", "fall")),
            "chain_step_min_ps": min(min(steps({code: codes[code][f"chain_{edge}_ps"] for code in CODES}))
                                     for edge in ("rise", "fall")),
        }
    worst = {}
    for name, figure, sense, limit, unit in TARGETS:
        values = [(per_corner[corner.name][figure], corner.name) for corner in corners]
        value, where = max(values) if sense == "max" else min(values)
        if sense == "max":
            met = value <= limit
        elif sense == "min":
            met = value >= limit
        else:
            met = value > limit
        worst[figure] = {"value": value, "corner": where, "met": met}
    return per_corner, worst


def pattern_peaks(figures):
    """The peaks of the two pulses of each pattern, the one that the bit's first edge fires first."""
    return {pattern: (figures[f"peak_{port}_ratio"], figures[f"return_{other}_ratio"])
            for pattern, port, other in PATTERNS}


def peak_misses(results, limit=0.90, corners=CORNERS):
    """Every corner, code and pattern where either pulse peaks under limit, with both peaks."""
    found = []
    for corner in corners:
        for code in CODES:
            for pattern, (first, second) in pattern_peaks(results[corner.name][code]).items():
                if min(first, second) < limit:
                    found.append((corner.name, code, pattern[1:], first, second))
    return found


def planted_swaps(shipped, planted, corners=CORNERS):
    """Codes 01 and 10 of the whole chain after a rising input, at the shipped and planted sizes,
    with the planted middle stage's step between them on each output edge."""
    rows = []
    for corner in corners:
        before = shipped[corner.name]["01"]["chain_rise_ps"] - shipped[corner.name]["10"]["chain_rise_ps"]
        codes = planted[corner.name]
        after = codes["01"]["chain_rise_ps"] - codes["10"]["chain_rise_ps"]
        middle = {edge: codes["01"][f"middle_{edge}_ps"] - codes["10"][f"middle_{edge}_ps"] for edge in ("rise", "fall")}
        verdict = "swap" if after <= 0 else ("closer" if after < before else "no closer")
        rows.append((corner.name, before, after, verdict, middle))
    return rows


# report

def corner_table(corner, codes, suffix=""):
    lines = [f"### {corner.name}{suffix}", "",
             "| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) "
             "| rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 "
             "| Both pulses at least 0.90 |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for code in CODES:
        f = codes[code]
        short = [pattern[1:] for pattern, pair in pattern_peaks(f).items() if min(pair) < 0.90]
        lines.append(f"| {code} | {f['chain_rise_ps']:.1f} | {f['chain_fall_ps']:.1f} | {f['middle_rise_ps']:.2f} "
                     f"| {f['middle_fall_ps']:.2f} | {f['width_rise_n_ps']:.1f} | {f['width_fall_ps']:.1f} "
                     f"| {f['peak_rise_n_ratio']:.3f} | {f['peak_fall_ratio']:.3f} | {f['return_fall_ratio']:.3f} "
                     f"| {f['return_rise_n_ratio']:.3f} | {'no, ' + ' and '.join(short) if short else 'yes'} |")
    return lines


def format_rate(rate):
    return "no pulse" if rate is None else f"{rate:.2f}"


def format_codes(codes):
    return ", ".join(codes) if codes else "none"


def summary_table(results, per_corner, corners=CORNERS):
    """One line for each corner: the chain at codes 11 and 00 after a rising din, each target's figure,
    the highest data rate at which the code-11 pulse fits one unit interval, and the codes whose
    pulses fit one unit interval at 6 Gb/s."""
    lines = ["| Corner | Chain, code 11 (ps) | Chain, code 00 (ps) | Wider code-11 pulse (ps) | Narrowest pulse (ps) "
             "| Widest pulse (ps) | Lowest first-pulse peak | Lowest peak of both pulses | Middle least step (ps) "
             "| Chain least step (ps) | Highest rate, code 11 (Gb/s) | Codes within one UI at 6 Gb/s |",
             "|" + " --- |" * 12]
    for corner in corners:
        codes, entry = results[corner.name], per_corner[corner.name]
        lines.append(f"| {corner.name} | {codes['11']['chain_rise_ps']:.1f} | {codes['00']['chain_rise_ps']:.1f} "
                     f"| {entry['fastest_width_ps']:.1f} | {entry['width_min_ps']:.1f} | {entry['width_max_ps']:.1f} "
                     f"| {entry['peak_min_ratio']:.3f} | {entry['both_min_ratio']:.3f} | {entry['step_min_ps']:.2f} "
                     f"| {entry['chain_step_min_ps']:.2f} | {format_rate(entry['rate_gbps'])} "
                     f"| {format_codes(entry['fit_codes'])} |")
    return lines


SIDE_ROWS = (
    ("Chain, code 11, din rise (ps)", lambda codes, entry: f"{codes['11']['chain_rise_ps']:.1f}"),
    ("Chain, code 00, din rise (ps)", lambda codes, entry: f"{codes['00']['chain_rise_ps']:.1f}"),
    ("Wider code-11 pulse (ps)", lambda codes, entry: f"{entry['fastest_width_ps']:.1f}"),
    ("Narrowest pulse (ps)", lambda codes, entry: f"{entry['width_min_ps']:.1f}"),
    ("Widest pulse (ps)", lambda codes, entry: f"{entry['width_max_ps']:.1f}"),
    ("Lowest first-pulse peak", lambda codes, entry: f"{entry['peak_min_ratio']:.3f}"),
    ("Lowest peak of both pulses", lambda codes, entry: f"{entry['both_min_ratio']:.3f}"),
    ("Middle least step (ps)", lambda codes, entry: f"{entry['step_min_ps']:.2f}"),
    ("Chain least step (ps)", lambda codes, entry: f"{entry['chain_step_min_ps']:.2f}"),
    ("Highest rate, code 11 (Gb/s)", lambda codes, entry: format_rate(entry["rate_gbps"])),
    ("Codes within one UI at 6 Gb/s", lambda codes, entry: format_codes(entry["fit_codes"])),
)


def side_table(columns, corner=SIDE_CORNER):
    """The figures of one corner for several runs side by side; columns are (heading, results, per_corner)."""
    lines = ["| Figure | " + " | ".join(heading for heading, *_ in columns) + " |", "|" + " --- |" * (1 + len(columns))]
    for label, show in SIDE_ROWS:
        lines.append(f"| {label} | " + " | ".join(show(results[corner], per_corner[corner])
                                                for _, results, per_corner in columns) + " |")
    return lines


def misses_table(misses, limit=0.90):
    if not misses:
        return [f"Both pulses of every pattern peak at {limit:.2f} of VDD or more at every corner and code."]
    return [f"| Corner | Code | Pattern | First pulse | Second pulse |", "| --- | --- | --- | --- | --- |",
            *(f"| {corner} | {code} | {pattern} | {first:.3f} | {second:.3f} |"
              for corner, code, pattern, first, second in misses)]


def format_value(figure, value):
    return f"{value:.3f}" if figure.endswith("ratio") else f"{value:.2f}" if figure.startswith(("step", "chain")) else f"{value:.1f}"


def targets_table(worst):
    lines = ["| Target | Limit | Worst | Corner | Met |", "| --- | --- | --- | --- | --- |"]
    for name, figure, sense, limit, unit in TARGETS:
        entry = worst[figure]
        bound = {"max": "at most", "min": "at least", "min_exclusive": "above"}[sense]
        lines.append(f"| {name} | {bound} {limit:g} {unit} | {format_value(figure, entry['value'])} "
                     f"| {entry['corner']} | {'yes' if entry['met'] else 'no'} |")
    return lines


def tried_row(design, worst):
    cells = [design.name]
    for _, figure, _, _, _ in TARGETS:
        entry = worst[figure]
        mark = "" if entry["met"] else f", miss at {entry['corner']}"
        cells.append(f"{format_value(figure, entry['value'])}{mark}")
    cells.append(design.note)
    return "| " + " | ".join(cells) + " |"


def tried_header():
    names = [name for name, *_ in TARGETS]
    return ["| Sizes | " + " | ".join(names) + " | Change |", "|" + " --- |" * (len(names) + 2)]


def design(entry, where):
    """A Design from one table of the study file."""
    unknown = set(entry) - DESIGN_KEYS
    if unknown or "name" not in entry:
        raise BuildError(f"{where}: an entry has no name or unknown keys {sorted(unknown)}")
    bad = set(entry.get("sizes", {})) - set(PATH_CELLS)
    if bad:
        raise BuildError(f"{where}: {entry['name']} resizes {sorted(bad)}, which are not cells of the path")
    for key in DELAY_KEYS:
        unknown = [cell for cell in entry.get(key, []) if cell not in DELAY_CELLS]
        if unknown:
            raise BuildError(f"{where}: {entry['name']} has {unknown[0]} in {key}, not one of {', '.join(DELAY_CELLS)}")
    for gate in ("nand_delay", "nor_delay"):
        cells = [*entry.get("data_delay", []), *entry.get(gate, [])]
        if sum(DELAY_CELLS[cell] for cell in cells) % 2:
            raise BuildError(f"{where}: {entry['name']} inverts the data of a pulse gate in its delay")
    chain = tuple(entry.get("chain", Design.chain))
    if len(chain) != 3 or chain[1] != "DLYP_X1" or set(chain) - {"DLYP_X1", "INV_X1"}:
        raise BuildError(f"{where}: the chain of {entry['name']} is three stages of DLYP_X1 or INV_X1 "
                         f"with DLYP_X1 in the middle, not {list(chain)}")
    return Design(entry["name"], entry.get("sizes", {}), entry.get("nand_din", "A"), entry.get("nor_din", "A"),
                  *(tuple(entry.get(key, ())) for key in DELAY_KEYS), entry.get("note", ""), chain)


def read_study(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BuildError(f"{path} can't be read: {error}") from None


def load_study(path):
    """The shipped design, which takes its sizes from the netlists, and the tried ones."""
    path = Path(path)
    data = read_study(path)
    if "shipped" not in data:
        raise BuildError(f"{path}: no [shipped] table")
    if "sizes" in data["shipped"]:
        raise BuildError(f"{path}: the shipped design takes its sizes from the cells' netlists, not from sizes")
    shipped = design(data["shipped"], path)
    tried = [design(entry, path) for entry in data.get("tried", [])]
    return shipped, tried


def load_extracted(path, shipped):
    """The shipped design once for each [[extracted]] table of the study file, with the cells it
    names taken from the extracted netlists in its folder; the first is the study's extracted path."""
    entries = read_study(path).get("extracted", [])
    if not isinstance(entries, list):
        raise BuildError(f"{path}: extracted must be an array of tables, [[extracted]]")
    found = []
    for entry in entries:
        unknown = set(entry) - EXTRACTED_KEYS
        cells = entry.get("cells")
        if unknown or "name" not in entry or not isinstance(cells, list) or not cells:
            raise BuildError(f"{path}: [[extracted]] needs a name and a list of cells, and has no other keys "
                             f"than {', '.join(sorted(EXTRACTED_KEYS))} (found {sorted(unknown)})")
        bad = [cell for cell in cells if cell not in PATH_CELLS]
        if bad:
            raise BuildError(f"{path}: [[extracted]] names {bad[0]}, which is not a cell of the path")
        found.append(dataclasses.replace(shipped, name=entry["name"], note=entry.get("note", ""), extracted=tuple(cells),
                                         extracted_dir=entry.get("folder", Design.extracted_dir)))
    return found


def planted(shipped):
    """The shipped design with the B0 NMOS footer finger widened to a full device row."""
    sizes = {cell: dict(values) for cell, values in shipped.sizes.items()}
    sizes.setdefault("DLYP_X1", {})["b0_n"] = 0.98
    return dataclasses.replace(shipped, name=f"{shipped.name}, B0 NMOS finger 0.98 um", sizes=sizes)


def print_corners(results, corners, file=sys.stdout):
    for corner in corners:
        print("\n".join(corner_table(corner, results[corner.name])) + "\n", file=file)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the pre-emphasis path study")
    parser.add_argument("--study", default=STUDY_DIR / "study.toml", type=Path)
    parser.add_argument("--out", default=OUT_DIR, type=Path)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only", choices=("shipped", "planted", "tried", "extracted"), action="append",
                        help="run only these parts (all by default)")
    parser.add_argument("--tried", action="append", metavar="NAME", help="run only the tried entries so named")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    parts = args.only or ["shipped", "planted", "tried", "extracted"]
    try:
        inputs = inputs_table()
        shipped, tried = load_study(args.study)
        extracted = load_extracted(args.study, shipped)
        if args.tried:
            unknown = sorted(set(args.tried) - {entry.name for entry in tried})
            if unknown:
                raise BuildError(f"{args.study} has no tried entry named {unknown[0]}")
            tried = [entry for entry in tried if entry.name in args.tried]
        found = {}
        for part, designs in (("shipped", [shipped]), ("planted", [planted(shipped)]), ("tried", tried),
                              ("extracted", extracted)):
            if part not in parts:
                continue
            for number, entry in enumerate(designs):
                folder = args.out / part / (str(number) if part in ("tried", "extracted") else "")
                results = run_design(entry, folder, args.workers, pdk_root)
                per_corner, worst = summary(results)
                found.setdefault(part, []).append((entry, results, per_corner, worst))
                print(f"## {entry.name}\n")
                print_corners(results, CORNERS)
                print("\n".join(targets_table(worst)) + "\n")
                sys.stdout.flush()
        write_report(found, args.out / "pulse_path.md", inputs, extracted_table(found))
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def sizes_table(folder):
    """Device widths of the cells of a run, from the CDL that the run wrote."""
    lines = ["| Cell | Device | Gate | Drain | Source | W (um) |", "| --- | --- | --- | --- | --- | --- |"]
    for cell in (*PATH_CELLS, DRIVER):
        netlist = cdl.read(folder / f"{cell}.cdl", cell)
        lines += [f"| {cell} | {device.name} | {device.gate} | {device.drain} | {device.source} | {device.width:g} |"
                  for device in netlist.devices.values()]
    return lines


def fingerprints(root=ROOT):
    """The first 16 hex digits of the SHA-256 of each input file."""
    found = {}
    for name in INPUTS:
        path = Path(root) / name
        if not path.is_file():
            raise BuildError(f"the study's input {name} is missing")
        found[name] = digest(path)
    return found


def digest(path):
    """The first 16 hex digits of a file's SHA-256."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def inputs_table(root=ROOT):
    return ["| Input | SHA-256, first 16 digits |", "| --- | --- |",
            *(f"| {name} | {digest} |" for name, digest in fingerprints(root).items())]


def read_inputs(text):
    """The input table of a written report, as {file: digest}."""
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 2 and cells[0] in INPUTS:
            found[cells[0]] = cells[1]
    return found


def extracted_table(found, root=ROOT):
    """The SHA-256 of each extracted netlist that a run of this report read."""
    paths = sorted({f"{entry.extracted_dir}/{cell}.spice" for entries in found.values() for entry, *_ in entries
                    for cell in entry.extracted})
    if not paths:
        return []
    return ["| Extracted netlist | SHA-256, first 16 digits |", "| --- | --- |",
            *(f"| {path} | {digest(Path(root) / path)} |" for path in paths)]


def compare_table(schematic, extracted, corners=CORNERS):
    """Each target's figure at each corner, at schematic level and extracted."""
    lines = ["| Corner | " + " | ".join(f"{name}, schematic | extracted" for name, *_ in TARGETS) + " |",
             "|" + " --- |" * (1 + 2 * len(TARGETS))]
    for corner in corners:
        cells = [corner.name]
        for _, figure, *_ in TARGETS:
            cells += [format_value(figure, schematic[corner.name][figure]),
                      format_value(figure, extracted[corner.name][figure])]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def write_report(found, path, inputs, extracted_inputs=()):
    lines = ["# Pre-emphasis path study", "",
             "Written by kadelo/pulsepath.py (make pulse-path) from these inputs, with the kit's ngspice "
             "models and one ngspice thread for each run. Every cell is at schematic level except where a "
             "section says it is extracted.", "",
             *inputs, "", *extracted_inputs, ""]
    if "shipped" in found:
        entry, results, per_corner, worst = found["shipped"][0]
        lines += ["## Shipped design", "",
                  f"din drives pin {entry.nand_din} of NAND2_X2 and pin {entry.nor_din} of NOR2_X2, and the chain is "
                  f"{', '.join(entry.chain)}.", "", *sizes_table(path.parent / "shipped"), "", *targets_table(worst), "",
                  "### Every corner", "", *summary_table(results, per_corner), ""]
        for corner in CORNERS:
            lines += corner_table(corner, results[corner.name]) + [""]
    if "planted" in found and "shipped" in found:
        shipped_results = found["shipped"][0][1]
        entry, results, _, _ = found["planted"][0]
        lines += ["## B0 NMOS finger at 0.98 um", "",
                  "Delay of code 01 minus that of code 10, in ps. A negative chain figure means that the codes "
                  "changed places in the whole chain after a rising din.", "",
                  "| Corner | Chain, shipped | Chain, planted | Codes 01 and 10 | Middle, out rise, planted "
                  "| Middle, out fall, planted |", "| --- | --- | --- | --- | --- | --- |"]
        for corner, before, after, verdict, middle in planted_swaps(shipped_results, results):
            lines.append(f"| {corner} | {before:.2f} | {after:.2f} | {verdict} | {middle['rise']:.2f} "
                         f"| {middle['fall']:.2f} |")
        lines.append("")
    if "extracted" in found:
        entry, results, per_corner, worst = found["extracted"][0]
        lines += ["## Extracted path", "",
                  f"The shipped design with {', '.join(entry.extracted)} taken from the netlists in "
                  f"{entry.extracted_dir} ({entry.name}). {entry.note}".strip(), "", *targets_table(worst), "",
                  "### Every corner, extracted", "", *summary_table(results, per_corner), "",
                  "### Pattern peaks under 0.90 of VDD, extracted", "", *misses_table(peak_misses(results)), ""]
        columns = [("Schematic", *found["shipped"][0][1:3])] if "shipped" in found else []
        columns += [(other.name, other_results, other_per_corner)
                    for other, other_results, other_per_corner, _ in found["extracted"][1:]]
        if columns:
            lines += [f"### Schematic and extracted at {SIDE_CORNER}", "",
                      *side_table([*columns, (entry.name, results, per_corner)]), ""]
        if "shipped" in found:
            lines += ["### Schematic and extracted at every corner", "",
                      *compare_table(found["shipped"][0][2], per_corner), ""]
        for corner in CORNERS:
            lines += corner_table(corner, results[corner.name], ", extracted") + [""]
    if "tried" in found:
        lines += ["## Tried sizes", "", "Each figure is the worst over the ten corners.", "", *tried_header()]
        rows = found.get("shipped", []) + found["tried"]
        lines += [tried_row(entry, worst) for entry, _, _, worst in rows]
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
