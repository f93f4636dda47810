import argparse
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cahdel import model
from cahdel.spice import ROOT, SimulationError, figures, require

PROCESSES = ("tt", "ss", "ff")
POINTS = ("nominal", "slow", "fast")

# The specification's supply and temperature ranges, and each corner's own point
SLOW = (1.71, 125.0)
FAST = (1.89, -40.0)
NOMINAL = {"tt": (1.8, 25.0), "ss": SLOW, "ff": FAST}

FOLDER = ROOT / "tests" / "cases"
HEADER = """\
# {command}
# Made from the runs of `signoff sim signoff/cahdel.toml blocks line --corner P --at vdd=V --at temp=C`
# at each point below (the corner's own supply and temperature need no --at). Delays in ps.
# forward_ps is ref_in to the far leaf at coarse 0 and fine 0: the line bench's ref_in to fine line
# output (delay_code0_ps) plus the blocks bench's fine line output to far leaf through one spine
# segment and the leaf (spine_delay_ps). coarse_ps holds the delay to each tap less tap 0 and
# fine_ps the delay at each fine code less code 0, both from the fine bench that the blocks bench runs.
"""


@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float
    tables: model.Tables


# RUNS

def conditions(deck):
    text = deck.read_text()
    process = re.search(r"corners/(\w+)\.spice", text)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param vdd=(\S+)", text, re.MULTILINE)
    if not (process and temp and vdd):
        raise SimulationError(f"{deck}: no corner, .temp or vdd")
    return process.group(1), round(float(vdd.group(1)), 3), round(float(temp.group(1)), 1)


def _figures(log):
    if not log.is_file():
        raise SimulationError(f"{log} is missing")
    return figures(log.read_text())


def scan(folders):
    """Figures of every blocks and line run under the signoff output folders, by (process, vdd, temp)."""
    found = {}
    for folder in map(Path, folders):
        runs = sorted(folder.glob("spec/blocks/*/header.spice")) + sorted(folder.glob("spec/line/*/run.sp"))
        if not runs:
            raise SimulationError(f"{folder} holds no blocks or line run")
        for deck in runs:
            key = conditions(deck)
            entry = found.setdefault(key, {})
            if deck.name == "header.spice":
                tables = _figures(deck.parent / "tables.log")
                names = [f"coarse_tap_{k}" for k in range(model.COARSE_CODES)]
                names += [f"fine_code_{k}" for k in range(model.FINE_CODES)]
                values = require(tables, names, deck.parent / "tables.log")
                entry["taps"] = np.array(values[:model.COARSE_CODES])
                entry["fine"] = np.array(values[model.COARSE_CODES:])
                (entry["spine"],) = require(_figures(deck.parent / "command.log"), ["spine_delay_ps"],
                                            deck.parent / "command.log")
            else:
                (entry["line"],) = require(_figures(deck.parent / "run.log"), ["delay_code0_ps"],
                                           deck.parent / "run.log")
    return found


def points(found, process):
    """The nominal, slow and fast points of one process."""
    chosen = {}
    for name, (vdd, temp) in zip(POINTS, (NOMINAL[process], SLOW, FAST)):
        entry = found.get((process, vdd, temp))
        missing = [part for part in ("taps", "spine", "line") if entry is None or part not in entry]
        if missing:
            raise SimulationError(f"{process} at {vdd} V and {temp} C: no {' or '.join(missing)} run")
        tables = model.Tables(entry["line"] + entry["spine"], entry["taps"] - entry["taps"][0],
                              entry["fine"] - entry["fine"][0])
        chosen[name] = Point(process, vdd, temp, tables)
    return chosen


# PLANT FILES

def _numbers(values):
    return " ".join(f"{value:.3f}" for value in values)


def format_plant(chosen, command):
    return format_points(chosen, POINTS, HEADER.format(command=command))


def format_points(chosen, names, header):
    lines = [header]
    for name in names:
        point = chosen[name]
        lines += [f"[{name}]", f"process = {point.process}", f"vdd = {point.vdd:g}", f"temp = {point.temp:g}",
                  f"forward_ps = {point.tables.d0_ps:.3f}", f"coarse_ps = {_numbers(point.tables.coarse_ps)}",
                  f"fine_ps = {_numbers(point.tables.fine_ps)}", ""]
    return "\n".join(lines)


def read_plant(path, names=POINTS):
    """{point name: Point} from a plant file; anything missing or garbled raises ModelError."""
    path = Path(path)
    sections = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        section = re.fullmatch(r"\[(\w+)\]", line)
        if section:
            current = sections.setdefault(section.group(1), {})
            continue
        if current is None or " = " not in line:
            raise model.ModelError(f"{path}:{number}: not a `name = value` line in a section")
        key, value = line.split(" = ", 1)
        current[key] = value

    chosen = {}
    for name in names:
        entry = sections.get(name)
        keys = ("process", "vdd", "temp", "forward_ps", "coarse_ps", "fine_ps")
        if entry is None or any(key not in entry for key in keys):
            raise model.ModelError(f"{path}: section [{name}] missing or incomplete")
        try:
            tables = model.Tables(float(entry["forward_ps"]), [float(x) for x in entry["coarse_ps"].split()],
                                  [float(x) for x in entry["fine_ps"].split()])
            chosen[name] = Point(entry["process"], float(entry["vdd"]), float(entry["temp"]), tables)
        except ValueError as error:
            raise model.ModelError(f"{path}: [{name}]: {error}") from None
    return chosen


def blend(slow, fast, fraction):
    """Tables a fraction of the way from the slow end to the fast end, entry by entry."""
    if not 0.0 <= fraction <= 1.0:
        raise model.ModelError(f"fraction {fraction} outside 0..1")

    def mix(a, b):
        return (1.0 - fraction) * a + fraction * b

    return model.Tables(mix(slow.d0_ps, fast.d0_ps), mix(slow.coarse_ps, fast.coarse_ps),
                        mix(slow.fine_ps, fast.fine_ps))


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cahdel.plant")
    parser.add_argument("folders", nargs="+", help="signoff sim output folders of blocks and line runs")
    parser.add_argument("--out", type=Path, default=FOLDER)
    arguments = parser.parse_args(argv)

    found = scan(arguments.folders)
    command = "python3 -m cahdel.plant " + " ".join(shlex.quote(str(folder)) for folder in arguments.folders)
    for process in PROCESSES:
        text = format_plant(points(found, process), command)
        (arguments.out / f"plant_{process}.txt").write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model.ModelError) as error:
        print(f"plant: {error}", file=sys.stderr)
        sys.exit(1)
