"""Tuning curves and the lock transient, from the run folders that signoff sim leaves."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import parse_delay_table  # noqa: E402

FIGURE = dict(figsize=(6.0, 3.6), dpi=100)


def tuning_curves(points_file, output, label):
    points = parse_delay_table(Path(points_file).read_text()).points
    figure, axis = plt.subplots(**FIGURE)
    for band in np.unique(points[:, 0]).astype(int):
        rows = points[points[:, 0] == band]
        rows = rows[np.argsort(rows[:, 1])]
        axis.plot(rows[:, 1], 1e6 / (8 * rows[:, 2]), marker="o", markersize=3, label=f"band {band}")
    axis.axhspan(300, 600, color="grey", alpha=0.12, linewidth=0)
    axis.set_xlabel("vctl (V)")
    axis.set_ylabel("lock frequency 1/(8 t_d) (MHz)")
    axis.set_title(f"Delay line tuning, {label}", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def lock_transient(trace_file, output, label):
    rows = np.genfromtxt(trace_file, delimiter=",", names=True)
    figure, (error_axis, vctl_axis) = plt.subplots(2, 1, sharex=True, **FIGURE)
    cycle = rows["cycle_from_release"]
    error_axis.plot(cycle, rows["rising_error_ps"], label="rising edge", linewidth=1)
    error_axis.plot(cycle, rows["falling_error_ps"], label="falling edge", linewidth=1)
    error_axis.set_ylabel("stage-4 error (ps)")
    error_axis.grid(alpha=0.3)
    error_axis.legend(fontsize=7)
    error_axis.set_title(f"Lock from preset and band step, {label}", fontsize=10)
    vctl_axis.plot(cycle, rows["vctl_v"], color="black", linewidth=1)
    vctl_axis.set_ylabel("vctl (V)")
    vctl_axis.set_xlabel("reference cycles from the release of vctl")
    vctl_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--points", required=True, help="dline_points.txt of a dline run")
    parser.add_argument("--trace", required=True, help="lock_trace.csv of a loop run")
    parser.add_argument("--label", default="typical corner, schematic")
    options = parser.parse_args()
    here = Path(__file__).resolve().parent
    tuning_curves(options.points, here / "tuning_curves.png", options.label)
    lock_transient(options.trace, here / "lock_transient.png", options.label + ", 600 MHz")


if __name__ == "__main__":
    main()
