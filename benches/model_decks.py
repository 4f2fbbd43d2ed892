"""The model's block decks and the noise decks: ngspice runs at the corner whose logs model.parameters
and model.noise read."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from model import noise  # noqa: E402
from model.edge import Line, LoopParameters  # noqa: E402
from model.parameters import (CHARGE_OFFSETS_PS, CHARGE_RATES_MHZ, CHARGE_VCTL_V, LAG_STEP_MV,  # noqa: E402
                              LINE_POINTS, NEAR_OFFSETS_PS, RATE_POINTS, RATE_RATIOS, RESIDUAL_GROUPS,
                              RESIDUAL_VCTL_V, TAIL_VCTL_V, ParameterError, assemble, records)

BENCHES = spice.ROOT / "benches"
COMPARISON_GRID_PS = 5.0
COMPARISON_HOLD_JUMP = 4
COMPARISON_HOLD_STEP = 2
COMPARISON_STEP_PS = 1e6 / 600 / 250
LAG_BEFORE_NS = 55
LAG_AFTER_NS = 55
LAG_STEPS = 50
PARALLEL_RUNS = 4
LIST_SHIFT = 1000
LAG_LINE = (4, 0.6)


# the line-driven charge deck of the convergence bench measures edges that a line left behind by a
# short period may not give, and prints such a point as failed
MAY_FAIL = {"charge": ("tl", "t4", "tr", "tf")}


def unexpected_error(log, name):
    """The first error line of a log, leaving out failed measures that the deck expects."""
    allowed = next((names for prefix, names in MAY_FAIL.items() if name.startswith(prefix)), ())
    failed = re.compile(r"^\s*error: measure\s+(\w+)", re.I)
    kept = [line for line in log.splitlines() if not ((match := failed.match(line)) and match.group(1) in allowed)]
    match = spice.ERROR.search("\n".join(kept))
    return match.group(0).strip() if match else None


def run_deck(folder, name, title, body):
    """Run one deck in folder on the corner's header and netlist, and return its log."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(os.path.expandvars(spice.deck_text(title, body)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited with {done.returncode}")
    if error := unexpected_error(log, name):
        raise ParameterError(f"{name}: {error}")
    return log


def deck_file(name, replacements=None):
    """Title and body of a committed deck, with its list placeholders filled in.

    ngspice's compose reads a minus sign between two values as a subtraction and makes a scalar
    of one value, so every list is written shifted up by LIST_SHIFT with one spare value at the
    end, and the decks undo both.
    """
    lines = (BENCHES / name).read_text().splitlines()
    body = "\n".join(lines[1:])
    for key, values in (replacements or {}).items():
        body = body.replace(key, " ".join(f"{value + LIST_SHIFT:.12g}" for value in list(values) + [0]))
    return lines[0], body


def with_line_circuit(title_body, klu=False):
    """The line with its bias, receiver, top-level loads and tail sense ahead of a control section.

    The transient decks take KLU, which gave the same delays to the printed digit on the extracted
    line in about 40 % less time. The operating-point and ac decks keep the default solver, because
    KLU found the noise nodes of the kit's devices singular in the noise deck.
    """
    title, body = title_body
    circuit = (BENCHES / "dline_circuit.sp").read_text() + (BENCHES / "tail_sense.sp").read_text()
    return title, circuit + ("\n.option klu" if klu else "") + "\n" + body


def comparison_deck(rate_mhz, vctl, errors_ps=CHARGE_OFFSETS_PS):
    """The detector and pump deck at one rate and pump vctl, fb taking each error of the list in turn.

    Each error is held for two comparisons and the deck measures the last, so that the pump's
    memory of the error before does not enter. The first error, and every error more than one
    grid step from the one before, is held for COMPARISON_HOLD_JUMP comparisons instead, because
    the pump remembers a large change for several cycles. Reversing the list at typical, 600 MHz
    and vctl 0.6 V moved every charge within 40 ps of zero by under 0.05 fC with this rule, and
    the charges at 60, 120 and 300 ps by up to 0.15, 0.38 and 0.66 fC (the last with the first
    error held for two comparisons only). One comparison after a grid step moved the charges at
    vctl 0.8 V by up to 0.2 fC at typical and 600 MHz and the detector gain there by 15 %
    (development runs of the model bench on commits 0a83020 and 8e05593), so the second stays.
    """
    period_ps = 1e6 / rate_mhz
    held, measured = [errors_ps[0]] * 3, []
    for index, error in enumerate(errors_ps):
        jump = index == 0 or abs(error - errors_ps[index - 1]) > COMPARISON_GRID_PS + 1e-6
        held += [error] * (COMPARISON_HOLD_JUMP if jump else COMPARISON_HOLD_STEP)
        measured.append(len(held) - 1)
    held.append(errors_ps[-1])
    title, body = deck_file("model_comparison.sp", {"ERRORS": errors_ps, "CYCLES": measured})
    for name, errors in (("REF_EDGES", [0.0] * len(held)), ("FB_EDGES", held)):
        edges = []
        for cycle, error in enumerate(errors):
            fall = 1000 + cycle * period_ps + error
            points = (fall, "{vdd}"), (fall + 40, "0"), (fall + period_ps / 2, "0"), (fall + period_ps / 2 + 40, "{vdd}")
            edges.append("+ " + " ".join(f"{time:.6f}p {level}" for time, level in points))
        body = body.replace(name, "\n".join(edges))
    body = body.replace("PERIOD_NS", f"{period_ps / 1e3:.12g}").replace("HOLD_V", f"{vctl:g}")
    return title, body.replace("MAX_STEP_PS", f"{COMPARISON_STEP_PS:.6g}")


def lag_deck(band, vctl, period_s, steps=LAG_STEPS):
    """The line at band and vctl, driven at period_s, with vctl stepped by LAG_STEP_MV."""
    title, body = with_line_circuit(deck_file("model_lag.sp"), klu=True)
    before, after = (math.ceil(1e-9 * span / period_s) for span in (LAG_BEFORE_NS, LAG_AFTER_NS))
    for name, value in (("LINE_BIT2", band >> 2 & 1), ("LINE_BIT1", band >> 1 & 1), ("LINE_BIT0", band & 1),
                        ("LINE_VCTL", vctl), ("LINE_PERIOD", f"{1e9 * period_s:.6f}"), ("VCTL_STEP", LAG_STEP_MV),
                        ("BEFORE_CYCLES", before), ("AFTER_CYCLES", after), ("STEPS_A_CYCLE", steps)):
        body = body.replace(name, str(value))
    return title, body


def measure(folder, vdd=None):
    """Loop parameters at the corner of the environment from the block decks, run PARALLEL_RUNS at a time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.environment_files()
    vdd = float(vdd if vdd is not None else os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise ParameterError("SIGNOFF_VDD is not set")
    guide = Line(LoopParameters.nominal())

    decks = {
        "model_tails": with_line_circuit(deck_file("model_tails.sp", {"VCTL_POINTS": TAIL_VCTL_V})),
        "model_ring": with_line_circuit(deck_file("model_ring.sp"), klu=True),
        "model_detector": deck_file("model_pfd.sp", {"OFFSETS": sorted(set(NEAR_OFFSETS_PS) | {0}), "VCTLS": (0.6,)}),
        "model_sampler": deck_file("model_sampler.sp"),
        "model_vctl": with_line_circuit(deck_file("model_vctl.sp")),
        "model_window": deck_file("model_window.sp"),
    }
    comparisons = [f"model_comparison{index}" for index in range(len(CHARGE_RATES_MHZ) * len(CHARGE_VCTL_V))]
    for name, (rate, vctl) in zip(comparisons, [(rate, vctl) for rate in CHARGE_RATES_MHZ for vctl in CHARGE_VCTL_V]):
        decks[name] = comparison_deck(rate, vctl)
    bands, vctls, periods = [], [], []
    for band, vctl in RATE_POINTS:
        for ratio in RATE_RATIOS:
            bands.append(band), vctls.append(vctl), periods.append(2e9 * guide.line_delay_s(band, vctl) * ratio)
    decks["model_rate"] = with_line_circuit(deck_file("model_rate.sp", {
        "POINT_BANDS": bands, "POINT_VCTLS": vctls, "POINT_PERIODS": periods}), klu=True)
    for index, group in enumerate(RESIDUAL_GROUPS):
        grid = [(band, vctl) for band in group for vctl in RESIDUAL_VCTL_V]
        decks[f"model_grid{index}"] = with_line_circuit(deck_file("model_rate.sp", {
            "POINT_BANDS": [band for band, _ in grid], "POINT_VCTLS": [vctl for _, vctl in grid],
            "POINT_PERIODS": [2e9 * guide.line_delay_s(band, vctl) for band, vctl in grid]}), klu=True)
    for index, group in enumerate(LINE_POINTS):
        periods_ns = [2e9 * guide.line_delay_s(band, vctl) for band, vctl in group]
        decks[f"model_line{index}"] = with_line_circuit(deck_file("model_line.sp", {
            "POINT_BANDS": [band for band, _ in group], "POINT_VCTLS": [vctl for _, vctl in group],
            "POINT_PERIODS": periods_ns}), klu=True)

    # the comparison decks are the longest, so they go first with the two line decks beside them, and
    # the lag deck follows once the first line deck gives its lock period
    order = comparisons[:2] + ["model_line0", "model_line1"] + comparisons[2:] + [
        "model_rate", "model_grid0", "model_grid1", "model_detector", "model_tails", "model_ring",
        "model_sampler", "model_window", "model_vctl"]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        jobs = {name: pool.submit(run_deck, folder, name, *decks[name]) for name in order}
        band, line_vctl = LAG_LINE
        locked = [row[2] for row in records(jobs["model_line0"].result(), "line", ("band", "vctl", "delay_ps", "current_ua"))
                  if (round(row[0]), round(row[1], 3)) == (band, line_vctl)]
        if len(locked) != 1:
            raise ParameterError(f"the first line deck gave no lock delay at band {band}, vctl {line_vctl}")
        decks["model_lag"] = lag_deck(band, line_vctl, 2e-12 * locked[0])
        jobs["model_lag"] = pool.submit(run_deck, folder, "model_lag", *decks["model_lag"])
        logs = {name: job.result() for name, job in jobs.items()}
    return assemble(logs, vdd)


def noise_deck(band, vctl, rate_hz):
    """The line at its bias point for the rate, with the noise runs at each crossing."""
    lines = (BENCHES / "model_noise.sp").read_text().splitlines()
    body = "\n".join(lines[1:])
    for key, value in (("BAND_BIT2", band >> 2 & 1), ("BAND_BIT1", band >> 1 & 1), ("BAND_BIT0", band & 1),
                       ("CONTROL_V", f"{vctl:.5f}"), ("PERIOD_NS", f"{1e9 / rate_hz:.6f}")):
        body = body.replace(key, str(value))
    circuit = (BENCHES / "dline_circuit.sp").read_text()
    return lines[0], circuit + "\n" + body


def noise_estimate(folder, parameters):
    """The random-jitter estimate at each rate of model.noise.RATES_HZ, from the noise decks run
    side by side at the line's bias point for that rate."""
    folder = Path(folder)
    points = {rate: noise.bias_point(parameters, rate) for rate in noise.RATES_HZ}
    folders = {rate: folder / f"rate{rate / 1e6:.0f}" for rate in noise.RATES_HZ}
    for path in folders.values():
        path.mkdir(parents=True, exist_ok=True)
    pump_title, pump_body = (BENCHES / "model_pump_noise.sp").read_text().split("\n", 1)
    roles = noise.line_roles(spice.environment_files()[1].read_text())

    def run(rate):
        band, vctl = points[rate]
        log = run_deck(folders[rate], "model_noise", *noise_deck(band, vctl, rate))
        if "noise runs done" not in log:
            raise ParameterError(f"the noise deck at {rate / 1e6:.0f} MHz stopped early")
        pump = run_deck(folders[rate], "model_pump_noise", pump_title, pump_body)
        if "pump noise done" not in pump:
            raise ParameterError("the pump noise deck stopped early")
        return noise.jitter_at(folders[rate], rate, band, vctl, parameters, roles)

    with ThreadPoolExecutor(max_workers=len(noise.RATES_HZ)) as pool:
        estimates = list(pool.map(run, noise.RATES_HZ))
    return noise.JitterReport(estimates)
