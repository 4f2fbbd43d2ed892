"""The model's block decks and the noise decks: ngspice runs at the corner whose logs model.parameters
and model.noise read."""

import dataclasses
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from model import noise  # noqa: E402
from model.edge import BAND_COUNT, Line, LoopParameters  # noqa: E402
from model.measure import crossing_times  # noqa: E402
from model.parameters import (CHARGE_OFFSETS_PS, CHARGE_RATES_MHZ, CHARGE_VCTL_V, LAG_STEP_MV,  # noqa: E402
                              LINE_POINTS, NEAR_OFFSETS_PS, RATE_POINTS, RATE_RATIOS, RESIDUAL_GROUPS,
                              RESIDUAL_VCTL_V, TAIL_VCTL_V, ParameterError, assemble, records)

BENCHES = spice.ROOT / "benches"
COMPARISON_GRID_PS = 5.0
COMPARISON_HOLD_JUMP = 4
COMPARISON_HOLD_STEP = 2
COMPARISON_STEP_PS = 1e6 / 600 / 250
COMPARISON_START_PS = 1000.0
# the line's waveforms at lock for the charge decks: eight periods at 200 steps a period, the last
# period of them replayed at 100 points, the line within 2 % of half the period after four runs at
# most, and refused beyond 10 %
EDGE_CYCLES = 8
EDGE_STEPS = 200
EDGE_TRIES = 4
EDGE_TOLERANCE = 0.02
EDGE_REFUSED = 0.1
REPLAY_POINTS = 100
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


def comparison_deck(rate_mhz, vctl, edges, errors_ps=CHARGE_OFFSETS_PS):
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

    The converters take the line's waveforms of edges (a LineEdges at the rate), one period a
    comparison, the feedback pair shifted so that its converter's edge follows the reference
    converter's by the error.
    """
    period_ps = 1e6 / rate_mhz
    held, measured = [errors_ps[0]] * 3, []
    for index, error in enumerate(errors_ps):
        jump = index == 0 or abs(error - errors_ps[index - 1]) > COMPARISON_GRID_PS + 1e-6
        held += [error] * (COMPARISON_HOLD_JUMP if jump else COMPARISON_HOLD_STEP)
        measured.append(len(held) - 1)
    held.append(errors_ps[-1])
    title, body = deck_file("model_comparison.sp", {"ERRORS": errors_ps, "CYCLES": measured})
    reference = [0.0] * len(held)
    feedback = [error - 1e12 * edges.skew_s for error in held]
    for name, shifts, wave in (("LINP_WAVE", reference, edges.linp), ("LINN_WAVE", reference, edges.linn),
                               ("S4P_WAVE", feedback, edges.s4p), ("S4N_WAVE", feedback, edges.s4n)):
        body = body.replace(name, replayed_wave(wave, period_ps, shifts))
    body = body.replace("PERIOD_NS", f"{period_ps / 1e3:.12g}").replace("HOLD_V", f"{vctl:g}")
    return title, body.replace("MAX_STEP_PS", f"{COMPARISON_STEP_PS:.6g}")


def replayed_wave(wave, period_ps, shifts_ps, start_ps=COMPARISON_START_PS):
    """A pwl source that repeats one recorded period of wave, cycle k starting at start_ps + k
    periods + shifts_ps[k], the wave's reference edge at its first quarter period.

    A cycle ends where the next one starts, so a shift that falls cuts the end of a period and one
    that rises leaves a straight piece, both a quarter period from the reference edge where the
    line's waveforms are flat.
    """
    values = np.asarray(wave, dtype=float)
    offsets = (np.arange(values.size) / values.size - 0.25) * period_ps
    points = []
    for cycle, shift in enumerate(shifts_ps):
        base = start_ps + cycle * period_ps + shift
        following = shifts_ps[cycle + 1] if cycle + 1 < len(shifts_ps) else shift
        end = start_ps + (cycle + 1) * period_ps + following + offsets[0]
        for offset, value in zip(offsets, values):
            moment = base + offset
            if 0 <= moment < end - 0.01 and (not points or moment > points[-1][0] + 0.01):
                points.append((moment, value))
    if not points:
        raise ParameterError("the replayed wave has no point after the start of the run")
    return (f"pwl(0 {points[0][1]:.6g}\n"
            + "\n".join(f"+ {moment:.4f}p {value:.6g}" for moment, value in points) + ")")


@dataclasses.dataclass
class LineEdges:
    """One period of the line's input and stage-4 waveforms at lock, from a quarter period before the
    reference converter's rising edge, and the feedback converter's edge after it (skew_s)."""
    linp: list
    linn: list
    s4p: list
    s4n: list
    skew_s: float
    band: int
    vctl: float
    delay_s: float


def edge_deck(band, vctl, period_s, file_name):
    """The line at band and vctl driven at period_s, its waveforms written to file_name."""
    title, body = with_line_circuit(deck_file("model_edges.sp"), klu=True)
    for name, value in (("LINE_BIT2", band >> 2 & 1), ("LINE_BIT1", band >> 1 & 1), ("LINE_BIT0", band & 1),
                        ("LINE_VCTL", f"{vctl:.5f}"), ("LINE_PERIOD_NS", f"{1e9 * period_s:.6f}"),
                        ("EDGE_CYCLES", EDGE_CYCLES), ("EDGE_STEPS", EDGE_STEPS), ("EDGE_FILE", file_name)):
        body = body.replace(name, str(value))
    return title, body


def lock_point(guide, period_s, scale=1.0):
    """The band whose lock vctl for half the period, on the guide's line slowed by scale, lies nearest
    vmid, and that vctl."""
    target = period_s / 2 / scale
    vmid, vdd = guide.parameters.vmid_v, guide.parameters.vdd_v
    points = [(band, guide.lock_vctl(band, target)) for band in range(BAND_COUNT)]
    reached = [(band, vctl) for band, vctl in points if 0 < vctl < vdd]
    if not reached:
        raise ParameterError(f"no band of the guide's line reaches {1e12 * target:.1f} ps")
    return min(reached, key=lambda point: abs(point[1] - vmid))


def line_edges(folder, rate_mhz, guide, vdd):
    """The line's waveforms at lock at the rate. The band and vctl come from the guide, then the band
    from the guide scaled to the delay that the corner's line gave, and after that vctl alone within
    that band, until the line delay is within EDGE_TOLERANCE of half the period; after EDGE_TRIES
    runs a line more than EDGE_REFUSED away is refused."""
    period = 1e-6 / rate_mhz
    name = f"model_edges{rate_mhz:g}"
    band, vctl = lock_point(guide, period)
    for attempt in range(EDGE_TRIES):
        log = run_deck(folder, name, *edge_deck(band, vctl, period, f"{name}.dat"))
        found = records(log, "edges", ("delay_ps",))
        if len(found) != 1:
            raise ParameterError(f"{name}: the line at band {band} and vctl {vctl:.4f} V gave no delay")
        delay = 1e-12 * found[0][0]
        miss = abs(2 * delay / period - 1)
        if miss <= EDGE_TOLERANCE or attempt == EDGE_TRIES - 1:
            break
        scale = delay / guide.line_delay_s(band, vctl)
        if attempt == 0:
            band, vctl = lock_point(guide, period, scale)
        else:
            vctl = guide.lock_vctl(band, period / 2 / scale)
    if miss > EDGE_REFUSED:
        raise ParameterError(f"{name}: the line at band {band} and vctl {vctl:.4f} V gave {1e12 * delay:.1f} ps, "
                             f"{100 * miss:.1f} % from half the period")
    return recorded_edges(Path(folder) / f"{name}.dat", period, vdd, band, vctl, delay)


def recorded_edges(path, period, vdd, band, vctl, delay):
    """One period of the waveforms around the last rising edge of the reference converter that
    leaves three quarters of a period after it."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 12:
        raise ParameterError(f"{path} does not hold six traced waveforms")
    time = data[:, 0]
    linp, linn, s4p, s4n, reference, feedback = (data[:, column] for column in range(1, 12, 2))
    level = np.full_like(time, vdd / 2)
    rising = crossing_times(time, reference, level, "rising")
    rising = rising[rising + 0.75 * period <= time[-1]]
    if rising.size == 0:
        raise ParameterError(f"{path}: the reference converter has no rising edge with a period after it")
    edge = rising[-1]
    following = crossing_times(time, feedback, level, "rising")
    if following.size == 0 or np.min(np.abs(following - edge)) > period / 4:
        raise ParameterError(f"{path}: the feedback converter has no rising edge within a quarter period")
    skew = float(following[np.argmin(np.abs(following - edge))] - edge)
    moments = edge + (np.arange(REPLAY_POINTS) / REPLAY_POINTS - 0.25) * period
    waves = [np.interp(moments, time, wave).tolist() for wave in (linp, linn, s4p, s4n)]
    return LineEdges(*waves, skew_s=skew, band=band, vctl=vctl, delay_s=delay)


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
    comparisons = {f"model_comparison{index}": point for index, point in
                   enumerate((rate, vctl) for rate in CHARGE_RATES_MHZ for vctl in CHARGE_VCTL_V)}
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

    # the line's waveforms at each rate go first with the two line decks beside them, the comparison
    # decks, the longest, follow once the waveforms are there, and the lag deck once the first line
    # deck gives its lock period
    rest = ["model_rate", "model_grid0", "model_grid1", "model_detector", "model_tails", "model_ring",
            "model_sampler", "model_window", "model_vctl"]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        waves = {rate: pool.submit(line_edges, folder, rate, guide, vdd) for rate in CHARGE_RATES_MHZ}
        jobs = {name: pool.submit(run_deck, folder, name, *decks[name]) for name in ("model_line0", "model_line1")}
        edges = {rate: job.result() for rate, job in waves.items()}
        for rate, found in edges.items():
            print(f"charge decks at {rate} MHz replay the line at band {found.band} and vctl {found.vctl:.4f} V, "
                  f"{1e12 * found.delay_s:.1f} ps against {5e5 / rate:.1f} ps, feedback edge "
                  f"{1e12 * found.skew_s:+.2f} ps after the reference edge")
        for name, (rate, vctl) in comparisons.items():
            decks[name] = comparison_deck(rate, vctl, edges[rate])
            jobs[name] = pool.submit(run_deck, folder, name, *decks[name])
        for name in rest:
            jobs[name] = pool.submit(run_deck, folder, name, *decks[name])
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
