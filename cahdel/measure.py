import math
import numbers
import re
import sys
from pathlib import Path

import numpy as np

FIGURE_NAME = re.compile(r"^[A-Za-z_]\w*$")

# Bit voltages between these fractions of vdd are neither 0 nor 1.
BIT_LOW = 0.3
BIT_HIGH = 0.7

FINE_MAX = 16


class MeasureError(ValueError):
    pass


# NGSPICE OUTPUT

def _select(table, vectors, source):
    if vectors is None:
        return table
    chosen = {}
    for name in vectors:
        key = name.lower()
        if key not in table:
            raise MeasureError(f"{source}: no vector {name} (has {', '.join(table)})")
        chosen[key] = table[key]
    return chosen


def read_wrdata(path, vectors=None):
    """Read a wrdata table written with wr_vecnames: {name: array}, the scale first."""
    path = Path(path)
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [name.lower() for name in lines[0][1]]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line holds no vector names (set wr_vecnames)")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    values = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsable line") from None

    # Without wr_singlescale the scale is repeated before every vector.
    table = {}
    for column, name in enumerate(names):
        if name in table:
            if not np.array_equal(table[name], values[:, column]):
                raise MeasureError(f"{path}: column {name} repeated with other values")
            continue
        table[name] = values[:, column]
    _check_finite(table, path)
    return _select(table, vectors, path)


def read_raw(path, vectors=None, plot=None):
    """Read an ascii raw file: {name: array} of one plot.

    A file with several plots (appendwrite) needs `plot`, an index or part of the plot name.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if lines[index].startswith("Title:"):
            index, parsed = _read_plot(lines, index, path)
            plots.append(parsed)
        elif lines[index].strip():
            raise MeasureError(f"{path}:{index + 1}: unexpected line {lines[index]!r}")
        else:
            index += 1
    if not plots:
        raise MeasureError(f"{path}: no plot (is it an ascii raw file?)")

    if plot is None:
        if len(plots) > 1:
            names = ", ".join(name for name, _ in plots)
            raise MeasureError(f"{path}: {len(plots)} plots ({names}), name one")
        chosen = plots[0]
    elif isinstance(plot, numbers.Integral):
        try:
            chosen = plots[plot]
        except IndexError:
            raise MeasureError(f"{path}: no plot {plot}") from None
    else:
        matches = [entry for entry in plots if plot.lower() in entry[0].lower()]
        if len(matches) != 1:
            raise MeasureError(f"{path}: {len(matches)} plots match {plot!r}")
        chosen = matches[0]
    return _select(chosen[1], vectors, path)


def _read_plot(lines, index, path):
    header = {}
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}:{index}: plot header lacks its counts") from None
    flags = header.get("flags", "real").lower()
    if "binary" in flags or index >= len(lines):
        raise MeasureError(f"{path}: not an ascii raw file")
    is_complex = "complex" in flags

    names = []
    for offset in range(1, count + 1):
        fields = lines[index + offset].split() if index + offset < len(lines) else []
        if len(fields) < 2 or fields[0] != str(offset - 1):
            raise MeasureError(f"{path}:{index + offset + 1}: bad variable line")
        names.append(fields[1].lower())
    index += count + 1
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise MeasureError(f"{path}:{index + 1}: expected Values:")
    index += 1

    # Each point is its index and the scale, then one value a line.
    tokens = []
    start = index
    while index < len(lines) and not lines[index].startswith("Title:"):
        tokens.extend(lines[index].split())
        index += 1
    if points == 0:
        raise MeasureError(f"{path}: plot {header.get('plotname')} has no points")
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}:{start + 1}: {len(tokens)} values for {points} points of {count}")
    dtype = complex if is_complex else float
    values = np.empty((points, count), dtype=dtype)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise MeasureError(f"{path}: point {point} out of order")
        try:
            values[point] = [_parse_value(token, is_complex) for token in row[1:]]
        except ValueError:
            raise MeasureError(f"{path}: unparsable value in point {point}") from None

    table = {}
    for column, name in enumerate(names):
        table[name] = values[:, column]
    _check_finite(table, path)
    return index, (header.get("plotname", ""), table)


def _parse_value(token, is_complex):
    if not is_complex:
        return float(token)
    real, imaginary = token.split(",")
    return complex(float(real), float(imaginary))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_finite(table, source):
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{source}: {name} holds NaN or inf")


# EDGES

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    return t, v


def _check_edge(edge):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the given edge, linearly interpolated."""
    t, v = _waveform(t, v)
    _check_edge(edge)
    if not math.isfinite(level):
        raise MeasureError(f"level {level} is not finite")
    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _rails(v, low, high):
    low = float(np.min(v)) if low is None else float(low)
    high = float(np.max(v)) if high is None else float(high)
    if not high > low:
        raise MeasureError(f"signal does not swing (rails {low} and {high})")
    return low, high


def edge_times(t, v, edge="rise", level=None):
    """Edge times at level, by default halfway between the signal's extremes."""
    t, v = _waveform(t, v)
    if level is None:
        low, high = _rails(v, None, None)
        level = 0.5 * (low + high)
    times = crossings(t, v, level, edge)
    if times.size == 0:
        raise MeasureError(f"no {edge} edge through {level:.4g}")
    return times


def phases(t, v, level):
    """Start, width and level (True for high) of every complete phase at `level`, in time order.

    The part before the first crossing and after the last one is not a complete phase.
    """
    t, v = _waveform(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, dtype=bool), np.zeros(falls.size, dtype=bool)])
    order = np.argsort(edges, kind="stable")
    edges, rising = edges[order], rising[order]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} crossings of {level:.4g}, no complete phase")
    if np.any(rising[1:] == rising[:-1]):
        index = int(np.nonzero(rising[1:] == rising[:-1])[0][0])
        raise MeasureError(f"two {'rising' if rising[index] else 'falling'} crossings in a row "
                           f"at {edges[index]:.4g}")
    return edges[:-1], np.diff(edges), rising[:-1]


def narrowest_phase(t, v, level):
    """The shortest complete high or low phase: (width, start, True if high)."""
    starts, widths, high = phases(t, v, level)
    index = int(np.argmin(widths))
    return float(widths[index]), float(starts[index]), bool(high[index])


def pair_delays(start_edges, end_edges, pairing="preceding"):
    """Delays end - start.

    'preceding' takes each end edge against the latest start edge before it and drops end edges
    with none. 'index' pairs the k-th edges of both trains.
    """
    start_edges = np.asarray(start_edges, dtype=float)
    end_edges = np.asarray(end_edges, dtype=float)
    if start_edges.size == 0 or end_edges.size == 0:
        raise MeasureError("an edge train is empty")
    if pairing == "preceding":
        index = np.searchsorted(start_edges, end_edges, side="right") - 1
        keep = index >= 0
        delays = end_edges[keep] - start_edges[index[keep]]
    elif pairing == "index":
        count = min(start_edges.size, end_edges.size)
        delays = end_edges[:count] - start_edges[:count]
    else:
        raise MeasureError(f"pairing must be 'preceding' or 'index', not {pairing!r}")
    if delays.size == 0:
        raise MeasureError("no end edge follows a start edge")
    return delays


def delay(t, a, b, edge_a="rise", edge_b="rise", level_a=None, level_b=None, pairing="preceding"):
    """Delay from edges of a to edges of b, one value for each b edge paired."""
    return pair_delays(edge_times(t, a, edge_a, level_a), edge_times(t, b, edge_b, level_b), pairing)


def transition_times(t, v, edge="rise", low=None, high=None, lower=0.2, upper=0.8):
    """20-80% transition time of every complete edge; rails default to the signal's extremes."""
    t, v = _waveform(t, v)
    _check_edge(edge)
    low, high = _rails(v, low, high)
    if not 0 < lower < upper < 1:
        raise MeasureError(f"fractions {lower} and {upper} are not ordered inside 0..1")
    level_lower = low + lower * (high - low)
    level_upper = low + upper * (high - low)
    if edge == "rise":
        first, last = crossings(t, v, level_lower, "rise"), crossings(t, v, level_upper, "rise")
    else:
        first, last = crossings(t, v, level_upper, "fall"), crossings(t, v, level_lower, "fall")
    if first.size == 0 or last.size == 0:
        raise MeasureError(f"no complete {edge} edge")

    # Pair each finishing crossing with the latest starting crossing before it.
    index = np.searchsorted(first, last, side="right") - 1
    keep = index >= 0
    times = last[keep] - first[index[keep]]
    _, unique = np.unique(index[keep], return_index=True)
    times = times[unique]
    if times.size == 0:
        raise MeasureError(f"no complete {edge} edge")
    return times


def periods(t, v, edge="rise", level=None):
    times = edge_times(t, v, edge, level)
    if times.size < 2:
        raise MeasureError("fewer than two edges, no period")
    return np.diff(times)


def frequency(t, v, edge="rise", level=None):
    return 1.0 / float(np.mean(periods(t, v, edge, level)))


def duty_cycle(t, v, level=None):
    """High time over period for every complete cycle, rise to rise."""
    t, v = _waveform(t, v)
    if level is None:
        low, high = _rails(v, None, None)
        level = 0.5 * (low + high)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle at {start:.4g}")
        duties.append((inside[0] - start) / (stop - start))
    if not duties:
        raise MeasureError("no complete cycle")
    return np.array(duties)


# PHASE ERROR

def wrap(x, period):
    """x folded into (-period/2, period/2]."""
    x = np.asarray(x, dtype=float)
    return x - period * np.ceil(x / period - 0.5)


def phase_error(leaf_edges, reference_edges, period):
    """Each leaf edge minus the nearest reference edge, wrapped into (-T/2, T/2]."""
    leaf_edges = np.asarray(leaf_edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    if leaf_edges.size == 0 or reference_edges.size == 0:
        raise MeasureError("an edge train is empty")
    index = np.searchsorted(reference_edges, leaf_edges)
    below = reference_edges[np.clip(index - 1, 0, reference_edges.size - 1)]
    above = reference_edges[np.clip(index, 0, reference_edges.size - 1)]
    nearest = np.where(np.abs(leaf_edges - below) <= np.abs(above - leaf_edges), below, above)
    return wrap(leaf_edges - nearest, period)


def _window(times, errors, start, stop, needed):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape:
        raise MeasureError("edge times and errors differ in shape")
    inside = np.ones(times.shape, dtype=bool)
    if start is not None:
        inside &= times >= start
    if stop is not None:
        inside &= times <= stop
    chosen = errors[inside]
    if chosen.size < needed:
        raise MeasureError(f"{chosen.size} edges in the window, {needed} needed")
    if not np.all(np.isfinite(chosen)):
        raise MeasureError("phase error holds NaN or inf")
    return chosen


def skew(times, errors, start=None, stop=None):
    """Mean phase error of the edges between start and stop."""
    return float(np.mean(_window(times, errors, start, stop, 1)))


def dither(times, errors, start=None, stop=None):
    """Peak-to-peak phase error of the edges between start and stop."""
    return float(np.ptp(_window(times, errors, start, stop, 2)))


# FIGURES

def format_figures(figures):
    """`name = number` lines; NaN, inf, a bad name or a repeated name raise."""
    pairs = list(figures.items()) if hasattr(figures, "items") else list(figures)
    seen = set()
    lines = []
    for name, value in pairs:
        if not isinstance(name, str) or not FIGURE_NAME.match(name):
            raise MeasureError(f"bad figure name {name!r}")
        if name.lower() in seen:
            raise MeasureError(f"figure {name} given twice")
        seen.add(name.lower())
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        if not isinstance(value, (numbers.Real, np.number)) or isinstance(value, complex):
            raise MeasureError(f"figure {name} is not a number: {value!r}")
        if not math.isfinite(float(value)):
            raise MeasureError(f"figure {name} is {value}")
        if isinstance(value, (numbers.Integral, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {float(value):.6g}")
    if not lines:
        raise MeasureError("no figures")
    return lines


def print_figures(figures, stream=None):
    lines = format_figures(figures)
    stream = sys.stdout if stream is None else stream
    for line in lines:
        print(line, file=stream)
    stream.flush()
    return lines


# CODE TRACES

def update_times(t, clk, edge="rise", level=None, offset=0.0):
    """Controller clock edges plus offset, kept where they fall inside the record."""
    t, _ = _waveform(t, clk)
    times = edge_times(t, clk, edge, level) + offset
    times = times[(times >= t[0]) & (times <= t[-1])]
    if times.size == 0:
        raise MeasureError("no update inside the record")
    return times


def sample_bits(t, bits, times, vdd):
    """0/1 matrix, one row a sample time, one column a bit; a bit between levels raises."""
    if len(bits) == 0:
        raise MeasureError("no bits")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise MeasureError("no sample times")
    if not vdd > 0:
        raise MeasureError(f"vdd {vdd} is not positive")
    values = []
    for number, bit in enumerate(bits):
        tb, vb = _waveform(t, bit)
        if times.min() < tb[0] or times.max() > tb[-1]:
            raise MeasureError("sample time outside the record")
        values.append(np.interp(times, tb, vb))
    values = np.column_stack(values)
    unknown = (values > BIT_LOW * vdd) & (values < BIT_HIGH * vdd)
    if np.any(unknown):
        row, column = np.argwhere(unknown)[0]
        raise MeasureError(f"bit {column} at {times[row]:.4g} is {values[row, column]:.3g} V, neither 0 nor 1")
    return (values >= BIT_HIGH * vdd).astype(int)


def bus_codes(t, bits, times, vdd):
    """Binary code at each sample time; bits are given LSB first."""
    sampled = sample_bits(t, bits, times, vdd)
    weights = 1 << np.arange(sampled.shape[1])
    return sampled @ weights


def _thermometer_count(sampled, name):
    count = sampled.sum(axis=1)
    for row, ones in zip(sampled, count):
        if np.any(row[:ones] == 0):
            raise MeasureError(f"{name} is not a thermometer code: {row.tolist()}")
    return count


def fine_codes(t, fine_a, fine_b, times, vdd):
    """dll_ctrl fine code (0..16, larger is more delay) from its two thermometer buses, LSB first.

    The controller enables 16 - code sections, with stage a taking the odd one.
    """
    count_a = _thermometer_count(sample_bits(t, fine_a, times, vdd), "fine_a")
    count_b = _thermometer_count(sample_bits(t, fine_b, times, vdd), "fine_b")
    split = count_a - count_b
    if np.any((split < 0) | (split > 1)):
        row = int(np.nonzero((split < 0) | (split > 1))[0][0])
        raise MeasureError(f"fine_a has {count_a[row]} sections and fine_b {count_b[row]}")
    return FINE_MAX - (count_a + count_b)


def linear_codes(coarse, fine, carry_codes=None):
    """coarse * carry_codes + fine: a carry or a borrow leaves it unchanged.

    carry_codes defaults to the register's reset value.
    """
    if carry_codes is None:
        # Imported here because model imports this module.
        from cahdel.model import CARRY_CODES as carry_codes
    coarse = np.asarray(coarse, dtype=int)
    fine = np.asarray(fine, dtype=int)
    if coarse.shape != fine.shape or coarse.size == 0:
        raise MeasureError("coarse and fine traces differ in length or are empty")
    return coarse * carry_codes + fine


def first_reversal(codes, direction=None):
    """Index of the update at which the code first moves against its slew.

    The slew direction (+1 or -1) defaults to the sign of the first move. Updates that do not
    move the code are passed over, and moves against the direction before the slew starts are
    ignored. Raises when the trace never reverses.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 3:
        raise MeasureError("code trace needs at least three updates")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise MeasureError("codes are not integers")
    moves = np.sign(np.diff(codes.astype(float)))
    if direction is None:
        moving = np.nonzero(moves)[0]
        if moving.size == 0:
            raise MeasureError("code never moves")
        direction = moves[moving[0]]
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")

    slewing = False
    for index, move in enumerate(moves, start=1):
        if move == direction:
            slewing = True
        elif move == -direction and slewing:
            return index
    raise MeasureError("code never reverses")


def reversal_cycles(times, codes, step_time, period, direction=None):
    """Reference cycles from a step to the first reversal of the code after it.

    times[k] is when codes[k] took effect. The trace starts from the code in force at the step.
    """
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes)
    if times.shape != codes.shape:
        raise MeasureError("update times and codes differ in length")
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    start = int(np.searchsorted(times, step_time, side="right")) - 1
    if start < 0:
        raise MeasureError("no code in force at the step")
    index = start + first_reversal(codes[start:], direction)
    return float((times[index] - step_time) / period)


# SETTLING TRACE

def read_trace(path):
    """The settling run's own record: its updates and the codes the line took.

    Returns (updates, line). updates holds a row (time_ps, late, coarse, fine, lock) for each
    controller update and line a row (time_ps, coarse, fine) for each code the line took.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    widths = {"update": 5, "line": 3}
    rows = {"update": [], "line": []}
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        fields = text.split()
        if not fields:
            continue
        kind = fields[0]
        if kind not in widths or len(fields) != widths[kind] + 1:
            raise MeasureError(f"{path}:{number}: unparsable line {text!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsable line {text!r}") from None
        rows[kind].append(values)
    updates = np.array(rows["update"], dtype=float).reshape(-1, widths["update"])
    line = np.array(rows["line"], dtype=float).reshape(-1, widths["line"])
    if updates.shape[0] == 0 or line.shape[0] == 0:
        raise MeasureError(f"{path}: no update or no line code recorded")
    for name, table in (("update", updates), ("line", line)):
        if np.any(np.diff(table[:, 0]) <= 0):
            raise MeasureError(f"{path}: {name} times are not increasing")
    return updates, line


def interval_phases(boundaries, edge_times, errors, count):
    """Mean phase error of the last `count` edges before each boundary after the first.

    Entry k covers the edges between boundaries k and k + 1, so it is the phase that settled
    while the code set at boundary k was in force.
    """
    boundaries = np.asarray(boundaries, dtype=float)
    edge_times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if boundaries.ndim != 1 or boundaries.size < 2:
        raise MeasureError("need at least two boundaries")
    if np.any(np.diff(boundaries) <= 0):
        raise MeasureError("boundaries are not increasing")
    if count < 1:
        raise MeasureError(f"edge count {count} below 1")
    phases = []
    for start, stop in zip(boundaries[:-1], boundaries[1:]):
        inside = errors[(edge_times >= start) & (edge_times < stop)]
        if inside.size < count:
            raise MeasureError(f"{inside.size} edges between {start:.4g} and {stop:.4g}, {count} needed")
        phases.append(float(np.mean(inside[-count:])))
    return np.array(phases)


def code_steps(coarse, fine, phases):
    """Phase moves between consecutive intervals, split by the kind of code change.

    Returns (fine_moves, carries). fine_moves holds |phase change| wherever the fine code moved by
    one with the coarse code held; carries holds (direction, phase change) wherever the coarse
    code moved by one, direction +1 for a carry and -1 for a borrow.
    """
    coarse = np.asarray(coarse, dtype=int)
    fine = np.asarray(fine, dtype=int)
    phases = np.asarray(phases, dtype=float)
    if not coarse.shape == fine.shape == phases.shape or coarse.size < 2:
        raise MeasureError("coarse, fine and phase traces differ in length or are too short")
    fine_moves = []
    carries = []
    for k in range(1, coarse.size):
        change = phases[k] - phases[k - 1]
        if coarse[k] == coarse[k - 1] and abs(fine[k] - fine[k - 1]) == 1:
            fine_moves.append(abs(change))
        elif abs(coarse[k] - coarse[k - 1]) == 1:
            carries.append((int(coarse[k] - coarse[k - 1]), float(change)))
        elif coarse[k] != coarse[k - 1] or fine[k] != fine[k - 1]:
            raise MeasureError(f"code moved from {coarse[k - 1]}/{fine[k - 1]} to {coarse[k]}/{fine[k]}, "
                               "more than one step")
    return np.array(fine_moves), carries


def first_moved_edge(reference_edges, feedback_edges, quiet, threshold, baseline=3, pattern=None):
    """Index of the first reference edge from `quiet` on whose paired feedback edge jumped.

    Each reference edge is paired with the nearest feedback edge. A code change moves the
    offset between the two by a whole step from one edge to the next and keeps it there, while
    the line's own settling moves it slowly and a single edge can sit off its neighbours. So the
    move is the first edge whose offset differs from the edge before by more than `threshold`,
    and whose mean with the two edges after differs by as much from the mean of the two edges
    before the one before it, so that an edge coming back from a lone excursion does not count. The
    `baseline` edges before `quiet` must all be paired and change by under twice `threshold`.

    `pattern` (first edge, length) names a stretch of edges before any code move, one update
    long. Each later offset is then taken less the offset at the same place in that stretch,
    which removes a disturbance that repeats with every update.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if quiet < max(baseline, 3) or reference_edges.size < quiet + 3 or feedback_edges.size < 2:
        raise MeasureError("too few edges to find a move")
    spacing = float(np.median(np.diff(reference_edges)))
    index = np.clip(np.searchsorted(feedback_edges, reference_edges), 1, feedback_edges.size - 1)
    below, above = feedback_edges[index - 1], feedback_edges[index]
    nearest = np.where(np.abs(reference_edges - below) <= np.abs(above - reference_edges), below, above)
    offsets = nearest - reference_edges
    paired = np.abs(offsets) < spacing / 2
    if pattern is not None:
        first, length = pattern
        if first < 0 or length < 1 or first + length > quiet - baseline:
            raise MeasureError("the repeating pattern must end before the baseline edges")
        if not np.all(paired[first:first + length]):
            raise MeasureError("no feedback edge beside the reference edges of the pattern")
        later = np.arange(first + length, offsets.size)
        offsets = offsets.copy()
        offsets[later] -= offsets[first + (later - first) % length]
    if not np.all(paired[quiet - baseline:quiet]):
        raise MeasureError("no feedback edge beside the reference edges before the move")
    steady = np.abs(np.diff(offsets[quiet - baseline:quiet]))
    if np.any(steady > 2 * threshold):
        raise MeasureError(f"feedback offset not steady before the move ({np.max(steady):.3g})")
    for k in range(quiet, reference_edges.size - 2):
        if not np.all(paired[k:k + 3]):
            raise MeasureError(f"no feedback edge beside reference edge {k}")
        jump = abs(offsets[k] - offsets[k - 1])
        held = abs(np.mean(offsets[k:k + 3]) - np.mean(offsets[k - 3:k - 1]))
        if jump > threshold and held > threshold:
            return k
    raise MeasureError("feedback never moved")
