import subprocess
import sys

import numpy as np

from cahdel import measure, model
from cahdel.loop import DECISION_EDGE, SOURCE_START_PS, build, code_delay, flop_pin_cap, lumped_leaf
from cahdel.spice import COSIM_REVERSAL, ROOT, Corner, SimulationError, parallel, prepare, run
from cahdel.tables import start_state

PERIODS_PS = {"800": 1250.0, "500": 2000.0}
PLACE_PERIOD_PS = 1250.0
# The placement run opens the line at code 4, since codes 0 to 2 share tap driver 0 as the mux's
# timing source and so give tap 0 a load that the other taps do not have.
PLACE_CODE = 4
# Long enough for three fbk edges through the spine and its return path at ss: four segments each
# way add about 2 ns to the single segment's loop.
PLACE_STOP_NS = {"segment": 7.0, "full": 9.0}
UPDATE_EDGES = model.UPDATE_CYCLES
FIRST_UPDATE_INDEX = 5      # clk_ctl rises after refd edge 6 with the dividers started at 101
SPAN_EDGES = 7              # refd edges after an update searched for the move, to the decision edge
MIN_MOVE_PS = 3.0           # a smaller fbk move is not taken for a code step
NEAR_LOCK = 0.1             # of a period: the start phase the bench accepts as lock

# Steps in codes after each update. fbk wanders by 4 to 5 ps from edge to edge for several edges
# after a code change, as much as one fine step, so the fine step is four codes. The fine line
# loads them in the same out cycle as one. The 500 MHz run takes one step to stay within the
# CPU that a CI bench may take.
STEPS = {
    "800": (("fine", -4), ("coarse", 1)),
    "500": (("coarse", -1),),
}

# A carry (coarse up, fine down by CARRY_CODES) and the borrow back at 800 MHz, from a fine code
# with room for both. Each leaf edge must sit at the old or the new phase, and none may be lost.
CARRY_STEPS = (("carry", 1), ("carry", -1))
CARRY_START_FINE = 12
CARRY_LABEL = "carry"


# PLACEMENT

def edge_pair_phase(reference, feedback):
    """fbk - refd for the last edge of each that comes from the same source edge.

    Both paths start empty, so the k-th edges of the two come from the k-th source edge, and the
    difference is not wrapped.
    """
    count = min(reference.size, feedback.size)
    if count < 3:
        raise SimulationError(f"{count} edge pairs in the placement run, at least 3 needed")
    return float(feedback[count - 1] - reference[count - 1])


def place(wave, vdd):
    """fbk - refd at the placement code and fine 8, and the delay of each coarse tap that the run reaches
    beyond tap 0, in ps."""
    t = wave["time"]
    refd = measure.edge_times(t, wave["v(xcore.refd)"], "rise", vdd / 2)
    fbk = measure.edge_times(t, wave["v(xcore.fbk)"], "rise", vdd / 2)
    taps = [measure.crossings(t, wave[f"v(xcore.tap{k})"], vdd / 2, "rise")
            for k in range(model.COARSE_CODES)]
    # Taps that have passed a second edge by the end of the run, which covers one period beyond
    # code 0 at every corner.
    count = next((k for k, tap in enumerate(taps) if tap.size < 2), len(taps))
    if count < 3 or any(tap.size >= 2 for tap in taps[count:]):
        raise SimulationError("the coarse taps did not pass their second edge in order")
    delays = np.array([tap[1] - taps[0][1] for tap in taps[:count]]) * 1e12
    if np.any(np.diff(delays) <= 0):
        raise SimulationError("the coarse taps are not in order of delay")
    return edge_pair_phase(refd, fbk) * 1e12, delays


def lock_code(phase_ps, delays_ps, period_ps):
    """The coarse code at fine 8 nearest the sweep's first late-to-early crossing.

    It keeps one code of room on either side for the coarse steps.
    """
    seen = measure.wrap(phase_ps + np.asarray(delays_ps, dtype=float), period_ps)
    crossings = [c for c in range(2, min(seen.size, model.COARSE_MAX)) if seen[c - 1] < 0 <= seen[c]]
    if not crossings:
        raise SimulationError(f"no late-to-early crossing inside the line at {period_ps:g} ps")
    crossing = crossings[0]
    code = crossing if abs(seen[crossing]) <= abs(seen[crossing - 1]) else crossing - 1
    return code, float(seen[code])


# MOVE OF FBK

def paired_offsets(reference, feedback):
    """fbk - refd for each refd edge against its nearest fbk edge, and whether one lies within
    half a period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 2:
        raise measure.MeasureError("too few edges to pair")
    spacing = float(np.median(np.diff(reference)))
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    below, above = feedback[index - 1], feedback[index]
    nearest = np.where(np.abs(reference - below) <= np.abs(above - reference), below, above)
    offsets = nearest - reference
    return offsets, np.abs(offsets) < spacing / 2


def moved_edge(reference, feedback, update, sign, min_move, baseline=2, span=SPAN_EDGES):
    """First refd edge after `update` from which fbk keeps more than half of the step's move.

    The move is the mean offset of the last two edges of the span less that of the `baseline`
    edges up to the update's own edge, and must have the step's sign. Returns the edge's index,
    the move and the time of the fbk edge paired with it, in the units of the edges.
    """
    reference = np.asarray(reference, dtype=float)
    if sign not in (1, -1):
        raise measure.MeasureError(f"step sign {sign} is not +1 or -1")
    stop = update + span
    if update < baseline - 1 or stop >= reference.size:
        raise measure.MeasureError(f"refd edges {update - baseline + 1} to {stop} are not all in the run")
    offsets, paired = paired_offsets(reference, feedback)
    first = update - baseline + 1
    if not np.all(paired[first:stop + 1]):
        raise measure.MeasureError(f"a refd edge between {first} and {stop} has no fbk edge beside it")
    base = offsets[first:update + 1]
    move = float(np.mean(offsets[stop - 1:stop + 1]) - np.mean(base))
    if abs(move) < min_move:
        raise measure.MeasureError(f"fbk never moved (by {move:.3g})")
    if np.sign(move) != sign:
        raise measure.MeasureError(f"fbk moved by {move:.3g}, against the step")
    if np.ptp(base) > abs(move) / 2:
        raise measure.MeasureError("fbk was not steady before the step")
    for k in range(update + 1, stop + 1):
        if np.all((offsets[k:stop + 1] - np.mean(base)) * sign > abs(move) / 2):
            return k, move, float(reference[k] + offsets[k])
    raise measure.MeasureError("fbk never held its move")


def decision_margin(reference, update, moved_at):
    """Time from the fbk edge that first moved to the decision edge of the update."""
    if len(reference) <= update + DECISION_EDGE:
        raise measure.MeasureError("the run ends before the decision edge")
    return float(reference[update + DECISION_EDGE] - moved_at)


def step_codes(start, kind, size):
    coarse, fine = start
    if kind == "carry":
        return coarse + size, fine - size * model.CARRY_CODES
    return (coarse + size, fine) if kind == "coarse" else (coarse, fine + size)


# STEP RUN

def analyse_steps(wave, vdd, period_ps, codes, steps):
    """Latency of each step: codes holds the start code and the code after each update."""
    t = wave["time"]
    period = period_ps * 1e-12
    refd = measure.edge_times(t, wave["v(xcore.refd)"], "rise", vdd / 2)
    fbk = measure.edge_times(t, wave["v(xcore.fbk)"], "rise", vdd / 2)
    clock = measure.crossings(t, wave["v(clk_ctl)"], vdd / 2, "rise")
    if clock.size < len(steps):
        raise SimulationError(f"clk_ctl rose {clock.size} times, {len(steps)} needed")
    updates = np.searchsorted(refd, clock[:len(steps)]) - 1
    expected = FIRST_UPDATE_INDEX + UPDATE_EDGES * np.arange(len(steps))
    if updates.tolist() != expected.tolist():
        raise SimulationError(f"clk_ctl rose after refd edges {(updates + 1).tolist()}, "
                              f"{(expected + 1).tolist()} expected")

    # CODES
    # Read back on the code buses just before each update and well after the last.
    times = np.concatenate([clock[:len(steps)] - 10e-12, [min(clock[len(steps) - 1] + 4 * period, t[-1])]])
    coarse = measure.bus_codes(t, [wave[f"v(c{bit})"] for bit in range(6)], times, vdd)
    fine = measure.fine_codes(t, [wave[f"v(fa{bit})"] for bit in range(8)],
                              [wave[f"v(fb{bit})"] for bit in range(8)], times, vdd)
    seen = list(zip(coarse.tolist(), fine.tolist()))
    if seen != [tuple(code) for code in codes]:
        raise SimulationError(f"codes {seen} on the buses, {[tuple(code) for code in codes]} driven")

    offsets, paired = paired_offsets(refd, fbk)
    results = []
    if steps and steps[0][0] == "carry":
        return [carry_shift(refd, offsets, paired, int(update), kind, size)
                for update, (kind, size) in zip(updates, steps)]
    for update, (kind, size) in zip(updates, steps):
        result = {"kind": kind, "direction": int(np.sign(size)),
                  "phase_ps": float(np.mean(offsets[update - 1:update + 1])) * 1e12,
                  "clk_ctl_ns": (clock[len(results)] - refd[update]) * 1e9}
        try:
            edge, move, moved_at = moved_edge(refd, fbk, int(update), result["direction"], MIN_MOVE_PS * 1e-12)
        except measure.MeasureError as error:
            result["missed"] = str(error)
        else:
            result.update({"edge": int(edge - update), "move_ps": move * 1e12,
                           "margin_ns": decision_margin(refd, int(update), moved_at) * 1e9})
        results.append(result)
    return results


def carry_shift(reference, offsets, paired, update, kind, size, span=SPAN_EDGES):
    """Largest distance of an fbk edge from both the old and the new phase after a carry or a
    borrow, and the refd edges without an fbk edge beside them.

    The old phase is the mean of the two edges up to the update, the new one that of the last two
    of the span, so a step that lands on one edge leaves every edge at one or the other.
    """
    stop = update + span
    if update < 1 or stop >= len(reference):
        raise measure.MeasureError(f"refd edges {update - 1} to {stop} are not all in the run")
    lost = int(np.sum(~paired[update - 1:stop + 1]))
    old = float(np.mean(offsets[update - 1:update + 1]))
    new = float(np.mean(offsets[stop - 1:stop + 1]))
    after = offsets[update + 1:stop + 1]
    beyond = np.minimum(np.abs(after - old), np.abs(after - new))
    return {"kind": kind, "direction": int(np.sign(size)), "phase_ps": old * 1e12,
            "move_ps": (new - old) * 1e12, "beyond_ps": float(np.max(beyond)) * 1e12, "lost": lost}


def carry_figures(results, fine_step_ps):
    """Figures of the carry run, the shift beyond the requested one in fine steps."""
    if fine_step_ps <= 0:
        raise SimulationError(f"fine step {fine_step_ps:.3g} ps is not positive")
    found = {}
    for result in results:
        name = "carry" if result["direction"] > 0 else "borrow"
        found[f"{name}_move_ps"] = result["move_ps"]
        found[f"{name}_beyond_ps"] = result["beyond_ps"]
        found[f"{name}_lost_edges"] = result["lost"]
    found["carry_beyond_fine_steps"] = max(result["beyond_ps"] for result in results) / fine_step_ps
    found["carry_lost_edges"] = sum(result["lost"] for result in results)
    return found


def divider_start(vdd):
    """.ic lines that put the dividers at 101 (p3 p2 p1), so that clk_ctl rises on refd edge 6.

    A divider whose clock is high holds its state on qb through x2, one whose clock is low
    through x1 and the precharged x2.
    """
    states = (("xdiv1", 0.0, vdd, vdd), ("xdiv2", vdd, vdd, 0.0), ("xdiv3", 0.0, vdd, vdd))
    return "\n".join(f".ic v(xcore.{name}.qb)={qb:g} v(xcore.{name}.x1)={x1:g} v(xcore.{name}.x2)={x2:g}"
                     for name, qb, x1, x2 in states)


def step_run(corner, label, period_ps, start, leaf, steps=None):
    steps = STEPS[label] if steps is None else steps
    codes = [start]
    for kind, size in steps:
        codes.append(step_codes(codes[-1], kind, size))
    driven = codes + [codes[-1]] * (3 - len(codes))
    stop_cycles = FIRST_UPDATE_INDEX + UPDATE_EDGES * (len(steps) - 1) + SPAN_EDGES + 2
    stop_ns = (SOURCE_START_PS + stop_cycles * period_ps) / 1000
    deck = prepare(ROOT / "benches" / "latency.sp", corner, name=f"latency_{label}", replace={
        "HALF_PERIOD": f"{period_ps / 2:g}p",
        "START_COARSE": driven[0][0], "START_FINE": driven[0][1],
        "FIRST_COARSE": driven[1][0], "FIRST_FINE": driven[1][1],
        "SECOND_COARSE": driven[2][0], "SECOND_FINE": driven[2][1],
        "CODE_DELAY_PS": f"{code_delay(corner):g}", "STOP_TIME": f"{stop_ns:.3f}n",
        "INITIAL_CONDITIONS": start_state(corner.vdd, *start) + "\n" + divider_start(corner.vdd),
        ".include circuits/leaf.spice": f".include {leaf.name}",
        "wrdata latency.txt": f"wrdata latency_{label}.txt"})
    _, cpu = run(deck, allow=COSIM_REVERSAL)
    wave = measure.read_wrdata(corner.folder / f"latency_{label}.txt")
    return analyse_steps(wave, corner.vdd, period_ps, codes, steps), cpu


# FIGURES

def step_figures(label, results, period_ps):
    """Figures of one run's steps, and a line for each step whose move was not found.

    A run with such a step gives no margin for its frequency.
    """
    found = {}
    missed = []
    for result in results:
        name = f"{label}_{result['kind']}_{'up' if result['direction'] > 0 else 'down'}"
        if "missed" in result:
            missed.append(f"{name}: {result['missed']}")
            continue
        found[f"moved_edge_{name}"] = result["edge"]
        found[f"latency_margin_{name}_ns"] = result["margin_ns"]
        found[f"move_{name}_ps"] = result["move_ps"]
    for result in results:
        if abs(result["phase_ps"]) > NEAR_LOCK * period_ps:
            raise SimulationError(f"a {label} MHz step started {result['phase_ps']:.1f} ps from lock")
    found[f"start_phase_{label}_ps"] = results[0]["phase_ps"]
    found[f"clk_ctl_delay_{label}_ns"] = results[0]["clk_ctl_ns"]
    if not missed:
        found[f"latency_margin_{label}_ns"] = min(result["margin_ns"] for result in results)
    return found, missed


def worst(found):
    """The latest moved edge and the least margin over every step at both frequencies."""
    edges = [value for key, value in found.items() if key.startswith("moved_edge_")]
    margins = [found.get(f"latency_margin_{label}_ns") for label in PERIODS_PS]
    if not edges or None in margins:
        raise SimulationError("a frequency's latency figures are missing")
    return {"moved_edge_max": max(edges), "latency_margin_ns": min(margins)}


def latency(corner):
    build(corner.folder, "code_step", ["benches/code_step.sv"])
    leaf, _ = lumped_leaf(corner, flop_pin_cap(corner))

    # PLACEMENT
    deck = prepare(ROOT / "benches" / "latency_place.sp", corner, name="place", replace={
        "OPEN_COARSE": PLACE_CODE, "OPEN_FINE": model.FINE_RESET, "HALF_PERIOD": f"{PLACE_PERIOD_PS / 2:g}p",
        "INITIAL_CONDITIONS": start_state(corner.vdd, PLACE_CODE, model.FINE_RESET),
        "PLACE_STOP": f"{PLACE_STOP_NS[corner.spine]:g}n",
        ".include circuits/leaf.spice": f".include {leaf.name}"})
    _, cpu = run(deck)
    phase, delays = place(measure.read_wrdata(corner.folder / "place.txt"), corner.vdd)
    delays = delays - delays[PLACE_CODE]
    found = {"place_cpu_minutes": cpu / 60}
    missed = []
    total = cpu

    # STEPS, AND THE CARRY AND BORROW
    # The three runs share no result, so they run side by side.
    starts = {label: lock_code(phase, delays, period) for label, period in PERIODS_PS.items()}
    carry_code, _ = lock_code(phase, delays, PERIODS_PS["800"])
    runs = parallel(*[(step_run, corner, label, period, (starts[label][0], model.FINE_RESET), leaf)
                      for label, period in PERIODS_PS.items()],
                    (step_run, corner, CARRY_LABEL, PERIODS_PS["800"], (carry_code, CARRY_START_FINE),
                     leaf, CARRY_STEPS))
    for (label, period), (results, cpu) in zip(PERIODS_PS.items(), runs):
        code, predicted = starts[label]
        found[f"start_coarse_{label}"] = code
        found[f"placed_phase_{label}_ps"] = predicted
        figures, misses = step_figures(label, results, period)
        found.update(figures)
        missed += misses
        found[f"step_{label}_cpu_minutes"] = cpu / 60
        total += cpu

    results, cpu = runs[-1]
    if "move_800_fine_down_ps" not in found:
        raise SimulationError("the 800 MHz fine step, which scales the carry figures, was not found")
    found.update(carry_figures(results, abs(found["move_800_fine_down_ps"] / STEPS["800"][0][1])))
    found["carry_cpu_minutes"] = cpu / 60
    total += cpu

    found["latency_cpu_minutes"] = total / 60
    if not missed:
        found.update(worst(found))
    return found, missed


def main():
    found, missed = latency(Corner())
    measure.print_figures(found)
    if missed:
        raise SimulationError("no move found for " + "; ".join(missed))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"latency: {error}", file=sys.stderr)
        sys.exit(1)
