import argparse
import math
import sys

import numpy as np

from cahdel import measure, model
from cahdel.blocks import written_min_coarse
from cahdel.loop import flop_pin_cap, lumped_leaf
from cahdel.spice import ROOT, Corner, SimulationError, own_cpu_minutes, parallel, prepare, run
from cahdel.tables import fine_sources, start_state

PERIOD_PS = 2000.0
SOURCE_START_PS = 200.0
RIPPLE_PP_MV = 18.0
RIPPLE_HZ = 10e6

# PHASE RUN
# The line starts empty at coarse 0. The fine code is the reset code on reference edges 0 to 2,
# then 0 and 16, one edge each, and the table between them is taken as even within each half, as
# the grading makes it. Each change lands 1.46 ns after the reference edge before the one it is
# meant for, inside line_out's high phase at every corner, so the fine line's first latches take
# it and the second pass it on at the next rising edge. That phase runs from 1.13 to 2.17 ns after
# the reference edge at ss, from 0.59 to 1.64 ns at ff and from 1.25 ns on at ss, 1.71 V and
# -40 C (drawn fine line), so the change sits about 180 ps inside the ends that bind. The tap
# steps are read on the edge launched by reference edge TAP_EDGE, which reaches tap 63 at about
# 10 ns at ss.
PHASE_CODES = (model.FINE_RESET,) * 3 + (0, model.FINE_MAX)     # on each reference edge
CHANGE_CYCLES = -0.27           # from the reference edge that carries the new code
CHANGE_MARGIN_PS = 150.0        # least time from a fine code bit's change to a line_out edge
TAP_EDGE = 1
# Tap driver 0 also drives the timing pass gates of codes 0 to 2, so the mux is slower at code 0
# than tap 0 predicts. Group 1's node carries tap 15 through a driver of the usual load, and the
# two group nodes are alike, so the difference of their delays from their taps is that excess.
GROUP_NODES = ("xmux.group0", "xmux.group1")
GROUP1_TAP = 15
FINE_BITS = tuple(f"{stage}{bit}" for stage in ("fa", "fb") for bit in range(8))

# RIPPLE RUNS
# The delay follows the supply with a lag of under one edge, so its extremes fall on the edges
# launched just before the supply's trough and crest, half a ripple period apart. Two short runs
# put a trough and a crest at TROUGH_NS, in place of one run over half a period, and each takes
# the four edges launched in the WINDOW_NS from SETTLED_NS on. The figure is the largest delay of
# the trough run less the smallest of the crest run, and each must lie inside its window, not at
# an end. At ss the delay still rises by about 1 ps from 4 to 8 ns, which moves the two extremes
# apart and out of a window that starts at 4 ns.
SETTLED_NS = 8.0
TROUGH_NS = 12.0
WINDOW_NS = 6.5                 # launch times after SETTLED_NS, four edges


# MEASUREMENT

def launched_delays(reference, output, expected, period):
    """Each output edge less the reference edge that launched it, with that edge's time.

    The launching edge is the reference edge nearest to the output edge less `expected`, so
    `expected` must be known to within a third of a period. Every reference edge between the first
    and the last one used must have launched exactly one output edge; a missing or an added
    output edge raises.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if not period > 0 or not math.isfinite(expected):
        raise measure.MeasureError(f"period {period} or expected delay {expected} is not usable")
    if reference.size < 2 or output.size < 2:
        raise measure.MeasureError(f"{reference.size} reference and {output.size} output edges, "
                                   "two of each needed")
    for name, edges in (("reference", reference), ("output", output)):
        if not np.all(np.isfinite(edges)):
            raise measure.MeasureError(f"{name} edges hold NaN or inf")
        if np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"{name} edges are not in time order")

    launch = output - expected
    index = np.clip(np.searchsorted(reference, launch), 1, reference.size - 1)
    earlier = launch - reference[index - 1] < reference[index] - launch
    index = np.where(earlier, index - 1, index)
    delays = output - reference[index]

    # PAIRING
    off = np.abs(delays - expected)
    if np.any(off > period / 3):
        worst = int(np.argmax(off))
        raise measure.MeasureError(f"output edge at {output[worst]:.4g} lies {off[worst] / period:.2f} "
                                   "periods from its expected delay")
    gaps = np.diff(index)
    if np.any(gaps == 0):
        raise measure.MeasureError(f"an added output edge near {output[int(np.argmin(gaps)) + 1]:.4g}")
    if np.any(gaps > 1):
        raise measure.MeasureError(f"a missing output edge after {output[int(np.argmax(gaps))]:.4g}")
    return reference[index], delays


def window_extreme(launches, delays, start, span, largest, period=PERIOD_PS):
    """The largest or smallest delay of the edges launched in the `span` from `start`.

    The edges must cover the window to within a period. An extreme on the first or last edge
    may lie outside the window, so it raises.
    """
    launches = np.asarray(launches, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if launches.shape != delays.shape or launches.ndim != 1:
        raise measure.MeasureError("launch times and delays differ in shape")
    inside = (launches >= start) & (launches <= start + span)
    count = np.count_nonzero(inside)
    covered = launches[inside][-1] - launches[inside][0] if count else 0.0
    if count < 3 or covered < span - period:
        raise measure.MeasureError(f"{count} edges cover {covered:.4g} of a {span:.4g} window")
    chosen = delays[inside]
    index = int(np.argmax(chosen) if largest else np.argmin(chosen))
    if index in (0, count - 1):
        raise measure.MeasureError(f"the {'largest' if largest else 'smallest'} delay falls on an end "
                                   f"of the window, at {launches[inside][index]:.4g}")
    return float(chosen[index])


def ripple_phase_deg(trough_s, frequency=RIPPLE_HZ):
    """The SIN source's phase that puts the supply's trough at trough_s."""
    return float(-90.0 - 360.0 * ((frequency * trough_s) % 1.0))


def change_margin(rises, falls, changes):
    """Least time from each change to the nearest edge of a clock that must be high through it.

    A change outside the recorded edges or in a low phase raises.
    """
    rises, falls, changes = (np.asarray(x, dtype=float) for x in (rises, falls, changes))
    if rises.size == 0 or falls.size == 0 or changes.size == 0:
        raise measure.MeasureError(f"{rises.size} rises, {falls.size} falls and {changes.size} changes")
    if not all(np.all(np.isfinite(x)) for x in (rises, falls, changes)):
        raise measure.MeasureError("edge or change times hold NaN or inf")
    worst = math.inf
    for change in changes:
        before = rises[rises <= change]
        after = falls[falls > change]
        if before.size == 0 or after.size == 0:
            raise measure.MeasureError(f"a change at {change:.4g} lies outside the recorded edges")
        rise, fall = before[-1], after[0]
        if np.any((falls > rise) & (falls <= change)) or np.any((rises > change) & (rises < fall)):
            raise measure.MeasureError(f"a change at {change:.4g} falls in a low phase")
        worst = min(worst, change - rise, fall - change)
    return float(worst)


# RUNS

def fine_bit(name, code):
    """The controller's output bit `name` (fa0 to fb7) at a fine code."""
    sections = (model.FINE_MAX - code + (1 if name.startswith("fa") else 0)) // 2
    return 1 if int(name[2:]) < sections else 0


def held_fine(code):
    """Sources that hold one fine code on the controller's outputs, on the rippled supply."""
    return "\n".join(f"eq{name} q{name} 0 vdd 0 {fine_bit(name, code)}" for name in FINE_BITS)


def fine_table(delays):
    """Fine table from the delays at codes 0, 8 and 16, even within each half."""
    middle, top = model.FINE_RESET, model.FINE_MAX
    low = delays[middle] - delays[0]
    high = delays[top] - delays[middle]
    if not (low > 0 and high > 0):
        raise SimulationError(f"fine codes 0, 8 and 16 do not delay the leaf in order ({low:.1f}, {high:.1f} ps)")
    codes = np.arange(model.FINE_CODES)
    return np.where(codes <= middle, low * codes / middle, low + high * (codes - middle) / (top - middle))


def deck_run(corner, name, coarse, fine_codes, stop_ns, vectors, ripple_mv=0.0, trough_ns=TROUGH_NS):
    """One code held on the rippled supply, or several stepped once a cycle on a clean one."""
    if len(fine_codes) == 1:
        fine = held_fine(fine_codes[0])
    elif ripple_mv == 0:
        fine = fine_sources(corner.vdd, fine_codes, PERIOD_PS, 1, CHANGE_CYCLES)
    else:
        raise SimulationError("fine codes step only without ripple")
    deck = prepare(ROOT / "benches" / "ripple.sp", corner, name=name, replace={
        "HALF_PERIOD": f"{PERIOD_PS / 2:g}p", "FIXED_COARSE": coarse, "FINE_SOURCES": fine,
        "RIPPLE_AMPLITUDE": f"{ripple_mv / 2:g}m",
        "RIPPLE_PHASE": f"{ripple_phase_deg(trough_ns * 1e-9):.3f}",
        "STOP_TIME": f"{stop_ns:.2f}n", "SAVED": " ".join(vectors), "RECORD": f"{name}.txt",
        "INITIAL_CONDITIONS": start_state(corner.vdd, coarse, fine_codes[0], scope=""),
        ".include circuits/leaf.spice": ".include leaf_lumped.spice"})
    _, cpu = run(deck)
    return measure.read_wrdata(corner.folder / f"{name}.txt"), cpu


def edges(wave, name, vdd, edge="rise"):
    for vector in ("time", f"v({name})"):
        if vector not in wave:
            raise SimulationError(f"the record holds no {vector}")
    return measure.edge_times(wave["time"], wave[f"v({name})"], edge, vdd / 2)


def phase_run(corner):
    """The leaf's delay from ref_in at coarse 0 and fine reset, the fine table and every tap's step."""
    vectors = ["v(ref_in)", "v(line_in)", "v(line_out)", "v(leaf_far)"] + [
        f"v(tap{k})" for k in range(model.COARSE_CODES)] + [f"v({name})" for name in FINE_BITS] + [
        f"v({name})" for name in GROUP_NODES]
    # The last code's edge reaches the leaf about 2.4 ns later at ss through the full spine.
    tail_ps = 3500.0 if corner.spine == "full" else 2500.0
    stop_ns = (SOURCE_START_PS + (len(PHASE_CODES) - 1) * PERIOD_PS + tail_ps) / 1000
    wave, cpu = deck_run(corner, "ripple_phase", 0, PHASE_CODES, stop_ns, vectors)
    found = analyse_phase(wave, corner.vdd)
    found["cpu"] = cpu
    return found


def analyse_phase(wave, vdd, period_ps=PERIOD_PS):
    period = period_ps * 1e-12
    reference = edges(wave, "ref_in", vdd)
    line_in = edges(wave, "line_in", vdd)
    leaf = edges(wave, "leaf_far", vdd)
    if min(reference.size, leaf.size) < len(PHASE_CODES) or line_in.size <= TAP_EDGE:
        raise SimulationError(f"the phase run shows {reference.size} ref_in, {line_in.size} line_in "
                              f"and {leaf.size} leaf edges, {len(PHASE_CODES)} needed")

    # LEAF DELAYS
    # The line starts empty, so the first edge at the line input and at the leaf comes from the
    # first reference edge, and edge k at the leaf runs at PHASE_CODES[k]. The last edge at each
    # code is the one read.
    _, delays = launched_delays(reference, leaf, leaf[0] - reference[0], period)
    by_code = {code: delays[k] * 1e12 for k, code in enumerate(PHASE_CODES)}
    fine = fine_table(by_code)

    # CODE CHANGES
    changes = []
    for name in FINE_BITS:
        levels = [fine_bit(name, code) for code in PHASE_CODES]
        expected = sum(a != b for a, b in zip(levels, levels[1:]))
        crossed = [measure.crossings(wave["time"], wave[f"v({name})"], vdd / 2, edge) for edge in ("rise", "fall")]
        count = sum(times.size for times in crossed)
        if count != expected:
            raise SimulationError(f"{name} changed {count} times, {expected} expected")
        changes += crossed
    margin = change_margin(edges(wave, "line_out", vdd), edges(wave, "line_out", vdd, "fall"),
                           np.concatenate(changes)) * 1e12
    if margin < CHANGE_MARGIN_PS:
        raise SimulationError(f"a fine code bit changes {margin:.0f} ps from a line_out edge, "
                              f"{CHANGE_MARGIN_PS:g} ps needed")

    # TAP STEPS
    launched_delays(reference, line_in, line_in[0] - reference[0], period)
    taps = []
    last_rise = line_in[TAP_EDGE]
    for k in range(model.COARSE_CODES):
        rises = edges(wave, f"tap{k}", vdd)
        rises = rises[rises > last_rise]
        if rises.size == 0:
            raise SimulationError(f"the edge from reference edge {TAP_EDGE} never reached tap {k}")
        last_rise = rises[0]
        taps.append(last_rise - line_in[TAP_EDGE])
    taps = np.array(taps) * 1e12

    # CODE 0 THROUGH THE MUX
    # The forward delay is read at code 0, so every other code's delay drops by code 0's excess.
    start = line_in[TAP_EDGE]
    through = []
    for node, tap in zip(GROUP_NODES, (0, GROUP1_TAP)):
        tap_rise = start + taps[tap] * 1e-12
        rises = edges(wave, node, vdd)
        rises = rises[rises > tap_rise]
        if rises.size == 0:
            raise SimulationError(f"the edge from tap {tap} never reached {node}")
        through.append((rises[0] - tap_rise) * 1e12)
    excess = through[0] - through[1]
    step = float(np.mean(np.diff(taps)))
    if not -step < excess < step:
        raise SimulationError(f"code 0's excess through the mux is {excess:.1f} ps, beyond a coarse step")
    coarse = taps - taps[0]
    coarse[1:] -= excess
    return {"forward_ps": float(by_code[model.FINE_RESET]), "coarse_ps": coarse, "fine_ps": fine,
            "change_margin_ps": margin, "code0_excess_ps": excess}


def lock_code(phase, period_ps=PERIOD_PS):
    """The code at which the controller asserts lock from reset, and the leaf's delay there.

    The rule runs on the leaf's phase against ref_in. The detector aligns fbk with refd, which is
    the same phase less the twin errors of the return path and the receivers, held within 6 ps.
    """
    fine = phase["fine_ps"]
    tables = model.Tables(phase["forward_ps"] - fine[model.FINE_RESET], phase["coarse_ps"], fine)
    settings = model.Settings(min_coarse=written_min_coarse(1e6 / period_ps))
    result, _ = model.cold_lock(tables, period_ps, settings=settings)
    if result.cycles is None:
        raise SimulationError(f"the controller does not lock on this corner's delays (stopped at "
                              f"coarse {result.coarse} fine {result.fine})")
    return result.coarse, result.fine, tables.delay(result.coarse, result.fine)


def ripple_run(corner, coarse, fine, expected_ps, ripple_mv, trough_ns, name):
    stop_ns = SOURCE_START_PS / 1000 + SETTLED_NS + WINDOW_NS + expected_ps / 1000 + 0.5
    wave, cpu = deck_run(corner, name, coarse, (fine,), stop_ns, ["v(ref_in)", "v(leaf_far)"],
                         ripple_mv, trough_ns)
    return window_delays(wave, corner.vdd, expected_ps), cpu


def window_delays(wave, vdd, expected_ps, period_ps=PERIOD_PS):
    """Launch times and delays (leaf less ref_in, rising edges) in ps, paired as launched."""
    launches, delays = launched_delays(edges(wave, "ref_in", vdd), edges(wave, "leaf_far", vdd),
                                       expected_ps * 1e-12, period_ps * 1e-12)
    return launches * 1e12, delays * 1e12


def ripple_jitter(trough, crest):
    """Peak-to-peak delay from the (launches, delays) of the trough and the crest run, in ps."""
    start, span = SETTLED_NS * 1000, WINDOW_NS * 1000
    pp = window_extreme(*trough, start, span, largest=True) - window_extreme(*crest, start, span, largest=False)
    if not pp > 0:
        raise measure.MeasureError(f"the trough run is not slower than the crest run ({pp:.4g} ps)")
    return pp


def window_pp(launches, delays):
    """Peak-to-peak of the delays launched in the window."""
    launches = np.asarray(launches, dtype=float)
    inside = (launches >= SETTLED_NS * 1000) & (launches <= (SETTLED_NS + WINDOW_NS) * 1000)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"{np.count_nonzero(inside)} edges launched in the window, three needed")
    return float(np.ptp(np.asarray(delays, dtype=float)[inside]))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m cahdel.ripple")
    parser.add_argument("--quiet", action="store_true",
                        help="also run the same length without ripple, to separate settling from ripple")
    arguments = parser.parse_args()
    corner = Corner()
    lumped_leaf(corner, flop_pin_cap(corner))

    # LOCK CODE
    phase = phase_run(corner)
    coarse, fine, expected = lock_code(phase)

    # RIPPLE
    # The crest run is the trough run half a ripple period later.
    # The two runs share no result, so they run side by side.
    (trough, trough_cpu), (crest, crest_cpu) = parallel(
        (ripple_run, corner, coarse, fine, expected, RIPPLE_PP_MV, TROUGH_NS, "ripple_trough"),
        (ripple_run, corner, coarse, fine, expected, RIPPLE_PP_MV, TROUGH_NS + 0.5e9 / RIPPLE_HZ, "ripple_crest"))
    forward = float(np.median(np.concatenate([trough[1], crest[1]])))
    found = {
        "lock_coarse": coarse,
        "lock_fine": fine,
        "periods_at_lock": round(forward / PERIOD_PS),
        "lock_forward_ps": forward,
        "predicted_forward_ps": expected,
        "code0_forward_ps": phase["forward_ps"],
        "coarse_step_ps": float(np.mean(np.diff(phase["coarse_ps"][1:]))),
        "code0_excess_ps": phase["code0_excess_ps"],
        "fine_span_ps": float(phase["fine_ps"][-1]),
        "code_change_margin_ps": phase["change_margin_ps"],
        "jitter_pp_ps": ripple_jitter(trough, crest),
        "phase_cpu_minutes": phase["cpu"] / 60,
        "ripple_cpu_minutes": (trough_cpu + crest_cpu) / 60,
    }
    if arguments.quiet:
        quiet, cpu = ripple_run(corner, coarse, fine, expected, 0.0, TROUGH_NS, "ripple_quiet")
        found.update({"quiet_pp_ps": window_pp(*quiet), "quiet_cpu_minutes": cpu / 60})

    found["cpu_minutes"] = own_cpu_minutes()
    measure.print_figures(found)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError, model.LockError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
