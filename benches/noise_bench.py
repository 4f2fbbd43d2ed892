"""Noise bench: the random-jitter estimate at the corner, from the noise decks at the line's bias point
for each rate, on the model's parameters kept for the corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model_decks, spice  # noqa: E402
from model import corners  # noqa: E402
from model.edge import ModelError  # noqa: E402

KEPT_ROW = "kept_model_parameters"


def kept_parameters():
    """The corner and the parameters kept for it at the run's supply; missing or garbled ones raise."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise ModelError("SIGNOFF_VDD is not set")
    return corner, corners.load_at(corner, vdd)


def main():
    folder = spice.work_folder()
    corner, kept = kept_parameters()
    print(f"model parameters: those kept for the {corner} corner in model/corners/{corner}.json, "
          f"which the {KEPT_ROW} row holds within {100 * corners.DRIFT_LIMIT:g} % of those that the model bench "
          f"measures there; the block decks are not run here")

    jitter = model_decks.noise_estimate(folder, kept)
    print("\n".join(jitter.report_lines()))

    print("rj_ps_rms is the worse rate's estimate from .noise and simulated sensitivities, because ngspice "
          "has no periodic noise analysis")
    print(f"rj_ps_rms = {jitter.total_ps:.4f}")
    for block, value in jitter.blocks_ps.items():
        print(f"rj_{block}_ps = {value:.4f}")


def run():
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, TypeError) as error:
        print(f"noise bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
