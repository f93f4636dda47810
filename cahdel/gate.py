import subprocess
import sys

import numpy as np

from cahdel import measure
from cahdel.loop import PERIOD_PS, SOURCE_START_PS, build, code_delay, flop_pin_cap, lumped_leaf
from cahdel.spice import COSIM_REVERSAL, ROOT, Corner, SimulationError, prepare, run
from cahdel.tables import start_state

PRESET = (40, 8)            # coarse and fine, well above the reset code
RESET_START_CYCLES = 5.3    # rst_n falls a few cycles in
RESET_CYCLES = 0.8          # and stays low for less than one reference cycle
STOP_CYCLES = 37          # ss showed 16 resumed edges in 44 cycles, so this leaves two spare
RESUMED_EDGES = 6           # leaf edges needed at the new code
GAP_CYCLES = 2.0            # a low phase this long is the gated stop


def gate_run(corner):
    build(corner.folder, "ctrl_cosim", ["benches/ctrl_cosim.sv", "rtl/dll_ctrl.sv"])
    leaf, _ = lumped_leaf(corner, flop_pin_cap(corner))
    period = PERIOD_PS * 1e-12
    reset_start = SOURCE_START_PS * 1e-12 + RESET_START_CYCLES * period
    reset_stop = reset_start + RESET_CYCLES * period
    deck = prepare(ROOT / "benches" / "gate.sp", corner, replace={
        "HALF_PERIOD": f"{PERIOD_PS / 2:g}p", "PRESET_COARSE": PRESET[0], "PRESET_FINE": PRESET[1],
        "CODE_DELAY_PS": f"{code_delay(corner):g}",
        "RESET_FALL": f"{reset_start * 1e12:.1f}p", "RESET_LOW": f"{reset_start * 1e12 + 50:.1f}p",
        "RESET_RISE": f"{reset_stop * 1e12:.1f}p", "RESET_HIGH": f"{reset_stop * 1e12 + 50:.1f}p",
        "STOP_TIME": f"{(SOURCE_START_PS + STOP_CYCLES * PERIOD_PS) / 1000:.3f}n",
        "INITIAL_CONDITIONS": start_state(corner.vdd, *PRESET, dividers=True),
        ".include circuits/leaf.spice": f".include {leaf.name}"})
    _, cpu = run(deck, allow=COSIM_REVERSAL)
    found = analyse_gate(measure.read_wrdata(corner.folder / "gate.txt"), corner.vdd, reset_start)
    found["gate_cpu_minutes"] = cpu / 60
    return found


def analyse_gate(wave, vdd, reset_start):
    t = wave["time"]
    period = PERIOD_PS * 1e-12
    leaf = wave["v(leaf_far)"]
    starts, widths, high = measure.phases(t, leaf, vdd / 2)
    rises = measure.crossings(t, leaf, vdd / 2, "rise")

    # STOP
    # The gated stop is the one long low phase, and it must follow the reset.
    gaps = np.nonzero(~high & (widths > GAP_CYCLES * period))[0]
    if gaps.size != 1:
        raise SimulationError(f"the leaf stopped {gaps.size} times, once expected")
    gap = int(gaps[0])
    stopped, resumed = starts[gap], starts[gap] + widths[gap]
    if stopped < reset_start:
        raise SimulationError("the leaf stopped before the reset")
    after = rises[rises >= resumed - 1e-15]
    if after.size < RESUMED_EDGES + 1:
        raise SimulationError(f"{after.size} leaf edges after the stop, {RESUMED_EDGES + 1} needed")

    # CODES
    # The controller's codes at the reset and when the leaf came back, and the codes held in the
    # mux's and fine line's own latches, which the line runs at, then and at the end of the run.
    times = [reset_start, resumed, t[-1] - 0.1 * period]
    coarse = measure.bus_codes(t, [wave[f"v(c{bit})"] for bit in range(6)], times[:2], vdd)
    fine = measure.fine_codes(t, [wave[f"v(fa{bit})"] for bit in range(8)],
                              [wave[f"v(fb{bit})"] for bit in range(8)], times[:2], vdd)
    held_coarse = measure.bus_codes(t, [wave[f"v(xcore.xmux.c{bit})"] for bit in range(6)], times[1:], vdd)
    held_fine = measure.fine_codes(t, [wave[f"v(xcore.xfine.fa{bit}_en)"] for bit in range(8)],
                                   [wave[f"v(xcore.xfine.fb{bit}_en)"] for bit in range(8)], times[1:], vdd)

    # GATE TIMING
    # The line input's stop against line_on and against the first coarse code change after the
    # reset: the line must be quiet before the mux can take the reset code.
    line_on_falls = measure.crossings(t, wave["v(line_on)"], vdd / 2, "fall")
    if line_on_falls.size != 1:
        raise SimulationError(f"line_on fell {line_on_falls.size} times, once expected")
    input_starts, input_widths, input_high = measure.phases(t, wave["v(xcore.line_in)"], vdd / 2)
    input_gaps = np.nonzero(~input_high & (input_widths > GAP_CYCLES * period))[0]
    if input_gaps.size != 1:
        raise SimulationError(f"the line input stopped {input_gaps.size} times, once expected")
    quiet = input_starts[input_gaps[0]]
    moves = np.concatenate([measure.crossings(t, wave[f"v(c{bit})"], vdd / 2, edge)
                            for bit in range(6) for edge in ("rise", "fall")])
    moves = moves[moves > reset_start]
    if moves.size == 0:
        raise SimulationError("the coarse code never moved after the reset")

    width, _, _ = measure.narrowest_phase(t, leaf, vdd / 2)
    after_reset = starts >= reset_start
    return {
        "narrowest_phase_pct": width / period * 100,
        "narrowest_after_reset_pct": float(np.min(widths[after_reset])) / period * 100,
        "leaf_edges": int(rises.size),
        "resumed_edges": int(after.size),
        "gated_ns": widths[gap] * 1e9,
        "reset_coarse": int(coarse[0]), "reset_fine": int(fine[0]),
        "controller_coarse": int(coarse[1]), "controller_fine": int(fine[1]),
        "resume_coarse": int(held_coarse[0]), "resume_fine": int(held_fine[0]),
        "end_coarse": int(held_coarse[1]), "end_fine": int(held_fine[1]),
        "gate_close_ns": (quiet - line_on_falls[0]) * 1e9,
        "gate_lead_ns": (moves.min() - quiet) * 1e9,
    }


def main():
    measure.print_figures(gate_run(Corner()))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"gate: {error}", file=sys.stderr)
        sys.exit(1)
