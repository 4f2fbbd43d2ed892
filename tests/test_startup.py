import numpy as np
import pytest

from benches import startup, stimulus

VDD = 1.2
PERIOD = 1 / 600e6


def bit_columns(time, values):
    columns = {"time": time}
    for weight, name in zip((8, 4, 2, 1), startup.STATE_BITS):
        columns[name] = np.where(values & weight, VDD, 0.0)
    return columns


def square(time, period, start, vdd=VDD):
    phase = np.mod(time - start, period) / period
    return np.where((time >= start) & (phase < 0.5), vdd, 0.0)


def test_bias_wait_is_read_from_the_sequencer():
    text = (startup.SEQUENCER).read_text()
    assert startup.bias_wait_cycles(text) == 64
    assert startup.bias_wait_cycles("localparam logic [13:0] BIAS_CYCLES = 14'd32;") == 32


@pytest.mark.parametrize("text", ["", "localparam logic [13:0] BIAS_CYCLES = 14'd1;\n" * 2,
                                  "localparam int BIAS = 64;"])
def test_bias_wait_refuses_a_missing_or_doubled_parameter(text):
    with pytest.raises(startup.StartupError):
        startup.bias_wait_cycles(text)


def test_states_decode_the_four_bits_from_the_top():
    time = np.arange(4.0)
    values = np.array([0, 1, 2, 9])
    assert list(startup.states(bit_columns(time, values), VDD)) == [0, 1, 2, 9]


def test_states_refuse_a_missing_or_garbled_bit():
    time = np.arange(3.0)
    columns = bit_columns(time, np.array([0, 1, 2]))
    del columns["d_state0"]
    with pytest.raises(startup.StartupError):
        startup.states(columns, VDD)
    columns = bit_columns(time, np.array([0, 1, 2]))
    columns["d_state2"] = np.array([0.0, np.nan, 0.0])
    with pytest.raises(startup.StartupError):
        startup.states(columns, VDD)


def test_runs_idle_exit_and_bias_wait_end():
    time = np.arange(8.0)
    found = startup.runs(time, np.array([0, 0, 1, 1, 1, 2, 2, 3]))
    assert found == [(0.0, 0), (2.0, 1), (5.0, 2), (7.0, 3)]
    assert startup.left_idle(found) == 2.0
    assert startup.bias_wait_end(found) == 5.0


def test_a_run_that_stays_idle_or_in_bias_shows_neither():
    time = np.arange(5.0)
    idle = startup.runs(time, np.zeros(5, dtype=int))
    assert startup.left_idle(idle) is None and startup.bias_wait_end(idle) is None
    waiting = startup.runs(time, np.array([0, 1, 1, 1, 1]))
    assert startup.left_idle(waiting) == 1.0 and startup.bias_wait_end(waiting) is None


def test_a_bias_wait_cut_by_a_reset_does_not_count_as_ended():
    time = np.arange(6.0)
    found = startup.runs(time, np.array([0, 1, 0, 1, 5, 5]))
    assert startup.bias_wait_end(found) == 4.0
    assert startup.bias_wait_end(startup.runs(time, np.array([0, 1, 0, 0, 0, 0]))) is None


def test_runs_refuse_time_that_does_not_increase():
    with pytest.raises(startup.StartupError):
        startup.runs(np.array([0.0, 1.0, 1.0]), np.array([0, 1, 1]))


def test_a_running_clock_passes():
    time = np.linspace(0, 100 * PERIOD, 20001)
    check = startup.clock_check(time, square(time, PERIOD, 10 * PERIOD), VDD, PERIOD)
    assert check.runs
    assert check.period_s == pytest.approx(PERIOD, rel=1e-3)
    assert check.first_s == pytest.approx(10 * PERIOD, abs=PERIOD / 100)


def test_a_clock_at_twice_the_period_or_a_stuck_line_fails():
    time = np.linspace(0, 100 * PERIOD, 20001)
    assert not startup.clock_check(time, square(time, 2 * PERIOD, 0), VDD, PERIOD).runs
    assert not startup.clock_check(time, square(time, PERIOD / 2, 0), VDD, PERIOD).runs
    stuck = startup.clock_check(time, np.full_like(time, 1.151), VDD, PERIOD)
    assert not stuck.runs and np.isnan(stuck.first_s)


def test_a_small_swing_or_a_clock_that_stopped_early_fails():
    time = np.linspace(0, 100 * PERIOD, 20001)
    small = 0.4 + 0.4 * square(time, PERIOD, 0) / VDD
    assert not startup.clock_check(time, small, VDD, PERIOD).runs
    stopped = np.where(time < 50 * PERIOD, square(time, PERIOD, 0), 0.0)
    assert not startup.clock_check(time, stopped, VDD, PERIOD).runs


def test_clock_check_refuses_garbled_input():
    time = np.linspace(0, 10 * PERIOD, 101)
    with pytest.raises(startup.StartupError):
        startup.clock_check(time, np.zeros(50), VDD, PERIOD)
    with pytest.raises(startup.StartupError):
        startup.clock_check(time, np.full_like(time, np.nan), VDD, PERIOD)
    with pytest.raises(startup.StartupError):
        startup.clock_check(time, np.zeros_like(time), VDD, -PERIOD)


def test_the_logic_drives_en_through_a_kit_buffer():
    lines = stimulus.logic_lines(1.2, "loop_logic", watch_monitor=True)
    assert "xb_en en s_bias_en vbench 0 sg13g2_buf_1" in lines
    assert not any(line.split()[:3] == ["xb_en", "en", "s_high"] for line in lines)
    bridge = next(line for line in lines if line.startswith("a_out"))
    assert "s_bias_en" in bridge.split("] [")[1]
