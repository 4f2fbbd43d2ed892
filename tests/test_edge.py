import dataclasses
import json
import math

import numpy as np
import pytest

from model import edge
from model.edge import EdgeLoop, Line, LoopParameters, ModelError

FREF = 450e6
PERIOD = 1 / FREF


@pytest.fixture(scope="module")
def nominal():
    return LoopParameters.nominal()


def run(loop, cycles, ring=0, band=3, preset=0, rst=0):
    return [loop.period(ring, band, preset, rst) for _ in range(cycles)]


# parameters

def test_parameters_round_trip(nominal, tmp_path):
    path = tmp_path / "parameters.json"
    nominal.to_json(path)
    assert LoopParameters.from_json(path) == nominal


@pytest.mark.parametrize("change", [
    {"tail_currents_ua": [[50, 60, 70]] * 7}, {"pump_up_ua": [50, 50]}, {"vctl_low_v": 0.7},
    {"charge_fc": [[1, 2]] * 3}, {"near_window_s": -1e-12}])
def test_parameters_refuse_garbled_values(nominal, change):
    with pytest.raises(ModelError):
        dataclasses.replace(nominal, **change).check()


def test_parameters_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{not json")
    with pytest.raises(ModelError):
        LoopParameters.from_json(path)
    path.write_text(json.dumps({"unknown_field": 1}))
    with pytest.raises(ModelError):
        LoopParameters.from_json(path)


def test_parameters_refuse_a_file_with_a_field_missing(nominal, tmp_path):
    path = tmp_path / "parameters.json"
    nominal.to_json(path)
    data = json.loads(path.read_text())
    del data["loop_capacitance_f"]
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="loop_capacitance_f"):
        LoopParameters.from_json(path)


# line

def test_line_delay_follows_the_fitted_stage_delay(nominal):
    line = Line(nominal)
    current = line.tail_ua(4, nominal.vmid_v)
    assert current == pytest.approx(73.8)
    stage = edge.fit.fitted_delay_ps(line.stage_fit, current, nominal.swing_v) * 1e-12
    assert line.line_delay_s(4, nominal.vmid_v) == pytest.approx(4 * stage)
    assert Line(nominal, line_scale=1.06).line_delay_s(4, 0.6) == pytest.approx(1.06 * 4 * stage)


def test_line_gets_faster_with_vctl_and_band(nominal):
    line = Line(nominal)
    assert line.line_delay_s(4, 0.7) < line.line_delay_s(4, 0.6) < line.line_delay_s(4, 0.5)
    assert line.line_delay_s(5, 0.6) < line.line_delay_s(4, 0.6)


def test_lock_vctl_solves_the_delay(nominal):
    line = Line(nominal)
    vctl = line.lock_vctl(3, PERIOD / 2)
    assert line.line_delay_s(3, vctl) == pytest.approx(PERIOD / 2, rel=1e-6)
    assert line.lock_vctl(0, 1e-12) == nominal.vdd_v


def test_ring_runs_at_the_ring_equation(nominal):
    line = Line(nominal)
    loop = EdgeLoop(nominal, FREF)
    run(loop, 4, band=4, rst=1, preset=1)
    toggles = []
    for index in range(40):
        result = loop.period(1, 4, 1, 1)
        toggles += [index * PERIOD + offset for offset, _ in result.clk_line]
        assert math.isnan(result.error_s)
    spacing = np.diff(toggles[10:])
    expected = line.line_delay_s(4, nominal.vmid_v) + line.selector_delay_s(4, nominal.vmid_v)
    assert np.median(spacing) == pytest.approx(expected, rel=1e-3)
    assert 1 / (2 * np.median(spacing)) == pytest.approx(line.ring_frequency_hz(4, 0.6), rel=1e-3)


# detector and pump

@pytest.mark.parametrize("error_ps, sign", [(60, 1), (-60, -1)])
def test_a_long_line_raises_vctl_and_a_short_one_lowers_it(nominal, error_ps, sign):
    loop = EdgeLoop(nominal, FREF, start_delay_s=PERIOD / 2 + error_ps * 1e-12)
    first = run(loop, 1)[0]
    later = run(loop, 5)[-1]
    assert first.error_s == pytest.approx(error_ps * 1e-12, abs=2e-12)
    assert sign * (later.vctl - first.vctl) > 1e-3
    assert later.lead == (1 if sign > 0 else 0)


def test_loop_settles_to_its_static_error(nominal):
    loop = EdgeLoop(nominal, FREF, start_delay_s=PERIOD / 2 + 80e-12)
    results = run(loop, 600)
    final = np.mean([result.error_s for result in results[-50:]])
    # the charge table puts zero net charge 3.4 ps before the edges meet, less the pump mismatch
    assert abs(final) < 10e-12
    assert results[-1].near == 1
    gain = Line(nominal).loop_gain(3, results[-1].vctl, PERIOD)
    errors = np.array([result.error_s for result in results]) - final
    cycles = int(np.argmax(np.abs(errors) < 0.1 * abs(errors[0])))
    assert cycles == pytest.approx(math.log(10) / gain, rel=0.25)


def test_reset_holds_vctl_and_release_waits_for_a_falling_edge(nominal):
    loop = EdgeLoop(nominal, FREF, start_delay_s=PERIOD / 2 + 100e-12)
    held = run(loop, 6, rst=1)
    assert all(result.vctl == held[0].vctl for result in held)
    assert all(result.up_time_s == 0 and result.down_time_s == 0 for result in held)
    released, first = run(loop, 2)
    assert released.up_time_s == 0 and released.vctl == held[-1].vctl
    # the first comparison after the release pairs the right edges, so up leads by the error
    assert first.up_time_s - first.down_time_s == pytest.approx(100e-12, abs=3e-12)
    assert first.vctl > held[-1].vctl


@pytest.mark.parametrize("state", ["up", "down"])
def test_a_set_detector_is_cleared_by_reset(nominal, state):
    # the state charges until rst takes effect after the control delay, and not after it
    loop = EdgeLoop(nominal, FREF, start_delay_s=PERIOD / 2, detector_state=state)
    first, second, third = run(loop, 3, rst=1)
    assert first.vctl != pytest.approx(Line(nominal).lock_vctl(3, PERIOD / 2), abs=1e-3)
    assert second.vctl == first.vctl == third.vctl
    assert second.up_time_s == second.down_time_s == 0


def test_a_set_up_detector_without_reset_charges_up_first(nominal):
    up = EdgeLoop(nominal, FREF, start_delay_s=PERIOD / 2, detector_state="up").period(0, 3, 0, 0)
    down = EdgeLoop(nominal, FREF, start_delay_s=PERIOD / 2, detector_state="down").period(0, 3, 0, 0)
    assert up.vctl > down.vctl


def test_near_accepts_small_and_refuses_large_errors(nominal):
    small = run(EdgeLoop(nominal, FREF, start_delay_s=PERIOD / 2 + 20e-12), 2)[-1]
    large = run(EdgeLoop(nominal, FREF, start_delay_s=PERIOD / 2 + 60e-12), 2)[-1]
    assert small.near == 1 and large.near == 0


def test_preset_pulls_vctl_to_vmid(nominal):
    loop = EdgeLoop(nominal, FREF, start_vctl=0.9)
    result = run(loop, 20, preset=1, rst=1)[-1]
    assert result.vctl == pytest.approx(nominal.vmid_v, abs=1e-3)


def test_window_comparators_with_hysteresis(nominal):
    low = run(EdgeLoop(nominal, FREF, start_vctl=0.3), 1, preset=0, rst=1)[-1]
    high = run(EdgeLoop(nominal, FREF, start_vctl=0.9), 1, preset=0, rst=1)[-1]
    inside = run(EdgeLoop(nominal, FREF, start_vctl=nominal.vctl_low_v + 0.002), 1, rst=1)[-1]
    assert (low.vctl_low, low.vctl_high) == (1, 0)
    assert (high.vctl_low, high.vctl_high) == (0, 1)
    assert inside.vctl_low == 0


# phases

def test_phases_at_half_period_lock(nominal):
    loop = EdgeLoop(nominal, FREF, start_delay_s=PERIOD / 2)
    result = run(loop, 2, rst=1)[-1]
    rising = [phase for phase, (offset, level) in zip(result.phases, result.clk_line) if level == 1]
    assert rising and rising[0][1:] == (0, 1, 1)


def test_phases_at_the_harmonic(nominal):
    loop = EdgeLoop(nominal, 650e6, start_delay_s=1.5 / 650e6)
    result = run(loop, 3, band=0, rst=1)[-1]
    rising = [phase for phase, (offset, level) in zip(result.phases, result.clk_line) if level == 1]
    assert rising[0][1] == 1 and rising[0][3] == 0


def test_clock_toggles_lie_in_the_period(nominal):
    result = run(EdgeLoop(nominal, FREF, start_delay_s=PERIOD / 2), 3)[-1]
    assert [level for _, level in result.clk_line] == [1, 0]
    assert all(0 <= offset < PERIOD for offset, _ in result.clk_line)
    assert result.clk_line[1][0] - result.clk_line[0][0] == pytest.approx(PERIOD / 2, rel=1e-3)


def test_bad_arguments_are_refused(nominal):
    with pytest.raises(ModelError):
        EdgeLoop(nominal, FREF, detector_state="both")
    with pytest.raises(ModelError):
        EdgeLoop(nominal, FREF, start_vctl=0.6, start_delay_s=1e-9)
    with pytest.raises(ModelError):
        EdgeLoop(nominal, FREF).period(0, 8, 0, 0)


# memory of the last edge and band residual

def with_memory(nominal, slope=0.37, curvature=-0.18):
    return dataclasses.replace(nominal, memory_slope=slope, memory_curvature=curvature, memory_range=[0.6, 1.8])


def test_memory_is_one_at_lock_and_follows_its_coefficients(nominal):
    parameters = with_memory(nominal)
    assert parameters.memory(1.0) == pytest.approx(1.0)
    assert parameters.memory(1.5) == pytest.approx(math.exp(0.37 * math.log(1.5) - 0.18 * math.log(1.5) ** 2))
    assert parameters.memory(0.8) < 1 < parameters.memory(1.2)
    # flat beyond the long end, on its end slope beyond the short one
    assert parameters.memory(5.0) == pytest.approx(parameters.memory(1.8))
    low = math.log(0.6)
    slope = 0.37 - 2 * 0.18 * low
    assert parameters.memory(0.3) == pytest.approx(parameters.memory(0.6) * math.exp(slope * math.log(0.5)))
    with pytest.raises(ModelError):
        parameters.memory(0.0)


@pytest.mark.parametrize("change", [{"memory_slope": 1.2}, {"memory_slope": -0.1}, {"memory_range": [1.1, 1.8]},
                                    {"memory_slope": 0.05, "memory_curvature": 2.0}])
def test_memory_refuses_garbled_coefficients(nominal, change):
    with pytest.raises(ModelError):
        dataclasses.replace(nominal, **change).check()


def test_line_delay_at_a_rate_uses_the_memory(nominal):
    parameters = with_memory(nominal)
    line = Line(parameters)
    locked = line.line_delay_s(4, 0.6)
    assert line.line_delay_s(4, 0.6, locked) == pytest.approx(locked)
    half = 1.3 * locked
    assert line.line_delay_s(4, 0.6, half) == pytest.approx(locked * parameters.memory(1.3))


def test_delay_gain_at_a_fixed_rate_is_one_less_the_memory_slope(nominal):
    plain, remembering = Line(nominal), Line(with_memory(nominal, curvature=0.0))
    vctl = 0.6
    period = 2 * plain.line_delay_s(4, vctl)
    ratio = remembering.delay_gain_s_per_v(4, vctl, period) / plain.delay_gain_s_per_v(4, vctl, period)
    assert ratio == pytest.approx(1 - 0.37, rel=0.01)
    assert plain.delay_gain_s_per_v(4, vctl, period) < 0


def test_ring_with_memory_runs_at_its_equation(nominal):
    parameters = with_memory(nominal)
    line = Line(parameters)
    ratio = line.ring_ratio()
    assert ratio == pytest.approx((4 + nominal.selector_share) / 4 * parameters.memory(ratio), rel=1e-9)
    loop = EdgeLoop(parameters, FREF)
    run(loop, 4, band=4, rst=1, preset=1)
    toggles = []
    for _ in range(60):
        result = loop.period(1, 4, 1, 1)
        toggles += [loop.now - PERIOD + offset for offset, _ in result.clk_line]
    spacing = np.diff(toggles[-40:])
    assert 1 / (2 * np.median(spacing)) == pytest.approx(line.ring_frequency_hz(4, 0.6), rel=2e-3)


def test_residual_scales_the_band_delay(nominal):
    residual = [[1.0, 1.0, 1.0] for _ in range(8)]
    residual[2] = [1.1, 1.2, 1.3]
    parameters = dataclasses.replace(nominal, residual_vctl_v=[0.4, 0.6, 0.8], residual_ratio=residual)
    plain, corrected = Line(nominal), Line(parameters)
    assert corrected.line_delay_s(2, 0.5) == pytest.approx(1.15 * plain.line_delay_s(2, 0.5))
    assert corrected.line_delay_s(2, 0.9) == pytest.approx(1.3 * plain.line_delay_s(2, 0.9))
    assert corrected.line_delay_s(3, 0.5) == pytest.approx(plain.line_delay_s(3, 0.5))
    with pytest.raises(ModelError):
        dataclasses.replace(parameters, residual_ratio=residual[:7]).check()
    with pytest.raises(ModelError):
        dataclasses.replace(parameters, residual_vctl_v=[]).check()



def test_residual_is_smooth_between_its_points(nominal):
    points = [0.4, 0.5, 0.6, 0.7, 0.8]
    residual = [[1.0] * 5 for _ in range(8)]
    residual[2] = [1.0 + 0.5 * (vctl - 0.4) ** 2 for vctl in points]
    parameters = dataclasses.replace(nominal, residual_vctl_v=points, residual_ratio=residual)
    line = Line(parameters)
    # exact at the points, and its slope has no step at an inner point as straight pieces would give
    assert [line.residual(2, vctl) for vctl in points] == pytest.approx(residual[2])
    step = 1e-4
    below = (line.residual(2, 0.6) - line.residual(2, 0.6 - step)) / step
    above = (line.residual(2, 0.6 + step) - line.residual(2, 0.6)) / step
    assert above == pytest.approx(below, rel=0.02)
    # held at its end values beyond the points
    assert line.residual(2, 0.9) == pytest.approx(residual[2][-1])
    assert line.residual(2, 0.3) == pytest.approx(residual[2][0])

# small-signal bandwidth

def linear_detector(nominal, current_ua=100.0, lock_ps=0.0, steep=None, offsets_ps=(-300, -120, -60, -30, -10, 0, 10, 30, 60, 120, 300)):
    """A detector with charge = current (error - lock), or with a steeper piece about lock."""
    offsets = np.array(offsets_ps) * 1e-12
    charge = 1e9 * current_ua * (offsets - lock_ps * 1e-12)
    if steep is not None:
        charge = np.where(np.abs(offsets - lock_ps * 1e-12) <= 10.5e-12, steep / current_ua * charge, charge)
    rows = [list(charge) for _ in range(3)]
    return dataclasses.replace(nominal, charge_offsets_s=list(offsets), charge_fc=rows,
                               pump_up_ua=[current_ua] * 3, pump_down_ua=[current_ua] * 3)


FINE_OFFSETS_PS = (-300, -120, -60) + tuple(2.5 * step for step in range(-16, 17)) + (60, 120, 300)


def test_detector_gain_of_a_linear_detector(nominal):
    line = Line(linear_detector(nominal, 100.0))
    assert line.lock_error_s(0.6) == pytest.approx(0.0, abs=1e-15)
    assert line.detector_gain_a(0.6) == pytest.approx(100e-6, rel=1e-6)
    assert Line(linear_detector(nominal, 50.0)).detector_gain_a(0.6) == pytest.approx(50e-6, rel=1e-6)
    assert Line(linear_detector(nominal, 50.0, offsets_ps=FINE_OFFSETS_PS)).detector_gain_a(0.6) == pytest.approx(
        50e-6, rel=1e-6)


def test_detector_gain_is_taken_at_the_lock_error(nominal):
    # lock at -10 ps inside a piece three times steeper than the pump current
    line = Line(linear_detector(nominal, 100.0, lock_ps=-10.0, steep=300.0, offsets_ps=FINE_OFFSETS_PS))
    assert line.lock_error_s(0.6) == pytest.approx(-10e-12, abs=1e-15)
    assert line.detector_gain_a(0.6) == pytest.approx(300e-6, rel=1e-6)


def test_detector_gain_is_a_fit_and_not_the_steepest_piece(nominal):
    # a 0.5 fC step at zero: the pieces next to it are 300 uA, the line through +-5 ps is 220 uA
    parameters = linear_detector(nominal, 100.0, offsets_ps=FINE_OFFSETS_PS)
    offsets = np.array(FINE_OFFSETS_PS)
    stepped = 1e-3 * 100.0 * offsets + 0.5 * np.sign(offsets)
    line = Line(dataclasses.replace(parameters, charge_fc=[list(stepped)] * 3))
    assert line.lock_error_s(0.6) == pytest.approx(0.0, abs=1e-15)
    assert line.detector_gain_a(0.6) == pytest.approx(220e-6, rel=1e-6)


def test_detector_gain_refuses_a_charge_of_one_sign(nominal):
    parameters = linear_detector(nominal, 100.0)
    one_sign = dataclasses.replace(parameters, charge_fc=[[abs(value) + 1 for value in row] for row in parameters.charge_fc])
    with pytest.raises(ModelError):
        Line(one_sign).detector_gain_a(0.6)


def two_rate_detector(nominal, slow_ua=100.0, fast_ua=200.0, rates_hz=(300e6, 600e6)):
    """Tables of two linear detectors, slow_ua at the first rate and fast_ua at the second."""
    offsets = np.array(FINE_OFFSETS_PS)
    tables = [[list(1e-3 * current * offsets)] * 3 for current in (slow_ua, fast_ua)]
    return dataclasses.replace(linear_detector(nominal, 100.0, offsets_ps=FINE_OFFSETS_PS), charge_fc=tables,
                               charge_rates_hz=list(rates_hz))


def test_charge_table_is_interpolated_in_rate(nominal):
    line = Line(two_rate_detector(nominal))
    assert line.detector_gain_a(0.6, 1 / 300e6) == pytest.approx(100e-6, rel=1e-6)
    assert line.detector_gain_a(0.6, 1 / 600e6) == pytest.approx(200e-6, rel=1e-6)
    assert line.detector_gain_a(0.6, 1 / 400e6) == pytest.approx(100e-6 + 100e-6 / 3, rel=1e-6)
    assert line.measured_charge_c(20e-12, 0.6, 1 / 500e6) == pytest.approx(20e-12 * (100e-6 + 100e-6 * 2 / 3), rel=1e-6)
    # held at the nearer table outside the measured rates
    assert line.detector_gain_a(0.6, 1 / 250e6) == pytest.approx(100e-6, rel=1e-6)
    assert line.detector_gain_a(0.6, 1 / 700e6) == pytest.approx(200e-6, rel=1e-6)
    period = 2 * line.line_delay_s(4, 0.6)
    assert line.loop_gain(4, 0.6, period) == pytest.approx(
        line.detector_gain_a(0.6, period) * abs(line.delay_gain_s_per_v(4, 0.6, period)) / nominal.loop_capacitance_f)


def test_charge_table_rates_must_rise_and_be_given(nominal):
    with pytest.raises(ModelError):
        Line(two_rate_detector(nominal, rates_hz=(600e6, 300e6)))
    with pytest.raises(ModelError):
        Line(two_rate_detector(nominal, rates_hz=(300e6,)))
    with pytest.raises(ModelError):
        Line(two_rate_detector(nominal)).detector_gain_a(0.6)


def test_loop_corrects_with_the_table_of_its_own_rate(nominal):
    parameters = two_rate_detector(nominal, 100.0, 300.0)
    results = {}
    for rate in (300e6, 600e6):
        loop = EdgeLoop(parameters, rate)
        loop.line.comparison_correction_c = lambda error, vctl, period_s=None, seen=results, rate=rate: (
            seen.setdefault(rate, period_s), 0.0)[1]
        for _ in range(20):
            loop.period(0, 4, 0, 0)
    assert results == {300e6: pytest.approx(1 / 300e6), 600e6: pytest.approx(1 / 600e6)}


def test_detector_table_at_the_line_error_is_shifted_by_the_path_skew(nominal):
    parameters = dataclasses.replace(linear_detector(nominal, 100.0), reference_path_s=100e-12, feedback_path_s=130e-12,
                                     charge_by_line_error=True)
    line = Line(parameters)
    assert line.lock_error_s(0.6) == pytest.approx(30e-12, abs=1e-15)
    assert line.measured_charge_c(30e-12, 0.6) == pytest.approx(0.0, abs=1e-18)
    assert line.comparison_correction_c(50e-12, 0.6) == pytest.approx(
        1e-6 * 100 * 20e-12 - 1e-6 * 100 * 50e-12, rel=1e-6)


def test_sampled_bandwidth_of_known_loops():
    assert edge.sampled_bandwidth_hz(0.01, 600e6) == pytest.approx(0.01 * 600e6 / (2 * math.pi), rel=0.01)
    # the -3 dB point of g z^-1 / (1 - (1 - g) z^-1) found on a grid of frequencies
    for gain in (0.1, 0.3, 0.6):
        omega = np.linspace(1e-4, math.pi, 200001)
        response = np.abs(gain * np.exp(-1j * omega) / (1 - (1 - gain) * np.exp(-1j * omega)))
        expected = omega[np.argmax(response < 1 / math.sqrt(2))] / (2 * math.pi) * 300e6
        assert edge.sampled_bandwidth_hz(gain, 300e6) == pytest.approx(expected, rel=1e-3)
    assert edge.sampled_bandwidth_hz(0.2, 600e6) == pytest.approx(2 * edge.sampled_bandwidth_hz(0.2, 300e6))
    assert edge.sampled_bandwidth_hz(1.0, 300e6) == pytest.approx(150e6)


@pytest.mark.parametrize("gain, rate", [(0.0, 300e6), (-0.1, 300e6), (2.5, 300e6), (math.nan, 300e6), (0.1, 0.0)])
def test_sampled_bandwidth_refuses_garbled_input(gain, rate):
    with pytest.raises(ModelError):
        edge.sampled_bandwidth_hz(gain, rate)


def test_loop_gain_of_a_known_line_and_detector(nominal):
    parameters = linear_detector(nominal, 100.0)
    line = Line(parameters)
    vctl = 0.6
    period = 2 * line.line_delay_s(4, vctl)
    expected = 100e-6 * abs(line.delay_gain_s_per_v(4, vctl, period)) / parameters.loop_capacitance_f
    assert line.loop_gain(4, vctl, period) == pytest.approx(expected, rel=1e-6)
    doubled = dataclasses.replace(parameters, loop_capacitance_f=2 * parameters.loop_capacitance_f)
    assert Line(doubled).loop_gain(4, vctl, period) == pytest.approx(expected / 2, rel=1e-6)


# period step

def test_period_step_settles_in_about_ln10_over_g(nominal):
    parameters = linear_detector(nominal, 50.0)
    line = Line(parameters)
    vctl = line.lock_vctl(4, PERIOD / 2)
    gain = line.loop_gain(4, vctl, PERIOD)
    cycles = edge.period_step_settling_cycles(parameters, FREF, 4, 1.02 * PERIOD)
    assert cycles == pytest.approx(math.log(10) / -math.log(1 - gain), rel=0.25)
    assert edge.period_step_settling_cycles(parameters, FREF, 4, 0.98 * PERIOD) == pytest.approx(cycles, rel=0.25)


def test_period_step_refuses_a_garbled_period(nominal):
    with pytest.raises(ModelError):
        edge.period_step_settling_cycles(nominal, FREF, 4, -1e-9)
