"""Eight-phase spacing of the line with its top-level loads, at the sample's own lock point."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice, stimulus  # noqa: E402
from model import measure  # noqa: E402

STAGES = ("s1", "s2", "s3", "s4")
# the nominal line locks 600 MHz at band 5, and its lock error falls by about 480 ps a volt of vctl
# there, so the search starts with that band and a step of that slope
FIRST_BAND = 5
FIRST_SLOPE_S_PER_V = 480e-12
SETTLE_CYCLES = 8
MEASURE_CYCLES = 4
# converged step: trtol 1 with a maximum step of T/100, which moved the charge of one comparison
# by under 0.12 fC and its zero by under 0.1 ps against T/500 (make convergence)
STEPS_PER_CYCLE = 100
TRUNCATION_TOLERANCE = 1
LOCK_TOLERANCE_S = 0.25e-12
FIRST_STEP_V = 0.03
FIRST_STEP_LIMIT_V = 0.1
VCTL_LIMITS = (0.2, 1.0)
SEARCH_RUNS = 7
BAND_CLOSE = 0.06
INTERPOLATOR_CODE = 0


class SearchError(RuntimeError):
    pass


def line_deck(period_ns, vdd, band, vctl, data, edge_ps=stimulus.EDGE_PS):
    """The whole top level in DLL mode with the detector held in reset and vctl forced.

    vctl is an inner node of the top level, so the bench source reaches it by its flattened name.
    """
    controls = stimulus.Controls(vdd, ring=[(0, 0)], preset=[(0, 0)], rst=[(0, 1)], band=[(0, band)],
                                 code=INTERPOLATOR_CODE)
    stop_ns = (SETTLE_CYCLES + MEASURE_CYCLES + 0.5) * period_ns
    text = stimulus.loop_deck(period_ns, vdd, controls, stop_ns, period_ns / STEPS_PER_CYCLE, data, edge_ps=edge_ps)
    anchor = ".option method=trap"
    if anchor not in text:
        raise spice.SimulationError("the loop deck has no option line to place the vctl source after")
    return text.replace(anchor, f"{anchor} trtol={TRUNCATION_TOLERANCE}\nvforce xtop.vctl 0 {vctl:.6f}", 1)


# edges and errors

def window_edges(trace, period):
    """Line and stage crossings over the last measured cycles, by signal and edge."""
    time = trace["time"]
    start = time[-1] - (MEASURE_CYCLES + 0.25) * period
    zero = np.zeros_like(time)
    edges = {}
    for name in ("line",) + STAGES:
        for edge in ("rising", "falling"):
            found = measure.crossing_times(time, trace[name], zero, edge)
            edges[name, edge] = found[found > start]
    return edges


def lock_error(edges, period):
    """Stage-4 falling edge against the line input's rising edge, as the detector compares them.

    Positive when the line is too long. The mean is taken over the window.
    """
    errors = measure.phase_errors(edges["line", "rising"], edges["s4", "falling"])
    errors = errors[np.isfinite(errors)]
    if errors.size < MEASURE_CYCLES - 1:
        raise measure.MeasurementError(f"stage 4 has {errors.size} falling edges paired with the line input")
    return float(errors.mean())


def phase_errors(edges, period):
    """Mean error of each stage edge against its place k T/8 after the line input's rising edge.

    Rising edges of s1 to s4 are phases 1 to 4 and their falling edges phases 5 to 8, where
    phase 8 is the detector's edge.
    """
    reference = edges["line", "rising"]
    found = {}
    for index, stage in enumerate(STAGES, start=1):
        for edge, phase in (("rising", index), ("falling", index + 4)):
            target = reference + phase * period / 8
            errors = measure.phase_errors(target, edges[stage, edge])
            errors = errors[np.isfinite(errors)]
            if errors.size < MEASURE_CYCLES - 1:
                raise measure.MeasurementError(f"{stage} has {errors.size} {edge} edges in the window")
            found[stage, edge] = float(errors.mean())
    return found


def spacing_error(edges, period):
    phases = [edges[stage, "rising"] for stage in STAGES] + [edges[stage, "falling"] for stage in STAGES]
    return measure.phase_spacing_error(phases, period)


# search

def next_vctl(points):
    """Secant step toward zero lock error from the last two (vctl, error) points.

    The first step takes the nominal slope, at most FIRST_STEP_LIMIT_V, in the direction that
    shortens a long line.
    """
    if not points:
        raise SearchError("no point to step from")
    if len(points) == 1:
        vctl, error = points[0]
        return vctl + float(np.clip(error / FIRST_SLOPE_S_PER_V, -FIRST_STEP_LIMIT_V, FIRST_STEP_LIMIT_V))
    (older, older_error), (newer, newer_error) = points[-2], points[-1]
    if newer_error == older_error:
        raise SearchError(f"lock error does not change between vctl {older:.4f} and {newer:.4f} V")
    slope = (newer_error - older_error) / (newer - older)
    if slope >= 0:
        raise SearchError(f"lock error rises with vctl between {older:.4f} and {newer:.4f} V")
    step = -newer_error / slope
    limit = 4 * abs(newer - older) + FIRST_STEP_V
    return newer + float(np.clip(step, -limit, limit))


def pick_band(errors, close):
    """Band whose line is nearest half a period at vmid, from errors at the bands tried so far.

    Returns the band to try next, or None when the best band is within close of the lock
    point, lies between two tried bands or at an end of the range. Adjacent bands differ by
    13 % or more of the line delay, so a band within 6 % has no nearer neighbour.
    """
    best = min(errors, key=lambda band: abs(errors[band]))
    if abs(errors[best]) <= close:
        return None
    if errors[best] > 0 and best < 7 and best + 1 not in errors:
        return best + 1
    if errors[best] < 0 and best > 0 and best - 1 not in errors:
        return best - 1
    return None


def measure_point(period_ns, vdd, band, vctl, name, edge_ps=stimulus.EDGE_PS):
    spice.run(name, f"line at band {band}, vctl {vctl:.4f} V",
              line_deck(period_ns, vdd, band, vctl, f"{name}.dat", edge_ps))
    trace = stimulus.read_data(Path(spice.work_folder()) / f"{name}.dat")
    period = period_ns * 1e-9
    edges = window_edges(trace, period)
    return edges, lock_error(edges, period)


def main():
    fref_mhz, vdd = stimulus.environment_rate()
    edge_ps = stimulus.input_edge_ps()
    period_ns = 1e3 / fref_mhz
    period = period_ns * 1e-9
    vmid = vdd / 2

    band_errors = {}
    band = FIRST_BAND
    while band is not None:
        _, band_errors[band] = measure_point(period_ns, vdd, band, vmid, f"band{band}", edge_ps)
        print(f"band {band} at vmid: lock error {band_errors[band] * 1e12:.2f} ps")
        band = pick_band(band_errors, BAND_CLOSE * period / 2)
    band = min(band_errors, key=lambda tried: abs(band_errors[tried]))

    points = [(vmid, band_errors[band])]
    edges = None
    for run in range(SEARCH_RUNS):
        vctl = next_vctl(points)
        if not VCTL_LIMITS[0] <= vctl <= VCTL_LIMITS[1]:
            raise SearchError(f"vctl search left {VCTL_LIMITS[0]} to {VCTL_LIMITS[1]} V at {vctl:.4f} V")
        edges, error = measure_point(period_ns, vdd, band, vctl, f"search{run}", edge_ps)
        points.append((vctl, error))
        print(f"vctl {vctl:.5f} V: lock error {error * 1e12:.3f} ps")
        if abs(error) <= LOCK_TOLERANCE_S:
            break
    else:
        raise SearchError(f"no lock point within {LOCK_TOLERANCE_S * 1e12} ps after {SEARCH_RUNS} runs")

    vctl, error = points[-1]
    errors = phase_errors(edges, period)
    print(f"step: trtol {TRUNCATION_TOLERANCE}, maximum step T/{STEPS_PER_CYCLE}")
    print(f"band = {band}")
    print(f"vctl_lock_v = {vctl:.5f}")
    print(f"lock_error_ps = {error * 1e12:.3f}")
    for (stage, edge), value in errors.items():
        print(f"{stage}_{edge}_error_ps = {value * 1e12:.3f}")
    print(f"spacing_error_ps = {spacing_error(edges, period) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
