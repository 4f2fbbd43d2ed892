"""Strobe position of every interpolator code on the locked line, and the sweep report at every corner."""

import argparse
import os
import math
import re
import resource
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop, spacing, spice, stimulus  # noqa: E402
from model import corners, measure  # noqa: E402
from model.edge import Line, ModelError  # noqa: E402

CODES = 128
OCTANT_CODES = 16
DECKS = 4
LINES = tuple(f"sela{index}" for index in range(4)) + tuple(f"selb{index}" for index in range(4)) \
    + tuple(f"w{index}" for index in range(16))
# Cycles from a change to the strobe edge that is read, by the code's place in its octant. The first
# code of an octant leaves one selector without a unit cell, its tail floats and the strobe creeps
# over several cycles, and the second code discharges that tail again. Set by --settle-check.
SETTLE_CYCLES = {0: 4, 1: 2}
OTHER_SETTLE_CYCLES = 1
CHECK_SETTLE_CYCLES = 7
CHANGE_PHASE = 0.25
# the fast corner's replica bias rings for about 40 ns after the start
LEAD_NS = 40.0
STEPS_PER_CYCLE = spacing.STEPS_PER_CYCLE
TRUNCATION_TOLERANCE = spacing.TRUNCATION_TOLERANCE
SEARCH_CODE = 0
SLOPE_STEP_V = 0.05
SETTLE_CHECK_RUNS = ((62, 6), (126, 6))
SETTLE_LIMIT_S = 0.1e-12
DNL_LIMIT_LSB = 0.5
TRACED = ("clock", "line") + spacing.STAGES + ("strobe",)

# the blocks of the top level that do not bear on the strobe once vctl is forced
LEFT_OUT = ("xpfd", "xcp", "xmon", "cw_up", "cw_dn", "cw_upb", "cw_dnb", "cw_vctllow", "cw_vctlhigh")
PORTS = ("vdd vss en clkp clkn ring band2 band1 band0 " + " ".join(LINES[3::-1]) + " " + " ".join(LINES[7:3:-1])
         + " " + " ".join(f"w{index}" for index in range(15, -1, -1)) + " clk_ref clk_line ph2 ph4 ph6 strobe strobeb")
# kit inverters stand for the detector's two input pins (inv_4, 7.4 um of gate against 6.4 um)
DETECTOR_PINS = ("xpin_pdref n_pdref pd_ref vdd vss sg13g2_inv_4", "xpin_pdfb n_pdfb pd_fb vdd vss sg13g2_inv_4")

CONFIG = "signoff/levee_strobe.toml"
REPORT_CORNERS = ("typical", "slow", "fast")
REPORT_RATES_MHZ = (300, 600)
REPORT_RUNS_AT_ONCE = 3
JOBS_VARIABLE = "STROBE_SWEEP_JOBS"
DOCUMENT = ROOT / "doc" / "strobe_sweep.rst"
PLOT = ROOT / "plots" / "strobe_sweep.png"
NUMBER = measure.NUMBER_PATTERN
CODE_LINE = re.compile(rf"code (\d+) position_ps {NUMBER} dnl_lsb {NUMBER} inl_lsb {NUMBER}")
FIGURE_LINE = re.compile(rf"^(\w+) = {NUMBER}\s*$", re.M)
CHECK_TOLERANCE_LSB = 0.002


class SweepError(RuntimeError):
    pass


# dnl and inl

def lsb(period):
    return period / CODES


def code_steps(positions, period):
    """Step into each code from the one before it in LSB of T/128, code 0's from code 127 a period earlier.

    Positions are strobe edges against the reference edge and may wrap at the period, so each step
    is taken within half a period, and the steps must add up to exactly one period.
    """
    positions = measure._samples("positions", positions)
    if positions.size != CODES:
        raise measure.MeasurementError(f"{positions.size} positions, one for each of {CODES} codes is needed")
    if not (np.isfinite(period) and period > 0):
        raise measure.MeasurementError(f"a period of {period}")
    steps = np.diff(np.concatenate([positions[-1:] - period, positions]))
    steps = (steps + period / 2) % period - period / 2
    total = steps.sum() / lsb(period)
    if abs(total - CODES) > 1e-6:
        raise measure.MeasurementError(f"the codes go {total:.2f} LSB around the period, not {CODES}")
    return steps / lsb(period)


def dnl(positions, period):
    return code_steps(positions, period) - 1


def inl(positions, period):
    """Departure of each code from a line of slope T/128 whose offset is fitted to all codes."""
    steps = code_steps(positions, period)
    steps[0] = 0.0
    residual = np.cumsum(steps) - np.arange(CODES)
    return residual - residual.mean()


def worst(values):
    values = measure._samples("values", values)
    index = int(np.argmax(np.abs(values)))
    return index, float(abs(values[index]))


# bench top level

def statements(text):
    """Netlist statements with their continuation lines joined."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def bench_top(top_text):
    """The top level without the detector, pump and vctl monitor, as subcircuit strobe_path.

    With vctl forced these blocks reach the strobe only through the converter outputs c_pd and c_fb,
    which keep a load of the detector's pin size.
    """
    body, missing, header = [], set(LEFT_OUT), None
    for statement in statements(top_text):
        words = statement.split()
        name = words[0].lower() if words else ""
        if name == ".subckt":
            header = statement
            continue
        if name == ".ends":
            continue
        if name in missing:
            missing.discard(name)
            continue
        body.append(statement)
    if header is None or header.split()[1] != "levee_strobe":
        raise SweepError("the top level has no subcircuit levee_strobe")
    if missing:
        raise SweepError(f"the top level no longer has {', '.join(sorted(missing))}")
    nets = set(" ".join(body).split())
    absent = [port for port in PORTS.split() if port not in nets]
    if absent:
        raise SweepError(f"the top level no longer uses {', '.join(absent)}")
    return "\n".join([f".subckt strobe_path {PORTS}", *body, "* detector input pins", *DETECTOR_PINS,
                      ".ends strobe_path"])


def code_drivers(schedule, vdd):
    """Interpolator lines through kit buffers, each line that the schedule never changes on a tie cell.

    schedule holds (time ns, code) pairs, the first at time 0.
    """
    levels = [(moment, stimulus.interpolator_lines(code)) for moment, code in schedule]
    lines, nets = ["* interpolator lines through kit buffers"], {}
    for name in LINES:
        steps = [(moment, found[name]) for moment, found in levels]
        if all(level == steps[0][1] for _, level in steps):
            nets[name] = "tie_high" if steps[0][1] else "tie_low"
            continue
        lines.append(f"vs_{name} s_{name} 0 {stimulus._pwl(steps, vdd)}")
        lines.append(f"xb_{name} {name} s_{name} vbench 0 sg13g2_buf_1")
        nets[name] = name
    return lines, nets


def sweep_deck(period_ns, vdd, band, vctl, schedule, stop_ns, data, edge_ps=stimulus.EDGE_PS, usage=True):
    """The bench top level in DLL mode with vctl forced and the code stepped by the schedule."""
    step_ns = period_ns / STEPS_PER_CYCLE
    drivers, nets = code_drivers(schedule, vdd)
    lines = [bench_top((ROOT / "analog" / "levee_strobe.spice").read_text()),
             f".option method=trap trtol={TRUNCATION_TOLERANCE}",
             ".option klu",
             "vip vip 0 {vdd}",
             "vbench vbench 0 {vdd}",
             f"vforce xtop.vctl 0 {vctl:.6f}"]
    lines += stimulus.clock_lines(period_ns, edge_ps=edge_ps)
    lines += ["* static logic outputs on tie cells",
              "vs_high s_high 0 {vdd}",
              "xb_high tie_high s_high vbench 0 sg13g2_buf_1",
              "vs_low s_low 0 0",
              "xb_low tie_low s_low vbench 0 sg13g2_buf_1",
              "xb_en en s_high vbench 0 sg13g2_buf_1"]
    lines += drivers
    static = ["tie_low"] + ["tie_high" if band >> bit & 1 else "tie_low" for bit in (2, 1, 0)]
    selects = " ".join(nets[f"sela{index}"] for index in (3, 2, 1, 0)) + " " \
        + " ".join(nets[f"selb{index}"] for index in (3, 2, 1, 0))
    weights = " ".join(nets[f"w{index}"] for index in range(15, -1, -1))
    lines += [f"xtop vip 0 en clkp clkn {' '.join(static)} {selects}",
              f"+ {weights}",
              "+ clk_ref clk_line ph2 ph4 ph6 strobe strobeb strobe_path"]
    lines += [line for line in stimulus.load_lines() if not line.startswith(("cw_lead", "cw_near"))]
    lines += [f".tran {step_ns:.5g}n {stop_ns:.5g}n 0 {step_ns:.5g}n",
              ".control",
              "run",
              f"wrdata {data} v(clkp)-v(clkn) "
              + " ".join(f"v(xtop.{node}p)-v(xtop.{node}n)" for node in ("lin",) + spacing.STAGES) + " v(strobe)"]
    if usage:
        lines.append("rusage all")
    lines.append(".endc")
    return "\n".join(lines)


def read_trace(path):
    return stimulus.read_data(path, TRACED)


def run_deck(name, title, text):
    log = spice.run(name, title, text)
    spent = loop.usage(log)
    print(f"{name}: {spent['points']:.0f} time points, {spent['rejected']:.0f} rejected, "
          f"{spent['analysis_s']:.1f} s of analysis", flush=True)
    return read_trace(spice.work_folder() / f"{name}.dat")


# edges

def reference_edges(trace):
    return measure.crossing_times(trace["time"], trace["clock"], np.zeros_like(trace["time"]), "rising")


def strobe_edges(trace, vdd):
    return measure.crossing_times(trace["time"], trace["strobe"], np.full_like(trace["time"], vdd / 2), "rising")


def place(edge, reference, period):
    """Strobe edge against the last reference edge at or before it, from 0 to a period."""
    before = reference[reference <= edge]
    if before.size == 0 or edge - before[-1] > 1.01 * period:
        raise measure.MeasurementError(f"no reference edge within a period before the strobe at {edge * 1e9:.4f} ns")
    return float(edge - before[-1])


def settle_cycles(code):
    return SETTLE_CYCLES.get(code % OCTANT_CODES, OTHER_SETTLE_CYCLES)


def settled_edges(strobe, changes, settles, period):
    """The strobe edge settle cycles after each change: the (settle + 1)th rising edge after it.

    Exactly settle + 1 rising edges must follow each change within settle + 1 periods, so a
    missing strobe edge or a glitch fails.
    """
    strobe = np.asarray(strobe, dtype=float)
    found = []
    for change, settle in zip(changes, settles, strict=True):
        inside = strobe[(strobe > change) & (strobe <= change + (settle + 1) * period)]
        if inside.size != settle + 1:
            raise measure.MeasurementError(f"{inside.size} strobe edges within {settle + 1} periods after the change "
                                           f"at {change * 1e9:.4f} ns, {settle + 1} expected")
        found.append(float(inside[-1]))
    return np.array(found)


def code_positions(trace, changes, settles, period, vdd):
    reference = reference_edges(trace)
    strobe = strobe_edges(trace, vdd)
    if reference.size < 2 or strobe.size < 2:
        raise measure.MeasurementError(f"{reference.size} reference and {strobe.size} strobe edges in the run")
    return np.array([place(edge, reference, period) for edge in settled_edges(strobe, changes, settles, period)])


def lock_errors(trace, start):
    """Stage-4 falling edge against the line input's rising edge for each cycle after start."""
    zero = np.zeros_like(trace["time"])
    line = measure.crossing_times(trace["time"], trace["line"], zero, "rising")
    stage = measure.crossing_times(trace["time"], trace["s4"], zero, "falling")
    errors = measure.phase_errors(line, stage)
    errors = errors[(line > start) & np.isfinite(errors)]
    if errors.size < 2:
        raise measure.MeasurementError(f"{errors.size} lock errors after {start * 1e9:.3f} ns")
    return errors


# schedule

def lead_cycles(period_ns):
    return math.ceil(LEAD_NS / period_ns - 1e-9)


def change_times(period_ns, edge_ps, lead_place_ns, sequence, settles):
    """Times of the changes to sequence[1:], each a quarter period after the strobe's rising edge of
    the code before it, from the expected place of the lead code sequence[0] in the cycle.

    settles[i] is the number of cycles that the change to sequence[i + 1] is held before its edge.
    """
    crossing = 0.2 * period_ns + stimulus.ramp_ns(edge_ps) / 2
    times = [crossing + lead_cycles(period_ns) * period_ns + (lead_place_ns + CHANGE_PHASE * period_ns) % period_ns]
    for index in range(1, len(sequence) - 1):
        moved = (sequence[index] - sequence[index - 1]) % CODES
        times.append(times[-1] + (settles[index - 1] + 1) * period_ns + moved * period_ns / CODES)
    return np.array(times)


def deck_codes(deck):
    size = CODES // DECKS
    return [(deck * size + index) % CODES for index in range(size)]


def sequence_run(name, title, period_ns, vdd, band, vctl, sequence, settles, code0_place_ns, edge_ps):
    """A deck that holds sequence[0] through its lead-in and then steps through the rest; returns the
    trace and the change times in seconds."""
    lead_place = code0_place_ns + sequence[0] * period_ns / CODES
    changes = change_times(period_ns, edge_ps, lead_place, sequence, settles)
    schedule = [(0.0, sequence[0])] + [(float(moment), code) for moment, code in zip(changes, sequence[1:])]
    stop_ns = changes[-1] + (settles[-1] + 1) * period_ns
    trace = run_deck(name, title, sweep_deck(period_ns, vdd, band, vctl, schedule, stop_ns, f"{name}.dat", edge_ps))
    return trace, changes * 1e-9


def sweep_run(name, period_ns, vdd, band, vctl, codes, code0_place_ns, edge_ps):
    """One deck of codes, each after a change from the code before it; returns the positions and lock errors."""
    sequence = [(codes[0] - 1) % CODES] + list(codes)
    settles = [settle_cycles(code) for code in codes]
    trace, changes = sequence_run(name, f"strobe sweep, codes {codes[0]} to {codes[-1]}, band {band}, vctl {vctl:.5f} V",
                                  period_ns, vdd, band, vctl, sequence, settles, code0_place_ns, edge_ps)
    period = period_ns * 1e-9
    return code_positions(trace, changes, settles, period, vdd), lock_errors(trace, changes[0])


# lock

def first_band(corner, half_period):
    """Band whose line delay at vmid in the model's kept parameters for the corner is nearest half a period."""
    try:
        parameters = corners.load(corner)
    except (ModelError, OSError, ValueError):
        return spacing.FIRST_BAND, None
    line = Line(parameters)
    delays = [line.line_delay_s(band, parameters.vmid_v) for band in range(measure.BAND_COUNT)]
    return int(np.argmin([abs(delay - half_period) for delay in delays])), line


def search_point(period_ns, vdd, band, vctl, name, edge_ps):
    stop_ns = (spacing.SETTLE_CYCLES + spacing.MEASURE_CYCLES + 0.5) * period_ns
    trace = run_deck(name, f"line at band {band}, vctl {vctl:.4f} V, code {SEARCH_CODE}",
                     sweep_deck(period_ns, vdd, band, vctl, [(0.0, SEARCH_CODE)], stop_ns, f"{name}.dat", edge_ps))
    period = period_ns * 1e-9
    return trace, spacing.lock_error(spacing.window_edges(trace, period), period)


def lock_line(period_ns, vdd, corner, edge_ps):
    """Band and vctl at which the line's lock error is within the spacing bench's tolerance.

    Returns the band, vctl, lock error and the trace of the last run.
    """
    period = period_ns * 1e-9
    vmid = vdd / 2
    band, model_line = first_band(corner, period / 2)
    band_errors, traces = {}, {}
    while band is not None:
        traces[band], band_errors[band] = search_point(period_ns, vdd, band, vmid, f"band{band}", edge_ps)
        print(f"band {band} at vmid: lock error {band_errors[band] * 1e12:.2f} ps", flush=True)
        band = spacing.pick_band(band_errors, spacing.BAND_CLOSE * period / 2)
    band = min(band_errors, key=lambda tried: abs(band_errors[tried]))
    if abs(band_errors[band]) <= spacing.LOCK_TOLERANCE_S:
        return band, vmid, band_errors[band], traces[band]

    # the first step takes the model's delay slope at the corner where it is kept
    if model_line is None:
        slope = spacing.FIRST_SLOPE_S_PER_V * (period / (1 / 600e6))
    else:
        slope = (model_line.line_delay_s(band, vmid - SLOPE_STEP_V)
                 - model_line.line_delay_s(band, vmid + SLOPE_STEP_V)) / (2 * SLOPE_STEP_V)
    points = [(vmid, band_errors[band])]
    for run in range(spacing.SEARCH_RUNS):
        if len(points) == 1:
            limit = spacing.FIRST_STEP_LIMIT_V
            vctl = vmid + float(np.clip(band_errors[band] / slope, -limit, limit))
        else:
            vctl = spacing.next_vctl(points)
        if not spacing.VCTL_LIMITS[0] <= vctl <= spacing.VCTL_LIMITS[1]:
            raise spacing.SearchError(f"vctl search left {spacing.VCTL_LIMITS[0]} to {spacing.VCTL_LIMITS[1]} V "
                                      f"at {vctl:.4f} V")
        trace, error = search_point(period_ns, vdd, band, vctl, f"search{run}", edge_ps)
        points.append((vctl, error))
        print(f"vctl {vctl:.5f} V: lock error {error * 1e12:.3f} ps", flush=True)
        if abs(error) <= spacing.LOCK_TOLERANCE_S:
            return band, vctl, error, trace
    raise spacing.SearchError(f"no lock point within {spacing.LOCK_TOLERANCE_S * 1e12} ps "
                              f"after {spacing.SEARCH_RUNS} runs")


def code0_place(trace, period, vdd):
    """Mean place of the strobe at the search code over the last measured cycles."""
    reference = reference_edges(trace)
    strobe = strobe_edges(trace, vdd)
    start = trace["time"][-1] - spacing.MEASURE_CYCLES * period
    chosen = strobe[strobe > start]
    if chosen.size < 2:
        raise measure.MeasurementError(f"{chosen.size} strobe edges in the last {spacing.MEASURE_CYCLES} cycles")
    places = np.array([place(edge, reference, period) for edge in chosen])
    angle = np.angle(np.mean(np.exp(2j * np.pi * places / period)))
    return float(angle % (2 * np.pi)) * period / (2 * np.pi)


# bench

def jobs_at_once(environment=None):
    value = stimulus.environment_number(JOBS_VARIABLE, DECKS, lambda value: 1 <= value <= DECKS and value == int(value),
                                        f"a whole number from 1 to {DECKS}", environment)
    return int(value)


def in_turn(jobs, at_once):
    """Run the jobs at_once at a time, and raise the first failure after all have ended."""
    names = list(jobs)
    results = {}
    for first in range(0, len(names), at_once):
        results |= loop.beside({name: jobs[name] for name in names[first:first + at_once]})
    return loop.raise_first_failure(names, results)


def print_step(period_ns):
    print(f"step: trtol {TRUNCATION_TOLERANCE}, maximum step T/{STEPS_PER_CYCLE} ({period_ns / STEPS_PER_CYCLE * 1e3:.3f} ps)")
    print(f"steps_per_cycle = {STEPS_PER_CYCLE}")
    print(f"trtol = {TRUNCATION_TOLERANCE}")


def sweep_main(band=None, vctl=None):
    fref_mhz, vdd = stimulus.environment_rate()
    edge_ps = stimulus.input_edge_ps()
    at_once = jobs_at_once()
    period_ns = 1e3 / fref_mhz
    period = period_ns * 1e-9

    if band is None:
        band, vctl, error, trace = lock_line(period_ns, vdd, os.environ.get("SIGNOFF_CORNER", ""), edge_ps)
    else:
        trace, error = search_point(period_ns, vdd, band, vctl, "given", edge_ps)
        print(f"band {band}, vctl {vctl:.5f} V given: lock error {error * 1e12:.3f} ps", flush=True)
    place_ns = code0_place(trace, period, vdd) * 1e9
    print(f"search code {SEARCH_CODE}: strobe {place_ns * 1e3:.1f} ps after the reference edge", flush=True)

    jobs = {}
    for deck in range(DECKS):
        codes = deck_codes(deck)
        jobs[f"codes{deck}"] = (lambda codes=codes, deck=deck: sweep_run(
            f"codes{deck}", period_ns, vdd, band, vctl, codes, place_ns, edge_ps))
    results = in_turn(jobs, at_once)
    positions = np.concatenate([results[f"codes{deck}"][0] for deck in range(DECKS)])
    codes = np.concatenate([deck_codes(deck) for deck in range(DECKS)])
    if sorted(codes.tolist()) != list(range(CODES)):
        raise SweepError("the decks do not cover every code once")
    positions = positions[np.argsort(codes)]
    sweep_errors = np.concatenate([results[f"codes{deck}"][1] for deck in range(DECKS)])

    steps, integral = dnl(positions, period), inl(positions, period)
    worst_dnl, worst_inl = worst(steps), worst(integral)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_step(period_ns)
    print(f"settle: each code follows a change {CHANGE_PHASE} of a period after the strobe's rising edge, "
          f"after a lead-in of {lead_cycles(period_ns)} cycles, and its strobe is read {SETTLE_CYCLES[0]} cycles later for the "
          f"first code of an octant, {SETTLE_CYCLES[1]} for the second and {OTHER_SETTLE_CYCLES} for the others")
    print(f"settle_cycles_first = {SETTLE_CYCLES[0]}")
    print(f"settle_cycles_second = {SETTLE_CYCLES[1]}")
    print(f"settle_cycles_other = {OTHER_SETTLE_CYCLES}")
    print("dnl: step into each code from the one before, code 0 from code 127 a period earlier, LSB T/128")
    print("inl: against a line of slope T/128 with its offset fitted to all codes")
    print(f"band = {band}")
    print(f"vctl_lock_v = {vctl:.5f}")
    print(f"lock_error_ps = {error * 1e12:.3f}")
    print(f"sweep_lock_error_low_ps = {sweep_errors.min() * 1e12:.3f}")
    print(f"sweep_lock_error_high_ps = {sweep_errors.max() * 1e12:.3f}")
    print(f"period_ps = {period * 1e12:.3f}")
    print(f"lsb_ps = {lsb(period) * 1e12:.4f}")
    for code in range(CODES):
        print(f"code {code} position_ps {positions[code] * 1e12:.3f} dnl_lsb {steps[code]:.4f} inl_lsb {integral[code]:.4f}")
    print(f"dnl_worst_code = {worst_dnl[0]}")
    print(f"inl_worst_code = {worst_inl[0]}")
    print(f"dnl_lsb = {worst_dnl[1]:.4f}")
    print(f"inl_lsb = {worst_inl[1]:.4f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


def settle_classes(found, sequence, limit=SETTLE_LIMIT_S):
    """Shortest settle for the first code of an octant, the second and the others: the fewest cycles
    after a change at which the strobe lies within limit of its place two cycles later, for every
    code of the class, at that settle and every longer one that can be checked.

    found[edge][index] is the position on rising edge edge + 1 after the change to sequence[index + 1].
    """
    checked = len(found) - 2
    classes = {"first": [], "second": [], "other": []}
    for index, code in enumerate(sequence[1:]):
        offset = code % OCTANT_CODES
        classes["first" if offset == 0 else "second" if offset == 1 else "other"].append(index)
    shortest = {}
    for name, members in classes.items():
        if not members:
            continue
        holds = [all(abs(found[settle][index] - found[settle + 2][index]) <= limit for index in members)
                 for settle in range(checked)]
        found_settle = None
        for settle in range(checked - 1, -1, -1):
            if not holds[settle]:
                break
            found_settle = settle
        shortest[name] = found_settle
    return shortest


def settle_main(band=None, vctl=None):
    """Positions read on rising edges 1 to CHECK_SETTLE_CYCLES + 1 after each change, over a few runs
    of consecutive codes."""
    fref_mhz, vdd = stimulus.environment_rate()
    edge_ps = stimulus.input_edge_ps()
    period_ns = 1e3 / fref_mhz
    period = period_ns * 1e-9
    if band is None:
        band, vctl, _, trace = lock_line(period_ns, vdd, os.environ.get("SIGNOFF_CORNER", ""), edge_ps)
    else:
        trace = search_point(period_ns, vdd, band, vctl, "settle_lock", edge_ps)[0]
    place_ns = code0_place(trace, period, vdd) * 1e9
    print(f"search code {SEARCH_CODE}: strobe {place_ns * 1e3:.1f} ps after the reference edge", flush=True)

    settle = CHECK_SETTLE_CYCLES
    jobs = {}
    for first, count in SETTLE_CHECK_RUNS:
        sequence = [(first + index - 1) % CODES for index in range(count + 1)]
        jobs[f"settle{first}"] = (lambda sequence=sequence, first=first: sequence_run(
            f"settle{first}", f"settling after code changes from code {first}, band {band}, vctl {vctl:.5f} V",
            period_ns, vdd, band, vctl, sequence, [settle] * count, place_ns, edge_ps) + (sequence,))
    results = in_turn(jobs, jobs_at_once())
    print_step(period_ns)
    print(f"lead-in {lead_cycles(period_ns)} cycles, every code held {settle + 1} cycles")
    found_all, sequence_all = [[] for _ in range(settle + 1)], [None]
    for trace, changes, sequence in results.values():
        found = [code_positions(trace, changes, [edge] * len(changes), period, vdd) for edge in range(settle + 1)]
        for index, code in enumerate(sequence[1:]):
            last = found[settle][index]
            print(f"code {code}: edge {settle + 1} at {last * 1e12:.3f} ps; "
                  + ", ".join(f"edge {edge + 1} {(found[edge][index] - last) * 1e12:+.3f}" for edge in range(settle)))
        for edge in range(settle + 1):
            found_all[edge] += list(found[edge])
        sequence_all += sequence[1:]
    for name, shortest in settle_classes(found_all, sequence_all).items():
        print(f"shortest_settle_{name} = {'none' if shortest is None else shortest}")


# report

@dataclass
class Run:
    corner: str
    rate_mhz: int
    folder: Path
    status: int = None
    wall_s: float = None
    cpu_s: float = None
    figures: dict = field(default_factory=dict)
    positions_ps: np.ndarray = None
    dnl: np.ndarray = None
    inl: np.ndarray = None
    problem: str = None

    @property
    def name(self):
        return f"{self.corner}_{self.rate_mhz}"


def read_codes(text):
    """Per-code lines of a bench log: positions (ps), DNL and INL (LSB), by code.

    A line that begins with 'code' and does not read as one, a repeated code or a missing code fails.
    """
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("code "):
            continue
        match = CODE_LINE.fullmatch(line.strip())
        if match is None:
            raise SweepError(f"line {number}: cannot read {line.strip()!r}")
        code = int(match.group(1))
        if code >= CODES or code in rows:
            raise SweepError(f"line {number}: code {code} is out of range or repeated")
        rows[code] = [float(value) for value in match.groups()[1:]]
    missing = sorted(set(range(CODES)) - set(rows))
    if missing:
        raise SweepError(f"no line for code{'s' if len(missing) > 1 else ''} {', '.join(map(str, missing[:8]))}"
                         + (" and more" if len(missing) > 8 else ""))
    table = np.array([rows[code] for code in range(CODES)])
    return table[:, 0], table[:, 1], table[:, 2]


def read_run(text):
    """Positions, DNL, INL and figures of a bench log, with the printed DNL and INL checked against
    those of the positions."""
    figures = {name: float(value) for name, value in FIGURE_LINE.findall(text)}
    for name in ("period_ps", "dnl_lsb", "inl_lsb"):
        if name not in figures:
            raise SweepError(f"the log has no {name}")
    positions, steps, integral = read_codes(text)
    period = figures["period_ps"]
    expected_steps, expected_integral = dnl(positions, period), inl(positions, period)
    if np.max(np.abs(expected_steps - steps)) > CHECK_TOLERANCE_LSB \
            or np.max(np.abs(expected_integral - integral)) > CHECK_TOLERANCE_LSB:
        raise SweepError("the printed DNL or INL does not follow from the printed positions")
    if abs(worst(steps)[1] - figures["dnl_lsb"]) > CHECK_TOLERANCE_LSB \
            or abs(worst(integral)[1] - figures["inl_lsb"]) > CHECK_TOLERANCE_LSB:
        raise SweepError("dnl_lsb or inl_lsb is not the worst of the codes")
    return figures, positions, steps, integral


def run_bench(run):
    """signoff sim of the interp bench at one corner and rate, one deck at a time."""
    run.folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, "interp", "--corner", run.corner, "--at", f"fref_mhz={run.rate_mhz}",
               "--out", str(run.folder)]
    environment = dict(os.environ, **{JOBS_VARIABLE: "1"})
    start = time.monotonic()
    with open(run.folder.parent / f"{run.name}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=environment)
        # wait4 gives the CPU time of the run and of every process it waited for
        _, status, usage = os.wait4(process.pid, 0)
    run.status = os.waitstatus_to_exitcode(status)
    run.wall_s = time.monotonic() - start
    run.cpu_s = usage.ru_utime + usage.ru_stime
    print(f"{run.name}: exit {run.status}, {run.wall_s / 60:.1f} min wall, {run.cpu_s / 60:.1f} min CPU", flush=True)


def bench_log(run):
    found = sorted((run.folder / "spec" / "interp").glob(f"{run.corner}_*/command.log"))
    if len(found) != 1:
        raise SweepError(f"expected one interp run folder under {run.folder}, found {len(found)}")
    return found[0]


def load_run(run):
    try:
        log = bench_log(run)
        run.figures, run.positions_ps, run.dnl, run.inl = read_run(log.read_text(errors="replace"))
    except (OSError, ValueError, RuntimeError) as error:
        run.problem = str(error)
        failure = run.folder.parent / f"{run.name}.log"
        if failure.is_file():
            lines = [line.strip() for line in failure.read_text(errors="replace").splitlines()
                     if re.search(r"fail|error|missed", line, re.I)]
            if lines:
                run.problem += " (" + " / ".join(lines[-2:]) + ")"


def tree_commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def tree_changed():
    try:
        return bool(subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                   check=True).stdout.strip())
    except (OSError, subprocess.CalledProcessError):
        return False


def plot(runs, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(7.5, 4.6), sharex=True, sharey="row")
    colours = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    for column, rate in enumerate(REPORT_RATES_MHZ):
        for row, (label, attribute) in enumerate((("DNL (LSB)", "dnl"), ("INL (LSB)", "inl"))):
            ax = axes[row][column]
            for run in runs:
                values = getattr(run, attribute)
                if run.rate_mhz == rate and values is not None:
                    ax.plot(range(CODES), values, color=colours.get(run.corner), linewidth=0.8, label=run.corner)
            if attribute == "dnl":
                for limit in (-DNL_LIMIT_LSB, DNL_LIMIT_LSB):
                    ax.axhline(limit, color="grey", linewidth=0.6, linestyle="--")
                ax.set_title(f"{rate} MHz", fontsize=9)
            ax.set_xlim(0, CODES - 1)
            ax.set_xticks(range(0, CODES + 1, 32))
            ax.grid(linewidth=0.3)
            ax.tick_params(labelsize=7)
            if column == 0:
                ax.set_ylabel(label, fontsize=8)
            if row == 1:
                ax.set_xlabel("code", fontsize=8)
    labelled = {label: handle for ax in axes.flat for handle, label in zip(*ax.get_legend_handles_labels())}
    if labelled:
        figure.legend(labelled.values(), labelled.keys(), fontsize=7, loc="upper right", ncol=3)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def csv_table(title, header, rows):
    lines = [f".. csv-table:: {title}", "   :header: " + ", ".join(f'"{cell}"' for cell in header), ""]
    lines += ["   " + ", ".join(str(cell) for cell in row) for row in rows]
    return lines + [""]


def value(number, digits):
    return "n/a" if number is None else f"{number:.{digits}f}"


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), width=100, break_on_hyphens=False) + [""]


def section(title):
    return [title, "-" * len(title), ""]


def document(runs, out, commit, changed):
    measured = [run for run in runs if run.problem is None]
    lines = [".. generated by benches/strobe_sweep.py --report (make strobe-sweep) from signoff sim runs of the",
             f".. interp bench ({', '.join(run.name for run in runs)}) in {os.path.relpath(out, ROOT)}, on commit "
             f"{commit}" + (" with uncommitted changes" if changed else ""),
             "",
             "Strobe sweep",
             "============",
             ""]
    lines += paragraph(
        "The interpolator places the strobe in 128 steps of T/128 a reference period. Code bits 6 to 4 choose",
        "the pair of adjacent phases and bits 3 to 0 steer 0 to 15 of the 16 unit cells from the earlier phase",
        "to the later one. This report gives the strobe position of every code at the typical, slow and fast",
        "corners at 300 and 600 MHz, with its DNL and INL. The delay line is extracted and every other block is",
        "a schematic.")

    lines += section("Testbench")
    lines += paragraph(
        "The interp bench runs the top level without the phase detector, charge pump and vctl monitor, and",
        "kit inverters stand for the detector's input pins on the converter outputs. At typical and 600 MHz",
        "this moved the lock error by 0.01 ps and the strobe of code 0 by 0.004 ps against the whole top level",
        "at the same vctl. The forwarded clock enters through the receiver and every code line is driven by a",
        "kit buffer. vctl is forced to the line's lock point, which the band and vctl search of the spacing",
        "bench finds on the same top level to within 0.25 ps of lock error.")
    lines += paragraph(
        f"The 128 codes are split over {DECKS} decks of {CODES // DECKS}, which run side by side, each with its",
        f"own lead-in of {LEAD_NS:g} ns ({lead_cycles(1e3 / 600)} cycles at 600 MHz) at the code before its first.",
        "Every code is reached by one step from",
        "the code before it, placed a quarter period after the strobe's rising edge. The strobe position is the",
        "rising crossing of the CMOS strobe at vdd/2 less the rising crossing of the forwarded clock at the",
        f"receiver's pins before it. It is read {SETTLE_CYCLES[0]} cycles after the change for the first code of an",
        f"octant, {SETTLE_CYCLES[1]} for the second and {OTHER_SETTLE_CYCLES} for the others. The decks run at trtol",
        f"{TRUNCATION_TOLERANCE} with a maximum step of T/{STEPS_PER_CYCLE}.")
    lines += paragraph(
        "The settle check (strobe_sweep.py --settle-check) holds codes 62 to 67 and 126 to 3 for eight cycles",
        "each and compares the strobe on consecutive edges. At 600 MHz at every corner a code other than the",
        "first two of an octant lies within 0.1 ps of its place two cycles later from one cycle after the",
        "change. The first code of an octant leaves one selector without a unit cell, and that selector's tail",
        "then floats and the strobe creeps by about 1 ps over several cycles. It needs four cycles to hold",
        "within 0.1 ps, and the second code, which discharges that tail again, needs two. At the fast corner",
        "the line's replica bias rings for about 40 ns after the start, which sets the lead-in. At 300 MHz",
        "the strobe edge gets three time points at T/100, and its crossing scatters by about 0.3 ps from cycle",
        "to cycle (0.01 LSB), so the check there was run at T/200.")
    lines += paragraph(
        "The DNL of a code is its step from the code before it, in LSB of T/128, less one. The step into code 0",
        "is taken from code 127 one period earlier, so the 128 steps add up to one period. The INL is measured",
        "against a line of slope T/128 whose offset is fitted to all codes (best fit). The specification's",
        f"stretch limit is {DNL_LIMIT_LSB} LSB of DNL, and the row gates nothing.")

    lines += section("Results")
    rows = []
    for run in runs:
        if run.problem is not None:
            rows.append([run.corner, run.rate_mhz, "", "", "", "not measured", "", "not measured", "", "failed"])
            continue
        figures = run.figures
        dnl_code, dnl_worst = worst(run.dnl)
        inl_code, inl_worst = worst(run.inl)
        rows.append([run.corner, run.rate_mhz, int(figures["band"]) if "band" in figures else "",
                     value(figures.get("vctl_lock_v"), 4), value(figures.get("lsb_ps"), 2), value(dnl_worst, 3),
                     dnl_code, value(inl_worst, 3), inl_code, "met" if dnl_worst <= DNL_LIMIT_LSB else "unmet"])
    lines += csv_table("Worst DNL and INL", ["Corner", "Rate (MHz)", "Band", "vctl (V)", "LSB (ps)", "DNL (LSB)",
                                             "DNL code", "INL (LSB)", "INL code", f"DNL against {DNL_LIMIT_LSB} LSB"],
                       rows)
    if measured:
        worst_run = max(measured, key=lambda run: worst(run.dnl)[1])
        firsts = sum(worst(run.dnl)[0] % OCTANT_CODES == 0 for run in measured)
        lines += paragraph(
            f"The worst DNL is {worst(worst_run.dnl)[1]:.3f} LSB, at the {worst_run.corner} corner and",
            f"{worst_run.rate_mhz} MHz on code {worst(worst_run.dnl)[0]}.",
            ("In every run" if firsts == len(measured) else f"In {firsts} of the {len(measured)} runs"),
            "the worst step is the step into the first code of an octant, where the idle selector moves to the",
            "next phase.")
    lines += [".. image:: ../plots/strobe_sweep.png", ""]

    lines += section("Runs")
    lines += paragraph(
        f"Each run is ``signoff sim {CONFIG} interp --corner CORNER --at fref_mhz=RATE``, with",
        f"{JOBS_VARIABLE}=1 so that its decks run one after another, and three runs at once. The CPU time of a",
        "run is that of signoff sim and everything it waited for, and the ngspice share is the bench's own",
        "cpu_minutes. The lock error over the sweep is the range of the stage-4 error of the forced line over",
        "the four decks, which moves with the code because the selected pairs load the taps. Other",
        "simulations shared the machine, so the times are longer than on an idle one.")
    rows = []
    for run in runs:
        figures = run.figures
        low, high = figures.get("sweep_lock_error_low_ps"), figures.get("sweep_lock_error_high_ps")
        rows.append([run.corner, run.rate_mhz, "not run" if run.status is None else run.status,
                     value(None if run.wall_s is None else run.wall_s / 60, 1),
                     value(None if run.cpu_s is None else run.cpu_s / 60, 1), value(figures.get("cpu_minutes"), 1),
                     value(figures.get("lock_error_ps"), 3),
                     "n/a" if low is None or high is None else f"{low:.2f} to {high:.2f}"])
    lines += csv_table("Runs", ["Corner", "Rate (MHz)", "Exit", "Wall (min)", "CPU (min)", "ngspice CPU (min)",
                                "Lock error (ps)", "Lock error over the sweep (ps)"], rows)

    for rate in REPORT_RATES_MHZ:
        chosen = [run for run in measured if run.rate_mhz == rate]
        lines += section(f"Codes at {rate} MHz")
        if not chosen:
            lines += paragraph(f"No run at {rate} MHz was measured.")
            continue
        lines += paragraph("Positions are in ps after the reference edge, and DNL and INL in LSB of T/128",
                           f"({1e6 / rate / CODES:.2f} ps).")
        header = ["Code"]
        for run in chosen:
            header += [f"{run.corner} (ps)", f"{run.corner} DNL", f"{run.corner} INL"]
        rows = [[code] + [cell for run in chosen for cell in (f"{run.positions_ps[code]:.2f}", f"{run.dnl[code]:+.3f}",
                                                               f"{run.inl[code]:+.3f}")]
                for code in range(CODES)]
        lines += csv_table(f"Strobe position, DNL and INL at {rate} MHz", header, rows)

    lines += section("Failures")
    failed = [run for run in runs if run.problem is not None]
    if failed:
        lines += paragraph("These runs gave no figures and are left out of the tables above.")
        lines += [f"* {run.corner} at {run.rate_mhz} MHz: {run.problem}" for run in failed] + [""]
    else:
        lines += paragraph("Every run measured all 128 codes.")
    return "\n".join(lines).rstrip() + "\n"


def report_main(out, run_benches=True):
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    commit, changed = tree_commit(), tree_changed()
    runs = [Run(corner, rate, out / f"{corner}_{rate}") for corner in REPORT_CORNERS for rate in REPORT_RATES_MHZ]
    record = out / "runs.txt"
    if run_benches:
        for run in runs:
            for stale in (run.folder / "spec" / "interp").glob("*"):
                shutil.rmtree(stale)
        with ThreadPoolExecutor(REPORT_RUNS_AT_ONCE) as pool:
            list(pool.map(run_bench, runs))
        record.write_text(f"commit {commit}{' with uncommitted changes' if changed else ''}\n"
                          + "".join(f"{run.name} {run.status} {run.wall_s:.1f} {run.cpu_s:.1f}\n" for run in runs))
    else:
        recorded = record.read_text().splitlines() if record.is_file() else []
        if recorded:
            words = recorded[0].split(maxsplit=2)
            commit, changed = words[1], len(words) > 2
        times = {line.split()[0]: line.split()[1:] for line in recorded[1:]}
        for run in runs:
            if run.name in times:
                status, wall, cpu = times[run.name]
                run.status, run.wall_s, run.cpu_s = int(status), float(wall), float(cpu)
    for run in runs:
        load_run(run)
        if run.problem is None:
            print(f"{run.name}: dnl_lsb {run.figures['dnl_lsb']:.4f}, inl_lsb {run.figures['inl_lsb']:.4f}")
        else:
            print(f"{run.name} failed: {run.problem}")
    plot(runs, PLOT)
    DOCUMENT.write_text(document(runs, out, commit, changed))
    print(f"wrote {os.path.relpath(DOCUMENT, ROOT)} and {os.path.relpath(PLOT, ROOT)}")
    return 1 if any(run.problem is not None for run in runs) else 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="strobe position of every interpolator code")
    parser.add_argument("--report", action="store_true", help="run the bench at every corner and rate and write the report")
    parser.add_argument("--out", type=Path, help="folder for the report's runs")
    parser.add_argument("--no-run", action="store_true", help="report on the runs already in --out")
    parser.add_argument("--settle-check", action="store_true", help="positions on the edges after a change at a few codes")
    parser.add_argument("--band", type=int, help="band, in place of the search")
    parser.add_argument("--vctl", type=float, help="vctl, in place of the search, V")
    options = parser.parse_args(arguments)
    if options.report:
        if options.out is None:
            parser.error("--report needs --out")
        return report_main(options.out, run_benches=not options.no_run)
    if (options.band is None) != (options.vctl is None):
        parser.error("--band and --vctl go together")
    if options.settle_check:
        settle_main(options.band, options.vctl)
        return 0
    sweep_main(options.band, options.vctl)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as error:
        print(f"strobe sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
