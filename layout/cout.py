"""SNEL output capacitor layout."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import buffer  # noqa: E402
import parts  # noqa: E402

NAME = "snel_cout"

# Plates (um)
PLATE = 64.5
COLUMNS = 4
ROWS = 2
ENCLOSURE = 0.6

# Floorplan (um)
# Keep neighbouring MIMs and the trunk 1.6 um from each MIM. The kit draws a
# top plate only 0.12 um inside its MIM, and TopMetal1 needs 1.64 um of space.
COLUMN_GAP = 1.6
TRUNK = 2.1
TRUNK_CLEAR = 1.6
TAB = 20.0
TAB_OVERLAP = 1.0
SPINE = 1.2
ISLAND_GAP = 1.0
PAD = 10.0
PAD_VIAS = 16

# Metal5 and TopMetal1 widths of a 2 x 2 stack from Metal5 to TopMetal1 (um)
STACK_METAL5 = 1.46
STACK_TOP = 2.1


def draw(sheet):
    cell = buffer.new_cell(sheet, NAME)
    row_gap = 2 * TRUNK_CLEAR + TRUNK
    pitch = {"x": PLATE + COLUMN_GAP, "y": PLATE + row_gap}
    mim_left = SPINE + ENCLOSURE
    mim_bottom = ENCLOSURE
    mim_right = mim_left + COLUMNS * PLATE + (COLUMNS - 1) * COLUMN_GAP
    height = 2 * ENCLOSURE + ROWS * PLATE + (ROWS - 1) * row_gap
    trunk_y = mim_bottom + PLATE + row_gap / 2

    # Place the plates in columns and rows
    for row in range(ROWS):
        for column in range(COLUMNS):
            buffer.draw_cap(sheet, cell, PLATE, mim_left + column * pitch["x"], mim_bottom + row * pitch["y"])

    # Join the bottom plates into one Metal5 sheet with a spine at the left
    sheet_right = mim_right + ENCLOSURE
    sheet.box(cell, "Metal5", 0.0, 0.0, sheet_right, height)

    # Run the vout trunk between the rows
    island_x = sheet_right + ISLAND_GAP + STACK_METAL5 / 2
    buffer.horizontal(sheet, cell, "TopMetal1", trunk_y, mim_left + (PLATE - TAB) / 2, island_x, TRUNK)

    # Tab each top plate onto the trunk
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = mim_left + column * pitch["x"] + PLATE / 2
            edge = mim_bottom + row * pitch["y"] + (PLATE - TAB_OVERLAP if row == 0 else TAB_OVERLAP)
            buffer.vertical(sheet, cell, "TopMetal1", x, edge, trunk_y, TAB)

    # Bring vout down to a Metal4 pad on the right edge
    # Keep the stack's TopMetal1 within the trunk's band, so that it clears the right
    # column's top plates, and run the Via4 column down a Metal5 island instead.
    sheet.via(cell, "Metal5", "TopMetal1", island_x, trunk_y, columns=2, rows=2)
    buffer.vertical(sheet, cell, "Metal5", island_x, trunk_y - PAD / 2, trunk_y + PAD / 2, STACK_METAL5)
    sheet.via(cell, "Metal4", "Metal5", island_x, trunk_y, columns=2, rows=PAD_VIAS)
    width = island_x + STACK_TOP / 2
    pins = {"vout": ("Metal4", (width - PAD, trunk_y - PAD / 2, width, trunk_y + PAD / 2))}

    # Bring gnd down from the spine to a Metal4 pad on the left edge
    sheet.via(cell, "Metal4", "Metal5", SPINE / 2, trunk_y, columns=2, rows=PAD_VIAS)
    pins["gnd"] = ("Metal4", (0.0, trunk_y - PAD / 2, PAD, trunk_y + PAD / 2))
    for layer, box in pins.values():
        sheet.box(cell, layer, *box)
    return cell, pins


def main(argv):
    size, pins, path = parts.write_block(NAME, draw, argv)
    print(f"{size}, pins {', '.join(sorted(pins))}, wrote {path}")


if __name__ == "__main__":
    main(sys.argv)
