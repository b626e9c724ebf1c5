"""SNEL output select layout."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import buffer  # noqa: E402
import parts  # noqa: E402

NAME = "snel_select"

# Decoder slices from bottom to top: tap and code as bit2 bit1 bit0
SLICES = [(12, "011"), (13, "010"), (14, "001"), (15, "000"), (16, "111"), (17, "110"), (18, "101"), (20, "100")]
BUSES = ["bit0", "bit0_b", "bit1", "bit1_b", "bit2", "bit2_b", "vbp"]

# Device sizes (w and l in um), read from the schematic; each NOR's three
# series pull-ups and three pull-downs are drawn as one three-finger device
SCHEMATIC = parts.schematic_sizes(NAME)


def size(instance, fingers=1):
    found = SCHEMATIC[instance]
    return {"width": found["w"] * fingers, "length": found["l"], "fingers": found["ng"] * fingers}


def upright(instance):
    found = SCHEMATIC[instance]
    return {"width": found["w"], "length": found["l"]}


OPEN = upright("xopen0")
DETECT = size("xdetect0")
LOAD = size("xload0")
FIRST_P = size("xbit0p")
FIRST_N = size("xbit0n")
SECOND_P = size("xbit0bp")
SECOND_N = size("xbit0bn")
LIMIT = upright("xlimit15")
PULL = size("xpull15a", 3)
DROP = size("xdrop15a", 3)
SLOW = size("xslow15")
SWITCH = size("xswitch15")
MIRROR_P = size("xlimit_copy")
MIRROR_N = size("xlimit_sink")

TAP = 0.6
WIRE = 0.3
NARROW = 0.24
VIA = 0.19
VIA_PAD = 0.29
LANDING = 0.4
PAD = 1.2
HEAD_GAP = 0.28
HEAD = 0.5

# Columns along x (um): bit logic NMOS, the vin well (bit PMOS, buses, slice PMOS),
# slice NMOS, then the tap switches and the pads. The limit_bias line runs
# through the limits' gate contacts, over a micron clear of vbp.
LEFT_SPINE_X = 0.4
DETECT_X = 1.6
OPEN_X = 2.0
OPEN_GAP = 1.0
SINK_X = 3.65
MIRROR_N_X = 2.4
INVERTER_N_X = 4.0
LOGIC_RUNG_RIGHT = 5.1
WELL_LEFT = 5.9
LEFT_TIE_X = 6.52
INVERTER_P_X = 7.72
BIT_JOG_X = 9.35
BUS_X = 11.2
BUS_PITCH = 0.7
LIMIT_X = 16.1
LIMIT_BIAS_X = LIMIT_X + LIMIT["width"] + HEAD_GAP + HEAD / 2
PULL_X = 17.7
RIGHT_TIE_X = 21.24
WELL_RIGHT = 22.46
SLICE_RUNG_X = 23.1
DROP_X = 23.3
RISER_X = 26.59
SLOW_X = 27.0
GATE_TRACKS = [30.4, 29.6, 28.8, 28.0]
RIGHT_SPINE_X = 33.2
SWITCH_X = 34.4
FB_X = 35.93
WIDTH = 37.8
VIN_PAD_X = 19.5
GND_PAD_X = 25.0

# Rows along y (um)
RAIL_Y = 0.4
WELL_BOTTOM = 1.65
SLICE_PITCH = 12.3
BIT_PITCH = 33.0
FIRST_SLOT_Y = 37.3
SLOT_PITCH = 3.3
FB_SLOT = 4
VIN_RAIL_Y = 99.6
WELL_TOP = 100.82
HEIGHT = 101.0

# Rows inside a bit block, from its rung
LOAD_Y = 2.2
SENSE_Y = 3.0
FIRST_P_Y = 4.7
FIRST_N_Y = 5.2
BIT_Y = 5.45
SECOND_P_Y = 7.0
SECOND_N_Y = 8.0
BIT_B_Y = 8.5
OPEN_TOP = 32.1

# Row of the limit bias mirror, between bit 2's detector and its open pull-downs
MIRROR_Y = 79.0

# Rows inside a slice, from its rung
LIMIT_Y = 1.9
BIAS_Y = 2.85
NOR_Y = 3.0
GATE_Y = 3.5
LITERAL_Y = (5.5, 6.3, 7.1)
SLOW_Y = 1.1


class Pen:
    """Boxes, wires and vias in one cell."""

    def __init__(self, sheet, cell):
        self.sheet = sheet
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        self.sheet.box(self.cell, layer, x1, y1, x2, y2)

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def hwire(self, layer, y, x1, x2, width=WIRE):
        """A wire along x that reaches half its width past both ends."""
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        """A wire along y that reaches half its width past both ends."""
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, lower, x, y):
        """One cut from lower to the metal above it, landed on both."""
        upper = parts.METALS[parts.METALS.index(lower) + 1]
        cut = {"Metal1": "Via1", "Metal2": "Via2"}[lower]
        self.square(cut, x, y, VIA)
        self.square(lower, x, y, VIA_PAD)
        self.square(upper, x, y, VIA_PAD)

    def lift(self, x, y):
        """Stack Metal1 to Metal3, with a Metal2 landing of the least area."""
        self.via("Metal1", x, y)
        self.via("Metal2", x, y)
        self.square("Metal2", x, y, LANDING)

    def strip_via(self, mos, strip, y):
        """Widen a source or drain strip locally and drop a Via1 on it."""
        x = mos.strips[strip]
        self.box("Metal1", x - VIA_PAD / 2, y - 0.3, x + VIA_PAD / 2, y + 0.3)
        self.via("Metal1", x, y)

    def strip_to(self, mos, strip, y):
        """Run a strip in Metal1 beyond its device to y."""
        x = mos.strips[strip]
        edge = mos.top if y > mos.top else mos.bottom
        self.box("Metal1", x - 0.08, min(edge, y), x + 0.08, max(edge, y))

    def head(self, mos, finger):
        """Contact one gate finger above its device and return the contact's centre."""
        x1, x2 = mos.gates[finger]
        y1 = mos.top + HEAD_GAP
        y2 = y1 + HEAD
        self.box("GatPoly", x1, mos.top, x2, y2)
        self.box("Metal1", x1, y1, x2, y2)
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        self.square("Cont", x, y, parts.CONT)
        return x, y

    def tie(self, x1, y1, x2, y2, kind):
        buffer.tap_strip(self.sheet, self.cell, x1, y1, x2, y2, kind)


class Upright:
    """A one-finger MOS turned upright, its Activ's lower left corner at (x, y).

    The kit's PCell runs the channel along x; turned, a 10 um gate stands
    in a column 0.3 um wide.
    """

    def __init__(self, pen, kind, width, length, x, y):
        model = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
        cell = pen.sheet.device(model, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": "1"})
        pen.sheet.place(pen.cell, cell, x + width, y, rotation=90)
        self.pen = pen
        self.left = x
        self.right = x + width
        self.centre = x + width / 2
        self.bottom = y
        self.top = y + length + 2 * parts.DIFF_STRIP
        self.low = y + 0.15
        self.high = self.top - 0.15

    def side_head(self, y):
        """Contact the gate on its right at y and return the contact's centre."""
        x = self.right
        self.pen.box("GatPoly", x, y - HEAD / 2, x + HEAD_GAP + HEAD, y + HEAD / 2)
        self.pen.box("Metal1", x + HEAD_GAP, y - HEAD / 2, x + HEAD_GAP + HEAD, y + HEAD / 2)
        centre = x + HEAD_GAP + HEAD / 2
        self.pen.square("Cont", centre, y, parts.CONT)
        return centre, y

    def end_pad(self, y):
        """Cover an end across its width in Metal1, for a link or a via."""
        self.pen.box("Metal1", self.left, y - 0.15, self.right, y + 0.15)


def pad(pen, side, x, y):
    """Draw a Metal2 pin pad on the cell's edge, which x or y gives."""
    half = PAD / 2
    box = {"left": (0.0, y - half, PAD, y + half), "right": (WIDTH - PAD, y - half, WIDTH, y + half),
           "top": (x - half, HEIGHT - PAD, x + half, HEIGHT), "bottom": (x - half, 0.0, x + half, PAD)}[side]
    pen.box("Metal2", *box)
    return ("Metal2", tuple(round(value, 3) for value in box))


def bus_x(net):
    if net == "limit_bias":
        return LIMIT_BIAS_X
    return BUS_X + BUSES.index(net) * BUS_PITCH


def slot_y(slot):
    return FIRST_SLOT_Y + slot * SLOT_PITCH


def literals(code):
    """The NOR's three inputs for a code, bit 0 first: a bit that is 1 enters inverted."""
    return [f"bit{k}_b" if code[2 - k] == "1" else f"bit{k}" for k in range(3)]


def draw_frame(pen):
    """Draw the well, the rails, the spines and the rungs."""
    slice_tops = [RAIL_Y + k * SLICE_PITCH for k in range(len(SLICES) + 1)]

    # Lay the gnd rail along the bottom and the spines up both substrate columns
    pen.tie(LEFT_SPINE_X, RAIL_Y, RIGHT_SPINE_X + TAP, RAIL_Y + TAP, "p")
    pen.tie(LEFT_SPINE_X, RAIL_Y + TAP, LEFT_SPINE_X + TAP, RAIL_Y + 3 * BIT_PITCH + TAP, "p")
    pen.tie(RIGHT_SPINE_X, RAIL_Y + TAP, RIGHT_SPINE_X + TAP, slice_tops[-1] + TAP, "p")

    # Add the rungs between bit blocks and between slices
    for b in range(1, 4):
        y = RAIL_Y + b * BIT_PITCH
        pen.tie(LEFT_SPINE_X + TAP, y, LOGIC_RUNG_RIGHT, y + TAP, "p")
    for y in slice_tops[1:]:
        pen.tie(SLICE_RUNG_X, y, RIGHT_SPINE_X, y + TAP, "p")

    # Draw the vin well with a tie down each side and a rail along its top
    tie_bottom = WELL_BOTTOM + 0.62
    pen.tie(LEFT_TIE_X, tie_bottom, LEFT_TIE_X + TAP, VIN_RAIL_Y, "n")
    pen.tie(RIGHT_TIE_X, tie_bottom, RIGHT_TIE_X + TAP, VIN_RAIL_Y, "n")
    pen.tie(LEFT_TIE_X, VIN_RAIL_Y, RIGHT_TIE_X + TAP, VIN_RAIL_Y + TAP, "n")
    pen.box("NWell", WELL_LEFT, WELL_BOTTOM, WELL_RIGHT, WELL_TOP)
    pen.box("ThickGateOx", 0.0, 0.0, WIDTH, HEIGHT)


def draw_bit(pen, bit, taps):
    """Draw one level detector and its two inverters; return the vsel pad."""
    base = RAIL_Y + bit * BIT_PITCH
    rung_top = base + TAP
    true, complement = f"bit{bit}", f"bit{bit}_b"

    # Place the detector and the inverter NMOS on the rung
    detect = parts.Mos(pen.sheet, pen.cell, "nmos", x=DETECT_X, y=base + 1.1, **DETECT)
    first_n = parts.Mos(pen.sheet, pen.cell, "nmos", x=INVERTER_N_X, y=base + FIRST_N_Y, **FIRST_N)
    second_n = parts.Mos(pen.sheet, pen.cell, "nmos", x=INVERTER_N_X, y=base + SECOND_N_Y, **SECOND_N)

    # Place the load and the inverter PMOS in the well, one implant over all three
    load = parts.Mos(pen.sheet, pen.cell, "pmos", x=INVERTER_P_X, y=base + LOAD_Y, **LOAD)
    first_p = parts.Mos(pen.sheet, pen.cell, "pmos", x=INVERTER_P_X, y=base + FIRST_P_Y, **FIRST_P)
    second_p = parts.Mos(pen.sheet, pen.cell, "pmos", x=INVERTER_P_X, y=base + SECOND_P_Y, **SECOND_P)
    pen.box("pSD", INVERTER_P_X - 0.18, load.bottom - 0.4, load.right + 0.18, second_p.top + 0.4)

    # Tie the sources to gnd and vin
    pen.strip_to(detect, 0, rung_top)
    pen.box("Metal1", SINK_X - NARROW / 2, rung_top - 0.1, SINK_X + NARROW / 2, base + BIT_B_Y + 0.15)
    for mos, y in ((first_n, BIT_Y), (second_n, BIT_B_Y)):
        pen.box("Metal1", SINK_X - NARROW / 2, base + y - 0.15, mos.strips[0], base + y + 0.15)
    for mos in (load, first_p, second_p):
        y = (mos.bottom + mos.top) / 2
        pen.box("Metal1", LEFT_TIE_X + TAP / 2, y - 0.15, mos.strips[0], y + 0.15)

    # Join sense: detector drain, load drain and both first-inverter gates
    sense_x = detect.strips[1]
    pen.strip_via(detect, 1, base + SENSE_Y)
    pen.strip_via(load, 1, base + SENSE_Y)
    pen.hwire("Metal2", base + SENSE_Y, sense_x, load.strips[1])
    gate_n = pen.head(first_n, 0)
    gate_p = pen.head(first_p, 0)
    sense_gate_y = gate_n[1]
    pen.strip_via(detect, 1, sense_gate_y)
    for x, y in (gate_n, gate_p):
        pen.via("Metal1", x, y)
    pen.hwire("Metal2", sense_gate_y, sense_x, gate_p[0])

    # Join bit: first-inverter drains and second-inverter gates, then out to its bus
    bit_y = base + BIT_Y
    pen.strip_via(first_n, 1, bit_y)
    pen.strip_via(first_p, 1, bit_y)
    pen.hwire("Metal2", bit_y, first_n.strips[1], BIT_JOG_X)
    gate_n = pen.head(second_n, 0)
    gate_p = pen.head(second_p, 0)
    for x, y in (gate_n, gate_p):
        pen.via("Metal1", x, y)
    pen.vwire("Metal2", BIT_JOG_X, bit_y, gate_n[1])
    pen.hwire("Metal2", gate_n[1], gate_n[0], BIT_JOG_X)
    pen.via("Metal1", BIT_JOG_X, bit_y)
    pen.hwire("Metal1", bit_y, BIT_JOG_X, bus_x(true))
    pen.via("Metal1", bus_x(true), bit_y)
    taps[true].append(bit_y)

    # Join bit_b: second-inverter drains, then out to its bus
    bit_b_y = base + BIT_B_Y
    pen.strip_via(second_n, 1, bit_b_y)
    pen.strip_via(second_p, 1, bit_b_y)
    pen.hwire("Metal2", bit_b_y, second_n.strips[1], second_p.strips[1])
    pen.hwire("Metal1", bit_b_y, second_p.strips[1], bus_x(complement))
    pen.via("Metal1", bus_x(complement), bit_b_y)
    taps[complement].append(bit_b_y)

    # Feed the load gate from vbp below it
    bar = load.gate_strap("bottom")
    bias_y = (bar[1] + bar[3]) / 2
    pen.hwire("Metal1", bias_y, bar[2], bus_x("vbp"))
    pen.via("Metal1", bus_x("vbp"), bias_y)
    taps["vbp"].append(bias_y)

    # Stand the two open pull-downs side by side under the next rung
    top = base + OPEN_TOP
    bottom = top - OPEN["length"] - 2 * parts.DIFF_STRIP
    sink = Upright(pen, "nmos", x=OPEN_X, y=bottom, **OPEN)
    pin = Upright(pen, "nmos", x=OPEN_X + OPEN_GAP, y=bottom, **OPEN)
    pen.box("Metal1", sink.left, sink.bottom, pin.right, sink.bottom + WIRE)
    sink.end_pad(sink.high)
    pen.box("Metal1", sink.left, sink.high, sink.right, base + BIT_PITCH)

    # Bridge both gates in poly and take them to the vin tie
    gate_y = (sink.bottom + sink.top) / 2
    pen.box("GatPoly", sink.right, gate_y - HEAD / 2, pin.left, gate_y + HEAD / 2)
    head = pin.side_head(gate_y)
    pen.box("Metal1", head[0] - HEAD / 2, gate_y - HEAD / 2, LEFT_TIE_X + TAP / 2, gate_y + HEAD / 2)

    # Join vsel: the pin-side pull-down and the detector gate, out to the left edge
    pin.end_pad(pin.high)
    pen.via("Metal1", pin.centre, pin.high)
    bar = detect.gate_strap("top")
    vsel_x = (bar[0] + bar[2]) / 2
    bar_y = (bar[1] + bar[3]) / 2
    pen.via("Metal1", vsel_x, bar_y)
    pen.vwire("Metal2", vsel_x, bar_y, pin.high)
    pen.hwire("Metal2", pin.high, PAD / 2, pin.centre)
    return pad(pen, "left", 0.0, pin.high)


def draw_mirror(pen, taps):
    """Draw the limits' own bias: a copy of the vbp current, mirrored into a diode on limit_bias."""
    # Stack the sink and the mirror on one gate bar, the copy and the diode level with them
    bar_span = 2 * HEAD_GAP + HEAD
    sink = parts.Mos(pen.sheet, pen.cell, "nmos", x=MIRROR_N_X, y=MIRROR_Y, **MIRROR_N)
    mirror = parts.Mos(pen.sheet, pen.cell, "nmos", x=MIRROR_N_X, y=sink.top + bar_span, **MIRROR_N)
    inset = (MIRROR_N["width"] - MIRROR_P["width"]) / 2
    copy = parts.Mos(pen.sheet, pen.cell, "pmos", x=INVERTER_P_X, y=sink.bottom + inset, **MIRROR_P)
    diode = parts.Mos(pen.sheet, pen.cell, "pmos", x=INVERTER_P_X, y=mirror.bottom + inset, **MIRROR_P)
    pen.box("pSD", INVERTER_P_X - 0.18, copy.bottom - 0.4, copy.right + 0.18, diode.top + 0.4)

    # Tie the sources to the gnd spine and the vin tie
    for mos in (sink, mirror):
        y = (mos.bottom + mos.top) / 2
        pen.box("Metal1", LEFT_SPINE_X + TAP / 2, y - 0.15, mos.strips[0], y + 0.15)
    for mos in (copy, diode):
        y = (mos.bottom + mos.top) / 2
        pen.box("Metal1", LEFT_TIE_X + TAP / 2, y - 0.15, mos.strips[0], y + 0.15)

    # Join limit_sink: sink drain to the shared gate bar, over to the copy's drain
    bar = sink.gate_strap("top")
    mirror.gate_strap("bottom")
    buffer.strip_to_bar(pen.sheet, pen.cell, sink, 1, bar)
    sink_y = (sink.bottom + sink.top) / 2
    pen.strip_via(sink, 1, sink_y)
    pen.strip_via(copy, 1, sink_y)
    pen.hwire("Metal2", sink_y, sink.strips[1], copy.strips[1])

    # Feed the copy's gate from vbp below it
    bar = copy.gate_strap("bottom")
    bias_y = (bar[1] + bar[3]) / 2
    pen.hwire("Metal1", bias_y, bar[2], bus_x("vbp"))
    pen.via("Metal1", bus_x("vbp"), bias_y)
    taps["vbp"].append(bias_y)

    # Join limit_bias: mirror drain to the diode's drain and gate, out to its bus
    drain_y = (mirror.bottom + mirror.top) / 2
    pen.strip_via(mirror, 1, drain_y)
    pen.strip_via(diode, 1, drain_y)
    pen.hwire("Metal2", drain_y, mirror.strips[1], diode.strips[1])
    bar = diode.gate_strap("top")
    buffer.strip_to_bar(pen.sheet, pen.cell, diode, 1, bar)
    bar_y = (bar[1] + bar[3]) / 2
    pen.hwire("Metal1", bar_y, bar[2], bus_x("limit_bias"))
    pen.via("Metal1", bus_x("limit_bias"), bar_y)
    taps["limit_bias"].append(bar_y)


def draw_slice(pen, index, code, taps):
    """Draw one decoder slice: limit, NOR pull-up and pull-downs and its MOS capacitor.

    Returns the y of the capacitor's gate bar, where the route to its switch starts.
    """
    base = RAIL_Y + index * SLICE_PITCH
    rung_top = base + TAP

    # Stand the limit upright, its vin end at the top
    limit = Upright(pen, "pmos", x=LIMIT_X, y=base + LIMIT_Y, **LIMIT)
    head = limit.side_head(base + BIAS_Y)
    pen.via("Metal1", *head)
    taps["limit_bias"].append(head[1])
    limit.end_pad(limit.high)
    pen.box("Metal1", limit.left, limit.high - 0.15, RIGHT_TIE_X + TAP / 2, limit.high + 0.15)

    # Place the NOR pull-up and pull-downs level with each other
    pull = parts.Mos(pen.sheet, pen.cell, "pmos", x=PULL_X, y=base + NOR_Y, **PULL)
    drop = parts.Mos(pen.sheet, pen.cell, "nmos", x=DROP_X, y=base + NOR_Y, **DROP)

    # Link the limit's lower end to the pull-up's first strip
    limit.end_pad(limit.low)
    pen.box("Metal1", limit.left, limit.low - 0.15, pull.strips[0] + 0.08, limit.low + 0.15)
    pen.box("Metal1", pull.strips[0] - 0.08, limit.low - 0.15, pull.strips[0] + 0.08, pull.bottom)

    # Drop the pull-down sources to the rung
    for strip in (0, 2):
        pen.strip_to(drop, strip, rung_top - 0.1)

    # Run each literal from its bus on Metal3 to both gates of its finger
    for finger, net in enumerate(literals(code)):
        y = base + LITERAL_Y[finger]
        for mos in (pull, drop):
            x, head_y = pen.head(mos, finger)
            pen.via("Metal1", x, head_y)
            pen.vwire("Metal2", x, head_y, y)
            pen.via("Metal2", x, y)
        pen.via("Metal2", bus_x(net), y)
        pen.hwire("Metal3", y, bus_x(net), drop.gates[finger][0] + 0.25)
        taps[net].append(y)

    # Join the gate node: pull-up drain, pull-down drains, riser to the capacitor
    gate_y = base + GATE_Y
    pen.strip_via(pull, 3, gate_y)
    pen.strip_via(drop, 1, gate_y)
    pen.strip_via(drop, 3, gate_y)
    pen.hwire("Metal2", gate_y, pull.strips[3], RISER_X)
    pen.via("Metal1", RISER_X, gate_y)

    # Place the MOS capacitor with its source and drain on the rung
    slow = parts.Mos(pen.sheet, pen.cell, "nmos", x=SLOW_X, y=base + SLOW_Y, **SLOW)
    bar = slow.gate_strap("top")
    for strip in (0, 1):
        pen.strip_to(slow, strip, rung_top - 0.1)
    pen.box("Metal1", RISER_X - NARROW / 2, gate_y, RISER_X + NARROW / 2, bar[3])
    pen.box("Metal1", RISER_X - NARROW / 2, bar[1], bar[0], bar[3])
    return (bar[1] + bar[3]) / 2


def gate_routes(bar_ys, head_ys):
    """Give each slice a track over the capacitors, outer tracks to the slices furthest out.

    Returns (slice, track x, bar y, head y) and checks that no slice's run to its
    switch crosses another slice's track where that one is in use.
    """
    half = len(bar_ys) // 2
    routes = []
    for index, (bar_y, head_y) in enumerate(zip(bar_ys, head_ys)):
        track = index if index < half else len(bar_ys) - 1 - index
        routes.append((index, GATE_TRACKS[track], bar_y, head_y))
    for index, x, _, head_y in routes:
        for other, other_x, bar_y, other_head in routes:
            low, high = sorted((bar_y, other_head))
            if other != index and other_x > x and low - 0.6 < head_y < high + 0.6:
                raise ValueError(f"the gate run of slice {index} crosses the track of slice {other}")
    for index, x, bar_y, head_y in routes:
        for other, other_x, other_bar, other_head in routes:
            if other > index and other_x == x:
                spans = sorted([sorted((bar_y, head_y)), sorted((other_bar, other_head))])
                if spans[0][1] + 0.8 > spans[1][0]:
                    raise ValueError(f"slices {index} and {other} overlap on one track")
    return routes


def draw_switches(pen, bar_ys, pins):
    """Stack the tap switches by the right edge, fb on one short line beside them."""
    slots = [slot for slot in range(len(SLICES) + 1) if slot != FB_SLOT]
    heads = []
    for (tap, _), slot in zip(SLICES, slots):
        y = slot_y(slot)
        switch = parts.Mos(pen.sheet, pen.cell, "nmos", x=SWITCH_X, y=y - SWITCH["width"] / 2, **SWITCH)

        # Contact the gate above
        bar = switch.gate_strap("top")
        head = ((bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
        pen.via("Metal1", *head)
        heads.append(head)

        # Jog the fb strip right onto the fb line
        pen.box("Metal1", switch.strips[1] - 0.08, y - 0.15, FB_X + VIA_PAD / 2, y + 0.15)
        pen.via("Metal1", FB_X, y)

        # Lift the tap strip to Metal3, over the fb line to its pad
        pen.box("Metal1", switch.strips[0] - VIA_PAD / 2, y - 0.3, switch.strips[0] + VIA_PAD / 2, y + 0.3)
        pen.lift(switch.strips[0], y)
        pin = pad(pen, "right", 0.0, y)
        x = (pin[1][0] + pin[1][2]) / 2
        pen.hwire("Metal3", y, switch.strips[0], x)
        pen.via("Metal2", x, y)
        pins[f"tap{tap}"] = pin

    # Run fb along the switches and out to its pad
    fb_y = slot_y(FB_SLOT)
    pen.vwire("Metal2", FB_X, slot_y(slots[0]), slot_y(slots[-1]))
    pen.hwire("Metal2", fb_y, FB_X, WIDTH - PAD / 2)
    pins["fb"] = pad(pen, "right", 0.0, fb_y)

    # Route each capacitor's gate bar to its switch
    for index, x, bar_y, head_y in gate_routes(bar_ys, [y for _, y in heads]):
        pen.via("Metal1", x, bar_y)
        pen.vwire("Metal2", x, bar_y, head_y)
        pen.hwire("Metal2", head_y, x, heads[index][0])


def draw(sheet):
    cell = buffer.new_cell(sheet, NAME)
    pen = Pen(sheet, cell)
    taps = {net: [] for net in BUSES + ["limit_bias"]}
    pins = {}

    draw_frame(pen)

    # Draw the three bit blocks up the left
    for bit in range(3):
        pins[f"vsel{bit}"] = draw_bit(pen, bit, taps)

    # Draw the limit bias mirror above bit 2
    draw_mirror(pen, taps)

    # Draw the slices up the middle
    bar_ys = [draw_slice(pen, index, code, taps) for index, (_, code) in enumerate(SLICES)]
    draw_switches(pen, bar_ys, pins)

    # Run the buses between their lowest and highest taps, vbp on to the top edge
    for net, ys in taps.items():
        high = HEIGHT - PAD / 2 if net == "vbp" else max(ys)
        pen.vwire("Metal2", bus_x(net), min(ys), high)
    pins["vbp"] = pad(pen, "top", bus_x("vbp"), 0.0)

    # Take vin from the well's top rail and gnd from the bottom rail
    pen.via("Metal1", VIN_PAD_X, VIN_RAIL_Y + TAP / 2)
    pins["vin"] = pad(pen, "top", VIN_PAD_X, 0.0)
    for x in (GND_PAD_X - 0.3, GND_PAD_X + 0.3):
        pen.via("Metal1", x, RAIL_Y + TAP / 2)
    pins["gnd"] = pad(pen, "bottom", GND_PAD_X, 0.0)
    return cell, pins


if __name__ == "__main__":
    buffer.write_alone(NAME, draw)
