import math
import os
import sys

import numpy as np

from cahdel import measure, model
from cahdel.blocks import written_min_coarse
from cahdel.loop import flop_pin_cap, lumped_leaf
from cahdel.ripple import held_fine
from cahdel.spice import ROOT, Corner, SimulationError, figures, parallel, prepare, run
from cahdel.tables import start_state

DECK = ROOT / "benches" / "noise.sp"
PERIOD_PS = 1250.0
FINE = model.FINE_RESET

# PHASE RUN
# One run at coarse 0 gives the leaf's delay and every tap's step on the edge from reference
# edge PHASE_EDGE. By its stop that edge has passed tap 22 at ss, beyond any lock code at
# 800 MHz. It only chooses the code, so it takes a longer step than the runs that measure.
PHASE_EDGE = 1
PHASE_STOP_NS = 4.5
PHASE_STEP_PS = 10.0

# QUIET RUN
# Its crossings at PLACE_EDGE place the kicks and bias the noise decks. It runs at the kick run's
# step: at 15 ps each coarse cell came out 0.7 ps slower, and the kicks landed up to 29 ps early
# at the leaf. It stops QUIET_MARGIN_PS after the phase run's forward delay from that edge.
PLACE_EDGE = 2
QUIET_MARGIN_PS = 500.0
SOURCE_START_PS = 200.0

# At ss and coarse 16 the mux's segment delays on reference edge 3 stood 70 to 80 fs off those on
# edges 8 to 15, which agreed within 3 fs, so the reference edges start at edge 6.
FIRST_REFERENCE = 6

# KICK RUN
# A 10 ps step limit scattered the sensitivities by a factor of two from kick to kick, and 5 ps
# held them within a few percent of a run with a second sign. The kicks are Gaussian pulses
# from behavioural sources, which add no breakpoint, so the kicked and the unkicked edges share
# one time grid and the unkicked ones give the baseline to within 0.1 fs.
KICK_STEP_PS = 5.0
KICK_WIDTH_PS = 5.0             # 1/e half-width; the trapezoid rule loses under 0.1 % of its charge
KICK_FRACTIONS = (0.0025, 0.005)    # of the node's charge, C * vdd
KICKED_PER_REFERENCE = 4
SEGMENT_AFTER = 3               # entries after the kicked one at which its shift is read
SCAN_OFFSETS = (-1.0, -0.75, -0.5, -0.25, 0.25, 0.5, 0.75)   # of the stage's interval
LINEARITY_LIMIT_PCT = 25.0
FLOOR_FRACTION = 0.1            # of the median kick shift
PLACEMENT_LIMIT_PS = 10.0

# NOISE DECKS
NOISE_START_HZ = 1e4
NOISE_STOP_HZ = 1e11
NOISE_POINTS = 5                # a decade
LOW_HZ = 1e4                    # integration starts here
HIGH_PASS_HZ = 1e6              # and here for the second figure
CAPACITANCE_HZ = (1e9, 1e10)
HOLD_INDUCTANCE = "1e9"
HOLD_CAPACITANCE = "1m"
LEVEL_MARGIN = 0.1              # of vdd: a select or enable read at its rail
LARGEST_COUNT = 3

BLOCKS = ("rx", "line_gate", "coarse_line", "tap_mux", "fine_line", "repeater", "leaf")


class Stage:
    """One entry of the forward path: the node that the edge crosses and the nodes that move with it."""

    def __init__(self, node, block, rising, weight=0, members=()):
        self.node = node
        self.block = block
        self.rising = rising
        self.weight = weight
        self.members = (node,) + tuple(members)

    @property
    def edge(self):
        return "rise" if self.rising else "fall"

    @property
    def label(self):
        return self.node if self.weight <= 1 else f"{self.node} x{self.weight}"


# PATH

def forward_path(coarse, mid_cell=None, tap_cell=None):
    """The path of a rising leaf edge from ref_in, one entry for each node in the order it crosses.

    An entry's weight is the number of nodes its kicks and noise stand for, 0 where it is only
    crossed. Coarse cells 1 to `coarse` are alike, so one cell's mid node and one cell's tap stand
    for all of them. The wire and the leaf trunk each move as one node, so each is one entry.
    """
    if not 1 <= coarse <= model.COARSE_MAX:
        raise ValueError(f"coarse code {coarse} out of range")
    default_mid, default_tap = sampled_cells(coarse)
    mid_cell = default_mid if mid_cell is None else mid_cell
    tap_cell = default_tap if tap_cell is None else tap_cell
    if not (1 <= mid_cell <= coarse and 1 <= tap_cell <= coarse):
        raise ValueError(f"cells {mid_cell} and {tap_cell} are not on the path at coarse {coarse}")
    path = [Stage("ref_in", "source", True)]
    for node, rising in (("xrx.a", False), ("xrx.b", True), ("xrx.c", False), ("refr", True)):
        path.append(Stage(node, "rx", rising, 1))
    path += [Stage("xgate.inb", "line_gate", False, 1), Stage("line_in", "line_gate", True, 1)]
    for k in range(coarse + 1):
        mid_weight = 1 if k == 0 else coarse if k == mid_cell else 0
        tap_weight = 1 if k == 0 else coarse if k == tap_cell else 0
        path += [Stage(f"xline.xcell{k}.mid", "coarse_line", False, mid_weight),
                 Stage(f"tap{k}", "coarse_line", True, tap_weight)]
    row = coarse // 8
    for node, rising in ((f"xmux.tapb{coarse}", False), (f"xmux.tapd{coarse}", True),
                         (f"xmux.group{row}", True), (f"xmux.groupb{row}", False),
                         (f"xmux.groupbuf{row}", True), ("xmux.merge", True), ("xmux.out1", False),
                         ("line_out", True)):
        path.append(Stage(node, "tap_mux", rising, 1))
    for node, rising in (("xfine.inx", False), ("xfine.mid", True), ("xfine.stage_b", False),
                         ("fine_out", True)):
        path.append(Stage(node, "fine_line", rising, 1))
    path.append(Stage("xspine_rep.mid", "repeater", False, 1))
    path.append(Stage("spine_a", "repeater", True, 1,
                      [f"xspine_wire.n{k}" for k in range(1, 10)] + ["spine_b"]))
    path.append(Stage("xleaf.xdriver.mid", "leaf", False, 1))
    path.append(Stage("xleaf.n0", "leaf", True, 1, [f"xleaf.n{k}" for k in range(1, 9)] + ["leaf_far"]))
    return path


def sampled_cells(coarse):
    """The cells whose mid node and tap stand for the line, near its middle.

    The tap lies two cells after the mid node, five entries on, so that the two scans can share
    edges. Below coarse 3 they cannot, and the kick run grows by seven edges.
    """
    mid_cell = max(1, (coarse + 1) // 2 - 1)
    return mid_cell, min(coarse, mid_cell + 2)


def held_nodes(path, coarse, fine=FINE):
    """Every node that the noise decks hold: the path, the fine line's load, and the latched
    levels that the path's devices see (states), which could otherwise settle either way at the
    operating point."""
    return [node for stage in path for node in stage.members] + ["line_load"] + [
        node for node, _ in states(coarse, fine)]


def states(coarse, fine=FINE):
    """The latched levels on the path as (node, level): the line gate open, the mux's selects of
    the path's tap and the fine line's enables."""
    return [("xgate.qb", 0)] + selects(coarse) + enables(fine)


def selects(coarse):
    """The mux's select nodes that put the path's tap on its group node and that group on merge,
    as (node, level), level 1 for a gate that must be high."""
    row, column = divmod(coarse, 8)
    position = 7 - column if row % 2 else column
    return [(f"xmux.pos{row}_{position}", 1), (f"xmux.posb{row}_{position}", 0),
            (f"xmux.grp{row}", 1), (f"xmux.grpb{row}", 0)]


def enables(fine=FINE):
    """The fine line's section enables at a fine code, as (node, level)."""
    sections = {"fa": (16 - fine + 1) // 2, "fb": (16 - fine) // 2}
    return [(f"xfine.{stage}{bit}_en", int(bit < count)) for stage, count in sections.items() for bit in range(8)]


# CROSSINGS

def follow_edge(wave, path, start, vdd, period):
    """Crossing time of every entry for the edge that leaves ref_in at `start`.

    Each entry must cross in its own direction after the entry before it and within half a period.
    """
    t = wave["time"]
    times = []
    previous = start
    for stage in path:
        vector = f"v({stage.node})"
        if vector not in wave:
            raise measure.MeasureError(f"the record holds no {vector}")
        crossed = measure.crossings(t, wave[vector], vdd / 2, stage.edge)
        crossed = crossed[(crossed > previous - 10e-12) & (crossed < previous + period / 2)]
        if crossed.size == 0:
            raise measure.MeasureError(f"{stage.node} has no {stage.edge} crossing within half a period "
                                       f"after {previous:.4g}")
        previous = float(crossed[0])
        times.append(previous)
    return np.array(times)


def edge_train(t, v, edge, level, anchor, anchor_edge, period, count):
    """Crossings of one direction, entry k from reference edge k; NaN where there is none.

    `anchor` is the crossing from reference edge `anchor_edge`. A second crossing that falls to
    one edge raises.
    """
    crossed = measure.crossings(t, v, level, edge)
    index = np.round((crossed - anchor) / period).astype(int) + anchor_edge
    train = np.full(count, np.nan)
    keep = (index >= 0) & (index < count)
    index, crossed = index[keep], crossed[keep]
    if np.unique(index).size != index.size:
        raise measure.MeasureError(f"two {edge} crossings fall to one reference edge")
    off = np.abs(crossed - anchor - (index - anchor_edge) * period)
    if np.any(off > period / 4):
        raise measure.MeasureError(f"a {edge} crossing lies {np.max(off) / period:.2f} periods from its place")
    train[index] = crossed
    return train


def intervals(times):
    """Time from the crossing before each entry to the one after it; the last entry takes twice
    the time from the crossing before it.

    A node may cross a little before the node that drives it (at ff the mux's group inverter
    crossed 1.4 ps before its pass-gate input), but every interval must be positive.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 3 or not np.all(np.isfinite(times)):
        raise measure.MeasureError("crossings are too few or not finite")
    result = np.empty(times.size)
    result[0] = np.nan
    result[1:-1] = times[2:] - times[:-2]
    result[-1] = 2 * (times[-1] - times[-2])
    if np.any(result[1:] <= 0):
        raise measure.MeasureError("crossings are out of order")
    return result


# KICK SCHEDULE

class Kick:
    def __init__(self, index, offset_ps, size):
        self.index = index
        self.offset_ps = offset_ps
        self.size = size
        self.edge = None
        self.charge = None


def plan_kicks(path, interval_ps, scanned):
    """Kicks at every weighted entry's crossing, a second size on every other one and on each
    entry in `scanned`, and a scan across the crossing of each entry in `scanned`.

    The second size only checks that the shift is linear in the charge. On every entry it
    lengthened the kick run by three edges at ff, where the short line leaves few entries between
    the weighted ones.
    """
    kicks = []
    weighted = [index for index, stage in enumerate(path) if stage.weight > 0]
    for number, index in enumerate(weighted):
        kicks.append(Kick(index, 0.0, 0))
        if number % 2 == 0 or index in scanned:
            kicks += [Kick(index, 0.0, size) for size in range(1, len(KICK_FRACTIONS))]
    for index in scanned:
        kicks += [Kick(index, fraction * interval_ps[index], 0) for fraction in SCAN_OFFSETS]
    return kicks


def schedule(kicks, first_edge, spacing=SEGMENT_AFTER + 1, per_reference=KICKED_PER_REFERENCE):
    """Put the kicks on edges so that two on one edge lie `spacing` entries apart, and put an
    unkicked reference edge first, after every `per_reference` kicked edges and last.

    Returns the reference edges; each kick gets its edge.
    """
    if spacing < 1 or per_reference < 1:
        raise ValueError("spacing and edges between references must be positive")
    slots = []
    for kick in sorted(kicks, key=lambda kick: kick.index):
        for slot in slots:
            if all(abs(kick.index - other.index) >= spacing for other in slot):
                slot.append(kick)
                break
        else:
            slots.append([kick])
    references = [first_edge]
    edge = first_edge
    for number, slot in enumerate(slots):
        if number and number % per_reference == 0:
            edge += 1
            references.append(edge)
        edge += 1
        for kick in slot:
            kick.edge = edge
    references.append(edge + 1)
    return references


def kick_sources(path, kicks, anchors, anchor_edge, period):
    """Behavioural current sources, one for each kicked node, each a sum of Gaussian pulses that
    push charge into the node."""
    width = KICK_WIDTH_PS * 1e-12
    pulses = {}
    for kick in kicks:
        centre = anchors[kick.index] + (kick.edge - anchor_edge) * period + kick.offset_ps * 1e-12
        peak = kick.charge / (width * math.sqrt(math.pi))
        pulses.setdefault(kick.index, []).append((centre, peak))
    lines = []
    for index, terms in sorted(pulses.items()):
        body = "\n+ + ".join(f"{peak:.6g}*exp(-((time-{centre * 1e12:.3f}p)/{KICK_WIDTH_PS:g}p)**2)"
                             for centre, peak in sorted(terms))
        lines.append(f"bkick{index} 0 {path[index].node} i = {body}")
    return "\n".join(lines)


# SENSITIVITY

def segment_shifts(trains, path, kicks, references, after=SEGMENT_AFTER):
    """Each kick's shift of its segment delay against the reference edges, in seconds.

    The segment runs from the entry before the kicked one to the entry `after` past it, or to
    leaf_far near the end, so a kick upstream on the same edge moves both ends alike. The
    baseline is interpolated linearly between the reference edges.
    """
    references = np.asarray(references, dtype=int)
    shifts = []
    for kick in kicks:
        first = path[kick.index - 1].node
        last_index = kick.index + after
        last = path[last_index].node if last_index < len(path) - 1 else "leaf_far"
        segment = trains[last] - trains[first]
        baseline = segment[references]
        if not np.all(np.isfinite(baseline)) or not math.isfinite(segment[kick.edge]):
            raise measure.MeasureError(f"the edge of a kick at {path[kick.index].node} or a reference "
                                       "edge did not reach its segment's end")
        shifts.append(segment[kick.edge] - np.interp(kick.edge, references, baseline))
    return np.array(shifts)


def reference_floor(trains, path, references, after=SEGMENT_AFTER):
    """Largest departure of a reference edge's segment delay from the line through its neighbours,
    over every segment, in seconds."""
    references = np.asarray(references, dtype=int)
    if references.size < 3:
        raise measure.MeasureError("three reference edges are needed to see the floor")
    worst = 0.0
    for index in range(1, len(path)):
        last_index = index + after
        last = path[last_index].node if last_index < len(path) - 1 else "leaf_far"
        values = (trains[last] - trains[path[index - 1].node])[references]
        inner = values[1:-1]
        line = np.interp(references[1:-1], references[[0, -1]], values[[0, -1]])
        worst = max(worst, float(np.max(np.abs(inner - line))))
    return worst


def sensitivity_window(offsets, values):
    """The integral of the squared sensitivity over the squared sensitivity at the crossing.

    `values` are sensitivities at `offsets` from the crossing, one of them at the crossing itself;
    the sensitivity is taken as zero one spacing beyond each end of the scan.
    """
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.shape != values.shape or offsets.size < 3:
        raise measure.MeasureError("a scan needs three or more offsets, each with its value")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("the scan holds NaN or inf")
    order = np.argsort(offsets)
    offsets, values = offsets[order], values[order]
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("two kicks of the scan share an offset")
    centre = int(np.argmin(np.abs(offsets)))
    spacing = np.min(np.diff(offsets))
    if abs(offsets[centre]) > spacing / 2:
        raise measure.MeasureError("the scan has no kick at the crossing")
    if values[centre] == 0:
        raise measure.MeasureError("the sensitivity at the crossing is zero")
    ends = np.concatenate([[offsets[0] - (offsets[1] - offsets[0])], offsets,
                           [offsets[-1] + (offsets[-1] - offsets[-2])]])
    squares = np.concatenate([[0.0], values ** 2, [0.0]])
    return float(np.trapezoid(squares, ends) / values[centre] ** 2)


# NOISE

def band_power(frequency, density, low, high):
    """Integral of a one-sided density over [low, high], each interval taken as a power law.

    Power-law pieces are exact for white and 1/f noise on a logarithmic sweep. The band must lie
    inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise measure.MeasureError("frequency and density differ in shape or are too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise measure.MeasureError("the spectrum holds NaN or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasureError("frequencies are not positive and increasing")
    if np.any(density <= 0):
        raise measure.MeasureError("the density is not positive everywhere")
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"band {low:.3g} to {high:.3g} Hz lies outside the sweep "
                                   f"({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    slopes = np.diff(np.log(density)) / np.diff(np.log(frequency))

    def at(f):
        k = min(max(int(np.searchsorted(frequency, f, side="right")) - 1, 0), frequency.size - 2)
        return k, density[k] * (f / frequency[k]) ** slopes[k]

    def piece(f1, s1, f2, slope):
        if abs(slope + 1) < 1e-9:
            return s1 * f1 * math.log(f2 / f1)
        return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)

    total = 0.0
    start, start_density = at(low)
    f1, s1 = low, start_density
    k = start
    while True:
        f2 = min(frequency[k + 1], high)
        total += piece(f1, s1, f2, slopes[k])
        if f2 >= high:
            return total
        k += 1
        f1, s1 = frequency[k], density[k]


def capacitance(frequency, inoise, onoise, points=CAPACITANCE_HZ):
    """Node capacitance from |Z| = onoise / inoise at two frequencies where the node is a
    conductance in parallel with a capacitance."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = []
    for f in points:
        k = int(np.argmin(np.abs(np.log(frequency / f))))
        if abs(math.log(frequency[k] / f)) > 0.05:
            raise measure.MeasureError(f"the sweep has no point at {f:.3g} Hz")
        if not (inoise[k] > 0 and onoise[k] > 0):
            raise measure.MeasureError("the noise spectra are not positive")
        admittance.append((2 * math.pi * frequency[k], inoise[k] / onoise[k]))
    (w1, y1), (w2, y2) = admittance
    squared = (y2 ** 2 - y1 ** 2) / (w2 ** 2 - w1 ** 2)
    if not squared > 0:
        raise measure.MeasureError("the node's admittance does not rise with frequency")
    return math.sqrt(squared)


def stage_jitter(sensitivity, window, frequency, density, low=LOW_HZ):
    """Rms time error of one node for one edge, in seconds.

    The noise current is taken as steady at its density at the crossing for the window, so the
    charge it adds has the variance window^2 times the density integrated from `low` to
    1/(2 window), the noise bandwidth of a window of that length. sensitivity is in s/C.
    """
    if not window > 0:
        raise measure.MeasureError(f"window of {window:g} s")
    power = band_power(frequency, density, low, 1 / (2 * window))
    return abs(sensitivity) * window * math.sqrt(power)


def combine(contributions):
    """Total rms from (name, weight, rms) rows of uncorrelated nodes: each row stands for
    `weight` nodes alike."""
    total = 0.0
    for name, weight, rms in contributions:
        if not (weight > 0 and math.isfinite(rms) and rms >= 0):
            raise measure.MeasureError(f"contribution {name} has weight {weight} and rms {rms}")
        total += weight * rms ** 2
    return math.sqrt(total)


def largest(contributions, count=LARGEST_COUNT):
    """The `count` rows with the largest weighted variance, largest first."""
    if count < 1:
        raise ValueError("count must be positive")
    return sorted(contributions, key=lambda row: row[1] * row[2] ** 2, reverse=True)[:count]


# DECKS

def transient_analysis(name, stop_ps, step_ps, vectors):
    # The vectors are saved from the control section: a .save card of a hundred inner nodes cost
    # about 10 s of netlist parsing.
    saved = " ".join(vectors)
    return "\n".join([
        ".options method=trap klu reltol=2e-3",
        f".tran 5p {stop_ps:.1f}p 0 {step_ps:g}p",
        ".control", f"save {saved}", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt {saved}", ".endc"])


def transient_deck(corner, name, coarse, stop_ps, step_ps, vectors, probes=""):
    return prepare(DECK, corner, name=name, replace={
        "HALF_PERIOD": f"{PERIOD_PS / 2:g}p", "FIXED_COARSE": coarse, "FINE_SOURCES": held_fine(FINE),
        "INITIAL_CONDITIONS": start_state(corner.vdd, coarse, FINE, scope=""),
        "REFERENCE_SOURCE": f"pulse(0 {{vdd}} {SOURCE_START_PS:g}p {{edge}} {{edge}} {{half-edge}} {{2*half}})",
        ".include circuits/leaf.spice": ".include leaf_lumped.spice",
        "PROBES": probes or "* none",
        "ANALYSIS": transient_analysis(name, stop_ps, step_ps, vectors)})


def bias_deck(corner, name, coarse, path, measured, bias, with_mux):
    """The path at the bias of each measured entry's crossing, for .noise.

    Each node of the path sits on a 1 GH inductor to a source at its voltage at that instant, so
    the operating point is the transient's, and on 1 mF to ground, so no other node's noise
    reaches the measured one. The measured entry's own nodes keep their feeds but lose the
    capacitors. The default solver is used, since KLU breaks .noise.
    """
    nodes = [node for node in held_nodes(path, coarse) if with_mux or not node.startswith("xmux.")]
    lines = []
    for k, node in enumerate(nodes):
        lines += [f"lhold{k} {node} hold_feed{k} {HOLD_INDUCTANCE}",
                  f"rfeed{k} hold_feed{k} hold_level{k} 1e15 noisy=0",
                  f"vlevel{k} hold_level{k} 0 0",
                  f"chold{k} {node} hold_sink{k} {HOLD_CAPACITANCE}",
                  f"rsink{k} hold_sink{k} 0 1e15 noisy=0"]
    for index in measured:
        lines.append(f"iinj{index} 0 {path[index].node} dc 0 ac 0")

    # The first Newton attempt from the start values always failed and cost four times the gmin
    # stepping that followed it, so the decks go straight to gmin stepping.
    control = [".options method=trap reltol=2e-3 noopiter", ".control", "set wr_singlescale", "set wr_vecnames"]
    for number, index in enumerate(measured):
        stage = path[index]
        for k, node in enumerate(nodes):
            control += [f"alter vlevel{k} dc = {bias[index][node]:.5f}", f"alter rfeed{k} = 1",
                        f"alter rsink{k} = {'1e15' if node in stage.members else '1'}"]
        if number == 0:
            checks = [(node, level) for node, level in states(coarse) if with_mux or not node.startswith("xmux.")]
            control.append("op")
            for check, (node, _) in enumerate(checks):
                control += [f"let level{check} = v({node})", f'echo "level_{check} = $&level{check}"']
        control += [f"alter @iinj{index}[acmag] = 1",
                    f"noise v({stage.node}) iinj{index} dec {NOISE_POINTS} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                    "setplot previous",
                    f"wrdata noise_{index}.txt inoise_spectrum onoise_spectrum",
                    f"alter @iinj{index}[acmag] = 0"]
    control.append(".endc")

    replace = {
        "HALF_PERIOD": f"{PERIOD_PS / 2:g}p", "FIXED_COARSE": coarse, "FINE_SOURCES": held_fine(FINE),
        "INITIAL_CONDITIONS": "* the latched levels are held",
        "REFERENCE_SOURCE": "0",
        ".include circuits/leaf.spice": ".include leaf_lumped.spice",
        "PROBES": "\n".join(lines), "ANALYSIS": "\n".join(control)}
    if not with_mux:
        # The mux's 1725 devices would set the cost of every operating point, and no node outside
        # it has a channel to the mux.
        replace["\nxmux "] = "\n* xmux "
    return prepare(DECK, corner, name=name, replace=replace), checks


def read_bias_run(corner, deck, text, measured, checks):
    found = figures(text)
    for number, (node, level) in enumerate(checks):
        name = f"level_{number}"
        if name not in found:
            raise SimulationError(f"{deck.name} printed no level for {node}")
        expected = level * corner.vdd
        if abs(found[name] - expected) > LEVEL_MARGIN * corner.vdd:
            raise SimulationError(f"{node} sits at {found[name]:.3g} V in {deck.name}, {expected:g} V expected")
    spectra = {}
    for index in measured:
        table = measure.read_wrdata(corner.folder / f"noise_{index}.txt")
        for vector in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            if vector not in table:
                raise SimulationError(f"noise_{index}.txt holds no {vector}")
        spectra[index] = table
    return spectra


# LOCK CODE

def edge_delays(reference, leaf, taps, edge):
    """The leaf's delay and each tap's crossing for the edge launched by reference edge `edge`.

    The line starts empty, so leaf edge k comes from reference edge k. Tap k's crossing is the
    first after tap k-1's, and taps that the edge has not reached by the end of the record are NaN.
    """
    reference = np.asarray(reference, dtype=float)
    leaf = np.asarray(leaf, dtype=float)
    if reference.size <= edge + 1 or leaf.size <= edge:
        raise measure.MeasureError(f"{reference.size} reference and {leaf.size} leaf edges, "
                                   f"edge {edge} needed at both")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(leaf))):
        raise measure.MeasureError("edge times hold NaN or inf")
    forward = leaf[edge] - reference[edge]
    if not 0 < forward or (edge > 0 and abs(leaf[edge] - leaf[edge - 1] - (reference[edge] - reference[edge - 1]))
                           > 0.1 * (reference[edge] - reference[edge - 1])):
        raise measure.MeasureError(f"leaf edge {edge} is not the one that reference edge {edge} launched")
    crossed = np.full(len(taps), np.nan)
    previous = reference[edge]
    for k, rises in enumerate(taps):
        rises = np.asarray(rises, dtype=float)
        rises = rises[rises > previous]
        if rises.size == 0:
            break
        previous = crossed[k] = rises[0]
    if np.isnan(crossed[0]):
        raise measure.MeasureError(f"the edge from reference edge {edge} never reached tap 0")
    return forward, crossed


def lock_coarse(forward, taps, period, min_coarse):
    """The coarse code nearest lock at fine 8, and the forward delay there.

    `forward` is the leaf's delay at coarse 0 and `taps` every tap's crossing on one edge, NaN
    past the last one reached. The controller's sweep from `min_coarse` stops where the delay
    passes the first whole number of periods above its start, and fine tracking then settles on
    whichever neighbouring code lies nearer.
    """
    taps = np.asarray(taps, dtype=float)
    reached = taps[np.isfinite(taps)]
    if not (forward > 0 and period > 0) or not 0 <= min_coarse < reached.size:
        raise measure.MeasureError(f"forward delay {forward:g}, period {period:g} or MIN_COARSE {min_coarse} "
                                   f"is not usable with {reached.size} taps")
    if np.any(np.isnan(taps[:reached.size])) or np.any(np.diff(reached) <= 0):
        raise measure.MeasureError("the tap crossings are not in order")
    delays = forward + reached - reached[0]
    target = math.ceil(delays[min_coarse] / period) * period
    above = np.nonzero(delays[min_coarse:] >= target)[0]
    if above.size == 0:
        raise measure.MeasureError(f"the taps reached stop short of {target / period:.0f} periods")
    code = min_coarse + int(above[0])
    if code > min_coarse and target - delays[code - 1] < delays[code] - target:
        code -= 1
    return code, float(delays[code])


# RUNS

def phase_run(corner):
    """The coarse code nearest lock and the forward delay that the phase run predicts there."""
    vectors = ["v(ref_in)", "v(leaf_far)"] + [f"v(tap{k})" for k in range(model.COARSE_CODES)]
    deck = transient_deck(corner, "noise_phase", 0, PHASE_STOP_NS * 1000, PHASE_STEP_PS, vectors)
    run(deck)
    wave = measure.read_wrdata(corner.folder / "noise_phase.txt")
    for vector in vectors:
        if vector not in wave:
            raise SimulationError(f"noise_phase.txt holds no {vector}")
    rises = {vector: measure.crossings(wave["time"], wave[vector], corner.vdd / 2, "rise") for vector in vectors}
    forward, taps = edge_delays(rises["v(ref_in)"], rises["v(leaf_far)"],
                                [rises[f"v(tap{k})"] for k in range(model.COARSE_CODES)], PHASE_EDGE)
    return lock_coarse(forward, taps, PERIOD_PS * 1e-12, written_min_coarse(1e6 / PERIOD_PS))


def quiet_run(corner, coarse, path, predicted):
    vectors = [f"v({node})" for node in held_nodes(path, coarse)] + ["v(ref_in)"]
    vectors = list(dict.fromkeys(vectors))
    stop_ps = SOURCE_START_PS + PLACE_EDGE * PERIOD_PS + predicted * 1e12 + QUIET_MARGIN_PS
    deck = transient_deck(corner, "noise_quiet", coarse, stop_ps, KICK_STEP_PS, vectors)
    run(deck)
    wave = measure.read_wrdata(corner.folder / "noise_quiet.txt")
    period = PERIOD_PS * 1e-12
    start = reference_edge(wave, corner.vdd, PLACE_EDGE)
    times = follow_edge(wave, path, start, corner.vdd, period)
    bias = {}
    for index, stage in enumerate(path):
        bias[index] = {node: float(np.interp(times[index], wave["time"], wave[f"v({node})"]))
                       for node in held_nodes(path, coarse)}
    return times, bias


def reference_edge(wave, vdd, number):
    rises = measure.crossings(wave["time"], wave["v(ref_in)"], vdd / 2, "rise")
    if rises.size <= number:
        raise measure.MeasureError(f"ref_in rose {rises.size} times, {number + 1} needed")
    return float(rises[number])


def bias_runs(corner, coarse, path, bias):
    measured = [index for index, stage in enumerate(path) if stage.weight > 0]
    core = [index for index in measured if path[index].block != "tap_mux"]
    mux = [index for index in measured if path[index].block == "tap_mux"]
    spectra = {}
    # The two decks share no node, so they run side by side.
    decks = [(bias_deck(corner, name, coarse, path, chosen, bias, with_mux), chosen)
             for name, chosen, with_mux in (("noise_bias_mux", mux, True), ("noise_bias_core", core, False))]
    texts = parallel(*((run, deck) for (deck, _), _ in decks))
    for ((deck, checks), chosen), (text, _) in zip(decks, texts):
        spectra.update(read_bias_run(corner, deck, text, chosen, checks))
    return spectra


def kick_run(corner, coarse, path, times, spectra, interval_ps, scanned):
    period = PERIOD_PS * 1e-12
    kicks = plan_kicks(path, interval_ps, scanned)
    references = schedule(kicks, FIRST_REFERENCE)
    for kick in kicks:
        table = spectra[kick.index]
        node_cap = capacitance(table["frequency"], table["inoise_spectrum"], table["onoise_spectrum"])
        kick.charge = KICK_FRACTIONS[kick.size] * node_cap * corner.vdd
    last = references[-1]
    stop_ps = (times[-1] + (last - PLACE_EDGE) * period) * 1e12 + 300.0
    vectors = [f"v({stage.node})" for stage in path] + ["v(leaf_far)"]
    deck = transient_deck(corner, "noise_kicks", coarse, stop_ps, KICK_STEP_PS, vectors,
                          kick_sources(path, kicks, times, PLACE_EDGE, period))
    run(deck)
    wave = measure.read_wrdata(corner.folder / "noise_kicks.txt")

    # EDGE TRAINS
    anchors = dict(zip([stage.node for stage in path], times))
    anchors["leaf_far"] = None
    trains = {}
    count = last + 1
    for stage in path:
        trains[stage.node] = edge_train(wave["time"], wave[f"v({stage.node})"], stage.edge, corner.vdd / 2,
                                        anchors[stage.node], PLACE_EDGE, period, count)
    leaf_anchor = measure.crossings(wave["time"], wave["v(leaf_far)"], corner.vdd / 2, "rise")
    leaf_anchor = leaf_anchor[np.argmin(np.abs(leaf_anchor - times[-1]))]
    trains["leaf_far"] = edge_train(wave["time"], wave["v(leaf_far)"], "rise", corner.vdd / 2,
                                    leaf_anchor, PLACE_EDGE, period, count)

    # SHIFTS
    shifts = segment_shifts(trains, path, kicks, references)
    floor = reference_floor(trains, path, references)
    if floor > FLOOR_FRACTION * np.median(np.abs(shifts)):
        raise SimulationError(f"the reference edges wander by {floor * 1e15:.2f} fs against a median "
                              f"kick shift of {np.median(np.abs(shifts)) * 1e15:.2f} fs")

    # Where each kick landed, from the reference edges' own crossings
    placement = 0.0
    landed = []
    for kick in kicks:
        train = trains[path[kick.index].node]
        relative = train[references] - np.asarray(references) * period
        crossing = np.interp(kick.edge, references, relative) + kick.edge * period
        centre = times[kick.index] + (kick.edge - PLACE_EDGE) * period + kick.offset_ps * 1e-12
        landed.append(centre - crossing)
        if kick.offset_ps == 0:
            placement = max(placement, abs(centre - crossing))
    if placement > PLACEMENT_LIMIT_PS * 1e-12:
        raise SimulationError(f"a kick landed {placement * 1e12:.1f} ps from its crossing")
    return kicks, shifts, np.array(landed), floor, placement


def analyse(path, kicks, shifts, landed, interval_ps, scanned, spectra):
    """Per-entry sensitivity, window and rms, the linearity of the kicks and the scan windows."""
    crossing = {}
    doubled = {}
    scans = {index: ([], []) for index in scanned}
    for kick, shift, offset in zip(kicks, shifts, landed):
        sensitivity = shift / kick.charge
        if kick.offset_ps == 0 and kick.size == 0:
            crossing[kick.index] = sensitivity
        elif kick.offset_ps == 0:
            doubled[kick.index] = sensitivity
        if kick.index in scans and kick.size == 0:
            scans[kick.index][0].append(offset)
            scans[kick.index][1].append(sensitivity)

    windows = {}
    ratios = {}
    for index in scanned:
        windows[index] = sensitivity_window(*scans[index])
        ratios[index] = windows[index] / (interval_ps[index] * 1e-12)

    rows = []
    total_variance = {}
    for index, stage in enumerate(path):
        if stage.weight == 0:
            continue
        window = windows.get(index, interval_ps[index] * 1e-12)
        table = spectra[index]
        density = table["inoise_spectrum"] ** 2
        rms = stage_jitter(crossing[index], window, table["frequency"], density)
        above = stage_jitter(crossing[index], window, table["frequency"], density, HIGH_PASS_HZ)
        rows.append({"index": index, "stage": stage, "sensitivity": crossing[index], "window": window,
                     "rms": rms, "above": above})
        total_variance[index] = stage.weight * rms ** 2

    total = sum(total_variance.values())
    linearity = 0.0
    for index, sensitivity in doubled.items():
        if total_variance[index] >= 0.01 * total:
            linearity = max(linearity, abs(sensitivity / crossing[index] - 1) * 100)
    return rows, ratios, linearity


def main():
    corner = Corner()
    lumped_leaf(corner, flop_pin_cap(corner))
    period = PERIOD_PS * 1e-12

    # LOCK CODE
    coarse, predicted = phase_run(corner)
    path = forward_path(coarse)
    mid_cell, tap_cell = sampled_cells(coarse)
    sampled = (f"xline.xcell{mid_cell}.mid", f"tap{tap_cell}")

    # QUIET RUN
    times, bias = quiet_run(corner, coarse, path, predicted)
    interval_ps = intervals(times) * 1e12
    scanned = [next(index for index, stage in enumerate(path) if stage.node == node) for node in sampled]

    # NOISE AT THE CROSSINGS
    spectra = bias_runs(corner, coarse, path, bias)

    # KICKS
    kicks, shifts, landed, floor, placement = kick_run(corner, coarse, path, times, spectra, interval_ps, scanned)
    rows, ratios, linearity = analyse(path, kicks, shifts, landed, interval_ps, scanned, spectra)
    if linearity > LINEARITY_LIMIT_PCT:
        raise SimulationError(f"the sensitivity moved {linearity:.1f} % between the two kick sizes")

    # FIGURES
    contributions = [(row["stage"].label, row["stage"].weight, row["rms"]) for row in rows]
    found = {"coarse_code": coarse, "fine_code": FINE, "forward_ps": (times[-1] - times[0]) * 1e12,
             "predicted_forward_ps": predicted * 1e12,
             "periods_at_code": (times[-1] - times[0]) / period,
             "rj_rms_ps": combine(contributions) * 1e12,
             "rj_above_1mhz_ps": combine([(row["stage"].label, row["stage"].weight, row["above"])
                                          for row in rows]) * 1e12}
    for block in BLOCKS:
        found[f"rj_{block}_ps"] = combine([row for row, source in zip(contributions, rows)
                                           if source["stage"].block == block]) * 1e12
    cell = [row for row in rows if row["stage"].node in sampled]
    found["rj_coarse_cell_fs"] = combine([(row["stage"].label, 1, row["rms"]) for row in cell]) * 1e15
    found["window_ratio_mid"] = ratios[scanned[0]]
    found["window_ratio_tap"] = ratios[scanned[1]]
    found["kick_linearity_pct"] = linearity
    found["kick_floor_fs"] = floor * 1e15
    found["kick_placement_ps"] = placement * 1e12
    found["kicks"] = len(kicks)

    times_now = os.times()
    found["cpu_minutes"] = (times_now.user + times_now.system + times_now.children_user
                            + times_now.children_system) / 60
    measure.print_figures(found)

    # LARGEST SOURCES
    print("rj_rms_ps is an estimate: device noise from .noise at each node's crossing, carried to the leaf "
          "by the delay sensitivity of charge kicks in one transient, since ngspice has no periodic noise "
          "analysis and its devices are silent in transient")
    total = sum(weight * rms ** 2 for _, weight, rms in contributions)
    by_label = {row["stage"].label: row for row in rows}
    for label, weight, rms in largest(contributions):
        row = by_label[label]
        print(f"largest: {label} ({row['stage'].block}) {weight * rms ** 2 / total * 100:.1f} % of the variance, "
              f"{row['sensitivity'] * 1e-3:.2f} ps/fC over a {row['window'] * 1e12:.0f} ps window, "
              f"{rms * 1e15:.0f} fs a node")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
