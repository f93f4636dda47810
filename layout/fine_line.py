import os
import sys

import klayout.db as kdb

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)

# ROW GEOMETRY
TAP_LOW, TAP_HIGH = 0.25, 0.66  # tap strip, from the row edge
RAIL_LOW, RAIL_HIGH = 0.2, 0.71
DEVICE_EDGE = 1.6  # nmos diffusion bottom, and pmos diffusion top from the row top
TRACK_EDGE = 1.05
TRACK_PITCH = 0.42
SLOT_GAP = 0.6
COLUMN_PITCH = 0.7
SUPPLY_X = {"vss": 0.5, "vdd": 1.2}
FIRST_SLOT = 2.2

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("fine_line")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    box = kdb.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index).insert(box)


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def mcon(x, y):
    square(LI, x, y, 0.165)
    square(MCON, x, y, 0.085)


def via1(x, y):
    square(VIA1, x, y, 0.075)


def via2(x, y):
    square(VIA2, x, y, 0.1)


def column(x, y1, y2):
    rect(MET1, x - 0.13, min(y1, y2) - 0.17, x + 0.13, max(y1, y2) + 0.17)


# SCHEMATIC
# Each device is (kind, w, l, drain, gate, source), bodies on vss and vdd.
def latch(prefix, d, x, y, clk, clkb):
    keepp, keepn = prefix + "_keepp", prefix + "_keepn"
    return [
        ("n", 0.64, 0.15, x, clk, d),
        ("p", 0.84, 0.15, x, clkb, d),
        ("n", 0.84, 0.15, y, x, "vss"),
        ("p", 1.68, 0.15, y, x, "vdd"),
        ("n", 0.42, 0.15, x, y, keepn),
        ("n", 0.42, 4.0, keepn, "vdd", "vss"),
        ("p", 0.42, 0.15, x, y, keepp),
        ("p", 0.42, 4.0, keepp, "vss", "vdd"),
    ]


def code_unit(bit):
    devices = latch(bit + "_first", bit, bit + "_x1", bit + "_y1", "pass", "passb")
    devices += latch(bit + "_second", bit + "_y1", bit + "_x2", bit + "_en", "open", "openb")
    devices += [("n", 0.84, 0.15, bit + "_enb", bit + "_en", "vss"),
                ("p", 1.68, 0.15, bit + "_enb", bit + "_en", "vdd")]
    return devices


def section(name, data_in, out, en, enb, wn, lne, wp, wpe, lpe):
    pmid, nmid = name + "_pmid", name + "_nmid"
    return [
        ("p", wpe, lpe, pmid, enb, "vdd"),
        ("p", wp, 0.15, out, data_in, pmid),
        ("n", wn, 0.15, out, data_in, nmid),
        ("n", wn, lne, nmid, en, "vss"),
    ]


CLOCKS = [
    ("p", 0.84, 0.15, "loadb", "load", "vdd"),
    ("n", 0.42, 0.15, "loadb", "load", "vss"),
    ("p", 2.52, 0.15, "readym", "loadb", "vdd"),
    ("p", 2.52, 0.15, "ready", "in", "readym"),
    ("n", 0.84, 0.15, "ready", "in", "vss"),
    ("n", 0.42, 0.15, "ready", "loadb", "vss"),
    ("p", 2.52, 0.15, "openb", "ready", "vdd"),
    ("p", 0.42, 0.15, "openb", "mid", "vdd"),
    ("n", 2.52, 0.15, "openb", "ready", "openm"),
    ("n", 2.52, 0.15, "openm", "mid", "vss"),
    ("p", 4.2, 0.15, "open", "openb", "vdd"),
    ("n", 2.1, 0.15, "open", "openb", "vss"),
    ("p", 0.84, 0.15, "passn", "in", "vdd"),
    ("p", 0.42, 0.15, "passn", "load", "vdd"),
    ("p", 0.42, 0.15, "passn", "openb", "vdd"),
    ("n", 1.68, 0.15, "passn", "in", "passm"),
    ("n", 1.68, 0.15, "passm", "openb", "passl"),
    ("n", 1.68, 0.15, "passl", "load", "vss"),
    ("p", 4.2, 0.15, "pass", "passn", "vdd"),
    ("n", 2.1, 0.15, "pass", "passn", "vss"),
    ("p", 4.2, 0.15, "passb", "pass", "vdd"),
    ("n", 2.1, 0.15, "passb", "pass", "vss"),
]

# wn, lne, wp, wpe, lpe for sections 0 to 7
STAGE_A_SECTIONS = [
    (0.42, 0.64, 0.84, 0.42, 0.17), (0.42, 0.47, 0.84, 0.47, 0.15),
    (0.42, 0.32, 0.84, 0.62, 0.15), (0.42, 0.16, 0.87, 0.87, 0.15),
    (0.54, 0.15, 1.09, 1.09, 0.15), (0.64, 0.15, 1.39, 1.39, 0.15),
    (0.81, 0.15, 1.84, 1.84, 0.15), (1.03, 0.15, 2.58, 2.58, 0.15),
]
STAGE_B_SECTIONS = [
    (0.42, 1.09, 0.42, 0.42, 0.5), (0.42, 0.89, 0.84, 0.42, 0.5),
    (0.42, 0.66, 0.84, 0.42, 0.36), (0.42, 0.46, 0.84, 0.42, 0.24),
    (0.42, 0.27, 0.84, 0.42, 0.18), (0.47, 0.15, 0.84, 0.51, 0.15),
    (0.62, 0.15, 0.84, 0.82, 0.15), (0.83, 0.15, 1.13, 1.13, 0.15),
]


def stage_a():
    devices = [("p", 3.0, 0.15, "mid", "in", "vdd"), ("n", 1.44, 0.15, "mid", "in", "vss")]
    for index, sizes in enumerate(STAGE_A_SECTIONS):
        devices += section("asec%d" % index, "in", "mid", "fa%d_en" % index, "fa%d_enb" % index, *sizes)
    devices += [("n", 0.84, 0.5, "vss", "mid", "vss"), ("p", 0.84, 0.5, "vdd", "mid", "vdd")]
    return devices


def stage_b():
    devices = [("p", 1.31, 0.15, "stage_b", "mid", "vdd"), ("n", 1.0, 0.15, "stage_b", "mid", "vss")]
    for index, sizes in enumerate(STAGE_B_SECTIONS):
        devices += section("bsec%d" % index, "mid", "stage_b", "fb%d_en" % index, "fb%d_enb" % index, *sizes)
    devices += [
        ("n", 0.84, 0.5, "vss", "stage_b", "vss"),
        ("p", 0.84, 0.5, "vdd", "stage_b", "vdd"),
        ("p", 3.0, 0.15, "outb", "stage_b", "vdd"),
        ("n", 4.0, 0.15, "outb", "stage_b", "vss"),
        ("p", 3.0, 0.15, "out", "outb", "vdd"),
        ("n", 1.5, 0.15, "out", "outb", "vss"),
    ]
    return devices


# Rows from the bottom up: the stages, the fa latches, the clock generator, the fb latches.
ROWS = [stage_b(), stage_a()]
for first in range(0, 8, 2):
    ROWS.append(code_unit("fa%d" % first) + code_unit("fa%d" % (first + 1)))
ROWS.append(CLOCKS)
for first in range(0, 8, 2):
    ROWS.append(code_unit("fb%d" % first) + code_unit("fb%d" % (first + 1)))

PORTS = ["in", "out"] + ["fa%d" % bit for bit in range(8)] + ["fb%d" % bit for bit in range(8)] + ["load"]


# PLACEMENT
def place_row(devices):
    """Give each device its own slot and return the slots and every terminal's column."""
    slots = []
    x = FIRST_SLOT
    for kind, width, length, drain, gate, source in devices:
        half = max(0.46, length / 2 + 0.145)
        gate_x = snap(x + half)
        slots.append((kind, width, length, gate_x, half, drain, gate, source))
        x = gate_x + half + SLOT_GAP
    return slots, x + 1.0


def row_height(slots, tracks):
    widest_n = max([s[1] for s in slots if s[0] == "n"] + [0])
    widest_p = max([s[1] for s in slots if s[0] == "p"] + [0])
    devices = 2 * DEVICE_EDGE + widest_n + widest_p + 0.52
    wiring = 2 * TRACK_EDGE + (tracks - 1) * TRACK_PITCH
    return snap(max(devices, wiring) + 0.05)


def terminals(slots, base, height):
    """Terminal points (net, x, y) of every device, with y where its mcon sits."""
    points = []
    for kind, width, length, gate_x, half, drain, gate, source in slots:
        if kind == "n":
            bottom = base + DEVICE_EDGE
            gate_y = bottom - 0.42
        else:
            bottom = base + height - DEVICE_EDGE - width
            gate_y = bottom + width + 0.42
        middle = snap(bottom + width / 2)
        points += [(source, gate_x - half, middle), (gate, gate_x, gate_y), (drain, gate_x + half, middle)]
    return points


# DEVICES
def transistor(kind, width, length, gate_x, half, base, height):
    if kind == "n":
        bottom = base + DEVICE_EDGE
        gate_y = bottom - 0.42
        rect(POLY, gate_x - length / 2, gate_y - 0.165, gate_x + length / 2, bottom + width + 0.13)
    else:
        bottom = base + height - DEVICE_EDGE - width
        gate_y = bottom + width + 0.42
        rect(POLY, gate_x - length / 2, bottom - 0.13, gate_x + length / 2, gate_y + 0.165)
    top_edge = bottom + width
    left = gate_x - length / 2 - 0.29
    right = gate_x + length / 2 + 0.29
    rect(DIFF, left, bottom, right, top_edge)

    # gate contact beyond the diffusion end
    pad = max(0.165, length / 2)
    rect(POLY, gate_x - pad, gate_y - 0.165, gate_x + pad, gate_y + 0.165)
    square(LICON, gate_x, gate_y, 0.085)
    square(NPC, gate_x, gate_y, 0.185)
    mcon(gate_x, gate_y)

    # source and drain contacts
    count = int((width - 0.08 + 0.17) / 0.34 + 1e-6)
    span = (2 * count - 1) * 0.17
    first = bottom + (width - span) / 2 + 0.085
    middle = snap(bottom + width / 2)
    for strip_x, pin_x in ((left + 0.145, gate_x - half), (right - 0.145, gate_x + half)):
        for index in range(count):
            square(LICON, strip_x, first + index * 0.34, 0.085)
        rect(LI, strip_x - 0.085, first - 0.165, strip_x + 0.085, first + (count - 1) * 0.34 + 0.165)
        # short devices take their pins out sideways on li, clear of the gate's own column
        if abs(pin_x - strip_x) > 0.001:
            rect(LI, strip_x, middle - 0.085, pin_x, middle + 0.085)
        mcon(pin_x, middle)


def tap_strips(base, height, width):
    low, high = base + TAP_LOW, base + TAP_HIGH
    rect(TAP, 0.3, low, width - 0.3, high)
    rect(PSDM, 0.175, low - 0.125, width - 0.175, high + 0.125)
    low, high = base + height - TAP_HIGH, base + height - TAP_LOW
    rect(TAP, 0.3, low, width - 0.3, high)
    rect(NSDM, 0.175, low - 0.125, width - 0.175, high + 0.125)
    for y, net in ((base + (TAP_LOW + TAP_HIGH) / 2, "vss"), (base + height - (TAP_LOW + TAP_HIGH) / 2, "vdd")):
        x = 0.5
        while x < width - 0.5:
            square(LICON, x, y, 0.085)
            square(MCON, x, y, 0.085)
            x += 0.5
        rect(LI, 0.3, y - 0.085, width - 0.3, y + 0.085)
        rect(MET1, 0.2, y - 0.255, width - 0.2, y + 0.255)
        # the rails meet the supply columns on met3 at the left end
        supply_x = SUPPLY_X[net]
        via1(supply_x, y)
        rect(MET2, supply_x - 0.14, y - 0.165, supply_x + 0.14, y + 0.165)
        via2(supply_x, y)


def rail_y(net, base, height):
    if net == "vss":
        return base + (RAIL_LOW + RAIL_HIGH) / 2
    return base + height - (RAIL_LOW + RAIL_HIGH) / 2


# WIRING
def assign_tracks(row_points, columns):
    """Pack each net of the row on a met2 track, by the x span of its pins."""
    spans = {}
    for net, x, _ in row_points:
        if net in SUPPLY_X:
            continue
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in columns:
            low, high = spans[net]
            spans[net] = (min(low, columns[net]), max(high, columns[net]))
    tracks = []
    assignment = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(tracks):
            if low - 0.2 > end + 0.2 + 0.14:
                tracks[index] = high
                assignment[net] = index
                break
        else:
            assignment[net] = len(tracks)
            tracks.append(high)
    return assignment, spans, len(tracks)


def build():
    placed = [place_row(devices) for devices in ROWS]

    # nets on more than one row, and the ports, rise on met3 columns
    rows_of = {}
    xs_of = {}
    for row, (slots, _) in enumerate(placed):
        for net, x, _ in terminals(slots, 0, 20):
            if net in SUPPLY_X:
                continue
            rows_of.setdefault(net, set()).add(row)
            xs_of.setdefault(net, []).append(x)
    risers = [net for net in rows_of if len(rows_of[net]) > 1 or net in PORTS]

    # column places: near the pins' median, clear of every column whose rows overlap
    columns = {}
    taken = []
    for net in sorted(risers, key=lambda name: -(max(rows_of[name]) - min(rows_of[name]))):
        xs = sorted(xs_of[net])
        x = snap(round(xs[len(xs) // 2] / COLUMN_PITCH) * COLUMN_PITCH)
        low, high = min(rows_of[net]), max(rows_of[net])
        step = 0
        while True:
            candidate = x + COLUMN_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1)
            clash = any(abs(candidate - other) < COLUMN_PITCH - 0.01 and not (high < other_low or low > other_high)
                        for other, other_low, other_high in taken)
            if candidate > 1.9 and not clash:
                break
            step += 1
        columns[net] = candidate
        taken.append((candidate, low, high))

    # rows, stacked from the bottom
    base = 0.0
    track_y = {}
    width = max(right for _, right in placed)
    for row, (slots, right) in enumerate(placed):
        points = terminals(slots, 0, 20)
        assignment, spans, count = assign_tracks(points, columns)
        height = row_height(slots, count)
        points = terminals(slots, base, height)

        for kind, w, l, gate_x, half, _, _, _ in slots:
            transistor(kind, w, l, gate_x, half, base, height)
        widest_p = max(s[1] for s in slots if s[0] == "p")
        widest_n = max(s[1] for s in slots if s[0] == "n")
        well_bottom = base + height - DEVICE_EDGE - widest_p - 0.18
        rect(NWELL, 0.0, well_bottom, right, base + height - TAP_LOW + 0.18)
        rect(NSDM, FIRST_SLOT - 0.4, base + DEVICE_EDGE - 0.125, right - 0.6, base + DEVICE_EDGE + widest_n + 0.125)
        rect(PSDM, FIRST_SLOT - 0.4, base + height - DEVICE_EDGE - widest_p - 0.125, right - 0.6,
             base + height - DEVICE_EDGE + 0.125)
        tap_strips(base, height, right)

        for net, index in assignment.items():
            y = base + TRACK_EDGE + index * TRACK_PITCH
            track_y.setdefault(net, []).append(y)
            low, high = spans[net]
            rect(MET2, low - 0.185, y - 0.14, high + 0.185, y + 0.14)
            if net in columns:
                via2(columns[net], y)
        for net, x, y in points:
            if net in SUPPLY_X:
                column(x, y, rail_y(net, base, height))
            else:
                y_track = base + TRACK_EDGE + assignment[net] * TRACK_PITCH
                column(x, y, y_track)
                via1(x, y_track)
        base += height

    # met3 columns and port labels
    label_layer = layout.layer(*MET3_LABEL)
    for net, x in columns.items():
        low, high = min(track_y[net]), max(track_y[net])
        if high - low < 0.8:
            high = low + 0.8
        rect(MET3, x - 0.165, low - 0.165, x + 0.165, high + 0.165)
        if net in PORTS:
            top.shapes(label_layer).insert(kdb.DText(net, kdb.DTrans(kdb.DVector(x, low))))
    for net, x in SUPPLY_X.items():
        rect(MET3, x - 0.165, 0.2, x + 0.165, base - 0.2)
        top.shapes(label_layer).insert(kdb.DText(net, kdb.DTrans(kdb.DVector(x, base / 2))))
    return width, base


def plot(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    width, height = build()
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/fine_line.gds")
    print("fine_line %.2f x %.2f um" % (width, height))
    if "--plot" in sys.argv:
        plot("build/gds/fine_line.gds", sys.argv[sys.argv.index("--plot") + 1])
