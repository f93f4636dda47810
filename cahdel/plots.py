"""Datasheet plots from a loop, loop_full or noise bench run folder.

    python3 -m cahdel.plots RUN_FOLDER OUTPUT_FOLDER
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from cahdel import measure, model  # noqa: E402
from cahdel.spice import figures, require  # noqa: E402

PERIOD_PS = 1250.0


def delay_tables(folder, output):
    # The fine codes and the coarse taps come from two decks since the fine bench was split.
    found = figures((folder / "tables.log").read_text())
    found.update(figures((folder / "tables_taps.log").read_text()))
    taps = np.array(require(found, [f"coarse_tap_{k}" for k in range(model.COARSE_CODES)], "tables_taps.log"))
    fine = np.array(require(found, [f"fine_code_{k}" for k in range(model.FINE_CODES)], "tables.log"))
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.plot(np.arange(1, 64), np.diff(taps), ".-")
    left.set_xlabel("coarse code")
    left.set_ylabel("step (ps)")
    left.set_title("coarse steps")
    right.plot(np.arange(1, 17), np.diff(fine), ".-")
    right.set_xlabel("fine code")
    right.set_ylabel("step (ps)")
    right.set_title("fine steps")
    for axis, steps in ((left, np.diff(taps)), (right, np.diff(fine))):
        axis.grid(alpha=0.3)
        axis.set_ylim(0, 1.2 * np.max(steps))
    figure.suptitle(f"Delay steps, schematic, {folder.name} (loop bench block run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "delay_tables.png", dpi=90)
    plt.close(figure)


def settling_path(folder, output):
    """The settling run's codes and leaf phase, with the model's leaf phase on the same codes."""
    wave = measure.read_wrdata(folder / "settle.txt")
    updates, line = measure.read_trace(folder / "settle_trace.txt")
    path = np.genfromtxt(folder / "path.csv", delimiter=",", names=True)
    t = wave["time"]
    vdd = float(np.max(wave["v(ref_in)"]))
    reference = measure.edge_times(t, wave["v(ref_in)"], "rise", vdd / 2)
    leaf = measure.edge_times(t, wave["v(leaf_far)"], "rise", vdd / 2)
    errors = measure.phase_error(leaf, reference, PERIOD_PS * 1e-12)
    lock = measure.crossings(t, wave["v(lock)"], vdd / 2, "rise")
    starts = line[:, 0] * 1e-3
    stops = np.append(starts[1:], t[-1] * 1e9)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.step(starts, line[:, 1] * model.CARRY_CODES + line[:, 2], where="post")
    top.set_ylabel(f"coarse × {model.CARRY_CODES} + fine")
    bottom.plot(leaf * 1e9, errors * 1e12, ".", markersize=3, label="leaf edges")
    modelled = path["model_leaf_ps"]
    for start, stop, value in zip(starts, stops, modelled):
        if np.isfinite(value):
            bottom.plot([start, stop], [value, value], color="C1", linewidth=1)
    bottom.plot([], [], color="C1", label="model")
    bottom.set_ylabel("leaf − ref_in (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, loc="lower right")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        if lock.size:
            axis.axvline(lock[0] * 1e9, color="k", linestyle="--", linewidth=0.8)
    figure.suptitle(f"Settling run at {folder.name}, 800 MHz, behavioural line on the transistor spine "
                    "(lock at the dashed line)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / f"settling_{folder.name}.png", dpi=90)
    plt.close(figure)


def lock_transient(folder, output):
    wave = measure.read_wrdata(folder / "loop.txt")
    t = wave["time"]
    vdd = float(np.max(wave["v(ref_in)"]))
    times = measure.update_times(t, wave["v(clk_ctl)"], "rise", vdd / 2, 3e-9)
    coarse = measure.bus_codes(t, [wave[f"v(c{bit})"] for bit in range(6)], times, vdd)
    fine = measure.fine_codes(t, [wave[f"v(fa{bit})"] for bit in range(8)],
                              [wave[f"v(fb{bit})"] for bit in range(8)], times, vdd)
    reference = measure.edge_times(t, wave["v(ref_in)"], "rise", vdd / 2)
    leaf = measure.edge_times(t, wave["v(leaf_far)"], "rise", vdd / 2)
    errors = measure.phase_error(leaf, reference, PERIOD_PS * 1e-12)
    lock = measure.crossings(t, wave["v(lock)"], vdd / 2, "rise")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.step(times * 1e9, coarse * model.CARRY_CODES + fine, where="post")
    top.set_ylabel(f"coarse × {model.CARRY_CODES} + fine")
    bottom.plot(leaf * 1e9, errors * 1e12, ".", markersize=3)
    bottom.set_ylabel("leaf − ref_in (ps)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        if lock.size:
            axis.axvline(lock[0] * 1e9, color="k", linestyle="--", linewidth=0.8)
    figure.suptitle(f"Closed loop on transistors at {folder.name}, 800 MHz (lock asserted at the dashed line)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output / f"lock_transient_{folder.name}.png", dpi=90)
    plt.close(figure)


def jitter_by_source(folder, output):
    """The noise bench's random jitter estimate by block, from its printed figures."""
    found = figures((folder / "command.log").read_text())
    blocks = ("rx", "line_gate", "coarse_line", "tap_mux", "fine_line", "repeater", "leaf")
    values = np.array(require(found, [f"rj_{block}_ps" for block in blocks], "command.log")) * 1e3
    (total, coarse) = require(found, ["rj_rms_ps", "coarse_code"], "command.log")
    share = values ** 2 / np.sum(values ** 2) * 100

    figure, axis = plt.subplots(figsize=(6, 3.2))
    bars = axis.barh(np.arange(len(blocks)), values)
    for bar, percent in zip(bars, share):
        axis.text(bar.get_width(), bar.get_y() + bar.get_height() / 2, f" {percent:.0f} %", va="center",
                  fontsize=8)
    axis.set_yticks(np.arange(len(blocks)), blocks)
    axis.invert_yaxis()
    axis.set_xlabel("rms at the leaf (fs), with its share of the variance")
    axis.set_xlim(0, 1.2 * np.max(values))
    axis.grid(axis="x", alpha=0.3)
    figure.suptitle(f"Random jitter estimate by block, noise bench at {folder.name} (schematic)\n"
                    f"800 MHz, coarse {coarse:.0f}, fine 8: {total:.2f} ps rms", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "jitter_by_source.png", dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    if (folder / "noise_kicks.txt").is_file():
        jitter_by_source(folder, output)
        return
    delay_tables(folder, output)
    if (folder / "settle.txt").is_file():
        settling_path(folder, output)
    else:
        lock_transient(folder, output)


if __name__ == "__main__":
    main()
