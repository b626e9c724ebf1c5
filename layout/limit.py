"""SNEL current limit layout."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import buffer  # noqa: E402
import parts  # noqa: E402

NAME = "snel_limit"
SIZES = parts.schematic_sizes(NAME)
NMOS = {"xsense_diode", "xsense_copy", "xref_follow", "xref_vgs", "xcut_diode", "xcut_mirror", "xtrip_invert",
        "xlimited_sink"}

# Reference resistor, rppd segments in series up the right edge (um). It is
# drawn as six long segments, because each extracted rppd is a device of its
# own: start-up at tt took 5.1 s on the schematic with 25 segments and 4.2 s
# with one.
SEGMENTS = 6
SEGMENT_WIDTH = 0.5
SEGMENT_LENGTH = 100.0
SEGMENT_PITCH = 0.9
BANK_LEFT = 27.0

# Pads: left edge pins by centre y, gnd by centre x on the bottom edge (um)
PAD = 1.0
PIN_Y = {"replica": 34.38, "vin": 40.3, "vbp": 47.07, "ea": 65.19, "gate": 69.22}
GND_X = 12.0

# Rows by lower Activ edge (um)
BOTTOM_TIE = 0.03
RESISTOR = 2.2
OXIDE_BOTTOM = 27.0
LOWER_TIE = 27.35
SENSE_ROW = 28.85
CUT_ROW = 36.0
UPPER_TIE = 37.5
LOWER_WELL_TIE = 39.8
MIRROR_ROW = 41.3
VBP_ROW = 47.6
UPPER_WELL_TIE = 56.1
INJECT_ROW = 57.6
CUT_SENSE_ROW = 65.72
GATE_TIE = 68.72
SINK_ROW = 64.3

# Columns (um)
LEFT = 1.2
TIE_LEFT = 0.3
TIE_RIGHT = 25.5
WELL_TIE_LEFT = 0.62
WELL_TIE_RIGHT = 25.2
SPINE = 24.5
GATE_WELL_RIGHT = 8.2
CUT_X = 2.4
TRIP_X = 3.4
LIFT_X = 4.4
VIN_LINK_X = 23.0
HOLD_TAP_X = 21.1
VGS_RISE_X = 24.3
VGS_CORNER = (23.05, 26.95)
GND_RISE_X = 24.9

# Lower left corners of the devices (um)
PLACES = {
    "xsense_diode": (LEFT, SENSE_ROW),
    "xsense_copy": (11.96, SENSE_ROW),
    "xref_follow": (15.2, SENSE_ROW),
    "xref_vgs": (17.33, SENSE_ROW),
    "xcut_diode": (LEFT, CUT_ROW),
    "xcut_mirror": (3.33, CUT_ROW),
    "xtrip_invert": (5.46, CUT_ROW),
    "xthreshold_vgs": (LEFT, MIRROR_ROW),
    "xref_diode": (15.24, MIRROR_ROW),
    "xref_copy": (20.52, MIRROR_ROW),
    "xtrip_source": (LEFT, VBP_ROW),
    "xlift_load": (6.33, VBP_ROW),
    "xthreshold_bias": (11.96, VBP_ROW),
    "xref_kick": (17.33, VBP_ROW),
    "xlift_up": (6.6, INJECT_ROW),
    "xinject": (9.0, INJECT_ROW),
    "xexcess_diode": (15.42, INJECT_ROW),
    "xcut_sense": (2.25, CUT_SENSE_ROW),
    "xlimited_sense": (17.7, INJECT_ROW),
    "xlift_hold": (21.36, INJECT_ROW),
    "xlimited_sink": (19.08, SINK_ROW),
}

TAP = 1.0
WELL_MARGIN = 0.62
BAR = 0.5
WIRE = 0.2
STRIP = 0.16


def draw(sheet):
    cell = buffer.new_cell(sheet, NAME)

    def box(layer, x1, y1, x2, y2):
        sheet.box(cell, layer, x1, y1, x2, y2)

    def via(x, y):
        sheet.via(cell, "Metal1", "Metal2", x, y)

    def wire(x1, y1, x2, y2):
        """Run a straight Metal2 wire between two points, ends squared by half the width."""
        half = WIRE / 2
        box("Metal2", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def path(points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            wire(x1, y1, x2, y2)

    def device(name):
        size = SIZES[name]
        kind = "nmos" if name in NMOS else "pmos"
        return parts.Mos(sheet, cell, kind, size["w"], size["l"], size["ng"], *PLACES[name])

    def tie(kind, x1, y, x2):
        model = {"p": "ptap1", "n": "ntap1"}[kind]
        sheet.place(cell, sheet.device(model, {"w": f"{x2 - x1:.3f}u", "l": f"{TAP:.3f}u"}), x1, y)

    def strip_to(mos, strip, y):
        """Extend a source or drain strip to y."""
        x = mos.strips[strip]
        edge = mos.top if y > mos.top else mos.bottom
        box("Metal1", x - STRIP / 2, min(edge, y), x + STRIP / 2, max(edge, y))

    def strip_via(mos, strip, y=None):
        y = (mos.bottom + mos.top) / 2 if y is None else y
        buffer.strip_via(sheet, cell, mos.strips[strip], y)
        return mos.strips[strip], y

    def bar_join(first, last):
        """Run Metal1 across two bars at the same height."""
        box("Metal1", first[0], first[1], last[2], first[3])

    def strip_to_bar(mos, strip, bar):
        """Tie a diode's drain strip into its gate bar."""
        x = mos.strips[strip]
        strip_to(mos, strip, bar[3] if bar[1] > mos.top else bar[1])
        box("Metal1", min(x - STRIP / 2, bar[0]), bar[1], max(x + STRIP / 2, bar[2]), bar[3])

    def centre(bar):
        return (bar[1] + bar[3]) / 2

    def implant(devices):
        """Fill pSD between neighbouring PMOS, whose own pSD would leave slivers."""
        for left, right in zip(devices, devices[1:]):
            box("pSD", left.x - 0.18, left.bottom - 0.4, right.right + 0.18, min(left.top, right.top) + 0.4)

    # Lay the substrate ties and join them up the right edge
    xs = [BANK_LEFT + k * SEGMENT_PITCH for k in range(SEGMENTS)]
    bank_right = xs[-1] + SEGMENT_WIDTH + 0.2
    tie("p", TIE_LEFT, BOTTOM_TIE, bank_right)
    for y in (LOWER_TIE, UPPER_TIE):
        tie("p", TIE_LEFT, y, TIE_RIGHT)
    box("Metal1", SPINE, BOTTOM_TIE + 0.1, TIE_RIGHT - 0.16, UPPER_TIE + TAP - 0.1)

    # Chain the resistor segments, linked at alternate ends
    segment = sheet.device("rppd", {"w": f"{SEGMENT_WIDTH:.3f}u", "l": f"{SEGMENT_LENGTH:.3f}u", "b": "0"})
    for x in xs:
        sheet.place(cell, segment, x, RESISTOR)
    low_head = (RESISTOR - 0.43, RESISTOR - 0.13)
    high_head = (RESISTOR + SEGMENT_LENGTH + 0.13, RESISTOR + SEGMENT_LENGTH + 0.43)
    for k in range(SEGMENTS - 1):
        y1, y2 = high_head if k % 2 == 0 else low_head
        box("Metal1", xs[k] + 0.02, y1, xs[k + 1] + SEGMENT_WIDTH - 0.02, y2)

    # Fill the implant and block layers across the chain, which would leave slivers between segments
    x1, x2 = xs[0] - 0.2, bank_right
    for layer in ("pSD", "EXTBlock"):
        box(layer, x1, RESISTOR - 0.61, x2, RESISTOR + SEGMENT_LENGTH + 0.61)
    box("SalBlock", x1, RESISTOR, x2, RESISTOR + SEGMENT_LENGTH)

    # Ground the first segment, take the last one's free end (vgs) along the bottom to the old corner
    box("Metal1", xs[0] + 0.02, BOTTOM_TIE + 0.5, xs[0] + SEGMENT_WIDTH - 0.02, low_head[1])
    end_x = xs[-1] + SEGMENT_WIDTH / 2
    end_y = low_head[0] - 0.32
    box("Metal1", xs[-1] + 0.02, end_y - 0.105, xs[-1] + SEGMENT_WIDTH - 0.02, low_head[1])
    via(end_x, end_y)
    vgs_x, vgs_y = VGS_CORNER
    path([(end_x, end_y), (vgs_x, end_y), (vgs_x, vgs_y)])

    # Place the sense pair and the reference pair above the lower tie
    sense_diode = device("xsense_diode")
    sense_copy = device("xsense_copy")
    ref_follow = device("xref_follow")
    ref_vgs = device("xref_vgs")
    for mos, strips in ((sense_diode, (0, 2, 4)), (sense_copy, (0,)), (ref_vgs, (1,))):
        for j in strips:
            strip_to(mos, j, LOWER_TIE + 0.5)

    # Strap the sense gates (replica), drains of the diode into the bar
    replica_bar = sense_diode.gate_strap("top")
    bar_join(replica_bar, sense_copy.gate_strap("top"))
    for j in (1, 3):
        strip_to(sense_diode, j, replica_bar[3])

    # Tie the follower's source to the Vgs device's gate and the resistor (vgs)
    vgs_bar = ref_vgs.gate_strap("top")
    box("Metal1", ref_follow.strips[1] - STRIP / 2, vgs_bar[1], vgs_bar[0], vgs_bar[3])
    tap_x = vgs_bar[2] - 0.35
    via(tap_x, centre(vgs_bar))
    path([(vgs_x, vgs_y), (vgs_x, centre(vgs_bar)), (tap_x, centre(vgs_bar))])

    # Feed the follower's gate from the Vgs device's drain (gate_ref)
    gate_ref_x, gate_ref_y = strip_via(ref_vgs, 0)
    follow_bar = ref_follow.gate_strap("top")
    box("Metal1", follow_bar[0], follow_bar[1], gate_ref_x + 0.145, follow_bar[3])
    via(gate_ref_x, centre(follow_bar))

    # Take compare and mirror off the sense copy and follower drains
    compare_x, compare_y = strip_via(sense_copy, 1)
    mirror_x, mirror_y = strip_via(ref_follow, 0, ref_follow.bottom + 3.0)

    # Place the cut mirror and trip inverter under the upper tie, gates below
    # Their columns (cut, trip, lift) run left of the threshold device's drain join,
    # which would otherwise cross them. Lift turns below trip for the same reason.
    cut_diode = device("xcut_diode")
    cut_mirror = device("xcut_mirror")
    trip_invert = device("xtrip_invert")
    for mos, j in ((cut_diode, 0), (cut_mirror, 0), (trip_invert, 0)):
        strip_to(mos, j, UPPER_TIE + 0.5)
    cut_bar = cut_diode.gate_strap("bottom")
    strip_to_bar(cut_diode, 1, cut_bar)
    bar_join(cut_bar, cut_mirror.gate_strap("bottom"))
    trip_bar = trip_invert.gate_strap("bottom")
    via(CUT_X, centre(cut_bar))
    trip_x, trip_y = strip_via(cut_mirror, 1)
    trip_gate_x = (trip_bar[0] + trip_bar[2]) / 2
    via(trip_gate_x, centre(trip_bar))
    path([(trip_gate_x, centre(trip_bar)), (trip_x, centre(trip_bar)), (trip_x, trip_y), (TRIP_X, trip_y)])
    lift_x, lift_y = strip_via(trip_invert, 1)
    lift_jog = UPPER_TIE + TAP + 0.6
    path([(lift_x, lift_y), (lift_x, lift_jog), (LIFT_X, lift_jog)])

    # Lay the vin well's lower tie
    tie("n", WELL_TIE_LEFT, LOWER_WELL_TIE, WELL_TIE_RIGHT)

    # Place the mirror row on one gate bar, the threshold device beside the diode
    threshold_vgs = device("xthreshold_vgs")
    ref_diode = device("xref_diode")
    ref_copy = device("xref_copy")
    implant([threshold_vgs, ref_diode, ref_copy])
    for mos, strips in ((threshold_vgs, (0, 2)), (ref_diode, (0,)), (ref_copy, (1,))):
        for j in strips:
            strip_to(mos, j, LOWER_WELL_TIE + 0.5)
    mirror_bar = threshold_vgs.gate_strap("top")
    ref_diode.gate_strap("top")
    copy_bar = ref_copy.gate_strap("top")
    bar_join(mirror_bar, copy_bar)
    box("Metal1", copy_bar[0], copy_bar[3], copy_bar[0] + BAR, mirror_bar[1])
    strip_to_bar(ref_diode, 1, mirror_bar)
    via(mirror_x, centre(mirror_bar))
    wire(mirror_x, mirror_y, mirror_x, centre(mirror_bar))

    # Join the threshold drains onto compare, the copy's drain onto gate_ref
    left_x, join_y = strip_via(threshold_vgs, 1, MIRROR_ROW + 2.0)
    right_x, _ = strip_via(threshold_vgs, 3, join_y)
    wire(left_x, join_y, right_x, join_y)
    copy_x, copy_y = strip_via(ref_copy, 0)
    wire(gate_ref_x, copy_y, copy_x, copy_y)

    # Place the vbp row, gates below on one bar, sources up to the upper well tie
    trip_source = device("xtrip_source")
    lift_load = device("xlift_load")
    threshold_bias = device("xthreshold_bias")
    ref_kick = device("xref_kick")
    implant([trip_source, lift_load])
    bars = [mos.gate_strap("bottom") for mos in (trip_source, lift_load, threshold_bias, ref_kick)]
    bar_join(bars[0], bars[-1])
    vbp_bar = bars[0]
    for mos, j in ((trip_source, 0), (lift_load, 1), (threshold_bias, 0), (ref_kick, 1)):
        strip_to(mos, j, UPPER_WELL_TIE + 0.5)

    # Bring trip and lift up the left columns to their loads
    trip_load_x, trip_load_y = strip_via(trip_source, 1)
    lift_load_x, lift_load_y = strip_via(lift_load, 0, trip_load_y)
    trip_turn = vbp_bar[3] + 0.1
    lift_turn = mirror_bar[3] + 0.1
    path([(TRIP_X, trip_y), (TRIP_X, trip_turn), (trip_load_x, trip_turn), (trip_load_x, trip_load_y)])
    path([(LIFT_X, lift_jog), (LIFT_X, lift_turn), (lift_load_x, lift_turn), (lift_load_x, lift_load_y)])

    # Run compare and gate_ref up to the bias and kick drains
    _, bias_y = strip_via(threshold_bias, 1)
    _, kick_y = strip_via(ref_kick, 0)
    wire(compare_x, compare_y, compare_x, bias_y)
    wire(gate_ref_x, gate_ref_y, gate_ref_x, kick_y)

    # Lay the vin well's upper tie and link both ties
    tie("n", WELL_TIE_LEFT, UPPER_WELL_TIE, WELL_TIE_RIGHT)
    for y in (LOWER_WELL_TIE, UPPER_WELL_TIE):
        via(VIN_LINK_X, y + TAP / 2)
    wire(VIN_LINK_X, LOWER_WELL_TIE + TAP / 2, VIN_LINK_X, UPPER_WELL_TIE + TAP / 2)

    # Place the pull-up, the injection mirror and the lift hold over the upper tie
    lift_up = device("xlift_up")
    inject = device("xinject")
    excess_diode = device("xexcess_diode")
    limited_sense = device("xlimited_sense")
    lift_hold = device("xlift_hold")
    implant([lift_up, inject, excess_diode, limited_sense, lift_hold])
    for mos, strips in ((lift_up, (0, 2)), (inject, (0, 2, 4)), (excess_diode, (0,)), (limited_sense, (0, 2)),
                        (lift_hold, (0,))):
        for j in strips:
            strip_to(mos, j, UPPER_WELL_TIE + 0.5)
    lift_bar = lift_up.gate_strap("top")
    box("Metal1", lift_load_x - 0.145, lift_bar[1], lift_bar[0], lift_bar[3])
    via(lift_load_x, centre(lift_bar))
    wire(lift_load_x, lift_load_y, lift_load_x, centre(lift_bar))
    compare_bar = inject.gate_strap("top")
    excess_bar = excess_diode.gate_strap("top")
    bar_join(compare_bar, limited_sense.gate_strap("top"))
    strip_to_bar(excess_diode, 1, excess_bar)
    via(compare_x, centre(compare_bar))
    wire(compare_x, bias_y, compare_x, centre(compare_bar))

    # Join the injection drains (ea) and lift them above the row
    ea_left, ea_y = strip_via(inject, 1)
    ea_right, _ = strip_via(inject, 3)
    wire(ea_left, ea_y, ea_right, ea_y)
    gate_x, gate_y = strip_via(lift_up, 1, lift_up.bottom + 2.5)

    # Place the cut sense in the gate's own well, gate bar below on ea
    cut_sense = device("xcut_sense")
    ea_bar = cut_sense.gate_strap("bottom")
    box("Metal1", TIE_LEFT + 0.15, ea_bar[1], ea_left + 0.145, ea_bar[3])
    via(ea_left, centre(ea_bar))
    wire(ea_left, ea_y, ea_left, centre(ea_bar))
    tie("n", LEFT, GATE_TIE, GATE_WELL_RIGHT)
    strip_to(cut_sense, 1, GATE_TIE + 0.5)
    _, cut_y = strip_via(cut_sense, 0)
    wire(CUT_X, centre(cut_bar), CUT_X, cut_y)
    via(gate_x, GATE_TIE + TAP / 2)
    wire(gate_x, gate_y, gate_x, GATE_TIE + TAP / 2)

    # Run lift along the pull-up's gate bar to the hold device's drain
    hold_x, hold_y = strip_via(lift_hold, 1)
    box("Metal1", lift_bar[2], lift_bar[1], hold_x + 0.145, lift_bar[3])
    via(hold_x, centre(lift_bar))
    wire(hold_x, hold_y, hold_x, centre(lift_bar))

    # Place the limited sink above the vin well, with its own substrate tie
    # The kit's ptap1 keeps its Metal1 0.19 um inside the Activ, so the source strap runs into the tie.
    limited_sink = device("xlimited_sink")
    sink_tie = limited_sink.right + 0.5
    tie("p", sink_tie, SINK_ROW, WELL_TIE_RIGHT)
    box("Metal1", limited_sink.strips[1] - STRIP / 2, limited_sink.bottom, sink_tie + 0.4, limited_sink.top)

    # Ground the sink tie from the upper substrate tie
    for y in (UPPER_TIE, SINK_ROW):
        via(GND_RISE_X, y + TAP / 2)
    wire(GND_RISE_X, UPPER_TIE + TAP / 2, GND_RISE_X, SINK_ROW + TAP / 2)

    # Join limited from the sense drain to the sink drain and the hold gate
    limited_x, limited_y = strip_via(limited_sense, 1)
    _, sink_y = strip_via(limited_sink, 0)
    wire(limited_x, limited_y, limited_x, sink_y)
    hold_bar = lift_hold.gate_strap("top")
    box("Metal1", HOLD_TAP_X - 0.145, hold_bar[1], hold_bar[0], hold_bar[3])
    via(HOLD_TAP_X, centre(hold_bar))
    wire(limited_x, centre(hold_bar), HOLD_TAP_X, centre(hold_bar))

    # Bring vgs up the right edge to the sink's gate
    sink_bar = limited_sink.gate_strap("top")
    sink_gate_x = (sink_bar[0] + sink_bar[2]) / 2
    via(sink_gate_x, centre(sink_bar))
    path([(vgs_x, centre(vgs_bar)), (VGS_RISE_X, centre(vgs_bar)), (VGS_RISE_X, centre(sink_bar)),
          (sink_gate_x, centre(sink_bar))])

    # Draw the wells and thick oxide
    vin_well = (0.0, LOWER_WELL_TIE - WELL_MARGIN, ref_copy.right + WELL_MARGIN, lift_up.top + WELL_MARGIN)
    box("NWell", *vin_well)
    gate_well = (LEFT - WELL_MARGIN, CUT_SENSE_ROW - WELL_MARGIN, GATE_WELL_RIGHT + WELL_MARGIN,
                 GATE_TIE + TAP + WELL_MARGIN)
    box("NWell", *gate_well)
    box("ThickGateOx", 0.0, OXIDE_BOTTOM, vin_well[2], gate_well[3])

    # Bring the pins out to pads on the left edge, gnd on the bottom edge
    pins = {}
    targets = {"replica": replica_bar, "vbp": vbp_bar, "ea": ea_bar,
               "vin": (WELL_TIE_LEFT + 0.16, LOWER_WELL_TIE, WELL_TIE_RIGHT, LOWER_WELL_TIE + TAP),
               "gate": (LEFT + 0.16, GATE_TIE, GATE_WELL_RIGHT, GATE_TIE + TAP)}
    for net, y in PIN_Y.items():
        target = targets[net]
        if abs(centre(target) - y) > 0.005:
            raise ValueError(f"the {net} pad at y = {y} misses its target at y = {centre(target):.3f}")
        box("Metal1", TIE_LEFT + 0.15, y - 0.25, target[0] + 0.1, y + 0.25)
        via(PAD / 2 + 0.1, y)
        pad = (0.0, y - PAD / 2, PAD, y + PAD / 2)
        box("Metal2", *pad)
        pins[net] = ("Metal2", pad)
    for dx in (-0.25, 0.25):
        via(GND_X + dx, BOTTOM_TIE + TAP / 2)
    pad = (GND_X - PAD / 2, BOTTOM_TIE, GND_X + PAD / 2, BOTTOM_TIE + PAD)
    box("Metal2", *pad)
    pins["gnd"] = ("Metal2", pad)
    return cell, pins


if __name__ == "__main__":
    buffer.write_alone(NAME, draw)
