"""Latch-up tie distance and wide-line spacing of a drawn cell."""

import argparse
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# width above, run above, least space (um)
WIDE_RULES = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}
TIE_LIMIT = 20.0
SEARCH = 10.0


class RuleError(Exception):
    """A layout that cannot be measured."""


def read_top(path):
    """Read a GDS and return its layout and its one top cell."""
    if not os.path.isfile(path):
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def check_netlist(path, cell_name):
    """Require the netlist under simulation to be the extraction of the measured cell."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"cannot read the netlist {path}: {error}") from None
    subcircuits = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt ")]
    if cell_name not in subcircuits:
        raise RuleError(f"the netlist {path} holds no subcircuit {cell_name}, the layout's top cell")


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance(layout, cell):
    """Largest distance from N+ Activ outside an n-well to a contacted substrate tie, in um.

    Found by growing the ties until they cover every N+ area, to 0.01 um.
    """
    activ, psd, nwell = region(layout, cell, ACTIV), region(layout, cell, PSD), region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    if nplus.is_empty():
        return 0.0
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    if ties.is_empty():
        raise RuleError("N+ areas lie outside an n-well but there is no substrate tie")

    def covered(distance):
        grow = int(round(distance / layout.dbu))
        return (nplus - ties.sized(grow, grow, 2)).is_empty()

    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, high * 2
        if high > 1e4:
            raise RuleError("some N+ area lies over 10 mm from every tie")
    while high - low > 0.01:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return round(high, 2)


def wide_line_spaces(layout, cell):
    """Least slack (space - rule) beside wide lines, over every metal and width class.

    Returns (slack, {layer: least space found beside that layer's wide lines}).
    """
    dbu = layout.dbu
    slacks, least = [], {}
    for name, classes in WIDE_RULES.items():
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        edges = metal.edges()
        for width, run, rule in classes:
            half = int(round(width / 2 / dbu)) + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            wide_edges = wide.edges() & edges
            pairs = metal.space_check(int(round((rule + SEARCH) / dbu)), False, db.Metrics.Euclidian, None,
                                      int(round(run / dbu)) + 1, None)
            for pair in pairs.each():
                beside = db.Edges([pair.first, pair.second]) & wide_edges
                if beside.is_empty():
                    continue
                space = pair.distance() * dbu
                slacks.append(space - rule)
                least[name] = min(least.get(name, space), space)
    return least_slack(slacks), least


def least_slack(slacks):
    """The worst (smallest) slack; no wide line gives the search range."""
    return min(slacks, default=SEARCH)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="the simulated netlist, which must hold the layout's top cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = read_top(args.gds)
        if args.netlist:
            check_netlist(args.netlist, cell.name)
        print(f"measuring {cell.name} in {args.gds}", file=sys.stderr)
        distance = tie_distance(layout, cell)
        slack, least = wide_line_spaces(layout, cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"tie_distance_um = {distance:.2f}")
    print(f"wide_space_slack_um = {slack:.3f}")
    for name, space in least.items():
        print(f"{name.lower()}_wide_space_um = {space:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
