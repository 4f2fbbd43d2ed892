"""The lock transient, from the run folder that signoff sim leaves. make fit-report draws the tuning curves."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE = dict(figsize=(6.0, 3.6), dpi=100)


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
    parser.add_argument("--trace", required=True, help="lock_trace.csv of a loop run")
    parser.add_argument("--label", default="typical corner, schematic")
    options = parser.parse_args()
    here = Path(__file__).resolve().parent
    lock_transient(options.trace, here / "lock_transient.png", options.label + ", 600 MHz")


if __name__ == "__main__":
    main()
