"""Reference cycles from a phase lost in lock to the fall of lock and to loss_of_lock."""

import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOCK_DETECTOR = ROOT / "rtl" / "lock_detector.sv"
LOSS_CASES = ("hop_300_to_600", "near_lost_300")
CORE_DIVIDE = 4

# core cycles beside the filter: the lock register, two near synchroniser stages and the cycle a
# jittered capture holds, one for the divider's phase and the first failed comparison, and one of
# margin
EXTRA_CORE_CYCLES = 1 + 3 + 1 + 1

# loss_event reaches loss_of_lock through two register clock stages, the jittered capture's held
# cycle and the flag's own register
CROSSING_CFG_CYCLES = 4


class HopError(ValueError):
    pass


def loss_filter_cycles(text):
    """Core cycles of a failed pattern or low near that the lock detector waits before it drops lock."""
    found = re.findall(r"localparam\s+int\s+LOSS\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise HopError(f"expected one LOSS localparam in the lock detector, found {len(found)}")
    return int(found[0])


def lock_fall_floor(filter_cycles):
    """Fewest reference cycles to the fall of lock: the filter and the lock register, with near
    falling late in the first period and taken at the next core edge."""
    if filter_cycles < 1:
        raise HopError(f"loss filter of {filter_cycles} core cycles")
    return CORE_DIVIDE * (filter_cycles + 1)


def lock_fall_limit(filter_cycles):
    if filter_cycles < 1:
        raise HopError(f"loss filter of {filter_cycles} core cycles")
    return CORE_DIVIDE * (filter_cycles + EXTRA_CORE_CYCLES)


def loss_of_lock_limit(filter_cycles, fref_hz, cfg_hz=100e6):
    """Reference cycles at fref_hz from the lost phase to loss_of_lock, the crossing rounded up."""
    if not fref_hz > 0 or not cfg_hz > 0:
        raise HopError("clock rates must be positive")
    return lock_fall_limit(filter_cycles) + math.ceil(CROSSING_CFG_CYCLES * fref_hz / cfg_hz)


def _level(entry, name):
    value = entry.get(name)
    if value not in (0, 1):
        raise HopError(f"cycle {entry.get('cycle')}: {name} is {value!r}")
    return value


def loss_cycles(history, lost_cycle):
    """Cycles from the first period with the phase lost to the first with lock low and to the first
    with loss_of_lock high, each None when it did not come within the history.
    """
    if not 0 < lost_cycle < len(history):
        raise HopError(f"loss at cycle {lost_cycle} lies outside a history of {len(history)} cycles")
    if [entry.get("cycle") for entry in history] != list(range(len(history))):
        raise HopError("history cycles are not numbered from 0 without a gap")
    before = history[lost_cycle - 1]
    if _level(before, "lock") != 1 or _level(before, "loss_of_lock") != 0:
        raise HopError(f"the phase was not lost in lock: lock {before['lock']}, loss_of_lock {before['loss_of_lock']}")

    lock_fall = loss = None
    for entry in history[lost_cycle:]:
        offset = entry["cycle"] - lost_cycle
        if lock_fall is None and _level(entry, "lock") == 0:
            lock_fall = offset
        if loss is None and _level(entry, "loss_of_lock") == 1:
            loss = offset
        if lock_fall is not None and loss is not None:
            break
    return lock_fall, loss


def worst_loss_cycles(found):
    """Largest loss_of_lock_cycles of the cases that lose the phase, or None with the cases that gave none."""
    values = {name: found.get(name, {}).get("loss_of_lock_cycles") for name in LOSS_CASES}
    missing = [name for name, value in values.items() if type(value) is not int]
    return (None if missing else max(values.values())), missing
