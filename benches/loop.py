"""Closed loop on transistors: ring-mode count, preset band, lock from vmid, band step while locked."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice, stimulus  # noqa: E402
from model import measure, preset  # noqa: E402

RING_BAND = 4
CENTRE_BAND = 4
RING_CYCLES = 36
RING_SETTLE_NS = 16.0
RING_PERIOD_NS = 3.6
RING_STEP_NS = 0.04
RESET_CYCLES = 4
PRESET_CYCLES = 8
LOCK_CYCLES = 72
HOLD_CYCLES = 64
STEP_CYCLES = 120
SETTLED_CYCLES = 16


def ring_run(period_ns, vdd):
    """Line as a ring at band 4, vctl held at vmid, detector in reset."""
    stop_ns = RING_SETTLE_NS + RING_CYCLES * RING_PERIOD_NS
    controls = stimulus.Controls(vdd, ring=[(0, 0), (2.0, 1)], preset=[(0, 1)], rst=[(0, 1)], band=[(0, RING_BAND)])
    body = stimulus.loop_deck(period_ns, vdd, controls, stop_ns, step_ns=RING_STEP_NS, data="ring.dat")
    spice.run("ring", "ring-mode count", body)
    trace = stimulus.read_data(Path(spice.work_folder()) / "ring.dat")
    rising = measure.crossing_times(trace["time"], trace["line"], np.zeros_like(trace["line"]), "rising")
    rising = rising[rising > RING_SETTLE_NS * 1e-9]
    if len(rising) < RING_CYCLES // 2:
        raise spice.SimulationError(f"the ring gave {len(rising)} rising edges after settling")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def dll_run(period_ns, vdd, band, step_band):
    """DLL mode from the preset band, vctl at vmid, then a band step while locked."""
    delay_ns = 0.2 * period_ns
    reset_off = delay_ns + (RESET_CYCLES + 0.5) * period_ns + 0.25 * period_ns
    preset_off = reset_off + PRESET_CYCLES * period_ns
    step = preset_off + (LOCK_CYCLES + HOLD_CYCLES) * period_ns
    step_reset = step - 0.75 * period_ns
    step_release = step + 2.25 * period_ns
    stop = step + STEP_CYCLES * period_ns
    controls = stimulus.Controls(vdd, ring=[(0, 0)], preset=[(0, 1), (preset_off, 0)],
                                 rst=[(0, 1), (reset_off, 0), (step_reset, 1), (step_release, 0)],
                                 band=[(0, band), (step, step_band)])
    body = stimulus.loop_deck(period_ns, vdd, controls, stop, step_ns=period_ns / 50, data="loop.dat",
                              power_window=(step - HOLD_CYCLES * period_ns, step))
    log = spice.run("loop", "closed loop from preset", body, timeout_minutes=28)
    return log, preset_off * 1e-9, step * 1e-9


def main():
    fref_mhz = float(os.environ.get("SIGNOFF_FREF_MHZ", "0"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if not (fref_mhz > 0 and vdd > 0):
        raise SystemExit("SIGNOFF_FREF_MHZ and SIGNOFF_VDD must be set")
    period_ns = 1e3 / fref_mhz
    table = preset.read_table((spice.ROOT / "rtl" / "preset_table.svh").read_text())

    ring_hz = ring_run(period_ns, vdd)
    ratio = ring_hz / (fref_mhz * 1e6)
    band, beyond = preset.band_for_ratio(ratio, table)
    print(f"ring at band {RING_BAND}: {ring_hz / 1e6:.2f} MHz, ratio {ratio:.4f} to the reference")
    print(f"preset picks band {band}" + (" (ratio beyond the table)" if beyond else "")
          + f" from thresholds {', '.join(f'{value:.4f}' for value in table.thresholds)}")
    step_band = band + 1 if band < CENTRE_BAND else band - 1
    print(f"band step while locked: {band} to {step_band}, toward the middle of the band range")

    log, vctl_release, step = dll_run(period_ns, vdd, band, step_band)
    trace = stimulus.read_data(Path(spice.work_folder()) / "loop.dat")
    time, vctl = trace["time"], trace["vctl"]
    period = period_ns * 1e-9
    edges = stage_edges(time, trace["line"], trace["s4"], period)
    spacing = phase_spacing(trace, step - HOLD_CYCLES * period, step - period, period)
    lock, static = 0, 0.0
    for name, (reference, errors) in edges.items():
        before = errors[(reference > vctl_release) & (reference < step)]
        lock = max(lock, measure.lock_cycles(before, final_cycles=HOLD_CYCLES))
        static = max(static, measure.static_phase_error(before, final_cycles=HOLD_CYCLES))
        print(f"stage 4 {name} edges: final mean {before[-HOLD_CYCLES:].mean() * 1e12:.2f} ps")
    reference, errors = edges["falling"]
    after = (reference > step) & np.isfinite(errors)
    settle = measure.settling_time(reference[after], errors[after], step, final_count=SETTLED_CYCLES) / period
    power = -spice.values(log)["ip_current"] * vdd * 1e3

    print(f"ring_ratio = {ratio:.6f}")
    print(f"preset_band = {band}")
    print(f"lock_cycles = {lock}")
    print(f"static_phase_error_ps = {static * 1e12:.3f}")
    print(f"step_settling_cycles = {settle:.2f}")
    print(f"analog_power_mw = {power:.4f}")
    print(f"spacing_systematic_ps = {spacing * 1e12:.3f}")
    print(f"vctl_locked_v = {np.interp(step, time, vctl):.4f}")
    stimulus.write_trace(Path(spice.work_folder()) / "lock_trace.csv", edges, time, vctl, vctl_release)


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

if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
