import re
from dataclasses import dataclass

import numpy as np

LOCK_TOLERANCE_S = 10e-12
FINAL_CYCLES = 64
SETTLING_BAND = 0.10
DRIFT_LIMIT_S = 2e-12
LINE_TAPS = 8
BAND_COUNT = 8


class MeasurementError(ValueError):
    pass


def _samples(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty one-dimensional sequence")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains a value that is not finite")
    return array


def _increasing(name, values, minimum_count=1):
    array = _samples(name, values)
    if array.size < minimum_count:
        raise MeasurementError(f"{name}: needs at least {minimum_count} values, got {array.size}")
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name}: values must be strictly increasing")
    return array


# crossings

def crossing_times(time, positive, negative, edge="rising"):
    time = _increasing("time", time, minimum_count=2)
    difference = _samples("positive", positive) - _samples("negative", negative)
    if difference.size != time.size:
        raise MeasurementError("time, positive and negative must have the same length")

    before, after = difference[:-1], difference[1:]
    if edge == "rising":
        index = np.flatnonzero((before < 0) & (after >= 0))
    elif edge == "falling":
        index = np.flatnonzero((before > 0) & (after <= 0))
    else:
        raise MeasurementError(f"edge must be 'rising' or 'falling', got {edge!r}")

    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# phase error

def phase_errors(reference_edges, feedback_edges):
    """Feedback minus reference for every reference edge, positive when feedback is late.

    A cycle whose nearest feedback edge lies half a period or more away has no partner and
    gives NaN, so a missing edge never shifts the cycle count.
    """
    reference = _increasing("reference_edges", reference_edges, minimum_count=2)
    feedback = _increasing("feedback_edges", feedback_edges, minimum_count=2)

    after = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    earlier_closer = reference - feedback[after - 1] <= feedback[after] - reference
    errors = feedback[np.where(earlier_closer, after - 1, after)] - reference

    period = np.diff(reference)
    half_period = np.append(period, period[-1]) / 2
    return np.where(np.abs(errors) < half_period, errors, np.nan)


# lock and static error

def check_vctl_window(vctl_v, vdd):
    """Refuse a run whose vctl left the monitor window, vdd/3 to 2 vdd/3."""
    vctl = _samples("vctl", vctl_v)
    if not vdd > 0:
        raise MeasurementError(f"vdd must be positive, got {vdd}")
    low, high = vdd / 3, 2 * vdd / 3
    if vctl.min() < low or vctl.max() > high:
        raise MeasurementError(f"vctl spans {vctl.min():.3f} to {vctl.max():.3f} V, outside the window "
                               f"{low:.3f} to {high:.3f} V")


def final_drift(values, final_count):
    """Change of the straight-line fit over the last final_count values, first to last."""
    window = np.asarray(values, dtype=float)[-final_count:]
    index = np.arange(window.size)
    slope = np.polyfit(index, window, 1)[0]
    return slope * (window.size - 1)


def _final_window(errors, final_cycles, drift_limit_s):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < final_cycles:
        raise MeasurementError(f"run has {errors.size} cycles, at least {final_cycles} are needed")
    window = errors[-final_cycles:]
    if not np.all(np.isfinite(window)):
        raise MeasurementError("a cycle in the final window has no phase error")
    drift = final_drift(window, final_cycles)
    if abs(drift) > drift_limit_s:
        raise MeasurementError(f"the error still moves by {drift * 1e12:.2f} ps over the last {final_cycles} cycles")
    return errors, window.mean()


def lock_cycles(errors_s, vctl_v, vdd, tolerance_s=LOCK_TOLERANCE_S, final_cycles=FINAL_CYCLES,
                drift_limit_s=DRIFT_LIMIT_S):
    """Cycles until the error stays within tolerance_s of its final mean to the end of the run."""
    check_vctl_window(vctl_v, vdd)
    errors, final_mean = _final_window(errors_s, final_cycles, drift_limit_s)

    outside = ~(np.abs(errors - final_mean) <= tolerance_s)
    lock = int(np.flatnonzero(outside)[-1]) + 1 if outside.any() else 0

    if errors.size - lock < final_cycles:
        raise MeasurementError(
            f"locked after cycle {lock} with only {errors.size - lock} cycles left, "
            f"{final_cycles} are needed")
    return lock


def static_phase_error(errors_s, vctl_v, vdd, final_cycles=FINAL_CYCLES, drift_limit_s=DRIFT_LIMIT_S):
    check_vctl_window(vctl_v, vdd)
    return abs(_final_window(errors_s, final_cycles, drift_limit_s)[1])


def flag_cycle(flag, final_cycles=FINAL_CYCLES):
    """First cycle from which a per-cycle flag stays high to the end, held for final_cycles at least."""
    values = np.asarray(flag)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("flag: expected a non-empty one-dimensional sequence")
    if not np.all(np.isin(values, (0, 1))):
        raise MeasurementError("flag: values must be 0 or 1")
    low = np.flatnonzero(values == 0)
    first = int(low[-1]) + 1 if low.size else 0
    if values.size - first < final_cycles:
        raise MeasurementError(f"flag high for the last {values.size - first} cycles, {final_cycles} are needed")
    return first


# settling

def settling_time(time, values, step_time, vctl_v, vdd, band=SETTLING_BAND, final_count=FINAL_CYCLES,
                  drift_limit=None):
    """Time from step_time until the values stay within band times the step of their final mean.

    The step is the largest distance from the final mean at or after step_time, which serves
    for a level change and for a disturbance that the loop removes again alike. The values
    must have stopped moving over the last final_count samples, by at most drift_limit or a
    fifth of the band when it is not given.
    """
    check_vctl_window(vctl_v, vdd)
    time = _increasing("time", time, minimum_count=2)
    values = _samples("values", values)
    if values.size != time.size:
        raise MeasurementError("time and values must have the same length")

    start = int(np.searchsorted(time, step_time))
    if time.size - start < final_count:
        raise MeasurementError(f"fewer than {final_count} samples after the step")
    time, values = time[start:], values[start:]

    deviation = np.abs(values - values[-final_count:].mean())
    step = deviation.max()
    limit = band * step
    if limit == 0:
        raise MeasurementError("no step in the values")
    allowed = limit / 5 if drift_limit is None else drift_limit
    drift = final_drift(values, final_count)
    if abs(drift) > allowed:
        raise MeasurementError(f"values still move by {abs(drift):.3g} over the last {final_count} samples")

    last = np.flatnonzero(deviation > limit)[-1]
    if last + 1 >= time.size:
        raise MeasurementError("values do not settle before the end of the run")

    # interpolate where the deviation enters the band
    fraction = (deviation[last] - limit) / (deviation[last] - deviation[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - step_time


def bandwidth_hz(settling_cycles, reference_hz, band=SETTLING_BAND):
    """Bandwidth g f_ref / 2 pi of a first-order loop that settles to band in settling_cycles."""
    if not (np.isfinite(settling_cycles) and settling_cycles > 0):
        raise MeasurementError(f"settling must be a positive number of cycles, got {settling_cycles}")
    if not (np.isfinite(reference_hz) and reference_hz > 0):
        raise MeasurementError(f"reference must be a positive frequency, got {reference_hz}")
    share = 1 - band ** (1 / settling_cycles)
    return share * reference_hz / (2 * np.pi)


# correction bandwidth of a measured step

CORNER_GRID = 4096


def normalised_decay(errors, final_count, band=SETTLING_BAND):
    """Deviations from the final mean, from the largest one on, as a share of it.

    The values must have settled: over the last final_count values every deviation lies within
    band of the largest and the straight-line drift within a fifth of band, as settling_time asks.
    """
    values = _samples("errors", errors)
    if final_count < 2 or values.size < final_count + 2:
        raise MeasurementError(f"needs {final_count + 2} values or more with a final window of two or more, "
                               f"got {values.size} and {final_count}")
    deviation = values - values[-final_count:].mean()
    peak = int(np.argmax(np.abs(deviation)))
    largest = deviation[peak]
    if largest == 0:
        raise MeasurementError("no step in the values")
    if peak >= values.size - final_count:
        raise MeasurementError("the largest deviation lies in the final window")
    tail = np.abs(deviation[-final_count:]).max()
    drift = abs(final_drift(values, final_count))
    if tail > band * abs(largest) or drift > band / 5 * abs(largest):
        raise MeasurementError(f"the values do not settle: the final {final_count} move by {drift:.3g} and "
                               f"stray by {tail:.3g} from their mean, against a step of {abs(largest):.3g}")
    return deviation[peak:] / largest


def error_transfer(decay, theta):
    """|H| = |(1 - z^-1) R(z)| on the unit circle at theta radians a cycle, R the transform of decay."""
    powers = np.exp(-1j * np.outer(np.atleast_1d(theta), np.arange(decay.size)))
    return np.abs((1 - np.exp(-1j * np.atleast_1d(theta))) * (powers @ decay))


def step_bandwidth_hz(errors, reference_hz, final_count):
    """Correction bandwidth of a loop from its stage-4 errors after a step, one a cycle.

    The error transfer from a disturbance of the line's delay is H(z) = (1 - z^-1) R(z), the
    same as |1 - L| for L the transform of the normalised correction, and the bandwidth is the
    lowest frequency at which |H| reaches 1/sqrt(2) of its value at half the reference rate.
    A first-order decay (1 - g)^n gives f_ref atan(g / (2 - g)) / pi.
    """
    if not (np.isfinite(reference_hz) and reference_hz > 0):
        raise MeasurementError(f"reference must be a positive frequency, got {reference_hz}")
    decay = normalised_decay(errors, final_count)
    target = error_transfer(decay, np.pi)[0] / np.sqrt(2)
    theta = np.linspace(0, np.pi, CORNER_GRID + 1)[1:]
    above = np.flatnonzero(error_transfer(decay, theta) >= target)
    if above.size == 0 or above[0] == 0:
        raise MeasurementError("the error transfer has no corner above its lowest grid frequency")
    low, high = theta[above[0] - 1], theta[above[0]]
    for _ in range(60):
        middle = (low + high) / 2
        if error_transfer(decay, middle)[0] >= target:
            high = middle
        else:
            low = middle
    return (low + high) / 2 * reference_hz / (2 * np.pi)


# charge per comparison

def cycle_charges(time, vctl_v, boundaries, capacitance_f):
    """Charge onto the loop capacitor between consecutive boundaries, from vctl read there."""
    time = _increasing("time", time, minimum_count=2)
    vctl = _samples("vctl", vctl_v)
    if vctl.size != time.size:
        raise MeasurementError("time and vctl must have the same length")
    moments = _increasing("boundaries", boundaries, minimum_count=2)
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise MeasurementError("a boundary lies outside the run")
    if not (np.isfinite(capacitance_f) and capacitance_f > 0):
        raise MeasurementError(f"capacitance must be positive, got {capacitance_f}")
    return capacitance_f * np.diff(np.interp(moments, time, vctl))


@dataclass(frozen=True)
class ZeroCharge:
    point: float
    slope: float
    residual: float
    count: int


def zero_charge_fit(values, charges):
    """Straight line of the net charge per comparison against values (a phase error or vctl), and
    the value at which it crosses zero.

    The points must hold charges of both signs and the zero must lie inside their span, so the
    figure is always interpolated. residual is the rms charge left by the line.
    """
    values = _samples("values", values)
    charges = _samples("charges", charges)
    if values.size != charges.size:
        raise MeasurementError(f"{values.size} values against {charges.size} charges")
    if values.size < 3:
        raise MeasurementError(f"needs three points or more, got {values.size}")
    if not np.ptp(values) > 0:
        raise MeasurementError("every point has the same value")
    if not charges.max() > 0 > charges.min():
        raise MeasurementError(f"the charges run from {charges.min():.3g} to {charges.max():.3g} C "
                               "and do not bracket zero")
    slope, offset = np.polyfit(values, charges, 1)
    if slope == 0:
        raise MeasurementError("the charge does not change with the value")
    point = -offset / slope
    if not values.min() <= point <= values.max():
        raise MeasurementError(f"the zero at {point:.4g} lies outside the points, "
                               f"{values.min():.4g} to {values.max():.4g}")
    residual = float(np.sqrt(np.mean((charges - (offset + slope * values)) ** 2)))
    return ZeroCharge(point=float(point), slope=float(slope), residual=residual, count=int(values.size))


def overshoot(values, final_count):
    """Excursion past the final mean, opposite to the largest deviation and after it, as a share
    of that deviation. A first-order response gives zero."""
    values = _samples("values", values)
    if values.size <= final_count or final_count < 1:
        raise MeasurementError(f"needs more than {final_count} values, got {values.size}")
    deviation = values - values[-final_count:].mean()
    peak = int(np.argmax(np.abs(deviation)))
    if deviation[peak] == 0:
        raise MeasurementError("no step in the values")
    beyond = -np.sign(deviation[peak]) * deviation[peak:]
    return max(float(beyond.max()), 0.0) / abs(deviation[peak])


# lock range

# a point this close to a window end counts as lying on it
WINDOW_TOLERANCE_V = 1e-4


@dataclass(frozen=True)
class LockRange:
    lowest_mhz: float
    highest_mhz: float
    overlap_pct: float


def _check_window(window_v):
    try:
        low, high = (float(value) for value in window_v)
    except (TypeError, ValueError):
        raise MeasurementError(f"vctl window must be a (low, high) pair, got {window_v!r}") from None
    if not (np.isfinite(low) and np.isfinite(high)):
        raise MeasurementError("vctl window ends must be finite")
    if low >= high:
        raise MeasurementError(f"vctl window {low} to {high} V is empty or its ends are exchanged")
    return low, high


def _window_delays(band, vctl, delays, low, high):
    """Delays at the points inside the window and, interpolated where needed, at its two ends."""
    order = np.argsort(vctl)
    vctl, delays = vctl[order], delays[order]
    if vctl[0] > low + WINDOW_TOLERANCE_V or vctl[-1] < high - WINDOW_TOLERANCE_V:
        raise MeasurementError(f"band {band} points cover {vctl[0]} to {vctl[-1]} V, "
                               f"not the window {low} to {high} V")
    inside = (vctl > low + WINDOW_TOLERANCE_V) & (vctl < high - WINDOW_TOLERANCE_V)
    return np.concatenate([np.interp([low, high], vctl, delays), delays[inside]])


def band_spans_mhz(points, band_count, window_v):
    """Lowest and highest lock frequency f = 1/(8 t_d) of each band over the vctl window.

    points holds (band, vctl, delay_ps) rows, and only vctl from window_v[0] to window_v[1]
    counts, because the logic locks only inside the window.
    """
    low_v, high_v = _check_window(window_v)
    table = np.asarray(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] == 0:
        raise MeasurementError("expected (band, vctl, delay_ps) rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError("a band, vctl or delay is not finite")

    if set(np.unique(table[:, 0])) != set(range(band_count)):
        raise MeasurementError(f"expected exactly bands 0 to {band_count - 1}")

    spans = []
    for band in range(band_count):
        rows = table[table[:, 0] == band]
        if rows.shape[0] < 2:
            raise MeasurementError(f"band {band} needs at least two vctl points")
        if np.unique(rows[:, 1]).size != rows.shape[0]:
            raise MeasurementError(f"band {band} repeats a vctl value")
        if np.any(rows[:, 2] <= 0):
            raise MeasurementError(f"band {band} has a delay that is not positive")
        delays = _window_delays(band, rows[:, 1], rows[:, 2], low_v, high_v)
        frequency_mhz = 1e6 / (LINE_TAPS * delays)
        spans.append((frequency_mhz.min(), frequency_mhz.max()))
    return np.array(spans)


def lock_range(points, window_v, band_count=BAND_COUNT):
    """Lowest and highest lock frequency of all bands, and the least overlap of adjacent bands,
    as a share of the narrower one, all over the vctl window."""
    spans = band_spans_mhz(points, band_count, window_v)
    low, high = spans[:, 0], spans[:, 1]
    if np.any(high <= low):
        raise MeasurementError("a band has no frequency span over the vctl window")

    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return LockRange(
        lowest_mhz=float(low.min()),
        highest_mhz=float(high.max()),
        overlap_pct=float(np.min(100 * overlap / narrower)),
    )


# bench printout

NUMBER_PATTERN = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_LINE_FORMS = {
    "point": re.compile(rf"point band=(\d+) vctl={NUMBER_PATTERN} delay_ps={NUMBER_PATTERN}"),
    "swing": re.compile(rf"swing vsw_drop={NUMBER_PATTERN} delay_ps={NUMBER_PATTERN}"),
}


@dataclass(frozen=True)
class DelayTable:
    points: np.ndarray
    swings: np.ndarray


def _parse_line(number, line):
    keyword = line.split(maxsplit=1)[0]
    form = _LINE_FORMS.get(keyword)
    match = form.fullmatch(line) if form else None
    if match is None:
        raise MeasurementError(f"line {number}: cannot read {line!r}")
    values = [float(field) for field in match.groups()]
    if values[-1] <= 0 or (keyword == "swing" and values[0] <= 0):
        raise MeasurementError(f"line {number}: delay and swing must be positive")
    return keyword, values


def _check_grid(points, band_count):
    bands = points[:, 0]
    if np.any(bands >= band_count):
        raise MeasurementError(f"band number beyond {band_count - 1}")

    grid = [np.sort(points[bands == band, 1]) for band in range(band_count)]
    for band, vctl in enumerate(grid):
        if vctl.size == 0:
            raise MeasurementError(f"no point for band {band}")
        if np.any(np.diff(vctl) == 0):
            raise MeasurementError(f"band {band} repeats a vctl value")
        if vctl.size != grid[0].size or np.any(vctl != grid[0]):
            raise MeasurementError(f"band {band} does not have the vctl points of band 0")


def parse_delay_table(text, band_count=BAND_COUNT):
    """Read point and swing lines, checking that every band has the same vctl points.

    Blank lines and lines starting with # are skipped, and any other line must match.
    """
    found = {"point": [], "swing": []}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        keyword, values = _parse_line(number, line)
        found[keyword].append(values)

    if not found["point"]:
        raise MeasurementError("no point lines in the input")
    points = np.array(found["point"])
    _check_grid(points, band_count)

    swings = np.array(found["swing"]).reshape(-1, 2)
    if np.unique(swings[:, 0]).size != swings.shape[0]:
        raise MeasurementError("a swing value is repeated")
    return DelayTable(points=points, swings=swings)


# phase spacing

def phase_spacing_error(phase_edges, period):
    """Worst departure of the mean spacing of adjacent phases from a period over their count.

    phase_edges holds one array of crossing times for each phase, in phase order, all taken
    over the same window. Each phase edge is paired with the next phase's first edge after it,
    and the last phase with the first phase of the next cycle.
    """
    if len(phase_edges) < 2:
        raise MeasurementError("needs the edges of two phases or more")
    if not period > 0:
        raise MeasurementError("period must be positive")
    count = len(phase_edges)
    edges = [_increasing(f"phase {index}", phase, minimum_count=2) for index, phase in enumerate(phase_edges)]
    worst = 0.0
    for index, earlier in enumerate(edges):
        later = edges[(index + 1) % count]
        following = np.searchsorted(later, earlier, side="right")
        usable = following < later.size
        if usable.sum() < 1:
            raise MeasurementError(f"phase {index} has no later edge of the next phase")
        spacing = later[following[usable]] - earlier[usable]
        worst = max(worst, abs(spacing.mean() - period / count))
    return worst
