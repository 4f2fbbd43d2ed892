"""Loop parameters at one corner from short ngspice block benches."""

import dataclasses
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from benches import spice
from model import fit
from model.edge import STAGES, LoopParameters, Line

BENCHES = spice.ROOT / "benches"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
TAIL_VCTL_V = (0.25, 0.4, 0.6, 0.8, 0.95)
CHARGE_VCTL_V = (0.4, 0.6, 0.8)
CHARGE_OFFSETS_PS = (-300, -120, -60, -45, -35, -30, -25, -20, -15, -10, -5, 0, 5, 10, 20, 30, 60, 120, 300)
CHARGE_RATIOS = (0.55, 0.62, 0.8, 0.9, 0.95, 0.98, 1.0, 1.015, 1.03, 1.045, 1.06, 1.08, 1.2, 1.45)
CHARGE_LINE = (4, 0.6)
CHARGE_LEAST_POINTS = 7
CHARGE_SKEW_SPREAD_PS = 50
CHARGE_LEAST_RISE = 0.25
CHARGE_SPAN_PS = (-150, 60)
CHARGE_PUMP_FROM_PS = 20
NEAR_OFFSETS_PS = (-50, -40, -20, 20, 40, 50)
LINE_POINTS = (((0, 0.3), (0, 0.6), (2, 0.6), (4, 0.6)),
               ((5, 0.6), (6, 0.6), (7, 0.6), (7, 0.9)))
RING_BAND = 4
RATE_POINTS = ((1, 0.6), (5, 0.6))
RATE_RATIOS = (0.6, 0.75, 0.9, 1.0, 1.1, 1.25, 1.5, 1.8)
RESIDUAL_VCTL_V = (0.4, 0.6, 0.8)
RESIDUAL_GROUPS = ((0, 1, 2, 3), (4, 5, 6, 7))
PARALLEL_RUNS = 2
LIST_SHIFT = 1000


class ParameterError(RuntimeError):
    pass


# ngspice

# the charge decks measure edges that a line left behind by a short period may not give, and print
# such a point as failed
MAY_FAIL = {"model_charge": ("tl", "t4", "tr", "tf")}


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


def with_line_circuit(title_body):
    """The line with its bias, receiver, top-level loads and tail sense ahead of a control section."""
    title, body = title_body
    circuit = (BENCHES / "dline_circuit.sp").read_text() + (BENCHES / "tail_sense.sp").read_text()
    return title, circuit + "\n" + body


def figures(log):
    """name = number lines of a log, one a line."""
    pattern = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*{NUMBER}[ \t]*$", re.M)
    return {name.lower(): float(value) for name, value in pattern.findall(log)}


def records(log, keyword, fields):
    pattern = re.compile(rf"^{keyword} " + " ".join(rf"{field}={NUMBER}" for field in fields) + r"\s*$", re.M)
    return [tuple(float(value) for value in match.groups()) for match in pattern.finditer(log)]


# readers

def tail_table(log, vctl_points):
    rows = records(log, "tail", ("band", "vctl", "current_ua"))
    table = np.full((8, len(vctl_points)), np.nan)
    for band, vctl, current in rows:
        index = int(np.argmin(np.abs(np.asarray(vctl_points) - vctl)))
        table[int(band), index] = current
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ParameterError("the tail deck did not give a positive current for every band and vctl")
    return table


def line_points(logs):
    rows = [row for log in logs for row in records(log, "line", ("band", "vctl", "delay_ps", "current_ua"))]
    expected = sum(len(group) for group in LINE_POINTS)
    if len(rows) != expected:
        raise ParameterError(f"the line decks gave {len(rows)} of {expected} delays")
    return np.array(rows)


def charge_periods_ns(lock_period_s):
    """Reference periods about the lock period of the driving line, shortest first.

    A period shorter than the lock period leaves the line's error positive (pd_fb late), and the
    line's memory of the last edge limits that side to about a fifth of its delay.
    """
    return [1e9 * ratio * lock_period_s for ratio in CHARGE_RATIOS]


def charge_table(charge_logs):
    """Charge per comparison against the stage-4 error at each vctl of the pump, on CHARGE_OFFSETS_PS.

    Each vctl gives points at the errors the line reached, which are put on the table's offsets by
    straight lines between them. Beyond the outermost points the pump current of that direction
    carries the table on, as long pulses only add pump current.

    At the shortest periods the line may stop following its input. A point is left out when the
    skew between its detector and line errors lies more than CHARGE_SKEW_SPREAD_PS from the median,
    and the sweep toward shorter periods ends at the first point that raises the error by less
    than CHARGE_LEAST_RISE of the change of half the period. At least CHARGE_LEAST_POINTS reaching
    -150 and +60 ps must remain. Beyond +60 ps the charge rises with the error as long as the
    pulse stays inside the detector's range, so trailing points there whose charge does not rise
    are left out while the table still reaches +60 ps (a period 0.55 times the lock period at
    slow, band 7). Each pump current is the least-squares slope of the charge over every point
    beyond 20 ps on its side, because a single pair of points there moves with the charge
    measurement of one of them (at fast and 300 MHz, 16.4 fC at 52.9 ps and 15.7 fC at 102.7 ps).
    """
    fields = ("vctl", "period_ps", "error_ps", "detector_ps", "charge_fc", "lead", "near")
    rows = [row for log in charge_logs for row in records(log, "charge", fields)]
    table, up, down = [], [], []
    for vctl in CHARGE_VCTL_V:
        chosen = np.array(sorted(row[1:5] for row in rows if abs(row[0] - vctl) < 1e-6)).reshape(-1, 4)
        skew = chosen[:, 2] - chosen[:, 1]
        chosen = chosen[np.abs(skew - np.median(skew)) <= CHARGE_SKEW_SPREAD_PS] if chosen.size else chosen
        points, last = [], None
        for period, error, _, charge in chosen[::-1]:
            if last is not None and error - points[-1][0] < CHARGE_LEAST_RISE * (last - period) / 2:
                break
            points.append((error, charge))
            last = period
        while len(points) > 2 and points[-2][0] >= CHARGE_SPAN_PS[1] and points[-1][1] <= points[-2][1]:
            points.pop()
        if len(points) < CHARGE_LEAST_POINTS:
            raise ParameterError(f"the charge decks gave {len(points)} usable points at vctl {vctl}, "
                                 f"{CHARGE_LEAST_POINTS} are needed")
        errors, charges = np.array(points).T
        if np.any(np.diff(errors) <= 0) or errors[0] > CHARGE_SPAN_PS[0] or errors[-1] < CHARGE_SPAN_PS[1]:
            raise ParameterError(f"the line errors at vctl {vctl} span {errors[0]:.0f} to {errors[-1]:.0f} ps, "
                                 "too little of the table or not rising")

        # the pump current of each direction is the slope of the charge beyond the near window,
        # fitted over every point there, and the table goes on with it beyond its outermost points
        slopes = []
        for side in (errors <= -CHARGE_PUMP_FROM_PS, errors >= CHARGE_PUMP_FROM_PS):
            if side.sum() < 2:
                raise ParameterError(f"the charge decks gave fewer than two points beyond "
                                     f"{CHARGE_PUMP_FROM_PS} ps on one side at vctl {vctl}")
            slopes.append(float(np.polyfit(errors[side], charges[side], 1)[0]))
        grid = np.asarray(CHARGE_OFFSETS_PS, dtype=float)
        row = np.interp(grid, errors, charges)
        below, beyond = grid < errors[0], grid > errors[-1]
        row[below] = charges[0] + slopes[0] * (grid[below] - errors[0])
        row[beyond] = charges[-1] + slopes[1] * (grid[beyond] - errors[-1])
        table.append(row.tolist())

        # fC per ps is mA
        down.append(1e3 * slopes[0])
        up.append(1e3 * slopes[1])
    if min(up + down) <= 0:
        raise ParameterError(f"pump currents must be positive, got up {up} and down {down} uA")

    # skew of the converter paths with the detector on them, from the points within 60 ps of lock
    near_lock = [row[3] - row[2] for row in rows if abs(row[2]) < 60]
    if not near_lock:
        raise ParameterError("the charge decks gave no point within 60 ps of lock")
    return {"vctl_points": list(CHARGE_VCTL_V), "charge_fc": table, "up": up, "down": down,
            "skew_s": 1e-12 * float(np.median(near_lock))}


def detector_figures(detector_log):
    """Reset delay, near window and lead threshold of the detector alone, from its offset sweep at vmid."""
    fields = ("vctl", "offset_ps", "charge_fc", "lead", "near")
    sweep = records(detector_log, "charge", fields)
    pulses = records(detector_log, "pulses", ("up_ps", "down_ps"))
    offsets = sorted(set(NEAR_OFFSETS_PS) | {0})
    if sorted(round(row[1]) for row in sweep) != offsets or len(pulses) != 1:
        raise ParameterError("the detector deck did not give every offset at vmid and a single pulse line")
    offsets = np.array([row[1] for row in sweep])
    lead = np.array([row[3] for row in sweep])
    near = np.array([row[4] for row in sweep])
    return {"reset_s": 1e-12 * float(np.mean(pulses[0])), "near_s": near_window_s(offsets, near),
            "lead_s": lead_threshold_s(offsets, lead)}


def near_window_s(offsets, near):
    """Error below which near is high, midway between the largest accepted and least refused offset.

    A side that never accepts gives no window and one that never refuses the whole sweep, so the
    model carries what the detector does. A near that is high beyond an offset it refuses is garbled.
    """
    sides = []
    for sign in (1, -1):
        chosen = sign * offsets > 0
        magnitude = sign * offsets[chosen]
        accepted = magnitude[near[chosen] > 0.5]
        refused = magnitude[near[chosen] < 0.5]
        if accepted.size and refused.size and accepted.max() > refused.min():
            raise ParameterError(f"near is high beyond an error it refuses on the {sign:+d} side")
        if not accepted.size:
            sides.append(0.0)
        elif not refused.size:
            sides.append(float(magnitude.max()))
        else:
            sides.append((accepted.max() + refused.min()) / 2)
    return 1e-12 * float(np.mean(sides))


def lead_threshold_s(offsets, lead):
    """fb delay behind ref at which lead goes high, from a sweep with one change of lead."""
    order = np.argsort(offsets)
    offsets, lead = offsets[order], lead[order] > 0.5
    if lead[0] or np.any(np.diff(lead.astype(int)) < 0):
        raise ParameterError("lead must be low with fb first and change once as ref leads more")
    # a lead that never rises is kept as a threshold beyond the sweep, so the model shows its effect
    if not lead[-1]:
        return 1e-12 * float(offsets[-1])
    change = int(np.argmax(lead))
    return 1e-12 * (offsets[change - 1] + offsets[change]) / 2


def memory_fit(rows):
    """ln G = b ln g + c (ln g)^2 from delays over input periods at fixed band and vctl.

    rows holds (band, vctl, period_ps, delay_ps). At each point the lock period T*, where the delay
    is half the period, is found between the two periods that bracket it, and G = D / D(T*) at
    g = T / T*. A sweep that does not bracket its lock period (its periods come from the nominal
    line, so a line far from it can miss) is left out and named, as long as another sweep
    brackets. Returns b, c, the range of g, the rms error of the fit in ln G and the sweeps left out.
    """
    points = {}
    for band, vctl, period, delay in rows:
        points.setdefault((round(band), round(vctl, 4)), []).append((period, delay))
    ratios, memories, left_out = [], [], []
    for key, series in sorted(points.items()):
        period, delay = np.array(sorted(series)).T
        if period.size < 3 or np.any(np.diff(period) <= 0) or np.any(delay <= 0):
            raise ParameterError(f"the rate sweep at band {key[0]}, vctl {key[1]} needs three distinct periods or more")
        gap = delay - period / 2
        change = np.flatnonzero((gap[:-1] > 0) & (gap[1:] <= 0))
        if change.size != 1:
            left_out.append(f"band {key[0]} at {key[1]} V")
            continue
        index = int(change[0])
        lock = period[index] + gap[index] * (period[index + 1] - period[index]) / (gap[index] - gap[index + 1])
        locked = float(np.exp(np.interp(np.log(lock), np.log(period), np.log(delay))))
        ratios += list(period / lock)
        memories += list(delay / locked)
    if not ratios:
        raise ParameterError(f"no rate sweep brackets its lock period ({', '.join(left_out)})")
    x, y = np.log(ratios), np.log(memories)
    design = np.column_stack([x, x * x])
    (slope, curvature), *_ = np.linalg.lstsq(design, y, rcond=None)
    error = float(np.sqrt(np.mean((design @ [slope, curvature] - y) ** 2)))
    return float(slope), float(curvature), [float(min(ratios)), float(max(ratios))], error, left_out


def delay_residuals(rows, parameters):
    """Measured over fitted lock delay at each band and vctl of RESIDUAL_VCTL_V.

    rows holds (band, vctl, period_ps, delay_ps) at one period each. The lock delay is the D_lock
    for which D_lock G(T / (2 D_lock)) is the measured delay.
    """
    line = Line(parameters)
    table = np.full((8, len(RESIDUAL_VCTL_V)), np.nan)
    for band, vctl, period_ps, delay_ps in rows:
        period, delay = 1e-12 * period_ps, 1e-12 * delay_ps
        if not delay > 0:
            raise ParameterError(f"no delay at band {band:.0f}, vctl {vctl}")
        balance = lambda locked: locked * parameters.memory(period / (2 * locked)) - delay  # noqa: E731
        locked = brentq(balance, delay / 10, delay * 10, xtol=1e-16)
        index = int(np.argmin(np.abs(np.asarray(RESIDUAL_VCTL_V) - vctl)))
        table[int(round(band)), index] = locked / line.line_delay_s(int(round(band)), vctl)
    if not np.all(np.isfinite(table)):
        raise ParameterError("the grid decks did not give a delay at every band and vctl")
    return table


def vctl_capacitance_f(log):
    """Mean small-signal capacitance on vctl over the window, from the ac deck."""
    rows = records(log, "vctl_load", ("vctl", "capacitance_pf"))
    if len(rows) != 3 or not all(0.1 < row[1] < 10 for row in rows):
        raise ParameterError(f"the vctl deck gave {rows}, not three capacitances of 0.1 to 10 pF")
    return 1e-12 * float(np.mean([row[1] for row in rows]))


# measurement

def measure(folder, vdd=None, charge_line=None, lock_period_s=None):
    """Loop parameters from the block decks. charge_line (band, vctl) and its lock period set the
    line that drives the detector for the charge table, by default CHARGE_LINE at the guide's rate."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.environment_files()
    vdd = float(vdd if vdd is not None else os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise ParameterError("SIGNOFF_VDD is not set")
    guide = Line(LoopParameters.nominal())

    decks = {
        "model_tails": with_line_circuit(deck_file("model_tails.sp", {"VCTL_POINTS": TAIL_VCTL_V})),
        "model_ring": with_line_circuit(deck_file("model_ring.sp")),
        "model_detector": deck_file("model_pfd.sp", {"OFFSETS": sorted(set(NEAR_OFFSETS_PS) | {0}), "VCTLS": (0.6,)}),
        "model_sampler": deck_file("model_sampler.sp"),
        "model_vctl": with_line_circuit(deck_file("model_vctl.sp")),
        "model_window": deck_file("model_window.sp"),
    }
    bands, vctls, periods = [], [], []
    for band, vctl in RATE_POINTS:
        for ratio in RATE_RATIOS:
            bands.append(band), vctls.append(vctl), periods.append(2e9 * guide.line_delay_s(band, vctl) * ratio)
    decks["model_rate"] = with_line_circuit(deck_file("model_rate.sp", {
        "POINT_BANDS": bands, "POINT_VCTLS": vctls, "POINT_PERIODS": periods}))
    for index, group in enumerate(RESIDUAL_GROUPS):
        grid = [(band, vctl) for band in group for vctl in RESIDUAL_VCTL_V]
        decks[f"model_grid{index}"] = with_line_circuit(deck_file("model_rate.sp", {
            "POINT_BANDS": [band for band, _ in grid], "POINT_VCTLS": [vctl for _, vctl in grid],
            "POINT_PERIODS": [2e9 * guide.line_delay_s(band, vctl) for band, vctl in grid]}))
    for index, group in enumerate(LINE_POINTS):
        periods_ns = [2e9 * guide.line_delay_s(band, vctl) for band, vctl in group]
        decks[f"model_line{index}"] = with_line_circuit(deck_file("model_line.sp", {
            "POINT_BANDS": [band for band, _ in group], "POINT_VCTLS": [vctl for _, vctl in group],
            "POINT_PERIODS": periods_ns}))

    # the two long line decks go first, so no more than two runs share the machine at the end
    order = ["model_line0", "model_line1", "model_charge0", "model_charge1", "model_charge2", "model_rate",
             "model_grid0", "model_grid1", "model_detector", "model_tails", "model_ring", "model_sampler",
             "model_window", "model_vctl"]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        jobs = {name: pool.submit(run_deck, folder, name, *decks[name]) for name in order[:2]}

        # the detector is driven by the line at the lock period the caller gives (the loop bench's
        # reference), or else at the line's own lock rate from the first line deck
        band, line_vctl = charge_line or CHARGE_LINE
        if lock_period_s is None:
            locked = [row[2] for row in records(jobs["model_line0"].result(), "line", ("band", "vctl", "delay_ps", "current_ua"))
                      if (round(row[0]), round(row[1], 3)) == (band, line_vctl)]
            if len(locked) != 1:
                raise ParameterError(f"the first line deck gave no lock delay at band {band}, vctl {line_vctl}")
            lock_period_s = 2e-12 * locked[0]
        charge_periods = charge_periods_ns(lock_period_s)
        for index, vctl in enumerate(CHARGE_VCTL_V):
            title, body = with_line_circuit(deck_file("model_charge.sp", {
                "POINT_PERIODS": charge_periods, "POINT_HOLDS": [vctl] * len(charge_periods)}))
            for name, value in (("LINE_BIT2", band >> 2 & 1), ("LINE_BIT1", band >> 1 & 1), ("LINE_BIT0", band & 1),
                                ("LINE_VCTL", line_vctl)):
                body = body.replace(name, str(value))
            decks[f"model_charge{index}"] = (title, body)

        jobs |= {name: pool.submit(run_deck, folder, name, *decks[name]) for name in order[2:]}
        logs = {name: job.result() for name, job in jobs.items()}
    return assemble(logs, vdd)


def assemble(logs, vdd):
    bias = figures(logs["model_tails"])
    if "swing_v" not in bias or "vmid_v" not in bias:
        raise ParameterError("the tail deck printed no swing or vmid")
    swing_v, vmid_v = bias["swing_v"], bias["vmid_v"]
    tails = tail_table(logs["model_tails"], TAIL_VCTL_V)

    points = line_points([logs["model_line0"], logs["model_line1"]])
    stage_points = np.column_stack([points[:, 3], np.full(len(points), swing_v), points[:, 2] / STAGES])
    stage_fit = fit.fit_stage_delay(stage_points)

    # the transient tail current sits a little off the operating point, so the table follows it
    ratios = []
    for band, vctl, _, current in points:
        index = TAIL_VCTL_V.index(round(vctl, 3)) if round(vctl, 3) in TAIL_VCTL_V else None
        if index is not None:
            ratios.append(current / tails[int(band), index])
    tails = tails * float(np.median(ratios))

    paths = records(logs["model_line0"], "paths", ("reference_ps", "feedback_ps"))
    if len(paths) != 1:
        raise ParameterError("the first line deck printed no converter paths")
    ring = records(logs["model_ring"], "ring", ("ring_mhz",))
    if len(ring) != 1 or not ring[0][0] > 0:
        raise ParameterError("the ring deck printed no single ring rate")
    ring_mhz = ring[0][0]

    detector = detector_figures(logs["model_detector"])
    charge = charge_table([logs[f"model_charge{index}"] for index in range(len(CHARGE_VCTL_V))])
    sampler = figures(logs["model_sampler"])
    capacitance = vctl_capacitance_f(logs["model_vctl"])
    window = figures(logs["model_window"])
    missing = [name for name in ("sampler_rise_ps", "sampler_fall_ps") if name not in sampler]
    missing += [name for name in ("low_up", "low_down", "high_up", "high_down") if name not in window]
    if missing:
        raise ParameterError(f"missing {', '.join(missing)}")

    rate_rows = records(logs["model_rate"], "rate", ("band", "vctl", "period_ps", "delay_ps"))
    if len(rate_rows) != len(RATE_POINTS) * len(RATE_RATIOS):
        raise ParameterError(f"the rate deck gave {len(rate_rows)} of {len(RATE_POINTS) * len(RATE_RATIOS)} delays")
    slope, curvature, span, _, rate_left_out = memory_fit(rate_rows)
    grid_rows = [row for index in range(len(RESIDUAL_GROUPS))
                 for row in records(logs[f"model_grid{index}"], "rate", ("band", "vctl", "period_ps", "delay_ps"))]

    nominal = LoopParameters.nominal()
    parameters = dataclasses.replace(
        nominal,
        vdd_v=vdd, vmid_v=vmid_v,
        vctl_low_v=(window["low_up"] + window["low_down"]) / 2,
        vctl_high_v=(window["high_up"] + window["high_down"]) / 2,
        hysteresis_v=(abs(window["low_up"] - window["low_down"]) + abs(window["high_up"] - window["high_down"])) / 2,
        swing_v=swing_v, stage_fit=dataclasses.asdict(stage_fit),
        vctl_points_v=list(TAIL_VCTL_V), tail_currents_ua=tails.tolist(),
        selector_share=0.0,
        reference_path_s=1e-12 * paths[0][0], feedback_path_s=1e-12 * paths[0][0] + charge["skew_s"],
        pump_vctl_v=charge["vctl_points"], pump_up_ua=charge["up"], pump_down_ua=charge["down"],
        charge_vctl_v=charge["vctl_points"], charge_offsets_s=[1e-12 * value for value in CHARGE_OFFSETS_PS],
        charge_fc=charge["charge_fc"], charge_by_line_error=True, loop_capacitance_f=capacitance,
        reset_delay_s=detector["reset_s"], near_window_s=detector["near_s"], lead_threshold_s=detector["lead_s"],
        sampler_offset_s=1e-12 * (sampler["sampler_rise_ps"] + sampler["sampler_fall_ps"]) / 2,
        memory_slope=slope, memory_curvature=curvature, memory_range=span,
        source="measured: ngspice block benches of benches/model_*.sp at the corner, "
               "preset time constant and control delay nominal"
               + (f"; rate sweeps left out of the line's memory fit, as they do not bracket their lock period: "
                  f"{', '.join(rate_left_out)}" if rate_left_out else ""))
    parameters = dataclasses.replace(parameters.check(), residual_vctl_v=list(RESIDUAL_VCTL_V),
                                     residual_ratio=delay_residuals(grid_rows, parameters).tolist())

    # the selector share is set so that the model's ring at band 4 and vmid runs at the measured ring
    # rate, because that rate is what the preset reads, and the fit alone misses it by its own error
    stage_s = Line(parameters).stage_delay_s(RING_BAND, 0.6)
    ring_ratio = 1 / (2 * ring_mhz * 1e6 * STAGES * stage_s)
    share = STAGES * ring_ratio / parameters.memory(ring_ratio) - STAGES
    if share < 0:
        raise ParameterError(f"the ring at {ring_mhz} MHz is faster than four fitted stages allow")
    return dataclasses.replace(parameters, selector_share=share).check()


def report_lines(parameters):
    stage_fit = fit.StageFit(**parameters.stage_fit)
    line = Line(parameters)
    lines = [
        f"swing_v = {parameters.swing_v:.4f}",
        f"vmid_v = {parameters.vmid_v:.4f}",
        f"fit_capacitance_ff = {stage_fit.capacitance_ff:.3f}",
        f"fit_gate_resistance_ohm = {stage_fit.resistance_ohm:.1f}",
        f"fit_rms_error_pct = {stage_fit.rms_error_pct:.3f}",
        f"selector_share = {parameters.selector_share:.4f}",
        f"memory_slope = {parameters.memory_slope:.4f}",
        f"memory_curvature = {parameters.memory_curvature:.4f}",
        f"reset_delay_ps = {parameters.reset_delay_s * 1e12:.2f}",
        f"near_window_ps = {parameters.near_window_s * 1e12:.2f}",
        f"lead_threshold_ps = {parameters.lead_threshold_s * 1e12:.2f}",
        f"sampler_offset_ps = {parameters.sampler_offset_s * 1e12:.2f}",
        f"loop_capacitance_pf = {parameters.loop_capacitance_f * 1e12:.4f}",
        f"path_skew_ps = {(parameters.feedback_path_s - parameters.reference_path_s) * 1e12:.2f}",
        f"detector_gain_ua = {Line(parameters).detector_gain_a(parameters.vmid_v) * 1e6:.2f}",
        f"vctl_low_v = {parameters.vctl_low_v:.4f}",
        f"vctl_high_v = {parameters.vctl_high_v:.4f}",
        f"hysteresis_mv = {parameters.hysteresis_v * 1e3:.2f}",
    ]
    for vctl, up, down in zip(parameters.pump_vctl_v, parameters.pump_up_ua, parameters.pump_down_ua):
        lines.append(f"pump vctl={vctl:.2f} up_ua={up:.2f} down_ua={down:.2f}")
    for band, row in enumerate(parameters.residual_ratio):
        lines.append(f"residual band={band} " + " ".join(f"vctl{vctl:.2f}={value:.4f}"
                                                         for vctl, value in zip(parameters.residual_vctl_v, row)))
    for band in range(8):
        spans = [1e-6 / (2 * line.line_delay_s(band, vctl))
                 for vctl in (parameters.vctl_low_v, parameters.vmid_v, parameters.vctl_high_v)]
        lines.append(f"band {band}: lock " + " / ".join(f"{value:.1f}" for value in spans)
                     + " MHz at the window ends and vmid")
    lines.append(f"parameters {parameters.source}")
    return lines
