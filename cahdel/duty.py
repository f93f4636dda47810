import os
import subprocess
import sys

import numpy as np

from cahdel import measure, model
from cahdel.loop import PERIOD_PS, SOURCE_START_PS, block_runs, check_code
from cahdel.spice import ROOT, Corner, SimulationError, prepare, run
from cahdel.tables import start_state

BASE_DUTY_PCT = 50.0
DUTIES_PCT = (48.0, 52.0)
RUN_CYCLES = 10
SETTLE_CYCLES = 6           # edges before this are passed over
DUTY_TOLERANCE_PCT = 0.3    # ref_in against the duty asked of the source
VECTORS = ("time", "v(ref_in)", "v(leaf_far)", "v(xcore.refd)", "v(xcore.fbk)")


def duty_run(corner, coarse, fine, duty_pct):
    name = f"duty_{duty_pct:g}"
    stop_ns = (SOURCE_START_PS + RUN_CYCLES * PERIOD_PS) / 1000
    deck = prepare(ROOT / "benches" / "duty.sp", corner, name=name, replace={
        "OPEN_COARSE": coarse, "OPEN_FINE": fine, "PERIOD": f"{PERIOD_PS:g}p",
        "HIGH_TIME": f"{PERIOD_PS * duty_pct / 100:g}p", "STOP_TIME": f"{stop_ns:.3f}n",
        "INITIAL_CONDITIONS": start_state(corner.vdd, coarse, fine), "duty.txt": f"{name}.txt"})
    run(deck)
    wave = measure.read_wrdata(corner.folder / f"{name}.txt", VECTORS)
    return locked_skew(wave, corner.vdd, duty_pct)


def locked_skew(wave, vdd, duty_pct, period_ps=PERIOD_PS, settle_cycles=SETTLE_CYCLES):
    """The leaf's error less the detector's phase, averaged after the first settle_cycles.

    That is the skew the loop leaves once it has moved fbk onto refd. The reference's own duty
    cycle is checked against duty_pct, so a source that was not driven as asked fails.
    """
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise SimulationError("the duty run saved no " + ", ".join(missing))
    t = wave["time"]
    period = period_ps * 1e-12
    reference = measure.edge_times(t, wave["v(ref_in)"], "rise", vdd / 2)
    start = reference[0] + (settle_cycles - 0.5) * period
    if t[-1] < start + 2 * period:
        raise SimulationError(f"the run ends {(t[-1] - start) / period:.1f} cycles after settling")

    # DUTY CYCLES
    duty = measure.duty_cycle(t, wave["v(ref_in)"], vdd / 2) * 100
    if abs(np.mean(duty) - duty_pct) > DUTY_TOLERANCE_PCT:
        raise SimulationError(f"ref_in ran at {np.mean(duty):.2f} % where {duty_pct:g} % was asked")
    leaf_duty = measure.duty_cycle(t, wave["v(leaf_far)"], vdd / 2) * 100

    # SKEW
    leaf = measure.edge_times(t, wave["v(leaf_far)"], "rise", vdd / 2)
    refd = measure.edge_times(t, wave["v(xcore.refd)"], "rise", vdd / 2)
    fbk = measure.edge_times(t, wave["v(xcore.fbk)"], "rise", vdd / 2)
    leaf_error = measure.skew(leaf, measure.phase_error(leaf, reference, period), start, t[-1])
    detector = measure.skew(fbk, measure.phase_error(fbk, refd, period), start, t[-1])
    return {"skew_ps": (leaf_error - detector) * 1e12, "leaf_ps": leaf_error * 1e12,
            "detector_ps": detector * 1e12, "ref_duty_pct": float(np.mean(duty)),
            "leaf_duty_pct": float(np.mean(leaf_duty[-(RUN_CYCLES - settle_cycles):]))}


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


def duty_bench(corner):
    tables, _, phase, placement = block_runs(corner)
    step = float(tables.fine_ps[-1] / model.FINE_MAX)
    coarse, fine, _ = check_code(phase, placement, PERIOD_PS, step)

    found = {"duty_coarse": coarse, "duty_fine": fine}
    skews = {}
    for duty in (BASE_DUTY_PCT, *DUTIES_PCT):
        result = duty_run(corner, coarse, fine, duty)
        skews[duty] = result["skew_ps"]
        for key, value in result.items():
            name, unit = key.rsplit("_", 1)
            found[f"{name}_{duty:g}_{unit}"] = value
    worst, shifts = skew_shift(skews)
    for duty, shift in shifts.items():
        found[f"shift_{duty:g}_ps"] = shift
    found["skew_shift_ps"] = worst
    return found


def main():
    before = os.times()
    found = duty_bench(Corner())
    after = os.times()
    found["duty_cpu_minutes"] = (after.children_user - before.children_user
                                 + after.children_system - before.children_system) / 60
    measure.print_figures(found)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError, subprocess.CalledProcessError) as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
