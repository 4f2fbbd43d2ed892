import dataclasses
import math

import numpy as np
import pytest

from benches import model_decks
from model import parameters
from model.edge import EdgeLoop, LoopParameters, ModelError
from model.parameters import ParameterError

FREF = 450e6
PERIOD = 1 / FREF
BAND = 3


def lag_log(time_constant_ns=8.0, step_ps=7.0, step_mv=-10, period_ps=2600.0, before=16, after=24,
            start_ps=1300.0, dead_ns=0.0):
    """A lag deck's log with a first-order response, the step a quarter period after an edge."""
    period_ns = 1e-3 * period_ps
    step_ns = (before + 0.25) * period_ns
    lines = [f"lag_step time_ns={step_ns:.5f} step_mv={step_mv} period_ps={period_ps}"]
    for index in range(2, before + after):
        time_ns = index * period_ns + 0.3
        elapsed = max(time_ns - step_ns - dead_ns, 0.0)
        delay = start_ps + (step_ps * (1 - math.exp(-elapsed / time_constant_ns)) if time_ns >= step_ns else 0.0)
        lines.append(f"lag time_ns={time_ns:.5f} delay_ps={delay:.4f}")
    return "\n".join(lines) + "\n"


# reader

def test_lag_fit_recovers_a_known_time_constant():
    found = parameters.delay_lag(lag_log())
    assert found["time_constant_s"] == pytest.approx(8e-9, rel=0.01)
    assert found["step_ps"] == pytest.approx(7.0, abs=0.05)
    assert found["overshoot"] == pytest.approx(0.0, abs=0.01) and found["residual"] < 0.01
    assert parameters.delay_lag(lag_log(time_constant_ns=4.0))["time_constant_s"] == pytest.approx(4e-9, rel=0.01)


def test_lag_fit_shows_a_dead_time_in_its_residual():
    found = parameters.delay_lag(lag_log(time_constant_ns=2.0, dead_ns=6.0))
    assert 5e-9 < found["time_constant_s"] < 9e-9 and found["residual"] > 0.05


def test_lag_fit_refuses_a_delay_that_moves_with_vctl():
    with pytest.raises(ParameterError):
        parameters.delay_lag(lag_log(step_ps=-7.0))


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("delay_ps=1300.0000", "delay_ps=fail", 1),
    lambda log: "\n".join(line for line in log.splitlines() if not line.startswith("lag_step")),
    lambda log: "\n".join(line for index, line in enumerate(log.splitlines()) if index != 20),
    lambda log: "\n".join(log.splitlines()[:8]),
    lambda log: "",
])
def test_lag_fit_refuses_a_garbled_log(garble):
    with pytest.raises(ParameterError):
        parameters.delay_lag(garble(lag_log()))


def test_lag_fit_refuses_a_record_too_short_to_settle():
    with pytest.raises(ParameterError):
        parameters.delay_lag(lag_log(time_constant_ns=40.0))


def test_lag_deck_fills_every_placeholder():
    title, body = model_decks.lag_deck(5, 0.62, 2.5e-9, steps=100)
    assert "vctl" in title
    for name in ("LINE_", "VCTL_STEP", "_CYCLES", "STEPS_A_CYCLE"):
        assert name not in body
    assert "alter vcode0 dc = 1" in body and "alter vcode1 dc = 0" in body and "let vc = 0.62" in body
    assert f"let before = {math.ceil(model_decks.LAG_BEFORE_NS / 2.5)}" in body
    assert "let step = period/100" in body


# model

def step_response(time_constant_s, cycles=40, step_v=-0.01):
    """Edge delays and entry times after a step of vctl made at a period boundary, the detector held."""
    values = dataclasses.replace(LoopParameters.nominal(), delay_time_constant_s=time_constant_s)
    loop = EdgeLoop(values, FREF, start_delay_s=PERIOD / 2)
    held = [loop.period(0, BAND, 0, 1) for _ in range(6)]
    before = loop.vctl
    loop.vctl += step_v
    step_time = loop.now
    times, delays = [], []
    for _ in range(cycles):
        start = loop.now
        result = loop.period(0, BAND, 0, 1)
        assert result.vctl == before + step_v
        times.append(start + next(offset for offset, level in result.clk_line if level == 1) - step_time)
        delays.append(result.error_s + PERIOD / 2)
    return held[-1].error_s + PERIOD / 2, np.array(times), np.array(delays)


def test_model_delay_follows_a_vctl_step_through_the_lag():
    time_constant = 20e-9
    initial, times, delays = step_response(time_constant)
    final = step_response(0.0)[2][-1]
    assert final - initial > 3e-12
    assert (delays - final) / (initial - final) == pytest.approx(np.exp(-times / time_constant), abs=0.02)
    assert times[-1] > 3 * time_constant


def test_model_without_lag_keeps_the_delay_at_vctl():
    initial, _, delays = step_response(0.0)
    short = step_response(1e-18)[2]
    assert delays[0] - initial > 3e-12
    assert delays == pytest.approx(delays[-1], abs=1e-16)
    assert short == pytest.approx(delays, abs=1e-16)


def test_lag_must_be_finite_and_not_negative():
    for value in (-1e-9, math.inf, math.nan):
        with pytest.raises(ModelError):
            dataclasses.replace(LoopParameters.nominal(), delay_time_constant_s=value).check()
