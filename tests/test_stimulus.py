import os
import subprocess
import sys

import numpy as np
import pytest

from benches import spice, stimulus


def pulse_fields(line):
    return [float(word.rstrip("n)")) for word in line[line.index("pulse(") + 6:].split()]


def pwl_points(line):
    words = line[line.index("pwl(") + 4:-1].replace("n", "").split()
    return np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)


def test_a_200_ps_edge_is_a_ramp_of_a_third_of_a_nanosecond():
    assert stimulus.ramp_ns(200) == pytest.approx(0.33333, abs=1e-5)
    assert stimulus.ramp_ns(60) == 0.1

    positive, negative = [line for line in stimulus.clock_lines(3.0, edge_ps=200) if line.startswith("vclk")]
    low, high, start, rise, fall, width, period = pulse_fields(positive)
    assert (low, high, period) == (0.75, 1.05, 3.0)
    assert rise == fall == pytest.approx(0.33333, abs=1e-5)
    assert width == pytest.approx(1.5 - 0.33333, abs=1e-5)
    assert pulse_fields(negative)[:2] == [1.05, 0.75]


def test_stepped_clock_takes_the_edge_from_20_to_80_percent():
    positive = next(line for line in stimulus.clock_lines(3.0, step=(3.5, 2, 12.0), edge_ps=200)
                    if line.startswith("vclkp"))
    times, levels = pwl_points(positive)
    first = np.flatnonzero(np.diff(levels) > 0)[0]
    ramp = times[first:first + 2]
    low, high = levels[first], levels[first + 1]
    crossing = [np.interp(low + share * (high - low), levels[first:first + 2], ramp) for share in (0.2, 0.8)]
    assert (crossing[1] - crossing[0]) * 1e3 == pytest.approx(200, abs=0.01)
    falling = np.flatnonzero(np.diff(levels) < 0)
    assert np.diff(times)[falling] == pytest.approx(0.33333, abs=1e-5)


def test_the_default_edge_leaves_the_clock_as_it_was():
    assert stimulus.input_edge_ps({}) == 60
    assert stimulus.clock_lines(3.0) == stimulus.clock_lines(3.0, edge_ps=stimulus.input_edge_ps({}))
    positive = next(line for line in stimulus.clock_lines(3.0) if line.startswith("vclkp"))
    assert " 0.1n 0.1n 1.4n 3.0n)" in positive
    stepped = stimulus.clock_lines(3.0, step=(3.5, 2, 12.0))
    assert stepped == stimulus.clock_lines(3.0, step=(3.5, 2, 12.0), edge_ps=60)
    times, levels = pwl_points(stepped[1])
    assert np.diff(times)[np.flatnonzero(np.diff(levels) > 0)] == pytest.approx(0.1, abs=1e-9)


def test_the_edge_is_read_from_the_environment():
    assert stimulus.input_edge_ps({"SIGNOFF_EDGE_PS": "200.0"}) == 200
    assert stimulus.input_edge_ps({"SIGNOFF_EDGE_PS": "1.5e2"}) == 150


@pytest.mark.parametrize("text", ["", "fast", "200ps", "0", "-60", "nan", "inf"])
def test_a_garbled_or_non_positive_edge_fails(text):
    with pytest.raises(ValueError, match="SIGNOFF_EDGE_PS"):
        stimulus.input_edge_ps({"SIGNOFF_EDGE_PS": text})


def test_an_edge_longer_than_half_the_period_fails():
    with pytest.raises(ValueError):
        stimulus.clock_lines(1.0, edge_ps=400)
    with pytest.raises(ValueError):
        stimulus.ramp_ns(0)


@pytest.mark.parametrize("bench", ["loop", "supply", "spacing"])
def test_a_bench_fails_on_a_garbled_edge_before_it_simulates(bench, tmp_path):
    environment = dict(os.environ, SIGNOFF_FREF_MHZ="300", SIGNOFF_VDD="1.2", SIGNOFF_RIPPLE_MVPP="20",
                       SIGNOFF_RIPPLE_MHZ="50", SIGNOFF_EDGE_PS="slow", SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(spice.ROOT / "benches" / f"{bench}.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_EDGE_PS" in done.stderr
    assert not list(tmp_path.glob("*.sp"))
