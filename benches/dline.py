"""Delay line over bands and the vctl window: lock range, band overlap, stage fit, ring ratio."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from model import fit, measure, preset  # noqa: E402

HERE = Path(__file__).resolve().parent
STAGES = 4
PARALLEL_RUNS = 2
NUMBER = measure.NUMBER_PATTERN

# each sweep deck takes one load half, starting near the lock period of its first point
SWEEP_DECKS = (("dline_sweep_low", 0, 3, "5n"), ("dline_sweep_high", 4, 7, "2.6n"))
SWING_BANDS = (2, 5)
VCTL_POINTS = 7

TAIL = re.compile(rf"^tail band=(\d+) vctl={NUMBER} current_ua={NUMBER} swing_v={NUMBER} runs=\d+$", re.M)
SWING = re.compile(rf"^swing band=(\d+) vsw_drop={NUMBER} delay_ps={NUMBER} current_ua={NUMBER} "
                   rf"swing_v={NUMBER} runs=\d+$", re.M)
RING = re.compile(rf"^ring lock_mhz={NUMBER} ring_mhz={NUMBER}$", re.M)


def deck_body(name, forced_swing=False):
    """The shared line circuit with its tail sense and one committed deck, without titles and .end lines.

    Only the swing deck drives the line's swing reference from the bench, on its own node.
    """
    circuit = (HERE / "dline_circuit.sp").read_text() + (HERE / "tail_sense.sp").read_text()
    if forced_swing:
        circuit = re.sub(r"(?m)^(xline .*) vsw (linp linn)$", r"\1 vsw_line \2", circuit)
        if "vsw_line" not in circuit:
            raise measure.MeasurementError("the line instance in dline_circuit.sp has no vsw port to force")
    lines = (HERE / name).read_text().splitlines()[1:]
    # no KLU here: with the coarse DAC fault planted, KLU found no operating point at typical
    return circuit + "\n".join(line for line in lines if line.strip().lower() != ".end")


def echoed(log, keyword):
    return "\n".join(line.strip() for line in log.splitlines() if line.strip().startswith(keyword + " "))


def run_decks(jobs):
    """Run (name, title, body, parameters) decks in the one work folder, two at a time."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(spice.run, *job) for job in jobs]
        return [future.result() for future in futures]


def supply_v():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise measure.MeasurementError(f"SIGNOFF_VDD is {text!r}, not a supply voltage") from None
    if not 0.9 < vdd < 1.5:
        raise measure.MeasurementError(f"SIGNOFF_VDD = {vdd} V lies outside any corner")
    return vdd


def stage_points(line_table, tails, swings):
    """Stage delay t_d = D / 4 with the tail current and replica swing of each sweep and swing point.

    tails holds (band, vctl, current_ua, swing_v) for the sweep points, and swings holds
    (band, vsw_drop, line delay_ps, current_ua, swing_v) for the points at a forced swing.
    """
    measured = {(int(band), round(float(vctl), 3)): (float(current), float(swing))
                for band, vctl, current, swing in tails}
    rows = []
    for band, vctl, delay in line_table.points:
        key = (int(band), round(float(vctl), 3))
        if key not in measured:
            raise measure.MeasurementError(f"no tail current for band {key[0]} at vctl {key[1]}")
        current, swing = measured[key]
        rows.append(f"stage band={key[0]} current_ua={current:.3f} swing_v={swing:.4f} "
                    f"delay_ps={delay / STAGES:.3f}")
    for band, _, delay, current, swing in swings:
        rows.append(f"stage band={int(band)} current_ua={current:.3f} swing_v={swing:.4f} "
                    f"delay_ps={delay / STAGES:.3f}")
    return "\n".join(rows) + "\n"


def main():
    folder = spice.work_folder()
    vdd = supply_v()
    window = (vdd / 3, 2 * vdd / 3)
    vmid = vdd / 2

    # bands over the window, one load half a deck
    sweeps = run_decks([
        (name, "delay line over bands and fine control", deck_body("dline_sweep.sp"),
         {"first_band": first, "last_band": last, "start_period": start})
        for name, first, last, start in SWEEP_DECKS])
    sweep = "\n".join(sweeps)
    table = measure.parse_delay_table(echoed(sweep, "point"))
    if table.points.shape[0] != VCTL_POINTS * preset.BAND_COUNT:
        raise measure.MeasurementError(f"the sweep gave {table.points.shape[0]} points, "
                                       f"expected {VCTL_POINTS} in each of {preset.BAND_COUNT} bands")
    tails = [(int(band), float(vctl), float(current), float(swing))
             for band, vctl, current, swing in TAIL.findall(sweep)]
    stage_table = table.points.copy()
    stage_table[:, 2] /= STAGES
    (folder / "dline_points.txt").write_text("".join(
        f"point band={int(band)} vctl={vctl:.4f} delay_ps={delay:.3f}\n" for band, vctl, delay in stage_table))

    at_vmid = {band: delay for band, vctl, delay in table.points if abs(vctl - vmid) < 1e-3}
    if sorted(at_vmid) != list(range(preset.BAND_COUNT)):
        raise measure.MeasurementError(f"the sweep has no point at vmid = {vmid:.3f} V in every band")

    # swing in each load half, and the ring
    swing_log, ring_log = run_decks([
        ("dline_swing", "stage delay against swing", deck_body("dline_swing.sp", forced_swing=True),
         {"lower_band": SWING_BANDS[0], "upper_band": SWING_BANDS[1],
          "lower_period": f"{2 * at_vmid[SWING_BANDS[0]]:.1f}p",
          "upper_period": f"{2 * at_vmid[SWING_BANDS[1]]:.1f}p"}),
        ("dline_ring", "delay line closed into a ring", deck_body("dline_ring.sp"), None)])
    if "delay_ps=fail" in swing_log:
        raise measure.MeasurementError("a swing point found no lock rate")
    swings = [tuple(map(float, row)) for row in SWING.findall(swing_log)]
    if len(swings) != 8:
        raise measure.MeasurementError(f"the swing decks gave {len(swings)} of 8 points")

    ring = RING.findall(ring_log)
    if len(ring) != 1:
        raise measure.MeasurementError("the ring deck printed no single ring line")
    lock_mhz, ring_mhz = map(float, ring[0])

    stage_text = stage_points(table, tails, swings)
    (folder / "stage_points.txt").write_text(stage_text)
    points, bands = fit.parse_stage_points(stage_text, with_bands=True)
    stage_fit = fit.fit_load_halves(points, bands)
    single_fit = fit.fit_stage_delay(points, allow_offset=False)
    (folder / "fit_report.txt").write_text("\n".join(fit.load_half_report_lines(points, bands, stage_fit)) + "\n")

    span = measure.lock_range(stage_table, window)
    ratio = ring_mhz / lock_mhz
    share = STAGES / ratio - STAGES
    ring_swing = [swing for band, vctl, _, swing in tails if band == preset.RING_BAND and abs(vctl - vmid) < 1e-3]
    print(f"ring at band {preset.RING_BAND}, vctl {vmid:.3f} V: {ring_mhz:.2f} MHz against lock at {lock_mhz:.2f} MHz")
    print(f"vctl window {window[0]:.3f} to {window[1]:.3f} V")
    print(f"lowest_mhz = {span.lowest_mhz:.3f}")
    print(f"highest_mhz = {span.highest_mhz:.3f}")
    print(f"overlap_pct = {span.overlap_pct:.3f}")
    print(f"ring_ratio = {ratio:.5f}")
    print(f"selector_share = {share:.4f}")
    for name, half in (("lower", stage_fit.lower), ("upper", stage_fit.upper)):
        print(f"fit_{name}_capacitance_ff = {half.capacitance_ff:.3f}")
        print(f"fit_{name}_charge_fc = {half.charge_fc:.4f}")
        print(f"fit_{name}_gate_resistance_ohm = {half.resistance_ohm:.1f}")
    print(f"fit_rms_error_pct = {stage_fit.rms_error_pct:.4f}")
    print(f"fit_worst_error_pct = {stage_fit.worst_error_pct:.4f}")
    print(f"equation15_rms_error_pct = {single_fit.rms_error_pct:.4f}")
    print(f"equation15_worst_error_pct = {single_fit.worst_error_pct:.4f}")
    (folder / "selector_share.txt").write_text(f"{share:.5f} {ring_swing[0]:.4f}\n")
    (folder / "band_currents.txt").write_text("".join(
        f"current band={band} current_ua={current}\n" for band, vctl, current, _ in tails if abs(vctl - vmid) < 1e-3))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"dline bench failed: {error}", file=sys.stderr)
        sys.exit(1)
