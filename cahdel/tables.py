from dataclasses import dataclass

import numpy as np

from cahdel import measure, model
from cahdel.spice import ROOT, SimulationError, figures, prepare, require, run

PERIOD_PS = 1250.0
DIVIDERS = ("xdiv1", "xdiv2", "xdiv3")


def start_state(vdd, coarse, fine, dividers=False):
    """.ic lines that put the mux's code latches at `coarse`, the fine line's enables at `fine`,
    the line gate open and, if asked, the dividers at 111.

    The code latches open only in a cycle that loads, so without them the line would run at
    whatever codes its latches held at the operating point until the first load. Only each
    latch's storage node is set: setting both of its inverters' outputs stops the operating
    point from converging at ff. The gate's flop takes line_on only at a falling edge of the
    line input, so a gate found shut at the operating point would hold back the first edge.
    """
    lines = [f".ic v(xcore.xgate.ma)={vdd:g} v(xcore.xgate.sa)={vdd:g}"]
    for bit in range(6):
        level = vdd if (coarse >> bit) & 1 else 0.0
        lines.append(f".ic v(xcore.xmux.xcl{bit}.x)={level:g}")
    sections_a = (model.FINE_MAX - fine + 1) // 2
    sections_b = (model.FINE_MAX - fine) // 2
    for stage, enabled in (("fa", sections_a), ("fb", sections_b)):
        for bit in range(8):
            level = vdd if bit < enabled else 0.0
            lines.append(f".ic v(xcore.xfine.{stage}{bit}_en)={level:g} "
                         f"v(xcore.xfine.{stage}{bit}_y1)={vdd - level:g}")
    # A divider whose clock is high at the start holds qb through x2, which needs x1 low.
    if dividers:
        for name, clock_high in zip(DIVIDERS, (False, True, True)):
            x1 = 0.0 if clock_high else vdd
            lines.append(f".ic v(xcore.{name}.qb)=0 v(xcore.{name}.x1)={x1:g} v(xcore.{name}.x2)={vdd:g}")
    return "\n".join(lines)


def line_tables(corner):
    """Coarse tap and fine code delays at this corner, as model tables with d0 = 0.

    The fine bench measures both in one run; at a corner without mismatch it is the nominal line.
    """
    deck = prepare(ROOT / "benches" / "fine.sp", corner, name="tables")
    text, _ = run(deck)
    found = figures(text)
    taps = np.array(require(found, [f"coarse_tap_{k}" for k in range(model.COARSE_CODES)], deck.name))
    fine = np.array(require(found, [f"fine_code_{k}" for k in range(model.FINE_CODES)], deck.name))
    tables = model.Tables(0.0, taps - taps[0], fine - fine[0])
    steps = np.diff(tables.coarse_ps)
    fine_steps = np.diff(tables.fine_ps)
    (edge,) = require(found, ["out_edge_code0_ps"], deck.name)
    summary = {
        "out_edge_code0_ps": float(edge),
        "coarse_step_mean_ps": float(np.mean(steps)),
        "coarse_step_max_ps": float(np.max(steps)),
        "fine_span_ps": float(tables.fine_ps[-1]),
        "fine_step_max_ps": float(np.max(fine_steps)),
    }
    return tables, summary


# SETTLED OPEN-LOOP RUNS
# With the dividers started at 111, clk_ctl rises after refd edges 8, 16, ... and update interval k
# runs from refd edge 8k + 1 to 8k + 8. Each loaded cycle delays the line's edges by several ps
# for two cycles, so a phase is read only at the interval's decision edge, the one that the loop
# itself samples.
UPDATE_EDGES = model.UPDATE_CYCLES
SOURCE_START_PS = 200.0
CODE_CHANGE_CYCLES = 0.25   # into the interval, when the last loads are done and the next is far


@dataclass(frozen=True)
class OpenRun:
    codes: tuple             # fine code in force in each update interval
    detector_ps: np.ndarray  # fbk - refd at each interval's decision edge
    leaf_ps: np.ndarray      # leaf - ref_in for the same edge
    line_ps: np.ndarray      # ref_src to the fine line's output for the same edge

    def settle_ps(self):
        """Change of the detector phase between the last two intervals that hold one code."""
        for last in range(len(self.codes) - 1, 0, -1):
            if self.codes[last] == self.codes[last - 1]:
                return float(self.detector_ps[last] - self.detector_ps[last - 1])
        raise SimulationError("no two intervals in a row hold one code, so settling is not shown")

    def at(self, fine):
        """The last interval at this fine code."""
        for index in range(len(self.codes) - 1, -1, -1):
            if self.codes[index] == fine:
                return index
        raise SimulationError(f"the run never held fine code {fine}")


def _fine_level(vdd, stage, bit, code):
    sections = (model.FINE_MAX - code + (1 if stage == "fa" else 0)) // 2
    return vdd if bit < sections else 0.0


def fine_sources(vdd, codes, period_ps=PERIOD_PS, cycles=UPDATE_EDGES, offset=CODE_CHANGE_CYCLES):
    """PWL sources on the controller's fine outputs, each code held `cycles` reference cycles."""
    if not codes or any(not 0 <= code <= model.FINE_MAX for code in codes):
        raise model.ModelError(f"fine codes {codes} empty or out of range")
    lines = []
    for stage in ("fa", "fb"):
        for bit in range(8):
            levels = [_fine_level(vdd, stage, bit, code) for code in codes]
            points = [f"0 {levels[0]:g}"]
            for k in range(1, len(codes)):
                time_ps = SOURCE_START_PS + (cycles * k + offset) * period_ps
                points += [f"{time_ps:g}p {levels[k - 1]:g}", f"{time_ps + 50:g}p {levels[k]:g}"]
            lines.append(f"vq{stage}{bit} q{stage}{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def decision_phases(wave, vdd, codes, decision_edge, period_ps=PERIOD_PS):
    """OpenRun from an open-loop run's waveforms, read at each interval's decision edge.

    Edges are paired by count: the line starts empty, so rising edge m of fbk, the leaf and the
    fine line's output all carry reference edge m.
    """
    t = wave["time"]
    period = period_ps * 1e-12
    try:
        edges = {name: measure.edge_times(t, wave[f"v({name})"], "rise", vdd / 2)
                 for name in ("ref_src", "ref_in", "leaf_far", "xcore.refd", "xcore.fbk", "xcore.fine_out")}
    except KeyError as missing:
        raise SimulationError(f"the open-loop run saved no {missing}") from None
    refd, fbk = edges["xcore.refd"], edges["xcore.fbk"]
    detector, leaf, line = [], [], []
    for interval in range(len(codes)):
        number = UPDATE_EDGES * interval + decision_edge
        if refd.size < number:
            raise SimulationError(f"the open-loop run ended before refd edge {number}")
        sampled = refd[number - 1]
        partner = int(np.argmin(np.abs(fbk - sampled)))
        phase = fbk[partner] - sampled
        if abs(phase) > period / 2:
            raise SimulationError(f"no fbk edge within half a period of refd edge {number}")
        if any(edges[name].size <= partner for name in edges):
            raise SimulationError(f"reference edge {partner + 1} did not reach every probe")
        detector.append(phase)
        leaf.append(measure.wrap(edges["leaf_far"][partner] - edges["ref_in"][partner], period))
        line.append(edges["xcore.fine_out"][partner] - edges["ref_src"][partner])
    scale = 1e12
    return OpenRun(tuple(codes), np.array(detector) * scale, np.array(leaf) * scale, np.array(line) * scale)


def open_loop(corner, coarse, codes, name, decision_edge, pin_cap_ff):
    """The loop opened at a held coarse code, fine codes one an interval, read at decision edges.

    The leaf's flop clock pins are lumped, as in the settling run, which halves the run time and
    moves the detector phase by 0.4 ps at tt and 4 ps at ff.
    """
    from cahdel.loop import lumped_leaf

    leaf, _ = lumped_leaf(corner, pin_cap_ff)
    last_edge = UPDATE_EDGES * (len(codes) - 1) + decision_edge
    stop_ps = SOURCE_START_PS + (last_edge + 1) * PERIOD_PS + 1500.0
    deck = prepare(ROOT / "benches" / "loop_open.sp", corner, name=name, replace={
        "OPEN_COARSE": coarse, "HALF_PERIOD": f"{PERIOD_PS / 2:g}p", "STOP_TIME": f"{stop_ps / 1000:.3f}n",
        "FINE_SOURCES": fine_sources(corner.vdd, codes), "WAVE_FILE": f"{name}.txt",
        "INITIAL_CONDITIONS": start_state(corner.vdd, coarse, codes[0], dividers=True),
        ".include circuits/leaf.spice": f".include {leaf.name}"})
    run(deck)
    wave = measure.read_wrdata(corner.folder / f"{name}.txt")
    return decision_phases(wave, corner.vdd, codes, decision_edge)


def loop_fine(bench_fine_ps, run, period_ps=PERIOD_PS):
    """Fine table through the mux, fine line and spine: the open-loop run gives codes 0, 8 and 16
    at the decision edge, and the fine bench's table gives the grading between them."""
    bench = np.asarray(bench_fine_ps, dtype=float)
    middle = model.FINE_RESET
    low, high = measure.wrap([run.detector_ps[run.at(middle)] - run.detector_ps[run.at(0)],
                              run.detector_ps[run.at(model.FINE_MAX)] - run.detector_ps[run.at(middle)]], period_ps)
    if not (low > 0 and high > 0):
        raise SimulationError(f"fine codes 0, 8 and 16 do not delay the loop in order ({low:.1f}, {high:.1f} ps)")
    scaled = np.where(np.arange(model.FINE_CODES) <= middle,
                      bench * low / bench[middle],
                      low + (bench - bench[middle]) * high / (bench[-1] - bench[middle]))
    return scaled


TABLE_FIGURES = ("coarse_step_mean_ps", "coarse_step_max_ps", "fine_span_ps", "fine_step_max_ps",
                 "bench_fine_span_ps", "open_start_settle_ps", "open_lock_settle_ps",
                 "open_lock_table_error_ps")

# The start run also gives the loop's fine steps, so that every bench builds them alike.
START_CODES = (model.FINE_RESET, model.FINE_RESET, model.FINE_RESET, 0, model.FINE_MAX)
LOCK_CODES = (model.FINE_RESET, model.FINE_RESET, model.FINE_RESET)


def settled_tables(corner, decision_edge, pin_cap_ff):
    """Line tables with the fine steps that the loop shows, and the open-loop run at coarse 0."""
    tables, summary = line_tables(corner)
    start = open_loop(corner, 0, START_CODES, "open_start", decision_edge, pin_cap_ff)
    fine = loop_fine(tables.fine_ps, start)
    steps = np.diff(fine)
    summary.update({
        "bench_fine_span_ps": summary["fine_span_ps"],
        "fine_span_ps": float(fine[-1]),
        "fine_step_max_ps": float(np.max(steps)),
        "open_start_settle_ps": start.settle_ps(),
    })
    return model.Tables(0.0, tables.coarse_ps, fine), summary, start


def loop_phase(corner, tables, start, decision_edge, pin_cap_ff, period_ps=PERIOD_PS):
    """Tables whose delay(c, f), wrapped, is the detector's fbk - refd phase at (c, f).

    The start run at coarse 0 places the table, and a second run at the code where it then
    predicts lock corrects the accumulated table error there. The second run also gives the
    line's own delay and the leaf's offset from the detector phase at that code.
    """
    index = start.at(model.FINE_RESET)
    placed = model.Tables(start.detector_ps[index] - tables.delay(0, model.FINE_RESET),
                          tables.coarse_ps, tables.fine_ps)

    seen = measure.wrap(np.array([placed.delay(c, model.FINE_RESET)
                                  for c in range(model.COARSE_CODES)]), period_ps)
    crossings = [c for c in range(1, model.COARSE_CODES) if seen[c - 1] < 0 <= seen[c]]
    if not crossings:
        raise SimulationError("no late-to-early crossing over the coarse range")
    near = (crossings[0], model.FINE_RESET)
    lock = open_loop(corner, near[0], LOCK_CODES, "open_lock", decision_edge, pin_cap_ff)
    index = lock.at(model.FINE_RESET)
    phase = float(lock.detector_ps[index])
    placement = {"code": near, "line_ps": float(lock.line_ps[index]),
                 "offset_ps": float(measure.wrap(lock.leaf_ps[index] - phase, period_ps)),
                 "settle_ps": lock.settle_ps(), "placed_error_ps": float(seen[near[0]] - phase)}
    return model.Tables(phase - tables.delay(*near), tables.coarse_ps, tables.fine_ps), placement
