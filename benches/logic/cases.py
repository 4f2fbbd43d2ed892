"""Self-checking cases of the logic closed around the edge model."""

import functools
import json
import math
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import Edge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from benches.logic import hop
from benches.logic.harness import Loop
from benches.logic.readback import incoherent_reads
from benches.stimulus import interpolator_lines
from model.edge import EdgeLoop, Line, LoopParameters
from model.preset import RATIO_FRACTION_BITS, read_table

ROOT = Path(__file__).resolve().parents[2]
LINE_PARAMETERS = ROOT / "benches" / "logic" / "line_parameters.json"
CTRL, BAND, CODE, STATUS, RATIO, FLOOR, CEIL, WINDOW, THRESH1 = range(9)
PRESET, SEARCH, FIXED = 0, 1, 2
ENABLE, RESTART, RECENTRE = 1, 8, 16
LOCK, LOSS, CAL_FAIL, FALSE_LOCK, REFERENCE_LOST, DRIFT_LOW, DRIFT_HIGH, PRESET_MISSED = (1 << bit for bit in range(8))
BIAS_STATE, RANGE_STATE, RING_STATE, SEARCH_STATE, TRACK_STATE, FAIL_STATE = 1, 2, 3, 4, 7, 9


class CaseFailure(AssertionError):
    pass


def parameters():
    return LoopParameters.from_json(os.environ.get("LOGIC_PARAMETERS") or LINE_PARAMETERS)


def table_counts():
    table = read_table((ROOT / "rtl" / "preset_table.svh").read_text())
    return [round(value * (1 << RATIO_FRACTION_BITS)) for value in table.thresholds]


def record(name, passed, detail, figures):
    line = {"case": name, "passed": passed, "detail": detail, **figures}
    with open(os.environ["LOGIC_RESULTS"], "a") as handle:
        handle.write(json.dumps(line) + "\n")


def case(function):
    """Run a case, write its line of results, and fail the cocotb test when the case fails."""

    @cocotb.test()
    @functools.wraps(function)
    async def wrapper(dut):
        figures = {}
        try:
            await function(dut, figures)
        except Exception as error:
            detail = f"{type(error).__name__}: {error}"
            if not isinstance(error, CaseFailure):
                detail += "\n" + traceback.format_exc(limit=4)
            record(function.__name__, False, detail, figures)
            raise
        record(function.__name__, True, "", figures)

    return wrapper


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def control(mode, enable=True, restart=False, recentre=False):
    return (ENABLE if enable else 0) | mode << 1 | (RESTART if restart else 0) | (RECENTRE if recentre else 0)


def state_of(status):
    return status >> 8 & 15


async def open_loop(dut, fref_mhz, stopped=False, **model_options):
    model = EdgeLoop(parameters(), fref_mhz * 1e6, **model_options)
    loop = Loop(dut, model, fref_mhz * 1e6)
    if stopped:
        loop.stop_reference()
    await loop.start()
    return loop


async def wait_for(loop, condition, limit, step=4):
    """Reference cycles until condition(latest history entry) holds, or None after limit reference
    periods. The count runs on periods of time, because no cycle is driven while the reference is
    stopped or the logic holds the bias off."""
    first = loop.cycle
    for _ in range(math.ceil(limit / step)):
        await loop.cycles(step)
        if loop.history and condition(loop.history[-1]):
            return loop.cycle - first
    return None


async def record_states(dut, loop, states):
    """The sequencer state at every rising reference edge, as (cycle, state)."""
    while True:
        await RisingEdge(dut.clk_ref)
        value = dut.state.value
        states.append((loop.cycle, int(value) if value.is_resolvable else -1))


def visited(states):
    """States in the order visited, each run of one state given once."""
    order = []
    for _, state in states:
        if not order or order[-1] != state:
            order.append(state)
    return order


def first_cycle(history, condition, start=0):
    return next((entry["cycle"] for entry in history[start:] if condition(entry)), None)


def lock_seen(entry):
    return entry["lock"] == 1


def stage_errors_ps(history):
    return [abs(entry["error_s"]) * 1e12 for entry in history if math.isfinite(entry["error_s"])]


async def hold_lock(loop, figures, cycles=400):
    """Check that lock, once flagged, holds with the stage-4 error inside the limit."""
    locked_at = loop.cycle
    await loop.cycles(cycles)
    tail = loop.history[locked_at:]
    errors = stage_errors_ps(tail[-64:])
    figures["error_ps"] = round(max(errors), 2) if errors else None
    check(all(entry["lock"] == 1 for entry in tail[8:]), "lock dropped after it was flagged")
    check(errors and max(errors) < 40, f"stage-4 error after lock {figures['error_ps']} ps")


# calibrations

async def calibrate(dut, figures, fref_mhz, mode):
    loop = await open_loop(dut, fref_mhz)
    if mode != PRESET:
        await loop.write(CTRL, control(mode, restart=True))
    cycles = await wait_for(loop, lock_seen, 6000)
    check(cycles is not None, f"no lock within 6000 cycles at {fref_mhz} MHz")
    if mode == PRESET:
        begun = first_cycle(loop.history, lambda entry: entry["ring"] == 1)
    else:
        begun = first_cycle(loop.history, lambda entry: entry["pfd_rst"] == 0) - 4
    figures.update(lock_cycles=loop.cycle - begun, band=loop.history[-1]["band"])
    await hold_lock(loop, figures)
    status = await loop.read(STATUS)
    figures["status"] = status
    check(status & LOCK, f"STATUS {status:#06x} has no lock")
    check(not status & (CAL_FAIL | LOSS | FALSE_LOCK | PRESET_MISSED), f"STATUS {status:#06x} flags a failure")
    check(not any(entry["cal_fail"] for entry in loop.history), "cal_fail was raised")
    return loop


@case
async def preset_300(dut, figures):
    await calibrate(dut, figures, 300, PRESET)


@case
async def preset_450(dut, figures):
    await calibrate(dut, figures, 450, PRESET)


@case
async def preset_600(dut, figures):
    await calibrate(dut, figures, 600, PRESET)


@case
async def search_300(dut, figures):
    await calibrate(dut, figures, 300, SEARCH)


@case
async def search_450(dut, figures):
    await calibrate(dut, figures, 450, SEARCH)


@case
async def search_600(dut, figures):
    await calibrate(dut, figures, 600, SEARCH)


# a recalibration counts the ring as the first calibration does; the rates put odd and even
# numbers of line edges in the count window

@case
async def repeated_preset_count(dut, figures):
    counts = {}
    for fref_mhz in (300, 375, 450, 525, 600):
        loop = await open_loop(dut, fref_mhz)
        counts[fref_mhz] = []
        for index in range(2):
            if index:
                await loop.write(CTRL, control(PRESET, restart=True))
                await loop.cycles(16)
            check(await wait_for(loop, lock_seen, 6000) is not None,
                  f"no lock in calibration {index + 1} at {fref_mhz} MHz")
            counts[fref_mhz].append(await loop.read(RATIO))
        await loop.cycles(4)
        loop.close()
    figures["counts"] = counts
    changed = {rate: pair for rate, pair in counts.items() if pair[0] != pair[1]}
    check(not changed, f"ring count changed on recalibration without a reset: {changed}")


# preset sequence from the end of the range check to the vctl release

RELEASE_LIMIT = 88
DECAY_CYCLES = 47


@case
async def preset_release_cycles(dut, figures):
    # 64 cycles of count window, the count's tail and three core cycles (band switch, detector
    # release, vctl release). DECAY_CYCLES is the decay from a preset one band off into the near
    # window at the 3 MHz bandwidth floor and 600 MHz, worked by hand, for the worst-case figure.
    loop = await open_loop(dut, 600)
    states = []
    watcher = cocotb.start_soon(record_states(dut, loop, states))
    check(await wait_for(loop, lock_seen, 6000) is not None, "no lock at 600 MHz")
    watcher.cancel()

    history = loop.history
    start = next((cycle for cycle, state in states if state == RING_STATE), None)
    ring = first_cycle(history, lambda entry: entry["ring"] == 1)
    release = first_cycle(history, lambda entry: entry["preset"] == 0, ring or 0)
    locked = first_cycle(history, lock_seen, release or 0)
    check(None not in (start, ring, release, locked), "no ring state, ring, release or lock in the history")

    # near and the window good without a break up to the lock flag
    steady = locked
    while steady > release and history[steady - 1]["near"] and not (history[steady - 1]["vctl_low"]
                                                                    or history[steady - 1]["vctl_high"]):
        steady -= 1
    figures.update(to_release=release - start, qualify_cycles=locked - steady, to_lock=locked - start)
    figures["worst_cycles"] = figures["to_release"] + DECAY_CYCLES + figures["qualify_cycles"]
    check(figures["to_release"] <= RELEASE_LIMIT, f"vctl released {figures['to_release']} cycles after the range check")


# end bands whose centre lies just outside the reference, so the sign at vmid points outward

def centred_scale(band, centre_mhz):
    """Line scale that puts the lock of a band at vmid on centre_mhz."""
    values = parameters()
    return 1e-6 / (2 * Line(values).line_delay_s(band, values.vmid_v)) / centre_mhz


async def end_band(dut, figures, fref_mhz, line_scale, band):
    figures["line_scale"] = round(line_scale, 4)
    for mode, name in ((PRESET, "preset"), (SEARCH, "search")):
        loop = await open_loop(dut, fref_mhz, line_scale=line_scale)
        if mode != PRESET:
            await loop.write(CTRL, control(mode, restart=True))
        cycles = await wait_for(loop, lock_seen, 6000)
        check(cycles is not None, f"{name}: no lock at the end band")
        figures[f"{name}_band"] = loop.history[-1]["band"]
        figures[f"{name}_vctl"] = round(loop.history[-1]["vctl"], 3)
        check(loop.history[-1]["band"] == band, f"{name}: locked at band {loop.history[-1]['band']}")
        await hold_lock(loop, figures)
        check(not any(entry["cal_fail"] for entry in loop.history), f"{name}: cal_fail raised")
        loop.close()


@case
async def end_band_7_at_600(dut, figures):
    await end_band(dut, figures, 600, centred_scale(7, 596), 7)


@case
async def end_band_0_at_300(dut, figures):
    await end_band(dut, figures, 300, centred_scale(0, 304), 0)


# references outside the range

async def out_of_range(dut, figures, fref_mhz):
    loop = await open_loop(dut, fref_mhz)
    for mode, name in ((PRESET, "preset"), (SEARCH, "search")):
        if mode != PRESET:
            await loop.write(CTRL, control(mode, restart=True))
            cleared = await wait_for(loop, lambda entry: entry["cal_fail"] == 0, 100)
            check(cleared is not None, "cal_fail did not clear on restart")
        first = loop.cycle
        cycles = await wait_for(loop, lambda entry: entry["cal_fail"] == 1, 4000)
        figures[f"{name}_fail_cycles"] = cycles
        check(cycles is not None, f"{name}: no cal_fail at {fref_mhz} MHz")
        await loop.cycles(32)
        status = await loop.read(STATUS)
        check(state_of(status) == FAIL_STATE and status & CAL_FAIL,
              f"{name}: STATUS {status:#06x} is not in the failed state")
        check(not any(entry["lock"] or entry["ring"] or not entry["pfd_rst"] for entry in loop.history[first:]),
              f"{name}: the loop ran before the range check failed")


@case
async def reference_250(dut, figures):
    await out_of_range(dut, figures, 250)


@case
async def reference_700(dut, figures):
    await out_of_range(dut, figures, 700)


# a line that no band can lock

async def unreachable(dut, figures, fref_mhz, line_scale, end_band):
    for mode, name in ((PRESET, "preset"), (SEARCH, "search")):
        loop = await open_loop(dut, fref_mhz, line_scale=line_scale)
        if mode != PRESET:
            await loop.write(CTRL, control(mode, restart=True))
        cycles = await wait_for(loop, lambda entry: entry["cal_fail"] == 1, 8000)
        figures[f"{name}_fail_cycles"] = cycles
        check(cycles is not None, f"{name}: no cal_fail with the line scaled by {line_scale}")
        released = [entry["band"] for entry in loop.history if entry["pfd_rst"] == 0 and entry["preset"] == 0]
        figures[f"{name}_bands"] = sorted(set(released))
        check(released and released[-1] == end_band, f"{name}: closed loop ended at bands {sorted(set(released))}")
        check(not any(entry["lock"] for entry in loop.history), f"{name}: lock flagged")
        loop.close()


@case
async def unreachable_slow_line(dut, figures):
    await unreachable(dut, figures, 600, 1.6, 7)


@case
async def unreachable_fast_line(dut, figures):
    await unreachable(dut, figures, 300, 0.55, 0)


# false and stuck lock

async def write_thresholds(loop, counts):
    for index, count in enumerate(counts):
        await loop.write(THRESH1 + index, count)


@case
async def harmonic_start(dut, figures):
    # zeroed thresholds preset band 0, where a line 20 % slow settles at one and a half periods
    loop = await open_loop(dut, 600, line_scale=1.2)
    states = []
    watcher = cocotb.start_soon(record_states(dut, loop, states))
    await write_thresholds(loop, [0] * 7)
    cycles = await wait_for(loop, lock_seen, 8000)
    watcher.cancel()
    check(cycles is not None, "no lock after the harmonic start")

    # the search after the false lock runs the range check first
    order = visited(states)
    check(TRACK_STATE in order and SEARCH_STATE in order, f"states {order} hold no tracking and no search")
    after = order[order.index(TRACK_STATE) + 1:order.index(SEARCH_STATE)]
    figures["states_before_search"] = after
    check(RANGE_STATE in after, f"states {after} between the false lock and the search hold no range check")
    periods = [(entry["line_delay_s"] * 600e6, entry["lock"]) for entry in loop.history
               if entry["ring"] == 0 and entry["preset"] == 0]
    harmonic = [lock for length, lock in periods if abs(length - 1.5) < 0.05]
    figures.update(harmonic_cycles=len(harmonic), band=loop.history[-1]["band"])
    check(len(harmonic) > 32, "the line never settled at one and a half periods")
    check(not any(harmonic), "lock flagged on the harmonic")
    check(all(abs(length - 0.5) < 0.05 for length, lock in periods if lock), "lock flagged away from half a period")
    await loop.cycles(32)
    status = await loop.read(STATUS)
    check(status & FALSE_LOCK, f"STATUS {status:#06x} has no false_lock_seen")
    await hold_lock(loop, figures)


async def stuck_start(dut, figures, fref_mhz, threshold, direction):
    loop = await open_loop(dut, fref_mhz)
    await write_thresholds(loop, [threshold] * 7)
    cycles = await wait_for(loop, lock_seen, 8000)
    check(cycles is not None, f"no lock from a stuck start at {fref_mhz} MHz")
    released = [entry["band"] for entry in loop.history if entry["pfd_rst"] == 0 and entry["preset"] == 0]
    bands = sorted(set(released), reverse=direction < 0)
    figures["bands"] = bands
    check(len(bands) > 1 and all(later - earlier == direction for earlier, later in zip(bands, bands[1:])),
          f"bands {bands} are not steps of {direction}")
    check(released[0] == bands[0], "the first closed-loop band is not the preset one")
    locked = loop.history[-1]
    check(not locked["vctl_low"] and not locked["vctl_high"], "locked with vctl outside the window")
    check(not any(entry["cal_fail"] for entry in loop.history), "cal_fail raised")
    await hold_lock(loop, figures)


@case
async def stuck_start_slow_band(dut, figures):
    await stuck_start(dut, figures, 450, 0, 1)


@case
async def stuck_start_fast_band(dut, figures):
    await stuck_start(dut, figures, 300, 0xFFFF, -1)


@case
async def vctl_end_near_high(dut, figures):
    # the line can lock, but the monitor says vctl sits at its upper end
    loop = await open_loop(dut, 600)
    loop.overrides["vctl_high"] = 1
    await loop.write(BAND, 5)
    await loop.write(CTRL, control(FIXED, restart=True))
    await loop.cycles(2000)
    tail = loop.history[-1000:]
    near = sum(entry["near"] for entry in tail) / len(tail)
    errors = stage_errors_ps(tail)
    figures.update(near_share=round(near, 3), error_ps=round(max(errors), 2))
    check(near > 0.9 and max(errors) < 20, "the loop did not settle with near high")
    check(not any(entry["lock"] for entry in loop.history), "lock flagged with vctl at the window end")

    first = loop.cycle
    await loop.write(CTRL, control(PRESET, restart=True))
    cycles = await wait_for(loop, lambda entry: entry["cal_fail"] == 1, 8000)
    check(cycles is not None, "no cal_fail while stuck at the window end")
    run = loop.history[first:]
    bands = sorted({entry["band"] for entry in run if entry["pfd_rst"] == 0 and entry["preset"] == 0})
    figures["bands"] = bands
    check(bands[-1] == 7 and len(bands) > 1, f"stuck lock stepped through bands {bands}")
    check(not any(entry["lock"] for entry in loop.history), "lock flagged while stuck")

    # the first stuck lock at band 7 restarts as a band search, whose trials hold vctl at vmid
    top = next((index for index, entry in enumerate(run)
                if entry["band"] == 7 and entry["pfd_rst"] == 0 and entry["preset"] == 0), None)
    trials = 0 if top is None else sum(
        1 for before, after in zip(run[top:], run[top + 1:])
        if after["pfd_rst"] == 0 and after["preset"] == 1 and before["pfd_rst"] == 1)
    figures["search_trials"] = trials
    check(trials >= 3, f"{trials} band-search trials after the stuck lock at band 7")

    # STATUS takes cal_fail and the state a few register clock cycles after the port
    await loop.cycles(32)
    status = await loop.read(STATUS)
    figures["status"] = status
    check(status & PRESET_MISSED and status & CAL_FAIL, f"STATUS {status:#06x} shows no missed preset and cal_fail")


@case
async def lost_at_end_band(dut, figures):
    # after a loss of lock the stuck rule steps the band up to band 7, and the first stuck lock
    # there restarts the calibration as a band search
    loop = await locked_loop(dut, 600)
    first = loop.cycle
    loop.overrides["near"] = 0
    loop.overrides["vctl_high"] = 1
    cycles = await wait_for(loop, lambda entry: entry["cal_fail"] == 1, 12000)
    check(cycles is not None, "no cal_fail after the loss of lock at the window end")
    run = loop.history[first:]
    check(any(entry["lock"] == 0 for entry in run), "lock held with near low")
    top = next((index for index, entry in enumerate(run)
                if entry["band"] == 7 and entry["pfd_rst"] == 0 and entry["preset"] == 0), None)
    trials = 0 if top is None else sum(
        1 for before, after in zip(run[top:], run[top + 1:])
        if after["pfd_rst"] == 0 and after["preset"] == 1 and before["pfd_rst"] == 1)
    status = await loop.read(STATUS)
    figures.update(cal_fail_cycles=cycles, search_trials=trials, status=status)
    check(trials >= 3, f"{trials} band-search trials after the stuck lock at band 7")
    check(status & PRESET_MISSED, f"STATUS {status:#06x} shows no missed preset")


# fixed band: a false or stuck lock holds the written band

async def fixed_band(dut, figures, fref_mhz, band, false_lock):
    loop = await open_loop(dut, fref_mhz)
    await loop.write(BAND, band)
    await loop.write(CTRL, control(FIXED, restart=True))
    # a restart during the bias wait starts the wait again
    first = await wait_for(loop, lambda entry: entry["band"] == band and entry["pfd_rst"] == 1, 1000, step=1)
    check(first is not None, f"band {band} was not set")
    start = loop.cycle
    await loop.cycles(4000)
    tail = loop.history[start:]
    figures["bands"] = sorted({entry["band"] for entry in tail})
    check(all(entry["band"] == band for entry in tail), f"bands {figures['bands']} after the write of band {band}")
    check(not any(entry["ring"] for entry in tail), "ring mode in fixed-band mode")
    check(not any(entry["lock"] for entry in loop.history), "lock flagged")
    status = await loop.read(STATUS)
    figures["status"] = status
    check(state_of(status) == TRACK_STATE, f"STATUS {status:#06x} is not tracking")
    check(bool(status & FALSE_LOCK) == false_lock, f"STATUS {status:#06x}, false lock expected {false_lock}")


@case
async def fixed_band_0_at_620(dut, figures):
    # band 0 settles at one and a half periods
    await fixed_band(dut, figures, 620, 0, True)


@case
async def fixed_band_7_at_290(dut, figures):
    # band 7 runs vctl to the fast end
    await fixed_band(dut, figures, 290, 7, False)


# BAND and the state field read every register clock cycle

async def read_every_cycle(dut, reads, stopped):
    """Read BAND and STATUS on alternate register clock cycles until stopped is set."""
    address = BAND
    await RisingEdge(dut.cfg_clk)
    while True:
        await Timer(1000, "ps")
        if stopped[0]:
            return
        dut.cfg_addr.value = address
        await RisingEdge(dut.cfg_clk)
        await ReadOnly()
        value = dut.cfg_rdata.value
        reads[address].append((get_sim_time("ps"), int(value) if value.is_resolvable else -1))
        address = STATUS if address == BAND else BAND


async def record_core(dut, changes):
    """Band and state of the core at every change, as (time_ps, band, state)."""
    while True:
        value = (int(dut.band.value), int(dut.state.value))
        if not changes or changes[-1][1:] != value:
            changes.append((get_sim_time("ps"), *value))
        await Edge(dut.clk_ref)


@case
async def band_state_reads(dut, figures):
    loop = await open_loop(dut, 450)
    check(await wait_for(loop, lock_seen, 6000) is not None, "no lock before the reads")
    changes, reads = [], {BAND: [], STATUS: []}
    recorder = cocotb.start_soon(record_core(dut, changes))

    async def reading(action):
        stopped = [False]
        reader = cocotb.start_soon(read_every_cycle(dut, reads, stopped))
        await action()
        stopped[0] = True
        await reader

    # a band search, then a recentre from each window end
    async def search():
        check(await wait_for(loop, lambda entry: entry["lock"] == 0, 100) is not None, "restart kept the lock")
        check(await wait_for(loop, lock_seen, 6000) is not None, "no lock after the search")

    await loop.write(CTRL, control(SEARCH, restart=True))
    await reading(search)
    for flag, step in (("vctl_high", 1), ("vctl_low", -1)):
        loop.overrides[flag] = 1
        await reading(lambda: loop.cycles(128))
        band = loop.history[-1]["band"]
        await loop.write(CTRL, control(SEARCH, recentre=True))
        await reading(lambda: loop.cycles(64))
        del loop.overrides[flag]
        await reading(lambda: wait_for(loop, lambda entry: entry["lock"] == 1 and entry["band"] != band, 4000))
        check(loop.history[-1]["band"] == band + step, f"recentre moved band {band} to {loop.history[-1]['band']}")
    recorder.cancel()

    window_ps = 200_000
    wrong_band = incoherent_reads([(time, band) for time, band, _ in changes], reads[BAND], window_ps)
    wrong_state = incoherent_reads([(time, state) for time, _, state in changes],
                                   [(time, state_of(value)) for time, value in reads[STATUS]], window_ps)
    figures.update(reads=len(reads[BAND]) + len(reads[STATUS]), core=[change[1:] for change in changes],
                   wrong_band=wrong_band[:4],
                   wrong_state=wrong_state[:4])
    check(not wrong_band and not wrong_state,
          f"{len(wrong_band)} BAND and {len(wrong_state)} STATUS reads returned values the core did not hold")


@case
async def static_error_30ps(dut, figures):
    # a feedback path 30 ps longer than the reference path leaves 30 ps at stage 4
    values = parameters()
    values.feedback_path_s = values.reference_path_s + 30e-12
    model = EdgeLoop(values, 450e6)
    loop = Loop(dut, model, 450e6)
    await loop.start()
    cycles = await wait_for(loop, lock_seen, 6000)
    check(cycles is not None, "no lock with 30 ps of static error")
    locked_at = loop.cycle
    await loop.cycles(1000)
    errors = [entry["error_s"] * 1e12 for entry in loop.history[-64:] if math.isfinite(entry["error_s"])]
    figures["static_error_ps"] = round(sum(errors) / len(errors), 2)
    check(25 < abs(figures["static_error_ps"]) < 35, f"static error {figures['static_error_ps']} ps")
    check(all(entry["lock"] for entry in loop.history[locked_at + 8:]), "lock dropped")
    status = await loop.read(STATUS)
    check(not status & (LOSS | FALSE_LOCK | CAL_FAIL), f"STATUS {status:#06x}")


# reference watchdog

@case
async def watchdog_in_lock(dut, figures):
    loop = await open_loop(dut, 600)
    cycles = await wait_for(loop, lock_seen, 6000)
    check(cycles is not None, "no lock before the reference stop")
    loop.stop_reference()
    await Timer(2, "us")
    status = await loop.read(STATUS)
    figures["status_stopped"] = status
    check(int(dut.lock.value) == 0, "lock still high with the reference stopped")
    check(int(dut.loss_of_lock.value) == 1, "loss_of_lock not set")
    check(int(dut.cal_fail.value) == 0, "cal_fail set by a stop in lock")
    check(status & REFERENCE_LOST and not status & LOCK, f"STATUS {status:#06x}")

    loop.restart_reference()
    first = loop.cycle
    cycles = await wait_for(loop, lock_seen, 6000)
    check(cycles is not None, "no lock after the reference came back")
    figures["relock_cycles"] = cycles
    check(any(entry["ring"] for entry in loop.history[first:]), "calibration did not restart")
    await hold_lock(loop, figures)
    status = await loop.read(STATUS)
    check(not status & REFERENCE_LOST and status & LOSS, f"STATUS {status:#06x} after the return")
    await loop.write(STATUS, LOSS)
    status = await loop.read(STATUS)
    check(not status & LOSS and int(dut.loss_of_lock.value) == 0, "loss_of_lock did not clear on write 1")


@case
async def watchdog_before_start(dut, figures):
    loop = await open_loop(dut, 450, stopped=True)
    await Timer(2, "us")
    status = await loop.read(STATUS)
    figures["status_stopped"] = status
    check(int(dut.cal_fail.value) == 1, "cal_fail not set without a reference")
    check(int(dut.lock.value) == 0, "lock high without a reference")
    check(status & REFERENCE_LOST, f"STATUS {status:#06x} has no reference lost")

    check(int(dut.loss_of_lock.value) == 0, "loss_of_lock set without a lock")

    loop.restart_reference()
    cycles = await wait_for(loop, lock_seen, 6000)
    check(cycles is not None, "no lock once the reference started")
    figures["lock_cycles"] = cycles
    await hold_lock(loop, figures)
    check(int(dut.cal_fail.value) == 0, "cal_fail still set after lock")
    check(int(dut.loss_of_lock.value) == 0, "loss_of_lock set by a reference that started late")


# phase lost in lock

FOLLOW_HOLD_CYCLES = 64


async def locked_loop(dut, fref_mhz):
    loop = await open_loop(dut, fref_mhz)
    check(await wait_for(loop, lock_seen, 6000) is not None, f"no lock at {fref_mhz} MHz")
    await loop.cycles(64)
    return loop


async def check_loss(loop, figures, fref_hz, lost_cycle):
    filter_cycles = hop.loss_filter_cycles(hop.LOCK_DETECTOR.read_text())
    floor = hop.lock_fall_floor(filter_cycles)
    fall_limit = hop.lock_fall_limit(filter_cycles)
    loss_limit = hop.loss_of_lock_limit(filter_cycles, fref_hz, 1e12 / loop.cfg_period_ps)
    figures.update(lock_fall_limit=fall_limit, loss_of_lock_limit=loss_limit)

    # watch for twice the limit, so that a slow loss still gives its figure
    await wait_for(loop, lambda entry: entry["loss_of_lock"] == 1, 2 * loss_limit)
    lock_fall, loss = hop.loss_cycles(loop.history, lost_cycle)
    figures.update(lock_fall_cycles=lock_fall, loss_of_lock_cycles=loss)
    end = len(loop.history) if lock_fall is None else lost_cycle + lock_fall
    errors = stage_errors_ps(loop.history[lost_cycle:end])
    figures["error_ps"] = [round(min(errors), 1), round(max(errors), 1)] if errors else None
    check(lock_fall is not None, f"lock still high {loop.cycle - lost_cycle} cycles after the phase was lost")
    check(loss is not None, f"loss_of_lock still low {loop.cycle - lost_cycle} cycles after the phase was lost")
    check(floor <= lock_fall <= fall_limit, f"lock fell after {lock_fall} cycles, outside {floor} to {fall_limit}")
    check(loss <= loss_limit, f"loss_of_lock rose after {loss} cycles, limit {loss_limit}")


async def reference_hop(dut, figures, from_mhz, to_mhz):
    loop = await locked_loop(dut, from_mhz)
    loop.hop(to_mhz * 1e6)
    await loop.cycles(2)
    check(loop.hop_cycle is not None, "the reference did not hop")
    await check_loss(loop, figures, to_mhz * 1e6, loop.hop_cycle)


@case
async def hop_300_to_600(dut, figures):
    await reference_hop(dut, figures, 300, 600)


@case
async def hop_600_to_300(dut, figures):
    # The model's band 5 follows a hop down to 300 MHz by pulling vctl below the window, which the
    # specification reports as drift and not as a lost lock, so either outcome passes here. The
    # cycles with lock up and the error beyond the near window are the time the strobe was wrong.
    loop = await locked_loop(dut, 600)
    loop.hop(300e6)
    await loop.cycles(2)
    check(loop.hop_cycle is not None, "the reference did not hop")
    lost = loop.hop_cycle
    filter_cycles = hop.loss_filter_cycles(hop.LOCK_DETECTOR.read_text())
    loss_limit = hop.loss_of_lock_limit(filter_cycles, 300e6, 1e12 / loop.cfg_period_ps)
    window = loop.model.parameters.near_window_s

    def settled(entry):
        return entry["loss_of_lock"] == 1 or (entry["vctl_low"] and abs(entry["error_s"]) < window)

    await wait_for(loop, settled, 2 * loss_limit)
    await loop.cycles(FOLLOW_HOLD_CYCLES)
    after = loop.history[lost:]
    lock_fall, loss = hop.loss_cycles(loop.history, lost)
    wrong = sum(1 for entry in after if entry["lock"] and not abs(entry["error_s"]) < window)
    figures.update(lock_fall_cycles=lock_fall, loss_of_lock_cycles=loss, wrong_strobe_cycles=wrong,
                   vctl=round(after[-1]["vctl"], 3), loss_of_lock_limit=loss_limit)
    if loss is not None:
        check(loss <= loss_limit, f"loss_of_lock rose after {loss} cycles, limit {loss_limit}")
        return
    tail = after[-FOLLOW_HOLD_CYCLES:]
    check(all(entry["vctl_low"] for entry in tail), "neither loss_of_lock nor vctl below the window after the hop")
    check(all(abs(entry["error_s"]) < window for entry in tail), "the loop neither lost lock nor followed the hop")
    check(wrong <= loss_limit, f"lock held for {wrong} cycles with the error beyond the near window")


@case
async def near_lost_300(dut, figures):
    # near is held low to lose the phase at 300 MHz, since the loop follows a hop down to 300 MHz
    # within its band; the count may start one cycle before near first reads low
    loop = await locked_loop(dut, 300)
    loop.overrides["near"] = 0
    await check_loss(loop, figures, 300e6, loop.cycle)


# clock-domain crossings

def decode_table():
    table = {}
    for code in range(128):
        levels = interpolator_lines(code)
        key = (sum(levels[f"sela{index}"] << index for index in range(4)),
               sum(levels[f"selb{index}"] << index for index in range(4)),
               sum(levels[f"w{index}"] << index for index in range(16)))
        table[key] = code
    return table


@case
async def code_crossing(dut, figures):
    loop = await open_loop(dut, 300)
    table = decode_table()
    seen = []

    async def watch():
        last = None
        while watching:
            await RisingEdge(dut.clk_core)
            await ReadOnly()
            key = (int(dut.sela.value), int(dut.selb.value), int(dut.weight.value))
            if key != last:
                seen.append(table.get(key))
                last = key

    watching = True
    watcher = cocotb.start_soon(watch())

    # every code maps to its own selector and weight lines
    wrong = []
    for code in range(128):
        await loop.write(CODE, code)
        await Timer(120, "ns")
        if not seen or seen[-1] != code:
            wrong.append((code, seen[-1] if seen else None))
    figures["wrong_codes"] = wrong[:4]
    check(not wrong, f"{len(wrong)} codes drove other lines, first {wrong[:2]}")

    core_ps = 4 * loop.period_ps
    pairs = [(63, 64), (64, 63), (15, 16), (16, 15)]
    bad = []
    for old, new in pairs:
        for offset in range(64):
            await loop.write(CODE, old)
            await Timer(120, "ns")
            del seen[:]
            if offset:
                await Timer(round(offset * core_ps / 64), "ps")
            await loop.write(CODE, new)
            await Timer(120, "ns")
            if seen != [new]:
                bad.append((old, new, offset, list(seen)))
    watching = False
    await watcher
    figures["writes"] = len(pairs) * 64
    figures["bad"] = bad[:4]
    check(not bad, f"{len(bad)} writes showed codes other than the new one, first {bad[:2]}")


@case
async def restart_toggles(dut, figures):
    loop = await open_loop(dut, 300)
    await loop.write(BAND, 1)
    await loop.write(CTRL, control(FIXED, restart=True))
    cycles = await wait_for(loop, lock_seen, 4000)
    check(cycles is not None, "no lock in fixed-band mode")
    pulses = 0

    async def count():
        nonlocal pulses
        while True:
            await dut.pfd_rst.value_change
            if int(dut.pfd_rst.value) == 1:
                pulses += 1

    counter = cocotb.start_soon(count())
    for index in range(100):
        await Timer(200 + (index * 37) % 13, "ns")
        await loop.write(CTRL, control(FIXED, restart=True))
    await Timer(400, "ns")
    counter.cancel()
    figures["restarts_seen"] = pulses
    check(pulses == 100, f"{pulses} of 100 restart writes reached the core")
    cycles = await wait_for(loop, lock_seen, 2000)
    check(cycles is not None, "no lock after the restarts")


# drift after lock

async def drift(dut, figures, flag, step):
    loop = await open_loop(dut, 450)
    cycles = await wait_for(loop, lock_seen, 6000)
    check(cycles is not None, "no lock before the drift")
    band = loop.history[-1]["band"]
    start = loop.model.line.scale

    # the line drifts until the band locks 50 mV beyond the window end
    values = loop.model.parameters
    target = values.vctl_high_v + 0.05 if flag == "vctl_high" else values.vctl_low_v - 0.05
    factor = loop.model.period_s / 2 / loop.model.line.line_delay_s(band, target)
    figures["factor"] = round(factor, 4)
    count = 3000
    for index in range(count):
        loop.model.line.scale = start * factor ** ((index + 1) / count)
        await loop.cycles(1)
    await loop.cycles(500)
    drifted = loop.history[-400:]
    status = await loop.read(STATUS)
    figures.update(band=band, vctl=round(drifted[-1]["vctl"], 3), status=status)
    check(all(entry[flag] for entry in drifted[-100:]), f"vctl did not leave the window ({flag})")
    check(all(entry["lock"] for entry in loop.history[-3400:]), "lock dropped during the drift")
    check(not any(entry["loss_of_lock"] for entry in loop.history), "loss_of_lock set by drift")
    check(all(entry["band"] == band for entry in loop.history[-3400:]), "band moved without a recentre")
    wanted = DRIFT_HIGH if flag == "vctl_high" else DRIFT_LOW
    check(status & wanted and status & LOCK, f"STATUS {status:#06x} shows no drift")

    first = loop.cycle
    await loop.write(CTRL, control(PRESET, recentre=True))
    cycles = await wait_for(loop, lambda entry: entry["lock"] == 1 and entry["band"] != band, 4000)
    check(cycles is not None, "no lock at a new band after recentre")
    figures["recentred_band"] = loop.history[-1]["band"]
    figures["relock_cycles"] = cycles
    check(loop.history[-1]["band"] == band + step, f"recentre moved band {band} to {loop.history[-1]['band']}")
    await hold_lock(loop, figures)
    status = await loop.read(STATUS)
    check(not status & (DRIFT_HIGH | DRIFT_LOW | LOSS), f"STATUS {status:#06x} after recentre")
    check(not any(entry["loss_of_lock"] for entry in loop.history[first:]), "loss_of_lock set by recentre")


@case
async def drift_high(dut, figures):
    await drift(dut, figures, "vctl_high", 1)


@case
async def drift_low(dut, figures):
    await drift(dut, figures, "vctl_low", -1)


# registers

@case
async def register_defaults(dut, figures):
    loop = await open_loop(dut, 450)
    expected = {CTRL: 1, BAND: 4, CODE: 0, RATIO: 0, FLOOR: 190, CEIL: 388, WINDOW: 64}
    expected.update({THRESH1 + index: count for index, count in enumerate(table_counts())})
    wrong = {}
    for address, value in expected.items():
        read = await loop.read(address)
        if read != value:
            wrong[address] = read
    status = await loop.read(STATUS)
    if status != BIAS_STATE << 8:
        wrong[STATUS] = status
    figures["wrong"] = wrong
    check(not wrong, f"registers read {wrong} after reset")

    # enable low turns the bias off and holds the loop
    await loop.write(CTRL, control(PRESET, enable=False))
    await loop.cycles(32)
    held = {name: int(getattr(dut, name).value) for name in ("bias_en", "ring", "preset", "pfd_rst", "lock")}
    figures["disabled"] = held
    check(held == {"bias_en": 0, "ring": 0, "preset": 1, "pfd_rst": 1, "lock": 0}, f"outputs {held} with enable low")

    # every writable register keeps what was written
    written = {CTRL: 0b100, BAND: 5, CODE: 0x55, FLOOR: 0xA5C3, CEIL: 0x5A3C, WINDOW: 0x0100}
    written.update({THRESH1 + index: 0x1000 + 0x111 * index for index in range(7)})
    for address, value in written.items():
        await loop.write(address, value)
    back = {}
    for address, value in written.items():
        read = await loop.read(address)
        if address != BAND and read != value:
            back[address] = read
    figures["wrong_after_write"] = back
    check(not back, f"registers read {back} after writes")
    check(int(dut.bias_en.value) == 0, "a write with enable low turned the bias on")


@case
async def enable_cycle(dut, figures):
    # enable written low turns the bias off and with it clk_ref, and written high starts the loop again
    loop = await open_loop(dut, 450)
    check(await wait_for(loop, lock_seen, 6000) is not None, "no lock before enable was written low")
    await loop.write(CTRL, control(PRESET, enable=False))
    await Timer(100, "ns")
    stopped = loop.cycle
    await Timer(2, "us")
    held = {name: int(getattr(dut, name).value) for name in ("bias_en", "lock", "loss_of_lock", "cal_fail")}
    status = await loop.read(STATUS)
    figures.update(disabled=held, status_disabled=status, cycles_disabled=loop.cycle - stopped)
    check(held == {"bias_en": 0, "lock": 0, "loss_of_lock": 0, "cal_fail": 0}, f"outputs {held} with enable low")
    check(loop.cycle == stopped, f"{loop.cycle - stopped} reference cycles ran with the bias off")
    check(state_of(status) == 0 and not status & (LOCK | LOSS | CAL_FAIL | REFERENCE_LOST),
          f"STATUS {status:#06x} with enable low")

    await loop.write(CTRL, control(PRESET))
    first = loop.cycle
    cycles = await wait_for(loop, lambda entry: entry["cycle"] >= first and lock_seen(entry), 6000)
    check(cycles is not None, "no lock after enable was written high")
    figures["relock_cycles"] = cycles
    check(any(entry["ring"] for entry in loop.history[first:]), "the calibration did not run again")
    await hold_lock(loop, figures)
    status = await loop.read(STATUS)
    figures["status"] = status
    check(status & LOCK and not status & (CAL_FAIL | LOSS | FALSE_LOCK), f"STATUS {status:#06x} after enable")
    check(not any(entry["cal_fail"] for entry in loop.history), "cal_fail was raised")


@case
async def range_check(dut, figures):
    for fref_mhz, limit, value in ((300, FLOOR, 195), (600, CEIL, 381)):
        loop = await open_loop(dut, fref_mhz)
        cycles = await wait_for(loop, lambda entry: entry["ring"] == 1 or entry["cal_fail"] == 1, 4000)
        check(cycles is not None and loop.history[-1]["ring"] == 1,
              f"default range check did not pass at {fref_mhz} MHz")
        await loop.write(limit, value)
        await loop.write(CTRL, control(PRESET, restart=True))
        left = await wait_for(loop, lambda entry: entry["ring"] == 0 and entry["pfd_rst"] == 1, 100)
        check(left is not None, "restart did not leave the calibration")
        first = loop.cycle
        cycles = await wait_for(loop, lambda entry: entry["ring"] == 1 or entry["cal_fail"] == 1, 4000)
        check(cycles is not None and loop.history[-1]["cal_fail"] == 1,
              f"range check with the limit at {value} passed at {fref_mhz} MHz")
        check(not any(entry["ring"] for entry in loop.history[first:]), "ring mode after a failed range check")
        figures[f"fail_cycles_{fref_mhz}"] = cycles
        loop.close()
