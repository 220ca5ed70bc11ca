"""ngspice on the kit's models: extracted netlists in, runs, wrdata waveforms and their measures."""

import dataclasses
import os
import tomllib
from pathlib import Path

from kadelo import ROOT, BuildError, run_logged

EXTRACTED_DIR = ROOT / "build" / "extracted"


class SpiceError(BuildError):
    """A run or a result that can't be used, with the run named."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits):
    """The corners of a limits file of the specification, in its order."""
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BuildError(f"the corners of {path} can't be read: {error}") from None
    found = []
    for entry in data.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise BuildError(f"a corner of {path} has no {missing[0]}: {entry}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not found:
        raise BuildError(f"{path} names no corner")
    return found


def spiceinit(pdk_root):
    """The kit's .spiceinit, held to one thread for each ngspice run."""
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise BuildError(f"no ngspice set-up of the kit at {kit}; is PDK_ROOT right?")
    return kit.read_text() + "\n* one thread for each ngspice run\nset num_threads=1\n"


@dataclasses.dataclass(frozen=True)
class Extracted:
    """A cell's extracted netlist, kept as signoff wrote it."""
    cell: str
    ports: list
    text: str


def read_extracted(cell, folder=EXTRACTED_DIR):
    """The one subcircuit of a netlist that signoff extract wrote."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BuildError(f"{cell}: no extracted netlist at {path}; run signoff extract signoff/kadelo.toml {cell}")
    text = path.read_text()
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    ends = [line for line in text.splitlines() if line.strip().lower() in (".ends", f".ends {cell.lower()}")]
    if len(heads) != 1 or len(ends) != 1 or len(heads[0]) < 2 or heads[0][1] != cell:
        raise BuildError(f"{cell}: {path} must hold exactly one subcircuit, {cell}")
    return Extracted(cell, heads[0][2:], text)


def run(run_dir, text, init, where, name="deck", outputs=(), ngspice="ngspice", timeout=None):
    """Runs one deck in its own folder as NAME.sp, with its log in NAME.log.

    The files in outputs are deleted first, so that a run which writes nothing
    can't be read back with an older run's results. A run past timeout seconds fails.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in (*outputs, f"{name}.log"):
        (run_dir / old).unlink(missing_ok=True)
    (run_dir / ".spiceinit").write_text(init)
    (run_dir / f"{name}.sp").write_text(text)

    # the kit's .spiceinit finds its compiled models through PDK
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        code = run_logged([ngspice, "-b", f"{name}.sp"], run_dir / f"{name}.log", run_dir, timeout, env)
    except OSError as error:
        raise SpiceError(f"{where}: ngspice can't be started: {error}") from None
    if code is None:
        raise SpiceError(f"{where}: ngspice ran past {timeout:g} s and was stopped; see {run_dir}/{name}.log")
    if code != 0:
        raise SpiceError(f"{where}: ngspice stopped with exit {code}; see {run_dir}/{name}.log")


def read_waves(path, where, vectors):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    vectors maps each wanted key to its column name, such as {"din": "v(din)"}.
    Returns the time in ps under "time" and each wanted column under its key.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{where}: ngspice wrote no waveforms ({path})")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise SpiceError(f"{where}: line {number} of {path.name} has {len(words)} values for {len(header)} columns")
        try:
            for name, word in zip(header, words):
                columns[name].append(float(word))
        except ValueError:
            raise SpiceError(f"{where}: line {number} of {path.name} can't be read: {line.strip()}") from None
    if "time" not in columns or len(columns["time"]) < 2:
        raise SpiceError(f"{where}: {path.name} holds no transient")

    waves = {"time": [time * 1e12 for time in columns["time"]]}
    for key, column in vectors.items():
        if column not in columns:
            raise SpiceError(f"{where}: the measure of {key} is missing from {path.name}")
        waves[key] = columns[column]
    return waves


def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop) at which values cross level in the given sense, or None."""
    for k in range(1, len(time)):
        if time[k] < start:
            continue
        if time[k - 1] >= stop:
            break
        low, high = values[k - 1], values[k]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            found = time[k - 1] + (level - low) * (time[k] - time[k - 1]) / (high - low)
            if start <= found < stop:
                return found
    return None


def extreme(time, values, start, stop, greatest):
    """The greatest or least value at the points in [start, stop), or None where there are none."""
    inside = [value for moment, value in zip(time, values) if start <= moment < stop]
    if not inside:
        return None
    return max(inside) if greatest else min(inside)
