"""SNEL error amplifier layout."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import parts  # noqa: E402

NAME = "snel_ota"

# Device sizes (um), per finger where a device is split
PAIR_LENGTH = 0.8
PAIR_FINGER = 8.0
PAIR_FINGERS = 8
SINK_LENGTH = 5.0
SINK_FINGER = 7.5
# Take the source mirror's skew from the schematic. LVS accepts 1 %, so it
# would not catch a copy drawn at the diode's width.
SCHEMATIC = parts.schematic_sizes(NAME)
SOURCE_LENGTH = SCHEMATIC["xsource"]["l"]
SOURCE_DIODE_FINGER = SCHEMATIC["xsource_diode"]["w"] / SCHEMATIC["xsource_diode"]["ng"]
SOURCE_FINGER = SCHEMATIC["xsource"]["w"] / SCHEMATIC["xsource"]["ng"]
TAIL_LENGTH = 2.0
TAIL_WIDTH = 8.0
HOLD_LENGTH = 1.0
HOLD_WIDTH = 1.0

# Floorplan (um)
RING = 0.6
WELL_MARGIN = 0.7
DEVICE_GAP = 0.7
ISLAND_GAP = 0.6
NMOS_GAP = 0.6
BAR_GAP = 0.28
BAR = 0.5
BAR_CLEAR = 0.5
TRACK = 0.36
PITCH = 0.8
PAD = 1.1
VIA = 0.19
VIA_PAD = 0.29
STRIP = 0.16


def box(sheet, cell, layer, x1, y1, x2, y2):
    sheet.box(cell, layer, x1, y1, x2, y2)


def via1(sheet, cell, x, y):
    """Place one Via1 with its Metal1 and Metal2 landings."""
    half, pad = VIA / 2, VIA_PAD / 2
    box(sheet, cell, "Via1", x - half, y - half, x + half, y + half)
    box(sheet, cell, "Metal1", x - pad, y - pad, x + pad, y + pad)
    box(sheet, cell, "Metal2", x - pad, y - pad, x + pad, y + pad)


def hwire(sheet, cell, layer, x1, x2, y, width=TRACK):
    box(sheet, cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(sheet, cell, layer, x, y1, y2, width=TRACK):
    box(sheet, cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def contact_row(sheet, cell, x1, x2, yc):
    span = x2 - x1 - 2 * parts.POLY_CONT_ENCLOSURE
    count = max(1, int((span + parts.CONT_SPACE) // (parts.CONT + parts.CONT_SPACE)))
    used = count * parts.CONT + (count - 1) * parts.CONT_SPACE
    start = x1 + (x2 - x1 - used) / 2
    for index in range(count):
        cx = start + index * (parts.CONT + parts.CONT_SPACE)
        box(sheet, cell, "Cont", cx, yc - parts.CONT / 2, cx + parts.CONT, yc + parts.CONT / 2)


def bar_span(mos, side):
    """Return the y range of a gate bar above or below a device."""
    if side == "top":
        return mos.top + BAR_GAP, mos.top + BAR_GAP + BAR
    return mos.bottom - BAR_GAP - BAR, mos.bottom - BAR_GAP


def gate_head(sheet, cell, mos, finger, side):
    """Contact one gate finger alone, for devices whose fingers belong to different nets."""
    x1, x2 = mos.gates[finger]
    y1, y2 = bar_span(mos, side)
    if side == "top":
        box(sheet, cell, "GatPoly", x1, mos.top, x2, y2)
    else:
        box(sheet, cell, "GatPoly", x1, y1, x2, mos.bottom)
    contact_row(sheet, cell, x1, x2, (y1 + y2) / 2)
    box(sheet, cell, "Metal1", x1, y1, x2, y2)


def strip_to_bar(sheet, cell, mos, strip, side, bar_x1, bar_x2):
    """Run a source or drain strip into the gate bar on one side."""
    x = mos.strips[strip]
    y1, y2 = bar_span(mos, side)
    edge = mos.top if side == "top" else mos.bottom
    box(sheet, cell, "Metal1", x - STRIP / 2, edge, x + STRIP / 2, y2 if side == "top" else y1)
    box(sheet, cell, "Metal1", min(x - STRIP / 2, bar_x1), y1, max(x + STRIP / 2, bar_x2), y2)


def strip_to(sheet, cell, mos, strip, y):
    """Extend a strip in Metal1 beyond its device to y."""
    x = mos.strips[strip]
    edge = mos.top if y > mos.top else mos.bottom
    box(sheet, cell, "Metal1", x - STRIP / 2, edge, x + STRIP / 2, y)


def ring(sheet, cell, x1, y1, x2, y2, kind):
    """Draw a tie ring whose Activ has the given outer edge."""
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)]
    for side in sides:
        box(sheet, cell, "Activ", *side)
    inset = parts.M1_CONT_ENCLOSURE + 0.02
    box(sheet, cell, "Metal1", x1 + inset, y1 + inset, x2 - inset, y1 + RING - inset)
    box(sheet, cell, "Metal1", x1 + inset, y2 - RING + inset, x2 - inset, y2 - inset)
    box(sheet, cell, "Metal1", x1 + inset, y1 + inset, x1 + RING - inset, y2 - inset)
    box(sheet, cell, "Metal1", x2 - RING + inset, y1 + inset, x2 - inset, y2 - inset)

    # Contact the sides, clear of the corners
    middle = RING / 2
    contact_row(sheet, cell, x1, x2, y1 + middle)
    contact_row(sheet, cell, x1, x2, y2 - middle)
    for x in (x1 + middle, x2 - middle):
        contact_column(sheet, cell, x, y1 + RING + 0.1, y2 - RING - 0.1)

    if kind == "ptap":
        grow = 0.1
        box(sheet, cell, "pSD", x1 - grow, y1 - grow, x2 + grow, y1 + RING + grow)
        box(sheet, cell, "pSD", x1 - grow, y2 - RING - grow, x2 + grow, y2 + grow)
        box(sheet, cell, "pSD", x1 - grow, y1 - grow, x1 + RING + grow, y2 + grow)
        box(sheet, cell, "pSD", x2 - RING - grow, y1 - grow, x2 + grow, y2 + grow)
    else:
        box(sheet, cell, "NWell", x1 - WELL_MARGIN, y1 - WELL_MARGIN, x2 + WELL_MARGIN, y2 + WELL_MARGIN)


def contact_column(sheet, cell, xc, y1, y2):
    step = parts.CONT + parts.CONT_SPACE
    count = max(1, int((y2 - y1 + parts.CONT_SPACE) // step))
    used = count * parts.CONT + (count - 1) * parts.CONT_SPACE
    start = y1 + (y2 - y1 - used) / 2
    for index in range(count):
        cy = start + index * step
        box(sheet, cell, "Cont", xc - parts.CONT / 2, cy, xc + parts.CONT / 2, cy + parts.CONT)


def implant(sheet, cell, devices):
    """Fill pSD across a row of PMOS islands, whose own pSD would leave slivers."""
    x1 = devices[0].x - 0.18
    x2 = devices[-1].strips[-1] + 0.15 + 0.18
    y1 = min(device.bottom for device in devices) - 0.4
    y2 = max(device.top for device in devices) + 0.4
    box(sheet, cell, "pSD", x1, y1, x2, y2)


def mos(sheet, cell, kind, finger, length, fingers, x, y):
    return parts.Mos(sheet, cell, kind, finger * fingers, length, fingers, x, y)


def draw(sheet):
    cell = sheet.layout.cell(NAME) or sheet.layout.create_cell(NAME)
    pins = {}

    def b(layer, x1, y1, x2, y2):
        box(sheet, cell, layer, x1, y1, x2, y2)

    def h(layer, x1, x2, y):
        hwire(sheet, cell, layer, x1, x2, y)

    def v(layer, x, y1, y2):
        vwire(sheet, cell, layer, x, y1, y2)

    def via(x, y):
        via1(sheet, cell, x, y)

    edge = WELL_MARGIN
    bar_depth = BAR_GAP + BAR

    # Place the NMOS mirrors as dummy [A B] [C D D C] [B A] dummy
    nmos_ring_x1, nmos_ring_y1 = edge, edge
    nmos_bottom = nmos_ring_y1 + RING + BAR_CLEAR + bar_depth
    row = []
    x = nmos_ring_x1 + RING + ISLAND_GAP
    for fingers in (1, 2, 4, 2, 1):
        device = mos(sheet, cell, "nmos", SINK_FINGER, SINK_LENGTH, fingers, x, nmos_bottom)
        row.append(device)
        x = device.strips[-1] + 0.15 + NMOS_GAP
    first_dummy, left, middle, right, last_dummy = row
    nmos_top = left.top
    nmos_ring_x2 = last_dummy.strips[-1] + 0.15 + ISLAND_GAP + RING
    nmos_ring_y2 = nmos_top + bar_depth + BAR_CLEAR + RING
    ring(sheet, cell, nmos_ring_x1, nmos_ring_y1, nmos_ring_x2, nmos_ring_y2, "ptap")

    # Tie the NMOS dummies to gnd
    # Every dummy sits on its own island with all terminals on a supply net. Magic gives a
    # device whose source and drain share a net tens of um2 of junction from the rest of
    # that net, which on sink_gate would add tens of fF to the extracted mirror pole.
    for device in (first_dummy, last_dummy):
        strap = device.gate_strap("bottom", BAR)
        b("Metal1", device.strips[0] - STRIP / 2, strap[1], device.strips[1] + STRIP / 2, strap[3])
        for strip in (0, 1):
            strip_to(sheet, cell, device, strip, nmos_ring_y1 + RING / 2)

    # Join the sink_gate gates and the sink diode drains below
    sink_bar = left.gate_strap("bottom", BAR)
    right_bar = right.gate_strap("bottom", BAR)
    b("Metal1", sink_bar[0], sink_bar[1], right_bar[2], sink_bar[3])
    for device, strip in ((left, 0), (right, 2)):
        strip_to_bar(sheet, cell, device, strip, "bottom", sink_bar[0], right_bar[2])

    # Join the feed_gate gates and the feed diode drains above
    feed_bar = middle.gate_strap("top", BAR)
    for strip in (0, 4):
        strip_to_bar(sheet, cell, middle, strip, "top", feed_bar[0], feed_bar[2])

    # Collect gnd and out on Metal2
    gnd_y = nmos_bottom + 1.5
    nmos_out_y = nmos_bottom + 3.5
    exit_y = nmos_top - 0.4
    for device, strip in ((left, 1), (middle, 1), (middle, 3), (right, 1)):
        via(device.strips[strip], gnd_y)
    nmos_ring_mid = nmos_ring_x2 - RING / 2
    h("Metal2", left.strips[1], nmos_ring_mid, gnd_y)
    via(nmos_ring_mid, gnd_y)
    for device, strip in ((left, 2), (right, 0)):
        via(device.strips[strip], nmos_out_y)
    h("Metal2", left.strips[2], right.strips[0], nmos_out_y)

    # Lift the mirror nets out of the ring
    sink_exit = left.strips[0]
    pg_exit = middle.strips[2]
    out_exit = right.strips[0]
    feed_exit = (middle.gates[0][0] + middle.gates[0][1]) / 2
    for x_exit in (sink_exit, pg_exit, out_exit):
        via(x_exit, exit_y)
    via(feed_exit, (feed_bar[1] + feed_bar[3]) / 2)

    # Reserve the channel below the wells
    feed_y = nmos_ring_y2 + 0.75
    sink_y = feed_y + PITCH
    pg_y = sink_y + PITCH
    well_ring_y1 = pg_y + TRACK / 2 + 0.55

    # Place the input pair as dummy, ABBA ABBA ABBA ABBA, dummy in the tail well
    pair_ring_x1 = edge
    pmos_bottom = well_ring_y1 + RING + BAR_CLEAR + bar_depth
    x = pair_ring_x1 + RING + DEVICE_GAP
    pair_row = []
    for fingers in (1, 2 * PAIR_FINGERS, 1):
        device = mos(sheet, cell, "pmos", PAIR_FINGER, PAIR_LENGTH, fingers, x, pmos_bottom)
        pair_row.append(device)
        x = device.strips[-1] + 0.15 + ISLAND_GAP
    pair_dummies = (pair_row[0], pair_row[2])
    pair = pair_row[1]
    pair_ring_x2 = pair_row[2].strips[-1] + 0.15 + DEVICE_GAP + RING
    well_ring_y2 = pair.top + bar_depth + BAR_CLEAR + RING
    ring(sheet, cell, pair_ring_x1, well_ring_y1, pair_ring_x2, well_ring_y2, "ntap")
    implant(sheet, cell, pair_row)

    a_fingers = [k for k in range(2 * PAIR_FINGERS) if k % 4 in (0, 3)]
    b_fingers = [k for k in range(2 * PAIR_FINGERS) if k % 4 in (1, 2)]
    for k in a_fingers:
        gate_head(sheet, cell, pair, k, "bottom")
    for k in b_fingers:
        gate_head(sheet, cell, pair, k, "top")
    inp_bar = (pair.gates[a_fingers[0]][0], *bar_span(pair, "bottom"))
    inn_bar = (pair.gates[b_fingers[0]][0], *bar_span(pair, "top"))
    b("Metal1", inp_bar[0], inp_bar[1], pair.gates[a_fingers[-1]][1], inp_bar[2])
    b("Metal1", inn_bar[0], inn_bar[1], pair.gates[b_fingers[-1]][1], inn_bar[2])

    # Tie the pair dummies to tail
    for device in pair_dummies:
        strap = device.gate_strap("top", BAR)
        for strip in (0, 1):
            strip_to_bar(sheet, cell, device, strip, "top", strap[0], strap[2])

    # Collect sink_gate, feed_gate and tail on Metal2
    sink_track = pmos_bottom + 1.5
    feed_track = pmos_bottom + 3.5
    pg_track = pmos_bottom + 3.0
    vin_track = pmos_bottom + 5.2
    tail_track = pmos_bottom + 6.5
    for j, strip in enumerate(pair.strips):
        via(strip, {0: sink_track, 2: feed_track}.get(j % 4, tail_track))
    for device in pair_dummies:
        for strip in device.strips:
            via(strip, tail_track)

    # Bring the pair drains into the channel between the wells
    sink_column = pair_ring_x2 + 0.7
    feed_column = sink_column + PITCH
    pg_column = feed_column + PITCH
    vin_ring_x1 = pair_ring_x2 + 3.0

    h("Metal2", pair.strips[0], sink_column, sink_track)
    via(sink_column, sink_track)
    h("Metal2", pair.strips[2], feed_column, feed_track)
    via(feed_column, feed_track)
    pair_ring_mid = pair_ring_x1 + RING / 2
    via(pair_ring_mid, tail_track)

    # Join the mirror nets to the pair and the supply well
    v("Metal2", sink_exit, exit_y, sink_y)
    via(sink_exit, sink_y)
    h("Metal1", sink_exit, sink_column, sink_y)
    v("Metal1", sink_column, sink_y, sink_track)
    v("Metal2", feed_exit, feed_bar[1], feed_y)
    via(feed_exit, feed_y)
    h("Metal1", feed_exit, feed_column, feed_y)
    v("Metal1", feed_column, feed_y, feed_track)
    v("Metal2", pg_exit, exit_y, pg_y)
    via(pg_exit, pg_y)
    h("Metal1", pg_column, pg_exit, pg_y)
    v("Metal1", pg_column, pg_y, pg_track)
    via(pg_column, pg_track)
    v("Metal2", out_exit, exit_y, pg_y)
    via(out_exit, pg_y)

    # Place the vin well devices: tail, dummy A B B A dummy, hold
    # xtail1 and xtail2 share one two-finger PCell, which LVS merges like the schematic's pair.
    x = vin_ring_x1 + RING + DEVICE_GAP
    tail = mos(sheet, cell, "pmos", TAIL_WIDTH, TAIL_LENGTH, 2, x, pmos_bottom)
    mirror = []
    x = tail.strips[-1] + 0.15 + ISLAND_GAP
    mirror_top = pmos_bottom + SOURCE_DIODE_FINGER
    for finger in (SOURCE_DIODE_FINGER, SOURCE_DIODE_FINGER, SOURCE_FINGER, SOURCE_FINGER,
                   SOURCE_DIODE_FINGER, SOURCE_DIODE_FINGER):
        device = mos(sheet, cell, "pmos", finger, SOURCE_LENGTH, 1, x, mirror_top - finger)
        mirror.append(device)
        x = device.strips[-1] + 0.15 + ISLAND_GAP
    hold = mos(sheet, cell, "pmos", HOLD_WIDTH, HOLD_LENGTH, 1, x, pmos_bottom)
    implant(sheet, cell, [tail, *mirror, hold])
    vin_ring_x2 = hold.strips[-1] + 0.15 + DEVICE_GAP + RING
    ring(sheet, cell, vin_ring_x1, well_ring_y1, vin_ring_x2, well_ring_y2, "ntap")
    vin_ring_bottom = well_ring_y1 + RING / 2

    # Wire the tail drains and source
    vbp_bar = tail.gate_strap("bottom", BAR)
    vbp_y = (vbp_bar[1] + vbp_bar[3]) / 2
    for strip in (0, 2):
        via(tail.strips[strip], tail_track)
    h("Metal2", pair_ring_mid, tail.strips[2], tail_track)
    via(tail.strips[1], vin_track)
    via(mirror[0].strips[0], vin_track)
    h("Metal2", tail.strips[1], mirror[0].strips[0], vin_track)

    # Tie the mirror dummies to vin
    for device in (mirror[0], mirror[-1]):
        strap = device.gate_strap("bottom", BAR)
        b("Metal1", device.strips[0] - STRIP / 2, strap[1], device.strips[1] + STRIP / 2, strap[3])
        for strip in (0, 1):
            strip_to(sheet, cell, device, strip, vin_ring_bottom)

    # Join the mirror gates and diode drains, sources down to the ring
    diode_a, out_a, out_b, diode_b = mirror[1:5]
    straps = [device.gate_strap("top", BAR) for device in mirror[1:5]]
    b("Metal1", straps[0][0], straps[0][1], straps[-1][2], straps[0][3])
    strip_to_bar(sheet, cell, diode_a, 1, "top", straps[0][0], straps[0][2])
    strip_to_bar(sheet, cell, diode_b, 0, "top", straps[-1][0], straps[-1][2])
    for device, strip in ((diode_a, 0), (out_a, 0), (out_b, 1), (diode_b, 1)):
        strip_to(sheet, cell, device, strip, vin_ring_bottom)
    h("Metal2", pg_column, diode_a.strips[1], pg_track)
    via(diode_a.strips[1], pg_track)

    # Strap the hold gate and tie its source to the ring
    ready_bar = hold.gate_strap("top", BAR)
    ready_y = (ready_bar[1] + ready_bar[3]) / 2
    b("Metal1", hold.strips[1] - STRIP / 2, hold.bottom, vin_ring_x2 - RING / 2, hold.top)

    # Run out to the right column
    out_track = pmos_bottom + 0.5
    out_column = vin_ring_x2 + 0.6
    for device, strip in ((out_a, 1), (out_b, 0), (hold, 0)):
        via(device.strips[strip], out_track)
    h("Metal2", out_a.strips[1], out_column, out_track)
    via(out_column, out_track)
    h("Metal1", out_exit, out_column, pg_y)

    # Size the group
    width = max(out_column + 0.6, nmos_ring_x2 + 0.5)
    height = well_ring_y2 + WELL_MARGIN
    v("Metal1", out_column, pg_y, height - PAD / 2)

    # Place the pads on the edges
    def pad(name, x1, y1):
        b("Metal2", x1, y1, x1 + PAD, y1 + PAD)
        pins[name] = ("Metal2", (round(x1, 3), round(y1, 3), round(x1 + PAD, 3), round(y1 + PAD, 3)))

    inp_y = (inp_bar[1] + inp_bar[2]) / 2
    inn_y = (inn_bar[1] + inn_bar[2]) / 2
    via(inp_bar[0] + 0.3, inp_y)
    h("Metal2", PAD / 2, inp_bar[0] + 0.3, inp_y)
    pad("inp", 0, inp_y - PAD / 2)
    via(inn_bar[0] + 0.3, inn_y)
    h("Metal2", PAD / 2, inn_bar[0] + 0.3, inn_y)
    pad("inn", 0, inn_y - PAD / 2)

    via(vbp_bar[0] + 0.3, vbp_y)
    h("Metal2", vbp_bar[0] + 0.3, width - PAD / 2, vbp_y)
    pad("vbp", width - PAD, vbp_y - PAD / 2)
    via(ready_bar[2] - 0.3, ready_y)
    h("Metal2", ready_bar[2] - 0.3, width - PAD / 2, ready_y)
    pad("ready", width - PAD, ready_y - PAD / 2)

    via(out_column, height - PAD / 2)
    pad("out", out_column - PAD / 2, height - PAD)

    vin_x = (out_a.strips[1] + out_b.strips[0]) / 2
    vin_ring_top = well_ring_y2 - RING / 2
    via(vin_x, vin_ring_top)
    pad("vin", vin_x - PAD / 2, height - PAD)
    b("Metal2", vin_x - 0.2, vin_ring_top, vin_x + 0.2, height - PAD)

    gnd_x = (middle.strips[1] + middle.strips[2]) / 2
    via(gnd_x, nmos_ring_y1 + RING / 2)
    pad("gnd", gnd_x - PAD / 2, 0)

    # Cover the whole group with thick oxide
    b("ThickGateOx", 0, 0, width, height)
    return cell, pins


if __name__ == "__main__":
    sheet = parts.Sheet(NAME)
    cell, pins = draw(sheet)
    for name, (layer, (x1, y1, x2, y2)) in pins.items():
        sheet.label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)
    gnd_pad = pins["gnd"][1]
    sheet.label("Metal1", "gnd", (gnd_pad[0] + gnd_pad[2]) / 2, WELL_MARGIN + RING / 2)
    path = os.path.join("build", "gds", f"{NAME}.gds")
    sheet.save(path)
    box_um = cell.dbbox()
    print(f"wrote {path}: {box_um.width():.2f} x {box_um.height():.2f} um")
    for name, (layer, area) in pins.items():
        print(f"  {name:6s} {layer} {area}")
