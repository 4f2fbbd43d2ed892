"""Settling run of the closed loop: behavioural delay line, every other block on transistors, the RTL replayed."""

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop, spice, stimulus  # noqa: E402
from model import measure, preset  # noqa: E402

HERE = Path(__file__).resolve().parent
LINE_MODEL = HERE / "behavioural" / "delay_line.spice"
LINE_NAME = "delay_line_behavioural"
NUMBER = measure.NUMBER_PATTERN

# Stage gain, selector pole and common mode were set against the real line at typical, 600 MHz,
# band 5 and vmid: stage 4 swings 0.35 V pk-pk with a 340 ps 20-80 % edge against 0.34 V and 353 ps,
# and the line input 0.44 V with 421 ps against 0.45 V and 378 ps.
STAGE_GAIN = 1.6
SELECT_RATIO = 2.0
COMMON_DROP = 0.275
FIT_TOLERANCE_S = 1e-12
FIT_STEPS = 200
FIT_CYCLES = 12
FIT_GRID = np.linspace(2.0, 16.0, 57)

LEAD_CYCLES = 6
SWITCH_CYCLES = 3
PHASE_CYCLES = 4
RUN_CYCLES = 140
FINAL_CYCLES = 48
IDEAL_STOP_CYCLES = 400
IDEAL_MARGIN_NS = 150.0
# forwarded clock to clk_ref, only for placing the ideal clocks of the first logic run
REFERENCE_DELAY_NS = 0.25
LINE_DELAY_NS = 0.1

ANALOG_OUTPUTS = ("bias_en", "ring", "band", "preset", "pfd_rst", "sela", "selb", "weight")
RECORD_FIELDS = ANALOG_OUTPUTS + ("lock", "loss_of_lock", "cal_fail")
RECORD_WIDTHS = (1, 1, 3, 1, 1, 4, 4, 16, 1, 1, 1)
RECORD_LINE = re.compile(r"^(\d+) " + " ".join(f"([01xz]{{{width}}})" for width in RECORD_WIDTHS) + r"$")
RECORD_END = re.compile(r"^end (\d+)$")
CLOCKS = ("clk_ref", "clk_line", "ph2", "ph4", "ph6")
TRACE = ("line", "s4", "vctl", "preset", "rst") + stimulus.LOGIC_INPUTS


@dataclasses.dataclass
class SettlingResult:
    lock_cycles: int
    settled_cycles: int
    flag_cycle: int
    release_s: float
    vctl_end: float
    report: list


# fit of the behavioural line

def chain_delays(ratios, gain=STAGE_GAIN, select_ratio=SELECT_RATIO, steps=FIT_STEPS, cycles=FIT_CYCLES):
    """Line input to stage 4 delay in periods for each period-to-time-constant ratio.

    The selector and four single-pole tanh stages of the behavioural line, driven by a square wave
    at the receiver's swing, in the stage time constant's own units.
    """
    ratios = np.atleast_1d(np.asarray(ratios, dtype=float))
    state = np.zeros((ratios.size, 5))
    rate = np.array([1 / select_ratio, 1, 1, 1, 1])
    step = ratios[:, None] / steps

    def slope(values, drive):
        previous = np.concatenate([np.full((ratios.size, 1), drive), values[:, :-1]], axis=1)
        return (np.tanh(gain * previous) - values) * rate

    kept = []
    for index in range(steps * cycles):
        drive = 1.0 if index % steps < steps / 2 else -1.0
        k1 = slope(state, drive)
        k2 = slope(state + step / 2 * k1, drive)
        k3 = slope(state + step / 2 * k2, drive)
        k4 = slope(state + step * k3, drive)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if index >= steps * (cycles - 3):
            kept.append(state[:, [0, 4]].copy())
    kept = np.array(kept)
    moments = np.arange(len(kept)) / steps
    delays = []
    for column in range(ratios.size):
        found = []
        for edge in ("rising", "falling"):
            first = measure.crossing_times(moments, kept[:, column, 0], np.zeros(len(kept)), edge)
            last = measure.crossing_times(moments, kept[:, column, 1], np.zeros(len(kept)), edge)
            found += [last[last > moment][0] - moment for moment in first if np.any(last > moment)]
        delays.append(np.mean(found) if found else np.nan)
    return np.array(delays)


def checked_table(delays, vctls):
    """Delays in seconds at exactly the window points, falling as vctl rises."""
    missing = [vctl for vctl in vctls if vctl not in delays]
    if missing:
        raise measure.MeasurementError(f"the delay table has no point at vctl {', '.join(f'{v:g}' for v in missing)} V")
    values = np.array([delays[vctl] for vctl in vctls], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasurementError("the delay table holds a delay that is not positive")
    if np.any(np.diff(vctls) <= 0) or np.any(np.diff(values) >= 0):
        raise measure.MeasurementError("the delay table does not fall monotonically as vctl rises: "
                                       + ", ".join(f"{value * 1e12:.1f} ps" for value in values))
    return values


def fit_line(delays, vctls, period):
    """Stage time constants in seconds at the window points that give the table's delays."""
    values = checked_table(delays, vctls)
    shares = chain_delays(FIT_GRID)
    if not np.all(np.isfinite(shares)) or np.any(np.diff(shares) >= 0):
        raise measure.MeasurementError("the behavioural chain's delay does not fall with its rate")
    wanted = values / period
    if wanted.max() > shares[0] or wanted.min() < shares[-1]:
        raise measure.MeasurementError(f"delays of {wanted.min():.3f} to {wanted.max():.3f} periods lie outside "
                                       f"the chain's {shares[-1]:.3f} to {shares[0]:.3f}")
    ratios = np.interp(wanted, shares[::-1], FIT_GRID[::-1])
    return {vctl: period / ratio for vctl, ratio in zip(vctls, ratios)}


def corrected(taus, wanted, found):
    """Time constants scaled by the ratio of wanted to found delay at each point."""
    if set(taus) != set(wanted) or set(wanted) != set(found):
        raise measure.MeasurementError("the fit check does not cover the points of the fit")
    if any(not found[vctl] > 0 for vctl in found):
        raise measure.MeasurementError("the fit check gave a delay that is not positive")
    return {vctl: taus[vctl] * wanted[vctl] / found[vctl] for vctl in taus}


def residual(wanted, found):
    return max(abs(found[vctl] - wanted[vctl]) for vctl in wanted)


def parameter_lines(taus):
    vctls = sorted(taus)
    if len(vctls) != 5:
        raise measure.MeasurementError(f"the behavioural line takes five table points, not {len(vctls)}")
    lines = [f".param line_gain={STAGE_GAIN:g} line_select={SELECT_RATIO:g} line_drop={COMMON_DROP:g}"]
    lines += [f".param line_vctl{index}={vctl:.5g} line_tau{index}={taus[vctl] * 1e9:.6g}"
              for index, vctl in enumerate(vctls, start=1)]
    return lines


def swap_line(text):
    """Deck text whose xline instance uses the behavioural line."""
    pattern = re.compile(r"(?m)^(xline\b(?:.*\n\+)*.*?\s)delay_line\s*$")
    swapped, count = pattern.subn(rf"\g<1>{LINE_NAME}", text)
    if count != 1:
        raise measure.MeasurementError(f"found {count} xline instances of delay_line, one is expected")
    return swapped


def check_deck(period_ns, vdd, band, taus):
    points = [(band, vctl) for vctl in sorted(taus)]
    body = swap_line(loop.gain_deck(period_ns, vdd, points))
    return "\n".join([f".include {LINE_MODEL}", *parameter_lines(taus), body])


def check_delays(period_ns, vdd, band, taus, name):
    log = spice.run(name, "behavioural line in the gain deck", check_deck(period_ns, vdd, band, taus))
    spice.values(log)
    found = {round(float(vctl), 4): float(value) * 1e-12 for _, vctl, value in
             re.findall(rf"^delay band=(\d+) vctl={NUMBER} delay_ps={NUMBER}\s*$", log, re.M)}
    if set(found) != {round(vctl, 4) for vctl in taus}:
        raise measure.MeasurementError(f"the fit check gave delays at {sorted(found)}, not {sorted(taus)}")
    return {vctl: found[round(vctl, 4)] for vctl in taus}


def fitted_line(period_ns, vdd, band, delays, report):
    """Time constants checked against the behavioural line in the gain deck, corrected once."""
    vctls = sorted(delays)
    taus = fit_line(delays, vctls, period_ns * 1e-9)
    found = check_delays(period_ns, vdd, band, taus, "settling_fit")
    miss = residual(delays, found)
    report.append(f"line fit: first check misses the gain deck by {miss * 1e12:.2f} ps at worst")
    if miss > FIT_TOLERANCE_S:
        taus = corrected(taus, delays, found)
        found = check_delays(period_ns, vdd, band, taus, "settling_fit2")
        miss = residual(delays, found)
        report.append(f"line fit: corrected once, now {miss * 1e12:.2f} ps at worst")
        if miss > FIT_TOLERANCE_S:
            raise measure.MeasurementError(f"the behavioural line misses the gain deck by {miss * 1e12:.2f} ps "
                                           "after its correction")
    report.append("line fit: " + ", ".join(f"{found[vctl] * 1e12:.1f} ps (wanted {delays[vctl] * 1e12:.1f}, "
                                           f"tau {taus[vctl] * 1e12:.1f}) at {vctl:.3f} V" for vctl in vctls))
    report.append(f"line_fit_residual_ps = {miss * 1e12:.3f}")
    return taus


# logic events

def logic_events(time, values, vdd):
    """Initial level and (time, level) changes of a logic waveform at vdd/2, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise measure.MeasurementError("a logic waveform needs matching time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("a logic waveform has a value that is not finite or a time that does not rise")
    threshold = vdd / 2
    high = values > threshold
    index = np.flatnonzero(high[1:] != high[:-1])
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    moments = time[index] + fraction * (time[index + 1] - time[index])
    return int(high[0]), list(zip(moments.tolist(), high[index + 1].astype(int).tolist()))


def ideal_events(phases, levels, period, stop):
    """Clocks of 50 % duty rising at phase + k period, and held levels, all from time 0."""
    found = {}
    for name, phase in phases.items():
        changes, moment = [], phase % period
        while moment < stop:
            changes += [(moment, 1), (moment + period / 2, 0)]
            moment += period
        found[name] = (0, changes)
    for name, level in levels.items():
        found[name] = (int(level), [])
    return found


def spliced(ideal, recorded, switch):
    """Each input ideal before switch and as recorded from its first change after it.

    The last ideal change is dropped where it would leave the wrong level before the recorded
    one, so no input gets an extra edge at the joint.
    """
    found = {}
    for name in stimulus.LOGIC_INPUTS:
        first, changes = recorded[name]
        level = first
        for moment, value in changes:
            if moment >= switch:
                break
            level = value
        later = [(moment, value) for moment, value in changes if moment >= switch]
        before = 1 - later[0][1] if later else level
        start, ideal_changes = ideal[name]
        kept = [(moment, value) for moment, value in ideal_changes if moment < switch]
        if kept and kept[-1][1] != before:
            kept.pop()
        if not kept:
            start = before
        found[name] = (start, kept + later)
    return found


def write_events(path, inputs):
    rows = []
    for index, name in enumerate(stimulus.LOGIC_INPUTS):
        start, changes = inputs[name]
        rows.append((0, index, start))
        rows += [(int(round(moment * 1e12)), index, value) for moment, value in changes]
    rows.sort(key=lambda row: row[0])
    Path(path).write_text("".join(f"{moment} {index} {value}\n" for moment, index, value in rows))


def compile_replay(folder, band):
    program = Path(folder) / "replay_logic"
    sources = [str(HERE / "replay_logic.sv")] + sorted(str(path) for path in (spice.ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-I", str(spice.ROOT / "rtl"), "-s", "replay_logic", "-o", str(program),
               f"-Preplay_logic.BAND={band}"]
    try:
        done = subprocess.run(command + sources, capture_output=True, text=True)
    except OSError as error:
        raise spice.SimulationError(f"tool: iverilog did not start: {error}") from None
    if done.returncode != 0 or not program.is_file():
        raise spice.SimulationError(f"tool: iverilog could not compile the replay: {(done.stdout + done.stderr).strip()[:400]}")
    return program


def replay(program, inputs, name):
    folder = program.parent
    events, record = folder / f"{name}_events.txt", folder / f"{name}_record.txt"
    write_events(events, inputs)
    record.unlink(missing_ok=True)
    try:
        done = subprocess.run(["vvp", "-n", str(program), f"+events={events}", f"+record={record}"],
                              capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise spice.SimulationError(f"tool: vvp did not start: {error}") from None
    if done.returncode != 0 or not record.is_file():
        raise spice.SimulationError(f"{name}: the replay failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return read_record(record.read_text())


def read_record(text):
    """(time in s, fields) for every output change of a replay, which must end with its end line."""
    lines = text.splitlines()
    if not lines or not RECORD_END.match(lines[-1].strip()):
        raise measure.MeasurementError("the replay record is truncated: it has no end line")
    states, last = [], -1
    for number, line in enumerate(lines[:-1], start=1):
        match = RECORD_LINE.match(line.strip())
        if match is None:
            raise measure.MeasurementError(f"replay record line {number}: cannot read {line!r}")
        moment = int(match.group(1))
        if moment < last:
            raise measure.MeasurementError(f"replay record line {number}: time runs backwards")
        last = moment
        states.append((moment * 1e-12, dict(zip(RECORD_FIELDS, match.groups()[1:]))))
    if not states:
        raise measure.MeasurementError("the replay record holds no output")
    return states


def falls(states, field):
    found, level = [], None
    for moment, fields in states:
        if level == "1" and fields[field] == "0":
            found.append(moment)
        level = fields[field]
    return found


def release_times(states):
    """The one fall of pfd_rst and the one fall of preset."""
    found = {}
    for field in ("pfd_rst", "preset"):
        moments = falls(states, field)
        if len(moments) != 1:
            raise measure.MeasurementError(f"the logic's {field} fell {len(moments)} times, once is expected")
        found[field] = moments[0]
    if found["preset"] < found["pfd_rst"]:
        raise measure.MeasurementError("the logic released vctl before the detector")
    return found["pfd_rst"], found["preset"]


def expected_outputs(band):
    lines = stimulus.interpolator_lines(0)
    return {"bias_en": "1", "ring": "0", "band": format(band, "03b"),
            "sela": "".join(str(lines[f"sela{index}"]) for index in (3, 2, 1, 0)),
            "selb": "".join(str(lines[f"selb{index}"]) for index in (3, 2, 1, 0)),
            "weight": "".join(str(lines[f"w{index}"]) for index in range(15, -1, -1))}


def check_held(states, release, expected):
    """Refuse a record whose outputs to the analog blocks differ from the deck's or change after release."""
    held = None
    for moment, fields in states:
        if moment <= release:
            held = fields
    if held is None:
        raise measure.MeasurementError("the replay record starts after the release")
    for name, value in expected.items():
        if held[name] != value:
            raise measure.MeasurementError(f"the logic's {name} is {held[name]} at the release, the deck holds {value}")
    for moment, fields in states:
        if moment <= release:
            continue
        changed = [name for name in ANALOG_OUTPUTS if fields[name] != held[name]]
        if changed:
            raise measure.MeasurementError(f"the logic changed {', '.join(changed)} {(moment - release) * 1e9:.3f} ns "
                                           "after the release, so the run is refused")


def flag_levels(states, moments):
    """The lock output at each moment, 0 or 1."""
    times = np.array([moment for moment, _ in states])
    levels = [fields["lock"] for _, fields in states]
    found = []
    for moment in moments:
        index = int(np.searchsorted(times, moment, side="right")) - 1
        level = levels[index] if index >= 0 else "x"
        if level not in ("0", "1"):
            raise measure.MeasurementError(f"the lock flag is {level} at {moment * 1e9:.3f} ns")
        found.append(int(level))
    return np.array(found)


def nearest_edge(edges, moment):
    return int(np.argmin(np.abs(np.asarray(edges) - moment)))


def measured_phases(recorded, start, stop, period):
    """Phase of each clock's rising edges between start and stop, from its recorded changes."""
    phases = {}
    for name in CLOCKS:
        rising = np.array([moment for moment, value in recorded[name][1] if value == 1 and start <= moment < stop])
        if rising.size < 2:
            raise measure.MeasurementError(f"{name} has {rising.size} rising edges in the deck's first cycles")
        angle = np.angle(np.exp(2j * np.pi * rising / period).mean())
        phases[name] = (angle / (2 * np.pi) * period) % period
    return phases


def guessed_phases(period):
    reference = 0.2 * period + stimulus.ramp_ns(stimulus.EDGE_PS) * 0.5e-9 + REFERENCE_DELAY_NS * 1e-9
    line = reference + LINE_DELAY_NS * 1e-9
    return {"clk_ref": reference, "clk_line": line, "ph2": line + period / 4, "ph4": line + period / 2,
            "ph6": line + 3 * period / 4}


# the deck

def settling_deck(period_ns, vdd, band, taus, release_ns, stop_ns, step_ns, edge_ps, truncation_tolerance=None):
    rst_ns, preset_ns = release_ns
    controls = stimulus.Controls(vdd, ring=[(0, 0)], preset=[(0, 1), (preset_ns, 0)], rst=[(0, 1), (rst_ns, 0)],
                                 band=[(0, band)])
    top = swap_line((spice.ROOT / "analog" / "levee_strobe.spice").read_text())
    lines = [top, f".include {LINE_MODEL}", *parameter_lines(taus),
             ".option method=trap" + ("" if truncation_tolerance is None else f" trtol={truncation_tolerance:g}"),
             "vip vip 0 {vdd}",
             "vbench vbench 0 {vdd}"]
    lines += stimulus.clock_lines(period_ns, edge_ps=edge_ps) + stimulus.controls_text(controls)
    lines += stimulus.top_instance(controls) + stimulus.load_lines()
    lines += [f".tran {step_ns:.5g}n {stop_ns:.5g}n 0 {step_ns:.5g}n",
              ".control",
              "run",
              "rusage all",
              "wrdata settling.dat v(xtop.linp)-v(xtop.linn) v(xtop.s4p)-v(xtop.s4n) v(xtop.vctl) v(preset) v(rst) "
              + " ".join(f"v({name})" for name in stimulus.LOGIC_INPUTS),
              ".endc"]
    return "\n".join(lines)


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} was not written")
    try:
        table = np.loadtxt(path)
    except ValueError as error:
        raise measure.MeasurementError(f"{path} cannot be read: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 * len(TRACE) or len(table) < 100:
        raise measure.MeasurementError(f"{path} has {table.shape} values, not {len(TRACE)} time-value pairs")
    return {"time": table[:, 0]} | {name: table[:, 2 * index + 1] for index, name in enumerate(TRACE)}


def stage_errors(time, line, last, period, edge):
    """Stage-4 error against half a period after each line input edge."""
    zero = np.zeros_like(line)
    reference = measure.crossing_times(time, line, zero, edge) + period / 2
    return reference, measure.phase_errors(reference, measure.crossing_times(time, last, zero, edge))


def usage(log):
    found = {}
    for key, label in (("points", "Transient timepoints"), ("rejected", "Rejected timepoints"),
                       ("seconds", "Transient analysis time")):
        match = re.search(rf"^{label} = {NUMBER}\s*$", log, re.M)
        if match is None:
            raise spice.SimulationError(f"the settling log has no line '{label}'")
        found[key] = float(match.group(1))
    return found


def settling_run(period_ns, vdd, band, delays, edge_ps, steps_per_cycle, truncation_tolerance=None):
    """lock_cycles from the vctl release on the behavioural line, with the RTL's lock flag from its replay."""
    folder = Path(spice.work_folder())
    period = period_ns * 1e-9
    report = [f"settling run: band {band}, {1e3 / period_ns:g} MHz, behavioural line, every other block on "
              f"transistors, maximum step T/{steps_per_cycle:g}"
              + ("" if truncation_tolerance is None else f", trtol {truncation_tolerance:g}")]
    taus = fitted_line(period_ns, vdd, band, delays, report)

    # release cycles from the logic on ideal clocks
    program = compile_replay(folder, band)
    guess = guessed_phases(period)
    stop = IDEAL_MARGIN_NS * 1e-9 + IDEAL_STOP_CYCLES * period
    ideal = ideal_events(guess, {"lead": 0, "near": 0, "vctl_low": 0, "vctl_high": 0}, period, stop)
    rst_at, preset_at = release_times(replay(program, ideal, "ideal"))
    offset = (np.floor((rst_at - guess["clk_ref"]) / period + 0.5) - LEAD_CYCLES) * period
    release_ns = ((rst_at - offset) * 1e9, (preset_at - offset) * 1e9)
    report.append(f"logic on ideal clocks: detector released {(preset_at - rst_at) / period:.0f} cycles before vctl, "
                  f"deck starts {LEAD_CYCLES} cycles before the detector at {offset * 1e9:.3f} ns of the logic's time")

    # the deck
    step_ns = period_ns / steps_per_cycle
    stop_ns = release_ns[1] + RUN_CYCLES * period_ns
    report.append(f"settling deck: {stop_ns:.2f} ns at a maximum step of {step_ns * 1e3:.3f} ps, "
                  f"at least {stop_ns / step_ns:.0f} time points")
    log = spice.run("settling", "settling run, behavioural line",
                    settling_deck(period_ns, vdd, band, taus, release_ns, stop_ns, step_ns, edge_ps,
                                  truncation_tolerance))
    spent = usage(log)
    report.append(f"settling deck: {spent['points']:.0f} time points, {spent['rejected']:.0f} rejected, "
                  f"{spent['seconds']:.1f} s of analysis")
    trace = read_trace(folder / "settling.dat")
    time = trace["time"]
    released = logic_events(time, trace["preset"], vdd)[1]
    if len(released) != 1 or released[0][1] != 0:
        raise measure.MeasurementError(f"the deck's preset changed {len(released)} times, one fall is expected")
    release = released[0][0]

    # replay on the deck's logic inputs
    recorded = {}
    for name in stimulus.LOGIC_INPUTS:
        first, changes = logic_events(time, trace[name], vdd)
        recorded[name] = (first, [(moment + offset, value) for moment, value in changes])
    switch = offset + SWITCH_CYCLES * period
    phases = measured_phases(recorded, switch, switch + PHASE_CYCLES * period, period)
    before = ideal_events(phases, {}, period, switch)
    before |= {name: recorded[name] for name in stimulus.LOGIC_INPUTS if name not in CLOCKS}
    states = replay(program, spliced(before, recorded, switch), "replay")
    replay_rst, replay_preset = release_times(states)
    deck_edges = [moment for moment, value in recorded["clk_ref"][1] if value == 1]
    for name, driven, found in (("pfd_rst", rst_at, replay_rst), ("preset", preset_at, replay_preset)):
        if nearest_edge(deck_edges, driven) != nearest_edge(deck_edges, found):
            raise measure.MeasurementError(f"the replay released {name} at {found * 1e9:.3f} ns, the deck drove it at "
                                           f"the reference edge of {driven * 1e9:.3f} ns")
    check_held(states, replay_preset, expected_outputs(band))
    report.append("replay: the logic released the detector and vctl at the deck's reference edges and held "
                  + ", ".join(ANALOG_OUTPUTS) + " after the release")

    # error and flag from the release on
    settled, flagged = 0, None
    for edge in ("rising", "falling"):
        reference, errors = stage_errors(time, trace["line"], trace["s4"], period, edge)
        # the last edge's partner may fall after the end of the run
        usable = (reference > release) & (reference < time[-1] - period / 2)
        window = np.interp(reference[usable], time, trace["vctl"])
        cycles = measure.lock_cycles(errors[usable], window, vdd, final_cycles=FINAL_CYCLES)
        first, final = errors[usable][0], errors[usable][-FINAL_CYCLES:].mean()
        report.append(f"stage 4 {edge} edges: {first * 1e12:.2f} ps after the release, within 10 ps of "
                      f"{final * 1e12:.2f} ps from cycle {cycles}")
        settled = max(settled, cycles)
        if edge == "rising":
            flags = flag_levels(states, reference[usable] + offset)
            flagged = measure.flag_cycle(flags, final_cycles=FINAL_CYCLES)
    vctl_end = float(trace["vctl"][-1])
    report.append(f"lock flag up from cycle {flagged} and held to the end, {len(flags)} cycles after the release")
    report.append(f"vctl {np.interp(release, time, trace['vctl']):.4f} V at the release, {vctl_end:.4f} V at the end")
    return SettlingResult(max(settled, flagged), settled, flagged, release, vctl_end, report)


def main():
    fref_mhz, vdd = stimulus.environment_rate()
    steps = float(sys.argv[1]) if len(sys.argv) > 1 else loop.PHASE_STEPS
    edge_ps = stimulus.input_edge_ps()
    period_ns = 1e3 / fref_mhz
    table = preset.read_table((spice.ROOT / "rtl" / "preset_table.svh").read_text())
    ratio = loop.ring_run(period_ns, vdd, edge_ps) / (fref_mhz * 1e6)
    band, _ = preset.band_for_ratio(ratio, table)
    vctls = loop.window_points(vdd)
    delays, _ = loop.line_gain(period_ns, vdd, [(band, vctl) for vctl in vctls])
    print(f"ring ratio {ratio:.4f}, preset band {band}, delays "
          + ", ".join(f"{delays[(band, vctl)] * 1e12:.1f} ps at {vctl:.3f} V" for vctl in vctls))
    result = settling_run(period_ns, vdd, band, {vctl: delays[(band, vctl)] for vctl in vctls}, edge_ps, steps,
                          loop.TRUNCATION_TOLERANCE)
    for line in result.report:
        print(line)
    print(f"lock_cycles = {result.lock_cycles}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"settling run failed: {error}", file=sys.stderr)
        sys.exit(1)
