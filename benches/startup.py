"""Start-up bench: the top level on transistors from reset, with the logic through d_cosim on the
top level's own clk_ref and its bias_en driving en through a kit buffer."""

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice, stimulus  # noqa: E402
from benches.loop import compile_logic, report_usage  # noqa: E402
from model import measure  # noqa: E402

SEQUENCER = spice.ROOT / "rtl" / "sequencer.sv"
CORE_DIVIDE = 4
IDLE, BIAS = 0, 1
STATE_BITS = ("d_state3", "d_state2", "d_state1", "d_state0")
# reset, the register clock's reset synchroniser and the bias enable's register take about 40 ns;
# the rest of the allowance is for the bias, the receiver and the two clk_ref synchronisers
START_ALLOWANCE_NS = 200.0
# the bias wait is followed by the STATUS handshake and a margin of core cycles
TAIL_CYCLES = 64
CLOCK_CYCLES = 32
PERIOD_TOLERANCE = 0.01
SWING_SHARE = 0.9
CYCLE_STEPS = 50


class StartupError(ValueError):
    pass


def bias_wait_cycles(text):
    """Core cycles of the sequencer's bias wait, from its BIAS_CYCLES localparam."""
    found = re.findall(r"localparam\s+logic\s*\[\d+:0\]\s*BIAS_CYCLES\s*=\s*\d+'d(\d+)\s*;", text)
    if len(found) != 1:
        raise StartupError(f"expected one BIAS_CYCLES localparam in the sequencer, found {len(found)}")
    return int(found[0])


def states(columns, vdd):
    """The STATUS state field at each time point, from the four bridged bits."""
    if not vdd > 0:
        raise StartupError(f"a supply of {vdd} V")
    bits = []
    for name in STATE_BITS:
        if name not in columns:
            raise StartupError(f"the trace has no {name}")
        values = np.asarray(columns[name], dtype=float)
        if values.shape != np.shape(columns["time"]) or not np.all(np.isfinite(values)):
            raise StartupError(f"{name} is not a finite trace as long as the time")
        bits.append((values > vdd / 2).astype(int))
    return 8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3]


def runs(time, values):
    """(start time, state) for each run of one state, in order."""
    time, values = np.asarray(time, dtype=float), np.asarray(values)
    if time.ndim != 1 or time.size < 2 or time.shape != values.shape or np.any(np.diff(time) <= 0):
        raise StartupError("states need an increasing time and a value at each point")
    changes = np.flatnonzero(np.diff(values)) + 1
    starts = np.concatenate([[0], changes])
    return [(float(time[index]), int(values[index])) for index in starts]


def left_idle(found):
    """The time at which the state first left IDLE, or None."""
    return next((start for start, state in found if state != IDLE), None)


def bias_wait_end(found):
    """The time at which the state first moved from BIAS to a state other than IDLE, or None."""
    for (_, before), (start, after) in zip(found, found[1:]):
        if before == BIAS and after not in (IDLE, BIAS):
            return start
    return None


@dataclasses.dataclass
class ClockCheck:
    runs: bool
    period_s: float
    low_v: float
    high_v: float
    first_s: float


def clock_check(time, clock, vdd, period_s, cycles=CLOCK_CYCLES):
    """Whether the clock ends the run with cycles full-swing periods at period_s.

    The last cycles + 1 rising crossings of vdd/2 must lie within the last cycles + 1 periods,
    their mean spacing within PERIOD_TOLERANCE of period_s, and the clock must reach SWING_SHARE
    of the supply at both ends over them.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.shape != clock.shape or time.size < 2 or not np.all(np.isfinite(clock)):
        raise StartupError("the clock needs a finite trace as long as the time")
    if not (vdd > 0 and period_s > 0 and cycles >= 2):
        raise StartupError("the clock check needs a positive supply and period and two cycles or more")
    rising = measure.crossing_times(time, clock, np.full_like(clock, vdd / 2), "rising")
    first = float(rising[0]) if rising.size else float("nan")
    if rising.size < cycles + 1:
        return ClockCheck(False, float("nan"), float(clock.min()), float(clock.max()), first)
    last = rising[-(cycles + 1):]
    spacing = float(np.mean(np.diff(last)))
    window = time >= last[0]
    low, high = float(clock[window].min()), float(clock[window].max())
    fine = (time[-1] - last[0] <= (cycles + 1) * period_s
            and abs(spacing - period_s) <= PERIOD_TOLERANCE * period_s
            and low <= (1 - SWING_SHARE) * vdd and high >= SWING_SHARE * vdd)
    return ClockCheck(bool(fine), spacing, low, high, first)


def rising_time(time, values, vdd):
    crossings = measure.crossing_times(np.asarray(time), np.asarray(values), np.full(len(time), vdd / 2), "rising")
    return float(crossings[0]) if crossings.size else None


def main():
    fref_mhz, vdd = stimulus.environment_rate()
    edge_ps = stimulus.input_edge_ps()
    period_ns = 1e3 / fref_mhz
    wait = bias_wait_cycles(SEQUENCER.read_text())
    stop_ns = START_ALLOWANCE_NS + (CORE_DIVIDE * wait + TAIL_CYCLES) * period_ns
    step_ns = period_ns / CYCLE_STEPS
    folder = spice.work_folder()

    program = compile_logic(folder, band=4, fixed=False)
    body, _ = stimulus.logic_deck(period_ns, vdd, program, stop_ns, step_ns=step_ns, data="startup.dat",
                                  edge_ps=edge_ps, usage=True)
    print(f"from reset at {fref_mhz:g} MHz: {stop_ns:.1f} ns at a maximum step of T/{CYCLE_STEPS}, "
          f"the bias wait of {wait} core cycles and {TAIL_CYCLES} reference cycles after a start allowance "
          f"of {START_ALLOWANCE_NS:g} ns; registers at their reset values, en from the logic's bias_en "
          f"through sg13g2_buf_1, the logic on the top level's clk_ref")
    log = spice.run("startup", "the top level from reset with the logic on its own clk_ref", body)
    if "d_cosim" in log.lower() and re.search(r"cannot|failed|unable", log, re.I) and "loop_logic" in log:
        raise spice.SimulationError("tool: d_cosim did not load the logic")
    report_usage("startup", log)
    logic = stimulus.read_logic(Path(folder) / "logic.dat")
    time = logic["time"]
    if time[-1] < 0.99 * stop_ns * 1e-9:
        raise spice.SimulationError(f"the run stopped at {time[-1] * 1e9:.1f} ns of {stop_ns:.1f}")

    found = runs(time, states(logic, vdd))
    left = left_idle(found)
    ended = bias_wait_end(found)
    clock = clock_check(time, logic["clk_ref"], vdd, period_ns * 1e-9)
    enabled = rising_time(time, logic["en"], vdd)
    print("state read on STATUS: " + ", ".join(f"{state} from {start * 1e9:.1f} ns" for start, state in found))
    print("en " + (f"rose at {enabled * 1e9:.1f} ns" if enabled is not None else "never rose"))
    print(f"clk_ref swings {clock.low_v:.4f} to {clock.high_v:.4f} V over the last {CLOCK_CYCLES} cycles"
          + (f", first rising edge at {clock.first_s * 1e9:.1f} ns" if np.isfinite(clock.first_s) else ", no rising edge")
          + (f", mean period {clock.period_s * 1e9:.4f} ns" if np.isfinite(clock.period_s) else ""))
    if left is not None and ended is not None:
        print(f"bias wait read from {left * 1e9:.1f} to {ended * 1e9:.1f} ns, "
              f"{(ended - left) / (period_ns * 1e-9):.1f} reference periods")
    print(f"final_state = {found[-1][1]}")
    print(f"left_idle = {int(left is not None)}")
    print(f"bias_wait_ended = {int(ended is not None)}")
    print(f"clk_ref_runs = {int(clock.runs)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
