"""Strobe displacement by a supply sine on the closed transistor loop started in lock, folded by
ripple phase against a run without the sine."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop, spice, stimulus  # noqa: E402
from model import measure, preset  # noqa: E402

RESET_CYCLES = 3
SETTLE_CYCLES = 4
RIPPLE_PERIODS = 5
# trtol 1 with a maximum step of T/100, as the loop runs: at typical it gave 10.138 ps against
# 10.084 ps at T/200 with ngspice's own trtol, with two thirds of the time points (signoff sim supply
# at typical on the tree of commit 4a600d2 without its KLU line, against the sign-off run of .ci/run
# on a clean clone of commit 0f124c3)
STEPS_PER_CYCLE = 100
TRUNCATION_TOLERANCE = 1.0
PHASE_TOLERANCE = 0.25
EDGES = ("rising", "falling")
TAPS = {"receiver": "rx", "line_input": "lin", "stage4": "s4", "lane": "lane"}


class JitterError(ValueError):
    pass


def supply_deck(period_ns, vdd, controls, ripple, stop_ns, data, vctl_start, steps=STEPS_PER_CYCLE,
                edge_ps=stimulus.EDGE_PS, truncation_tolerance=None):
    """The loop deck with a sine in series with the supply of the IP, vctl started at vctl_start.

    ripple is (amplitude V, frequency Hz), running from time 0. Amplitude 0 gives the quiet run
    with the same netlist.
    """
    amplitude, frequency = ripple
    step_ns = period_ns / steps
    lines = [f".include {spice.ROOT}/analog/levee_strobe.spice",
             ".option method=trap" + ("" if truncation_tolerance is None else f" trtol={truncation_tolerance:g}"),
             ".option klu",
             "vsupply vip_dc 0 {vdd}",
             f"vripple vip vip_dc sin(0 {amplitude:.6g} {frequency:.6g} 0 0 0)",
             "vbench vbench 0 {vdd}",
             f".ic v(xtop.vctl)={vctl_start:.5g}"]
    lines += stimulus.clock_lines(period_ns, edge_ps=edge_ps) + stimulus.controls_text(controls)
    lines += stimulus.top_instance(controls) + stimulus.load_lines()
    lines += [f".tran {step_ns:.5g}n {stop_ns:.5g}n 0 {step_ns:.5g}n",
              ".control",
              "run",
              "rusage all",
              f"wrdata {data} v(srcp)-v(srcn) v(strobe) v(xtop.vctl) v(vip) "
              + " ".join(f"v(xtop.{node}p)-v(xtop.{node}n)" for node in TAPS.values()),
              ".endc"]
    return "\n".join(lines)


def read_run(path, vdd):
    """Reference edges, strobe edges at half the nominal supply, time, vctl and the tap edges."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    table = np.loadtxt(path)
    columns = 4 + len(TAPS)
    if table.ndim != 2 or table.shape[1] != 2 * columns or len(table) < 100:
        raise JitterError(f"{path} has {table.shape} values, not {columns} time-value pairs")
    time = table[:, 0]
    zero = np.zeros_like(time)
    reference = measure.crossing_times(time, table[:, 1], zero, "rising")
    strobe = {edge: measure.crossing_times(time, table[:, 3], np.full_like(time, vdd / 2), edge) for edge in EDGES}
    taps = {name: {edge: measure.crossing_times(time, table[:, 9 + 2 * index], zero, edge) for edge in EDGES}
            for index, name in enumerate(TAPS)}
    return reference, strobe, time, table[:, 5], taps


def truncation_tolerance(environment=None):
    """ngspice's trtol, from SIGNOFF_TRTOL where a run's at sets it."""
    return stimulus.environment_number("SIGNOFF_TRTOL", TRUNCATION_TOLERANCE, lambda value: 0 < value <= 7,
                                       "a tolerance above 0 and at most 7", environment)


def steps_per_cycle(environment=None):
    """Time steps a reference cycle, from SIGNOFF_STEPS_PER_CYCLE where a run's at sets it."""
    value = stimulus.environment_number("SIGNOFF_STEPS_PER_CYCLE", STEPS_PER_CYCLE,
                                        lambda value: value >= 50 and value == int(value),
                                        "a whole number of at least 50", environment)
    return int(value)


# displacement

def strobe_offsets(reference, strobe, start, stop):
    """Strobe edge minus its reference edge for every reference cycle from start to stop.

    The strobe sits at a fixed place in the cycle, so each reference edge in the window must
    have exactly one strobe edge within half a period of reference plus that place.
    """
    reference = measure._increasing("reference", reference, minimum_count=3)
    strobe = measure._increasing("strobe", strobe, minimum_count=3)
    period = float(np.median(np.diff(reference)))
    chosen = reference[(reference >= start) & (reference <= stop)]
    if chosen.size < 3:
        raise JitterError(f"{chosen.size} reference edges between {start:.4g} and {stop:.4g} s")
    inside = strobe[(strobe >= start) & (strobe <= stop + period)]
    if inside.size < 3:
        raise JitterError(f"{inside.size} strobe edges between {start:.4g} and {stop:.4g} s")

    # circular mean, since the strobe may sit near a reference edge
    angle = np.angle(np.mean(np.exp(2j * np.pi * (inside - chosen[0]) / period)))
    place = float(angle % (2 * np.pi)) * period / (2 * np.pi)
    targets = chosen + place
    nearest = np.clip(np.searchsorted(strobe, targets), 1, strobe.size - 1)
    earlier_closer = targets - strobe[nearest - 1] <= strobe[nearest] - targets
    partner = np.where(earlier_closer, nearest - 1, nearest)
    offsets = strobe[partner] - chosen
    if np.any(np.abs(offsets - place) >= period / 2) or np.unique(partner).size != partner.size:
        raise JitterError("a reference cycle in the window has no strobe edge of its own")
    return chosen, offsets


def displacement(reference, ripple_strobe, quiet_reference, quiet_strobe, start, stop):
    """Strobe offsets of the ripple run less those of the quiet run, cycle by cycle.

    Positive when the ripple makes the strobe late.
    """
    cycles, rippled = strobe_offsets(reference, ripple_strobe, start, stop)
    quiet_cycles, quiet = strobe_offsets(quiet_reference, quiet_strobe, start, stop)
    if cycles.size != quiet_cycles.size or np.any(np.abs(cycles - quiet_cycles) > 1e-12):
        raise JitterError("the two runs do not have the same reference edges in the window")
    return cycles, rippled - quiet


def ripple_fold(cycles, values, ripple_hz, start, stop):
    """Mean of the values at each ripple phase, over the whole ripple periods from the first cycle.

    The reference must run at a whole multiple of the ripple frequency, so that every cycle falls
    on one of that many phases, and each phase must get one value from every ripple period.
    """
    cycles = measure._increasing("cycles", cycles, minimum_count=3)
    values = measure._samples("values", values)
    if values.size != cycles.size:
        raise JitterError(f"{values.size} values for {cycles.size} cycles")
    if not (np.isfinite(ripple_hz) and ripple_hz > 0 and stop > start):
        raise JitterError(f"a ripple of {ripple_hz} Hz over {start:.4g} to {stop:.4g} s")
    inside = (cycles >= start) & (cycles <= stop)
    cycles, values = cycles[inside], values[inside]
    if cycles.size < 3:
        raise JitterError(f"{cycles.size} cycles between {start:.4g} and {stop:.4g} s")
    period = float(np.median(np.diff(cycles)))
    phases = int(round(1 / (period * ripple_hz)))
    periods = int(np.floor((stop - start) * ripple_hz + 1e-6))
    if periods < 1 or phases < 2:
        raise JitterError(f"{(stop - start) * ripple_hz:.3f} ripple periods of {phases} cycles in the window, "
                          "at least one whole period is needed")

    since = cycles - cycles[0]
    chosen = since < periods / ripple_hz - period / 2
    position = since[chosen] * ripple_hz * phases
    slot = np.rint(position)
    if np.any(np.abs(position - slot) > PHASE_TOLERANCE):
        raise JitterError(f"the cycles drift off {phases} phases of a {ripple_hz / 1e6:.4g} MHz ripple, "
                          "so the reference is not a whole multiple of it")
    slot = slot.astype(int) % phases
    counts = np.bincount(slot, minlength=phases)
    if np.any(counts != periods):
        raise JitterError(f"ripple phases got {counts.min()} to {counts.max()} cycles, {periods} each are needed")
    return np.bincount(slot, weights=values[chosen], minlength=phases) / periods


def peak_to_peak(values):
    values = measure._samples("displacement", values)
    return float(values.max() - values.min())


def strobe_jitter(ripple_run, quiet_run, start, stop, ripple_hz):
    """Pk-pk of the ripple-phase means of each strobe edge's displacement, and the worse of the two."""
    reference, strobe = ripple_run
    quiet_reference, quiet_strobe = quiet_run
    found = {}
    for edge in EDGES:
        if edge not in strobe or edge not in quiet_strobe:
            raise JitterError(f"no {edge} strobe edges")
        cycles, moved = displacement(reference, strobe[edge], quiet_reference, quiet_strobe[edge], start, stop)
        found[edge] = peak_to_peak(ripple_fold(cycles, moved, ripple_hz, start, stop))
    return found, max(found.values())


# runs

def loop_run(name, period_ns, vdd, band, ripple, vctl_start, stop_ns, steps, edge_ps=stimulus.EDGE_PS,
             truncation_tolerance=None):
    reset_off = 0.2 * period_ns + (RESET_CYCLES + 0.75) * period_ns
    controls = stimulus.Controls(vdd, ring=[(0, 0)], preset=[(0, 0)], rst=[(0, 1), (reset_off, 0)], band=[(0, band)])
    spice.run(name, f"closed loop in lock at band {band}, supply sine {ripple[0] * 2e3:.3g} mV pk-pk",
              supply_deck(period_ns, vdd, controls, ripple, stop_ns, f"{name}.dat", vctl_start, steps, edge_ps,
                          truncation_tolerance))
    return read_run(Path(spice.work_folder()) / f"{name}.dat", vdd)


def parallel(jobs):
    """Run each job in a thread of its own, and raise the first failure after all have ended."""
    return loop.raise_first_failure(list(jobs), loop.beside(jobs))


def main():
    fref_mhz = float(os.environ.get("SIGNOFF_FREF_MHZ", "0"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    ripple_mvpp = float(os.environ.get("SIGNOFF_RIPPLE_MVPP", "0"))
    ripple_mhz = float(os.environ.get("SIGNOFF_RIPPLE_MHZ", "0"))
    if not (fref_mhz > 0 and vdd > 0 and ripple_mvpp > 0 and ripple_mhz > 0):
        raise SystemExit("SIGNOFF_FREF_MHZ, SIGNOFF_VDD, SIGNOFF_RIPPLE_MVPP and SIGNOFF_RIPPLE_MHZ must be set")
    edge_ps = stimulus.input_edge_ps()
    steps = steps_per_cycle()
    tolerance = truncation_tolerance()
    period_ns = 1e3 / fref_mhz
    table = preset.read_table((spice.ROOT / "rtl" / "preset_table.svh").read_text())

    # preset band and its lock point
    ring_hz = loop.ring_run(period_ns, vdd, edge_ps)
    ratio = ring_hz / (fref_mhz * 1e6)
    band, beyond = preset.band_for_ratio(ratio, table)
    print(f"ring at band {loop.RING_BAND}: ratio {ratio:.4f}, preset band {band}" + (" (beyond the table)" if beyond else ""))
    vctls = loop.window_points(vdd)
    delays, _ = loop.line_gain(period_ns, vdd, [(band, vctl) for vctl in vctls])
    lock_at = loop.lock_vctl(delays, band, vctls, period_ns * 1e-9 / 2)
    if lock_at is None:
        raise measure.MeasurementError(f"band {band} does not reach {fref_mhz:g} MHz inside the vctl window")
    print(f"band {band} locks at vctl {lock_at:.4f} V by the gain deck, the runs start there")

    # ripple and quiet runs, from the same start
    reset_off = 0.2 * period_ns + (RESET_CYCLES + 0.75) * period_ns
    window_start = reset_off + SETTLE_CYCLES * period_ns
    window_stop = window_start + RIPPLE_PERIODS * 1e3 / ripple_mhz
    stop_ns = window_stop + 1.5 * period_ns
    ripple = (ripple_mvpp / 2e3, ripple_mhz * 1e6)
    print(f"time step {period_ns / steps * 1e3:.4g} ps, {steps} a cycle"
          + ("" if tolerance is None else f", trtol {tolerance:g}") + f", to {stop_ns:.4g} ns; "
          f"rst released at {reset_off:.4g} ns, folded from {window_start:.4g} to {window_stop:.4g} ns")
    runs = parallel({
        "ripple": lambda: loop_run("ripple", period_ns, vdd, band, ripple, lock_at, stop_ns, steps, edge_ps, tolerance),
        "quiet": lambda: loop_run("quiet", period_ns, vdd, band, (0.0, ripple[1]), lock_at, stop_ns, steps, edge_ps,
                                  tolerance),
    })
    rippled, quiet = runs["ripple"], runs["quiet"]
    reference, strobe, time, vctl, taps = rippled
    start, stop = window_start * 1e-9, window_stop * 1e-9
    found, worst = strobe_jitter(rippled[:2], quiet[:2], start, stop, ripple[1])

    window = (time >= start) & (time <= stop)
    quiet_vctl = np.interp(time[window], quiet[2], quiet[3])
    drift = np.interp([start, stop], quiet[2], quiet[3])
    print(f"preset_band = {band}")
    print(f"steps_per_cycle = {steps}")
    if tolerance is not None:
        print(f"trtol = {tolerance:g}")
    print(f"lock_vctl_v = {lock_at:.4f}")
    print(f"quiet_vctl_drift_mv = {(drift[1] - drift[0]) * 1e3:.4f}")
    print(f"vctl_ripple_mv = {np.ptp(vctl[window] - quiet_vctl) * 1e3:.4f}")
    for name in TAPS:
        _, tap_worst = strobe_jitter((reference, taps[name]), (quiet[0], quiet[4][name]), start, stop, ripple[1])
        print(f"{name}_dj_ps = {tap_worst * 1e12:.3f}")
    for edge, value in found.items():
        print(f"strobe_{edge}_dj_ps = {value * 1e12:.3f}")
    print(f"strobe_dj_ps = {worst * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
