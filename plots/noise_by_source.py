"""Random jitter by block at 300 and 600 MHz, from the noise bench's estimate in a sign-off run.

    python3 plots/noise_by_source.py build/signoff/levee_strobe/spec --run "the run" --output plots/noise_by_source.png
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("typical", "slow", "fast")
RATES_MHZ = (300, 600)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RATE_LINE = re.compile(rf"^\s*(\d+) MHz, band (\d), vctl ({NUMBER}) V: ({NUMBER}) ps rms \(([^)]*)\)\s*$", re.M)
SHARE = re.compile(rf"^(\w+) ({NUMBER})$")


class NoiseLogError(ValueError):
    pass


def rate_lines(text):
    """Total and each block's jitter, in ps rms, at each rate of one noise bench log."""
    found = {}
    for rate, _, _, total, shares in RATE_LINE.findall(text):
        blocks = {}
        for part in shares.removesuffix(" ps").split(", "):
            match = SHARE.match(part.strip())
            if not match:
                raise NoiseLogError(f"unreadable share {part!r} at {rate} MHz")
            blocks[match.group(1)] = float(match.group(2))
        total = float(total)
        if abs(np.sqrt(sum(value ** 2 for value in blocks.values())) - total) > 0.01 * total + 0.002:
            raise NoiseLogError(f"the blocks at {rate} MHz do not add up in power to {total} ps")
        found[int(rate)] = (total, blocks)
    missing = [rate for rate in RATES_MHZ if rate not in found]
    if missing:
        raise NoiseLogError(f"no estimate at {', '.join(map(str, missing))} MHz")
    return found


def corner_logs(spec):
    logs = {}
    for corner in CORNERS:
        path = Path(spec) / "noise" / corner / "command.log"
        if path.exists():
            logs[corner] = rate_lines(path.read_text())
    if not logs:
        raise NoiseLogError(f"no noise bench log under {spec}")
    return logs


def plot(logs, output, run):
    blocks = sorted({block for rates in logs.values() for _, shares in rates.values() for block in shares})
    figure, axes = plt.subplots(1, len(RATES_MHZ), sharey=True, figsize=(7.2, 3.4), dpi=100)
    width = 0.8 / len(logs)
    positions = np.arange(len(blocks))
    for axis, rate in zip(axes, RATES_MHZ):
        for index, (corner, rates) in enumerate(logs.items()):
            total, shares = rates[rate]
            axis.bar(positions + (index - (len(logs) - 1) / 2) * width, [shares.get(block, 0.0) for block in blocks],
                     width, label=f"{corner}, {total:.2f} ps in all")
        axis.set_xticks(positions, [block.replace("_", " ") for block in blocks], rotation=35, ha="right", fontsize=7)
        axis.set_title(f"{rate} MHz", fontsize=9)
        axis.grid(axis="y", alpha=0.3)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("random jitter (ps rms)")
    figure.suptitle("Random jitter by block, an estimate from .noise and simulated sensitivities", fontsize=9)
    figure.text(0.01, 0.01, f"from {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="random jitter by block from the noise bench's logs")
    parser.add_argument("spec", help="the spec folder of a sign-off run, holding noise/CORNER/command.log")
    parser.add_argument("--run", required=True, help="the run, as the plot names it")
    parser.add_argument("--output", default="plots/noise_by_source.png")
    options = parser.parse_args(arguments)
    plot(corner_logs(options.spec), options.output, options.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
