import subprocess
import sys

import numpy as np

from cahdel import measure, model
from cahdel.spice import ROOT, Corner, SimulationError, prepare, run
from cahdel.tables import line_tables, loop_phase

PERIOD_PS = 1250.0
PHASE_ERROR_PS = 100.0      # preset error, the same as a 100 ps spine step from lock
HOLD_UPDATES = 6            # held in lock after it is asserted
MARGIN_UPDATES = 3
SAMPLE_DELAY_PS = 1000.0    # codes are read this long after the controller clock rises

CODE_NETS = ([f"c{bit}" for bit in range(6)] + [f"fa{bit}" for bit in range(8)]
             + [f"fb{bit}" for bit in range(8)])


def build_controller(folder):
    image = folder / "ctrl_cosim.vvp"
    sources = [ROOT / "benches" / "ctrl_cosim.sv", ROOT / "rtl" / "dll_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "ctrl_cosim",
                    "-o", str(image)] + [str(source) for source in sources], check=True)
    return image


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


def model_recovery(tables, period_ps, coarse, fine, updates):
    loop = model.Loop(tables, period_ps)
    loop.controller.preset(coarse, fine)
    finished = loop.run(updates, until=lambda control: control.lock)
    loop.run(HOLD_UPDATES)
    codes = loop.trace.codes()
    index = measure.first_reversal(codes, direction=1)
    return index * model.UPDATE_CYCLES, finished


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
    times = np.concatenate([before, rises + SAMPLE_DELAY_PS * 1e-12])
    times = times[times <= t[-1]]
    coarse = measure.bus_codes(t, [wave[f"v(c{bit})"] for bit in range(6)], times, vdd)
    fine = measure.fine_codes(t, [wave[f"v(fa{bit})"] for bit in range(8)],
                              [wave[f"v(fb{bit})"] for bit in range(8)], times, vdd)
    if (coarse[0], fine[0]) != preset:
        raise SimulationError(f"controller started at {coarse[0]}/{fine[0]}, preset was "
                              f"{preset[0]}/{preset[1]}")
    times[0] = 0.0
    return times, measure.linear_codes(coarse, fine)


def analyse(wave, vdd, preset):
    t = wave["time"]
    period = PERIOD_PS * 1e-12
    update = model.UPDATE_CYCLES * period
    times, codes = code_trace(t, wave, vdd, preset)

    lock = wave["v(lock)"]
    lock_rises = measure.crossings(t, lock, vdd / 2, "rise")
    lock_falls = measure.crossings(t, lock, vdd / 2, "fall")
    lock_time = lock_rises[0] if lock_rises.size else t[-1]
    held = (t[-1] - lock_time) / update

    reference = measure.edge_times(t, wave["v(ref_in)"], "rise", vdd / 2)
    leaf = measure.edge_times(t, wave["v(leaf_far)"], "rise", vdd / 2)
    errors = measure.phase_error(leaf, reference, period)
    start = lock_time if lock_rises.size else t[-1] - HOLD_UPDATES * update
    mean_skew = measure.skew(leaf, errors, start, t[-1])
    dither = measure.dither(leaf, errors, start, t[-1])
    locked = (lock_rises.size > 0 and lock_falls.size == 0 and held >= HOLD_UPDATES
              and abs(mean_skew) < period / 4)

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
        "locked": int(locked),
        "lock_time_ns": lock_time * 1e9,
        "skew_ps": mean_skew * 1e12,
        "dither_pp_ps": dither * 1e12,
        "power_mw": power * 1e3,
        "sink_power_mw": sink * 1e3,
        "recover_cycles": recover,
        "ref_late_setup_ps": setup * 1e12,
        "ref_late_hold_ps": hold * 1e12,
    }


def main():
    corner = Corner()
    folder = corner.folder
    build_controller(folder)

    # BLOCK RUNS
    tables, line_figures = line_tables(corner)
    phase = loop_phase(corner, tables)
    coarse, fine, start_error = choose_preset(phase, PERIOD_PS, PHASE_ERROR_PS)
    predicted, lock_updates = model_recovery(phase, PERIOD_PS, coarse, fine, 200)
    updates = lock_updates + HOLD_UPDATES + MARGIN_UPDATES
    stop_ns = updates * model.UPDATE_CYCLES * PERIOD_PS / 1000 + 2

    # CLOSED LOOP
    deck = prepare(ROOT / "benches" / "loop.sp", corner, replace={
        "PRESET_COARSE": coarse, "PRESET_FINE": fine, "STOP_TIME": f"{stop_ns:.1f}n"})
    _, cpu = run(deck)
    found = analyse(measure.read_wrdata(folder / "loop.txt"), corner.vdd, (coarse, fine))

    figures = dict(line_figures)
    figures.update({"preset_coarse": coarse, "preset_fine": fine, "preset_error_ps": start_error})
    figures.update(found)
    figures.update({
        "model_recover_cycles": predicted,
        "model_error_pct": abs(predicted - found["recover_cycles"]) / found["recover_cycles"] * 100,
        "loop_cpu_minutes": cpu / 60,
    })
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError, model.LockError,
            subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
