"""Cases of the model bench, the RTL closed around the edge model at one corner's parameters."""

import json
import math
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge

from benches.logic.harness import Loop
from model import measure
from model.edge import EdgeLoop, LoopParameters

CTRL, BAND, STATUS, THRESH1 = 0, 1, 3, 8
MODES = {"preset": 0, "search": 1, "fixed": 2}
ENABLE, RESTART = 1, 8
SEARCH_STATE = 4
STEP = 8
HOLD_CYCLES = 160
FALSE_LOCK_ERROR_S = 40e-12


def control(mode):
    return ENABLE | MODES[mode] << 1 | RESTART


async def watch_state(dut, loop, states):
    while True:
        await RisingEdge(dut.clk_ref)
        value = dut.state.value
        states.append((loop.cycle, int(value) if value.is_resolvable else -1))


async def run_case(dut, parameters, case):
    fref_hz = case["fref_mhz"] * 1e6
    model = EdgeLoop(parameters, fref_hz, line_scale=case.get("line_scale", 1.0),
                     start_vctl=case.get("start_vctl"), detector_state=case.get("detector_state", "idle"))
    loop = Loop(dut, model, fref_hz)
    states = []
    watcher = cocotb.start_soon(watch_state(dut, loop, states))
    try:
        await loop.start()
        if "thresholds" in case:
            for index, count in enumerate(case["thresholds"]):
                await loop.write(THRESH1 + index, count)
        if case["mode"] == "fixed":
            await loop.write(BAND, case["band"])
        if case["mode"] != "preset":
            await loop.write(CTRL, control(case["mode"]))

        # run until the expected event has held, or for the limit in reference periods of time,
        # because no cycle is driven while the logic holds the bias off
        held = 0
        for _ in range(math.ceil(case["limit"] / STEP)):
            if held >= HOLD_CYCLES:
                break
            await loop.cycles(STEP)
            last = loop.history[-1] if loop.history else {}
            flag = last.get("cal_fail") if case["expect"] == "cal_fail" else last.get("lock")
            held = held + STEP if flag == 1 else 0
        return summary(loop, states, case, parameters)
    finally:
        watcher.cancel()
        loop.close()


def summary(loop, states, case, parameters):
    history = loop.history
    result = {"name": case["name"], "cycles": len(history)}
    result["cal_fail"] = int(any(entry["cal_fail"] == 1 for entry in history))
    result["false_lock"] = int(any(
        entry["lock"] == 1 and not (math.isfinite(entry["error_s"]) and abs(entry["error_s"]) <= FALSE_LOCK_ERROR_S)
        for entry in history))
    result["lock_seen"] = int(any(entry["lock"] == 1 for entry in history))
    rings = [entry["ring"] for entry in history]
    result["restarts"] = max(0, sum(1 for before, after in zip(rings, rings[1:]) if after == 1 and before == 0) - 1)
    result["band"] = history[-1]["band"] if history else None
    result["locked"] = int(bool(history) and history[-1]["lock"] == 1)
    result["error_ps"] = history[-1]["error_s"] * 1e12 if history and math.isfinite(history[-1]["error_s"]) else None

    if case["mode"] == "preset":
        begun = next((entry["cycle"] for entry in history if entry["ring"] == 1), None)
    elif case["mode"] == "search":
        begun = next((cycle for cycle, state in states if state == SEARCH_STATE), None)
    else:
        begun = 0
    result["begun"] = begun
    result["lock_cycles"] = None
    if result["locked"] and begun is not None:
        try:
            flag = measure.flag_cycle([int(entry["lock"] == 1) for entry in history], final_cycles=64)
            # settling is judged from the last change of band, ring or preset on
            last_change = max((index for index in range(1, len(history))
                               if any(history[index][name] != history[index - 1][name]
                                      for name in ("band", "ring", "preset"))), default=0)
            tail = history[last_change:]
            settled = last_change + measure.lock_cycles([entry["error_s"] for entry in tail],
                                                        [entry["vctl"] for entry in tail], parameters.vdd_v)
            result["lock_cycles"] = max(flag, settled) - begun
            result["flag_cycles"], result["settle_cycles"] = flag - begun, settled - begun
        except measure.MeasurementError as error:
            result["detail"] = str(error)
    return result


@cocotb.test()
async def model_cases(dut):
    parameters = LoopParameters.from_json(os.environ["MODEL_PARAMETERS"])
    cases = json.loads(Path(os.environ["MODEL_CASES"]).read_text())
    for case in cases:
        try:
            result = await run_case(dut, parameters, case)
        except Exception as error:
            result = {"name": case["name"], "error": f"{type(error).__name__}: {error}",
                      "trace": traceback.format_exc(limit=4)}
        with open(os.environ["LOGIC_RESULTS"], "a") as handle:
            handle.write(json.dumps(result) + "\n")
