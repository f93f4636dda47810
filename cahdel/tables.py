import numpy as np

from cahdel import measure, model
from cahdel.fine import fine_figures
from cahdel.spice import ROOT, SimulationError, figures, prepare, require, run

PERIOD_PS = 1250.0
DIVIDERS = ("xdiv1", "xdiv2", "xdiv3")


def start_state(vdd, coarse, fine, dividers=False, scope="xcore."):
    """.ic lines that put the mux's select latches at `coarse`, the fine line's enables at `fine`,
    the line gate open and, if asked, the dividers at 111. `scope` is the path to the blocks, empty
    in a deck that holds them at the top level.

    The select latches open only in a cycle that loads, so without them the line would run at
    whatever codes its latches held at the operating point until the first load. Only each
    latch's storage node is set: setting both of its inverters' outputs stops the operating
    point from converging at ff. The gate's flop takes line_on only at a falling edge of the
    line input, so a gate found shut at the operating point would hold back the first edge.
    """
    lines = [f".ic v({scope}xgate.ma)={vdd:g} v({scope}xgate.sa)={vdd:g}"]
    lines += select_state(vdd, coarse, scope)
    sections_a = (model.FINE_MAX - fine + 1) // 2
    sections_b = (model.FINE_MAX - fine) // 2
    for stage, enabled in (("fa", sections_a), ("fb", sections_b)):
        for bit in range(8):
            level = vdd if bit < enabled else 0.0
            lines.append(f".ic v({scope}xfine.{stage}{bit}_en)={level:g} "
                         f"v({scope}xfine.{stage}{bit}_y1)={vdd - level:g}")
    # A divider whose clock is high at the start holds qb through x2, which needs x1 low.
    if dividers:
        for name, clock_high in zip(DIVIDERS, (False, True, True)):
            x1 = 0.0 if clock_high else vdd
            lines.append(f".ic v({scope}{name}.qb)=0 v({scope}{name}.x1)={x1:g} v({scope}{name}.x2)={vdd:g}")
    return "\n".join(lines)


def select_state(vdd, coarse, scope="xcore."):
    """.ic lines for the tap mux's select latches at `coarse`, the stored, active-low node of
    every slice's position latch and of every row's group latch, and for an empty load sample."""
    if not 0 <= coarse <= model.COARSE_MAX:
        raise ValueError(f"coarse code {coarse} out of range")
    row, column = divmod(coarse, 8)
    position = 7 - column if row % 2 else column
    # The load sampler's slave starts empty, so no latch takes the code bus before it settles.
    lines = [f".ic v({scope}xmux.ss1)={vdd:g}"]
    for r in range(8):
        levels = " ".join(f"v({scope}xmux.posb{r}_{k})={0.0 if k == position else vdd:g}" for k in range(8))
        lines.append(f".ic {levels} v({scope}xmux.grpb{r})={0.0 if r == row else vdd:g}")
    return lines


def line_tables(corner):
    """Coarse tap and fine code delays at this corner, as model tables with d0 = 0.

    The fine bench's two decks measure both; at a corner without mismatch they give the nominal line.
    """
    found = fine_figures(corner, name="tables")
    taps = np.array(require(found, [f"coarse_tap_{k}" for k in range(model.COARSE_CODES)], "the fine decks"))
    fine = np.array(require(found, [f"fine_code_{k}" for k in range(model.FINE_CODES)], "the fine decks"))
    tables = model.Tables(0.0, taps - taps[0], fine - fine[0])
    steps = np.diff(tables.coarse_ps)
    fine_steps = np.diff(tables.fine_ps)
    (edge,) = require(found, ["out_edge_code0_ps"], "the fine decks")
    summary = {
        "out_edge_code0_ps": float(edge),
        "coarse_step_mean_ps": float(np.mean(steps)),
        "coarse_step_max_ps": float(np.max(steps)),
        "fine_span_ps": float(tables.fine_ps[-1]),
        "fine_step_max_ps": float(np.max(fine_steps)),
    }
    return tables, summary


def open_loop(corner, coarse, fine, name, leaf):
    """Detector phase, leaf phase and the line's delay from ref_src, with the codes held."""
    deck = prepare(ROOT / "benches" / "loop_open.sp", corner, name=name, replace={
        "OPEN_COARSE": coarse, "OPEN_FINE": fine, "HALF_PERIOD": f"{PERIOD_PS / 2:g}p",
        "INITIAL_CONDITIONS": start_state(corner.vdd, coarse, fine),
        ".include circuits/leaf.spice": f".include {leaf.name}"})
    text, _ = run(deck)
    detector, leaf, line = require(figures(text), ["open_detector_ps", "open_leaf_ps", "open_line_ps"],
                                   deck.name)
    return float(measure.wrap(detector, PERIOD_PS)), float(measure.wrap(leaf, PERIOD_PS)), float(line)


def loop_phase(corner, tables, leaf, period_ps=PERIOD_PS):
    """Tables whose delay(c, f), wrapped, is the detector's fbk - refd phase at (c, f).

    A first open-loop run at the sweep's start code places the table, a second at the code
    where it then predicts lock corrects the accumulated table error there. The second run also
    gives the line's own delay and the leaf's offset from the detector phase at that code.
    """
    start = (0, model.FINE_RESET)
    phase, _, _ = open_loop(corner, *start, name="open_start", leaf=leaf)
    placed = model.Tables(phase - tables.delay(*start), tables.coarse_ps, tables.fine_ps)

    seen = measure.wrap(np.array([placed.delay(c, model.FINE_RESET)
                                  for c in range(model.COARSE_CODES)]), period_ps)
    crossings = [c for c in range(1, model.COARSE_CODES) if seen[c - 1] < 0 <= seen[c]]
    if not crossings:
        raise SimulationError("no late-to-early crossing over the coarse range")
    near = (crossings[0], model.FINE_RESET)
    phase, leaf_phase, line = open_loop(corner, *near, name="open_lock", leaf=leaf)
    placement = {"code": near, "line_ps": line, "offset_ps": float(measure.wrap(leaf_phase - phase, period_ps))}
    return model.Tables(phase - tables.delay(*near), tables.coarse_ps, tables.fine_ps), placement


# FINE CODE SOURCES
UPDATE_EDGES = model.UPDATE_CYCLES
SOURCE_START_PS = 200.0
SOURCE_EDGE_PS = 100.0      # ref_src ramp, 0 to 100 %
CODE_CHANGE_CYCLES = 0.25   # into the interval, when the last loads are done and the next is far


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
