"""Bias reference layout."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import parts  # noqa: E402
from parts import db  # noqa: E402

# Device sizes, as in cells/snel_bias.sp
PAIR_W, PAIR_L, PAIR_FINGERS = 40.0, 2.0, 2
MIRROR_W, MIRROR_L = 8.0, 2.0
RES_W, RES_L, RES_COUNT = 2.0, 20.5, 4
PULL_W, PULL_L, PULL_COUNT = 0.3, 10.0, 12
SENSE_W, SENSE_L, SENSE_FINGERS = 20.0, 4.0, 2
START_W, START_L = 0.5, 2.0
HOLD_W, HOLD_L, HOLD_COUNT = 0.3, 10.0, 12

# Layout pitches
STACK_ROWS = 3
STACK_PITCH = 2.0
DEVICE_GAP = 1.0
BAR = 1.0
BUS = 0.6
WIRE = 0.3
PAD = 1.0
TRACK = 0.4
TRACK_PITCH = 0.9


def ring(sheet, cell, kind, x1, y1, x2, y2):
    """Draw a 1 um tap ring whose Activ outline is (x1, y1, x2, y2)."""
    model = {"p": "ptap1", "n": "ntap1"}[kind]
    horizontal = sheet.device(model, {"w": f"{x2 - x1:.3f}u", "l": f"{BAR:.3f}u"})
    sheet.place(cell, horizontal, x1, y1)
    sheet.place(cell, horizontal, x1, y2 - BAR)

    # Leave the corners without Activ, so the contact arrays of two bars never meet
    corner = 0.3
    height = y2 - y1 - 2 * (BAR + corner)
    vertical = sheet.device(model, {"w": f"{BAR:.3f}u", "l": f"{height:.3f}u"})
    sheet.place(cell, vertical, x1, y1 + BAR + corner)
    sheet.place(cell, vertical, x2 - BAR, y1 + BAR + corner)

    sides = ((x1, y1, x2, y1 + BAR), (x1, y2 - BAR, x2, y2), (x1, y1, x1 + BAR, y2), (x2 - BAR, y1, x2, y2))
    for x1, y1, x2, y2 in sides:
        sheet.box(cell, "Metal1", x1, y1, x2, y2)
        if kind == "p":
            sheet.box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def stack(sheet, cell, kind, width, length, count, x, y, start_side):
    """Draw count series segments as rows of fingers, snaking up from start_side.

    Returns the rows and the side of the last row's free end.
    """
    per_row = count // STACK_ROWS
    rows = []
    for r in range(STACK_ROWS):
        mos = parts.Mos(sheet, cell, kind, width * per_row, length, per_row, x, y + STACK_PITCH * r)
        mos.gate_strap("top")
        rows.append(mos)

        # Lengthen the inner strips to the minimum Metal1 area
        for j in range(1, per_row):
            sheet.box(cell, "Metal1", *strip_box(mos, j, mos.bottom - 0.35, mos.top))

    side = start_side
    for low, high in zip(rows, rows[1:]):
        side = "left" if side == "right" else "right"
        if side == "left":
            x1, x2 = low.strips[0] - 0.6, low.strips[0] + 0.08
            link = x1
        else:
            x1, x2 = low.strips[-1] - 0.08, low.strips[-1] + 0.6
            link = x2 - WIRE
        sheet.box(cell, "Metal1", x1, low.bottom, x2, low.top)
        sheet.box(cell, "Metal1", x1, high.bottom, x2, high.top)
        sheet.box(cell, "Metal1", link, low.bottom, link + WIRE, high.top)

    # Join the gates over the first finger, which carries no strip
    gate_x = x + 0.34 + length / 2
    sheet.box(cell, "Metal1", gate_x - WIRE / 2, rows[0].top + 0.28, gate_x + WIRE / 2, rows[-1].top + 0.78)
    return rows, "left" if side == "right" else "right"


def via(sheet, cell, x, y, rows=1):
    sheet.via(cell, "Metal1", "Metal2", x, y, 1, rows)


def vertical(sheet, cell, layer, x, y1, y2, width=WIRE):
    sheet.box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(sheet, cell, layer, y, x1, x2, width=WIRE):
    sheet.box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def strip_box(mos, index, y1, y2):
    """Metal1 extension of one source or drain strip between y1 and y2."""
    x = mos.strips[index]
    return (x - 0.08, y1, x + 0.08, y2)


def draw(sheet):
    cell = sheet.layout.create_cell("snel_bias")

    def box(layer, x1, y1, x2, y2):
        sheet.box(cell, layer, x1, y1, x2, y2)

    # Place the 1:4 pair in one row of W W U W W, dummies at the ends
    finger = PAIR_W / PAIR_FINGERS
    order = ["dummy", "wide", "wide", "unit", "wide", "wide", "dummy"]
    row = []
    x = 0.0
    for role in order:
        mos = parts.Mos(sheet, cell, "nmos", finger if role == "dummy" else PAIR_W, PAIR_L,
                        1 if role == "dummy" else PAIR_FINGERS, x, 0.0)
        mos.gate_strap("top")
        row.append((role, mos))
        x = mos.right + DEVICE_GAP
    pair_right = x - DEVICE_GAP

    # Set the pair's ring and bus heights; the ring is drawn once the groups above it are placed
    ring_low = (-2.5, -2.0, pair_right + 2.5, finger + 4.8)
    b_vres, b_vbp = 0.15 * finger, 0.85 * finger

    # Tie the dummies to the ring, gates too
    for index in (0, -1):
        dummy = row[index][1]
        for j in range(2):
            box("Metal1", *strip_box(dummy, j, ring_low[1] + BAR, dummy.top))
        box("Metal1", dummy.strips[0] - 0.08, dummy.top, dummy.strips[1] + 0.08, dummy.top + 0.78)

    # Join the pair gates into the vbn bar
    first, last = row[1][1], row[-2][1]
    box("Metal1", first.gates[0][0], finger + 0.28, last.gates[-1][1], finger + 0.78)

    # Wire the unit to gnd and its gate, the wide devices to vbp and vres
    for role, mos in row:
        if role == "unit":
            for j in range(len(mos.strips)):
                if j % 2:
                    box("Metal1", *strip_box(mos, j, mos.top, mos.top + 0.78))
                else:
                    box("Metal1", *strip_box(mos, j, ring_low[1] + BAR, mos.bottom))
        elif role == "wide":
            for j, x in enumerate(mos.strips):
                via(sheet, cell, x, b_vbp if j % 2 else b_vres, 2)

    # Run the pair buses on Metal2
    left_edge = ring_low[0] - 1.5
    wide_first, wide_last = row[1][1], row[-2][1]
    unit = row[3][1]
    horizontal(sheet, cell, "Metal2", b_vbp, wide_first.strips[1] - 0.1, wide_last.strips[-2] + 0.1, BUS)
    horizontal(sheet, cell, "Metal2", b_vres, left_edge, wide_last.strips[-1] + 0.1, BUS)

    # Reserve a channel of Metal2 tracks above the pair
    channel_low = ring_low[3] + 0.5
    tracks = {net: channel_low + 0.8 + k * TRACK_PITCH for k, net in enumerate(["ready", "vbn", "vbp", "startup"])}
    channel_high = tracks["startup"] + TRACK_PITCH
    upper = channel_high + 0.9
    drops = []

    # Bring vbp and vbn up from the pair
    second = row[2][1]
    vbp_riser = (second.strips[1] + second.strips[2]) / 2
    vbn_riser = (second.strips[-1] + row[3][1].strips[0]) / 2
    vertical(sheet, cell, "Metal2", vbp_riser, b_vbp, channel_low)
    via(sheet, cell, vbn_riser, finger + 0.53)
    vertical(sheet, cell, "Metal2", vbn_riser, finger + 0.53, channel_low)
    drops += [("vbp", vbp_riser, channel_low), ("vbn", vbn_riser, channel_low)]

    # Chain the reference resistors, xr1 bottom on vres and xr4 bottom on gnd
    res_y = upper + 0.9
    res_x = [k * (RES_W + DEVICE_GAP) for k in range(RES_COUNT)]
    resistor = sheet.device("rppd", {"w": f"{RES_W:.3f}u", "l": f"{RES_L:.3f}u", "b": "0"})
    for x in res_x:
        sheet.place(cell, resistor, x, res_y)
    res_top = res_y + resistor.dbbox().top
    res_low = (res_y - 0.43, res_y - 0.13)
    res_high = (res_y + RES_L + 0.13, res_y + RES_L + 0.43)
    for k in range(RES_COUNT - 1):
        y1, y2 = res_high if k % 2 == 0 else res_low
        box("Metal1", res_x[k] + 0.02, y1, res_x[k + 1] + RES_W - 0.02, y2)
    box("Metal1", res_x[-1] + 0.5, ring_low[3] - BAR, res_x[-1] + RES_W - 0.5, res_low[1])
    vres_x = res_x[0] + RES_W / 2
    vres_y = channel_high - 0.2
    via(sheet, cell, vres_x, vres_y)
    vertical(sheet, cell, "Metal1", vres_x, vres_y - 0.15, res_low[1])
    vertical(sheet, cell, "Metal2", left_edge + PAD / 2, b_vres - PAD / 2, vres_y + 0.25, PAD)
    horizontal(sheet, cell, "Metal2", vres_y, left_edge, vres_x + 0.15, 0.5)

    # Place the vbp mirror row in the PMOS well, pull stack above it
    pull_x = res_x[-1] + RES_W + 4.2
    well_x1, well_y1 = pull_x - 2.0, upper
    mirror_y = upper + BAR + 1.2
    mirror = [parts.Mos(sheet, cell, "pmos", MIRROR_W, MIRROR_L, 1, pull_x + k * (MIRROR_L + 0.68 + DEVICE_GAP),
                        mirror_y) for k in range(3)]
    ready_mos, diode, mirror_mos = mirror
    for mos in mirror:
        strap = mos.gate_strap("top")
        box("Metal1", *strip_box(mos, 0, well_y1 + BAR, mos.bottom))
    gate_y = (strap[1] + strap[3]) / 2
    gate_right = mirror_mos.right + 1.3
    box("Metal1", ready_mos.gates[0][0], strap[1], gate_right + 0.3, strap[3])
    box("Metal1", *strip_box(diode, 1, diode.top - 0.1, strap[3]))

    # Take the mirror and ready drains and the vbp gates out on Metal2
    drain_y = mirror_y + MIRROR_W / 2
    for mos, net in ((ready_mos, "ready"), (mirror_mos, "vbn")):
        x = mos.strips[1]
        via(sheet, cell, x, drain_y, 2)
        vertical(sheet, cell, "Metal2", x, channel_high, drain_y + 0.35)
        drops.append((net, x, channel_high))
    via(sheet, cell, gate_right, gate_y)
    vertical(sheet, cell, "Metal2", gate_right, channel_high, gate_y + 0.1)
    drops.append(("vbp", gate_right, channel_high))
    ready_pin = (left_edge, drain_y - PAD / 2, left_edge + PAD, drain_y + PAD / 2)
    horizontal(sheet, cell, "Metal2", drain_y, left_edge, ready_mos.strips[1], PAD)
    via(sheet, cell, ready_mos.gates[0][0] + 0.3, gate_y)
    vbp_pin = (left_edge, gate_y - PAD / 2, left_edge + PAD, gate_y + PAD / 2)
    horizontal(sheet, cell, "Metal2", gate_y, left_edge, ready_mos.gates[0][0] + 0.45, PAD)

    # Snake the pull stack from startup on the right of its first row
    pull, pull_end = stack(sheet, cell, "pmos", PULL_W, PULL_L, PULL_COUNT, pull_x, strap[3] + 1.2, "right")
    startup_x = pull[0].strips[-1] + 0.9
    box("Metal1", pull[0].strips[-1] - 0.08, pull[0].bottom, startup_x + 0.15, pull[0].top)
    via(sheet, cell, startup_x, pull[0].bottom + 0.15)
    vertical(sheet, cell, "Metal2", startup_x, channel_high, pull[0].bottom + 0.25)
    drops.append(("startup", startup_x, channel_high))

    # Tap the pull gates for gnd
    pull_gnd_y = pull[-1].top + 0.53
    via(sheet, cell, pull_x + 2 * PULL_L, pull_gnd_y)

    # Ring the well and tie the pull stack's last strip to vin
    well = (well_x1, well_y1, startup_x + 1.5, pull[-1].top + 2.1)
    ring(sheet, cell, "n", *well)
    box("NWell", well[0] - 0.8, well[1] - 0.8, well[2] + 0.8, well[3] + 0.8)
    if pull_end == "left":
        box("Metal1", well[0], pull[-1].bottom, pull[-1].strips[0] + 0.08, pull[-1].top)
    else:
        box("Metal1", pull[-1].strips[-1] - 0.08, pull[-1].bottom, well[2], pull[-1].top)
    vin_x = (well[0] + well[2]) / 2
    vin_y = well[3] - BAR / 2

    # Place the start-up and hold NMOS in their own ring right of the well
    nring_x1 = well[2] + 2.5
    hold_x = nring_x1 + BAR + 1.3
    sense_x = hold_x + 1.5
    sense_y = upper + BAR + 1.7
    sense = parts.Mos(sheet, cell, "nmos", SENSE_W, SENSE_L, SENSE_FINGERS, sense_x, sense_y)
    sense_strap = sense.gate_strap("bottom")
    start = parts.Mos(sheet, cell, "nmos", START_W, START_L, 1, sense.right + 1.5, sense_y)
    start_strap = start.gate_strap("bottom")
    hold_rows, hold_end = stack(sheet, cell, "nmos", HOLD_W, HOLD_L, HOLD_COUNT, hold_x, sense.top + 1.7, "left")
    hold, hold_last = hold_rows[0], hold_rows[-1]
    nring = (nring_x1, upper, hold.right + 2.2, max(well[3], hold_last.top + 2.1))
    ring(sheet, cell, "p", *nring)

    # Tie the sense, start and hold sources to the ring
    gnd_bar = sense.top + 0.3
    for j in range(0, len(sense.strips), 2):
        box("Metal1", *strip_box(sense, j, sense.top - 0.1, gnd_bar + 0.4))
    box("Metal1", nring[0], gnd_bar, sense.strips[-1] + 0.08, gnd_bar + 0.4)
    box("Metal1", sense.strips[-1] - 0.08, start.bottom, start.strips[0] + 0.08, start.top)
    if hold_end == "right":
        box("Metal1", hold_last.strips[-1] - 0.08, hold_last.bottom, nring[2] - BAR, hold_last.top)
    else:
        box("Metal1", nring[0] + BAR, hold_last.bottom, hold_last.strips[0] + 0.08, hold_last.top)
    box("Metal1", *strip_box(start, 1, start.top - 0.1, start.top + 0.4))

    # Drop the sense, start and hold signals to the channel
    box("Metal1", *strip_box(hold, 0, hold.bottom - 0.35, hold.top))
    for net, x, y, via_rows in (("vbn", sense_strap[0] + 1.0, (sense_strap[1] + sense_strap[3]) / 2, 1),
                             ("startup", sense.strips[1], sense.bottom + 2.0, 2),
                             ("startup", (start_strap[0] + start_strap[2]) / 2, (start_strap[1] + start_strap[3]) / 2, 1),
                             ("vbp", start.strips[1], start.bottom + 0.25, 1),
                             ("ready", hold.strips[0], hold.bottom + 0.15, 1)):
        via(sheet, cell, x, y, via_rows)
        vertical(sheet, cell, "Metal2", x, channel_high, y + 0.1)
        drops.append((net, x, channel_high))

    # Feed the hold gates from vin and the pull gates from this ring
    hold_vin_x = hold_x + 2 * HOLD_L
    hold_vin_y = hold_last.top + 0.53
    via(sheet, cell, hold_vin_x, hold_vin_y)
    via(sheet, cell, vin_x, vin_y)
    horizontal(sheet, cell, "Metal2", vin_y, vin_x - 0.25, hold_vin_x + 0.25, 0.5)
    vertical(sheet, cell, "Metal2", hold_vin_x, hold_vin_y, vin_y, 0.5)
    via(sheet, cell, nring[0] + BAR / 2, pull_gnd_y)
    horizontal(sheet, cell, "Metal2", pull_gnd_y, pull_x + 2 * PULL_L - 0.15, nring[0] + BAR / 2 + 0.15)

    # Ring the pair out to the upper ring's right side, and tie the two across the channel
    ring_low = (*ring_low[:2], max(ring_low[2], nring[2]), ring_low[3])
    ring(sheet, cell, "p", *ring_low)
    for x in (nring[0], nring[2] - BAR):
        box("Metal1", x, ring_low[3] - BAR, x + BAR, nring[1] + BAR)

    # Route the channel, tracks on Metal2 and drops on Metal1
    for net, y in tracks.items():
        xs = [x for name, x, _ in drops if name == net]
        horizontal(sheet, cell, "Metal2", y, min(xs) - 0.2, max(xs) + 0.2, TRACK)
    for net, x, y in drops:
        via(sheet, cell, x, y)
        via(sheet, cell, x, tracks[net])
        vertical(sheet, cell, "Metal1", x, min(y, tracks[net]) - 0.1, max(y, tracks[net]) + 0.1)

    # Add the vin and gnd pads
    vin_pin = (vin_x - PAD / 2, res_top - PAD, vin_x + PAD / 2, res_top)
    vertical(sheet, cell, "Metal2", vin_x, vin_y, res_top, PAD)
    gnd_x = (unit.strips[0] + unit.strips[-1]) / 2
    gnd_pin = (gnd_x - PAD, ring_low[1] - 0.03, gnd_x + PAD, ring_low[1] + BAR + 0.03)
    for k in (-0.5, 0.5):
        via(sheet, cell, gnd_x + k, ring_low[1] + BAR / 2, 2)
    box("Metal2", *gnd_pin)

    vres_pin = (left_edge, b_vres - PAD / 2, left_edge + PAD, b_vres + PAD / 2)
    pins = {"vin": vin_pin, "vbp": vbp_pin, "ready": ready_pin, "gnd": gnd_pin, "vres": vres_pin}

    # Cover the group with thick oxide and stretch the pads to its edge
    inner = cell.dbbox()
    bounds = inner.enlarged(0.3, 0.3)
    box("ThickGateOx", bounds.left, bounds.bottom, bounds.right, bounds.top)
    moved = {}
    for net, (x1, y1, x2, y2) in pins.items():
        x1 = bounds.left if x1 - inner.left < 0.05 else x1
        y1 = bounds.bottom if y1 - inner.bottom < 0.05 else y1
        x2 = bounds.right if inner.right - x2 < 0.05 else x2
        y2 = bounds.top if inner.top - y2 < 0.05 else y2
        box("Metal2", x1, y1, x2, y2)
        moved[net] = ("Metal2", tuple(round(v, 3) for v in (x1 - bounds.left, y1 - bounds.bottom,
                                                            x2 - bounds.left, y2 - bounds.bottom)))
    cell.transform(db.DTrans(-bounds.left, -bounds.bottom))
    return cell, moved


if __name__ == "__main__":
    sheet = parts.Sheet("scratch")
    scratch = sheet.top
    cell, pins = draw(sheet)
    sheet.layout.delete_cell(scratch.cell_index())
    sheet.top = cell
    for net, (layer, (x1, y1, x2, y2)) in pins.items():
        if net != "vres":
            sheet.label(layer, net, (x1 + x2) / 2, (y1 + y2) / 2)
    x1, y1, x2, y2 = pins["gnd"][1]
    sheet.label("Metal1", "gnd", (x1 + x2) / 2, (y1 + y2) / 2)
    bounds = cell.dbbox()
    print(f"snel_bias {bounds.width():.2f} x {bounds.height():.2f} um")
    for net, (layer, xy) in pins.items():
        print(f"  {net:6s} {layer} {xy}")
    sheet.save("build/gds/snel_bias.gds")
