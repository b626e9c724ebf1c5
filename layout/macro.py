"""SNEL macro layout."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import core  # noqa: E402
import cout  # noqa: E402
import parts  # noqa: E402
import pass_device  # noqa: E402

NAME = "snel"

# Floorplan (um): a gnd column at the left, the core beside it at the bottom,
# the pass device above the core's gate pin, Cout over the pass device, and a
# vout column at the right. Cout stays clear of the core, whose OTA, bias and
# divider nodes have high impedance.
GND_COLUMN = 12.0
CORE_GAP = 4.5
VOUT_COLUMN_GAP = 1.0
VOUT_COLUMN = 1.0
EDGE = 1.0

# Straps that carry the output current, sized for 20 mA at 2 mA/um on Metal3 and Metal4
STRAP = 12.0

# Core supply track under the pass device
VIN_TRACK_Y = 115.0
VIN_TRACK = 2.0

centre = core.centre


def moved(pins, x, y):
    return {key: (layer, (x1 + x, y1 + y, x2 + x, y2 + y)) for key, (layer, (x1, y1, x2, y2)) in pins.items()}


def draw_core(sheet):
    """Draw the core as a labelled cell of its own, as layout/core.py writes it alone."""
    macro = sheet.top
    sheet.top = sheet.layout.create_cell(core.NAME)
    ports, probes = core.draw(sheet)
    for net, pin in {**ports, **probes}.items():
        core.label(sheet, net, pin)
    cell, sheet.top = sheet.top, macro
    return cell, ports


def draw(sheet):
    """Place the core, the pass device and Cout, join them and return the macro's ports."""
    route = core.Router(sheet)
    top = sheet.top

    # Place the core right of the gnd column
    core_cell, core_pins = draw_core(sheet)
    core_box = sheet.place(top, core_cell, GND_COLUMN, 0.0)
    core_pins = moved(core_pins, GND_COLUMN, 0.0)

    # Place the pass device with its gate pad over the core's gate pin
    pass_cell, pass_pins = pass_device.draw(sheet)
    gate_x = centre(core_pins["gate"])[0]
    pass_x = gate_x - centre(pass_pins["gate"])[0]
    pass_y = core_box.top + CORE_GAP
    pass_box = sheet.place(top, pass_cell, pass_x, pass_y)
    pass_pins = moved(pass_pins, pass_x, pass_y)

    # Lay Cout over the pass device, flush with the gnd column
    cout_cell, cout_pins = cout.draw(sheet)
    cout_box = sheet.place(top, cout_cell, 0.0, pass_y)
    cout_pins = moved(cout_pins, 0.0, pass_y)
    right = core_box.right + VOUT_COLUMN_GAP + VOUT_COLUMN + EDGE
    height = max(cout_box.top, pass_box.top)
    if cout_box.right > right:
        raise ValueError("Cout is wider than the core and its columns")

    # Join the gate and the replica's drain with short Metal4 runs
    for net in ("gate", "replica"):
        x, y = centre(core_pins[net])
        pad = pass_pins[net][1]
        if not pad[0] <= x <= pad[2]:
            raise ValueError(f"the pass device's {net} pad does not lie over the core's {net} pin")
        route.vertical("Metal4", x, y, pad[1] + 0.5, core.SIGNAL)

    # Feed the core from the pass device's source bar on a track under the pass device
    vin_bar = pass_pins["vin"][1]
    bar_x = (vin_bar[0] + vin_bar[2]) / 2
    sheet.box(top, "Metal4", vin_bar[0], VIN_TRACK_Y - VIN_TRACK / 2, vin_bar[2], vin_bar[1] + 0.5)
    route.via("Metal3", "Metal4", bar_x, VIN_TRACK_Y, 4, 2)
    core_vin_x, core_vin_y = centre(core_pins["vin"])
    route.horizontal("Metal3", bar_x, core_vin_x, VIN_TRACK_Y, VIN_TRACK)
    route.vertical("Metal4", core_vin_x, core_vin_y, VIN_TRACK_Y, 2.0)
    route.via("Metal3", "Metal4", core_vin_x, VIN_TRACK_Y, 2, 2)

    # Take vin up to the top edge on the source bar's width
    sheet.box(top, "Metal4", vin_bar[0], vin_bar[3] - 0.5, vin_bar[2], height)
    vin_pin = ("Metal4", (vin_bar[0], height - EDGE, vin_bar[2], height))

    # Run the vout strap from the drain bar under Cout's pad to the right edge
    vout_bar = pass_pins["vout"][1]
    strap_top = vout_bar[3]
    strap_bottom = strap_top - STRAP
    pad = cout_pins["vout"][1]
    if not (pad[1] < strap_top and pad[3] > strap_bottom):
        raise ValueError("Cout's vout pad does not meet the vout strap")
    sheet.box(top, "Metal4", vout_bar[0], strap_bottom, right, strap_top)
    vout_pin = ("Metal4", (right - EDGE, strap_bottom, right, strap_top))

    # Bring the core's vout (Cc's plate) up the right column
    x, y = centre(core_pins["vout"])
    column_x = core_box.right + VOUT_COLUMN_GAP + VOUT_COLUMN / 2
    route.horizontal("Metal3", x, column_x, y)
    route.via("Metal3", "Metal4", column_x, y)
    route.vertical("Metal4", column_x, y, strap_bottom + 0.5, VOUT_COLUMN)

    # Collect gnd in the left column, from Cout's pad down to the core's gnd bus
    pad = cout_pins["gnd"][1]
    sheet.box(top, "Metal4", 0.0, 0.0, GND_COLUMN, pad[3])
    x, y = centre(core_pins["gnd"])
    route.horizontal("Metal3", GND_COLUMN / 2, x, y, 2.0)
    route.via("Metal3", "Metal4", GND_COLUMN / 2, y, 8, 2)
    gnd_pin = ("Metal4", (0.0, 0.0, GND_COLUMN, EDGE))

    # Carry the code pins under the gnd column to the left edge
    ports = {"vin": vin_pin, "vout": vout_pin, "gnd": gnd_pin}
    for bit in range(3):
        layer, (x1, y1, x2, y2) = core_pins[f"vsel{bit}"]
        sheet.box(top, layer, 0.0, y1, x2, y2)
        ports[f"vsel{bit}"] = (layer, (0.0, y1, x2 - x1, y2))

    # Keep vref and vsense on the core's bottom edge
    ports["vref"] = core_pins["vref"]
    ports["vsense"] = core_pins["vsense"]
    return ports


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join("build", "gds", f"{NAME}.gds")
    sheet = parts.Sheet(NAME)
    ports = draw(sheet)
    for net, pin in ports.items():
        core.label(sheet, net, pin)
    sheet.save(path)
    size = sheet.top.dbbox()
    print(f"{NAME}: {size.width():.1f} x {size.height():.1f} um, {size.width() * size.height():.0f} um2, "
          f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv)
