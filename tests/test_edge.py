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


# band step

def test_band_step_settles_in_about_ln10_over_g(nominal):
    cycles = edge.band_step_settling_cycles(nominal, FREF, 3, 4)
    line = Line(nominal)
    gain = line.loop_gain(4, line.lock_vctl(4, PERIOD / 2), PERIOD)
    assert cycles == pytest.approx(math.log(10) / gain + 2, rel=0.35)
