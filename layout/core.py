"""SNEL core layout."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bias  # noqa: E402
import buffer  # noqa: E402
import divider  # noqa: E402
import limit  # noqa: E402
import ota  # noqa: E402
import output_select  # noqa: E402
import parts  # noqa: E402

NAME = "snel_core"

# Group origins (um): output select at the left, divider beside it, OTA
# next, buffer over the OTA, bias with Cc and Cf above it, and the current
# limit at the right edge. The divider sits clear of the gnd bus, because
# the via stack onto Cff's top plate lies on its bottom edge.
SELECT = (0.0, 0.0)
DIVIDER = (50.0, 3.5)
OTA = (99.2, 4.81)
BUFFER = (98.2, 36.0)
BIAS = (163.6, 0.0)
MILLER = (163.6, 58.5)
FILTER = (216.7, 56.0)
LIMIT = (283.0, 0.0)

SIGNAL = 0.5
LANDING = 0.6
POWER = 2.0

# Routing tracks: Metal3 runs along x, Metal4 along y
TAP_COLUMN_X = 38.8
TAP_COLUMN_PITCH = 1.2
FB_JOG_X = 98.5
SELECT_VBP_Y = 104.0
SELECT_VIN_Y = 106.5
GND_BUS_Y = 1.2
VIN_RAIL_Y = 85.0
VBP_TRACK_Y = 87.5
READY_TRACK_Y = 89.5
EA_TRACK_Y = 91.5
EA_MILLER_Y = 57.0
BIAS_VIN_Y = 54.6
READY_TRUNK_X = 148.6
VBP_TRUNK_X = 151.6
VIN_TRUNK_X = 156.6
GND_DROP_X = 97.7
FILTER_JOG_X = 154.1

# The limit's nets reach it on Metal3 tracks across the bias, Cc and Cf, and
# step to its pads in Metal4 columns of the channel west of it
LIMIT_EA_Y = 64.0
LIMIT_GATE_Y = 97.0
LIMIT_REPLICA_Y = 100.0
LIMIT_COLUMN_X = 277.6
LIMIT_COLUMN_PITCH = 1.0

# The replica's pin lies under the pass device's replica pad, 1.88 um right
# of its gate pad, once the macro sets the gate pad over the gate pin
REPLICA_X = 130.92


class Router:
    """Straight wires and via stacks in the top cell."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.cell = sheet.top

    def horizontal(self, layer, x1, x2, y, width=SIGNAL):
        self.sheet.box(self.cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vertical(self, layer, x, y1, y2, width=SIGNAL):
        self.sheet.box(self.cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def riser(self, pin, layer, to_y, width=SIGNAL, landing=None):
        """Lift a Metal2 pad to layer and run it along y to to_y.

        landing gives the via array (columns, rows) onto a Metal3 track at to_y.
        """
        x, y = centre(pin)
        self.via("Metal2", layer, x, y)
        self.vertical(layer, x, y, to_y, width)
        if landing:
            self.via("Metal3", "Metal4", x, to_y, *landing)
        return x

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """Stack vias, with landings on the metals between large enough for their least area."""
        self.sheet.via(self.cell, bottom, top, x, y, columns, rows)
        metals = parts.METALS[parts.METALS.index(bottom) + 1:parts.METALS.index(top)]
        for metal in metals:
            self.sheet.box(self.cell, metal, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)


def place(sheet, group, origin):
    """Place a drawn group at origin and return its pins and outline in core coordinates."""
    cell, pins = group
    x, y = origin
    outline = sheet.place(sheet.top, cell, x, y)
    moved = {}
    for net, (layer, (x1, y1, x2, y2)) in pins.items():
        moved[net] = (layer, (x1 + x, y1 + y, x2 + x, y2 + y))
    return moved, outline


def channel_order(nets, left_y, right_y):
    """Order the channel's columns so that no left stub meets another net's right stub.

    A net whose left pad lies within a stub's width and space of another
    net's right pad takes the column west of it, where its stub ends first.
    """
    near = SIGNAL + 0.21
    after = {net: {other for other in nets if other != net and abs(left_y[net] - right_y[other]) < near}
             for net in nets}
    order = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and not any(
            net in after[other] for other in nets if other not in order)]
        if not ready:
            raise ValueError("the channel's stubs cannot be ordered")
        order.append(ready[0])
    return order


def centre(pin):
    _, (x1, y1, x2, y2) = pin
    return (x1 + x2) / 2, (y1 + y2) / 2


def draw(sheet):
    route = Router(sheet)

    # Place the groups
    selector, _ = place(sheet, output_select.draw(sheet), SELECT)
    string, _ = place(sheet, divider.draw(sheet), DIVIDER)
    amplifier, _ = place(sheet, ota.draw(sheet), OTA)
    follower, _ = place(sheet, buffer.draw_buffer(sheet), BUFFER)
    reference, reference_outline = place(sheet, bias.draw(sheet), BIAS)
    miller, miller_outline = place(sheet, buffer.draw_miller(sheet), MILLER)
    filter_cap, filter_cap_outline = place(sheet, buffer.draw_filter(sheet), FILTER)
    protection, protection_outline = place(sheet, limit.draw(sheet), LIMIT)

    # Join the taps across the channel: Metal2 out of each pad, a Metal3 column between
    ends = {f"tap{tap}": f"tap{tap}" for tap in divider.TAPS}
    ends["fb"] = "fb_select"
    columns = channel_order(list(ends), {net: centre(selector[net])[1] for net in ends},
                            {net: centre(string[key])[1] for net, key in ends.items()})
    for index, net in enumerate(columns):
        x = TAP_COLUMN_X + index * TAP_COLUMN_PITCH
        start_x, start_y = centre(selector[net])
        end_x, end_y = centre(string[ends[net]])
        route.horizontal("Metal2", start_x, x, start_y)
        if net == "fb":
            route.via("Metal2", "Metal4", x, start_y)
            route.vertical("Metal4", x, end_y, start_y)
            route.via("Metal2", "Metal4", x, end_y)
        else:
            route.via("Metal2", "Metal3", x, start_y)
            route.vertical("Metal3", x, start_y, end_y)
            route.via("Metal2", "Metal3", x, end_y)
        route.horizontal("Metal2", x, end_x, end_y)

    # Step fb up from the divider's bottom edge to the OTA's inp
    fb_x, fb_y = centre(string["fb"])
    inp_x, inp_y = centre(amplifier["inp"])
    route.horizontal("Metal2", fb_x, FB_JOG_X, fb_y)
    route.vertical("Metal2", FB_JOG_X, fb_y, inp_y)
    route.horizontal("Metal2", FB_JOG_X, inp_x, inp_y)

    # Take vref and vsense down to the bottom edge
    x, y = centre(amplifier["inn"])
    route.via("Metal2", "Metal4", x, y)
    route.vertical("Metal4", x, 0.0, y)
    vref_pin = ("Metal4", (x - SIGNAL / 2, 0.0, x + SIGNAL / 2, 1.0))
    x, y = centre(string["vsense"])
    route.via("Metal2", "Metal4", x, y)
    route.vertical("Metal4", x, 0.0, y)
    vsense_pin = ("Metal4", (x - SIGNAL / 2, 0.0, x + SIGNAL / 2, 1.0))

    # Collect gnd on a Metal3 bus along the bottom edge
    core_right = protection_outline.right
    cf_gnd_x, cf_gnd_y = centre(filter_cap["gnd"])
    select_gnd_x, select_gnd_y = centre(selector["gnd"])
    limit_gnd_x, limit_gnd_y = centre(protection["gnd"])
    route.horizontal("Metal3", select_gnd_x, limit_gnd_x, GND_BUS_Y, POWER)
    route.via("Metal2", "Metal3", limit_gnd_x, limit_gnd_y)
    route.vertical("Metal3", limit_gnd_x, GND_BUS_Y, limit_gnd_y, 1.0)
    route.via("Metal2", "Metal3", select_gnd_x, select_gnd_y)
    x, y = centre(string["gnd"])
    sheet.box(sheet.top, "Metal2", x, y - 0.5, GND_DROP_X + 0.5, y + 0.5)
    route.via("Metal2", "Metal4", GND_DROP_X, y)
    route.vertical("Metal4", GND_DROP_X, GND_BUS_Y, y, 1.0)
    route.via("Metal3", "Metal4", GND_DROP_X, GND_BUS_Y, 2, 2)
    route.riser(amplifier["gnd"], "Metal3", GND_BUS_Y, 1.0)
    route.riser(follower["gnd"], "Metal4", GND_BUS_Y, 1.0, (2, 2))
    x, y = centre(reference["gnd"])
    route.via("Metal2", "Metal3", x, y, 2, 1)
    gnd_pin = ("Metal3", (select_gnd_x - POWER / 2, GND_BUS_Y - POWER / 2, select_gnd_x + POWER / 2,
                          GND_BUS_Y + POWER / 2))

    # Drop Cf's bottom plate to the bus over the bias
    route.via("Metal3", "Metal4", cf_gnd_x, GND_BUS_Y, 2, 2)
    route.vertical("Metal4", cf_gnd_x, GND_BUS_Y, cf_gnd_y, 1.0)

    # Run the filter node under Cc to Cf's top plate
    # The buffer's filter pin sits level with the ea and vout taps of Cc, so the
    # route steps up on Metal4 before it turns east.
    x, y = centre(follower["filter"])
    filter_x, filter_y = centre(filter_cap["filter"])
    route.horizontal("Metal3", x, FILTER_JOG_X, y)
    route.via("Metal3", "Metal4", FILTER_JOG_X, y)
    route.vertical("Metal4", FILTER_JOG_X, y, filter_y)
    route.via("Metal3", "Metal4", FILTER_JOG_X, filter_y)
    route.horizontal("Metal3", FILTER_JOG_X, filter_x, filter_y)

    # Feed vin from a rail above the buffer, with its pin at the top edge
    top = max(miller_outline.top, filter_cap_outline.top)
    route.horizontal("Metal3", centre(follower["vin"])[0], VIN_TRUNK_X, VIN_RAIL_Y, POWER)
    route.riser(follower["vin"], "Metal3", VIN_RAIL_Y, 1.0)
    route.riser(amplifier["vin"], "Metal4", VIN_RAIL_Y, 1.0, (2, 2))
    x, y = centre(reference["vin"])
    route.via("Metal2", "Metal3", x, y)
    route.horizontal("Metal3", VIN_TRUNK_X, x, BIAS_VIN_Y, 1.0)
    route.vertical("Metal3", x, BIAS_VIN_Y, y, 1.0)
    route.vertical("Metal4", VIN_TRUNK_X, BIAS_VIN_Y, top, POWER)
    route.via("Metal3", "Metal4", VIN_TRUNK_X, BIAS_VIN_Y, 2, 2)
    route.via("Metal3", "Metal4", VIN_TRUNK_X, VIN_RAIL_Y, 2, 2)
    vin_pin = ("Metal4", (VIN_TRUNK_X - POWER / 2, top - 1.0, VIN_TRUNK_X + POWER / 2, top))

    # Bias lines: a Metal4 trunk each, tapped on Metal3 by the OTA, buffer and bias
    for net, trunk, track in (("vbp", VBP_TRUNK_X, VBP_TRACK_Y), ("ready", READY_TRUNK_X, READY_TRACK_Y)):
        source_x, source_y = centre(reference[net])
        route.via("Metal2", "Metal3", source_x, source_y)
        route.horizontal("Metal3", trunk, source_x, source_y)
        x, y = centre(amplifier[net])
        route.via("Metal2", "Metal3", x, y)
        route.horizontal("Metal3", trunk, x, y)
        x = route.riser(follower[net], "Metal4", track, landing=(1, 1))
        route.horizontal("Metal3", x, trunk, track)
        low = min(source_y, centre(amplifier[net])[1])
        route.vertical("Metal4", trunk, low, track)
        for tap in (source_y, centre(amplifier[net])[1], track):
            route.via("Metal3", "Metal4", trunk, tap)

    # Feed the select block from above the divider: vbp off its trunk, vin off the vin trunk
    for net, trunk, track in (("vbp", VBP_TRUNK_X, SELECT_VBP_Y), ("vin", VIN_TRUNK_X, SELECT_VIN_Y)):
        x = route.riser(selector[net], "Metal4", track, landing=(1, 1))
        route.horizontal("Metal3", x, trunk, track)
        route.via("Metal3", "Metal4", trunk, track)
    route.vertical("Metal4", VBP_TRUNK_X, VBP_TRACK_Y, SELECT_VBP_Y)

    # ea: OTA output up to the buffer's input and across to Cc
    out_x = route.riser(amplifier["out"], "Metal4", EA_TRACK_Y, landing=(1, 1))
    x = route.riser(follower["in"], "Metal4", EA_TRACK_Y, landing=(1, 1))
    route.horizontal("Metal3", x, out_x, EA_TRACK_Y)
    route.via("Metal3", "Metal4", out_x, EA_MILLER_Y)
    x, y = centre(miller["ea"])
    route.horizontal("Metal3", out_x, x, EA_MILLER_Y)
    route.via("Metal2", "Metal3", x, EA_MILLER_Y)
    route.vertical("Metal2", x, EA_MILLER_Y, y)

    # gate up to the top edge, vout from Cc to the right edge
    x = route.riser(follower["out"], "Metal4", top)
    gate_pin = ("Metal4", (x - SIGNAL / 2, top - 1.0, x + SIGNAL / 2, top))
    x, y = centre(miller["vout"])
    route.vertical("Metal2", x, EA_MILLER_Y, y)
    route.via("Metal2", "Metal3", x, EA_MILLER_Y)
    route.horizontal("Metal3", x, core_right, EA_MILLER_Y)
    vout_pin = ("Metal3", (core_right - 1.0, EA_MILLER_Y - SIGNAL / 2, core_right, EA_MILLER_Y + SIGNAL / 2))

    # Bring vbp, vin, ea, gate and the replica's drain to the limit
    tracks = {
        "vbp": (centre(reference["vbp"])[0], centre(reference["vbp"])[1], SIGNAL),
        "vin": (centre(reference["vin"])[0], BIAS_VIN_Y, 1.0),
        "ea": (out_x, LIMIT_EA_Y, SIGNAL),
        "gate": (centre(follower["out"])[0], LIMIT_GATE_Y, SIGNAL),
        "replica": (REPLICA_X, LIMIT_REPLICA_Y, SIGNAL),
    }
    route.via("Metal3", "Metal4", out_x, LIMIT_EA_Y)
    route.via("Metal3", "Metal4", centre(follower["out"])[0], LIMIT_GATE_Y)
    route.vertical("Metal4", REPLICA_X, LIMIT_REPLICA_Y, top)
    route.via("Metal3", "Metal4", REPLICA_X, LIMIT_REPLICA_Y)
    replica_pin = ("Metal4", (REPLICA_X - SIGNAL / 2, top - 1.0, REPLICA_X + SIGNAL / 2, top))
    for index, (net, (start_x, track_y, width)) in enumerate(tracks.items()):
        column_x = LIMIT_COLUMN_X + index * LIMIT_COLUMN_PITCH
        pad_x, pad_y = centre(protection[net])
        route.horizontal("Metal3", start_x, column_x, track_y, width)
        route.via("Metal3", "Metal4", column_x, track_y)
        route.vertical("Metal4", column_x, track_y, pad_y)
        route.via("Metal3", "Metal4", column_x, pad_y)
        route.horizontal("Metal3", column_x, pad_x, pad_y)
        route.via("Metal2", "Metal3", pad_x, pad_y)

    ports = {"vin": vin_pin, "vref": vref_pin, "vsense": vsense_pin, "vout": vout_pin, "gate": gate_pin,
             "replica": replica_pin, "gnd": gnd_pin}
    for bit in range(3):
        ports[f"vsel{bit}"] = selector[f"vsel{bit}"]
    probes = {"ea": amplifier["out"], "fb": string["fb"], "vbp": reference["vbp"], "vres": reference["vres"]}
    return ports, probes


def label(sheet, net, pin):
    """Label a net on its pin, drawing the pin's metal in the top cell."""
    layer, (x1, y1, x2, y2) = pin
    sheet.box(sheet.top, layer, x1, y1, x2, y2)
    sheet.label(layer, net, (x1 + x2) / 2, (y1 + y2) / 2)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join("build", "gds", f"{NAME}.gds")
    sheet = parts.Sheet(NAME)
    ports, probes = draw(sheet)
    for net, pin in {**ports, **probes}.items():
        label(sheet, net, pin)
    sheet.save(path)
    size = sheet.top.dbbox()
    print(f"{NAME}: {size.width():.1f} x {size.height():.1f} um, wrote {path}")


if __name__ == "__main__":
    main(sys.argv)
