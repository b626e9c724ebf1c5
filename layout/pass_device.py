"""SNEL pass device layout."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import buffer  # noqa: E402
import parts  # noqa: E402

NAME = "snel_pass"

# Rows of one PCell each, sized from the schematic
SCHEMATIC = parts.schematic_sizes(NAME)["xpass"]
ROW_FINGERS = 50
ROWS = SCHEMATIC["ng"] // ROW_FINGERS
FINGER = SCHEMATIC["w"] / SCHEMATIC["ng"]
LENGTH = SCHEMATIC["l"]

# Current limit replica, the last finger of the middle row's left piece. Its
# drain ends that piece, so a break in the diffusion keeps it off vin.
REPLICA = parts.schematic_sizes(NAME)["xreplica"]
REPLICA_ROW = ROWS // 2
REPLICA_AFTER = ROW_FINGERS // 2 + 1
BREAK = 0.48
PSD_REACH = 0.4

# Floorplan (um)
EDGE_BAR = 12.0
ROW_INSET = 2.5
WELL_MARGIN = 0.62
BAR_REACH = 0.28 + 0.5
TAP_GAP = 0.5
ROW_PITCH = FINGER + 2 * (BAR_REACH + TAP_GAP) + buffer.TAP
GATE_WIRE = 0.8
GATE_OFFSET = 1.0
GATE_PAD = 2.0
BAND_GAP = 0.6
BAND_OVERHANG = 0.2
BOTTOM_BAND_CLEAR = 0.1

# Replica drain route, on Metal4 through a slit in the bands
REPLICA_WIRE = 1.0
REPLICA_ISLAND = 1.5
CUT_SPACE = 0.38

# Straps over the strips
STRIP_METAL1 = 0.29
STRIP_METAL2 = 0.4
VIA = 0.19
VIA_SPACE = 0.22
ARRAY_PITCH = 0.48
VIA_MARGIN = 0.1

# Strap resistance by hand, at 88 mOhm per square on Metal2 to Metal4 and 9
# Ohm per via. Each path runs on five bands of Metal3 over Metal4, 6 um wide
# and 47 um long: 0.35 Ohm end to end, 0.17 Ohm to the far finger for
# current drawn evenly, 0.036 Ohm for five. Via2 (1400 a path), Via1 (3000),
# contacts (3600) and the Metal2 strips add 0.02 Ohm, and an edge bar fed
# from one end 0.12 Ohm, so 0.18 Ohm a path and 0.22 Ohm at the slow sheet
# limits. A band has 12 um of Metal3 and Metal4, enough for all 20 mA.
# The replica's slit leaves 1.8 um of the two lower rows' bands on Metal3
# alone, at least 4.6 um wide. That adds under 0.02 Ohm to the paths that
# cross it and still carries a row's 4 mA.


def via_line(layer, start, stop):
    """Places of a one-via line between start and stop with vias at their least space."""
    pitch = VIA + VIA_SPACE
    count = int((stop - start - 2 * VIA_MARGIN + VIA_SPACE) / pitch + 1e-6)
    if count < 1:
        raise ValueError(f"no room for a {layer} line between {start:.2f} and {stop:.2f}")
    first = (start + stop - count * pitch + VIA_SPACE) / 2
    return [first + index * pitch for index in range(count)]


def via_column(sheet, cell, layer, x, y1, y2):
    """Fill a one-via-wide column between y1 and y2 at x."""
    for low in via_line(layer, y1, y2):
        sheet.box(cell, layer, x - VIA / 2, low, x + VIA / 2, low + VIA)


def via_row(sheet, cell, layer, y, x1, x2):
    """Fill a one-via-tall row between x1 and x2 at y."""
    for low in via_line(layer, x1, x2):
        sheet.box(cell, layer, low, y - VIA / 2, low + VIA, y + VIA / 2)


def via_grid(sheet, cell, layer, x1, y1, x2, y2):
    """Fill a box with vias on one lattice for the whole cell.

    Grids in touching boxes then keep the array space between them too.
    """
    first_x = math.ceil((x1 + VIA_MARGIN) / ARRAY_PITCH)
    first_y = math.ceil((y1 + VIA_MARGIN) / ARRAY_PITCH)
    column = first_x
    while column * ARRAY_PITCH + VIA <= x2 - VIA_MARGIN + 1e-9:
        row = first_y
        while row * ARRAY_PITCH + VIA <= y2 - VIA_MARGIN + 1e-9:
            x, y = column * ARRAY_PITCH, row * ARRAY_PITCH
            sheet.box(cell, layer, x, y, x + VIA, y + VIA)
            row += 1
        column += 1


def stacked_plates(sheet, cell, x1, y1, x2, y2):
    """Draw one strap on Metal3 and Metal4 alike."""
    sheet.box(cell, "Metal3", x1, y1, x2, y2)
    sheet.box(cell, "Metal4", x1, y1, x2, y2)


def clear(sheet, cell, box, metal, vias):
    """Cut a box out of a metal and drop the vias that come within the via margin of it."""
    area = parts.db.DBox(*box)
    shapes = cell.shapes(sheet.layer(metal))
    hits = [shape for shape in shapes.each_overlapping(area) if shape.dbbox().overlaps(area)]
    remains = parts.db.Region([shape.polygon for shape in hits]) - parts.db.Region(area.to_itype(sheet.layout.dbu))
    for shape in hits:
        shapes.erase(shape)
    shapes.insert(remains)
    reach = area.enlarged(VIA_MARGIN, VIA_MARGIN)
    for layer in vias:
        shapes = cell.shapes(sheet.layer(layer))
        for shape in [shape for shape in shapes.each_overlapping(reach) if shape.dbbox().overlaps(reach)]:
            shapes.erase(shape)


def grown(box, margin):
    x1, y1, x2, y2 = box
    return (x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def place_row(sheet, cell, x, y, split):
    """Place one row's PCells and name the net of every strip.

    A split row holds the replica as the last finger of its left piece, and the
    right piece starts one break further on.
    """
    if not split:
        mos = parts.Mos(sheet, cell, "pmos", FINGER * ROW_FINGERS, LENGTH, ROW_FINGERS, x, y)
        return [mos], [(strip, "vout" if j % 2 else "vin") for j, strip in enumerate(mos.strips)]
    pieces = [parts.Mos(sheet, cell, "pmos", FINGER * (REPLICA_AFTER + 1), LENGTH, REPLICA_AFTER + 1, x, y)]
    pieces.append(parts.Mos(sheet, cell, "pmos", FINGER * (ROW_FINGERS - REPLICA_AFTER), LENGTH,
                            ROW_FINGERS - REPLICA_AFTER, pieces[0].right + BREAK, y))

    # Bridge the implant across the break, where the PCells' own would leave a notch
    sheet.box(cell, "pSD", pieces[0].right, y - PSD_REACH, pieces[1].x, pieces[0].top + PSD_REACH)

    strips = [(strip, "vout" if j % 2 else "vin") for mos in pieces for j, strip in enumerate(mos.strips)]
    strips[len(pieces[0].strips) - 1] = (pieces[0].strips[-1], "replica")
    return pieces, strips


def draw(sheet):
    cell = buffer.new_cell(sheet, NAME)
    if ROWS * ROW_FINGERS != SCHEMATIC["ng"]:
        raise ValueError(f"{SCHEMATIC['ng']} fingers do not fill rows of {ROW_FINGERS}")
    if (REPLICA["ng"], REPLICA["w"], REPLICA["l"]) != (1, FINGER, LENGTH):
        raise ValueError("the replica is not one finger of the array")
    if REPLICA_AFTER % 2 or (ROW_FINGERS - REPLICA_AFTER) % 2:
        raise ValueError(f"{REPLICA_AFTER} fingers before the replica leave a drain on the row's end")

    # Stack the rows between tap strips, the lowest tap one well margin up
    left = EDGE_BAR + ROW_INSET
    first_tap = WELL_MARGIN
    bases = [first_tap + buffer.TAP + TAP_GAP + BAR_REACH + k * ROW_PITCH for k in range(ROWS)]
    taps = [first_tap + k * ROW_PITCH for k in range(ROWS + 1)]
    rows, strips = [], []
    for index, y in enumerate(bases):
        x = left
        if index == REPLICA_ROW:
            # Centre the split row, which is one finger, two ends and the break longer
            whole = rows[0][0]
            ends = whole.right - whole.x - ROW_FINGERS * whole.pitch
            x -= (ends + whole.pitch + BREAK) / 2
        pieces, nets = place_row(sheet, cell, x, y, index == REPLICA_ROW)
        rows.append(pieces)
        strips.append(nets)
    right = rows[0][0].right
    reach = (min(mos.x for pieces in rows for mos in pieces), max(mos.right for pieces in rows for mos in pieces))
    height = taps[-1] + buffer.TAP + WELL_MARGIN
    width = right + ROW_INSET + EDGE_BAR

    # Draw the well ties, run left under the vin bar
    for y in taps:
        buffer.tap_strip(sheet, cell, WELL_MARGIN, y, reach[1], y + buffer.TAP, "n")
        sheet.box(cell, "Metal2", WELL_MARGIN, y, EDGE_BAR - WELL_MARGIN, y + buffer.TAP)
        for layer in ("Via1", "Via2"):
            via_row(sheet, cell, layer, y + buffer.TAP / 2, WELL_MARGIN, EDGE_BAR - WELL_MARGIN)
    sheet.box(cell, "NWell", 0.0, 0.0, reach[1] + WELL_MARGIN, height)
    sheet.box(cell, "ThickGateOx", 0.0, 0.0, reach[1] + WELL_MARGIN, height)

    # Strap the gates above and below every row, to wires beside the rows
    wires = {"left": reach[0] - GATE_OFFSET, "right": reach[1] + GATE_OFFSET}
    bars = []
    for pieces in rows:
        for side in ("bottom", "top"):
            boxes = [mos.gate_strap(side) for mos in pieces]
            x1, y1, x2, y2 = boxes[0]
            sheet.box(cell, "Metal1", wires["left"] - GATE_WIRE / 2, y1, wires["right"] + GATE_WIRE / 2, y2)
            for x in wires.values():
                via_row(sheet, cell, "Via1", (y1 + y2) / 2, x - GATE_WIRE / 2, x + GATE_WIRE / 2)
            bars.append((x1, y1, x2, y2))
    for x in wires.values():
        sheet.box(cell, "Metal2", x - GATE_WIRE / 2, bars[0][1], x + GATE_WIRE / 2, bars[-1][3])

    # Widen every source and drain strip and lift it to Metal2
    for pieces, nets in zip(rows, strips):
        mos = pieces[0]
        for x, _ in nets:
            sheet.box(cell, "Metal1", x - STRIP_METAL1 / 2, mos.bottom, x + STRIP_METAL1 / 2, mos.top)
            sheet.box(cell, "Metal2", x - STRIP_METAL2 / 2, mos.bottom, x + STRIP_METAL2 / 2, mos.top)
            via_column(sheet, cell, "Via1", x, mos.bottom, mos.top)

    # Run a source band (lower half) and a drain band (upper half) over each row
    for index, (pieces, nets) in enumerate(zip(rows, strips)):
        mos = pieces[0]
        middle = (mos.bottom + mos.top) / 2
        source = (mos.bottom + BOTTOM_BAND_CLEAR if index == 0 else taps[index] + buffer.TAP,
                  middle - BAND_GAP / 2)
        drain = (middle + BAND_GAP / 2, taps[index + 1])
        stacked_plates(sheet, cell, 0.0, source[0], reach[1] + BAND_OVERHANG, source[1])
        via_grid(sheet, cell, "Via3", EDGE_BAR, source[0], reach[1] + BAND_OVERHANG, source[1])
        stacked_plates(sheet, cell, reach[0] - BAND_OVERHANG, drain[0], width, drain[1])
        via_grid(sheet, cell, "Via3", reach[0] - BAND_OVERHANG, drain[0], width - EDGE_BAR, drain[1])
        for x, net in nets:
            if net != "replica":
                low, high = source if net == "vin" else drain
                via_column(sheet, cell, "Via2", x, max(low, mos.bottom), min(high, mos.top))

    # Draw the edge bars
    for x1 in (0.0, width - EDGE_BAR):
        stacked_plates(sheet, cell, x1, 0.0, x1 + EDGE_BAR, height)
        via_grid(sheet, cell, "Via3", x1, 0.0, x1 + EDGE_BAR, height)
    pins = {"vin": ("Metal4", (0.0, 0.0, EDGE_BAR, height)),
            "vout": ("Metal4", (width - EDGE_BAR, 0.0, width, height))}

    # Place the gate pad under the lowest bar, and the replica pad one cut space right of it
    x1, y1, x2, y2 = bars[0]
    centre = (x1 + x2) / 2
    gate = (centre - GATE_PAD / 2, 0.0, centre + GATE_PAD / 2, y2)
    replica = (gate[2] + CUT_SPACE, 0.0, gate[2] + CUT_SPACE + REPLICA_WIRE, y2)

    # Lift the replica drain to an island over its strip and run it down a slit in the Metal4 bands.
    # Metal3 stays whole under the slit and carries the band current across it.
    drain_x = next(x for x, net in strips[REPLICA_ROW] if net == "replica")
    bottom = rows[REPLICA_ROW][0].bottom
    island = (drain_x - STRIP_METAL2 / 2, bottom, replica[2], bottom + REPLICA_ISLAND)
    wire = (replica[0], 0.0, replica[2], island[3])
    clear(sheet, cell, grown(island, CUT_SPACE), "Metal3", ("Via2", "Via3"))
    for box in (island, wire):
        clear(sheet, cell, grown(box, CUT_SPACE), "Metal4", ("Via3",))
    stacked_plates(sheet, cell, *island)
    sheet.box(cell, "Metal4", *wire)
    via_column(sheet, cell, "Via2", drain_x, island[1], island[3])
    via_grid(sheet, cell, "Via3", *island)
    pins["replica"] = ("Metal4", replica)

    # Take the gate from the lowest bar straight down to the bottom edge
    for layer, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", None)):
        via_row(sheet, cell, layer, (y1 + y2) / 2, gate[0], gate[2])
        if metal:
            sheet.box(cell, metal, gate[0], y1, gate[2], y2)
    sheet.box(cell, "Metal4", *gate)
    pins["gate"] = ("Metal4", gate)
    return cell, pins


def main(argv):
    size, pins, path = parts.write_block(NAME, draw, argv)
    print(f"{size}, {ROWS} rows of {ROW_FINGERS} fingers and the replica, wrote {path}")
    for net in sorted(pins):
        layer, box = pins[net]
        print(f"  {net}: {layer} " + " ".join(f"{value:.2f}" for value in box))


if __name__ == "__main__":
    main(sys.argv)
