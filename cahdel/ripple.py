import argparse
import math
import os
import sys

import numpy as np

from cahdel import measure, model
from cahdel.blocks import written_min_coarse
from cahdel.loop import flop_pin_cap, lumped_leaf
from cahdel.spice import ROOT, Corner, SimulationError, prepare, run
from cahdel.tables import line_tables, start_state

PERIOD_PS = 2000.0
SOURCE_START_PS = 200.0
RIPPLE_PP_MV = 18.0
RIPPLE_HZ = 10e6

# PHASE RUN
# The tap steps are read on the edge launched by reference edge TAP_EDGE, which reaches tap 63
# at about 10 ns at ss and gives the same steps as later edges within 0.3 ps over the line. The
# detector phase is the mean over the fbk edges from SETTLED_EDGE on, because each code load
# moves it for two cycles (5 ps at ss).
PHASE_STOP_NS = 12.0
TAP_EDGE = 1
SETTLED_EDGE = 2
PHASE_EDGES = 5                 # fbk edges the phase run must show

# RIPPLE RUN
# The window takes the edges launched from SETTLED_NS on, which have settled at every corner. The
# delay peaks for the edge launched about 2 ns before the supply's trough, so a trough at 7 ns
# and the crest 50 ns later put both delay extremes inside a 52 ns window. The run then ends
# before 60 ns instead of covering a whole 100 ns ripple period.
SETTLED_NS = 4.0
TROUGH_NS = 7.0
WINDOW_NS = 52.0                # launch times covered after SETTLED_NS

# OPERATING POINT
# With the start state's .ic the operating point needs source stepping at some corners and fails
# with it alone at others, and which one changes with the circuits. Each run takes the usual
# sequence first and source stepping alone if that fails, at the cost of the failed attempt.
OPERATING_POINTS = ("", "gminsteps=0")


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


def window_pp(launches, delays, start, span):
    """Peak-to-peak delay of the edges launched from `start` on, which must cover `span`."""
    launches = np.asarray(launches, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if launches.shape != delays.shape or launches.ndim != 1:
        raise measure.MeasureError("launch times and delays differ in shape")
    inside = launches >= start
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"{np.count_nonzero(inside)} edges launched after {start:.4g}")
    covered = launches[inside][-1] - launches[inside][0]
    if covered < span:
        raise measure.MeasureError(f"the window covers {covered:.4g}, {span:.4g} needed")
    return float(np.ptp(delays[inside]))


def ripple_phase_deg(trough_s, frequency=RIPPLE_HZ):
    """The SIN source's phase that puts the supply's trough at trough_s."""
    return float(-90.0 - 360.0 * ((frequency * trough_s) % 1.0))


# RUNS

def deck_run(corner, name, coarse, fine, stop_ns, vectors, ripple_mv=0.0):
    for attempt, options in enumerate(OPERATING_POINTS):
        try:
            return _deck_run(corner, name, coarse, fine, stop_ns, vectors, ripple_mv, options)
        except SimulationError as error:
            if "operating point" not in str(error) or attempt == len(OPERATING_POINTS) - 1:
                raise


def _deck_run(corner, name, coarse, fine, stop_ns, vectors, ripple_mv, options):
    deck = prepare(ROOT / "benches" / "ripple.sp", corner, name=name, replace={
        "HALF_PERIOD": f"{PERIOD_PS / 2:g}p", "FIXED_COARSE": coarse, "FIXED_FINE": fine,
        "RIPPLE_AMPLITUDE": f"{ripple_mv / 2:g}m",
        "RIPPLE_PHASE": f"{ripple_phase_deg(TROUGH_NS * 1e-9):.3f}",
        "STOP_TIME": f"{stop_ns:.2f}n", "SAVED": " ".join(vectors), "RECORD": f"{name}.txt",
        "INITIAL_CONDITIONS": start_state(corner.vdd, coarse, fine),
        "OPERATING_POINT": options,
        ".include circuits/leaf.spice": ".include leaf_lumped.spice"})
    _, cpu = run(deck)
    return measure.read_wrdata(corner.folder / f"{name}.txt"), cpu


def edges(wave, name, vdd):
    for vector in ("time", f"v({name})"):
        if vector not in wave:
            raise SimulationError(f"the record holds no {vector}")
    return measure.edge_times(wave["time"], wave[f"v({name})"], "rise", vdd / 2)


def phase_run(corner):
    """Detector phase and forward delay at coarse 0 and fine reset, and every tap's step."""
    vectors = ["v(ref_in)", "v(leaf_far)", "v(xcore.refd)", "v(xcore.fbk)"] + [
        f"v(xcore.tap{k})" for k in range(model.COARSE_CODES)]
    wave, cpu = deck_run(corner, "ripple_phase", 0, model.FINE_RESET, PHASE_STOP_NS, vectors)
    found = analyse_phase(wave, corner.vdd)
    found["cpu"] = cpu
    return found


def analyse_phase(wave, vdd, period_ps=PERIOD_PS):
    period = period_ps * 1e-12
    reference = edges(wave, "ref_in", vdd)
    refd = edges(wave, "xcore.refd", vdd)
    fbk = edges(wave, "xcore.fbk", vdd)
    leaf = edges(wave, "leaf_far", vdd)
    if fbk.size < PHASE_EDGES or reference.size <= TAP_EDGE:
        raise SimulationError(f"the phase run shows {fbk.size} fbk and {reference.size} ref_in edges")

    # The line starts empty, so the first leaf edge comes from the first reference edge.
    _, forward = launched_delays(reference, leaf, leaf[0] - reference[0], period)
    detector = measure.phase_error(fbk, refd, period)[SETTLED_EDGE:]
    detector = detector[0] + np.mean(measure.wrap(detector - detector[0], period))

    # TAP STEPS
    taps = []
    last = reference[TAP_EDGE]
    for k in range(model.COARSE_CODES):
        rises = edges(wave, f"xcore.tap{k}", vdd)
        rises = rises[rises > last]
        if rises.size == 0:
            raise SimulationError(f"the edge from reference edge {TAP_EDGE} never reached tap {k}")
        last = rises[0]
        taps.append(last)
    taps = np.array(taps) * 1e12
    return {"detector_ps": float(detector) * 1e12, "forward_ps": float(forward[-1]) * 1e12,
            "coarse_ps": taps - taps[0]}


def lock_code(phase, fine_ps, period_ps=PERIOD_PS):
    """The code at which the controller asserts lock from reset, on the detector phase at coarse 0
    and fine reset, the coarse steps of the running line and the fine table."""
    tables = model.Tables(phase["detector_ps"] - fine_ps[model.FINE_RESET], phase["coarse_ps"], fine_ps)
    settings = model.Settings(min_coarse=written_min_coarse(1e6 / period_ps))
    result, _ = model.cold_lock(tables, period_ps, settings=settings)
    if result.cycles is None:
        raise SimulationError(f"the controller does not lock on this corner's delays (stopped at "
                              f"coarse {result.coarse} fine {result.fine})")
    forward = (phase["forward_ps"] + phase["coarse_ps"][result.coarse] + fine_ps[result.fine]
               - fine_ps[model.FINE_RESET])
    return result.coarse, result.fine, forward


def ripple_run(corner, coarse, fine, expected_ps, ripple_mv, name):
    stop_ns = SOURCE_START_PS / 1000 + SETTLED_NS + WINDOW_NS + expected_ps / 1000 + 0.5
    wave, cpu = deck_run(corner, name, coarse, fine, stop_ns, ["v(ref_in)", "v(leaf_far)"], ripple_mv)
    pp, forward = analyse_ripple(wave, corner.vdd, expected_ps)
    return pp, forward, cpu


def analyse_ripple(wave, vdd, expected_ps, period_ps=PERIOD_PS):
    """Peak-to-peak and median of leaf less ref_in over the window, rising edges, in ps."""
    launches, delays = launched_delays(edges(wave, "ref_in", vdd), edges(wave, "leaf_far", vdd),
                                       expected_ps * 1e-12, period_ps * 1e-12)
    pp = window_pp(launches, delays, SETTLED_NS * 1e-9, 0.5 / RIPPLE_HZ)
    return pp * 1e12, float(np.median(delays)) * 1e12


def main():
    parser = argparse.ArgumentParser(prog="python3 -m cahdel.ripple")
    parser.add_argument("--quiet", action="store_true",
                        help="also run the same length without ripple, to separate settling from ripple")
    arguments = parser.parse_args()
    corner = Corner()
    lumped_leaf(corner, flop_pin_cap(corner))

    # LOCK CODE
    tables, _ = line_tables(corner)
    phase = phase_run(corner)
    coarse, fine, expected = lock_code(phase, tables.fine_ps)

    # RIPPLE
    jitter, forward, cpu = ripple_run(corner, coarse, fine, expected, RIPPLE_PP_MV, "ripple")
    found = {
        "lock_coarse": coarse,
        "lock_fine": fine,
        "periods_at_lock": round(forward / PERIOD_PS),
        "lock_forward_ps": forward,
        "code0_detector_ps": phase["detector_ps"],
        "jitter_pp_ps": jitter,
        "phase_cpu_minutes": phase["cpu"] / 60,
        "ripple_cpu_minutes": cpu / 60,
    }
    if arguments.quiet:
        quiet, _, cpu = ripple_run(corner, coarse, fine, expected, 0.0, "ripple_quiet")
        found.update({"quiet_pp_ps": quiet, "quiet_cpu_minutes": cpu / 60})

    # The bench's own CPU with every simulation it started.
    times = os.times()
    found["cpu_minutes"] = (times.user + times.system + times.children_user + times.children_system) / 60
    measure.print_figures(found)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError, model.LockError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
