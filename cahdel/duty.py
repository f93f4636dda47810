import numpy as np

from cahdel import measure
from cahdel.spice import ROOT, SimulationError, prepare, run
from cahdel.tables import PERIOD_PS, SOURCE_EDGE_PS, SOURCE_START_PS, start_state

BASE_DUTY_PCT = 50.0
DUTIES_PCT = (48.0, 52.0)
DUTY_TOLERANCE_PCT = 0.3    # ref_in against the duty asked of the source
LEAST_PAIRS = 2
VECTORS = ("time", "v(ref_in)", "v(leaf_far)", "v(xcore.refd)", "v(xcore.fbk)", "v(xcore.load)")
SETTLE_CYCLES = 2           # the first leaf edge, after the forward delay

# A duty change reaches refd's pair at the next edge, and the leaf's pair only after the forward
# delay in whole periods, so each segment is read from this many edges after that.
CHANGE_EDGES = 2

# The mux and fine line open their code latches for one output cycle after they sample load, and
# the leaf and fbk edges around it move by a few ps although the code stays. Pairs whose leaf edge
# lies within half a period before and one and a half after load falls are left out. With the
# dividers started at 111 load falls 4.1 to 4.6 cycles in and every eight after, so the second
# change is placed where those pairs are already passed over.
LOAD_BEFORE_CYCLES = 0.5
LOAD_AFTER_CYCLES = 1.5
SEGMENTS = ((BASE_DUTY_PCT, 6), (DUTIES_PCT[0], 6), (DUTIES_PCT[1], 6))


# REFERENCE

def reference_points(segments, vdd, period_ps=PERIOD_PS, edge_ps=SOURCE_EDGE_PS, start_ps=SOURCE_START_PS):
    """PWL lines for a clock whose mid-rail high time is duty % of the period, cycle by cycle.

    segments holds (duty_pct, cycles) in order; the last duty runs one more cycle so that the
    last segment's final edges have partners at fbk.
    """
    if not segments or any(cycles < 1 for _, cycles in segments):
        raise SimulationError("the reference needs at least one cycle in each segment")
    duties = [duty for duty, cycles in segments for _ in range(cycles)] + [segments[-1][0]]
    points = [(0.0, 0.0)]
    for k, duty in enumerate(duties):
        high = period_ps * duty / 100
        if not edge_ps < high < period_ps - edge_ps:
            raise SimulationError(f"a {duty:g} % duty cycle leaves no flat top or bottom")
        rise = start_ps + k * period_ps
        points += [(rise, 0.0), (rise + edge_ps, vdd), (rise + high, vdd), (rise + high + edge_ps, 0.0)]
    text = "\n".join(f"+ {time:.1f}p {level:g}" for time, level in points)
    return text, start_ps + len(duties) * period_ps


def duty_run(corner, leaf, coarse, fine, segments, name):
    points, stop_ps = reference_points(segments, corner.vdd)
    deck = prepare(ROOT / "benches" / "duty.sp", corner, name=name, replace={
        "OPEN_COARSE": coarse, "OPEN_FINE": fine, "REFERENCE_POINTS": points,
        "STOP_TIME": f"{stop_ps / 1000:.3f}n",
        "INITIAL_CONDITIONS": start_state(corner.vdd, coarse, fine, dividers=True),
        "duty.txt": f"{name}.txt", ".include circuits/leaf.spice": f".include {leaf.name}"})
    _, cpu = run(deck)
    return measure.read_wrdata(corner.folder / f"{name}.txt", VECTORS), cpu


# MEASURES

def edges(wave, vdd):
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise SimulationError("the duty run saved no " + ", ".join(missing))
    t = wave["time"]
    return {name: measure.edge_times(t, wave[f"v({name})"], "rise", vdd / 2)
            for name in ("ref_in", "leaf_far", "xcore.refd", "xcore.fbk")}


def pair_phases(found, period):
    """Leaf edge time, leaf error and detector phase by reference edge index.

    A leaf edge belongs to its nearest ref_in edge. An fbk edge belongs to its nearest refd edge,
    and that refd edge to the last ref_in edge before it.
    """
    reference, leaf = found["ref_in"], found["leaf_far"]
    refd, fbk = found["xcore.refd"], found["xcore.fbk"]
    count = reference.size
    leaf_time = np.full(count, np.nan)
    leaf_error = np.full(count, np.nan)
    detector = np.full(count, np.nan)

    errors = measure.phase_error(leaf, reference, period)
    owners = np.searchsorted(reference, leaf - errors - period / 4)
    leaf_time[owners] = leaf
    leaf_error[owners] = errors

    phases = measure.phase_error(fbk, refd, period)
    owners = np.searchsorted(reference, fbk - phases) - 1
    keep = owners >= 0
    detector[owners[keep]] = phases[keep]
    return leaf_time, leaf_error, detector


def near_load(leaf_time, load_falls, period):
    """Pairs whose leaf edge lies in the window around a falling edge of load."""
    near = np.zeros(leaf_time.shape, dtype=bool)
    for fall in load_falls:
        near |= (leaf_time >= fall - LOAD_BEFORE_CYCLES * period) & (leaf_time < fall + LOAD_AFTER_CYCLES * period)
    return near


def segment_skews(wave, vdd, segments, period_ps=PERIOD_PS):
    """The leaf's error less the detector's phase in each duty segment, the skew that the loop
    leaves once it has moved fbk onto refd.

    The first segment is read from SETTLE_CYCLES on, each later one from the forward delay in
    whole periods plus CHANGE_EDGES after its first cycle, each up to the edge that starts its
    last cycle, since a refd edge already feels the falling reference edge of its own cycle.
    Every segment's duty cycle at ref_in is checked against the one asked.
    """
    t = wave["time"]
    period = period_ps * 1e-12
    found = edges(wave, vdd)
    reference = found["ref_in"]
    forward = int(np.rint((found["leaf_far"][0] - reference[0]) / period))
    leaf_time, leaf_error, detector = pair_phases(found, period)
    clean = ~near_load(leaf_time, measure.crossings(t, wave["v(xcore.load)"], vdd / 2, "fall"), period)
    duty = measure.duty_cycle(t, wave["v(ref_in)"], vdd / 2) * 100
    leaf_duty = measure.duty_cycle(t, wave["v(leaf_far)"], vdd / 2) * 100

    results = []
    first = 0
    for number, (asked, cycles) in enumerate(segments):
        last = first + cycles
        if duty.size < last or abs(np.mean(duty[first:last]) - asked) > DUTY_TOLERANCE_PCT:
            raise SimulationError(f"ref_in did not run at {asked:g} % in cycles {first} to {last - 1}")
        start = SETTLE_CYCLES if number == 0 else first + forward + CHANGE_EDGES
        chosen = slice(start, last)
        pairs = ~np.isnan(leaf_error[chosen]) & ~np.isnan(detector[chosen]) & clean[chosen]
        if np.count_nonzero(pairs) < LEAST_PAIRS:
            raise SimulationError(f"{np.count_nonzero(pairs)} leaf and fbk pairs at {asked:g} %, "
                                  f"{LEAST_PAIRS} needed")
        leaf_mean = float(np.mean(leaf_error[chosen][pairs]))
        detector_mean = float(np.mean(detector[chosen][pairs]))
        # leaf_duty[i] is the leaf cycle that starts at the leaf edge of pair i + forward.
        leaf_cycles = leaf_duty[max(start - forward - 1, 0):max(last - forward, 0)]
        results.append({"skew_ps": (leaf_mean - detector_mean) * 1e12, "leaf_ps": leaf_mean * 1e12,
                        "detector_ps": detector_mean * 1e12, "pairs_count": int(np.count_nonzero(pairs)),
                        "ref_duty_pct": float(np.mean(duty[first:last])),
                        "leaf_duty_pct": float(np.mean(leaf_cycles)) if leaf_cycles.size else float("nan")})
        first = last
    return results


def skew_shift(skews, base=BASE_DUTY_PCT, duties=DUTIES_PCT):
    """The largest |change| of the locked skew over the unequal duties against the base duty."""
    missing = [duty for duty in (base, *duties) if duty not in skews]
    if missing:
        raise SimulationError("no locked skew at " + ", ".join(f"{duty:g} %" for duty in missing))
    values = [skews[duty] for duty in (base, *duties)]
    if not all(np.isfinite(values)):
        raise SimulationError("a locked skew is not finite")
    shifts = {duty: skews[duty] - skews[base] for duty in duties}
    return max(abs(shift) for shift in shifts.values()), shifts


# RUN

def duty_figures(corner, leaf, coarse, fine, segments=SEGMENTS):
    """The duty run at a held code, its skew in each part and the largest shift against 50 %."""
    wave, cpu = duty_run(corner, leaf, coarse, fine, segments, "duty")
    found = {"duty_coarse": coarse, "duty_fine": fine}
    skews = {}
    for (duty, _), result in zip(segments, segment_skews(wave, corner.vdd, segments)):
        skews[duty] = result["skew_ps"]
        for key, value in result.items():
            name, unit = key.rsplit("_", 1)
            found[f"duty_{name}_{duty:g}_{unit}"] = value
    worst, shifts = skew_shift(skews)
    for duty, shift in shifts.items():
        found[f"duty_shift_{duty:g}_ps"] = shift
    found["skew_shift_ps"] = worst
    found["duty_cpu_minutes"] = cpu / 60
    return found
