"""Delay line over bands, fine control and swing: lock range, band overlap, stage fit, ring ratio."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from model import fit, measure, preset  # noqa: E402

HERE = Path(__file__).resolve().parent
STAGES = 4
TAIL = re.compile(r"^tail band=(\d+) vctl=([-+.\deE]+) current_ua=([-+.\deE]+)$", re.M)
RING = re.compile(r"^ring lock_mhz=([-+.\deE]+) ring_mhz=([-+.\deE]+)$", re.M)


def deck_body(name, forced_swing=False):
    """The shared line circuit and one committed deck, without titles and .end lines.

    Only the swing deck drives the line's swing reference from the bench, on its own node.
    """
    circuit = (HERE / "dline_circuit.sp").read_text()
    if forced_swing:
        circuit = re.sub(r"(?m)^(xline .*) vsw (linp linn)$", r"\1 vsw_line \2", circuit)
        if "vsw_line" not in circuit:
            raise measure.MeasurementError("the line instance in dline_circuit.sp has no vsw port to force")
    lines = (HERE / name).read_text().splitlines()[1:]
    return circuit + "\n".join(line for line in lines if line.strip().lower() != ".end")


def echoed(log, keyword):
    return "\n".join(line.strip() for line in log.splitlines() if line.strip().startswith(keyword + " "))


def stage_points(line_table, tails, swings, swing_v):
    """Stage delay t_d = D / 4 against tail current at the bias swing, and against swing at band 4."""
    current = {(int(band), round(float(vctl), 3)): float(value) for band, vctl, value in tails}
    rows = []
    for band, vctl, delay in line_table.points:
        key = (int(band), round(float(vctl), 3))
        if key not in current:
            raise measure.MeasurementError(f"no tail current for band {key[0]} at vctl {key[1]}")
        rows.append(f"stage current_ua={current[key]:.3f} swing_v={swing_v:.4f} delay_ps={delay / STAGES:.3f}")
    for drop, delay, current_ua in swings:
        rows.append(f"stage current_ua={current_ua:.3f} swing_v={drop:.3f} delay_ps={delay / STAGES:.3f}")
    return "\n".join(rows) + "\n"


def main():
    folder = spice.work_folder()

    sweep = spice.run("dline_sweep", "delay line over bands and fine control", deck_body("dline_sweep.sp"),
                      timeout_minutes=14)
    table = measure.parse_delay_table(echoed(sweep, "point"))
    tails = TAIL.findall(sweep)
    stage_table = table.points.copy()
    stage_table[:, 2] /= STAGES
    (folder / "dline_points.txt").write_text("".join(
        f"point band={int(band)} vctl={vctl:.3f} delay_ps={delay:.3f}\n" for band, vctl, delay in stage_table))

    swing_log = spice.run("dline_swing", "stage delay against swing", deck_body("dline_swing.sp", forced_swing=True))
    swings = [tuple(map(float, row)) for row in
              re.findall(r"^swing vsw_drop=(\S+) delay_ps=(\S+) current_ua=(\S+)$", swing_log, re.M)]
    if len(swings) < 3:
        raise measure.MeasurementError(f"the swing sweep gave {len(swings)} points")

    ring_log = spice.run("dline_ring", "delay line closed into a ring", deck_body("dline_ring.sp"))
    ring = RING.findall(ring_log)
    if len(ring) != 1:
        raise measure.MeasurementError("the ring deck printed no single ring line")
    lock_mhz, ring_mhz = map(float, ring[0])

    vdd = float(os.environ["SIGNOFF_VDD"])
    stage_text = stage_points(table, tails, swings, vdd / 3)
    (folder / "stage_points.txt").write_text(stage_text)
    points = fit.parse_stage_points(stage_text)
    stage_fit = fit.fit_stage_delay(points)
    (folder / "fit_report.txt").write_text("\n".join(fit.report_lines(points, stage_fit)) + "\n")

    span = measure.lock_range(stage_table)
    ratio = ring_mhz / lock_mhz
    share = STAGES / ratio - STAGES
    print(f"ring at band {preset.RING_BAND}, vctl 0.6 V: {ring_mhz:.2f} MHz against lock at {lock_mhz:.2f} MHz")
    print(f"lowest_mhz = {span.lowest_mhz:.3f}")
    print(f"highest_mhz = {span.highest_mhz:.3f}")
    print(f"overlap_pct = {span.overlap_pct:.3f}")
    print(f"ring_ratio = {ratio:.5f}")
    print(f"selector_share = {share:.4f}")
    print(f"fit_capacitance_ff = {stage_fit.capacitance_ff:.3f}")
    print(f"fit_gate_resistance_ohm = {stage_fit.resistance_ohm:.3f}")
    print(f"fit_rms_error_pct = {stage_fit.rms_error_pct:.4f}")
    print(f"fit_worst_error_pct = {stage_fit.worst_error_pct:.4f}")
    (folder / "selector_share.txt").write_text(f"{share:.5f} {vdd / 3:.4f}\n")
    (folder / "band_currents.txt").write_text("".join(
        f"current band={band} current_ua={value}\n" for band, vctl, value in tails if abs(float(vctl) - 0.6) < 1e-3))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"dline bench failed: {error}", file=sys.stderr)
        sys.exit(1)
