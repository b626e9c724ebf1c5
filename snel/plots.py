"""Plots of the SNEL benches at tt for the README."""

import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from snel.measure import MeasureError, read_waveform


def read_table(path, columns):
    """Read a wrdata table with a header of the given width."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns")
    return table


def netlist_kind(runs):
    """Say whether the runs simulated the extracted core or the schematic, from their values table."""
    try:
        with open(f"{runs}/values.csv") as handle:
            labels = {line.rstrip().rsplit(",", 1)[-1] for line in list(handle)[1:]}
    except OSError as error:
        raise MeasureError(f"cannot read the values table of {runs}: {error}") from None
    if not labels:
        raise MeasureError(f"{runs}/values.csv holds no figures")
    return "extracted core" if labels <= {"configured", "layout"} else "schematic"


def loop_plot(runs, target, kind):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    folders = sorted(glob.glob(f"{runs}/loop/tt_iload_*"), key=lambda name: float(name.rsplit("_", 1)[1]))
    if not folders:
        raise MeasureError(f"no loop runs at tt under {runs}")

    # draw each load
    for folder in folders:
        table = read_table(f"{folder}/loop.txt", 3)
        label = f"{1e3 * float(folder.rsplit('_', 1)[1]):g} mA"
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
    gain_axis.set_title(f"Loop gain at tt, {kind}")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def step_plot(runs, target, kind):
    time, value = read_waveform(f"{runs}/step/tt/step.txt")
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(1e6 * time, value)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title(f"Load step 0.1 to 5 mA and back at tt, {kind}")
    axis.set_xlim(10, 80)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of a signoff sim of loop and step")
    parser.add_argument("target", help="folder for the PNG files")
    options = parser.parse_args(arguments)

    try:
        os.makedirs(options.target, exist_ok=True)
        kind = netlist_kind(options.runs)
        loop_plot(options.runs, f"{options.target}/loop_gain_tt.png", kind)
        print(f"wrote {options.target}/loop_gain_tt.png")
        step_plot(options.runs, f"{options.target}/load_step_tt.png", kind)
        print(f"wrote {options.target}/load_step_tt.png")
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
