import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from cahdel import measure, model
from cahdel.duty import duty_figures
from cahdel.spice import COSIM_REVERSAL, ROOT, Corner, SimulationError, figures, parallel, prepare, require, run
from cahdel.tables import SOURCE_EDGE_PS, SOURCE_START_PS, line_tables, loop_phase, start_state

PERIOD_PS = 1250.0
PHASE_ERROR_PS = 100.0      # preset error, the same as a 100 ps spine step from lock
HOLD_UPDATES = 6            # held in lock after it is asserted
MARGIN_UPDATES = 3
# The whole transistor loop took about 1.3 times the model's updates to lock at tt, so its run
# is sized from the model with room to hold lock for HOLD_UPDATES after that.
FULL_LOCK_FACTOR = 1.5
SAMPLE_DELAY_PS = 1000.0    # full loop: codes are read this long after the controller clock rises
PHASE_EDGES = 3             # leaf edges averaged at the end of each code interval
CHECK_CYCLES = 26           # two updates in lock and the second one's code back at fbk
MOVE_FRACTION = 0.5         # of a fine step: a jump of fbk against refd that counts as a move

# CONTROLLER TIMING
# Latest arrival of the codes or line_on at the controller's pins after clk_ctl rises there, clock
# tree included, from the routed block (flow bench on commit bfdedd7, 5 % late derate). line_on is
# the latest at each Liberty: ss_100C_1v60 for ss, tt_025C_1v80 for tt and ff_n40C_1v95 for ff.
CODE_DELAY_PS = {"tt": 957.0, "ss": 1811.0, "ff": 630.0}

# The ripple divider counts down (p3 p2 p1) on refd rising edges and clk_ctl is p3, so from 111
# (start_state) clk_ctl rises on refd edges 8 and 16 and the capture takes the decisions of edges
# 7 and 15. The line and leaf settle over their first cycles (at ss the detector phase still moves
# 8 ps between edges 6 and 8), so the second update is the one judged.
FIRST_UPDATE_EDGE = 8
CHECKED_UPDATE_EDGE = 16
PATTERN_EDGE = 3
DECISION_EDGE = 7

CODE_NETS = ([f"c{bit}" for bit in range(6)] + [f"fa{bit}" for bit in range(8)]
             + [f"fb{bit}" for bit in range(8)])


# BUILD

def build(folder, top, sources):
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)]
                   + [str(ROOT / source) for source in sources], check=True)
    return image


def code_delay(corner, environ=None):
    """The flow's figure for CI's corners, or the one a crossing corner names as its code_delay_ps."""
    environ = os.environ if environ is None else environ
    if corner.name in CODE_DELAY_PS:
        return CODE_DELAY_PS[corner.name]
    if environ.get("SIGNOFF_CODE_DELAY_PS"):
        return float(environ["SIGNOFF_CODE_DELAY_PS"])
    raise SimulationError(f"no controller code delay for corner {corner.name}")


# PRESET

def choose_preset(tables, period_ps, phase_error_ps):
    """Codes whose detector phase lies phase_error_ps early of the lock point the sweep finds."""
    error = np.array([[tables.delay(c, f) for f in range(model.FINE_CODES)]
                      for c in range(model.COARSE_CODES)])
    seen = measure.wrap(error, period_ps)

    # The sweep moves coarse alone from fine 8, up to the first late-to-early crossing.
    sweep = seen[:, model.FINE_RESET]
    crossings = [c for c in range(1, model.COARSE_CODES) if sweep[c - 1] < 0 <= sweep[c]]
    if not crossings:
        raise SimulationError("the line has no late-to-early crossing at this corner")
    lock_coarse = crossings[0]

    # Unwrapped phase around that crossing, so the preset stays on its side of the period.
    centre = tables.delay(lock_coarse, model.FINE_RESET) - sweep[lock_coarse]
    unwrapped = error - centre
    near = np.abs(unwrapped + phase_error_ps)
    near[unwrapped >= 0] = np.inf
    coarse, fine = np.unravel_index(np.argmin(near), near.shape)
    return int(coarse), int(fine), float(unwrapped[coarse, fine])


def check_code(tables, placement, period_ps, step_ps):
    """A code about one fine step from lock, at the open-loop run's coarse code or the one below.

    The tables are exact at that run's code and drift with every coarse step away from it, so
    the choice stays beside it. A step off lock keeps the detector's answer clear of its offset.
    """
    placed = placement["code"][0]
    best = None
    for coarse in (placed, placed - 1):
        if not 0 <= coarse < model.COARSE_CODES:
            continue
        for fine in range(model.FINE_CODES):
            phase = float(measure.wrap(tables.delay(coarse, fine), period_ps))
            score = abs(abs(phase) - step_ps) + (0.0 if coarse == placed else 0.5 * step_ps)
            if best is None or score < best[0]:
                best = (score, coarse, fine, phase)
    if best is None or abs(best[3]) > 2 * step_ps:
        raise SimulationError("no code within two fine steps of lock beside the open-loop run's code")
    return best[1], best[2], best[3]


def model_recovery(tables, period_ps, coarse, fine, updates, latency_updates=1):
    loop = model.Loop(tables, period_ps, latency_updates=latency_updates)
    loop.controller.preset(coarse, fine)
    finished = loop.run(updates, until=lambda control: control.lock)
    loop.run(HOLD_UPDATES + MARGIN_UPDATES)
    codes = loop.trace.codes()
    index = measure.first_reversal(codes, direction=1)
    return index * model.UPDATE_CYCLES, finished, loop


# TRANSISTOR CHECK RUN

def check_run(corner, coarse, fine, step_ps, leaf):
    """Ten reference cycles in lock on transistors, one update, and its code's way back to fbk."""
    stop_ns = (SOURCE_START_PS + CHECK_CYCLES * PERIOD_PS) / 1000
    deck = prepare(ROOT / "benches" / "loop.sp", corner, name="check", replace={
        "HALF_PERIOD": f"{PERIOD_PS / 2:g}p", "PRESET_COARSE": coarse, "PRESET_FINE": fine,
        "CODE_DELAY_PS": f"{code_delay(corner):g}", "STOP_TIME": f"{stop_ns:.3f}n",
        "INITIAL_CONDITIONS": start_state(corner.vdd, coarse, fine, dividers=True),
        ".include circuits/leaf.spice": f".include {leaf.name}", "loop.txt": "check.txt"})
    _, cpu = run(deck, allow=COSIM_REVERSAL)
    wave = measure.read_wrdata(corner.folder / "check.txt")
    found = analyse_check(wave, corner.vdd, step_ps)
    found["check_cpu_minutes"] = cpu / 60
    return found


def analyse_check(wave, vdd, step_ps):
    t = wave["time"]
    period = PERIOD_PS * 1e-12
    refd = measure.edge_times(t, wave["v(xcore.refd)"], "rise", vdd / 2)
    fbk = measure.edge_times(t, wave["v(xcore.fbk)"], "rise", vdd / 2)
    clock = measure.crossings(t, wave["v(clk_ctl)"], vdd / 2, "rise")
    if clock.size < 2 or refd.size < CHECKED_UPDATE_EDGE + DECISION_EDGE:
        raise SimulationError("the check run shows fewer than two controller updates")

    # COUNT
    # clk_ctl must rise after refd edges 8 and 16 and no others.
    edges_before = np.searchsorted(refd, clock)
    count_ok = edges_before.tolist()[:2] == [FIRST_UPDATE_EDGE, CHECKED_UPDATE_EDGE] and bool(
        np.all(np.diff(edges_before) == 8))

    # CORRECTION
    # The decision taken on the edge before the update must say late when fbk led refd there,
    # and the update must move the code that way.
    decided = refd[FIRST_UPDATE_EDGE + DECISION_EDGE - 1]
    candidates = fbk[np.argsort(np.abs(fbk - decided))[:1]]
    detector_ps = (candidates[0] - decided) * 1e12
    late = measure.sample_bits(t, [wave["v(ref_late)"]], [clock[1] - 10e-12], vdd)[0, 0]
    before = clock[1] - 10e-12
    after = min(clock[1] + 0.4 * 8 * period, t[-1])
    coarse = measure.bus_codes(t, [wave[f"v(c{bit})"] for bit in range(6)], [before, after], vdd)
    fine = measure.fine_codes(t, [wave[f"v(fa{bit})"] for bit in range(8)],
                              [wave[f"v(fb{bit})"] for bit in range(8)], [before, after], vdd)
    codes = measure.linear_codes(coarse, fine, model.CARRY_CODES)
    moved = int(codes[1] - codes[0])
    correction_ok = bool(late == (detector_ps < 0)) and moved == (1 if late else -1)

    # LATENCY
    # refd edges from the one that raised clk_ctl to the first whose fbk partner moved by more
    # than MOVE_FRACTION of a fine step. Every load pulse delays the mux output by about 5 ps for
    # three edges, on the very edges where a new code arrives, so a falling step can hide under it.
    # Each fbk offset is therefore taken less the one at the same place in the update before the
    # first code change, from edge 3 on, past the start-up edges.
    moved_edge = measure.first_moved_edge(refd, fbk, CHECKED_UPDATE_EDGE, MOVE_FRACTION * step_ps * 1e-12,
                                          pattern=(PATTERN_EDGE, model.UPDATE_CYCLES))
    latency_edges = moved_edge + 1 - CHECKED_UPDATE_EDGE

    # SKEW AND POWER
    # From the third cycle to the first update, before any new code reaches the leaf. The leaf's
    # error less the detector's phase is what the leaf keeps when fbk meets refd.
    reference = measure.edge_times(t, wave["v(ref_in)"], "rise", vdd / 2)
    leaf = measure.edge_times(t, wave["v(leaf_far)"], "rise", vdd / 2)
    errors = measure.phase_error(leaf, reference, period)
    start = reference[2]
    stop = reference[FIRST_UPDATE_EDGE + 1]
    leaf_error = measure.skew(leaf, errors, start, stop)
    detector = measure.phase_error(fbk, refd, period)
    detector_error = measure.skew(fbk, detector, start, stop)
    cycles = int((stop - start) / period)
    stop = start + cycles * period
    inside = (t >= start) & (t <= stop)
    power = -np.trapezoid(wave["i(vdd)"][inside], t[inside]) / (stop - start) * vdd
    sink = -np.trapezoid(wave["i(vsink)"][inside], t[inside]) / (stop - start) * vdd

    # DUTY
    # The return and dummy twins see these high times.
    duty = {f"{name}_high_pct": high_pct(t, wave[node], vdd, start, stop, period)
            for name, node in (("leaf", "v(leaf_far)"), ("refd", "v(xcore.refd)"),
                               ("fbk", "v(xcore.fbk)"))}
    return {
        **duty,
        "check_count_ok": int(count_ok),
        "check_correction_ok": int(correction_ok),
        "check_detector_ps": detector_ps,
        "check_late": int(late),
        "check_code_move": moved,
        "latency_edges": latency_edges,
        "check_leaf_ps": leaf_error * 1e12,
        "check_detector_mean_ps": detector_error * 1e12,
        "twin_skew_ps": (leaf_error - detector_error) * 1e12,
        "power_mw": power * 1e3,
        "sink_power_mw": sink * 1e3,
    }


def high_pct(t, v, vdd, start, stop, period):
    """Mean high time of the whole cycles between start and stop, in percent of `period`."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise SimulationError("no samples in the high-time window")
    try:
        duties = measure.duty_cycle(t[inside], v[inside], vdd / 2)
        cycles = measure.periods(t[inside], v[inside], "rise", vdd / 2)
    except measure.MeasureError as error:
        raise SimulationError(f"no high time: {error}") from error
    if duties.size < 2:
        raise SimulationError("fewer than two whole cycles in the high-time window")
    if np.any(np.abs(cycles - period) > 0.05 * period):
        raise SimulationError("a cycle in the high-time window is off the reference period")
    return float(np.mean(duties * cycles) / period * 100)


# SETTLING RUN

def lumped_leaf(corner, pin_cap_ff):
    """The leaf with each flop's clock pin lumped to its measured capacitance."""
    source = (ROOT / "circuits" / "leaf.spice").read_text()
    flop = re.compile(r"^(xflop\d+) (\S+) .*sky130_fd_sc_hd__dfxtp_1\s*$", re.MULTILINE)
    lumped, count = flop.subn(lambda match: f"c{match.group(1)[1:]} {match.group(2)} vss {pin_cap_ff:.4g}f",
                              source)
    if count == 0:
        raise SimulationError("leaf.spice holds no flop to lump")
    target = corner.folder / "leaf_lumped.spice"
    target.write_text(lumped)
    return target, count


def flop_pin_cap(corner):
    text, _ = run(prepare(ROOT / "benches" / "flop_pin.sp", corner))
    (value,) = require(figures(text), ["flop_pin_cap_ff"], "flop_pin.sp")
    if not 0.3 < value < 10:
        raise SimulationError(f"flop clock pin of {value:g} fF is not plausible")
    return value


def line_table(corner, tables, line_ps, code, ramp_ps):
    """The behavioural line's table, placed so that it gives line_ps at `code`.

    The Verilog event leaves 1 ps (d_cosim's delay) and half a ramp ahead of the mid-rail crossing.
    """
    base = line_ps - tables.coarse_ps[code[0]] - tables.fine_ps[code[1]] - 1.0 - ramp_ps / 2
    values = [base] + list(tables.coarse_ps) + list(tables.fine_ps)
    (corner.folder / "line_table.txt").write_text("".join(f"{value:.4f}\n" for value in values))


def settle_run(corner, preset, updates, ramp_ps, pin_cap_ff):
    leaf, _ = lumped_leaf(corner, pin_cap_ff)
    stop_ns = (updates * model.UPDATE_CYCLES + 1) * PERIOD_PS / 1000
    deck = prepare(ROOT / "benches" / "loop_settle.sp", corner, name="settle", replace={
        "HALF_PERIOD": f"{PERIOD_PS / 2:g}p", "PERIOD_PS": f"{PERIOD_PS:g}",
        "FIRST_EDGE_PS": f"{SOURCE_START_PS + SOURCE_EDGE_PS / 2:g}",
        "CODE_DELAY_PS": f"{code_delay(corner):g}", "LINE_RAMP": f"{ramp_ps:.1f}p",
        "PRESET_COARSE": preset[0], "PRESET_FINE": preset[1], "STOP_TIME": f"{stop_ns:.1f}n",
        ".include circuits/leaf.spice": f".include {leaf.name}"})
    _, cpu = run(deck, allow=COSIM_REVERSAL)
    wave = measure.read_wrdata(corner.folder / "settle.txt")
    updates, line = measure.read_trace(corner.folder / "settle_trace.txt")
    return wave, updates, line, cpu


def held_lock(wave, vdd):
    """Lock, and the leaf's skew and dither from the first lock to the end of the run."""
    t = wave["time"]
    period = PERIOD_PS * 1e-12
    update = model.UPDATE_CYCLES * period
    lock_rises = measure.crossings(t, wave["v(lock)"], vdd / 2, "rise")
    lock_falls = measure.crossings(t, wave["v(lock)"], vdd / 2, "fall")
    lock_time = lock_rises[0] if lock_rises.size else t[-1]
    held = (t[-1] - lock_time) / update

    reference = measure.edge_times(t, wave["v(ref_in)"], "rise", vdd / 2)
    leaf = measure.edge_times(t, wave["v(leaf_far)"], "rise", vdd / 2)
    errors = measure.phase_error(leaf, reference, period)
    start = lock_time if lock_rises.size else t[-1] - HOLD_UPDATES * update
    skew = measure.skew(leaf, errors, start, t[-1])
    locked = (lock_rises.size > 0 and lock_falls.size == 0 and held >= HOLD_UPDATES
              and abs(skew) < period / 4)
    return {"lock_time": lock_time, "start": start, "leaf": leaf, "errors": errors, "skew": skew,
            "dither": measure.dither(leaf, errors, start, t[-1]), "locked": locked}


def analyse_settle(wave, updates, line, vdd, preset, offset_ps):
    """Lock, dither, recovery and the leaf's path from the settling run.

    offset_ps is leaf - ref_in less fbk - refd, from the open-loop run at the lock code, which
    places the model's detector phase at the leaf.
    """
    t = wave["time"]
    period = PERIOD_PS * 1e-12
    lock = held_lock(wave, vdd)
    start, leaf, errors = lock["start"], lock["leaf"], lock["errors"]
    refd = measure.edge_times(t, wave["v(refd)"], "rise", vdd / 2)
    fbk = measure.edge_times(t, wave["v(fbk)"], "rise", vdd / 2)
    detector = measure.skew(fbk, measure.phase_error(fbk, refd, period), start, t[-1])

    # RECOVERY
    times = np.concatenate([[0.0], updates[:, 0] * 1e-12])
    codes = measure.linear_codes(np.concatenate([[preset[0]], updates[:, 2]]),
                                 np.concatenate([[preset[1]], updates[:, 3]]), model.CARRY_CODES)
    recover = measure.reversal_cycles(times, codes, 0.0, period, direction=1)

    # PATH
    # Leaf phase while each code was in force, and the moves between them.
    boundaries = np.concatenate([line[:, 0] * 1e-12, [t[-1]]])
    phases = measure.interval_phases(boundaries, leaf, errors, PHASE_EDGES) * 1e12
    fine_moves, carries = measure.code_steps(line[:, 1].astype(int), line[:, 2].astype(int), phases)
    return {
        "locked": int(lock["locked"]),
        "lock_time_ns": lock["lock_time"] * 1e9,
        "settled_skew_ps": lock["skew"] * 1e12,
        "lock_detector_ps": detector * 1e12,
        "dither_pp_ps": lock["dither"] * 1e12,
        "recover_cycles": recover,
        "loop_step_max_ps": float(np.max(fine_moves)) if fine_moves.size else 0.0,
        "carries": carries,
        "path": (line[:, 1].astype(int), line[:, 2].astype(int), phases),
        "offset_ps": offset_ps,
    }


def path_figures(path, model_loop, offset_ps):
    """The model's leaf phase on each code interval, and the largest gap to the loop's.

    The gap counts the first intervals where the loop and the model hold the same code; once
    they dither differently the two phases are no longer comparable interval by interval.
    """
    coarse, fine, phases = path
    model_phase = np.array(model_loop.trace.error_ps) + offset_ps
    count = min(phases.size, model_phase.size)
    same = 0
    while (same < count and model_loop.trace.coarse[same] == coarse[same]
           and model_loop.trace.fine[same] == fine[same]):
        same += 1
    if same < 2:
        raise SimulationError("the loop and the model part before their second code interval")
    gap = np.abs(phases[:same] - model_phase[:same])
    return float(np.max(gap)), same, model_phase[:count]


def write_path(folder, path, model_phase):
    coarse, fine, phases = path
    lines = ["interval,coarse,fine,loop_leaf_ps,model_leaf_ps"]
    for k in range(phases.size):
        modelled = f"{model_phase[k]:.2f}" if k < model_phase.size else ""
        lines.append(f"{k},{coarse[k]},{fine[k]},{phases[k]:.2f},{modelled}")
    (folder / "path.csv").write_text("\n".join(lines) + "\n")


# FULL TRANSISTOR LOOP

def setup_hold(t, clock, data, vdd):
    """Least time from a data change to the next clock rise, and from a clock rise to the next change."""
    rises = measure.edge_times(t, clock, "rise", vdd / 2)
    changes = np.sort(np.concatenate([measure.crossings(t, data, vdd / 2, "rise"),
                                      measure.crossings(t, data, vdd / 2, "fall")]))
    if changes.size == 0:
        raise SimulationError("ref_late never changed, so its margins cannot be measured")
    setup = [rise - changes[changes < rise][-1] for rise in rises if np.any(changes < rise)]
    hold = [changes[changes > rise][0] - rise for rise in rises if np.any(changes > rise)]
    if not setup or not hold:
        raise SimulationError("too few ref_late changes around the controller clock")
    return min(setup), min(hold)


def code_trace(t, wave, vdd, preset):
    """Codes in force from time 0 (the preset) and after each controller update."""
    clock = wave["v(clk_ctl)"]
    rises = measure.update_times(t, clock, "rise", vdd / 2)
    before = np.array([rises[0] / 2])
    times = np.concatenate([before, rises + (SAMPLE_DELAY_PS + max(CODE_DELAY_PS.values())) * 1e-12])
    times = times[times <= t[-1]]
    coarse = measure.bus_codes(t, [wave[f"v(c{bit})"] for bit in range(6)], times, vdd)
    fine = measure.fine_codes(t, [wave[f"v(fa{bit})"] for bit in range(8)],
                              [wave[f"v(fb{bit})"] for bit in range(8)], times, vdd)
    if (coarse[0], fine[0]) != preset:
        raise SimulationError(f"controller started at {coarse[0]}/{fine[0]}, preset was "
                              f"{preset[0]}/{preset[1]}")
    times[0] = 0.0
    return times, measure.linear_codes(coarse, fine, model.CARRY_CODES)


def analyse_full(wave, vdd, preset):
    t = wave["time"]
    period = PERIOD_PS * 1e-12
    times, codes = code_trace(t, wave, vdd, preset)
    lock = held_lock(wave, vdd)
    start = lock["start"]

    # Power over whole reference cycles from lock on, DLL supply only.
    cycles = int((t[-1] - start) / period)
    if cycles < 8:
        raise SimulationError("fewer than eight reference cycles for power")
    stop = start + cycles * period
    inside = (t >= start) & (t <= stop)
    power = -np.trapezoid(wave["i(vdd)"][inside], t[inside]) / (stop - start) * vdd
    sink = -np.trapezoid(wave["i(vsink)"][inside], t[inside]) / (stop - start) * vdd

    recover = measure.reversal_cycles(times, codes, 0.0, period, direction=1)
    setup, hold = setup_hold(t, wave["v(clk_ctl)"], wave["v(ref_late)"], vdd)
    return {
        "locked": int(lock["locked"]),
        "lock_time_ns": lock["lock_time"] * 1e9,
        "skew_ps": lock["skew"] * 1e12,
        "dither_pp_ps": lock["dither"] * 1e12,
        "power_mw": power * 1e3,
        "sink_power_mw": sink * 1e3,
        "recover_cycles": recover,
        "ref_late_setup_ps": setup * 1e12,
        "ref_late_hold_ps": hold * 1e12,
    }


# MAIN

def block_runs(corner, leaf):
    """Line tables, the detector's phase tables and the line's absolute delay."""
    tables, line_figures = line_tables(corner)
    phase, placement = loop_phase(corner, tables, leaf)
    return tables, line_figures, phase, placement


def two_run(corner):
    build(corner.folder, "ctrl_cosim", ["benches/ctrl_cosim.sv", "rtl/dll_ctrl.sv"])
    build(corner.folder, "settle_cosim", ["benches/settle_cosim.sv", "benches/ctrl_cosim.sv",
                                          "rtl/dll_ctrl.sv"])
    (tables, found), pin_cap = parallel((line_tables, corner), (flop_pin_cap, corner))
    leaf, _ = lumped_leaf(corner, pin_cap)
    phase, placement = loop_phase(corner, tables, leaf)

    # MODEL
    coarse, fine, start_error = choose_preset(phase, PERIOD_PS, PHASE_ERROR_PS)
    _, lock_updates, model_loop = model_recovery(phase, PERIOD_PS, coarse, fine, 200)
    if not model_loop.controller.lock:
        raise SimulationError("the model does not lock from the preset")

    # SETTLING RUN
    ramp = found["out_edge_code0_ps"] / 0.6
    line_table(corner, tables, placement["line_ps"], placement["code"], ramp)
    updates = lock_updates + HOLD_UPDATES + MARGIN_UPDATES

    # TRANSISTORS, IN LOCK
    step = float(tables.fine_ps[-1] / model.FINE_MAX)
    lock_coarse, lock_fine, lock_error = check_code(phase, placement, PERIOD_PS, step)

    # The settling run, the check run and the duty run (at the check run's code, with the same
    # lumped leaf) share no result, so they run side by side.
    (wave, update_rows, line_rows, cpu), check, duty = parallel(
        (settle_run, corner, (coarse, fine), updates, ramp, pin_cap),
        (check_run, corner, lock_coarse, lock_fine, step, leaf),
        (duty_figures, corner, leaf, lock_coarse, lock_fine))
    settle = analyse_settle(wave, update_rows, line_rows, corner.vdd, (coarse, fine), placement["offset_ps"])

    # The model takes the loop's latency from the transistor run.
    latency = 1 if check["latency_edges"] <= DECISION_EDGE else 2
    predicted, _, model_loop = model_recovery(phase, PERIOD_PS, coarse, fine, 200, latency)
    gap, same, model_phase = path_figures(settle["path"], model_loop, placement["offset_ps"])
    write_path(corner.folder, settle["path"], model_phase)

    figures_out = {key: found[key] for key in ("coarse_step_mean_ps", "coarse_step_max_ps",
                                               "fine_span_ps", "fine_step_max_ps")}
    figures_out.update({
        "flop_pin_cap_ff": pin_cap,
        "lock_coarse": lock_coarse, "lock_fine": lock_fine, "lock_error_ps": lock_error,
        "preset_coarse": coarse, "preset_fine": fine, "preset_error_ps": start_error,
        "model_latency_updates": latency,
    })
    figures_out.update(check)
    figures_out.update(duty)
    figures_out.update({
        "skew_ps": check["twin_skew_ps"] + settle["lock_detector_ps"],
        "settle_locked": settle["locked"],
        "lock_detector_ps": settle["lock_detector_ps"],
        "settle_lock_time_ns": settle["lock_time_ns"],
        "settle_skew_ps": settle["settled_skew_ps"],
        "dither_pp_ps": settle["dither_pp_ps"],
        "loop_step_max_ps": settle["loop_step_max_ps"],
        "path_gap_max_ps": gap,
        "path_same_intervals": same,
        "recover_cycles": settle["recover_cycles"],
        "model_recover_cycles": predicted,
        "model_error_pct": abs(predicted - settle["recover_cycles"]) / settle["recover_cycles"] * 100,
        "settle_cpu_minutes": cpu / 60,
    })
    for number, (direction, jump) in enumerate(settle["carries"], start=1):
        figures_out[f"carry_{number}_direction"] = direction
        figures_out[f"carry_{number}_jump_ps"] = jump
    figures_out["carry_count"] = len(settle["carries"])
    figures_out["locked"] = int(settle["locked"] and check["check_count_ok"] and check["check_correction_ok"]
                                and abs(figures_out["skew_ps"]) < PERIOD_PS / 4)
    return figures_out


def full_loop(corner):
    build(corner.folder, "ctrl_cosim", ["benches/ctrl_cosim.sv", "rtl/dll_ctrl.sv"])
    leaf, _ = lumped_leaf(corner, flop_pin_cap(corner))
    tables, found, phase, placement = block_runs(corner, leaf)
    coarse, fine, start_error = choose_preset(phase, PERIOD_PS, PHASE_ERROR_PS)
    predicted, lock_updates, _ = model_recovery(phase, PERIOD_PS, coarse, fine, 200)
    updates = math.ceil(FULL_LOCK_FACTOR * lock_updates) + HOLD_UPDATES + MARGIN_UPDATES
    stop_ns = updates * model.UPDATE_CYCLES * PERIOD_PS / 1000 + 2

    deck = prepare(ROOT / "benches" / "loop.sp", corner, replace={
        "HALF_PERIOD": f"{PERIOD_PS / 2:g}p", "PRESET_COARSE": coarse, "PRESET_FINE": fine,
        "CODE_DELAY_PS": f"{code_delay(corner):g}", "STOP_TIME": f"{stop_ns:.1f}n",
        "INITIAL_CONDITIONS": start_state(corner.vdd, coarse, fine),
        ".include circuits/leaf.spice": f".include {leaf.name}"})
    _, cpu = run(deck, allow=COSIM_REVERSAL)
    result = analyse_full(measure.read_wrdata(corner.folder / "loop.txt"), corner.vdd, (coarse, fine))

    figures_out = {key: found[key] for key in ("coarse_step_mean_ps", "coarse_step_max_ps",
                                               "fine_span_ps", "fine_step_max_ps")}
    figures_out.update({"preset_coarse": coarse, "preset_fine": fine, "preset_error_ps": start_error})
    figures_out.update(result)
    figures_out.update({
        "model_recover_cycles": predicted,
        "model_error_pct": abs(predicted - result["recover_cycles"]) / result["recover_cycles"] * 100,
        "loop_cpu_minutes": cpu / 60,
    })
    return figures_out


def main():
    parser = argparse.ArgumentParser(prog="python3 -m cahdel.loop")
    parser.add_argument("--full", action="store_true",
                        help="the whole closed loop on transistors instead of the two runs")
    arguments = parser.parse_args()
    corner = Corner()
    before = os.times()
    found = full_loop(corner) if arguments.full else two_run(corner)
    after = os.times()
    found["cpu_minutes"] = (after.children_user - before.children_user
                            + after.children_system - before.children_system) / 60
    measure.print_figures(found)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError, model.LockError,
            subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
