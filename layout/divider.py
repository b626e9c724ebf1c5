"""SNEL feedback divider layout."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import buffer  # noqa: E402

NAME = "snel_divider"

# Units (um)
UNIT_WIDTH = 2.0
UNIT_LENGTH = 30.7
UNIT_PITCH = 2.4
UNITS = 30
MATCHED_TAP = 15
TAPS = [12, 13, 14, 15, 16, 17, 18, 20]
CFF_SIDE = 25.7

# Unit numbers by slot from left to right, D for a dummy. Both rows are
# centred on the same x, so row B's slots sit half a pitch off row A's.
# Each row A unit is in series with the row B unit half a pitch outward
# across the channel; units 15 and 16 take row B's middle slots.
ROW_A = "D 22 19 5 8 9 12 18 D 13 23 26 27 30 4 1 D"
ROW_B = "D 21 20 6 7 10 11 17 16 15 14 24 25 28 29 3 2 D"

# Heights of the Metal3 lines above row A's base: links between distant
# units of row A, then the tap lines, whose pads step up the left edge
JUMP_HEIGHTS = {4: 1.2, 22: 2.0, 18: 2.8}
PAD_FIRST = 4.6
PAD_PITCH = 8.0
# Unit whose end at each tap drops to the tap's line
TAP_UNITS = {12: 13, 13: 13, 14: 15, 15: 16, 16: 17, 17: 18, 18: 19, 20: 21}

# Floorplan (um)
HEAD = 0.28
CHANNEL = 1.86
ROW_MARGIN = 1.5
RING_MARGIN = 1.6
EDGE = 0.1
FB_Y = 1.05
PLATE_GAP = 2.4
VSENSE_RISE = 1.2
WIRE = 0.3
LINE = 0.5
PAD = 1.2
PAD_GAP = 2.0
METAL_SPACE = 0.3

REGIONS = {("A", "bottom"): "below", ("A", "top"): "channel", ("B", "bottom"): "channel", ("B", "top"): "above"}


def rows():
    """Slot offsets from the array's centre and contents of both rows."""
    placed = {}
    for name, text in (("A", ROW_A), ("B", ROW_B)):
        words = text.split()
        if words[0] != "D" or words[-1] != "D":
            raise ValueError(f"row {name} needs a dummy at both ends")
        placed[name] = [((k - (len(words) - 1) / 2) * UNIT_PITCH, word) for k, word in enumerate(words)]
    return placed


def unit_places(placed):
    """Map each unit number to its row and x offset."""
    units = {}
    for name, slots in placed.items():
        for x, word in slots:
            if word != "D":
                units[int(word)] = (name, x)
    if sorted(units) != list(range(1, UNITS + 1)):
        raise ValueError("the rows must hold every unit exactly once")
    return units


def series_sides(units):
    """Give each unit's low and high end, following the string up from gnd.

    Unit 1's low end is its bottom. A node joins two ends in one region
    (below row A, the channel, or above row B), so each unit's low end
    follows from the previous unit's high end.
    """
    sides = {}
    low = "bottom"
    for number in range(1, UNITS + 1):
        high = "top" if low == "bottom" else "bottom"
        sides[number] = {"low": low, "high": high}
        if number == UNITS:
            break
        region = REGIONS[(units[number][0], high)]
        row = units[number + 1][0]
        found = [side for side in ("bottom", "top") if REGIONS[(row, side)] == region]
        if not found:
            raise ValueError(f"unit {number + 1} has no end {region}, where node {number} is")
        low = found[0]
    return sides


def node_ends(sides):
    """List the unit ends on each node, 0 (gnd) to UNITS (vsense)."""
    ends = {0: [(1, sides[1]["low"])], UNITS: [(UNITS, sides[UNITS]["high"])]}
    for node in range(1, UNITS):
        ends[node] = [(node, sides[node]["high"]), (node + 1, sides[node + 1]["low"])]
    return ends


def check_centroid(units, row_y):
    """Require units 1..15 and 16..30 to share their centroid in x and y."""
    lower = [units[n] for n in range(1, MATCHED_TAP + 1)]
    upper = [units[n] for n in range(MATCHED_TAP + 1, UNITS + 1)]
    for axis, value in (("x", lambda place: place[1]), ("y", lambda place: row_y[place[0]])):
        low = sum(value(place) for place in lower) / len(lower)
        high = sum(value(place) for place in upper) / len(upper)
        if abs(low - high) > 1e-9:
            raise ValueError(f"tap {MATCHED_TAP} is off centroid in {axis}: {low:.4f} against {high:.4f} um")


def check_clear(verticals, lines, pads):
    """Keep Metal2 drops, Metal3 lines and left pads of different nets apart."""
    for first in range(len(verticals)):
        for second in range(first + 1, len(verticals)):
            net_a, x_a, low_a, high_a = verticals[first]
            net_b, x_b, low_b, high_b = verticals[second]
            if net_a != net_b and abs(x_a - x_b) < WIRE + METAL_SPACE and \
                    low_a < high_b + WIRE + METAL_SPACE and low_b < high_a + WIRE + METAL_SPACE:
                raise ValueError(f"Metal2 drops of {net_a} and {net_b} meet at x {x_a:.2f}")
    items = sorted(lines.items())
    for first in range(len(items)):
        for second in range(first + 1, len(items)):
            (net_a, y_a), (x1_a, x2_a) = items[first]
            (net_b, y_b), (x1_b, x2_b) = items[second]
            if net_a != net_b and abs(y_a - y_b) < WIRE + METAL_SPACE and x1_a < x2_b and x1_b < x2_a:
                raise ValueError(f"Metal3 lines of {net_a} and {net_b} meet at y {y_a:.2f}")
    heights = sorted(pads)
    for low, high in zip(heights, heights[1:]):
        if high - low < PAD + PAD_GAP:
            raise ValueError(f"left pads at y {low:.2f} and {high:.2f} are closer than {PAD_GAP} um")


def tie_head(sheet, cell, x, y, to_x):
    """Run a dummy's head along its own line to a ring side."""
    sheet.box(cell, "Metal1", min(x, to_x), y - 0.15, max(x, to_x), y + 0.15)


def left_pad(sheet, cell, y):
    box = (0.0, y - PAD / 2, PAD, y + PAD / 2)
    sheet.box(cell, "Metal2", *box)
    return ("Metal2", box)


def draw(sheet):
    cell = buffer.new_cell(sheet, NAME)
    placed = rows()
    units = unit_places(placed)
    sides = series_sides(units)
    ends = node_ends(sides)
    outer = [REGIONS[(units[1][0], sides[1]["low"])], REGIONS[(units[UNITS][0], sides[UNITS]["high"])]]
    if outer != ["below", "below"]:
        raise ValueError("gnd and vsense must both leave below row A, next to Cff and the ring")

    # Stack Cff, the ring's lower side and the two rows from the bottom edge up
    half = max(abs(x) for slots in placed.values() for x, _ in slots) + UNIT_WIDTH / 2
    ring_left = EDGE
    centre = ring_left + RING_MARGIN + half
    ring_right = centre + half + RING_MARGIN
    width = ring_right + EDGE
    mim_bottom = FB_Y + PLATE_GAP
    mim_top = mim_bottom + CFF_SIDE
    vsense_y = mim_top + VSENSE_RISE
    ring_bottom = vsense_y + 0.6
    base = {"A": ring_bottom + buffer.TAP + ROW_MARGIN}
    base["B"] = base["A"] + UNIT_LENGTH + CHANNEL
    ring_top = base["B"] + UNIT_LENGTH + ROW_MARGIN + buffer.TAP
    check_centroid(units, {name: base[name] + UNIT_LENGTH / 2 for name in base})

    def head(row, x, side):
        y = base[row] - HEAD if side == "bottom" else base[row] + UNIT_LENGTH + HEAD
        return centre + x, y

    def end_point(number, side):
        row, x = units[number]
        return head(row, x, side)

    # Place the units and dummies
    unit = sheet.device("rppd", {"w": f"{UNIT_WIDTH:.3f}u", "l": f"{UNIT_LENGTH:.3f}u", "b": "0"})
    for row, slots in placed.items():
        for x, _ in slots:
            sheet.place(cell, unit, centre + x - UNIT_WIDTH / 2, base[row])

    # Fill the slots between neighbouring implant and EXTBlock edges, the channel included
    low, high = base["A"] - 0.61, base["B"] + UNIT_LENGTH + 0.61
    sheet.box(cell, "pSD", centre - half - 0.18, low, centre + half + 0.18, high)
    sheet.box(cell, "EXTBlock", centre - half - 0.2, low, centre + half + 0.2, high)

    # Draw the substrate ring
    buffer.tap_ring(sheet, cell, ring_left, ring_bottom, ring_right, ring_top, "p")
    ring_mid = {"left": ring_left + buffer.TAP / 2, "right": ring_right - buffer.TAP / 2}

    # Tie the end dummies to the ring sides, joining row A's top to row B's bottom across the channel
    for side, index in (("left", 0), ("right", -1)):
        x_a, x_b = placed["A"][index][0], placed["B"][index][0]
        to_x = ring_mid[side]
        for row, x, end in (("A", x_a, "bottom"), ("B", x_b, "top"), ("B", x_b, "bottom")):
            tie_head(sheet, cell, *head(row, x, end), to_x)
        bar_x = centre + (x_a + x_b) / 2
        sheet.box(cell, "Metal1", bar_x - WIRE / 2, head("A", x_a, "top")[1], bar_x + WIRE / 2,
                  head("B", x_b, "bottom")[1])

    # Tie each inner dummy down to the ring, its top end over its own body on Metal2
    verticals = []
    for x, word in placed["A"][1:-1]:
        if word != "D":
            continue
        bottom_x, bottom_y = head("A", x, "bottom")
        top_y = head("A", x, "top")[1]
        sheet.box(cell, "Metal1", bottom_x - WIRE / 2, ring_bottom + buffer.TAP / 2, bottom_x + WIRE / 2, bottom_y)
        for y in (bottom_y, top_y):
            sheet.via(cell, "Metal1", "Metal2", bottom_x, y)
        buffer.vertical(sheet, cell, "Metal2", bottom_x, bottom_y - WIRE / 2, top_y + WIRE / 2, WIRE)
        verticals.append(("gnd", bottom_x, bottom_y, top_y))
    if any(word == "D" for _, word in placed["B"][1:-1]):
        raise ValueError("only row A may hold an inner dummy")

    # Join the nodes: bridges along a row's heads, bars across the channel, drops to Metal3 lines
    pad_heights = {tap: base["A"] + PAD_FIRST + k * PAD_PITCH for k, tap in enumerate(TAPS)}
    drops = {}
    lines = {}
    for node in range(1, UNITS):
        (first, first_side), (second, second_side) = ends[node]
        (x1, y1), (x2, y2) = end_point(first, first_side), end_point(second, second_side)
        net = f"tap{node}" if node in TAPS else f"unit{node}"
        same_row = units[first][0] == units[second][0]
        if same_row and abs(abs(x1 - x2) - UNIT_PITCH) < 1e-6:
            sheet.box(cell, "Metal1", min(x1, x2), y1 - 0.15, max(x1, x2), y1 + 0.15)
        elif not same_row and abs(abs(x1 - x2) - UNIT_PITCH / 2) < 1e-6:
            bar_x = (x1 + x2) / 2
            sheet.box(cell, "Metal1", bar_x - WIRE / 2, min(y1, y2), bar_x + WIRE / 2, max(y1, y2))
        elif same_row:
            line_y = base["A"] + JUMP_HEIGHTS[node] if node in JUMP_HEIGHTS else pad_heights.get(node)
            if line_y is None or units[first][0] != "A":
                raise ValueError(f"node {node} joins distant units and needs a line in row A")
            for x, y in ((x1, y1), (x2, y2)):
                drops.setdefault((net, x, y), []).append(line_y)
            lines.setdefault((net, line_y), []).extend([x1, x2])
        else:
            raise ValueError(f"node {node} joins units {first} and {second} that are not neighbours")
        if node in TAPS:
            number = TAP_UNITS[node]
            if number not in (first, second):
                raise ValueError(f"unit {number} has no end on tap {node}")
            x, y = (x1, y1) if number == first else (x2, y2)
            drops.setdefault((net, x, y), []).append(pad_heights[node])
            lines.setdefault((net, pad_heights[node]), []).extend([x, PAD / 2])

    # Drop each end on Metal2 to its lines
    for (net, x, y), targets in drops.items():
        far = max(targets, key=lambda target: abs(target - y))
        sheet.via(cell, "Metal1", "Metal2", x, y)
        buffer.vertical(sheet, cell, "Metal2", x, min(y, far) - WIRE / 2, max(y, far) + WIRE / 2, WIRE)
        for target in set(targets):
            sheet.via(cell, "Metal2", "Metal3", x, target)
        verticals.append((net, x, min(y, far), max(y, far)))

    # Run the Metal3 lines, the tap lines to their pads at the left edge
    spans = {}
    for (net, y), xs in lines.items():
        spans[(net, y)] = (min(xs), max(xs))
        buffer.horizontal(sheet, cell, "Metal3", y, min(xs) - WIRE / 2, max(xs) + WIRE / 2, WIRE)
    pins = {}
    for tap in TAPS:
        y = pad_heights[tap]
        pins[f"tap{tap}"] = left_pad(sheet, cell, y)
        sheet.via(cell, "Metal2", "Metal3", PAD / 2, y)

    # Place Cff at the bottom, under vsense's end
    vsense_x, vsense_head = end_point(UNITS, sides[UNITS]["high"])
    mim_left = vsense_x + 2.0 - CFF_SIDE
    buffer.draw_cap(sheet, cell, CFF_SIDE, mim_left, mim_bottom)

    # Run fb from the top plate along the bottom edge to a pad at each side
    fb_x = mim_left + CFF_SIDE / 2
    buffer.plate_stack(sheet, cell, fb_x, FB_Y, "TopMetal1")
    sheet.box(cell, "TopMetal1", fb_x - 1.05, FB_Y - 1.05, fb_x + 1.05, mim_bottom + 0.5)
    buffer.horizontal(sheet, cell, "Metal2", FB_Y, 0.0, width, LINE)
    pins["fb_select"] = left_pad(sheet, cell, FB_Y)
    pins["fb"] = buffer.pad(sheet, cell, width, FB_Y, "right")

    # Drop vsense past the ring to the bottom plate and the right edge
    sheet.via(cell, "Metal1", "Metal2", vsense_x, vsense_head)
    buffer.vertical(sheet, cell, "Metal2", vsense_x, vsense_y, vsense_head + WIRE / 2, WIRE)
    buffer.plate_stack(sheet, cell, vsense_x, vsense_y, "Metal5")
    sheet.box(cell, "Metal5", vsense_x - 0.35, mim_top + 0.5, vsense_x + 0.35, vsense_y)
    buffer.horizontal(sheet, cell, "Metal2", vsense_y, vsense_x, width, WIRE)
    pins["vsense"] = buffer.pad(sheet, cell, width, vsense_y, "right")
    verticals.append(("vsense", vsense_x, vsense_y, vsense_head))

    # Tie gnd's end along row A's heads to the ring and put the gnd pad on the ring
    gnd_x, gnd_y = end_point(1, sides[1]["low"])
    side = "right" if gnd_x > centre else "left"
    between = [word for x, word in placed["A"] if min(gnd_x, ring_mid[side]) < centre + x < max(gnd_x, ring_mid[side])]
    if any(word != "D" for word in between):
        raise ValueError("only dummies may lie between gnd's end and the ring")
    tie_head(sheet, cell, gnd_x, gnd_y, ring_mid[side])
    pad_y = base["A"] + 3.0
    sheet.via(cell, "Metal1", "Metal2", ring_mid["right"], pad_y)
    pins["gnd"] = buffer.pad(sheet, cell, width, pad_y, "right")

    check_clear(verticals, spans, [pad_heights[tap] for tap in TAPS] + [FB_Y])
    return cell, pins


# The pad for the select block is a second pad of fb
PAD_NETS = {"fb_select": "fb"}

if __name__ == "__main__":
    buffer.write_alone(NAME, draw, PAD_NETS)
