"""The fine line as drawn, row by row, as the floorplan in circuits/fine_line.spice sketches it.

Every row is a run of CMOS columns: each pfet sits over its nfet on one gate column, devices in
series share their diffusion with no contact between them, and neighbours on one net share the
contact. Rows alternate in orientation so that neighbours share a supply rail and its tap.
Between the diffusions each row has horizontal met1 tracks; a terminal rises on li to its net's
track. met2 runs vertically between rows and met3 carries the enable jogs.

Rows, from the bottom: fa units 0 to 3, fa units 4 to 7, stage A with the first half of the clock
generator at the input end, stage B with the second half and the output inverter, fb units 4 to 7
and fb units 0 to 3. A unit is a bit's two latches and its enable inverter; the unit rows carry
the four latch clocks as met1 rails, pass and passb for the first rank, open and openb for the
second. Sections sit in order of weight.

Writes build/gds/fine_line.gds; `--plot FILE` also draws a PNG of it.
"""
import os
import sys

import klayout.db as kdb

# LAYERS (GDS layer, datatype)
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
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# GEOMETRY (um)
GAP = 0.6           # contacted gap between gate edges: licon in the middle, li clear of gate pads
GAP_SERIES = 0.32   # uncontacted gap: poly spacing past a neighbour's 0.33 um gate pad
GAP_STEP = 0.5      # uncontacted gap where the width steps: 0.25 um of each gate's own width
BREAK = 0.56        # between two contact centres where the diffusion breaks: 0.27 um of field
END = 0.145         # diffusion past a contact centre at the end of a run
EDGE = 0.52         # rail centre to the diffusion edge: tap, implants and 0.3 um of field
TRACK_PITCH = 0.56  # met1 tracks, 0.26 um tall; poly pads and li ends 0.23 um apart
TRACK_FIRST = 0.42  # diffusion edge to the nearest track: gate licon 0.335 um from diffusion
TRACK_HALF = 0.13
PAD = 0.165         # met1 past a terminal's centre along its track (via1 enclosure 0.085)
M2_HALF = 0.13
LEFT = 1.6          # the supply straps run left of the cells
TRUNKS = (1.9, 2.4, 2.9, 3.6)   # open, pass, passb, openb
CLOCK_B_X = 4.0     # the clock generator's second half, past the trunks
UNITS_X = 3.9       # the mirrored first units' enable pads fall past the trunks
VSS_X, VDD_X = 0.45, 1.05

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("fine_line")
met2_shapes = []


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = kdb.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)
    return box


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(kdb.DText(text, kdb.DTrans(kdb.DVector(snap(x), snap(y)))))


def via1(x, y):
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    met2(x, y, y)


def via2(x, y, net):
    rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    met2_shapes.append((x - 0.185, y - 0.185, x + 0.185, y + 0.185, net))


def met2(x, y1, y2, net=None):
    low, high = min(y1, y2) - 0.16, max(y1, y2) + 0.16
    rect(MET2, x - M2_HALF, low, x + M2_HALF, high)
    met2_shapes.append((x - M2_HALF, low, x + M2_HALF, high, net))


def check_met2():
    """No two met2 shapes of different nets closer than 0.14 um: a drawing check, not a router."""
    named = [shape for shape in met2_shapes if shape[4] is not None]
    for index, (x1, y1, x2, y2, net) in enumerate(named):
        for ox1, oy1, ox2, oy2, other in named[index + 1:]:
            if net != other and x1 < ox2 + 0.14 and ox1 < x2 + 0.14 and y1 < oy2 + 0.14 and oy1 < y2 + 0.14:
                raise SystemExit(f"met2 of {net} at x {x1 + M2_HALF:.2f} and of {other} at x {ox1 + M2_HALF:.2f} touch")


# DEVICES AND GAPS
class Gap:
    """A diffusion gap between columns: a net name is contacted there, None is a series node."""
    def __init__(self, n, p):
        self.n, self.p = n, p


class Col:
    """A gate column: n and p are (w, l, gate net) or None."""
    def __init__(self, n=None, p=None):
        self.n, self.p = n, p
        self.length = max(device[1] for device in (n, p) if device)


BRK = "break"


def inverter(gate, out, wn, wp, fingers=1):
    """Fingers share the output contact between them."""
    items = [Gap("vss", "vdd")]
    for finger in range(fingers):
        items += [Col((wn / fingers, 0.15, gate), (wp / fingers, 0.15, gate)),
                  Gap(out, out) if finger % 2 == 0 else Gap("vss", "vdd")]
    return items


# ROWS
class Row:
    """One row in its own frame, y from the bottom rail's centre, flipped when mirrored.

    tracks[i] is the met1 track i; the n diffusions hang from EDGE, the p diffusions from the top.
    """

    def __init__(self, name, y0, mirrored, wn, wp, count, shared=()):
        self.name, self.y0, self.mirrored = name, y0, mirrored
        self.nb = EDGE
        self.tracks = [EDGE + wn + TRACK_FIRST + i * TRACK_PITCH for i in range(count)]
        self.pb = self.tracks[-1] + TRACK_FIRST
        self.pt = self.pb + wp
        self.height = self.pt + EDGE
        self.shared = set(shared)   # nets whose track runs the row as one piece
        self.segments = {}          # (key, track) -> [x, ...]
        self.wn, self.wp = wn, wp

    def y(self, local):
        return self.y0 + (self.height - local if self.mirrored else local)

    def track_y(self, index):
        return self.y(self.tracks[index])

    def rect(self, layer, x1, y1, x2, y2):
        return rect(layer, x1, self.y(y1), x2, self.y(y2))

    def touch(self, owner, net, index, x):
        key = net if net in self.shared else (owner, net)
        self.segments.setdefault((key, index), []).append(x)

    def draw(self, owner, x0, items, tracks):
        """Draw a run of gaps and columns from x0; tracks maps each net to its track here.

        Returns the x of every gap and column by position, and the run's right edge.
        """
        places = []
        x = x0 + END + 0.135
        previous = None
        for item in items:
            if item == BRK:
                x += BREAK
                previous = BRK
                places.append(None)
                continue
            if isinstance(item, Gap):
                half = self._gap_width(items, len(places)) / 2
                if isinstance(previous, Col):
                    x += half
                places.append(x)
                x += half
            else:
                places.append(x + item.length / 2)
                x += item.length
            previous = item
        right = x - (GAP / 2) + END + 0.135

        # diffusion: each device's own width over its gate and the half gaps beside it
        for index, item in enumerate(items):
            if not isinstance(item, Col):
                continue
            left_gap, right_gap = items[index - 1], items[index + 1]
            for side in ("n", "p"):
                device = getattr(item, side)
                if not device:
                    continue
                width, length, gate = device
                x_left = self._half(places[index - 1], getattr(left_gap, side), places[index], length, -1)
                x_right = self._half(places[index + 1], getattr(right_gap, side), places[index], length, 1)
                self._diffusion(side, x_left, x_right, width)
        # contacts and their li
        for index, item in enumerate(items):
            if not isinstance(item, Gap):
                continue
            for side in ("n", "p"):
                net = getattr(item, side)
                if not net:
                    continue
                widths = [getattr(items[j], side)[0] for j in (index - 1, index + 1)
                          if 0 <= j < len(items) and isinstance(items[j], Col) and getattr(items[j], side)]
                if not widths:
                    raise SystemExit(f"{owner}: a {side} contact of {net} has no device beside it")
                self._contact(owner, side, places[index], min(widths), net, tracks)
            if item.n and item.n == item.p:
                self._join(places[index])
        # gates
        for index, item in enumerate(items):
            if isinstance(item, Col):
                self._gate(owner, places[index], item, tracks)
        return places, right

    @staticmethod
    def _gap_width(items, index):
        """A contact needs GAP; a series node GAP_SERIES, or GAP_STEP where the widths beside it
        differ, so that each gate keeps 0.25 um of its own width beyond it."""
        gap = items[index]
        if gap.n or gap.p:
            return GAP
        for side in ("n", "p"):
            widths = {getattr(items[j], side)[0] for j in (index - 1, index + 1)
                      if 0 <= j < len(items) and isinstance(items[j], Col) and getattr(items[j], side)}
            if len(widths) > 1:
                return GAP_STEP
        return GAP_SERIES

    def _half(self, gap_x, net, gate_x, length, sign):
        # a contact is covered past its centre; a series node meets its neighbour at the centre
        return gap_x + sign * END if net else gap_x

    def _diffusion(self, side, x1, x2, width):
        if side == "n":
            self.rect(DIFF, x1, self.nb, x2, self.nb + width)
        else:
            self.rect(DIFF, x1, self.pt - width, x2, self.pt)

    def _contact(self, owner, side, x, width, net, tracks):
        count = int((width - 0.08 + 0.17) / 0.34 + 1e-6)
        span = (2 * count - 1) * 0.17
        # on the 5 nm grid, so that every licon keeps its 0.17 um spacing
        if side == "n":
            first = snap(self.nb + (width - span) / 2 + 0.085)
        else:
            first = snap(self.pt - width + (width - span) / 2 + 0.085)
        last = first + (count - 1) * 0.34
        for k in range(count):
            self.rect(LICON, x - 0.085, first + k * 0.34 - 0.085, x + 0.085, first + k * 0.34 + 0.085)
        low, high = first - 0.165, last + 0.165
        # supplies drop to their rail, other nets rise to their track
        if net == "vss" and side == "n":
            low = 0.0
        elif net == "vdd" and side == "p":
            high = self.height
        if net in tracks:
            t = self.tracks[tracks[net]]
            low, high = min(low, t - 0.165), max(high, t + 0.165)
            self.rect(MCON, x - 0.085, t - 0.085, x + 0.085, t + 0.085)
            self.touch(owner, net, tracks[net], x)
        elif net not in ("vss", "vdd"):
            raise SystemExit(f"{owner}: {net} has no track in {self.name}")
        self.rect(LI, x - 0.085, low, x + 0.085, high)

    def _join(self, x):
        # a net contacted on both sides: its li runs through between them
        self.rect(LI, x - 0.085, self.nb + 0.1, x + 0.085, self.pt - 0.1)

    def _gate(self, owner, x, col, tracks):
        n, p = col.n, col.p
        shared = n and p and n[2] == p[2]
        if n:
            self.rect(POLY, x - n[1] / 2, self.nb - 0.13, x + n[1] / 2, self.nb + n[0] + 0.13)
        if p:
            self.rect(POLY, x - p[1] / 2, self.pt - p[0] - 0.13, x + p[1] / 2, self.pt + 0.13)
        if shared:
            width = min(n[1], p[1])
            self.rect(POLY, x - width / 2, self.nb + n[0], x + width / 2, self.pt - p[0])
            self._gate_contact(owner, x, n[2], tracks, None)
            return
        # a long gate takes its contact at its own end, n to the left and p to the right
        if n:
            self._gate_contact(owner, stub_x(x, n, -1), n[2], tracks, ("n", n))
        if p:
            self._gate_contact(owner, stub_x(x, p, 1), p[2], tracks, ("p", p))

    def _gate_contact(self, owner, x, net, tracks, stub):
        if net not in tracks:
            raise SystemExit(f"{owner}: gate net {net} has no track in {self.name}")
        t = self.tracks[tracks[net]]
        if stub:
            side, (width, length, _) = stub
            half = min(length, 0.33) / 2
            if side == "n":
                self.rect(POLY, x - half, self.nb + width, x + half, t)
            else:
                self.rect(POLY, x - half, t, x + half, self.pt - width)
        self.rect(POLY, x - 0.165, t - 0.165, x + 0.165, t + 0.165)
        self.rect(LICON, x - 0.085, t - 0.085, x + 0.085, t + 0.085)
        self.rect(LI, x - 0.085, t - 0.165, x + 0.085, t + 0.165)
        self.rect(MCON, x - 0.085, t - 0.085, x + 0.085, t + 0.085)
        self.touch(owner, net, tracks[net], x)

    def finish(self, width):
        """Rails, taps, wells, implants and the met1 tracks, once every run is drawn."""
        for rail, tap_implant in ((0.0, PSDM), (self.height, NSDM)):
            self.rect(TAP, 0.3, rail - 0.205, width - 0.3, rail + 0.205)
            self.rect(tap_implant, 0.175, rail - 0.33, width - 0.175, rail + 0.33)
            self.rect(LI, 0.3, rail - 0.085, width - 0.3, rail + 0.085)
            self.rect(MET1, 0.2, rail - 0.255, width - 0.2, rail + 0.255)
            x = 0.5
            while x < width - 0.5:
                self.rect(LICON, x - 0.085, rail - 0.085, x + 0.085, rail + 0.085)
                self.rect(MCON, x - 0.085, rail - 0.085, x + 0.085, rail + 0.085)
                x += 0.5
        # one NPC band over the gate contacts, clear of both diffusions
        self.rect(NPC, 0.3, self.tracks[0] - 0.185, width - 0.3, self.tracks[-1] + 0.185)
        well = self.pb - 0.18
        self.rect(NWELL, 0.0, well, width, self.height + 0.385)
        self.rect(NSDM, 0.175, 0.33, width - 0.175, well)
        self.rect(PSDM, 0.175, well, width - 0.175, self.height - 0.33)
        # supply straps
        via1(VSS_X, self.y(0.0))
        via1(VDD_X, self.y(self.height))

        by_track = {}
        for (key, index), xs in self.segments.items():
            by_track.setdefault(index, []).append((min(xs) - PAD, max(xs) + PAD, key))
        for index, pieces in by_track.items():
            pieces.sort()
            for (a1, a2, a), (b1, b2, b) in zip(pieces, pieces[1:]):
                if b1 < a2 + 0.14:
                    raise SystemExit(f"{self.name} track {index}: {a} and {b} touch")
            t = self.tracks[index]
            for x1, x2, _ in pieces:
                self.rect(MET1, x1, t - TRACK_HALF, x2, t + TRACK_HALF)


# BLOCKS OF THE SCHEMATIC
def latch(d, x, y, clk, clkb, gate=(0.64, 0.84), out=(0.84, 1.68), fingers=1):
    """Transparent while clk is high; the keeper's long devices tie to the rails."""
    items = [
        Gap(d, d),
        Col((gate[0], 0.15, clk), (gate[1], 0.15, clkb)),    # pass gate
        Gap(x, x),
        Col((0.42, 0.15, y), (0.42, 0.15, y)),               # keeper
        Gap(None, None),
        Col((0.42, 4.0, "vdd"), (0.42, 4.0, "vss")),         # keeper's long devices
        Gap("vss", "vdd"),
    ]
    for finger in range(fingers):
        items += [Col((out[0] / fingers, 0.15, x), (out[1] / fingers, 0.15, x)),   # output inverter
                  Gap(y, y) if finger % 2 == 0 else Gap("vss", "vdd")]
    return items


# The clock rails alternate with the latches' own tracks, so no two clocks run side by side.
UNIT_TRACKS = {"pass": 0, "vss": 1, "d": 1, "open": 2, "x": 3, "enb": 3, "y": 4, "en": 4, "openb": 5,
               "vdd": 6, "passb": 7}


def unit(bit):
    """A bit's first latch, second latch and enable inverter in one run."""
    first = latch(bit, bit + "_x1", bit + "_y1", "pass", "passb")
    second = latch(bit + "_y1", bit + "_x2", bit + "_en", "open", "openb", (1.28, 1.68), (1.68, 3.36), 2)
    return first + second[1:] + inverter(bit + "_en", bit + "_enb", 1.68, 3.36, fingers=2)[1:]


def unit_tracks(bit):
    return {bit: UNIT_TRACKS["d"], bit + "_x1": UNIT_TRACKS["x"], bit + "_y1": UNIT_TRACKS["y"],
            bit + "_x2": UNIT_TRACKS["x"], bit + "_en": UNIT_TRACKS["en"], bit + "_enb": UNIT_TRACKS["enb"],
            **{net: UNIT_TRACKS[net] for net in ("vss", "vdd", "pass", "open", "openb", "passb")}}


def section(data_in, out, en, enb, sizes, flip):
    """Tristate inverter, enable devices on the rails. flip puts the rail contact on the left."""
    wn, lne, wp, wpe, lpe = sizes
    enable = Col((wn, lne, en), (wpe, lpe, enb))
    data = Col((wn, 0.15, data_in), (wp, 0.15, data_in))
    middle = Gap(None, None)
    return [enable, middle, data] if flip else [data, middle, enable]


# wn, lne, wp, wpe, lpe for sections 0 to 7 (circuits/fine_line.spice)
STAGE_A = [(0.42, 0.64, 0.84, 0.42, 0.17), (0.42, 0.47, 0.84, 0.47, 0.15),
           (0.42, 0.32, 0.84, 0.62, 0.15), (0.42, 0.16, 0.87, 0.87, 0.15),
           (0.54, 0.15, 1.09, 1.09, 0.15), (0.64, 0.15, 1.39, 1.39, 0.15),
           (0.81, 0.15, 1.84, 1.84, 0.15), (1.03, 0.15, 2.58, 2.58, 0.15)]
STAGE_B = [(0.42, 1.09, 0.42, 0.42, 0.5), (0.42, 0.89, 0.84, 0.42, 0.5),
           (0.42, 0.66, 0.84, 0.42, 0.36), (0.42, 0.46, 0.84, 0.42, 0.24),
           (0.42, 0.27, 0.84, 0.42, 0.18), (0.47, 0.15, 0.84, 0.51, 0.15),
           (0.62, 0.15, 0.84, 0.82, 0.15), (0.83, 0.15, 1.13, 1.13, 0.15)]


def stage(data_in, out, prefix, sizes, on_n, on_p, on_fingers):
    """The always-on inverter and eight sections, mirrored in pairs to share contacts."""
    items = [Gap("vss", "vdd")]
    for finger in range(on_fingers):
        items += [Col((on_n / on_fingers, 0.15, data_in), (on_p / on_fingers, 0.15, data_in)),
                  Gap(out, out) if finger % 2 == 0 else Gap("vss", "vdd")]
    rail_next = on_fingers % 2 == 0
    for k, size in enumerate(sizes):
        en, enb = f"{prefix}{k}_en", f"{prefix}{k}_enb"
        items += section(data_in, out, en, enb, size, flip=rail_next)
        items.append(Gap(out, out) if rail_next else Gap("vss", "vdd"))
        rail_next = not rail_next
    return items


def stub_x(x, device, sign):
    """Where a gate's contact sits: a long gate takes it at its own end (n left, p right)."""
    return x + sign * (device[1] / 2 - 0.165) if device[1] > 0.33 else x


def enable_vias(items, places):
    """x of the en and enb via1 of each section: en on its gate contact, enb 0.5 um from its
    own, where a via2 pad clears the en met2, on the side of the section's data column, clear of the enable column beyond the rail."""
    vias = []
    for index, item in enumerate(items):
        if isinstance(item, Col) and item.n and item.n[2].endswith("_en"):
            following = items[index + 1]
            toward_data = 1 if not (following.n or following.p) else -1
            x = places[index]
            en = stub_x(x, item.n, -1)
            enb = stub_x(x, item.p, 1) + 0.5 * toward_data
            if abs(enb - en) < 0.5:
                enb = en + 0.5 * toward_data
            vias.append((en, enb))
    return vias


# FLOORPLAN
def build():
    unit_wn, unit_wp = 1.28, 1.68
    rows = []
    y = 0.0

    def add_row(name, wn, wp, count, mirrored, shared):
        nonlocal y
        row = Row(name, y, mirrored, wn, wp, count, shared)
        rows.append(row)
        y += row.height
        return row

    clocks = ("pass", "open", "openb", "passb")
    fa_low = add_row("fa 0-3", unit_wn, unit_wp, 8, False, clocks)
    fa_high = add_row("fa 4-7", unit_wn, unit_wp, 8, True, clocks)
    row_a = add_row("stage A", 2.52, 2.58, 7, False, ("inx", "mid"))
    row_b = add_row("stage B", 2.52, 2.1, 6, True, ("mid", "stage_b"))
    fb_low = add_row("fb 4-7", unit_wn, unit_wp, 8, False, clocks)
    fb_high = add_row("fb 0-3", unit_wn, unit_wp, 8, True, clocks)

    # UNITS: four to a row. The first of each row is drawn mirrored, so its enable pads sit at
    # the input end, left of both stages, and the next unit's pads lie right of them.
    pads = {}
    width = 0.0
    # The strongest sections switch first and carry the largest enable gates, so their units sit
    # in the rows beside the stages, bit 7 nearest section 7 at the stage's far end.
    for row, bits, shift in ((fa_high, ("fa6", "fa7", "fa5", "fa4"), 0.0),
                             (fa_low, ("fa2", "fa3", "fa1", "fa0"), 1.0),
                             (fb_low, ("fb6", "fb7", "fb5", "fb4"), 0.0),
                             (fb_high, ("fb2", "fb3", "fb1", "fb0"), 1.0)):
        x = UNITS_X + shift
        for position, bit in enumerate(bits):
            items = unit(bit)
            if position == 0:
                items = items[::-1]
            places, right = row.draw(bit, x, items, unit_tracks(bit))
            where = {item.n: place for item, place in zip(items, places) if isinstance(item, Gap)}
            pads[bit] = (row, where[bit], where[bit + "_en"], where[bit + "_enb"])
            label(MET1, bit, where[bit], row.track_y(UNIT_TRACKS["d"]))
            x = right
        width = max(width, x)

    # CLOCK GENERATOR, FIRST HALF (stage A row): the open and openb drivers, and the window's NAND
    # next to the input inverter, whose inx it takes
    a_tracks = {"load": 0, "inx": 1, "mid": 3, "openb": 4, "open": 5, "openn": 6}
    clock_a = (inverter("openn", "open", 6.3, 12.6, fingers=6)
               + inverter("open", "openb", 6.3, 12.6, fingers=6)[1:]
               # the window's NAND: inx next to the output
               + [BRK, Gap("vss", "openn"), Col((2.52, 0.15, "load"), (0.42, 0.15, "load")), Gap(None, "vdd"),
                  Col((2.52, 0.15, "inx"), (2.52, 0.15, "inx")), Gap("openn", "openn")])
    places_a, x_a = row_a.draw("clock_a", LEFT, clock_a, a_tracks)
    x_open = next(x for x, item in zip(places_a, clock_a) if isinstance(item, Gap) and item.n == "open")
    x_openb_a = next(x for x, item in zip(places_a, clock_a) if isinstance(item, Gap) and item.n == "openb")

    # STAGE A
    # in and mid with the enb pads between them
    a_stage = {"inx": 1, "mid": 3}
    a_stage.update({f"fa{k}_en": 0 for k in range(8)})
    a_stage.update({f"fa{k}_enb": 2 for k in range(8)})
    # INPUT INVERTER: the port, the only gate the mux drives, sits between the clock generator
    # and stage A; inx runs back to the generator and on through the stage
    buffer = inverter("in", "inx", 3.75, 7.5, fingers=3)
    places_buf, x_buf = row_a.draw("buffer", x_a, buffer, {"in": 0, "inx": 1})
    label(MET1, "in", places_buf[1], row_a.track_y(0))
    stage_a = stage("inx", "mid", "fa", STAGE_A, 1.65, 3.0, 2)
    places_sa, x_sa = row_a.draw("stage_a", x_buf, stage_a, a_stage)
    enable_a = enable_vias(stage_a, places_sa)

    # CLOCK GENERATOR, SECOND HALF (stage B row): passn, pass, passb
    b_tracks = {"openb": 0, "load": 0, "passn": 3, "pass": 4, "passb": 5}
    clock_b = ([Gap("passn", "vdd"), Col((2.52, 0.15, "openb"), (1.26, 0.15, "openb")), Gap(None, "passn"),
                Col((2.52, 0.15, "load"), (0.63, 0.15, "load"))]
               + inverter("passn", "pass", 4.2, 8.4, fingers=4)
               + inverter("pass", "passb", 4.2, 8.4, fingers=4)[1:])
    # The second half starts past the trunks, its openb and load inputs under the first half's
    # tracks of those nets
    places_b, x_b = row_b.draw("clock_b", CLOCK_B_X, clock_b, b_tracks)
    x_openb_b, x_load_b = places_b[1], places_b[3]
    x_pass = next(x for x, item in zip(places_b, clock_b) if isinstance(item, Gap) and item.n == "pass")
    x_passb = next(x for x, item in zip(places_b, clock_b) if isinstance(item, Gap) and item.n == "passb")

    # STAGE B AND THE OUTPUT INVERTER
    b_stage = {"mid": 1, "stage_b": 3, "out": 5}
    b_stage.update({f"fb{k}_en": 0 for k in range(8)})
    b_stage.update({f"fb{k}_enb": 2 for k in range(8)})
    stage_b = (stage("mid", "stage_b", "fb", STAGE_B, 1.0, 1.5, 1) + [BRK]
               + inverter("stage_b", "out", 1.5, 3.0, fingers=2))
    places_sb, x_sb = row_b.draw("stage_b", x_b, stage_b, b_stage)
    enable_b = enable_vias(stage_b, places_sb)
    x_out = places_sb[-3]
    width = max(width, x_sa, x_sb) + 0.6

    # PORTS ON THE STAGE ROWS
    row_a.touch("clock_a", "load", 0, LEFT)
    label(MET1, "load", LEFT, row_a.track_y(0))
    label(MET1, "out", x_out, row_b.track_y(5))

    # BETWEEN THE STAGE ROWS: openb and load to the second half, mid to stage B
    for net, x_b_pad, index_a in (("openb", x_openb_b, 4), ("load", x_load_b, 0)):
        row_a.touch("clock_a", net, index_a, x_b_pad)
        via1(x_b_pad, row_a.track_y(index_a))
        via1(x_b_pad, row_b.track_y(0))
        met2(x_b_pad, row_a.track_y(index_a), row_b.track_y(0), net)
    # mid rises from stage A's track to stage B's at the first place past stage B's start that
    # no enb's met2 passes
    enbs = [vias[1] for vias in enable_a + enable_b]
    x_mid = x_b
    while any(abs(x_mid - x) < 0.5 for x in enbs):
        x_mid = snap(x_mid + 0.05)
    row_a.touch("stage_a", "mid", a_stage["mid"], x_mid)
    row_b.touch("stage_b", "mid", b_stage["mid"], x_mid)
    via1(x_mid, row_a.track_y(a_stage["mid"]))
    via1(x_mid, row_b.track_y(b_stage["mid"]))
    met2(x_mid, row_a.track_y(a_stage["mid"]), row_b.track_y(b_stage["mid"]), "mid")

    # CLOCK TRUNKS: each clock from its driver to the rail of every unit row
    # The trunks run up the input end, left of both halves' verticals; each driver's track
    # runs back to its trunk.
    for net, x, row, owner, index, x_driver in (("open", TRUNKS[0], row_a, "clock_a", 5, x_open),
                                                ("pass", TRUNKS[1], row_b, "clock_b", 4, x_pass),
                                                ("passb", TRUNKS[2], row_b, "clock_b", 5, x_passb),
                                                ("openb", TRUNKS[3], row_a, "clock_a", 4, x_openb_a)):
        row.touch(owner, net, index, x)
        row.touch(owner, net, index, x_driver)
        via1(x, row.track_y(index))
        rail = UNIT_TRACKS[net]
        for unit_row in (fa_low, fa_high, fb_low, fb_high):
            unit_row.touch(unit_row.name, net, rail, x)
            via1(x, unit_row.track_y(rail))
        ys = [unit_row.track_y(rail) for unit_row in (fa_low, fb_high)]
        met2(x, min(ys), max(ys), net)

    # ENABLES: met2 from the unit's pad to a met3 jog, met3 across, met2 into the section
    for side, stage_row, places, enable_x in (("fa", row_a, places_sa, enable_a), ("fb", row_b, places_sb, enable_b)):
        for k in range(8):
            bit = f"{side}{k}"
            row, _, x_en, x_enb = pads[bit]
            for net, x_pad, unit_index, stage_index, x_stage, lane in (
                    (bit + "_en", x_en, UNIT_TRACKS["en"], 0, enable_x[k][0], 0),
                    (bit + "_enb", x_enb, UNIT_TRACKS["enb"], 2, enable_x[k][1], 1)):
                y_pad = row.track_y(unit_index)
                y_stage = stage_row.track_y(stage_index)
                # jogs sit just outside the stage row, on the unit side, one lane each, the
                # strongest bits' nearest
                step = 0.7 * (2 * (7 - k) + lane)
                if side == "fa":
                    y_jog = stage_row.y0 - 0.8 - step
                else:
                    y_jog = stage_row.y0 + stage_row.height + 0.8 + step
                row.touch(bit, net, unit_index, x_pad)
                via1(x_pad, y_pad)
                met2(x_pad, y_pad, y_jog, net)
                via2(x_pad, y_jog, net)
                rect(MET3, x_pad, y_jog - 0.15, x_stage, y_jog + 0.15)
                via2(x_stage, y_jog, net)
                met2(x_stage, y_jog, y_stage, net)
                stage_row.touch("stage_a" if side == "fa" else "stage_b", net, stage_index, x_stage)
                via1(x_stage, y_stage)

    for row in rows:
        row.finish(width)
    check_met2()

    # SUPPLY STRAPS: met2 up the left edge, joining every rail of its net
    for net, x in (("vss", VSS_X), ("vdd", VDD_X)):
        ys = [row.y(0.0) for row in rows] + [row.y(row.height) for row in rows]
        rect(MET2, x - M2_HALF, min(ys) - 0.16, x + M2_HALF, max(ys) + 0.16)
        label(MET2, net, x, (min(ys) + max(ys)) / 2)
    return width, y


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
