import dataclasses
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model import bandwidth
from model.bandwidth import BandwidthPoint
from model.edge import Line, LoopParameters, ModelError

RATES_HZ = (300e6, 600e6)
MEMORY = {"memory_slope": 0.35, "memory_curvature": -0.2, "memory_range": [0.55, 1.6]}


@pytest.fixture(scope="module")
def nominal():
    return LoopParameters.nominal()


def detector(nominal, current_ua=100.0, step_fc=0.0, lock_ps=0.0, **changes):
    """Charge = current x (error - lock), with step_fc added across zero error, and a pump of that current."""
    offsets = np.array([-300, -120, -60, -30, -10, -0.1, 0.1, 10, 30, 60, 120, 300]) * 1e-12
    charge = 1e9 * current_ua * (offsets - lock_ps * 1e-12) + step_fc / 2 * np.sign(offsets)
    return dataclasses.replace(nominal, charge_offsets_s=list(offsets), charge_fc=[list(charge)] * 3,
                               pump_up_ua=[current_ua] * 3, pump_down_ua=[current_ua] * 3, **changes)


# sampled loop in numpy

def sampled_loop(gain, disturbance, kick=0.0):
    """Stage-4 errors of a loop that removes a share gain of each error before the next edge.

    The correction w adds to the line's delay and the disturbance d adds to it as it stands, so
    e(n) = w(n) + d(n) and w(n+1) = w(n) - gain e(n). kick adds kick (w(n) - w(n-1)) to e(n), the
    extra delay of the first edge after a correction when the selector delay moves with it.
    """
    disturbance = np.asarray(disturbance)
    errors = np.zeros_like(disturbance)
    correction = previous = 0.0
    for index, value in enumerate(disturbance):
        errors[index] = correction + kick * (correction - previous) + value
        previous, correction = correction, correction - gain * errors[index]
    return errors


def steady_response(gain, omega, kick=0.0):
    """|e / d| for d(n) = exp(j omega n), after the start has died away."""
    count = int(40 / gain) + 200
    errors = sampled_loop(gain, np.exp(1j * omega * np.arange(count)), kick)
    return abs(errors[-1])


def numpy_corner_hz(gain, rate, kick=0.0):
    top = steady_response(gain, math.pi, kick)
    omega = brentq(lambda value: steady_response(gain, value, kick) - top / math.sqrt(2), 1e-4, math.pi - 1e-6,
                   xtol=1e-7)
    return omega * rate / (2 * math.pi)


def closed_form_corner_hz(gain, rate):
    """-3 dB point of |1 - z^-1| / |1 - (1 - g) z^-1| against its value at z = -1."""
    magnitude = lambda omega: abs(1 - np.exp(-1j * omega)) / abs(1 - (1 - gain) * np.exp(-1j * omega))  # noqa: E731
    top = magnitude(math.pi)
    return brentq(lambda omega: magnitude(omega) - top / math.sqrt(2), 1e-6, math.pi) * rate / (2 * math.pi)


def sampled_tone_response(gain, rate):
    """Response of the numpy loop to a real cosine, fitted as the model's runs are."""
    def response(frequency):
        skip = int(10 / gain)
        periods = math.ceil(bandwidth.FIT_CYCLES * frequency / rate)
        count = skip + max(bandwidth.FIT_CYCLES, round(periods * rate / frequency))
        times = np.arange(count) / rate
        disturbance = 5e-12 * np.cos(2 * math.pi * frequency * times)
        errors = sampled_loop(gain, disturbance)
        return (bandwidth.tone_amplitude(times[skip:], errors[skip:], frequency, 0.0)
                / bandwidth.tone_amplitude(times[skip:], disturbance[skip:], frequency, 0.0))
    return response


# sampled loop against its closed form

@pytest.mark.parametrize("rate", RATES_HZ)
@pytest.mark.parametrize("gain", [0.05, 0.15, 0.4])
def test_corner_of_the_sampled_loop(gain, rate):
    expected = closed_form_corner_hz(gain, rate)
    assert numpy_corner_hz(gain, rate) == pytest.approx(expected, rel=1e-4)
    assert bandwidth.corner_hz(sampled_tone_response(gain, rate), rate) == pytest.approx(expected, rel=0.015)
    assert expected == pytest.approx(rate * math.atan(gain / (2 - gain)) / math.pi, rel=1e-6)


@pytest.mark.parametrize("gain", [0.05, 0.15])
def test_step_figure_of_the_sampled_loop(gain):
    errors = sampled_loop(gain, np.full(200, 5e-12))
    assert bandwidth.decay_gain(errors) == pytest.approx(gain, rel=1e-9)
    step = bandwidth.step_bandwidth_hz(gain, 600e6)
    assert step == pytest.approx(-math.log(1 - gain) * 600e6 / (2 * math.pi))
    assert step == pytest.approx(closed_form_corner_hz(gain, 600e6), rel=0.02)


# model against the sampled loop

@pytest.mark.parametrize("band, rate", [(1, 300e6), (5, 600e6)])
def test_model_bandwidth_of_a_linear_detector(nominal, band, rate):
    parameters = detector(nominal, 100.0, **MEMORY)
    line = Line(parameters)
    point = bandwidth.measure_point(parameters, band, rate)
    assert point.vctl_v == pytest.approx(line.lock_vctl(band, 0.5 / rate), abs=1e-4)
    assert bandwidth.lock_rate_hz(parameters, band, point.vctl_v) == pytest.approx(rate, rel=1e-4)

    gain = 100e-6 * abs(line.delay_gain_s_per_v(band, point.vctl_v, 1 / rate)) / parameters.loop_capacitance_f
    kick = parameters.memory_slope * parameters.selector_share / 4
    expected = numpy_corner_hz(gain, rate, kick)
    for value in point.correction_hz.values():
        assert value == pytest.approx(expected, rel=0.03)
    step_gain = bandwidth.decay_gain(sampled_loop(gain, np.full(400, 5e-12), kick))
    assert point.step_gain == pytest.approx(step_gain, rel=0.03)
    assert point.agrees
    assert "agree within 20 %" in bandwidth.agreement_line(point)


def test_model_bandwidth_and_step_disagree_with_a_charge_step(nominal):
    parameters = detector(nominal, 100.0, step_fc=2.0, **MEMORY)
    for band, rate in ((1, 300e6), (5, 600e6)):
        point = bandwidth.measure_point(parameters, band, rate)
        small, large = (point.correction_hz[amplitude] for amplitude in bandwidth.AMPLITUDES_S)
        assert small > 2 * large
        assert point.worst_hz == small
        assert point.worst_hz > 1.5 * point.step_hz
        assert not point.agrees
        assert "differ by more than 20 %" in bandwidth.agreement_line(point)



def test_step_figure_follows_a_lock_error_that_moves_with_vctl(nominal):
    # the lock error runs from -15 to +15 ps over the table's vctl points, 50 ps/V, so the error
    # settles away from its level before a delay step and decays toward the new level at
    # g (1 + 50 ps/V / |K_DL|)
    flat = detector(nominal, 100.0, **MEMORY)
    rows = [detector(nominal, 100.0, lock_ps=lock).charge_fc[0] for lock in (-15.0, 0.0, 15.0)]
    sloped = dataclasses.replace(flat, charge_fc=rows)
    loop = bandwidth.locked_loop(sloped, 450e6, 3)
    gain = abs(Line(sloped).delay_gain_s_per_v(3, loop.vctl, 1 / 450e6))
    expected = bandwidth.step_gain(bandwidth.locked_loop(flat, 450e6, 3), 3) * (1 + 50e-12 / gain)
    assert bandwidth.step_gain(loop, 3) == pytest.approx(expected, rel=0.03)

@pytest.mark.parametrize("lock_ps, skew_ps", [(10.0, 4.0), (-10.0, 4.0), (10.0, -4.0)])
def test_lock_rate_puts_the_loop_at_its_vctl(nominal, lock_ps, skew_ps):
    parameters = detector(nominal, 100.0, lock_ps=lock_ps, reference_path_s=113e-12,
                          feedback_path_s=113e-12 + skew_ps * 1e-12)
    line = Line(parameters)
    rate = bandwidth.lock_rate_hz(parameters, 4, 0.6)
    assert rate == pytest.approx(1 / (2 * (line.line_delay_s(4, 0.6) - (lock_ps - skew_ps) * 1e-12)), rel=1e-6)
    loop = bandwidth.locked_loop(parameters, rate, 4)
    assert loop.vctl == pytest.approx(0.6, abs=2e-3)
    assert bandwidth.falling_edges(loop, 4, 1)[1][0] == pytest.approx((lock_ps - skew_ps) * 1e-12, abs=0.1e-12)


def test_a_loop_that_corrects_nothing_fails(nominal):
    parameters = dataclasses.replace(detector(nominal, 100.0), charge_fc=[[0.0] * 12] * 3)
    loop = bandwidth.locked_loop(parameters, 450e6, 3)
    with pytest.raises(ModelError, match="did not decay"):
        bandwidth.step_gain(loop, 3)
    with pytest.raises(ModelError, match="above its corner"):
        bandwidth.corner_hz(lambda frequency: bandwidth.transfer(loop, 3, frequency, 5e-12, 100), 450e6,
                            lowest_hz=2e6)


# fits and figures

def test_tone_amplitude_of_known_tones():
    times = np.arange(300) / 450e6
    values = 3e-12 * np.cos(2 * math.pi * 7.3e6 * times + 0.4) + 7e-12
    assert bandwidth.tone_amplitude(times, values, 7.3e6, 0.0) == pytest.approx(3e-12, rel=1e-6)
    assert bandwidth.tone_amplitude(times, values, 14.6e6, 0.0) < 0.3e-12
    alternating = 2e-12 * (-1.0) ** np.arange(300) + 1e-12
    assert bandwidth.tone_amplitude(times, alternating, 225e6, 0.0) == pytest.approx(2e-12, rel=1e-9)


@pytest.mark.parametrize("times, values", [
    (np.arange(10.0), np.arange(9.0)), (np.arange(3.0), np.arange(3.0)),
    (np.arange(10.0), np.r_[np.arange(9.0), np.nan]), ([], [])])
def test_tone_amplitude_refuses_garbled_input(times, values):
    with pytest.raises(ModelError):
        bandwidth.tone_amplitude(times, values, 1e6, 0.0)


@pytest.mark.parametrize("response", [lambda frequency: math.nan, lambda frequency: -1.0, lambda frequency: 0.0])
def test_corner_refuses_a_garbled_response(response):
    with pytest.raises(ModelError):
        bandwidth.corner_hz(response, 600e6)


@pytest.mark.parametrize("deviations", [
    [5.0, 5.0, 5.0], [5.0, -4.0, 3.0, -0.1], [0.0, 1.0], [5.0], [5.0, math.nan, 0.1], [5.0, 6.0, 7.0, 0.1]])
def test_decay_gain_refuses_what_is_not_a_first_order_decay(deviations):
    with pytest.raises(ModelError):
        bandwidth.decay_gain(deviations)


@pytest.mark.parametrize("gain", [0.0, 1.0, -0.1, math.nan])
def test_step_figure_refuses_a_gain_outside_0_to_1(gain):
    with pytest.raises(ModelError):
        bandwidth.step_bandwidth_hz(gain, 600e6)


def test_worst_point_is_the_highest_in_either_order():
    low = BandwidthPoint(band=2, vctl_v=0.5, reference_hz=300e6, step_gain=0.1, step_hz=4.5e6,
                         correction_hz={2e-12: 4e6, 10e-12: 6e6})
    high = BandwidthPoint(band=6, vctl_v=0.6, reference_hz=600e6, step_gain=0.1, step_hz=9e6,
                          correction_hz={2e-12: 9e6, 10e-12: 7e6})
    assert low.worst_hz == 6e6 and high.worst_hz == 9e6
    assert bandwidth.worst_point([low, high]) is high
    assert bandwidth.worst_point([high, low]) is high
    assert bandwidth.lowest_hz([low, high]) == bandwidth.lowest_hz([high, low]) == 4e6
    assert low.agrees is False and high.agrees is True
    with pytest.raises(ModelError):
        bandwidth.worst_point([])
