"""Loop parameters at one corner from the logs of the model's block decks.

The decks and their runs are in benches/model_decks.py; this module reads their logs, fits the
line and the detector, and puts the parameters together, so it takes measured data only.
"""

import dataclasses
import math
import re

import numpy as np
from scipy.optimize import brentq, least_squares

from model import fit
from model.edge import STAGES, LoopParameters, Line
from model.measure import overshoot

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
TAIL_VCTL_V = (0.25, 0.4, 0.6, 0.8, 0.95)
CHARGE_VCTL_V = (0.4, 0.6, 0.8)
CHARGE_OFFSETS_PS = (-300, -120, -60) + tuple(5.0 * step for step in range(-8, 9)) + (60, 120, 300)
CHARGE_RATES_MHZ = (300, 600)
CHARGE_PUMP_FROM_PS = 20
NEAR_OFFSETS_PS = (-50, -40, -20, 20, 40, 50)
LINE_POINTS = (((0, 0.3), (0, 0.6), (2, 0.6), (4, 0.6)),
               ((5, 0.6), (6, 0.6), (7, 0.6), (7, 0.9)))
RING_BAND = 4
RATE_POINTS = ((1, 0.6), (5, 0.6))
RATE_RATIOS = (0.6, 0.75, 0.9, 1.0, 1.1, 1.25, 1.5, 1.8)
RESIDUAL_VCTL_V = (0.4, 0.5, 0.6, 0.7, 0.8)
RESIDUAL_GROUPS = ((0, 1, 2, 3), (4, 5, 6, 7))
LAG_STEP_MV = -10
LAG_AVERAGED = 4
LAG_SETTLED_SHARE = 0.2


class ParameterError(RuntimeError):
    pass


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


def charge_table(comparison_logs):
    """Charge of one comparison against the detector error, at each rate and pump vctl, on CHARGE_OFFSETS_PS.

    Every rate and vctl must give exactly one point at each offset of the list, with the measured
    detector errors rising. The table is put on the grid by straight lines between the measured
    errors. Each pump current is the least-squares slope of the charge over every point beyond
    CHARGE_PUMP_FROM_PS on its side, averaged over the rates, and carries the table on past the
    outermost point.
    """
    fields = ("rate_mhz", "vctl", "offset_ps", "detector_ps", "charge_fc")
    rows = np.array([row for log in comparison_logs for row in records(log, "comparison", fields)]).reshape(-1, 5)
    grid = np.asarray(CHARGE_OFFSETS_PS, dtype=float)
    table, up, down = [], [], []
    for rate in CHARGE_RATES_MHZ:
        tables, currents = [], []
        for vctl in CHARGE_VCTL_V:
            chosen = rows[(np.abs(rows[:, 0] - rate) < 1e-3) & (np.abs(rows[:, 1] - vctl) < 1e-6)]
            chosen = chosen[np.argsort(chosen[:, 2])]
            if chosen.shape[0] != grid.size or np.any(np.abs(chosen[:, 2] - grid) > 1e-6):
                raise ParameterError(f"the comparison decks gave {chosen.shape[0]} of the {grid.size} errors "
                                     f"at {rate} MHz and vctl {vctl}, or other errors")
            errors, charges = chosen[:, 3], chosen[:, 4]
            if np.any(np.diff(errors) <= 0):
                raise ParameterError(f"the detector errors at {rate} MHz and vctl {vctl} do not rise with the offset")

            # fC per ps is mA
            slopes = []
            for side in (errors <= -CHARGE_PUMP_FROM_PS, errors >= CHARGE_PUMP_FROM_PS):
                if side.sum() < 2:
                    raise ParameterError(f"fewer than two points beyond {CHARGE_PUMP_FROM_PS} ps on one side "
                                         f"at {rate} MHz and vctl {vctl}")
                slopes.append(1e3 * float(np.polyfit(errors[side], charges[side], 1)[0]))
            row = np.interp(grid, errors, charges)
            below, beyond = grid < errors[0], grid > errors[-1]
            row[below] = charges[0] + 1e-3 * slopes[0] * (grid[below] - errors[0])
            row[beyond] = charges[-1] + 1e-3 * slopes[1] * (grid[beyond] - errors[-1])
            tables.append(row.tolist())
            currents.append(slopes)
        table.append(tables)
        down.append([current[0] for current in currents])
        up.append([current[1] for current in currents])
    up, down = np.mean(up, axis=0).tolist(), np.mean(down, axis=0).tolist()
    if min(up + down) <= 0:
        raise ParameterError(f"pump currents must be positive, got up {up} and down {down} uA")
    return {"rates_hz": [1e6 * rate for rate in CHARGE_RATES_MHZ], "vctl_points": list(CHARGE_VCTL_V),
            "charge_fc": table, "up": up, "down": down}


def converter_paths_s(line_log):
    """Delays of the reference and feedback converter paths, from the single paths line of a line deck."""
    paths = records(line_log, "paths", ("reference_ps", "feedback_ps"))
    if len(paths) != 1 or not all(0 < value < 1000 for value in paths[0]):
        raise ParameterError(f"the first line deck gave converter paths {paths}, not one pair of delays")
    return 1e-12 * paths[0][0], 1e-12 * paths[0][1]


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


def delay_lag(log):
    """First-order fit of the stage-4 delay after the vctl step of the lag deck.

    The delay before the step is the mean of the last LAG_AVERAGED edges that left the line before
    it, and the fit runs over the edges that entered after it, timed at their entry, with the final
    delay and the time constant free. An edge in flight at the step is left out. Returns the time
    constant, the step of the delay, the overshoot and the rms residual of the fit, the last two as
    shares of the step.
    """
    steps = records(log, "lag_step", ("time_ns", "step_mv", "period_ps"))
    rows = records(log, "lag", ("time_ns", "delay_ps"))
    printed = [line for line in log.splitlines() if line.startswith("lag ")]
    if len(steps) != 1 or len(rows) != len(printed):
        raise ParameterError(f"the lag deck printed {len(steps)} step lines and {len(printed) - len(rows)} "
                             "unreadable delays")
    step_ns, step_mv, period_ps = steps[0]
    if not rows or step_mv == 0:
        raise ParameterError("the lag deck gave no delays or no step")
    time_ns, delay_ps = np.array(rows).T
    gaps = np.diff(time_ns) * 1e3 / period_ps
    if np.any(np.abs(gaps - 1) > 0.1) or np.any(delay_ps <= 0):
        raise ParameterError("the lag deck's edges are not one a period with positive delays")

    before = delay_ps[time_ns + 1e-3 * delay_ps < step_ns]
    after = time_ns >= step_ns
    elapsed, response = time_ns[after] - step_ns, delay_ps[after]
    if before.size < LAG_AVERAGED or response.size < 3 * LAG_AVERAGED:
        raise ParameterError(f"the lag deck gave {before.size} delays before the step and {response.size} after")
    start, end = before[-LAG_AVERAGED:], response[-LAG_AVERAGED:]
    change = end.mean() - start.mean()

    # the delay falls as vctl rises
    if change * step_mv >= 0:
        raise ParameterError(f"the delay moved by {change:+.2f} ps for a vctl step of {step_mv:+.0f} mV")
    for name, values in (("before the step", start), ("at the end", end)):
        if np.ptp(values) > LAG_SETTLED_SHARE * abs(change):
            raise ParameterError(f"the lag deck's delay {name} spreads by {np.ptp(values):.2f} ps, "
                                 f"more than {LAG_SETTLED_SHARE:.0%} of its {abs(change):.2f} ps step")

    initial = start.mean()
    misfit = lambda values: values[1] + (initial - values[1]) * np.exp(-elapsed / values[0]) - response  # noqa: E731
    span = float(elapsed[-1])
    found = least_squares(misfit, [span / 10, end.mean()], bounds=([1e-6 * span, -np.inf], [span, np.inf]))
    time_constant_ns, final = found.x
    if not found.success or time_constant_ns > span / 3:
        raise ParameterError(f"the lag fit gave {time_constant_ns:.2f} ns over a record of {span:.1f} ns")
    step = final - initial
    excursion = overshoot(np.concatenate([[initial], response]), LAG_AVERAGED)
    return {"time_constant_s": 1e-9 * float(time_constant_ns), "step_ps": float(step), "overshoot": float(excursion),
            "residual": float(np.sqrt(np.mean(found.fun ** 2)) / abs(step))}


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

    reference_path_s, feedback_path_s = converter_paths_s(logs["model_line0"])
    ring = records(logs["model_ring"], "ring", ("ring_mhz",))
    if len(ring) != 1 or not ring[0][0] > 0:
        raise ParameterError("the ring deck printed no single ring rate")
    ring_mhz = ring[0][0]

    detector = detector_figures(logs["model_detector"])
    charge = charge_table([log for name, log in logs.items() if name.startswith("model_comparison")])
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
    lag = delay_lag(logs["model_lag"])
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
        reference_path_s=reference_path_s, feedback_path_s=feedback_path_s,
        pump_vctl_v=charge["vctl_points"], pump_up_ua=charge["up"], pump_down_ua=charge["down"],
        charge_vctl_v=charge["vctl_points"], charge_offsets_s=[1e-12 * value for value in CHARGE_OFFSETS_PS],
        charge_fc=charge["charge_fc"], charge_rates_hz=charge["rates_hz"], charge_by_line_error=False,
        loop_capacitance_f=capacitance,
        reset_delay_s=detector["reset_s"], near_window_s=detector["near_s"], lead_threshold_s=detector["lead_s"],
        sampler_offset_s=1e-12 * (sampler["sampler_rise_ps"] + sampler["sampler_fall_ps"]) / 2,
        memory_slope=slope, memory_curvature=curvature, memory_range=span,
        delay_time_constant_s=lag["time_constant_s"],
        source="measured: ngspice block benches of benches/model_*.sp at the corner, "
               "preset time constant and control delay nominal"
               f"; delay lag fitted as first order to a {LAG_STEP_MV} mV step of vctl, {lag['step_ps']:+.2f} ps, "
               f"with {100 * lag['overshoot']:.0f} % overshoot and an rms residual of "
               f"{100 * lag['residual']:.0f} % of the step"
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
        f"vctl_low_v = {parameters.vctl_low_v:.4f}",
        f"vctl_high_v = {parameters.vctl_high_v:.4f}",
        f"hysteresis_mv = {parameters.hysteresis_v * 1e3:.2f}",
        f"delay_time_constant_ns = {parameters.delay_time_constant_s * 1e9:.3f}",
    ]
    for rate in parameters.charge_rates_hz or [None]:
        period = None if rate is None else 1 / rate
        name = "" if rate is None else f"_{rate / 1e6:.0f}mhz"
        lines.append(f"detector_gain_ua{name} = {line.detector_gain_a(parameters.vmid_v, period) * 1e6:.2f}")
        lines.append(f"lock_error_ps{name} = {line.lock_error_s(parameters.vmid_v, period) * 1e12:.2f}")
    for rate, tables in zip(parameters.charge_rates_hz, parameters.charge_fc):
        for vctl, row in zip(parameters.charge_vctl_v, tables):
            lines.append(f"charge rate_mhz={rate / 1e6:.0f} vctl={vctl:.2f} " + " ".join(
                f"{1e12 * offset:g}:{value:.3f}" for offset, value in zip(parameters.charge_offsets_s, row)))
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
