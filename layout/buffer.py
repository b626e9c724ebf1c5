"""Buffer with its gate filter, divider and Miller capacitor."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import parts  # noqa: E402

# Buffer devices (w and l in um)
FOLLOWER = {"width": 200.0, "length": 0.5, "fingers": 10}
TWIN = {"width": 200.0, "length": 0.5, "fingers": 10}
DIODE = {"width": 10.0, "length": 0.5, "fingers": 1}
FEED_SOURCE = {"width": 8.0, "length": 2.0, "fingers": 1}
FEED_MIRROR = {"width": 4.0, "length": 4.0, "fingers": 1}
SENSE = {"width": 4.0, "length": 0.5, "fingers": 1}
SWITCH = {"width": 2.0, "length": 0.5, "fingers": 1}
STARVE_SINK = {"width": 0.5, "length": 3.8, "fingers": 1}
SURPLUS_SINK = {"width": 6.4, "length": 4.0, "fingers": 1}
STARVE_PULL = {"width": 16.0, "length": 2.0, "fingers": 4}
HOLD = {"width": 2.0, "length": 1.0, "fingers": 1}

# Gate filter: rhigh segments in series and Cf
SEGMENTS = 8
SEGMENT_WIDTH = 0.5
SEGMENT_LENGTH = 42.3
SEGMENT_PITCH = 1.0
CF_SIDE = 51.6

# Miller capacitor
CC_SIDE = 49.0

TAP = 0.6
WELL_MARGIN = 0.62
WELL_GAP = 1.8
DEVICE_GAP = 0.8
PAD = 1.2
VIA_PAD = 0.29
WIRE = 0.2
TRACK = 0.36
TRACK_PITCH = 0.8


def new_cell(sheet, name):
    """Draw into the sheet's top cell when the group is drawn alone."""
    if sheet.top.name == name:
        return sheet.top
    return sheet.layout.create_cell(name)


def contact_line(sheet, cell, x1, y1, x2, y2):
    """Fill a tap segment with one line of contacts along its long side."""
    pitch = parts.CONT + parts.CONT_SPACE
    horizontal = (x2 - x1) >= (y2 - y1)
    start, stop = (x1, x2) if horizontal else (y1, y2)
    count = max(1, int((stop - start - 0.2 + parts.CONT_SPACE) // pitch))
    first = (start + stop - count * pitch + parts.CONT_SPACE) / 2
    centre = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    half = parts.CONT / 2
    for index in range(count):
        low = first + index * pitch
        if horizontal:
            sheet.box(cell, "Cont", low, centre - half, low + parts.CONT, centre + half)
        else:
            sheet.box(cell, "Cont", centre - half, low, centre + half, low + parts.CONT)


def tap_strip(sheet, cell, x1, y1, x2, y2, kind):
    """Draw one contacted tap strip, p+ (substrate) or n+ (well)."""
    sheet.box(cell, "Activ", x1, y1, x2, y2)
    sheet.box(cell, "Metal1", x1, y1, x2, y2)
    contact_line(sheet, cell, x1, y1, x2, y2)
    if kind == "p":
        sheet.box(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def tap_ring(sheet, cell, x1, y1, x2, y2, kind):
    """Draw a tap ring whose Activ outer edge is the given box.

    The kit's ntap1 also draws nBuLay, whose 3.2 um spacing between nets
    would push the two buffer wells apart, so the rings are drawn from
    plain layers.
    """
    tap_strip(sheet, cell, x1, y1, x2, y1 + TAP, kind)
    tap_strip(sheet, cell, x1, y2 - TAP, x2, y2, kind)
    tap_strip(sheet, cell, x1, y1 + TAP, x1 + TAP, y2 - TAP, kind)
    tap_strip(sheet, cell, x2 - TAP, y1 + TAP, x2, y2 - TAP, kind)


def pad(sheet, cell, x, y, side):
    """Draw a Metal2 pin pad at the cell's top, bottom or right edge, which x or y gives."""
    if side == "top":
        box = (x - PAD / 2, y - PAD, x + PAD / 2, y)
    elif side == "bottom":
        box = (x - PAD / 2, y, x + PAD / 2, y + PAD)
    else:
        box = (x - PAD, y - PAD / 2, x, y + PAD / 2)
    sheet.box(cell, "Metal2", *box)
    return ("Metal2", box)


def strip_via(sheet, cell, x, y):
    """Widen a 0.16 um source or drain strip locally and drop a Via1 on it."""
    sheet.box(cell, "Metal1", x - VIA_PAD / 2, y - 0.3, x + VIA_PAD / 2, y + 0.3)
    sheet.via(cell, "Metal1", "Metal2", x, y)


def vertical(sheet, cell, layer, x, y1, y2, width=WIRE):
    sheet.box(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(sheet, cell, layer, y, x1, x2, width=WIRE):
    sheet.box(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def strip_to_bar(sheet, cell, mos, strip, bar):
    """Run a strip up into the gate bar above its device, for a diode-connected MOS."""
    x = mos.strips[strip]
    sheet.box(cell, "Metal1", x - 0.08, mos.top - 0.1, x + 0.08, bar[3])
    sheet.box(cell, "Metal1", min(x - 0.08, bar[0]), bar[1], max(x + 0.08, bar[2]), bar[3])


def filter_bank(sheet, cell, left, bottom):
    """Draw the filter segments along x, the first lowest, linked in series at alternating ends.

    Both free ends lie on the left. Returns the Via1 points of the first segment's free end
    (diode) and of the last one's (filter), and the bank's top and right edges.
    """
    if SEGMENTS % 2:
        raise ValueError("an odd number of segments would put the filter end on the right")
    segment = sheet.device("rhigh", {"w": f"{SEGMENT_WIDTH:.3f}u", "l": f"{SEGMENT_LENGTH:.3f}u", "b": "0"})
    filter_x = left + 0.3
    diode_x = left + 1.1
    body_left = left + 1.9
    body_right = body_left + SEGMENT_LENGTH
    rows = [bottom + k * SEGMENT_PITCH for k in range(SEGMENTS)]

    # Place the segments turned along x
    for y in rows:
        sheet.place(cell, segment, body_right, y, rotation=90)
    heads = {"right": (body_right + 0.15, body_right + 0.41), "left": (body_left - 0.41, body_left - 0.15)}

    # Link neighbours at alternating ends
    for k in range(SEGMENTS - 1):
        x1, x2 = heads["right" if k % 2 == 0 else "left"]
        sheet.box(cell, "Metal1", x1, rows[k] + 0.02, x2, rows[k + 1] + 0.48)

    # Extend the free ends to their vias
    ends = []
    for y, x in ((rows[0], diode_x), (rows[-1], filter_x)):
        sheet.box(cell, "Metal1", x - 0.2, y + 0.02, heads["left"][1], y + 0.48)
        sheet.via(cell, "Metal1", "Metal2", x, y + 0.25)
        ends.append((x, y + 0.25))

    # Fill the slots between neighbouring implant, EXTBlock and SalBlock edges
    x1, x2 = body_left - 0.61, body_right + 0.61
    for layer in ("pSD", "nSD"):
        sheet.box(cell, layer, x1, rows[0] - 0.18, x2, rows[-1] + 0.68)
    sheet.box(cell, "EXTBlock", x1, rows[0] - 0.2, x2, rows[-1] + 0.7)
    sheet.box(cell, "SalBlock", body_left, rows[0] - 0.2, body_right, rows[-1] + 0.7)
    return ends[0], ends[1], rows[-1] + 0.7, x2


def draw_buffer(sheet):
    cell = new_cell(sheet, "snel_buffer")

    def box(layer, x1, y1, x2, y2):
        sheet.box(cell, layer, x1, y1, x2, y2)

    def via(x, y):
        sheet.via(cell, "Metal1", "Metal2", x, y)

    # Lay the filter bank along the bottom
    diode_end, filter_end, bank_top, bank_right = filter_bank(sheet, cell, 0.0, 0.5)

    # Place the NMOS top-aligned in a substrate ring above the bank, clear of its end columns
    sub_left = 1.6
    sub_bottom = bank_top + 1.0
    nmos_top = sub_bottom + TAP + 0.6 + SURPLUS_SINK["width"]
    nmos = []
    x = sub_left + TAP + 0.6
    for size in (STARVE_PULL, FEED_MIRROR, SURPLUS_SINK, STARVE_SINK, FEED_MIRROR, SWITCH):
        finger = size["width"] / size["fingers"]
        mos = parts.Mos(sheet, cell, "nmos", x=x, y=nmos_top - finger, **size)
        nmos.append(mos)
        x = mos.right + DEVICE_GAP
    starve_pull, feed_diode, surplus_sink, starve_sink, feed_sink, surplus_switch = nmos
    sub_top = nmos_top + 0.28 + 0.5 + 0.5 + TAP

    # Reserve Metal3 tracks for the keeper nets between the ring and the wells
    tracks = {net: sub_top + 0.55 + k * TRACK_PITCH
              for k, net in enumerate(("pull", "surplus", "starve", "diode", "filter"))}
    well_bottom = tracks["filter"] + 0.55
    ring_bottom = well_bottom + WELL_MARGIN
    device_y = ring_bottom + TAP + 0.6

    # Place the vin well devices, the diode beside the twin
    vin_left = WELL_MARGIN
    pmos = []
    x = vin_left + TAP + 0.5
    for size in (FEED_SOURCE, SENSE, SENSE, SWITCH, DIODE, TWIN, HOLD):
        mos = parts.Mos(sheet, cell, "pmos", x=x, y=device_y, **size)
        pmos.append(mos)
        x = mos.right + DEVICE_GAP
    feed_source, surplus_sense, starve_sense, starve_switch, diode, twin, hold = pmos
    vin_right = hold.right + 0.5 + TAP

    # Place the follower level with the twin in its own well on out
    out_left = vin_right + 2 * WELL_MARGIN + WELL_GAP
    follower = parts.Mos(sheet, cell, "pmos", x=out_left + TAP + 0.5, y=device_y, **FOLLOWER)
    out_right = follower.right + 0.5 + TAP
    tie_left = out_right + WELL_MARGIN + 0.7
    tie_right = tie_left + TAP
    width = max(bank_right, tie_right) + 0.3

    # Strap the gates
    vbp_bar = feed_source.gate_strap("top")
    sense_bars = [surplus_sense.gate_strap("top"), starve_sense.gate_strap("top")]
    switch_bar = starve_switch.gate_strap("top")
    diode_bar = diode.gate_strap("top")
    twin_bar = twin.gate_strap("top")
    ready_bar = hold.gate_strap("top")
    in_bar = follower.gate_strap("top")

    # Draw the well rings and wells
    ring_top = twin.top + 0.28 + 0.5 + 0.5 + TAP
    height = ring_top + WELL_MARGIN
    tap_ring(sheet, cell, vin_left, ring_bottom, vin_right, ring_top, "n")
    tap_ring(sheet, cell, out_left, ring_bottom, out_right, ring_top, "n")
    box("NWell", 0, well_bottom, vin_right + WELL_MARGIN, height)
    box("NWell", out_left - WELL_MARGIN, well_bottom, out_right + WELL_MARGIN, height)

    # Ring the NMOS and run the ring's right side up beside the out well
    tap_ring(sheet, cell, sub_left, sub_bottom, tie_right, sub_top, "p")
    tap_strip(sheet, cell, tie_left, sub_top, tie_right, ring_top, "p")
    box("ThickGateOx", 0, sub_bottom - 0.5, width, height)

    # Join sources to the rings below the devices
    ring_inner = ring_bottom + TAP
    sources = [(feed_source, 0), (surplus_sense, 0), (starve_sense, 0), (diode, 1), (hold, 0)]
    sources += [(mos, j) for mos in (twin, follower) for j in range(0, len(mos.strips), 2)]
    for mos, j in sources:
        x = mos.strips[j]
        box("Metal1", x - 0.08, ring_inner - 0.1, x + 0.08, mos.bottom + 0.1)
    sub_inner = sub_bottom + TAP
    sinks = [(mos, 0) for mos in (feed_diode, surplus_sink, starve_sink, feed_sink)]
    sinks += [(starve_pull, j) for j in range(0, len(starve_pull.strips), 2)]
    for mos, j in sinks:
        x = mos.strips[j]
        box("Metal1", x - 0.08, sub_inner - 0.1, x + 0.08, mos.bottom + 0.1)

    # Run twin and hold drains to the out ring
    bar_y = device_y + 0.6
    for x in twin.strips[1::2] + hold.strips[1::2]:
        strip_via(sheet, cell, x, bar_y)
    out_ring_x = out_left + TAP / 2
    via(out_ring_x, bar_y)
    box("Metal2", twin.strips[1] - 0.25, bar_y - 0.25, out_ring_x + 0.25, bar_y + 0.25)

    # Run follower drains to the substrate tie and the gnd pad
    for x in follower.strips[1::2]:
        strip_via(sheet, cell, x, bar_y)
    via((tie_left + tie_right) / 2, bar_y)
    box("Metal2", follower.strips[1] - 0.25, bar_y - 0.25, width, bar_y + 0.25)
    pins = {"gnd": pad(sheet, cell, width, bar_y, "right")}

    # Join the mirror gates into one feed bar, the feed diode's drain into it
    mirror_bars = [mos.gate_strap("top") for mos in (feed_diode, surplus_sink, starve_sink, feed_sink)]
    pull_bar = starve_pull.gate_strap("top")
    feed_y = (mirror_bars[0][1] + mirror_bars[0][3]) / 2
    box("Metal1", pull_bar[0], mirror_bars[0][1], mirror_bars[-1][2], mirror_bars[0][3])
    strip_to_bar(sheet, cell, feed_diode, 1, mirror_bars[0])

    # Feed the bar straight down from the feed source's drain
    x = feed_source.strips[1]
    strip_via(sheet, cell, x, bar_y)
    via(x, feed_y)
    vertical(sheet, cell, "Metal2", x, feed_y, bar_y)

    # Strap the surplus switch apart, its via left of the gate clear of the source column
    surplus_bar = surplus_switch.gate_strap("top")
    surplus_x = surplus_switch.x - 0.12
    box("Metal1", surplus_x - 0.15, surplus_bar[1], surplus_bar[0], surplus_bar[3])
    via(surplus_x, feed_y)

    # Bridge the feed sink's drain to the surplus switch on the diode net
    bridge_y = surplus_switch.bottom + 0.4
    box("Metal1", feed_sink.strips[1] - 0.08, bridge_y - 0.2, surplus_switch.strips[0] + 0.08, bridge_y + 0.2)
    strip_to_bar(sheet, cell, diode, 0, diode_bar)

    # Join the starve pull's drains on Metal2
    pull_y = starve_pull.bottom + 1.0
    for x in starve_pull.strips[1::2]:
        strip_via(sheet, cell, x, pull_y)
    horizontal(sheet, cell, "Metal2", pull_y, starve_pull.strips[1], starve_pull.strips[-2])

    # Join starve from the sense drain to the switch gate
    starve_y = (switch_bar[1] + switch_bar[3]) / 2
    starve_x = starve_sense.strips[1]
    gate_x = (switch_bar[0] + switch_bar[2]) / 2
    strip_via(sheet, cell, starve_x, starve_y)
    via(gate_x, starve_y)
    horizontal(sheet, cell, "Metal2", starve_y, starve_x, gate_x)

    # Join the sense gates and tie them to the twin's gate bar
    box("Metal1", sense_bars[0][0], sense_bars[0][1], sense_bars[1][2], sense_bars[0][3])
    sense_x = (surplus_sense.right + starve_sense.x) / 2
    sense_y = (sense_bars[0][1] + sense_bars[0][3]) / 2
    via(sense_x, sense_y)
    box("Metal1", sense_x - 0.15, sense_bars[0][3], sense_x + 0.15, twin_bar[1])
    box("Metal1", sense_x - 0.15, twin_bar[1], twin_bar[0], twin_bar[3])

    # Drop the keeper nets onto their tracks
    drops = [("surplus", surplus_sense.strips[1], bar_y), ("filter", starve_switch.strips[0], bar_y),
             ("pull", starve_switch.strips[1], bar_y),
             ("diode", diode.strips[0], bar_y), ("surplus", surplus_sink.strips[1], surplus_sink.top - 0.5),
             ("starve", starve_sink.strips[1], starve_sink.top - 0.25),
             ("diode", feed_sink.strips[1], feed_sink.bottom + 1.0),
             ("filter", surplus_switch.strips[1], surplus_switch.bottom + 1.0)]
    for _, x, y in drops:
        strip_via(sheet, cell, x, y)
    drops += [("pull", starve_pull.strips[1], pull_y), ("starve", starve_x, starve_y), ("filter", sense_x, sense_y),
              ("surplus", surplus_x, feed_y),
              ("diode", *diode_end), ("filter", *filter_end)]
    for net, x, y in drops:
        vertical(sheet, cell, "Metal2", x, y, tracks[net])
        sheet.via(cell, "Metal2", "Metal3", x, tracks[net])
    for net, y in tracks.items():
        xs = [x for name, x, _ in drops if name == net]
        right = width if net == "filter" else max(xs) + TRACK / 2
        horizontal(sheet, cell, "Metal3", y, min(xs) - TRACK / 2, right, TRACK)
    pins["filter"] = ("Metal3", (width - 1.0, tracks["filter"] - TRACK / 2, width, tracks["filter"] + TRACK / 2))

    # Bring the gates up to the top edge
    for net, bar in (("vbp", vbp_bar), ("ready", ready_bar), ("in", in_bar)):
        x = (bar[0] + bar[2]) / 2
        y = (bar[1] + bar[3]) / 2
        via(x, y)
        box("Metal2", x - 0.2, y - 0.2, x + 0.2, height)
        pins[net] = pad(sheet, cell, x, height, "top")

    # Take supply and output from the rings
    ring_y = ring_top - TAP / 2
    for net, x in (("vin", twin.x), ("out", out_left + 2.0)):
        via(x, ring_y)
        pins[net] = pad(sheet, cell, x, height, "top")

    return cell, pins


def draw_filter(sheet):
    cell = new_cell(sheet, "snel_filter")

    # Place Cf right of the top plate stack and above the bottom plate stack
    mim_left = 3.0
    mim_bottom = 1.2
    draw_cap(sheet, cell, CF_SIDE, mim_left, mim_bottom)

    # Bring the top plate (filter) down to Metal3 on the left
    # The tap sits 4.3 um above the MIM's lower edge so that the core's route to it
    # passes above the plate stacks of Cc.
    filter_y = mim_bottom + 4.3
    sheet.via(cell, "Metal3", "TopMetal1", 1.05, filter_y, columns=2, rows=2)
    sheet.box(cell, "TopMetal1", 0.0, filter_y - 1.05, mim_left + 0.8, filter_y + 1.05)
    pins = {"filter": ("Metal3", (0.7, filter_y - 0.3, 1.4, filter_y + 0.3))}

    # Bring the bottom plate (gnd) down to Metal4 below
    gnd_x = mim_left + 6.0
    sheet.via(cell, "Metal4", "Metal5", gnd_x, 0.305, columns=2, rows=2)
    sheet.box(cell, "Metal5", gnd_x - 0.5, 0.0, gnd_x + 0.5, mim_bottom - 0.5)
    pins["gnd"] = ("Metal4", (gnd_x - 0.35, 0.0, gnd_x + 0.35, 0.61))
    return cell, pins


def plate_stack(sheet, cell, x, y, top):
    """Bring a capacitor plate down to Metal2 with a 2 x 2 via stack."""
    sheet.via(cell, "Metal2", top, x, y, columns=2, rows=2)


def draw_cap(sheet, cell, side, x, y):
    """Place a cap_cmim with its MIM lower left corner at (x, y)."""
    cap = sheet.device("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
    sheet.place(cell, cap, x, y)


def draw_miller(sheet):
    cell = new_cell(sheet, "snel_miller")

    # Place Cc above a strip that holds both plate stacks
    margin = 0.6
    plate_bottom = 3.0
    mim_bottom = plate_bottom + margin
    draw_cap(sheet, cell, CC_SIDE, margin, mim_bottom)
    stack_y = 1.05
    width = CC_SIDE + 2 * margin

    # Bring the top plate (ea) down from TopMetal1
    ea_x = 6.0
    plate_stack(sheet, cell, ea_x, stack_y, "TopMetal1")
    sheet.box(cell, "TopMetal1", ea_x - 1.05, stack_y, ea_x + 1.05, mim_bottom + 0.8)
    pins = {"ea": pad(sheet, cell, ea_x, 0.0, "bottom")}

    # Bring the bottom plate (vout) down from Metal5
    vout_x = width - 6.0
    plate_stack(sheet, cell, vout_x, stack_y, "Metal5")
    sheet.box(cell, "Metal5", vout_x - 0.5, stack_y, vout_x + 0.5, plate_bottom + 0.1)
    pins["vout"] = pad(sheet, cell, vout_x, 0.0, "bottom")
    return cell, pins


def write_alone(name, draw, nets=None):
    """Draw one group as its own top cell, label its pads and write it."""
    sheet = parts.Sheet(name)
    cell, pins = draw(sheet)

    # Label the substrate tie too, which lies under the centre of every gnd pad
    if "gnd" in pins:
        box = pins["gnd"][1]
        sheet.label("Metal1", "gnd", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    path = os.path.join("build", "gds", f"{name}.gds")
    sheet.save_labelled(pins, path, nets)
    size = cell.dbbox()
    print(f"{name}: {size.width():.2f} x {size.height():.2f} um, pins {', '.join(sorted(pins))}, wrote {path}")


if __name__ == "__main__":
    write_alone("snel_buffer", draw_buffer)
    write_alone("snel_miller", draw_miller)
    write_alone("snel_filter", draw_filter)
