"""Plots of the SNEL benches for the README and the datasheet."""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from snel.measure import MeasureError, read_level, read_waveform
from snel.sweep import CONDITIONS, SweepError, load_config, netlist_label

CONDITION = re.compile(rf"_({CONDITIONS})_([-+]?[\d.]+(?:e[-+]?\d+)?)")


def read_table(path, columns):
    """Read a wrdata table with a header of the given width."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: every value must be finite")
    return table


def netlist_kind(runs):
    """Say whether the runs simulated the extracted core, the schematic or both, from their values table."""
    try:
        with open(f"{runs}/values.csv", newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read the values table of {runs}: {error}") from None
    if not records:
        raise MeasureError(f"{runs}/values.csv holds no figures")
    label = netlist_label(records)
    return "extracted core" if label == "extracted" else label


def bench_runs(root, bench):
    """The spec folder of the signoff sim that make plots runs for one bench."""
    runs = os.path.join(root, bench, "spec")
    if not os.path.isdir(os.path.join(runs, bench)):
        raise MeasureError(f"no {bench} runs under {runs}: run make plots")
    return runs


def run_folders(runs, bench, corner):
    """The run folders of a bench at one corner, as (conditions, folder) pairs in name order.

    A folder whose name does not read as this corner and its conditions belongs to another corner.
    """
    folder = os.path.join(runs, bench)
    if not os.path.isdir(folder):
        raise MeasureError(f"no {bench} runs under {runs}: run make plots")
    found = []
    for name in sorted(os.listdir(folder)):
        rest = name[len(corner):] if name.startswith(corner) else None
        if rest is None or "".join(match.group(0) for match in CONDITION.finditer(rest)) != rest:
            continue
        conditions = {key: float(value) for key, value in CONDITION.findall(rest)}
        found.append((conditions, os.path.join(folder, name)))
    if not found:
        raise MeasureError(f"no {bench} runs at {corner} under {folder}: run make plots")
    return found


def loaded_run(runs, bench, corner, load):
    """The one run folder of a bench at a corner and load."""
    folders = [folder for conditions, folder in run_folders(runs, bench, corner)
               if np.isclose(conditions.get("iload", np.nan), load)]
    if len(folders) != 1:
        raise MeasureError(f"expected one {bench} run at {corner} and {1e3 * load:g} mA, found {len(folders)}")
    return folders[0]


def corner_words(corners, name):
    """Describe a corner of the configuration, as ff_hot (ff, 3.6 V, 125 C)."""
    for corner in corners:
        if corner["name"] == name:
            return f"{name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"
    raise MeasureError(f"the configuration has no corner {name}")


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)
    print(f"wrote {target}", flush=True)


def loop_plot(root, corner, corners, target):
    runs = bench_runs(root, "loop")
    folders = sorted(run_folders(runs, "loop", corner), key=lambda pair: pair[0].get("iload", 0))
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))

    # draw each load
    for conditions, folder in folders:
        table = read_table(f"{folder}/loop.txt", 3)
        label = f"{1e3 * conditions['iload']:g} mA"
        gain_axis.semilogx(table[:, 0], table[:, 1], label=label)
        phase_axis.semilogx(table[:, 0], table[:, 2], label=label)

    gain_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.axhline(-135, color="grey", linewidth=0.5, linestyle="--")
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_xlim(1e2, 1e9)
    gain_axis.set_ylim(-60, 110)
    gain_axis.legend(loc="upper right", fontsize="small")
    gain_axis.set_title(f"Loop gain at {corner_words(corners, corner)}, {netlist_kind(runs)}", fontsize="medium")
    save(figure, target)


def psrr_plot(root, names, load, corners, target):
    runs = bench_runs(root, "psrr")
    figure, axis = plt.subplots(figsize=(6, 3.5))

    # draw each corner at the load
    for corner in names:
        table = read_table(f"{loaded_run(runs, 'psrr', corner, load)}/psrr.txt", 2)
        axis.semilogx(table[:, 0], table[:, 1], label=corner_words(corners, corner))

    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(loc="upper right", fontsize="small")
    axis.set_title(f"Supply rejection at {1e3 * load:g} mA, {netlist_kind(runs)}", fontsize="medium")
    save(figure, target)


def step_plot(root, corner, corners, target):
    runs = bench_runs(root, "step")
    folders = run_folders(runs, "step", corner)
    if len(folders) != 1:
        raise MeasureError(f"expected one step run at {corner}, found {len(folders)}")
    folder = folders[0][1]
    time, value = read_waveform(f"{folder}/step.txt")
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(1e6 * time, value)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title(f"Load step 0.1 to 5 mA and back at {corner_words(corners, corner)}, {netlist_kind(runs)}",
                   fontsize="medium")
    axis.set_xlim(10, 80)
    save(figure, target)


def line_plot(root, corner, load, corners, target):
    runs = bench_runs(root, "line")
    time, value = read_waveform(f"{loaded_run(runs, 'line', corner, load)}/line.txt")
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(1e6 * time, value)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title(f"Line steps at {corner_words(corners, corner)}, {1e3 * load:g} mA, {netlist_kind(runs)}",
                   fontsize="medium")
    axis.set_xlim(10, 220)
    save(figure, target)


def startup_plot(root, corner, corners, target):
    runs = bench_runs(root, "startup")
    folders = sorted(run_folders(runs, "startup", corner),
                     key=lambda pair: (pair[0].get("vdd", 0), pair[0].get("iload", 0)))
    figure, (input_axis, output_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    styles = {}

    # draw each supply and load
    for conditions, folder in folders:
        input_time, input_value = read_waveform(f"{folder}/startup_vin.txt")
        time, value = read_waveform(f"{folder}/startup.txt")
        color = styles.setdefault(conditions["vdd"], f"C{len(styles)}")
        line = "-" if conditions["iload"] == min(c["iload"] for c, _ in folders) else "--"
        input_axis.plot(1e6 * input_time, input_value, color=color, linestyle=line)
        output_axis.plot(1e6 * time, value, color=color, linestyle=line,
                         label=f"{conditions['vdd']:g} V, {1e3 * conditions['iload']:g} mA")

    input_axis.set_ylabel("vin (V)")
    output_axis.set_ylabel("vout (V)")
    output_axis.set_xlabel("time (us)")
    output_axis.set_xlim(0, 30)
    output_axis.legend(loc="lower right", fontsize="small")
    temperature = {conditions.get("temp") for conditions, _ in folders}
    at = f"{corner}, {temperature.pop():g} C" if len(temperature) == 1 and None not in temperature else corner
    input_axis.set_title(f"Start-up with a 10 us input ramp at {at}, {netlist_kind(runs)}", fontsize="medium")
    save(figure, target)


def change_plot(root, corner, code, corners, target):
    runs = bench_runs(root, "change")
    folders = sorted(((conditions, folder) for conditions, folder in run_folders(runs, "change", corner)
                      if conditions.get("code") == code), key=lambda pair: pair[0].get("iload", 0))
    if not folders:
        raise MeasureError(f"no change runs at {corner} and code {code:g}: run make plots")
    figure, axis = plt.subplots(figsize=(6, 3))

    # draw each load over the exact level of the code
    for conditions, folder in folders:
        time, value = read_waveform(f"{folder}/change.txt")
        axis.plot(1e6 * time, value, label=f"{1e3 * conditions['iload']:g} mA")
    level_time, level = read_level(f"{folders[0][1]}/change.txt")
    axis.plot(1e6 * level_time, level, color="grey", linestyle=":", label="code")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_xlim(10, 90)
    axis.legend(loc="upper right", fontsize="small")
    axis.set_title(f"Code {int(code):03b} to its partner and back at {corner_words(corners, corner)}, "
                   f"{netlist_kind(runs)}", fontsize="medium")
    save(figure, target)


def error_plot(root, corner, target):
    runs = bench_runs(root, "dc")
    folders = sorted(run_folders(runs, "dc", corner), key=lambda pair: pair[0].get("temp", 27))
    supplies = {conditions.get("vdd") for conditions, _ in folders}
    if len(supplies) != 1 or None in supplies:
        raise MeasureError(f"expected the dc runs at {corner} at one supply, found {supplies}")
    figure, axis = plt.subplots(figsize=(6, 3.5))

    # draw each temperature
    for conditions, folder in folders:
        table = read_table(f"{folder}/dc.txt", 2)
        axis.plot(1e3 * table[:, 0], table[:, 1], label=f"{conditions['temp']:g} C")

    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("vout - 1.2 V (%)")
    axis.legend(loc="best", fontsize="small")
    axis.set_title(f"Output error at {corner}, {supplies.pop():g} V, {netlist_kind(runs)}", fontsize="medium")
    save(figure, target)


def release_plot(root, corner, corners, target):
    runs = bench_runs(root, "release")
    folders = sorted(run_folders(runs, "release", corner), key=lambda pair: pair[0].get("iload", 0))
    figure, (short_axis, output_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))

    # draw the current into the short and vout for each load left on the output
    for conditions, folder in folders:
        time, current = read_waveform(f"{folder}/release_short.txt")
        short_axis.plot(1e6 * time, current)
        time, value = read_waveform(f"{folder}/release.txt")
        output_axis.plot(1e6 * time, value, label=f"{1e3 * conditions['iload']:g} mA left")

    short_axis.set_ylabel("short (mA)")
    output_axis.set_ylabel("vout (V)")
    output_axis.set_xlabel("time (us)")
    output_axis.set_xlim(0, 30)
    output_axis.legend(loc="lower right", fontsize="small")
    short_axis.set_title(f"Short closed and opened with 1 us edges at {corner_words(corners, corner)}, "
                         f"{netlist_kind(runs)}", fontsize="medium")
    save(figure, target)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="the folder that holds one signoff sim output folder per bench")
    parser.add_argument("target", help="folder for the PNG files")
    parser.add_argument("--config", default="signoff/snel.toml")
    parser.add_argument("--loop-corner", default="ff_hot", help="the corner with the least phase margin")
    parser.add_argument("--psrr-corners", default="tt,ss_cold")
    options = parser.parse_args(arguments)

    try:
        os.makedirs(options.target, exist_ok=True)
        corners, _ = load_config(options.config)
        loop_plot(options.root, "tt", corners, f"{options.target}/loop_gain_tt.png")
        loop_plot(options.root, options.loop_corner, corners, f"{options.target}/loop_gain_{options.loop_corner}.png")
        psrr_plot(options.root, options.psrr_corners.split(","), 5e-3, corners, f"{options.target}/psrr_5ma.png")
        step_plot(options.root, "tt", corners, f"{options.target}/load_step_tt.png")
        line_plot(options.root, "ss_cold", 5e-3, corners, f"{options.target}/line_step_ss_cold.png")
        startup_plot(options.root, "tt", corners, f"{options.target}/startup_tt.png")
        error_plot(options.root, "tt", f"{options.target}/vout_error_tt.png")
        change_plot(options.root, "tt", 3, corners, f"{options.target}/code_change_tt.png")
        release_plot(options.root, "tt", corners, f"{options.target}/short_release_tt.png")
    except (MeasureError, SweepError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
