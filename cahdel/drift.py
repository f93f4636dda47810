import argparse
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cahdel import measure, model, plant
from cahdel.blocks import MIN_COARSE_BANDS, written_min_coarse
from cahdel.loop import flop_pin_cap, lumped_leaf
from cahdel.spice import ROOT, Corner, SimulationError, parallel, prepare, run
from cahdel.tables import fine_sources

# The specification's supply and temperature ranges
SUPPLIES = (1.71, 1.89)
TEMPERATURES = (-40.0, 125.0)
ENDS = {"low_cold": (1.71, -40.0), "low_hot": (1.71, 125.0),
        "high_cold": (1.89, -40.0), "high_hot": (1.89, 125.0)}

PERIOD_PS = 1250.0
READ_CODES = (0, model.FINE_RESET, model.FINE_MAX)
HOLD_CYCLES = 3             # each code, so that a change never meets the latch window of a read edge
CHANGE_CYCLES = 1.5         # into the first cycle of a hold
FIRST_READ_EDGE = 4         # settled, and before the first change at every end
TAP_EDGE = FIRST_READ_EDGE
TAIL_PS = 2500.0            # last read edge to the stop, past the slowest leaf edge (1.96 ns at ss)

RAMP_PS = 1.0               # largest delay change an update, at any code
LOCK_UPDATES = 400
HOLD_UPDATES = 64


# LINE RUNS

@dataclass(frozen=True)
class End:
    name: str
    supply: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    vdd: float


def end_header(corner, supply, temp, name):
    """The corner's header with the supply and temperature of one end of the ranges."""
    text = corner.header.read_text()
    text, supplies = re.subn(r"^\.param vdd=\S+$", f".param vdd={supply:g}", text, flags=re.MULTILINE)
    text, temps = re.subn(r"^\.temp \S+$", f".temp {temp:g}", text, flags=re.MULTILINE)
    if supplies != 1 or temps != 1:
        raise SimulationError(f"{corner.header} holds {supplies} vdd and {temps} .temp lines, needs one of each")
    path = corner.folder / f"header_{name}.spice"
    path.write_text(text)
    return End(name, supply, temp, path, corner.netlist, corner.folder, supply)


def read_edge(code_index):
    return FIRST_READ_EDGE + HOLD_CYCLES * code_index


def end_tables(wave, vdd):
    """Forward tables (ref_in to the far leaf) from one end's run.

    Edges are paired by count, since the line starts empty: rising edge m of every tap and of the
    leaf carries reference edge m. Codes 0, 8 and 16 are read at coarse 0; the fine steps between
    them are taken as even within each half, as the grading makes them.
    """
    t = wave.get("time")
    if t is None:
        raise SimulationError("the line run saved no time")
    try:
        reference = measure.edge_times(t, wave["v(ref_in)"], "rise", vdd / 2)
        line_in = measure.edge_times(t, wave["v(line_in)"], "rise", vdd / 2)
        leaf = measure.edge_times(t, wave["v(leaf_far)"], "rise", vdd / 2)
        taps = [measure.edge_times(t, wave[f"v(tap{k})"], "rise", vdd / 2)
                for k in range(model.COARSE_CODES)]
    except KeyError as missing:
        raise SimulationError(f"the line run saved no {missing}") from None
    except measure.MeasureError as error:
        raise SimulationError(f"the line run: {error}") from None

    last = read_edge(len(READ_CODES) - 1)
    if min(reference.size, leaf.size) < last or line_in.size < TAP_EDGE:
        raise SimulationError(f"the line run ended before reference edge {last} reached the leaf")
    if any(tap.size < TAP_EDGE for tap in taps):
        raise SimulationError(f"edge {TAP_EDGE} did not reach every tap")
    tap_ps = np.array([tap[TAP_EDGE - 1] for tap in taps]) * 1e12
    delays = {code: (leaf[read_edge(k) - 1] - reference[read_edge(k) - 1]) * 1e12
              for k, code in enumerate(READ_CODES)}

    middle, top = READ_CODES[1], READ_CODES[2]
    low = delays[middle] - delays[0]
    high = delays[top] - delays[middle]
    if not (low > 0 and high > 0):
        raise SimulationError(f"fine codes 0, 8 and 16 do not delay the leaf in order ({low:.1f}, {high:.1f} ps)")
    codes = np.arange(model.FINE_CODES)
    fine = np.where(codes <= middle, low * codes / middle, low + high * (codes - middle) / (top - middle))
    try:
        return model.Tables(delays[0], tap_ps - tap_ps[0], fine)
    except model.ModelError as error:
        raise SimulationError(f"the line run's taps: {error}") from None


def end_run(end, leaf):
    stop_ps = 200.0 + (read_edge(len(READ_CODES) - 1) - 1) * PERIOD_PS + TAIL_PS
    deck = prepare(ROOT / "benches" / "drift.sp", end, name=f"drift_{end.name}", replace={
        "STOP_TIME": f"{stop_ps / 1000:.3f}n", "WAVE_FILE": f"drift_{end.name}.txt",
        "FINE_SOURCES": fine_sources(end.vdd, READ_CODES, PERIOD_PS, HOLD_CYCLES, CHANGE_CYCLES),
        ".include circuits/leaf.spice": f".include {leaf.name}"})
    _, cpu = run(deck)
    wave = measure.read_wrdata(end.folder / f"drift_{end.name}.txt")
    return end_tables(wave, end.vdd), cpu


# END FILES
# The MIN_COARSE bands are made from these files, so that the band table and the drift runs
# read the same running line.

ENDS_FOLDER = ROOT / "tests" / "cases"
ENDS_HEADER = """\
# {command}
# Made from the runs of `signoff sim signoff/cahdel.toml drift --corner P` at each process, read
# by cahdel.drift as the bench reads them. Delays in ps. forward_ps is ref_in to the far leaf at
# coarse 0 and fine 0, coarse_ps the delay to each tap less tap 0, and fine_ps the delay at each
# fine code less code 0, from codes 0, 8 and 16 with even steps between them.
"""


def ends_path(process, folder=ENDS_FOLDER):
    return Path(folder) / f"drift_{process}.txt"


def read_ends(path):
    """{end name: Tables} from an end file; a missing, garbled or misplaced end raises ModelError."""
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"{path} is missing")
    found = {}
    for name, point in plant.read_plant(path, tuple(ENDS)).items():
        if (point.vdd, point.temp) != ENDS[name]:
            raise model.ModelError(f"{path}: [{name}] is at {point.vdd:g} V and {point.temp:g} C")
        found[name] = point.tables
    return found


def ends_change(ends, written):
    """Largest difference between two sets of end tables, in ps, over the taps and the fine codes."""
    worst = 0.0
    for name in ENDS:
        now, then = ends[name], written[name]
        taps = np.abs((now.d0_ps + now.coarse_ps) - (then.d0_ps + then.coarse_ps))
        fine = np.abs(now.fine_ps - then.fine_ps)
        worst = max(worst, float(np.max(taps)), float(np.max(fine)))
    return worst


def folder_ends(folder):
    """The process and the end tables of one drift run folder (spec/drift/CORNER)."""
    folder = Path(folder)
    process = plant.conditions(folder / "header.spice")[0]
    ends = {}
    for name, (supply, _) in ENDS.items():
        wave_file = folder / f"drift_{name}.txt"
        if not wave_file.is_file():
            raise SimulationError(f"{wave_file} is missing")
        ends[name] = end_tables(measure.read_wrdata(wave_file), supply)
    return process, ends


def write_ends(folders, out, command):
    """End files for tt, ss and ff from signoff output folders of the drift bench."""
    found = {}
    for folder in map(Path, folders):
        runs = sorted(folder.glob("spec/drift/*/header.spice"))
        if not runs:
            raise SimulationError(f"{folder} holds no drift run")
        for header in runs:
            process, ends = folder_ends(header.parent)
            if process in found:
                raise SimulationError(f"two drift runs of {process}")
            found[process] = ends
    missing = [process for process in plant.PROCESSES if process not in found]
    if missing:
        raise SimulationError("no drift run of " + ", ".join(missing))
    for process in plant.PROCESSES:
        points = {name: plant.Point(process, *ENDS[name], tables) for name, tables in found[process].items()}
        text = plant.format_points(points, tuple(ENDS), ENDS_HEADER.format(command=command))
        ends_path(process, out).write_text(text)


# MODEL

def tables_at(ends, supply, temp):
    """Tables at a supply and temperature inside the ranges, bilinear between the four ends."""
    across = (supply - SUPPLIES[0]) / (SUPPLIES[1] - SUPPLIES[0])
    up = (temp - TEMPERATURES[0]) / (TEMPERATURES[1] - TEMPERATURES[0])
    low = plant.blend(ends["low_cold"], ends["low_hot"], up)
    high = plant.blend(ends["high_cold"], ends["high_hot"], up)
    return plant.blend(low, high, across)


def paths(ends):
    """Every ramp between two ends, in both directions, with supply first and temperature first."""
    found = []
    for start, (v0, t0) in ENDS.items():
        for stop, (v1, t1) in ENDS.items():
            if start == stop:
                continue
            turns = {(v1, t0), (v0, t1)}
            for turn in sorted(turns):
                legs = [(v0, t0), turn, (v1, t1)] if turn not in ((v0, t0), (v1, t1)) else [(v0, t0), (v1, t1)]
                if legs not in found:
                    found.append(legs)
    return found


def delays(tables):
    return tables.d0_ps + tables.coarse_ps[:, None] + tables.fine_ps[None, :]


def ramp_points(ends, legs, rate_ps=RAMP_PS):
    """(supply, temp) for each update along the legs, no update moving any delay by more than rate_ps."""
    points = []
    for (v0, t0), (v1, t1) in zip(legs, legs[1:]):
        change = np.max(np.abs(delays(tables_at(ends, v1, t1)) - delays(tables_at(ends, v0, t0))))
        count = max(1, math.ceil(change / rate_ps))
        for n in range(1, count + 1):
            points.append((v0 + (v1 - v0) * n / count, t0 + (t1 - t0) * n / count))
    return points


@dataclass(frozen=True)
class Drift:
    range_error: bool
    locked: bool            # locked at the start end
    lost: bool              # lock lost while ramping
    skew_ps: float          # largest |leaf error| while locked, from the first lock on
    start_code: tuple


def drift_run(ends, legs, period_ps, min_coarse, rate_ps=RAMP_PS):
    """Cold lock at the first end, a slow ramp along the legs, then a hold at the last end."""
    settings = model.Settings(min_coarse=min_coarse)
    loop = model.Loop(tables_at(ends, *legs[0]), period_ps, settings)
    loop.enable()
    loop.run(LOCK_UPDATES, until=lambda control: control.lock)
    control = loop.controller
    start = (control.coarse, control.fine)
    if not control.lock:
        return Drift(control.range_error, False, False, 0.0, start)

    worst = 0.0
    lost = False
    points = ramp_points(ends, legs, rate_ps) + [legs[-1]] * HOLD_UPDATES
    for supply, temp in points:
        loop.tables = tables_at(ends, supply, temp)
        loop.step()
        if control.range_error:
            break
        if control.lock:
            worst = max(worst, abs(loop.trace.error_ps[-1]))
        lost = lost or control.lost
    return Drift(control.range_error, True, lost, worst, start)


def frequencies():
    """500 and 800 MHz and both edges of every MIN_COARSE band, each with its written code."""
    found = {}
    for low, high, _ in MIN_COARSE_BANDS:
        for mhz in (low if low == 500 else low + 0.01, high):
            found[float(mhz)] = written_min_coarse(mhz)
    return dict(sorted(found.items()))


def drift_figures(ends, bands=None, rate_ps=RAMP_PS):
    bands = frequencies() if bands is None else bands
    results = []
    for mhz, min_coarse in bands.items():
        for legs in paths(ends):
            results.append((mhz, legs, drift_run(ends, legs, 1e6 / mhz, min_coarse, rate_ps)))
    unlocked = [(mhz, legs) for mhz, legs, result in results if not result.locked and not result.range_error]
    if unlocked:
        mhz, legs = unlocked[0]
        raise model.LockError(f"{len(unlocked)} drift runs never lock, the first at {mhz:g} MHz from {legs[0]}")
    found = {
        "drift_runs": len(results),
        "drift_range_errors": sum(result.range_error for _, _, result in results),
        "drift_lost_runs": sum(result.lost for _, _, result in results),
        "drift_skew_ps": max(result.skew_ps for _, _, result in results),
    }
    for mhz in (500.0, 800.0):
        chosen = [result for frequency, _, result in results if frequency == mhz]
        if chosen:
            found[f"drift_range_errors_{mhz:.0f}"] = sum(result.range_error for result in chosen)
            found[f"drift_skew_{mhz:.0f}_ps"] = max(result.skew_ps for result in chosen)
    return found, results


# MAIN

def bench():
    corner = Corner()
    leaf, _ = lumped_leaf(corner, flop_pin_cap(corner))
    ends, found, cpu = {}, {}, 0.0
    # The four end runs share no result, so they run side by side.
    headers = [end_header(corner, supply, temp, name) for name, (supply, temp) in ENDS.items()]
    for name, (end, seconds) in zip(ENDS, parallel(*((end_run, header, leaf) for header in headers))):
        ends[name] = end
        cpu += seconds
        found[f"drift_{name}_forward_ps"] = ends[name].d0_ps
        found[f"drift_{name}_coarse_step_ps"] = float(np.mean(np.diff(ends[name].coarse_ps)))
        found[f"drift_{name}_fine_span_ps"] = float(ends[name].fine_ps[-1])
    written = read_ends(ends_path(plant.conditions(corner.header)[0]))
    found["drift_ends_change_ps"] = ends_change(ends, written)
    figures, results = drift_figures(ends)
    found.update(figures)
    found["drift_line_cpu_minutes"] = cpu / 60
    found["drift_cpu_minutes"] = (os.times().children_user + os.times().children_system + os.times().user) / 60
    worst = max(results, key=lambda item: (item[2].range_error, item[2].skew_ps))
    print(f"# worst run: {worst[0]:g} MHz, {' to '.join(f'{v:g} V {t:g} C' for v, t in worst[1])}, "
          f"locked at coarse {worst[2].start_code[0]} fine {worst[2].start_code[1]}")
    measure.print_figures(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cahdel.drift")
    parser.add_argument("--write-ends", nargs="+", metavar="FOLDER",
                        help="signoff sim output folders of the drift bench at tt, ss and ff")
    parser.add_argument("--out", type=Path, default=ENDS_FOLDER)
    arguments = parser.parse_args(argv)
    if arguments.write_ends is None:
        bench()
        return
    command = "python3 -m cahdel.drift --write-ends " + " ".join(shlex.quote(f) for f in arguments.write_ends)
    write_ends(arguments.write_ends, arguments.out, command)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError, model.LockError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
