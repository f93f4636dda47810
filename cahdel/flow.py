import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from cahdel import measure
from cahdel.spice import ROOT

DESIGN = ROOT / "flow" / "dll_ctrl"
RTL = ROOT / "rtl" / "dll_ctrl.sv"
PLATFORM = "sky130hd"
CORES = 2
CLOCK = "clk_ctl"
CODE_WIDTHS = {"coarse": 6, "fine_a": 8, "fine_b": 8}
LINE_ENABLE = "line_on"
FLOW_FOLDERS = ("logs", "objects", "reports", "results", "design")

# Each corner's Liberty and the kit's matching RC rules. The flow repairs at slow and fast only,
# and typical is timed on the same routed block for the loop decks' tt code delay.
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
    "typical": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "nom"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# REPORT PARSING

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def worst_slack(text, side):
    """The one `worst slack max|min X` line of a corner report."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} 'worst slack {side}' lines where one was expected")
    return _number(found[0], f"worst slack {side}")


def clock_latency(text, clock=CLOCK):
    """Earliest and latest rising-edge network latency at the registers of one clock."""
    block = re.search(rf"^Clock {re.escape(clock)}\s*\n(.*?)(?=^Clock |\Z)", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise FlowError(f"no clock latency report for {clock}")
    rise = re.search(r"^rise -> rise\s*\n(.*?)(?:^\s*$|\Z)", block.group(1), re.MULTILINE | re.DOTALL)
    if not rise:
        raise FlowError(f"no rising-edge latency for {clock}")
    total = re.search(rf"^\s*({NUMBER})\s+({NUMBER})\s+latency\s*$", rise.group(1), re.MULTILINE)
    if not total:
        raise FlowError(f"no latency line for {clock}")
    early, late = (_number(value, f"{clock} latency") for value in total.groups())
    if early > late:
        raise FlowError(f"{clock} latency runs from {early} down to {late}")
    return early, late


def output_arrivals(text, side, widths=CODE_WIDTHS, single=(LINE_ENABLE,)):
    """Arrival at each output bit from an end-format table, setup (max) or hold (min)."""
    header = {"max": "max_delay/setup group", "min": "min_delay/hold group"}[side]
    starts = [match.end() for match in re.finditer(rf"^{re.escape(header)} \S+\s*$", text, re.MULTILINE)]
    if not starts:
        raise FlowError(f"no '{header}' table")
    expected = {f"{name}[{bit}]" for name, width in widths.items() for bit in range(width)}
    expected.update(single)
    row = re.compile(rf"^(\S+) \(output\)\s+({NUMBER})\s+(\S+)\s+({NUMBER})\s")
    arrivals = {}
    for start in starts:
        for line in text[start:].splitlines()[1:]:
            if line.startswith(("max_delay/", "min_delay/", "Group ")):
                break
            match = row.match(line)
            if match and match.group(1) in expected:
                if match.group(1) in arrivals:
                    raise FlowError(f"{match.group(1)} appears twice in the {side} table")
                arrivals[match.group(1)] = _number(match.group(3), f"arrival at {match.group(1)}")
    missing = sorted(expected - set(arrivals))
    if missing:
        raise FlowError(f"the {side} table has no " + ", ".join(missing))
    return arrivals


def setup_checked(text):
    """check_setup's own lines between the report's markers, which must be none."""
    match = re.search(r"^check_setup begin\s*\n(.*?)^check_setup end\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("no check_setup section")
    lines = [line for line in match.group(1).splitlines() if line.strip() and not line.startswith("[INFO")]
    if lines:
        raise FlowError("check_setup: " + "; ".join(lines[:5]))


def corner_figures(text, corner, widths=CODE_WIDTHS):
    setup_checked(text)
    early, late = clock_latency(text)
    latest = output_arrivals(text, "max", widths)
    earliest = output_arrivals(text, "min", widths)
    enable_latest = latest.pop(LINE_ENABLE)
    enable_earliest = earliest.pop(LINE_ENABLE)
    return {
        f"setup_slack_{corner}_ns": worst_slack(text, "max"),
        f"hold_slack_{corner}_ns": worst_slack(text, "min"),
        f"clock_latency_{corner}_ns": late,
        f"clock_latency_min_{corner}_ns": early,
        f"clock_to_output_{corner}_ns": max(latest.values()),
        f"clock_to_output_min_{corner}_ns": min(earliest.values()),
        f"clock_to_line_on_{corner}_ns": enable_latest,
        f"clock_to_line_on_min_{corner}_ns": enable_earliest,
        f"code_delay_{corner}_ns": max(enable_latest, *latest.values()),
    }


def _last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"the route log gives no {what}")
    return int(found[-1])


def route_violations(route_log, drc_report):
    """Violations left by the detailed router and its antenna check, the worse of log and report."""
    drc_logged = _last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                             "violation count")
    antenna = _last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$",
                          "antenna check")
    drc_listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    return max(drc_logged, drc_listed) + antenna


def design_size(report_json):
    """Standard cells, their area and the die area from the final stage's metrics."""
    try:
        metrics = json.loads(report_json)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics: {error}") from None
    keys = {"cells": "finish__design__instance__count__stdcell",
            "cell_area_um2": "finish__design__instance__area__stdcell",
            "die_area_um2": "finish__design__die__area"}
    size = {}
    for name, key in keys.items():
        if key not in metrics:
            raise FlowError(f"final metrics have no {key}")
        size[name] = _number(str(metrics[key]), key)
    size["cells"] = int(size["cells"])
    return size


# RUNS

def flow_folder(folder, kind):
    """ORFS's logs, reports or results folder for this design."""
    return folder / kind / PLATFORM / "dll_ctrl" / "base"


def _environment():
    environment = dict(os.environ)
    for key in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(key):
            raise FlowError(f"{key} is unset")
    # Yosys's ABC can hang under a long TMPDIR.
    environment["TMPDIR"] = "/tmp"
    return environment


def prepare(folder):
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    design = folder / "design"
    design.mkdir(parents=True)
    for source in sorted(DESIGN.iterdir()):
        shutil.copy2(source, design / source.name)
    shutil.copy2(RTL, design / RTL.name)
    return design


def _run(command, log, environment, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise FlowError(f"{command[0]} exited with {result.returncode} (see {log}): " + " | ".join(tail))
    return log.read_text(errors="replace")


def run_flow(folder, environment):
    design = prepare(folder)
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={design / 'config.mk'}", f"WORK_HOME={folder}",
               f"NUM_CORES={CORES}", "finish"]
    _run(command, folder / "flow.log", environment, folder)
    return design


def run_corner(folder, design, corner, environment):
    liberty, rules = CORNERS[corner]
    kit = Path(environment["PDK_ROOT"])
    results = flow_folder(folder, "results")
    environment = dict(environment,
                       REPORT_ODB=str(results / "6_final.odb"),
                       REPORT_SDC=str(design / "constraint.sdc"),
                       REPORT_LIBERTY=str(kit / KIT_LIBRARY / liberty),
                       REPORT_RC_RULES=str(kit / KIT_RC_RULES.format(rules)),
                       REPORT_SPEF=str(folder / f"{corner}.spef"))
    for key in ("REPORT_ODB", "REPORT_LIBERTY", "REPORT_RC_RULES"):
        if not Path(environment[key]).is_file():
            raise FlowError(f"{environment[key]} is missing")
    command = ["openroad", "-exit", "-no_init", "-threads", str(CORES), str(design / "report.tcl")]
    return _run(command, folder / f"report_{corner}.log", environment, folder)


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = _environment()

    before, start = os.times(), time.monotonic()
    design = run_flow(folder, environment)
    reports = {corner: run_corner(folder, design, corner, environment) for corner in CORNERS}
    after, wall = os.times(), time.monotonic() - start
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    logs = flow_folder(folder, "logs")
    drc = flow_folder(folder, "reports") / "5_route_drc.rpt"
    found = {"route_violations": route_violations(read_file(logs / "5_2_route.log"), read_file(drc))}
    for corner in CORNERS:
        found.update(corner_figures(reports[corner], corner))
    found.update(design_size(read_file(logs / "6_report.json")))
    found["cpu_minutes"] = cpu / 60
    found["wall_minutes"] = wall / 60
    measure.print_figures(found)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, measure.MeasureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
