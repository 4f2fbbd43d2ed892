"""Correction bandwidth of the edge model.

A disturbance d of the line's delay reaches the stage-4 error e of a loop that removes a share g of
its error each cycle as e(n+1) = (1 - g) e(n) + d(n+1) - d(n), the high-pass
(1 - z^-1) / (1 - (1 - g) z^-1). Its value at half the reference rate is 2 / (2 - g), and the
correction bandwidth is where the transfer falls to 1/sqrt(2) of that, f_ref atan(g / (2 - g)) / pi.
The step figure -ln(1 - g) f_ref / 2 pi takes g from the decay of a small delay step. Both are
measured on the model, so a detector whose gain moves with the error gives two different figures.
"""

import copy
import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from model.edge import EdgeLoop, Line, ModelError

SETTLE_CYCLES = 400
AMPLITUDES_S = (2e-12, 10e-12)
STEP_S = 5e-12
LOWEST_HZ = 0.1e6
BISECTION_RATIO = 1.02
FIT_CYCLES = 128
LEVEL_CYCLES = 32
SETTLE_TIME_CONSTANTS = 6
SKIP_CYCLES = 100
DECAY_FLOOR = 0.1
STEP_LIMIT_CYCLES = 2000
SETTLED_SHARE = 0.01
AGREEMENT = 0.2


# tone fit and corner

def tone_amplitude(times, values, frequency_hz, anchor_s):
    """Amplitude of the tone at frequency_hz in the values, fitted with an offset in least squares.

    At half the sample rate, with the anchor on a sample, the sine column is nearly zero on every
    sample, so it is dropped to keep the fit from amplifying the residue into it.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or times.size < 4:
        raise ModelError("a tone fit needs at least four samples, as many times as values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ModelError("a tone fit needs finite times and values")
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ModelError(f"a tone needs a positive frequency, got {frequency_hz}")
    phase = 2 * math.pi * frequency_hz * (times - anchor_s)
    cosine, sine = np.cos(phase), np.sin(phase)
    columns = [cosine, np.ones_like(phase)]
    if np.sqrt(np.mean(sine ** 2)) > 0.01 * np.sqrt(np.mean(cosine ** 2)):
        columns.insert(1, sine)
    coefficients = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return float(np.hypot(*coefficients[:-1])) if len(columns) == 3 else abs(float(coefficients[0]))


def corner_hz(response, reference_hz, lowest_hz=LOWEST_HZ, ratio=BISECTION_RATIO):
    """Frequency at which a high-pass response falls to 1/sqrt(2) of its value at reference_hz / 2.

    The search halves the bracket in log f until its ends are within ratio, and measures the low end
    only when it gets there, because that end costs the longest run.
    """
    if not (math.isfinite(reference_hz) and reference_hz > 2 * lowest_hz > 0):
        raise ModelError(f"the reference rate {reference_hz} must exceed twice the lowest frequency {lowest_hz}")

    def measured(frequency):
        value = response(frequency)
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"the response at {frequency:.4g} Hz is {value}")
        return value

    target = measured(reference_hz / 2) / math.sqrt(2)
    if not target > 0:
        raise ModelError("the response is zero at half the reference rate")
    low, high = lowest_hz, reference_hz / 2
    low_measured = False
    while high / low > ratio:
        middle = math.sqrt(low * high)
        if measured(middle) < target:
            low, low_measured = middle, True
        else:
            high = middle
    if not low_measured and not measured(lowest_hz) < target:
        raise ModelError(f"the response is above its corner down to {lowest_hz / 1e6:.2f} MHz")
    return math.sqrt(low * high)


# step figure

def decay_gain(deviations, floor=DECAY_FLOOR):
    """g = 1 - e(n+1)/e(n), fitted in least squares over the decay down to floor of its first value."""
    values = np.asarray(deviations, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or values[0] == 0:
        raise ModelError("a decay needs two or more finite values, the first non-zero")
    below = np.flatnonzero(np.abs(values) < floor * abs(values[0]))
    if not below.size:
        raise ModelError(f"the values do not decay to {floor:.0%} of the first")
    now, after = values[:below[0]], values[1:below[0] + 1]
    if np.any(np.abs(after) >= np.abs(now)) or np.any(np.sign(now) != np.sign(values[0])):
        raise ModelError("the values do not fall at every sample with one sign, as a first-order decay does")
    ratio = float(np.dot(now, after) / np.dot(now, now))
    if not 0 < ratio < 1:
        raise ModelError(f"e(n+1)/e(n) = {ratio:.3f}, not the decay of a first-order loop")
    return 1 - ratio


def step_bandwidth_hz(gain, reference_hz):
    if not (math.isfinite(gain) and 0 < gain < 1) or not reference_hz > 0:
        raise ModelError(f"the step figure needs 0 < g < 1 and a positive rate, got g = {gain}")
    return -math.log(1 - gain) * reference_hz / (2 * math.pi)


# model runs

def lock_rate_hz(parameters, band, vctl_v):
    """Reference rate at which the loop settles at vctl_v.

    There the line's delay at the half period exceeds it by the stage-4 error of zero charge, which
    is the detector's less the skew of its two converter paths. At the rate of the lock curve alone
    the loop would settle past the window at its ends, where the tables are extrapolated.
    """
    line = Line(parameters)
    skew = parameters.feedback_path_s - parameters.reference_path_s

    def balance(period):
        error = line.lock_error_s(vctl_v, period) - skew
        return line.line_delay_s(band, vctl_v, period / 2) - period / 2 - error

    guess = 2 * line.line_delay_s(band, vctl_v)
    return 1 / brentq(balance, guess / 2, 2 * guess, xtol=1e-16)


def locked_loop(parameters, reference_hz, band):
    loop = EdgeLoop(parameters, reference_hz, start_delay_s=0.5 / reference_hz)
    for _ in range(SETTLE_CYCLES):
        loop.period(0, band, 0, 0)
    return loop


def _copy(loop):
    # the line and parameters are read only in a run, so the copies share them
    return copy.deepcopy(loop, {id(loop.line): loop.line, id(loop.parameters): loop.parameters})


def falling_edges(loop, band, cycles):
    """Entry times and stage-4 errors of the falling line edges over the next cycles."""
    times, errors = [], []
    for _ in range(cycles):
        start = loop.now
        result = loop.period(0, band, 0, 0)
        falling = [offset for offset, level in result.clk_line if level == 0]
        if len(falling) != 1 or not math.isfinite(result.falling_error_s):
            raise ModelError(f"{len(falling)} falling line edges in the cycle at {start * 1e9:.2f} ns, expected one")
        times.append(start + falling[0])
        errors.append(result.falling_error_s)
    return np.array(times), np.array(errors)


def transfer(loop, band, frequency_hz, amplitude_s, skip_cycles):
    """Stage-4 error over line-delay disturbance at one frequency, from a copy of a settled loop.

    The disturbance is a cosine that peaks on the last falling edge before it starts, so that at
    half the reference rate it peaks on every falling edge, which are the ones the detector compares.
    """
    loop = _copy(loop)
    reference_hz = 1 / loop.period_s
    anchor = falling_edges(loop, band, 1)[0][-1]
    omega = 2 * math.pi * frequency_hz
    loop.delay_disturbance = lambda time: amplitude_s * math.cos(omega * (time - anchor))
    falling_edges(loop, band, skip_cycles)

    periods = math.ceil(FIT_CYCLES * frequency_hz / reference_hz)
    times, errors = falling_edges(loop, band, max(FIT_CYCLES, round(periods * reference_hz / frequency_hz)))
    disturbance = amplitude_s * np.cos(omega * (times - anchor))
    return (tone_amplitude(times, errors, frequency_hz, anchor)
            / tone_amplitude(times, disturbance, frequency_hz, anchor))


def step_gain(loop, band, step_s=STEP_S):
    """g from the decay of the stage-4 error after a step of the line's delay, on a copy of a settled loop.

    The decay is taken toward the level at which the error settles after the step, because the
    zero-charge error moves with vctl, and near a window end a 5 ps step leaves the error about
    0.5 ps from its level before the step.
    """
    loop = _copy(loop)
    level = falling_edges(loop, band, LEVEL_CYCLES)[1].mean()
    loop.delay_disturbance = lambda time: step_s
    errors = np.array([])
    while errors.size < STEP_LIMIT_CYCLES:
        errors = np.concatenate([errors, falling_edges(loop, band, LEVEL_CYCLES)[1]])
        final = errors[-LEVEL_CYCLES:]
        if errors.size > LEVEL_CYCLES and abs(final.mean() - errors[-2 * LEVEL_CYCLES:-LEVEL_CYCLES].mean()) \
                < SETTLED_SHARE * abs(step_s):
            break
    else:
        raise ModelError(f"a {step_s * 1e12:.0f} ps delay step did not settle in {STEP_LIMIT_CYCLES} cycles")
    if abs(final.mean() - level) > abs(step_s) / 2:
        raise ModelError(f"a {step_s * 1e12:.0f} ps delay step did not decay: the error settled "
                         f"{(final.mean() - level) * 1e12:+.2f} ps from its level before the step")
    return decay_gain(errors - final.mean())


@dataclasses.dataclass
class BandwidthPoint:
    band: int
    vctl_v: float
    reference_hz: float
    step_gain: float
    step_hz: float
    correction_hz: dict

    @property
    def worst_hz(self):
        return max(self.correction_hz.values())

    @property
    def agrees(self):
        return abs(self.worst_hz - self.step_hz) <= AGREEMENT * self.step_hz


def measure_point(parameters, band, reference_hz, amplitudes_s=AMPLITUDES_S):
    """Correction bandwidth at each amplitude and the step figure, locked in band at reference_hz."""
    loop = locked_loop(parameters, reference_hz, band)
    try:
        gain = step_gain(loop, band)

        # the disturbance starts abruptly, so its transient must die before the fit
        skip = max(SKIP_CYCLES, math.ceil(SETTLE_TIME_CONSTANTS / gain))
        correction = {amplitude: corner_hz(lambda frequency: transfer(loop, band, frequency, amplitude, skip),
                                           reference_hz)
                      for amplitude in amplitudes_s}
    except ModelError as error:
        raise ModelError(f"band {band}, vctl {loop.vctl:.3f} V, {reference_hz / 1e6:.1f} MHz: {error}") from None
    return BandwidthPoint(band=band, vctl_v=loop.vctl, reference_hz=reference_hz, step_gain=gain,
                          step_hz=step_bandwidth_hz(gain, reference_hz), correction_hz=correction)


def worst_point(points):
    if not points:
        raise ModelError("no bandwidth points")
    return max(points, key=lambda point: point.worst_hz)


def lowest_hz(points):
    if not points:
        raise ModelError("no bandwidth points")
    return min(min(point.correction_hz.values()) for point in points)


# report

def agreement_line(point):
    verdict = "agree within" if point.agrees else "differ by more than"
    return (f"correction and step bandwidths {verdict} {AGREEMENT * 100:.0f} %: {point.worst_hz / 1e6:.2f} "
            f"against {point.step_hz / 1e6:.2f} MHz ({100 * (point.worst_hz / point.step_hz - 1):+.1f} %) "
            f"at band {point.band}, vctl {point.vctl_v:.3f} V, {point.reference_hz / 1e6:.1f} MHz")


def point_line(point):
    amplitudes = ", ".join(f"{value / 1e6:.2f} MHz at {amplitude * 1e12:.0f} ps"
                           for amplitude, value in point.correction_hz.items())
    return (f"band {point.band}, vctl {point.vctl_v:.3f} V, {point.reference_hz / 1e6:.1f} MHz: "
            f"correction {amplitudes}; step g {point.step_gain:.4f}, {point.step_hz / 1e6:.2f} MHz")
