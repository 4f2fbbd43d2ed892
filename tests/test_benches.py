import numpy as np
import pytest

from benches import dline, loop, spice, stimulus
from model import measure

PERIOD = 1 / 600e6


def differential(time, edges):
    """A square wave from -1 with 20 ps linear edges at the given times, rising first."""
    corners_t, corners_v = [time[0]], [-1.0]
    for index, edge in enumerate(edges):
        before, after = (-1.0, 1.0) if index % 2 == 0 else (1.0, -1.0)
        corners_t += [edge - 10e-12, edge + 10e-12]
        corners_v += [before, after]
    return np.interp(time, corners_t, corners_v)


def line_and_stage(late_rising, late_falling, cycles=12):
    time = np.arange(0, cycles * PERIOD, 1e-12)
    line_edges = [k * PERIOD / 2 + 0.1e-9 for k in range(2 * cycles - 2)]
    stage_edges = [edge + PERIOD / 2 + (late_rising if index % 2 == 0 else late_falling)
                   for index, edge in enumerate(line_edges)]
    return time, differential(time, line_edges), differential(time, stage_edges)


def test_stage_errors_give_each_edge_its_own_offset():
    time, line, stage = line_and_stage(12e-12, -7e-12)
    edges = loop.stage_edges(time, line, stage, PERIOD)
    rising = edges["rising"][1]
    falling = edges["falling"][1]
    assert np.nanmedian(rising) == pytest.approx(12e-12, abs=0.5e-12)
    assert np.nanmedian(falling) == pytest.approx(-7e-12, abs=0.5e-12)


def test_stage_errors_catch_a_swapped_sign():
    time, line, stage = line_and_stage(-12e-12, 7e-12)
    edges = loop.stage_edges(time, line, stage, PERIOD)
    assert np.nanmedian(edges["rising"][1]) == pytest.approx(-12e-12, abs=0.5e-12)
    assert np.nanmedian(edges["falling"][1]) == pytest.approx(7e-12, abs=0.5e-12)


def test_stage_errors_catch_a_factor_of_two_in_the_period():
    time, line, stage = line_and_stage(0.0, 0.0)
    edges = loop.stage_edges(time, line, stage, 2 * PERIOD)
    assert np.all(np.isnan(edges["rising"][1]) | (np.abs(edges["rising"][1]) > 100e-12))


def test_stage_errors_reject_a_flat_line():
    time = np.arange(0, 10 * PERIOD, 1e-12)
    with pytest.raises(measure.MeasurementError):
        loop.stage_edges(time, np.ones_like(time), np.ones_like(time), PERIOD)


@pytest.mark.parametrize("code, even, odd, steered", [
    (0, 0, 0, 0), (5, 0, 0, 5), (16, 1, 0, 16), (21, 1, 0, 11), (32, 1, 1, 0), (127, 0, 3, 1)])
def test_interpolator_lines(code, even, odd, steered):
    levels = stimulus.interpolator_lines(code)
    assert [index for index in range(4) if levels[f"sela{index}"]] == [even]
    assert [index for index in range(4) if levels[f"selb{index}"]] == [odd]
    assert sum(levels[f"w{index}"] for index in range(16)) == steered
    assert all(levels[f"w{index}"] >= levels[f"w{index + 1}"] for index in range(15))


def test_control_steps_make_a_pwl_with_band_bits():
    text = stimulus._pwl([(0, 5), (10, 2)], 1.2, bit=0)
    assert text.startswith("pwl(0.000000e+00 1.2 ")
    assert text.endswith("1.005000e-08 0)")


def test_log_values_are_read_and_failed_measures_raise():
    log = "ip_current = -1.25e-03\nsomething else\nlock = 4\n"
    assert spice.values(log) == {"ip_current": -1.25e-3, "lock": 4.0}
    with pytest.raises(spice.SimulationError):
        spice.values("meas tran tx when v(a)=0 rise=1 failed!\n")
    assert spice.values("meas tran tx when v(a)=0 rise=1 failed!\n", allowed_failures=["tx"]) == {}


def test_log_values_on_consecutive_lines_are_all_read():
    log = "first = 1\nsecond = 2.5e-12 s\nthird = -3\n"
    assert spice.values(log) == {"first": 1.0, "second": 2.5e-12, "third": -3.0}


def test_run_needs_the_header_and_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.environment_files()


def test_run_rejects_a_missing_header_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(spice.SimulationError):
        spice.environment_files()


def test_stage_points_quarter_the_line_delay_and_pair_currents():
    table = measure.parse_delay_table("\n".join(
        f"point band={band} vctl={vctl} delay_ps={1000 - 100 * band - 200 * vctl}"
        for band in range(8) for vctl in (0.3, 0.9)))
    tails = [(str(band), str(vctl), str(40 + 10 * band + 20 * vctl), "0.39") for band in range(8) for vctl in (0.3, 0.9)]
    text = dline.stage_points(table, tails, [(5, 0.35, 900.0, 70.0, 0.3497)])
    rows = [line for line in text.splitlines() if line]
    assert rows[0] == "stage band=0 current_ua=46.000 swing_v=0.3900 delay_ps=235.000"
    assert rows[-1] == "stage band=5 current_ua=70.000 swing_v=0.3497 delay_ps=225.000"


def test_stage_points_need_a_current_for_every_point():
    table = measure.parse_delay_table("\n".join(
        f"point band={band} vctl={vctl} delay_ps=500" for band in range(8) for vctl in (0.3, 0.9)))
    with pytest.raises(measure.MeasurementError):
        dline.stage_points(table, [("0", "0.3", "40", "0.4")], [])


def stage_trace(offset_s2):
    time = np.arange(0, 12 * PERIOD, 1e-12)
    trace = {"time": time}
    for index, stage in enumerate(("s1", "s2", "s3", "s4"), start=1):
        shift = index * PERIOD / 8 + (offset_s2 if stage == "s2" else 0.0)
        edges = [0.1e-9 + shift + k * PERIOD / 2 for k in range(22)]
        trace[stage] = differential(time, edges)
    return trace


def test_phase_spacing_finds_a_late_stage():
    trace = stage_trace(4e-12)
    assert loop.phase_spacing(trace, 2e-9, 18e-9, PERIOD) == pytest.approx(4e-12, abs=0.3e-12)
    assert loop.phase_spacing(stage_trace(0.0), 2e-9, 18e-9, PERIOD) == pytest.approx(0.0, abs=0.3e-12)


def test_phase_spacing_fails_on_an_empty_window():
    with pytest.raises(measure.MeasurementError):
        loop.phase_spacing(stage_trace(0.0), 30e-9, 40e-9, PERIOD)



def period_step_trace(share, gain, step_cycle=60, cycles=200, late=-20e-12):
    """Line input at PERIOD and then at (1 + share) PERIOD, and a last stage whose delay corrects
    a share gain of its error against the half period every cycle."""
    line_edges, stage_edges = [], []
    start, delay = 0.1e-9, PERIOD / 2 + late
    for cycle in range(cycles):
        period = PERIOD if cycle < step_cycle else (1 + share) * PERIOD
        for half in (0, 1):
            edge = start + half * period / 2
            line_edges.append(edge)
            stage_edges.append(edge + delay)
        delay -= gain * (delay - period / 2 - late)
        start += period
    time = np.arange(0, start + PERIOD, 2e-12)
    step = 0.1e-9 + step_cycle * PERIOD
    return time, differential(time, line_edges), differential(time, stage_edges), step


@pytest.mark.parametrize("share", [0.05, -0.05])
def test_period_step_settling_of_a_known_loop(share):
    gain = 0.2
    time, line, stage, step = period_step_trace(share, gain)
    vctl = np.full_like(time, 0.6)
    cycles = loop.step_settling_cycles(time, line, stage, vctl, step, (1 + share) * PERIOD, 1.2)
    # the error of the first new cycle is the whole step, and 0.8^n falls below 0.1 after 10.3 cycles
    assert cycles == pytest.approx(1 + np.log(0.1) / np.log(1 - gain), abs=0.3)
    slow = loop.step_settling_cycles(*period_step_trace(share, gain / 2)[:3], vctl, step, (1 + share) * PERIOD, 1.2)
    assert slow > 1.8 * cycles


def test_period_step_settling_refuses_a_run_that_does_not_settle_or_leaves_the_window():
    time, line, stage, step = period_step_trace(0.05, 0.01)
    with pytest.raises(measure.MeasurementError):
        loop.step_settling_cycles(time, line, stage, np.full_like(time, 0.6), step, 1.05 * PERIOD, 1.2)
    time, line, stage, step = period_step_trace(0.05, 0.2)
    with pytest.raises(measure.MeasurementError):
        loop.step_settling_cycles(time, line, stage, np.full_like(time, 0.85), step, 1.05 * PERIOD, 1.2)


def test_stepped_clock_changes_its_period_at_the_given_cycle():
    lines = [line for line in stimulus.clock_lines(3.0, step=(3.5, 2, 12.0)) if line.startswith("vclk")]
    assert [line.split()[0] for line in lines] == ["vclkp", "vclkn"]
    values = lines[0][lines[0].index("pwl(") + 4:-1].replace("n", "").split()
    times = np.array(values[0::2], dtype=float)
    levels = np.array(values[1::2], dtype=float)
    rising = times[1:][(np.diff(levels) > 0)]
    assert np.diff(rising) == pytest.approx([3.0, 3.0, 3.5])
    negative = lines[1][lines[1].index("pwl(") + 4:-1].replace("n", "").split()
    assert float(negative[1]) + float(values[1]) == pytest.approx(1.8)


def test_clock_without_a_step_is_one_pulse_source_a_side():
    lines = stimulus.clock_lines(3.0)
    assert [line.split()[0] for line in lines if line.startswith("vclk")] == ["vclkp", "vclkn"]
    assert all("pulse(" in line and line.endswith(" 3.0n)") for line in lines if line.startswith("vclk"))
