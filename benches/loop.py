"""Closed-loop bench of the whole IP on the corner's netlist."""

import dataclasses
import functools
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice, stimulus  # noqa: E402
from benches.flow import DESIGN as FLOW_DESIGN  # noqa: E402
from benches.logic.power import SETTLE_CYCLES as POWER_SETTLE_CYCLES  # noqa: E402
from benches.logic.power import WINDOW_CYCLES as POWER_WINDOW_CYCLES  # noqa: E402
from benches.logic.power import PowerError, cell_count  # noqa: E402
from benches.logic.power import logic_power as logic_power_estimate  # noqa: E402
from model import measure, preset  # noqa: E402

HERE = Path(__file__).resolve().parent
RING_BAND = 4
RING_CYCLES = 14
RING_SETTLE_NS = 16.0
RING_PERIOD_NS = 3.6
RING_STEP_NS = 0.04
GAIN_CYCLES = 10
GAIN_SETTLE_CYCLES = 6
LOOP_CAPACITANCE_F = 1.2e-12
STEP_CYCLE = 170
STEP_CYCLES = 100
STEP_SHARE = 0.05
STEP_MARGIN = 0.1
SETTLED_CYCLES = 48
HOLD_CYCLES = 64
PRESET_HOLD_CYCLES = 8
# converged step of the phase runs: trtol 1 with a maximum step of T/100, which moved the charge of
# one comparison by at most 0.11 fC and its zero by at most 0.05 ps against T/500 (make convergence)
PHASE_STEPS = 100
TRUNCATION_TOLERANCE = 1
NEAR_OFFSET_S = 30e-12
NEAR_ACCEPT_S = 20e-12
RELEASE_CYCLES = 3.3
# comparisons after the release in each near-lock run: the plan asks for ten at least, and the
# slow corner's line lags vctl by about 15 ns (DR-52), which hid the early run's correction in 11
# comparisons at 600 MHz in the sign-off run of .ci/run on a clean clone of commit 0f124c3
NEAR_CYCLES = 20
# the period step comes about 20 cycles after the release, once the pump's replica and the line
# have settled, and its settled level is read over the last 48 cycles
STEP_LEAD_CYCLES = 24
STEP_RUN_CYCLES = 112
STEP_FINAL_CYCLES = 48
SAMPLED = ("clk_line", "ph2", "ph6", "near")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def ring_run(period_ns, vdd, edge_ps=stimulus.EDGE_PS):
    """Line as a ring at band 4, vctl held at vmid, detector in reset."""
    stop_ns = RING_SETTLE_NS + RING_CYCLES * RING_PERIOD_NS
    controls = stimulus.Controls(vdd, ring=[(0, 0), (2.0, 1)], preset=[(0, 1)], rst=[(0, 1)], band=[(0, RING_BAND)])
    body = stimulus.loop_deck(period_ns, vdd, controls, stop_ns, step_ns=RING_STEP_NS, data="ring.dat",
                              edge_ps=edge_ps)
    spice.run("ring", "ring-mode count", body)
    trace = stimulus.read_data(Path(spice.work_folder()) / "ring.dat")
    rising = measure.crossing_times(trace["time"], trace["line"], np.zeros_like(trace["line"]), "rising")
    rising = rising[rising > RING_SETTLE_NS * 1e-9]
    if len(rising) < RING_CYCLES // 2:
        raise spice.SimulationError(f"the ring gave {len(rising)} rising edges after settling")
    return (len(rising) - 1) / (rising[-1] - rising[0])


# delay gain and pump current

def gain_deck(period_ns, vdd, points):
    """Line delay at (band, vctl) points at the loop rate, and the pump currents, on the corner's bias."""
    step = period_ns / 50
    settle = GAIN_SETTLE_CYCLES * period_ns
    lines = [(HERE / "dline_circuit.sp").read_text().replace(".param fclk=450meg", f".param fclk={1e3 / period_ns:.6g}meg"),
             "* KLU gave the same delays and pump currents at typical and 600 MHz",
             ".option klu",
             "* pump on the corner's bias, output held",
             "vgup gup 0 {vdd}", "vgupb gupb 0 0", "vgdn gdn 0 0", "vgdnb gdnb 0 {vdd}", "vgpre gpre 0 0",
             "xgup up gup vdd 0 sg13g2_buf_1", "xgupb upb gupb vdd 0 sg13g2_buf_1",
             "xgdn dn gdn vdd 0 sg13g2_buf_1", "xgdnb dnb gdnb vdd 0 sg13g2_buf_1",
             "xgpre pumppreset gpre vdd 0 sg13g2_buf_1",
             "xpump vdd 0 up upb dn dnb ib_cp pumppreset vmid pumpout charge_pump",
             "vpump pumpout 0 {vdd/2}",
             ".control",
             "save all"]
    for vctl in sorted({round(vctl, 4) for _, vctl in points}):
        lines += [f"alter vpump dc = {vctl}",
                  f"alter vgup dc = {vdd}", "alter vgupb dc = 0", "alter vgdn dc = 0", f"alter vgdnb dc = {vdd}",
                  "op", "let current = 1e6*i(vpump)", f'echo "pump direction=1 vctl={vctl} current_ua=$&current"',
                  "alter vgup dc = 0", f"alter vgupb dc = {vdd}", f"alter vgdn dc = {vdd}", "alter vgdnb dc = 0",
                  "op", "let current = -1e6*i(vpump)", f'echo "pump direction=-1 vctl={vctl} current_ua=$&current"']
    # the delay runs start with the pump idle, because from the last held-down state the transient's
    # operating point failed at typical and vctl 0.6 V with KLU
    lines += ["alter vgup dc = 0", f"alter vgupb dc = {vdd}", "alter vgdn dc = 0", f"alter vgdnb dc = {vdd}"]
    for band, vctl in points:
        lines += [f"alter vcode2 dc = {band >> 2 & 1}", f"alter vcode1 dc = {band >> 1 & 1}",
                  f"alter vcode0 dc = {band & 1}", f"alter vcontrol dc = {vctl}",
                  f"tran {step:.5g}n {GAIN_CYCLES * period_ns:.5g}n 0 {step:.5g}n",
                  "let dlin = v(linp)-v(linn)", "let dlast = v(s4p)-v(s4n)",
                  f"meas tran tlr when dlin=0 rise=1 td={settle:.5g}n", "meas tran tsr when dlast=0 rise=1 td=tlr",
                  f"meas tran tlf when dlin=0 fall=1 td={settle:.5g}n", "meas tran tsf when dlast=0 fall=1 td=tlf",
                  "let delay_ps = 1e12*((tsr-tlr)+(tsf-tlf))/2",
                  f'echo "delay band={band} vctl={vctl} delay_ps=$&delay_ps"']
    lines += [".endc"]
    return "\n".join(lines)


def line_gain(period_ns, vdd, points):
    """Delays by (band, vctl) in seconds and pump currents by vctl in amperes (up, down)."""
    log = spice.run("gain", "line delay gain and pump current at the loop rate", gain_deck(period_ns, vdd, points))
    spice.values(log)
    delays = {(int(band), round(float(vctl), 4)): float(value) * 1e-12 for band, vctl, value in
              re.findall(rf"^delay band=(\d+) vctl={NUMBER} delay_ps={NUMBER}\s*$", log, re.M)}
    pump = {}
    for direction, vctl, value in re.findall(rf"^pump direction=(-?1) vctl={NUMBER} current_ua={NUMBER}\s*$", log, re.M):
        pump.setdefault(round(float(vctl), 4), {})[int(direction)] = float(value) * 1e-6
    wanted = {(band, round(vctl, 4)) for band, vctl in points}
    if set(delays) != wanted or any(not value > 0 for value in delays.values()):
        raise measure.MeasurementError(f"the gain deck gave delays for {sorted(delays)}, not {sorted(wanted)}")
    if any(len(pair) != 2 or min(pair.values()) <= 0 for pair in pump.values()):
        raise measure.MeasurementError("the gain deck gave no positive up and down current at every vctl")
    return delays, pump


def window_points(vdd):
    return [round(vdd * share, 4) for share in (1 / 3, 5 / 12, 1 / 2, 7 / 12, 2 / 3)]


def lock_vctl(delays, band, vctls, half_period):
    """vctl where the band's delay equals half a period, None when the window does not reach it."""
    values = np.array([delays[(band, vctl)] for vctl in vctls])
    if not (values.min() <= half_period <= values.max()):
        return None
    return float(np.interp(half_period, values[::-1], np.asarray(vctls)[::-1]))


def period_step(delays, band, vctls, period, vdd, share=STEP_SHARE):
    """Stepped reference period and the vctl the band is expected to lock at after it.

    A longer period needs a longer delay and so a lower vctl. The step that moves vctl toward vmid
    is taken when the band still locks a tenth of the window inside its ends after it, because the
    short line bench and the loop differ by a few tens of millivolts, and the other sign otherwise.
    """
    lock_at = lock_vctl(delays, band, vctls, period / 2)
    if lock_at is None:
        raise measure.MeasurementError(f"band {band} does not lock the reference inside the window")
    low, high = vctls[0], vctls[-1]
    preferred = toward_vmid(lock_at, vdd, share)
    for factor in (preferred, 2 - preferred):
        after = lock_vctl(delays, band, vctls, factor * period / 2)
        if after is not None and min(after - low, high - after) >= STEP_MARGIN * (high - low):
            return factor * period, after
    raise measure.MeasurementError(f"a {100 * share:.0f} % step of the period takes band {band} "
                                   "too near a window end in either direction")


def toward_vmid(lock_at, vdd, share=STEP_SHARE):
    """Factor on the period that moves the lock point toward vmid: a longer period lowers vctl."""
    return 1 + share if lock_at > vdd / 2 else 1 - share


def period_step_time(rising, period, step_period, least_cycles=SETTLED_CYCLES):
    """The line input's rising edge that opens the first cycle at the stepped period.

    That is the edge after the last cycle nearer the first period, because the first cycles of a
    run, before the receiver and selector settle, may be of any length.
    """
    if abs(step_period - period) < 1e-15:
        raise measure.MeasurementError("the stepped period equals the first one")
    gaps = np.diff(rising)
    old = np.flatnonzero(np.abs(gaps - step_period) >= np.abs(gaps - period))
    first = int(old[-1]) + 1 if old.size else 0
    if gaps.size - first < least_cycles:
        raise measure.MeasurementError(f"the line input ran {gaps.size - first} cycles at the stepped period, "
                                       f"{least_cycles} are needed")
    return rising[first]


def linear_bandwidths(delays, pump, band, vctls, capacitance):
    """I_cp K_DL f / (2 pi C) for a loop locked at each window point, D = T/2 there."""
    values = np.array([delays[(band, vctl)] for vctl in vctls])
    middle = (np.asarray(vctls[1:]) + np.asarray(vctls[:-1])) / 2
    sensitivity = -np.diff(values) / np.diff(vctls) / ((values[1:] + values[:-1]) / 2)
    current = np.array([np.interp(point, sorted(pump), [min(pump[key].values()) for key in sorted(pump)])
                        for point in middle])
    return middle, sensitivity, current * sensitivity / (4 * np.pi * capacitance)


# logic

def compile_logic(folder, band, fixed=True):
    """The logic in its wrapper for d_cosim, in fixed-band mode at band or at its reset registers."""
    program = Path(folder) / "loop_logic"
    sources = [str(HERE / "loop_logic.sv")] + sorted(str(path) for path in (spice.ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-I", str(spice.ROOT / "rtl"), "-s", "loop_logic", "-o", str(program),
               f"-Ploop_logic.BAND={band}", f"-Ploop_logic.FIXED={int(fixed)}"]
    done = subprocess.run(command + sources, capture_output=True, text=True)
    if done.returncode != 0 or not program.is_file():
        raise spice.SimulationError(f"tool: iverilog could not compile the logic: {(done.stdout + done.stderr).strip()[:400]}")
    return program.name


def dll_run(period_ns, vdd, band, step_period_ns, edge_ps=stimulus.EDGE_PS):
    """The loop from reset with the logic in fixed-band mode, and the bench's period step while locked,
    at the converged step of the phase runs. Returns the log, whether the logic watches the vctl
    monitor, and the window of the locked cycles for the power figure in ns."""
    from benches.startup import CORE_DIVIDE, SEQUENCER, START_ALLOWANCE_NS, bias_wait_cycles
    program = compile_logic(spice.work_folder(), band)
    # the start of the bias and clk_ref, the bias wait on clk_ref and the release after it
    wait = CORE_DIVIDE * bias_wait_cycles(SEQUENCER.read_text())
    release_ns = START_ALLOWANCE_NS + (wait + 18 + 4 + PRESET_HOLD_CYCLES) * period_ns
    change_ns = release_ns + STEP_CYCLE * period_ns
    stop_ns = change_ns + (STEP_CYCLES + 8) * step_period_ns
    window_ns = (release_ns + (STEP_CYCLE - HOLD_CYCLES) * period_ns, release_ns + (STEP_CYCLE - 2) * period_ns)
    step_cycle = int(np.ceil((change_ns - 0.2 * period_ns) / period_ns))
    # power comes from the traced supply current, because a .meas beside the control section's run
    # made ngspice in batch mode run the transient twice
    body, watched = stimulus.logic_deck(period_ns, vdd, program, stop_ns,
                                        step_ns=min(period_ns, step_period_ns) / PHASE_STEPS, data="loop.dat",
                                        clock_step=(step_period_ns, step_cycle, stop_ns), edge_ps=edge_ps,
                                        truncation_tolerance=TRUNCATION_TOLERANCE, usage=True)
    log = spice.run("loop", "closed loop with the logic from the preset band", body)
    if "d_cosim" in log.lower() and re.search(r"cannot|failed|unable", log, re.I) and "loop_logic" in log:
        raise spice.SimulationError("tool: d_cosim did not load the logic")
    report_usage("loop", log)
    return log, watched, window_ns


# the run's events

def level_changes(time, values, vdd, edge):
    crossings = measure.crossing_times(time, values, np.full_like(values, vdd / 2), edge)
    return crossings


def band_trace(logic, vdd):
    bits = [(logic[f"band{bit}"] > vdd / 2).astype(int) for bit in (2, 1, 0)]
    return 4 * bits[0] + 2 * bits[1] + bits[2]


def events(logic, vdd, band, period):
    """Release of vctl (preset falling) from the logic's buffered outputs, the band held after it."""
    time = logic["time"]
    released = level_changes(time, logic["preset"], vdd, "falling")
    if released.size != 1:
        raise measure.MeasurementError(f"preset fell {released.size} times, once is expected")
    if not logic["en"][time > released[0]].min() > vdd / 2:
        raise measure.MeasurementError("the logic's bias enable was not up at the release")
    bands = band_trace(logic, vdd)
    after = time > released[0]
    if not np.all(bands[after & (time < released[0] + 4 * period)] == band):
        raise measure.MeasurementError(f"the logic did not hold band {band} at the release")
    if not np.all(bands[after] == band):
        raise measure.MeasurementError(f"the logic left band {band} after the release")
    return released[0]


def per_cycle(time, values, moments):
    return np.interp(moments, time, values)


# logic power

def logic_power(folder, period_ns, vdd):
    """Logic power in W in lock: the activity of the flow's synthesised netlist (flow/run.sh --synth)
    from a zero-delay gate-level run, priced by OpenSTA with the kit's typical Liberty
    (benches/logic/power.py).

    The flow's synthesis is used because the project's own gives a different netlist from the one
    that the flow places and routes. The Liberty estimate took the place of a transistor run of the
    project's synthesised netlist on the kit's cells, which took about 12 CPU-minutes for six
    reference cycles right after reset, not in lock. In that same window the Liberty figure is about
    three times the transistor figure (1.62 against 0.533 mW at typical and 600 MHz), so the power
    row takes the Liberty figure as the larger of the two. vdd must be the Liberty's 1.2 V.
    """
    if abs(vdd - 1.2) > 1e-6:
        raise measure.MeasurementError(f"the logic's power is priced at the typical Liberty's 1.2 V, not {vdd} V")
    out = Path(folder).resolve() / "logic"
    done = subprocess.run(["bash", str(spice.ROOT / "flow" / "run.sh"), "--synth", str(out / "flow")],
                          capture_output=True, text=True)
    netlist = out / "flow" / "results" / FLOW_DESIGN / "1_synth.v"
    if done.returncode != 0 or not netlist.is_file():
        raise spice.SimulationError(f"the flow's synthesis of the logic failed: {(done.stdout + done.stderr).strip()[-400:]}")
    try:
        cells = cell_count(netlist.read_text())
        watts, lock = logic_power_estimate(netlist, period_ns, out / "power")
    except PowerError as error:
        raise spice.SimulationError(f"logic power: {error}") from None
    print(f"logic power: the flow's synthesis gave {cells} cells, the gate-level run locked at reference cycle "
          f"{lock}, activity over {POWER_WINDOW_CYCLES} reference cycles from {POWER_SETTLE_CYCLES} cycles after lock")
    return watts


# model comparison

def side_runs(folder, fref_hz, band, step_period, found, logic_vdd=None):
    """The model's period step on the kept parameters, and the logic's power where asked, beside the loop deck."""
    threads = [threading.Thread(target=side_steps, args=(fref_hz, band, step_period, found))]
    if logic_vdd is not None:
        threads.append(threading.Thread(target=logic_step, args=(folder, fref_hz, logic_vdd, found)))
    for thread in threads:
        thread.start()
    return threads


def logic_step(folder, fref_hz, vdd, found):
    try:
        found["logic_w"] = logic_power(folder, 1e9 / fref_hz, vdd)
    except (OSError, ValueError, spice.SimulationError) as error:
        found["logic_error"] = f"{type(error).__name__}: {error}"


def side_steps(fref_hz, band, step_period, found):
    """The model's own period step on the kept parameters of the corner."""
    try:
        found["cycles"] = model_step_cycles(fref_hz, band, step_period)
    except Exception as error:  # noqa: BLE001 - reported as a failed figure
        found["model_error"] = f"{type(error).__name__}: {error}"


def model_loop_figures(fref_hz, band):
    """The model's lock vctl, K_DL at the reference rate, pump current and detector gain at the band
    and rate, on the kept parameters of the corner."""
    from model import corners
    from model.edge import Line
    kept = corners.load_at(os.environ.get("SIGNOFF_CORNER", ""), float(os.environ.get("SIGNOFF_VDD", "nan")))
    line, period = Line(kept), 1 / fref_hz
    vctl = line.lock_vctl(band, period / 2)
    pump = min(np.interp(vctl, kept.pump_vctl_v, kept.pump_up_ua), np.interp(vctl, kept.pump_vctl_v, kept.pump_down_ua))
    return {"model_lock_vctl_v": vctl, "model_delay_gain_ps_per_v": abs(line.delay_gain_s_per_v(band, vctl, period)) * 1e12,
            "model_pump_current_ua": pump, "model_detector_gain_ua": line.detector_gain_a(vctl, period) * 1e6}


def model_step_cycles(fref_hz, band, step_period):
    """Settling cycles of the model's period step at the same band, rate and step, on the parameters
    that the model bench measured at this corner and model/corners keeps."""
    from model import corners, edge
    kept = corners.load_at(os.environ.get("SIGNOFF_CORNER", ""), float(os.environ.get("SIGNOFF_VDD", "nan")))
    return edge.period_step_settling_cycles(kept, fref_hz, band, step_period)


def whole_main():
    """The loop from reset with the logic through d_cosim, for make loop."""
    fref_mhz, vdd = stimulus.environment_rate()
    edge_ps = stimulus.input_edge_ps()
    period_ns = 1e3 / fref_mhz
    period = period_ns * 1e-9
    folder = Path(spice.work_folder())
    print(f"input edge {edge_ps:g} ps from 20 to 80 %, a linear ramp of {stimulus.ramp_ns(edge_ps) * 1e3:.1f} ps")
    table = preset.read_table((spice.ROOT / "rtl" / "preset_table.svh").read_text())

    # preset band from the ring
    ring_hz = ring_run(period_ns, vdd, edge_ps)
    ratio = ring_hz / (fref_mhz * 1e6)
    band, beyond = preset.band_for_ratio(ratio, table)
    print(f"ring at band {RING_BAND}: {ring_hz / 1e6:.2f} MHz, ratio {ratio:.4f} to the reference")
    print(f"preset picks band {band}" + (" (ratio beyond the table)" if beyond else "")
          + f" from thresholds {', '.join(f'{value:.4f}' for value in table.thresholds)}")

    # delay gain of the preset band and the period step
    vctls = window_points(vdd)
    delays, pump = line_gain(period_ns, vdd, [(band, vctl) for vctl in vctls])
    half = period / 2
    lock_at = lock_vctl(delays, band, vctls, half)
    if lock_at is None:
        raise measure.MeasurementError(f"band {band} does not reach {fref_mhz:g} MHz inside the window")
    try:
        step_period, step_lock = period_step(delays, band, vctls, period, vdd)
    except measure.MeasurementError as error:
        # The step is then still made toward vmid, so the lock before it is measured, and the
        # settling after it is refused if vctl leaves the window.
        step_period, step_lock = period * toward_vmid(lock_at, vdd), None
        print(f"{error}, so only the lock before the step may be measured")
    middle, sensitivity, linear = linear_bandwidths(delays, pump, band, vctls, LOOP_CAPACITANCE_F)
    kdl = np.interp(lock_at, middle, sensitivity) * half
    print(f"band {band} locks at vctl {lock_at:.3f} V by its delay, K_DL {kdl * 1e12:.0f} ps/V there")
    print("linear bandwidth I_cp K_DL f / (2 pi C) across the window, C = 1.2 pF: "
          + ", ".join(f"{value / 1e6:.2f} MHz at {point:.3f} V" for point, value in zip(middle, linear)))
    print(f"period step while locked: {period_ns:.4f} to {step_period * 1e9:.4f} ns, the line's error steps by "
          f"{(step_period - period) / 2 * 1e12:+.1f} ps"
          + (f" and band {band} is expected to lock at vctl {step_lock:.3f} V after it" if step_lock else ""))

    # model of the same period step, beside the transistor run
    found = {}
    typical_600 = os.environ.get("SIGNOFF_CORNER") == "typical" and abs(fref_mhz - 600) < 1
    side = side_runs(folder, fref_mhz * 1e6, band, step_period, found, logic_vdd=vdd if typical_600 else None)

    log, watched, window_ns = dll_run(period_ns, vdd, band, step_period * 1e9, edge_ps)
    trace = stimulus.read_data(folder / "loop.dat")
    logic = stimulus.read_logic(folder / "logic.dat")
    if not watched:
        print("tool: the top level has no vctl_low and vctl_high ports, so the logic sees vctl inside the window")
    time, vctl = trace["time"], trace["vctl"]
    release = events(logic, vdd, band, period)
    edges = stage_edges(time, trace["line"], trace["s4"], period)
    step = period_step_time(edges["rising"][0] - period / 2, period, step_period)

    figures, failures = {}, []

    # lock and static error before the step
    try:
        settled, static = 0, 0.0
        for name, (reference, errors) in edges.items():
            usable = (reference > release) & (reference < step - 2 * period)
            before = errors[usable]
            if np.isfinite(before[-HOLD_CYCLES:]).sum() == HOLD_CYCLES:
                drift = measure.final_drift(before, HOLD_CYCLES)
                print(f"stage 4 {name} edges: final mean {before[-HOLD_CYCLES:].mean() * 1e12:.2f} ps, "
                      f"moves {drift * 1e12:+.2f} ps over the last {HOLD_CYCLES} cycles")
            window = per_cycle(time, vctl, reference[usable])
            settled = max(settled, measure.lock_cycles(before, window, vdd, final_cycles=HOLD_CYCLES))
            static = max(static, measure.static_phase_error(before, window, vdd, final_cycles=HOLD_CYCLES))
        figures["static_phase_error_ps"] = f"{static * 1e12:.3f}"
        reference, _ = edges["rising"]
        usable = (reference > release) & (reference < step - 2 * period)
        flag = (per_cycle(logic["time"], logic["d_lock"], reference[usable]) > vdd / 2).astype(int)
        flagged = measure.flag_cycle(flag, final_cycles=HOLD_CYCLES)
        print(f"error settled after {settled} cycles, lock flag up from cycle {flagged} and held to the step")
        figures["lock_cycles"] = str(max(settled, flagged))
    except measure.MeasurementError as error:
        failures.append(f"lock before the step: {error}")

    # period step
    try:
        settle = step_settling_cycles(time, trace["line"], trace["s4"], vctl, step, step_period, vdd)
        figures["step_settling_cycles"] = f"{settle:.2f}"
        figures["bandwidth_mhz"] = f"{measure.bandwidth_hz(settle, 1 / step_period) / 1e6:.3f}"
    except measure.MeasurementError as error:
        settle = None
        failures.append(f"period step: {error}")

    codes = [per_cycle(logic["time"], logic[f"d_{name}"], [time[-1]])[0] > vdd / 2
             for name in stimulus.LOGIC_OUTPUTS[7:31]]
    expected = stimulus.interpolator_lines(0)
    if any(level != bool(expected[name]) for name, level in zip(stimulus.LOGIC_OUTPUTS[7:31], codes)):
        failures.append("the logic's interpolator lines are not those of code 0")
    held = (time >= window_ns[0] * 1e-9) & (time <= window_ns[1] * 1e-9)
    power = -np.trapezoid(trace["supply"][held], time[held]) / np.ptp(time[held]) * vdd * 1e3
    spacing = phase_spacing(trace, step - HOLD_CYCLES * period, step - 2 * period, period)

    for thread in side:
        thread.join()
    for line in failures:
        print(f"loop bench: {line}, so its figures are not printed")
    print(f"input_edge_ps = {edge_ps:g}")
    print(f"ring_ratio = {ratio:.6f}")
    print(f"preset_band = {band}")
    print(f"step_period_ns = {step_period * 1e9:.5f}")
    for name in ("lock_cycles", "static_phase_error_ps", "step_settling_cycles", "bandwidth_mhz"):
        if name in figures:
            print(f"{name} = {figures[name]}")
    print(f"linear_bandwidth_low_mhz = {linear.min() / 1e6:.3f}")
    print(f"linear_bandwidth_high_mhz = {linear.max() / 1e6:.3f}")
    print(f"delay_gain_ps_per_v = {abs(kdl) * 1e12:.1f}")
    print(f"pump_current_ua = {np.interp(lock_at, sorted(pump), [min(pump[key].values()) for key in sorted(pump)]) * 1e6:.2f}")
    print(f"analog_power_mw = {power:.4f}")
    if typical_600 and "logic_w" in found:
        print(f"logic_power_mw = {found['logic_w'] * 1e3:.4f}")
        print(f"power_mw = {power + found['logic_w'] * 1e3:.4f}")
    elif typical_600:
        print(f"power_mw not measured: the logic's power run failed: {found.get('logic_error', 'no result')}")
    print(f"spacing_systematic_ps = {spacing * 1e12:.3f}")
    print(f"vctl_locked_v = {np.interp(step - period, time, vctl):.4f}")
    if "cycles" in found and settle is not None:
        model_cycles = found["cycles"]
        print(f"model_step_settling_cycles = {model_cycles:.2f}")
        print(f"settling_error_pct = {100 * abs(model_cycles - settle) / settle:.3f}")
    else:
        print(f"model comparison failed, settling_error_pct not measured: "
              f"{found.get('model_error', 'no transistor settling' if settle is None else 'no result')}")
    stimulus.write_trace(folder / "lock_trace.csv", edges, time, vctl, release)


def step_settling_cycles(time, line, last, vctl, step, step_period, vdd, final_count=SETTLED_CYCLES):
    """Cycles from the period step until the falling-edge error stays within 10 % of the step.

    The errors are taken against the new half period, from the first line input edge at the new
    period on, and the run is refused when vctl left the window or the error still moves.
    """
    reference, errors = stage_edges(time, line, last, step_period)["falling"]
    after = (reference - step_period / 2 >= step) & np.isfinite(errors)
    return measure.settling_time(reference[after], errors[after], step, per_cycle(time, vctl, reference[after]),
                                 vdd, final_count=final_count) / step_period


def phase_spacing(trace, start, stop, period):
    """Spacing error of the eight phases over a window of the locked run, no mismatch."""
    time = trace["time"]
    phases = []
    for edge in ("rising", "falling"):
        for stage in ("s1", "s2", "s3", "s4"):
            found = measure.crossing_times(time, trace[stage], np.zeros_like(time), edge)
            phases.append(found[(found > start) & (found < stop)])
    return measure.phase_spacing_error(phases, period)


def stage_edges(time, line, last, period):
    """Stage-4 error against half a period after the line input, for rising and falling edges."""
    zero = np.zeros_like(line)
    found = {}
    for edge in ("rising", "falling"):
        reference = measure.crossing_times(time, line, zero, edge) + period / 2
        found[edge] = (reference, measure.phase_errors(reference, measure.crossing_times(time, last, zero, edge)))
    return found


def logic_power_main():
    """The logic's power alone at the corner and rate of the environment, outside the loop bench."""
    fref_mhz = float(os.environ.get("SIGNOFF_FREF_MHZ", "600"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if not vdd > 0:
        raise SystemExit("SIGNOFF_VDD must be set")
    print(f"logic_power_mw = {logic_power(spice.work_folder(), 1e3 / fref_mhz, vdd) * 1e3:.4f}")


# runs on transistors near lock

def announce(name, stop_ns, step_ns):
    print(f"{name}: {stop_ns:.2f} ns at a maximum step of {step_ns * 1e3:.3f} ps, "
          f"at least {stop_ns / step_ns:.0f} time points")


USAGE = {"points": "Transient timepoints", "rejected": "Rejected timepoints",
         "analysis_s": "Transient analysis time", "load_s": "Transient load time"}


def usage(log):
    """Time points and seconds of one transient from the log of rusage all."""
    found = {}
    for key, label in USAGE.items():
        match = re.search(rf"^{label} = {NUMBER}\s*$", log, re.M)
        if match is None:
            raise spice.SimulationError(f"the log has no line '{label}'")
        found[key] = float(match.group(1))
    return found


def report_usage(name, log):
    spent = usage(log)
    print(f"{name}: {spent['points']:.0f} time points, {spent['rejected']:.0f} rejected, "
          f"{spent['analysis_s']:.1f} s of analysis, {spent['load_s']:.1f} s of device load")
    return spent


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(names) or len(table) < 100:
        raise ValueError(f"{path} has {table.shape} values, not {len(names)} time-value pairs")
    return {"time": table[:, 0]} | {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def nearest_errors(moments, reference, errors, period):
    """The error of the reference edge nearest each moment, which must lie within a quarter period."""
    index = np.clip(np.searchsorted(reference, moments), 1, len(reference) - 1)
    index = np.where(np.abs(reference[index - 1] - moments) < np.abs(reference[index] - moments), index - 1, index)
    picked = errors[index]
    if np.any(np.abs(reference[index] - moments) > period / 4) or not np.all(np.isfinite(picked)):
        raise measure.MeasurementError("a comparison has no stage-4 edge of its own")
    return picked


@dataclasses.dataclass
class NearLock:
    name: str
    vctl_start: float
    charges: np.ndarray
    errors: dict
    vctl: np.ndarray
    near: np.ndarray
    pattern_misses: int
    pattern_edges: int
    power_w: float


def near_lock_run(name, period_ns, vdd, band, vctl_start, edge_ps=stimulus.EDGE_PS, steps=PHASE_STEPS):
    """Every block on transistors, vctl started by .ic with preset low, the detector's rst released
    after a few cycles through its own retiming."""
    release_ns = RELEASE_CYCLES * period_ns
    stop_ns = release_ns + (NEAR_CYCLES + 2) * period_ns
    step_ns = period_ns / steps
    controls = stimulus.Controls(vdd, ring=[(0, 0)], preset=[(0, 0)], rst=[(0, 1), (release_ns, 0)], band=[(0, band)])
    # power is taken from the traced supply current and not from a .meas, because ngspice in
    # batch mode ran a deck with both a .meas and a .control run twice
    body = stimulus.loop_deck(period_ns, vdd, controls, stop_ns, step_ns, f"{name}.dat",
                              extra_data=(f"{name}_pins.dat", [f"v({pin})" for pin in SAMPLED]),
                              edge_ps=edge_ps, initial_vctl=vctl_start, usage=True,
                              truncation_tolerance=TRUNCATION_TOLERANCE)
    announce(name, stop_ns, step_ns)
    log = spice.run(name, f"loop near lock from vctl {vctl_start:.4f} V", body)
    report_usage(name, log)
    return read_near_lock(name, Path(spice.work_folder()), period_ns, vdd, vctl_start)


def read_near_lock(name, folder, period_ns, vdd, vctl_start):
    period = period_ns * 1e-9
    release_ns = RELEASE_CYCLES * period_ns
    trace = stimulus.read_data(folder / f"{name}.dat")
    pins = read_columns(folder / f"{name}_pins.dat", SAMPLED)
    time, vctl = trace["time"], trace["vctl"]
    window = time >= release_ns * 1e-9 + period
    power = -np.trapezoid(trace["supply"][window], time[window]) / np.ptp(time[window]) * vdd

    # comparisons between falling edges of the line input, where the pump is idle
    falling = measure.crossing_times(time, trace["line"], np.zeros_like(time), "falling")
    boundaries = falling[falling > release_ns * 1e-9]
    if boundaries.size < NEAR_CYCLES + 1:
        raise measure.MeasurementError(f"{name}: {boundaries.size - 1} comparisons after the release, "
                                       f"{NEAR_CYCLES} are needed")
    charges = measure.cycle_charges(time, vctl, boundaries, LOOP_CAPACITANCE_F)
    edges = stage_edges(time, trace["line"], trace["s4"], period)
    rising = nearest_errors(boundaries, *edges["rising"], period)
    errors = {"rising": (rising[1:] + rising[:-1]) / 2,
              "falling": nearest_errors(boundaries[:-1] + period / 2, *edges["falling"], period)}
    levels = np.interp(boundaries, time, vctl)
    measure.check_vctl_window(levels, vdd)
    near = np.interp(boundaries[1:], pins["time"], pins["near"]) > vdd / 2

    # half-period pattern at every rising edge of clk_line after the first cycle
    clock = measure.crossing_times(pins["time"], pins["clk_line"], np.full_like(pins["time"], vdd / 2), "rising")
    clock = clock[clock > 1.5 * period]
    low = np.interp(clock, pins["time"], pins["ph2"]) < vdd / 2
    high = np.interp(clock, pins["time"], pins["ph6"]) > vdd / 2
    return NearLock(name, vctl_start, charges, errors, (levels[1:] + levels[:-1]) / 2, near,
                    int(np.count_nonzero(~(low & high))), int(clock.size), power)


def near_lock_runs(period_ns, vdd, band, delays, vctls, edge_ps=stimulus.EDGE_PS):
    """The late run starts with the line's delay NEAR_OFFSET_S above half a period, the early run
    below; the two run side by side, one ngspice process each."""
    half = period_ns * 1e-9 / 2
    starts = {}
    for name, offset in (("near_late", NEAR_OFFSET_S), ("near_early", -NEAR_OFFSET_S)):
        start = lock_vctl(delays, band, vctls, half + offset)
        if start is None:
            raise measure.MeasurementError(f"band {band} gives no {offset * 1e12:+.0f} ps of error inside the window")
        starts[name] = start
    results = beside({name: functools.partial(near_lock_run, name, period_ns, vdd, band, start, edge_ps)
                      for name, start in starts.items()})
    for name in starts:
        if isinstance(results[name], Exception):
            raise results[name]
    return [results[name] for name in starts]


def beside(jobs):
    """Run each job in a thread of its own, and return each one's result or the exception it raised."""
    results = {}

    def work(name, job):
        try:
            results[name] = job()
        except Exception as error:  # noqa: BLE001 - returned to the caller, which reports or raises it
            results[name] = error

    threads = [threading.Thread(target=work, args=item) for item in jobs.items()]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


def raise_first_failure(names, results):
    """Raise the first of the named jobs' exceptions, or a missing result, and return the results."""
    for name in names:
        if isinstance(results.get(name), Exception):
            raise results[name]
        if name not in results:
            raise spice.SimulationError(f"{name}: the run gave no result")
    return results


def zero_charge(runs):
    """Zero-charge fits over both runs against each edge's stage-4 error and against vctl."""
    charges = np.concatenate([run.charges for run in runs])
    fits = {edge: measure.zero_charge_fit(np.concatenate([run.errors[edge] for run in runs]), charges)
            for edge in ("rising", "falling")}
    fits["vctl"] = measure.zero_charge_fit(np.concatenate([run.vctl for run in runs]), charges)
    return fits


def near_lock_misses(runs, fits):
    """What the runs fail to show: the half-period pattern, near within its window of the lock
    point, a correction of the right sign in each run."""
    misses = []
    if not fits["falling"].slope > 0:
        misses.append(f"the pump charge falls with the error ({fits['falling'].slope * 1e6:.1f} uA), "
                      "a correction of the wrong sign")
    target = fits["falling"].point
    for run in runs:
        if run.pattern_misses:
            misses.append(f"{run.name}: ph2 low and ph6 high missed at {run.pattern_misses} of "
                          f"{run.pattern_edges} rising edges of clk_line")
        # near is read at the end of each comparison and may still hold the one before it
        errors = run.errors["falling"]
        inside = (np.abs(errors[1:] - target) <= NEAR_ACCEPT_S) & (np.abs(errors[:-1] - target) <= NEAR_ACCEPT_S)
        low = np.count_nonzero(inside & ~run.near[1:])
        if low:
            misses.append(f"{run.name}: near low at {low} comparisons within {NEAR_ACCEPT_S * 1e12:.0f} ps "
                          "of the zero-charge error")
        if not abs(errors[-1] - target) < abs(errors[0] - target):
            misses.append(f"{run.name}: the error went from {errors[0] * 1e12:+.1f} to {errors[-1] * 1e12:+.1f} ps, "
                          f"not toward {target * 1e12:+.1f} ps")
    return misses


def print_runs(runs):
    for run in runs:
        print(f"{run.name}: vctl from {run.vctl_start:.4f} V, {run.charges.size} comparisons after the release")
        print("  falling error ps: " + " ".join(f"{value * 1e12:+.1f}" for value in run.errors["falling"]))
        print("  rising error ps:  " + " ".join(f"{value * 1e12:+.1f}" for value in run.errors["rising"]))
        print("  charge fC:        " + " ".join(f"{value * 1e15:+.2f}" for value in run.charges))
        print("  near:             " + "".join("1" if level else "0" for level in run.near))


def print_fits(fits):
    for edge in ("rising", "falling"):
        fit = fits[edge]
        print(f"zero charge at a {edge} stage-4 error of {fit.point * 1e12:+.2f} ps, detector gain "
              f"{fit.slope * 1e6:.1f} uA, residual {fit.residual * 1e15:.3f} fC rms over {fit.count} comparisons")
    print(f"zero charge at vctl {fits['vctl'].point:.4f} V, residual {fits['vctl'].residual * 1e15:.3f} fC rms")


# period step started in lock

@dataclasses.dataclass
class StepResult:
    settling_cycles: float
    error_overshoot: float
    vctl_overshoot: float
    vctl_before: float
    vctl_after: float
    errors: np.ndarray


def step_run(period_ns, vdd, band, vctl_start, step_period_ns, edge_ps=stimulus.EDGE_PS, steps=PHASE_STEPS):
    """The bench's period step with every block on transistors, started at the zero-charge vctl."""
    period, step_period = period_ns * 1e-9, step_period_ns * 1e-9
    release_ns = RELEASE_CYCLES * period_ns
    stop_ns = (0.2 + STEP_LEAD_CYCLES) * period_ns + STEP_RUN_CYCLES * step_period_ns
    step_ns = min(period_ns, step_period_ns) / steps
    controls = stimulus.Controls(vdd, ring=[(0, 0)], preset=[(0, 0)], rst=[(0, 1), (release_ns, 0)], band=[(0, band)])
    body = stimulus.loop_deck(period_ns, vdd, controls, stop_ns, step_ns, "step.dat",
                              clock_step=(step_period_ns, STEP_LEAD_CYCLES, stop_ns), edge_ps=edge_ps,
                              initial_vctl=vctl_start, usage=True, truncation_tolerance=TRUNCATION_TOLERANCE)
    announce("step", stop_ns, step_ns)
    log = spice.run("step", f"period step from {period_ns:.4f} to {step_period_ns:.4f} ns, started in lock", body)
    report_usage("step", log)

    folder = Path(spice.work_folder())
    trace = stimulus.read_data(folder / "step.dat")
    time, line, last, vctl = trace["time"], trace["line"], trace["s4"], trace["vctl"]
    edges = stage_edges(time, line, last, period)
    stimulus.write_trace(folder / "lock_trace.csv", edges, time, vctl, release_ns * 1e-9)
    step = period_step_time(edges["rising"][0] - period / 2, period, step_period, least_cycles=STEP_FINAL_CYCLES)
    settle = step_settling_cycles(time, line, last, vctl, step, step_period, vdd, final_count=STEP_FINAL_CYCLES)
    reference, errors = stage_edges(time, line, last, step_period)["falling"]
    after = (reference - step_period / 2 >= step) & np.isfinite(errors)
    levels = np.concatenate([[np.interp(step, time, vctl)], np.interp(reference[after], time, vctl)])
    return StepResult(settle, measure.overshoot(errors[after], STEP_FINAL_CYCLES),
                      measure.overshoot(levels, STEP_FINAL_CYCLES), levels[0], levels[-STEP_FINAL_CYCLES:].mean(),
                      errors[(reference - step_period / 2 >= step) & (reference + step_period / 2 < time[-1])])


# settling run

def settling_figures(period_ns, vdd, band, delays, vctls, edge_ps):
    """lock_cycles of the settling run with its behavioural line and the run's report lines; None
    and the reason when the run is not available."""
    try:
        from benches.settling import settling_run
    except ImportError as error:
        return None, [f"settling run not available ({error}), so lock_cycles is not measured"]
    result = settling_run(period_ns, vdd, band, {vctl: delays[(band, vctl)] for vctl in vctls}, edge_ps, PHASE_STEPS,
                          TRUNCATION_TOLERANCE)
    return result.lock_cycles, result.report


# bench

@dataclasses.dataclass
class Setting:
    fref_mhz: float
    vdd: float
    edge_ps: float
    band: int
    ratio: float
    vctls: list
    delays: dict
    pump: dict
    lock_at: float


def prepare():
    """Ring count, preset band and the band's delay gain at the environment's corner and rate."""
    fref_mhz, vdd = stimulus.environment_rate()
    edge_ps = stimulus.input_edge_ps()
    period_ns = 1e3 / fref_mhz
    print(f"input edge {edge_ps:g} ps from 20 to 80 %, a linear ramp of {stimulus.ramp_ns(edge_ps) * 1e3:.1f} ps")
    table = preset.read_table((spice.ROOT / "rtl" / "preset_table.svh").read_text())

    ring_hz = ring_run(period_ns, vdd, edge_ps)
    ratio = ring_hz / (fref_mhz * 1e6)
    band, beyond = preset.band_for_ratio(ratio, table)
    print(f"ring at band {RING_BAND}: {ring_hz / 1e6:.2f} MHz at a {RING_STEP_NS * 1e3:.0f} ps step, "
          f"ratio {ratio:.4f} to the reference")
    print(f"preset picks band {band}" + (" (ratio beyond the table)" if beyond else "")
          + f" from thresholds {', '.join(f'{value:.4f}' for value in table.thresholds)}")

    vctls = window_points(vdd)
    delays, pump = line_gain(period_ns, vdd, [(band, vctl) for vctl in vctls])
    lock_at = lock_vctl(delays, band, vctls, period_ns * 1e-9 / 2)
    if lock_at is None:
        raise measure.MeasurementError(f"band {band} does not reach {fref_mhz:g} MHz inside the window")
    print(f"band {band} locks at vctl {lock_at:.4f} V by the gain deck, delays "
          + ", ".join(f"{delays[(band, vctl)] * 1e12:.1f} ps at {vctl:.3f} V" for vctl in vctls))
    return Setting(fref_mhz, vdd, edge_ps, band, ratio, vctls, delays, pump, lock_at)


def phase_step_text(period_ns, steps=PHASE_STEPS):
    return f"trtol {TRUNCATION_TOLERANCE:g} with a maximum step of T/{steps} ({period_ns / steps * 1e3:.2f} ps)"


def main():
    setting = prepare()
    fref_mhz, vdd, band = setting.fref_mhz, setting.vdd, setting.band
    period_ns = 1e3 / fref_mhz
    period = period_ns * 1e-9
    folder = Path(spice.work_folder())
    failures, figures, sources = [], {}, {}
    simulation_failed = False

    try:
        step_period, _ = period_step(setting.delays, band, setting.vctls, period, vdd)
    except measure.MeasurementError as error:
        # the step is still made toward vmid, and its settling is refused if vctl leaves the window
        step_period = period * toward_vmid(setting.lock_at, vdd)
        print(f"{error}, so the step is made toward vmid")
    middle, sensitivity, linear = linear_bandwidths(setting.delays, setting.pump, band, setting.vctls,
                                                    LOOP_CAPACITANCE_F)
    print("linear bandwidth I_cp K_DL f / (2 pi C) across the window, C = 1.2 pF: "
          + ", ".join(f"{value / 1e6:.2f} MHz at {point:.3f} V" for point, value in zip(middle, linear)))
    kdl = np.interp(setting.lock_at, middle, sensitivity) * period / 2
    figures["delay_gain_ps_per_v"] = f"{abs(kdl) * 1e12:.1f}"
    figures["pump_current_ua"] = f"{np.interp(setting.lock_at, sorted(setting.pump), [min(setting.pump[key].values()) for key in sorted(setting.pump)]) * 1e6:.2f}"
    try:
        for name, value in model_loop_figures(fref_mhz * 1e6, band).items():
            figures[name] = f"{value:.4g}"
    except Exception as error:  # noqa: BLE001 - the model's side is reported with the period step
        failures.append(f"model figures at the band: {type(error).__name__}: {error}")

    # The settling run goes beside the two near-lock runs and the period step that follows them, so
    # the bench keeps to at most three ngspice processes and its wall time to the longer branch.
    typical_600 = os.environ.get("SIGNOFF_CORNER") == "typical" and abs(fref_mhz - 600) < 1
    found = {}

    def settling_branch():
        return settling_figures(period_ns, vdd, band, setting.delays, setting.vctls, setting.edge_ps)

    def near_branch():
        """The two near-lock runs, their zero-charge fit and the period step from its vctl."""
        runs = near_lock_runs(period_ns, vdd, band, setting.delays, setting.vctls, setting.edge_ps)
        fits = zero_charge(runs)
        try:
            step = step_run(period_ns, vdd, band, fits["vctl"].point, step_period * 1e9, setting.edge_ps)
        except Exception as error:  # noqa: BLE001 - reported with the period step below
            step = error
        return runs, fits, step

    def handled(error, name):
        """Record a failure of the measure kind as a listed miss, and raise any other error."""
        nonlocal simulation_failed
        if not isinstance(error, (OSError, ValueError, spice.SimulationError)):
            raise error
        simulation_failed |= not isinstance(error, measure.MeasurementError)
        failures.append(f"{name}: {error}")

    # the logic's power run starts with the branches, as it did beside the old loop deck, because
    # after the settling run it pushed typical and 600 MHz past the bench's 30 minutes in CI
    side = threading.Thread(target=logic_step, args=(folder, fref_mhz * 1e6, vdd, found)) if typical_600 else None
    if side is not None:
        side.start()
    branches = beside({"settling": settling_branch, "near": near_branch})
    if side is not None:
        side.join()

    settling = branches["settling"]
    if isinstance(settling, Exception):
        handled(settling, "settling run")
    else:
        cycles, report = settling
        for line in report:
            print(line)
        if cycles is not None:
            figures["lock_cycles"] = f"{cycles}"
            sources["lock_cycles"] = f"settling run, behavioural line and every other block on transistors, " \
                                     f"{phase_step_text(period_ns)}"

    # two runs near lock and the zero-charge fit
    near = branches["near"]
    step = None
    if isinstance(near, Exception):
        handled(near, "near-lock runs")
        failures.append("period step: not run, because the near-lock runs gave no zero-charge vctl")
    else:
        runs, fits, step = near
        print_runs(runs)
        print_fits(fits)
        misses = near_lock_misses(runs, fits)
        failures += [f"near-lock runs: {miss}" for miss in misses]
        if not misses:
            static = max(abs(fits[edge].point) for edge in ("rising", "falling"))
            figures["static_phase_error_ps"] = f"{static * 1e12:.3f}"
            figures["detector_gain_ua"] = f"{fits['falling'].slope * 1e6:.2f}"
            figures["zero_charge_residual_fc"] = f"{max(fits[edge].residual for edge in ('rising', 'falling')) * 1e15:.4f}"
            sources["static_phase_error_ps"] = (f"two near-lock runs on transistors with the extracted line, "
                                                f"{fits['falling'].count} comparisons, {phase_step_text(period_ns)}")
        power = np.mean([run.power_w for run in runs]) * 1e3
        figures["analog_power_mw"] = f"{power:.4f}"

    # period step from the zero-charge vctl
    if isinstance(step, Exception):
        handled(step, "period step")
    elif step is not None:
        settle = step.settling_cycles
        print(f"period step from {period_ns:.4f} to {step_period * 1e9:.4f} ns at "
              f"{phase_step_text(min(period_ns, step_period * 1e9))}: settled to 10 % in {settle:.2f} cycles, "
              f"error overshoot {100 * step.error_overshoot:.1f} %, vctl {step.vctl_before:.4f} to "
              f"{step.vctl_after:.4f} V with {100 * step.vctl_overshoot:.1f} % overshoot")
        figures["step_settling_cycles"] = f"{settle:.2f}"
        figures["step_error_overshoot_pct"] = f"{100 * step.error_overshoot:.2f}"
        figures["step_vctl_overshoot_pct"] = f"{100 * step.vctl_overshoot:.2f}"
        try:
            bandwidth = measure.step_bandwidth_hz(step.errors, 1 / step_period, STEP_FINAL_CYCLES)
        except measure.MeasurementError as error:
            failures.append(f"step_bandwidth_mhz not measured: {error}")
        else:
            figures["step_bandwidth_mhz"] = f"{bandwidth / 1e6:.3f}"
            sources["step_bandwidth_mhz"] = ("period step on transistors with the extracted line, as the correction "
                                             "bandwidth of the stage-4 errors from their largest deviation")

    # the model's side of the period step, on the parameters kept for this corner
    if isinstance(step, StepResult):
        try:
            model_cycles = model_step_cycles(fref_mhz * 1e6, band, step_period)
        except Exception as error:  # noqa: BLE001 - a failed model step leaves the figure out
            failures.append(f"model comparison: settling_error_pct not measured: {type(error).__name__}: {error}")
        else:
            print(f"model period step at band {band} on the kept parameters of the corner: settled to 10 % in "
                  f"{model_cycles:.2f} cycles")
            figures["model_step_settling_cycles"] = f"{model_cycles:.2f}"
            figures["settling_error_pct"] = f"{100 * abs(model_cycles - step.settling_cycles) / step.settling_cycles:.3f}"
            sources["settling_error_pct"] = ("period step on transistors against the model's on the parameters "
                                             "that the model bench measured at the corner, kept in model/corners")
    else:
        failures.append("model comparison: settling_error_pct not measured, because the transistor period step "
                        "gave no settling")
    if typical_600:
        if "logic_w" in found and "analog_power_mw" in figures:
            figures["logic_power_mw"] = f"{found['logic_w'] * 1e3:.4f}"
            figures["power_mw"] = f"{float(figures['analog_power_mw']) + found['logic_w'] * 1e3:.4f}"
            sources["power_mw"] = (f"near-lock runs after the release at {phase_step_text(period_ns)}, "
                                   "with the Liberty power in lock of the flow's synthesised logic from a gate-level run")
        else:
            failures.append("power_mw not measured: " + found.get("logic_error", "no analog power"))

    for line in failures:
        print(f"loop bench: {line}")
    for name, text in sources.items():
        print(f"{name} from the {text}")
    print(f"input_edge_ps = {setting.edge_ps:g}")
    print(f"ring_ratio = {setting.ratio:.6f}")
    print(f"preset_band = {band}")
    print(f"step_period_ns = {step_period * 1e9:.5f}")
    print(f"linear_bandwidth_low_mhz = {linear.min() / 1e6:.3f}")
    print(f"linear_bandwidth_high_mhz = {linear.max() / 1e6:.3f}")
    for name, text in figures.items():
        print(f"{name} = {text}")
    return 1 if simulation_failed else 0


def static_main():
    """Ring, gain deck and the two near-lock runs, for the static phase error alone."""
    setting = prepare()
    period_ns = 1e3 / setting.fref_mhz
    runs = near_lock_runs(period_ns, setting.vdd, setting.band, setting.delays, setting.vctls, setting.edge_ps)
    print_runs(runs)
    fits = zero_charge(runs)
    print_fits(fits)
    misses = near_lock_misses(runs, fits)
    for miss in misses:
        print(f"loop bench: near-lock runs: {miss}")
    if misses:
        return 0
    static = max(abs(fits[edge].point) for edge in ("rising", "falling"))
    print(f"static_phase_error_ps from the two near-lock runs on transistors with the extracted line, "
          f"{fits['falling'].count} comparisons, {phase_step_text(period_ns)}")
    print(f"input_edge_ps = {setting.edge_ps:g}")
    print(f"static_phase_error_ps = {static * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    entries = {"--logic-power": logic_power_main, "--whole": whole_main, "--static": static_main}
    try:
        entry = entries[sys.argv[1]] if sys.argv[1:] else main
    except KeyError:
        raise SystemExit(f"unknown option {sys.argv[1]}, expected one of {', '.join(entries)}") from None
    try:
        sys.exit(entry() or 0)
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
