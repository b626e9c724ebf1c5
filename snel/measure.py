"""Transient figures of the SNEL benches."""

import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_columns(path):
    """Read a wrdata file with its header 'time v(vout)' or 'time v(vout) v(level)', as (header, table)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(header) not in (2, 3) or header[0] != "time" or header[2:] not in ([], ["v(level)"]):
        raise MeasureError(f"{path}: expected a header 'time NAME' or 'time NAME v(level)', "
                           f"found {' '.join(header) or 'nothing'}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row is not {len(header)} numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 3:
        raise MeasureError(f"{path}: expected at least three rows of {len(header)} numbers")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time must rise and every value must be finite")
    return header, table


def read_waveform(path):
    """Read the first waveform of a wrdata file, as (time, value)."""
    _, table = read_columns(path)
    return table[:, 0], table[:, 1]


def read_level(path):
    """Read the exact output level of the bench's code, which the deck writes beside vout, as (time, level)."""
    header, table = read_columns(path)
    if len(header) != 3:
        raise MeasureError(f"{path}: holds no v(level) column")
    return table[:, 0], table[:, 2]


def value_at(time, value, moment):
    """Interpolate the waveform at one moment inside it."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the waveform, {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(moment, time, value))


def settle_time(time, value, start, stop, band, level=None):
    """Time from start until the value stays within band of level (default: its value at stop).

    A value still outside the band at stop never settled, and gives the whole window, stop - start.
    """
    if not start < stop:
        raise MeasureError("the window must end after it starts")
    if level is None:
        level = value_at(time, value, stop)
    value_at(time, value, start)
    inside = (time >= start) & (time <= stop)
    times, values = time[inside], value[inside]
    outside = np.nonzero(np.abs(values - level) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return float(stop - start)

    # interpolate where the band edge is crossed
    edge = level + math.copysign(band, values[last] - level)
    before, after = values[last], values[last + 1]
    share = (edge - before) / (after - before) if after != before else 0.0
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def excursion(time, value, start, stop):
    """Largest drop below and rise above the level at start, within start to stop."""
    level = value_at(time, value, start)
    value_at(time, value, stop)
    inside = (time >= start) & (time <= stop)
    return float(level - value[inside].min()), float(value[inside].max() - level)


def step_figures(path, up, down, stop, fraction):
    """Under- and overshoot over both edges, and each edge's settling time to fraction of the code's level."""
    time, value = read_waveform(path)
    band = fraction * value_at(*read_level(path), stop)
    drops, rises = zip(excursion(time, value, up, down), excursion(time, value, down, stop))
    return {
        "undershoot_mv": 1e3 * max(drops),
        "overshoot_mv": 1e3 * max(rises),
        "settle_up_us": 1e6 * settle_time(time, value, up, down, band),
        "settle_down_us": 1e6 * settle_time(time, value, down, stop, band),
    }


def deviation(time, value, start, stop):
    """Largest distance from the level at stop, within start to stop."""
    level = value_at(time, value, stop)
    value_at(time, value, start)
    inside = (time >= start) & (time <= stop)
    return float(np.abs(value[inside] - level).max())


def line_figures(path, windows, band):
    """Worst deviation from the settled level and worst settling time over the edges' windows."""
    time, value = read_waveform(path)
    if not windows:
        raise MeasureError("no edge window given")
    return {
        "dev_mv": 1e3 * max(deviation(time, value, start, stop) for start, stop in windows),
        "settle_us": 1e6 * max(settle_time(time, value, start, stop, band) for start, stop in windows),
    }


def startup_figures(path, stop, fraction):
    """Time from the start of the input ramp until the output stays within fraction of the code's level."""
    time, value = read_waveform(path)
    level = value_at(*read_level(path), stop)
    return {"settle_us": 1e6 * settle_time(time, value, time[0], stop, fraction * level, level)}


def change_figures(path, windows, fraction):
    """Excursions past the old and new settled levels after each code change, and the settling times.

    A window runs from one change of code to the next. Its under- and
    overshoot are how far vout leaves the range between the level at the
    window's start and the level that it settles to, so a step down is
    judged for undershoot against the new code and for a kick upwards
    against the old one. Settling is to fraction of the new code's level,
    and is given for the steps down and up apart.
    """
    time, value = read_waveform(path)
    level_time, level = read_level(path)
    if not windows:
        raise MeasureError("no code change window given")
    drops, rises, settles = [], [], {"down": [], "up": []}
    for start, stop in windows:
        old, new = value_at(level_time, level, start), value_at(level_time, level, stop)
        if old == new:
            raise MeasureError(f"the code does not change at {start:g} s")
        first, last = value_at(time, value, start), value_at(time, value, stop)
        inside = (time >= start) & (time <= stop)
        drops.append(min(first, last) - value[inside].min())
        rises.append(value[inside].max() - max(first, last))
        band = fraction * new
        settles["down" if new < old else "up"].append(settle_time(time, value, start, stop, band))
    figures = {"undershoot_mv": 1e3 * max(drops), "overshoot_mv": 1e3 * max(rises)}
    for direction, found in settles.items():
        if found:
            figures[f"settle_{direction}_us"] = 1e6 * max(found)
    return figures


def short_figures(path, start, stop, fraction):
    """Current into the short at stop, and the time from start until it stays within fraction of that current."""
    time, current = read_waveform(path)
    final = value_at(time, current, stop)
    if final <= 0:
        raise MeasureError(f"{path}: no current flows into the short at {stop:g} s")
    return {
        "current_ma": final,
        "settle_us": 1e6 * settle_time(time, current, start, stop, fraction * final, final),
    }


def release_figures(path, window, fast, fraction):
    """Rise of vout above the code's level after each opening of the short, and its settling to fraction of that level.

    The window's opening has the bench's slow edges and gives overshoot_mv and
    settle_us; the fast one gives fast_overshoot_mv and fast_settle_us. A vout
    that stays under the code's level rises by zero.
    """
    time, value = read_waveform(path)
    level_time, level = read_level(path)
    figures = {}
    for prefix, (start, stop) in (("", window), ("fast_", fast)):
        code = value_at(level_time, level, stop)
        value_at(time, value, start)
        value_at(time, value, stop)
        inside = (time >= start) & (time <= stop)
        figures[f"{prefix}overshoot_mv"] = 1e3 * max(float(value[inside].max()) - code, 0.0)
        figures[f"{prefix}settle_us"] = 1e6 * settle_time(time, value, start, stop, fraction * code, code)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    kinds = parser.add_subparsers(dest="kind", required=True)
    step = kinds.add_parser("step")
    step.add_argument("path")
    step.add_argument("--up", type=float, required=True)
    step.add_argument("--down", type=float, required=True)
    step.add_argument("--stop", type=float, required=True)
    step.add_argument("--fraction", type=float, required=True)
    startup = kinds.add_parser("startup")
    startup.add_argument("path")
    startup.add_argument("--stop", type=float, required=True)
    startup.add_argument("--fraction", type=float, required=True)
    line = kinds.add_parser("line")
    line.add_argument("path")
    line.add_argument("--window", type=float, nargs=2, action="append", required=True, metavar=("START", "STOP"))
    line.add_argument("--band", type=float, required=True)
    change = kinds.add_parser("change")
    change.add_argument("path")
    change.add_argument("--window", type=float, nargs=2, action="append", required=True, metavar=("START", "STOP"))
    change.add_argument("--fraction", type=float, required=True)
    short = kinds.add_parser("short")
    short.add_argument("path")
    short.add_argument("--start", type=float, required=True)
    short.add_argument("--stop", type=float, required=True)
    short.add_argument("--fraction", type=float, required=True)
    release = kinds.add_parser("release")
    release.add_argument("path")
    release.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    release.add_argument("--fast", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    release.add_argument("--fraction", type=float, required=True)
    options = parser.parse_args(arguments)

    try:
        if options.kind == "step":
            figures = step_figures(options.path, options.up, options.down, options.stop, options.fraction)
        elif options.kind == "line":
            figures = line_figures(options.path, options.window, options.band)
        elif options.kind == "change":
            figures = change_figures(options.path, options.window, options.fraction)
        elif options.kind == "short":
            figures = short_figures(options.path, options.start, options.stop, options.fraction)
        elif options.kind == "release":
            figures = release_figures(options.path, options.window, options.fast, options.fraction)
        else:
            figures = startup_figures(options.path, options.stop, options.fraction)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
