"""Charge of one comparison against the time step: the detector and pump behind the line, as the
model's charge deck drives them, at plain maximum steps and at a tighter truncation-error tolerance."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from benches import model_decks  # noqa: E402
from model import parameters  # noqa: E402

# line band and vctl that put the typical line within about 40 ps of lock at each rate
LINES = {600: (5, 0.68), 300: (1, 0.63)}
ERRORS_PS = (-40, -30, -20, -10, 0, 10, 20, 30, 40)
# the line's delay follows half the period change at 300 MHz, so its points are spread twice as far
SPREAD = {600: 1.0, 300: 2.0}
PUMP_VCTL_V = 0.6
CYCLES_A_POINT = 8.25

# name, steps a cycle for the maximum step, trtol (None keeps the deck's own)
VARIANTS = (("T/50", 50, None), ("T/100", 100, None), ("T/250", 250, None), ("T/500", 500, None),
            ("trtol 1, T/50", 50, 1), ("trtol 1, T/100", 100, 1), ("trtol 0.5, T/50", 50, 0.5))
REFERENCE = "T/500"
PARALLEL_RUNS = 2
FIELDS = ("vctl", "period_ps", "error_ps", "detector_ps", "charge_fc", "lead", "near")


def deck(rate_mhz, steps, trtol):
    band, vctl = LINES[rate_mhz]
    period_ns = 1e3 / rate_mhz
    periods = [period_ns - 2e-3 * error * SPREAD[rate_mhz] for error in ERRORS_PS]
    title, body = model_decks.with_line_circuit(model_decks.deck_file(
        "model_charge.sp", {"POINT_PERIODS": periods, "POINT_HOLDS": [PUMP_VCTL_V] * len(periods)}))
    for name, value in (("LINE_BIT2", band >> 2 & 1), ("LINE_BIT1", band >> 1 & 1), ("LINE_BIT0", band & 1),
                        ("LINE_VCTL", vctl)):
        body = body.replace(name, str(value))
    plain = "  let step = period/50"
    if plain not in body or "tran $&step $&tstop 0 $&step" not in body:
        raise spice.SimulationError("the charge deck no longer sets its step as this bench expects")
    if trtol is None:
        body = body.replace(plain, f"  let step = period/{steps}")
    else:
        body = body.replace(".option method=trap noinit", f".option method=trap noinit trtol={trtol}", 1)
        body = body.replace(plain, f"  let step = period/{steps}\n  let tmax = period/{steps}")
        body = body.replace("tran $&step $&tstop 0 $&step", "tran $&step $&tstop 0 $&tmax")
    return title, body.replace(".endc", "rusage all\n.endc")


def run(job):
    rate, (name, steps, trtol) = job
    folder = spice.work_folder() / f"{rate}mhz_{name.replace(' ', '').replace(',', '_').replace('/', '')}"
    folder.mkdir(parents=True, exist_ok=True)
    log = model_decks.run_deck(folder, "charge", *deck(rate, steps, trtol))
    rows = np.array(parameters.records(log, "charge", FIELDS))
    points = sum(int(line.split()[-1]) for line in log.splitlines() if line.startswith("Transient timepoints"))
    if rows.shape != (len(ERRORS_PS), len(FIELDS)) or points == 0:
        raise spice.SimulationError(f"{rate} MHz, {name}: {len(rows)} of {len(ERRORS_PS)} points, {points} time points")
    return rate, name, rows, points


def zero_error(rows):
    """Error where the straight-line fit of charge against error crosses zero, and its slope."""
    slope, offset = np.polyfit(rows[:, 2], rows[:, 4], 1)
    if not slope > 0:
        raise ValueError("the charge does not rise with the error")
    return -offset / slope, slope


def main():
    jobs = [(rate, variant) for rate in LINES for variant in VARIANTS]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        found = {(rate, name): (rows, points) for rate, name, rows, points in pool.map(run, jobs)}
    for rate in LINES:
        reference, _ = found[(rate, REFERENCE)]
        reference_zero, _ = zero_error(reference)
        band, vctl = LINES[rate]
        print(f"{rate} MHz, line band {band} at vctl {vctl} V, pump held at {PUMP_VCTL_V} V, typical step reference {REFERENCE}")
        for name, _, _ in VARIANTS:
            rows, points = found[(rate, name)]
            zero, slope = zero_error(rows)
            shift = np.abs(rows[:, 4] - reference[:, 4]).max()
            print(f"  {name:16s} {points / (len(ERRORS_PS) * CYCLES_A_POINT):6.1f} points a cycle, zero-charge error "
                  f"{zero:7.2f} ps ({zero - reference_zero:+.2f}), gain {slope * 1e3:4.0f} uA, largest charge "
                  f"change {shift:.2f} fC, charge " + " ".join(f"{value:.2f}" for value in rows[:, 4]) + " fC at "
                  + " ".join(f"{value:.1f}" for value in rows[:, 2]) + " ps")
            key = name.replace(" ", "").replace(",", "_").replace("/", "").replace(".", "p").lower()
            print(f"zero_error_ps_{rate}_{key} = {zero:.3f}")
            print(f"charge_change_fc_{rate}_{key} = {shift:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"convergence bench failed: {error}", file=sys.stderr)
        sys.exit(1)
