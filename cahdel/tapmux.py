import sys

import numpy as np

from cahdel import measure
from cahdel.spice import Corner, SimulationError, figures, prepare, run

PERIODS_PS = {"800": 1250.0, "650": 1000e3 / 650, "500": 2000.0}
REF_DELAY_PS = 200.0
CODE_AT = 0.75             # of a period after a reference rise: codes and line_on move there
SOURCE_OHMS = 300
SOURCE_EDGE_PS = 60.0
STEP_CYCLES = 5            # code change, load in cycles 2 and 3, sampled until cycle 4, then closing
GUARD_PS = 30.0
# The largest coarse step under mismatch over the nominal one (143 against 116 ps at ss, fine bench)
MISMATCH = 0.23
PHASE_SLACK_PS = 10.0
STEPS_PER_CYCLE = 50

# Every step kind from a preset code: a group step down and up across a position-7 boundary (40 to
# 39), a position step up and down, a jump from 40 with the line held, as at reset, and a group step
# up and down across a position-0 boundary (15 to 16).
SEQUENCE = (("start", 40), ("step", 39), ("step", 40), ("step", 41), ("step", 40),
            ("gated", 15), ("step", 16), ("step", 15))

# The whole walk of the coarse code, up from 0 and back, run by hand (make tapmux-walk)
WALK = (("start", 0),) + tuple(("step", code) for code in range(1, 64)) + \
    tuple(("step", code) for code in range(62, -1, -1))

# taps between which the coarse step is read, in the short run and in the walk
COARSE_STEP_TAPS = {False: (39, 41), True: (20, 44)}

LEVEL = 0.5
LOW = 0.2


def place(code):
    """Row and position of a coarse code; odd rows run in reverse."""
    if not 0 <= code < 64:
        raise ValueError(f"coarse code {code} out of range")
    row, column = divmod(code, 8)
    return row, (7 - column if row % 2 else column)


def step_kind(old, new):
    (row_old, pos_old), (row_new, pos_new) = place(old), place(new)
    direction = "up" if new > old else "down"
    if abs(new - old) != 1:
        raise ValueError(f"{old} to {new} is not a single step")
    if row_old == row_new:
        return f"position {direction}", "position"
    return f"group {direction} at position {pos_new}", "group"


# TIMELINE

class Timeline:
    """Source waveforms for a sequence, in reference cycles from the first reference rise."""

    def __init__(self, period_ps, sequence=SEQUENCE, step_ps=120.0):
        self.period = period_ps
        self.sequence = sequence
        self.events = []
        self.codes = []        # (time ps, code)
        self.p3 = []           # (start ps, stop ps) of p3 high
        self.line_on = []      # (time ps, level)
        cycle = 0
        code = None
        for kind, target in sequence:
            if not 0 <= target < 64:
                raise ValueError(f"coarse code {target} out of range")
            if kind != "start" and code is None:
                raise ValueError("start must come first")
            if kind == "start":
                if cycle:
                    raise ValueError("start must come first")
                code = target
                self.codes.append((0.0, code))
                self.line_on.append((0.0, 0))
                cycle = 3
                self.line_on.append((self._at(cycle), 1))
                self.opened = self._at(cycle)
                self.events.append({"kind": "start", "old": None, "new": code, "time": 0.0})
                cycle += self._fill_cycles(code, step_ps)
            elif kind == "gated":
                self.line_on.append((self._at(cycle), 0))
                change = self._at(cycle + 1)
                self.events.append({"kind": "gated", "old": code, "new": target, "time": change,
                                    "gate": self._at(cycle)})
                self.codes.append((change, target))
                cycle += 1 + self._drain_cycles(code, step_ps) + 3
                self.line_on.append((self._at(cycle), 1))
                self.events[-1]["ungate"] = self._at(cycle)
                code = target
                # the idle and quiet counts settle before the next step, as after a standby exit
                cycle += self._fill_cycles(code, step_ps) + 3
            elif kind == "step":
                name, level = step_kind(code, target)
                change = self._at(cycle)
                self.codes.append((change, target))
                self.p3.append((self._at(cycle + 1) - 0.9 * period_ps, self._at(cycle + 3) - 0.9 * period_ps))
                self.events.append({"kind": name, "level": level, "old": code, "new": target,
                                    "time": change})
                code = target
                cycle += STEP_CYCLES
            else:
                raise ValueError(f"unknown action {kind}")
        self.stop = self._at(cycle + 2)
        # each event's selects must have moved before the next event's code change
        for event, after in zip(self.events, self.events[1:] + [{"time": self.stop}]):
            event["until"] = after["time"]

    def _at(self, cycle):
        return REF_DELAY_PS + (cycle + CODE_AT) * self.period

    def _fill_cycles(self, code, step_ps):
        return 2 + int(np.ceil((400.0 + code * step_ps) / self.period))

    def _drain_cycles(self, code, step_ps):
        return int(np.ceil((400.0 + code * step_ps) / self.period))


def pwl(points, vdd):
    """PWL text for (time ps, level 0/1) points with source edges, from a start level."""
    parts = []
    level = points[0][1]
    parts.append(f"0 {level * vdd:.4g}")
    for time, new in points[1:]:
        if new == level:
            continue
        parts.append(f"{time * 1e-12:.6g} {level * vdd:.4g}")
        parts.append(f"{(time + SOURCE_EDGE_PS) * 1e-12:.6g} {new * vdd:.4g}")
        level = new
    return "pwl(" + " ".join(parts) + ")"


def sources(timeline, vdd):
    lines = []
    for bit in range(6):
        points = [(time, (code >> bit) & 1) for time, code in timeline.codes]
        lines.append(f"vsel{bit} sel_src{bit} 0 {pwl(points, vdd)}")
        lines.append(f"rsel{bit} sel_src{bit} sel{bit} {SOURCE_OHMS}")
    p3 = [(0.0, 0)]
    for start, stop in timeline.p3:
        p3 += [(start, 1), (stop, 0)]
    lines.append(f"vp3 p3_src 0 {pwl(p3, vdd)}")
    lines.append(f"rp3 p3_src p3 {SOURCE_OHMS}")
    lines.append("vp2 p2 0 0")
    lines.append("vp1 p1 0 0")
    lines.append(f"vline_on line_on_src 0 {pwl(timeline.line_on, vdd)}")
    lines.append(f"rline_on line_on_src line_on {SOURCE_OHMS}")
    return "\n".join(lines)


def probes(sequence=SEQUENCE):
    codes = sorted({code for _, code in sequence})
    rows = sorted({place(code)[0] for code in codes})
    names = ["v(ref_in)", "v(refd_div)", "v(line_in)", "v(line_out)", "v(load)", "v(line_load)",
             "v(line_on)", "v(xmux.sample)", "v(xmux.sampled)", "v(xmux.quiet)"]
    names += [f"v(xmux.tapd{code})" for code in codes]
    names += [f"v(xmux.groupbuf{row})" for row in rows]
    names += [f"v(xmux.pos{row}_{k})" for row in rows for k in range(8)]
    names += [f"v(xmux.posb{row}_{k})" for row in rows for k in range(8)]
    names += [f"v(xmux.grp{row})" for row in rows] + [f"v(xmux.grpb{row})" for row in rows]
    return names


# MEASUREMENT

def segments(t, line_in, period, vdd, opened=0.0):
    """Rising edges of the gated line input from its first opening, split where the gate held
    the line."""
    edges = measure.crossings(t, line_in, LEVEL * vdd, "rise")
    edges = edges[edges > opened]
    if edges.size < 2:
        raise measure.MeasureError("the line input has fewer than two rising edges")
    breaks = np.nonzero(np.diff(edges) > 1.5 * period)[0] + 1
    return np.split(edges, breaks)


def edge_errors(input_segments, out_edges, period, stop):
    """Output rising edges added or lost, matching each input edge to the output edge nearest
    its predicted time.

    Within a run of the line the delay from an input edge to its output edge moves by at most a
    few coarse steps per code step, so the prediction is the last matched delay, and an output
    edge more than half a period from it is not that input edge's. The gated gaps are longer than
    the line, so the output edges between the starts of two runs belong to the first. The last
    run is cut by the stop, so only edges due half a period before it are counted.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    limit = stop - 0.5 * period
    errors = 0
    starts = [segment[0] for segment in input_segments] + [np.inf]
    for index, segment in enumerate(input_segments):
        out = out_edges[(out_edges >= starts[index]) & (out_edges < starts[index + 1])]
        if out.size == 0:
            raise measure.MeasureError(f"no output edge for the line run from {segment[0]:.4g} s")
        delay = out[0] - segment[0]
        used = np.zeros(out.size, dtype=bool)
        for edge in segment:
            due = edge + delay
            if due >= limit:
                break
            nearest = int(np.argmin(np.abs(out - due)))
            if abs(out[nearest] - due) < 0.5 * period and not used[nearest]:
                used[nearest] = True
                delay = out[nearest] - edge
            else:
                errors += 1
        errors += int(np.sum(~used & (out < limit)))
    return errors


def phase_check(t, out, step, vdd, period):
    """Narrowest phase against its normal width less one coarse step and the slack, and the
    normal high time's error from half a period."""
    starts, widths, high = measure.phases(t, out, LEVEL * vdd)
    inside = widths < 1.5 * period       # a gated gap is not a phase of the running line
    widths, high = widths[inside], high[inside]
    if np.sum(high) < 3 or np.sum(~high) < 3:
        raise measure.MeasureError("too few output phases to judge")
    normal_high = float(np.median(widths[high]))
    normal_low = float(np.median(widths[~high]))
    normal = np.where(high, normal_high, normal_low)
    margins = widths - (normal - step - PHASE_SLACK_PS * 1e-12)
    return float(np.min(margins)), normal_high - period / 2, normal_high, normal_low


def last_before(times, limit):
    times = times[times <= limit]
    if times.size == 0:
        raise measure.MeasureError(f"no edge before {limit:.4g} s")
    return float(times[-1])


def first_after(times, limit):
    times = times[times > limit]
    if times.size == 0:
        raise measure.MeasureError(f"no edge after {limit:.4g} s")
    return float(times[0])


def select_lines(event, wave):
    """Names of the old and new selects at the level that switches."""
    if event["level"] == "position":
        (row, old), new = place(event["old"]), place(event["new"])[1]
        return ((f"v(xmux.pos{row}_{old})", f"v(xmux.posb{row}_{old})"),
                (f"v(xmux.pos{row}_{new})", f"v(xmux.posb{row}_{new})"))
    old, new = place(event["old"])[0], place(event["new"])[0]
    return (f"v(xmux.grp{old})", f"v(xmux.grpb{old})"), (f"v(xmux.grp{new})", f"v(xmux.grpb{new})")


def levels(event):
    if event["level"] == "position":
        return f"v(xmux.tapd{event['old']})", f"v(xmux.tapd{event['new']})"
    return f"v(xmux.groupbuf{place(event['old'])[0]})", f"v(xmux.groupbuf{place(event['new'])[0]})"


def switch_times(t, wave, event, vdd, stop):
    """When the old select goes off (both of its devices) and the new one comes on (either)."""
    (old_n, old_p), (new_n, new_p) = select_lines(event, wave)
    begin, end = event["time"], min(event["until"], stop)
    window = (t >= begin) & (t <= end)
    tw = t[window]
    off_n = measure.crossings(tw, wave[old_n][window], LEVEL * vdd, "fall")
    off_p = measure.crossings(tw, wave[old_p][window], LEVEL * vdd, "rise")
    on_n = measure.crossings(tw, wave[new_n][window], LEVEL * vdd, "rise")
    on_p = measure.crossings(tw, wave[new_p][window], LEVEL * vdd, "fall")
    for name, found in (("old nfet gate", off_n), ("old pfet gate", off_p),
                        ("new nfet gate", on_n), ("new pfet gate", on_p)):
        if found.size != 1:
            raise measure.MeasureError(f"{event['kind']} {event['old']} to {event['new']}: "
                                       f"{found.size} switches of the {name}")
    return max(off_n[0], off_p[0]), min(on_n[0], on_p[0])


def step_timing(t, wave, event, vdd, stop, step):
    """Switch times against the both-low interval at the level that switches, in ps after the
    old level's fall, and the margin left beyond the guards."""
    off, on = switch_times(t, wave, event, vdd, stop)
    first, last = min(off, on), max(off, on)
    old_name, new_name = levels(event)
    old, new = wave[old_name], wave[new_name]
    old_fall50 = last_before(measure.crossings(t, old, LEVEL * vdd, "fall"), first)
    up = event["new"] > event["old"]
    mismatch = MISMATCH * step
    if up:
        start = last_before(measure.crossings(t, new, LOW * vdd, "fall"), first) + mismatch
        end = first_after(measure.crossings(t, old, LOW * vdd, "rise"), start)
    else:
        start = last_before(measure.crossings(t, old, LOW * vdd, "fall"), first)
        end = first_after(measure.crossings(t, new, LOW * vdd, "rise"), start) - mismatch
    start += GUARD_PS * 1e-12
    end -= GUARD_PS * 1e-12
    margin = min(first - start, end - last)
    return {"off": off - old_fall50, "on": on - old_fall50, "start": start - old_fall50,
            "end": end - old_fall50, "margin": margin}


def gated_timing(t, wave, event, vdd, stop):
    """A jump with the line held: the selects move after the last tap edge and before the gate
    reopens. Margins to the old tap's last fall and to the new tap's first rise."""
    old_row, old_pos = place(event["old"])
    new_row, new_pos = place(event["new"])
    lines = []
    if old_pos != new_pos:
        lines += [(f"v(xmux.pos{new_row}_{old_pos})", "fall"), (f"v(xmux.pos{new_row}_{new_pos})", "rise")]
    if old_row != new_row:
        lines += [(f"v(xmux.grp{old_row})", "fall"), (f"v(xmux.grp{new_row})", "rise")]
    window = (t >= event["gate"]) & (t <= min(event["until"], stop))
    times = []
    for name, edge in lines:
        found = measure.crossings(t[window], wave[name][window], LEVEL * vdd, edge)
        if found.size != 1:
            raise measure.MeasureError(f"gated jump to {event['new']}: {found.size} switches of {name}")
        times.append(found[0])
    old = wave[f"v(xmux.tapd{event['old']})"]
    new = wave[f"v(xmux.tapd{event['new']})"]
    old_fall = last_before(measure.crossings(t, old, LOW * vdd, "fall"), event["ungate"])
    new_rise = first_after(measure.crossings(t, new, LOW * vdd, "rise"), event["ungate"])
    return {"first": min(times), "last": max(times),
            "margin": min(min(times) - old_fall, new_rise - max(times))}


def coarse_step(t, wave, vdd, first=39, last=41):
    """Median rising delay from one tap driver to another, per code."""
    early = measure.crossings(t, wave[f"v(xmux.tapd{first})"], LEVEL * vdd, "rise")
    late = measure.crossings(t, wave[f"v(xmux.tapd{last})"], LEVEL * vdd, "rise")
    delays = measure.pair_delays(early, late)
    return float(np.median(delays)) / (last - first)


def judge(wave, timeline, vdd):
    t = wave["time"]
    period = timeline.period * 1e-12
    stop = t[-1]
    step = coarse_step(t, wave, vdd, *COARSE_STEP_TAPS[timeline.sequence is WALK])
    # The line gate's flop comes up in either state, so an edge may pass before line_on first
    # rises; the power-up bench judges that. Edges here count from the first opening.
    opened = timeline.opened * 1e-12
    runs = segments(t, wave["v(line_in)"], period, vdd, opened)
    out_edges = measure.crossings(t, wave["v(line_out)"], LEVEL * vdd, "rise")
    out_edges = out_edges[out_edges > runs[0][0]]
    errors = edge_errors(runs, out_edges, period, stop)
    running = t >= out_edges[0] - 0.25 * period if out_edges.size else t >= stop
    phase_margin, high_error, high, low = phase_check(t[running], wave["v(line_out)"][running], step,
                                                      vdd, period)
    rows = []
    for event in timeline.events:
        if event["kind"] == "start":
            continue
        event = {key: (value * 1e-12 if key in ("time", "gate", "ungate", "until") else value)
                 for key, value in event.items()}
        if event["kind"] == "gated":
            timing = gated_timing(t, wave, event, vdd, stop)
        else:
            timing = step_timing(t, wave, event, vdd, stop, step)
        rows.append((event, timing))
    return {"edge_errors": errors, "phase_margin": phase_margin, "high_error": high_error,
            "high": high, "low": low, "step": step, "rows": rows}


# BENCH

def simulate(corner, label, period_ps, max_step=None, sequence=SEQUENCE):
    timeline = Timeline(period_ps, sequence)
    names = probes(sequence)
    deck = prepare("benches/tapmux.sp", corner, name=f"tapmux_{label}", replace={
        "PERIOD": f"{period_ps * 1e-12:.6g}",
        "REF_DELAY": f"{REF_DELAY_PS * 1e-12:.6g}",
        "SOURCES": sources(timeline, corner.vdd),
        "STOP_TIME": f"{timeline.stop * 1e-12:.6g}",
        "MAX_STEP": max_step or f"{period_ps / STEPS_PER_CYCLE * 1e-12:.4g}",
        "SAVED": " ".join(names),
    })
    _, cpu = run(deck)
    path = corner.folder / "tapmux.txt"
    wave = measure.read_wrdata(path, ["time"] + names)
    path.rename(corner.folder / f"tapmux_{label}.txt")
    return judge(wave, timeline, corner.vdd), cpu


def report(label, result):
    lines = [f"{label} MHz: step {result['step'] * 1e12:.1f} ps, out high {result['high'] * 1e12:.1f} ps "
             f"and low {result['low'] * 1e12:.1f} ps, {result['edge_errors']} edges added or lost, "
             f"narrowest phase margin {result['phase_margin'] * 1e12:.1f} ps"]
    for event, timing in result["rows"]:
        if event["kind"] == "gated":
            lines.append(f"  gated {event['old']} to {event['new']}: selects move "
                         f"{(timing['last'] - timing['first']) * 1e12:.0f} ps apart, "
                         f"margin {timing['margin'] * 1e12:.0f} ps")
        else:
            lines.append(f"  {event['kind']} {event['old']} to {event['new']}: off {timing['off'] * 1e12:.0f}, "
                         f"on {timing['on'] * 1e12:.0f}, interval {timing['start'] * 1e12:.0f} to "
                         f"{timing['end'] * 1e12:.0f}, margin {timing['margin'] * 1e12:.0f} ps")
    return "\n".join(lines)


def main(argv=None):
    labels = list(argv if argv is not None else sys.argv[1:])
    sequence = SEQUENCE
    if "--walk" in labels:
        labels.remove("--walk")
        sequence = WALK
    labels = labels or list(PERIODS_PS)
    unknown = [label for label in labels if label not in PERIODS_PS]
    if unknown:
        raise ValueError(f"no frequency {', '.join(unknown)} MHz (has {', '.join(PERIODS_PS)})")
    corner = Corner()
    results = {}
    total = 0.0
    for label in labels:
        period = PERIODS_PS[label]
        results[label], cpu = simulate(corner, label, period, sequence=sequence)
        total += cpu
        print(report(label, results[label]), flush=True)
    step_margins = [timing["margin"] for result in results.values() for event, timing in result["rows"]
                    if event["kind"] != "gated"]
    gated_margins = [timing["margin"] for result in results.values() for event, timing in result["rows"]
                     if event["kind"] == "gated"]
    found = {
        "edge_errors": sum(result["edge_errors"] for result in results.values()),
        "phase_margin_ps": min(result["phase_margin"] for result in results.values()) * 1e12,
        "high_time_error_ps": max(abs(result["high_error"]) for result in results.values()) * 1e12,
        "switch_margin_ps": min(step_margins) * 1e12,
        "gated_margin_ps": min(gated_margins) * 1e12,
        "cpu_s": total,
    }
    measure.print_figures(found)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"tapmux: {error}", file=sys.stderr)
        sys.exit(1)
