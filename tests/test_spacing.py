import numpy as np
import pytest

from benches import spacing
from model import measure

PERIOD = 1 / 600e6
STEP = 1e-12


def differential(time, edges):
    """A square wave from -1 with 20 ps linear edges at the given times, rising first."""
    corners_t, corners_v = [time[0]], [-1.0]
    for index, edge in enumerate(edges):
        before, after = (-1.0, 1.0) if index % 2 == 0 else (1.0, -1.0)
        corners_t += [edge - 10e-12, edge + 10e-12]
        corners_v += [before, after]
    return np.interp(time, corners_t, corners_v)


def line_trace(rising_offsets=(0, 0, 0, 0), falling_offsets=(0, 0, 0, 0), cycles=spacing.SETTLE_CYCLES + 4):
    """Line input and four stages at k T/8, each stage edge moved by its own offset."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, STEP)
    start = 0.2 * PERIOD
    trace = {"time": time}
    line = [start + k * PERIOD / 2 for k in range(2 * cycles)]
    trace["line"] = differential(time, line)
    for index, stage in enumerate(spacing.STAGES):
        edges = [edge + (index + 1) * PERIOD / 8 + (rising_offsets[index] if k % 2 == 0 else falling_offsets[index])
                 for k, edge in enumerate(line)]
        trace[stage] = differential(time, edges)
    return trace


def edges_of(trace):
    return spacing.window_edges(trace, PERIOD)


# lock error

def test_ideal_line_has_no_lock_error():
    assert spacing.lock_error(edges_of(line_trace()), PERIOD) == pytest.approx(0, abs=0.05e-12)


def test_late_stage_four_falling_edge_is_a_long_line():
    edges = edges_of(line_trace(falling_offsets=(0, 0, 0, 6e-12)))
    assert spacing.lock_error(edges, PERIOD) == pytest.approx(6e-12, abs=0.05e-12)


def test_rising_edge_of_stage_four_does_not_move_the_lock():
    edges = edges_of(line_trace(rising_offsets=(0, 0, 0, -9e-12)))
    assert spacing.lock_error(edges, PERIOD) == pytest.approx(0, abs=0.05e-12)


def test_lock_error_fails_without_stage_four_edges():
    edges = edges_of(line_trace())
    edges["s4", "falling"] = edges["s4", "falling"][:1]
    with pytest.raises(measure.MeasurementError):
        spacing.lock_error(edges, PERIOD)


# phase errors and spacing

def test_each_edge_gets_its_own_error():
    edges = edges_of(line_trace(rising_offsets=(3e-12, 0, -2e-12, 0), falling_offsets=(0, 5e-12, 0, 1e-12)))
    errors = spacing.phase_errors(edges, PERIOD)
    assert errors["s1", "rising"] == pytest.approx(3e-12, abs=0.05e-12)
    assert errors["s3", "rising"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert errors["s2", "falling"] == pytest.approx(5e-12, abs=0.05e-12)
    assert errors["s4", "falling"] == pytest.approx(1e-12, abs=0.05e-12)
    assert errors["s1", "falling"] == pytest.approx(0, abs=0.05e-12)


def test_spacing_is_the_worst_adjacent_departure():
    edges = edges_of(line_trace(rising_offsets=(0, 4e-12, 0, 0)))
    assert spacing.spacing_error(edges, PERIOD) == pytest.approx(4e-12, abs=0.05e-12)
    edges = edges_of(line_trace(falling_offsets=(0, 0, -7e-12, 0)))
    assert spacing.spacing_error(edges, PERIOD) == pytest.approx(7e-12, abs=0.05e-12)


def test_equal_line_has_no_spacing_error():
    assert spacing.spacing_error(edges_of(line_trace()), PERIOD) == pytest.approx(0, abs=0.05e-12)


def test_spacing_at_twice_the_period_is_far_off():
    edges = edges_of(line_trace())
    assert spacing.spacing_error(edges, 2 * PERIOD) > 50e-12


def test_flat_stage_fails():
    trace = line_trace()
    trace["s2"] = np.ones_like(trace["time"])
    with pytest.raises(measure.MeasurementError):
        spacing.phase_errors(edges_of(trace), PERIOD)


def test_garbled_time_fails():
    trace = line_trace()
    trace["time"] = trace["time"][::-1].copy()
    with pytest.raises(measure.MeasurementError):
        edges_of(trace)


# search

def test_first_step_shortens_a_long_line():
    assert spacing.next_vctl([(0.6, 24e-12)]) == pytest.approx(0.65)
    assert spacing.next_vctl([(0.6, -24e-12)]) == pytest.approx(0.55)
    assert spacing.next_vctl([(0.6, 300e-12)]) == pytest.approx(0.6 + spacing.FIRST_STEP_LIMIT_V)
    assert spacing.next_vctl([(0.6, -300e-12)]) == pytest.approx(0.6 - spacing.FIRST_STEP_LIMIT_V)


def test_secant_lands_on_a_straight_line():
    def error(vctl):
        return (0.57 - vctl) * 0.7e-9
    points = [(0.6, error(0.6)), (0.63, error(0.63))]
    assert spacing.next_vctl(points) == pytest.approx(0.57)
    assert spacing.next_vctl(points[::-1]) == pytest.approx(0.57)


def test_search_refuses_a_rising_or_flat_error():
    with pytest.raises(spacing.SearchError):
        spacing.next_vctl([(0.6, 1e-12), (0.63, 2e-12)])
    with pytest.raises(spacing.SearchError):
        spacing.next_vctl([(0.6, 1e-12), (0.63, 1e-12)])
    with pytest.raises(spacing.SearchError):
        spacing.next_vctl([])


CLOSE = 50e-12


@pytest.mark.parametrize("errors, expected", [
    ({4: 90e-12}, 5),
    ({4: -90e-12}, 3),
    ({4: 30e-12}, None),
    ({4: -49e-12}, None),
    ({4: 90e-12, 5: -60e-12}, None),
    ({4: 200e-12, 5: 110e-12, 6: 60e-12}, 7),
    ({6: 80e-12, 7: -70e-12}, None),
    ({7: 80e-12}, None),
    ({0: -80e-12}, None),
    ({4: -60e-12, 3: 92e-12}, None),
])
def test_band_steps_toward_the_period(errors, expected):
    assert spacing.pick_band(errors, CLOSE) == expected


def test_deck_forces_vctl_and_holds_the_detector():
    deck = spacing.line_deck(1e3 / 600, 1.2, 5, 0.5828, "run.dat")
    assert "vforce xtop.vctl 0 0.582800" in deck
    assert deck.index("vforce") > deck.index(".option method=trap")
    assert deck.count("vforce") == 1
