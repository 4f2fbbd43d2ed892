from pathlib import Path

import numpy as np
import pytest

from model.measure import (MeasurementError, bandwidth_hz, crossing_times, cycle_charges, flag_cycle, lock_cycles,
                           lock_range, overshoot, parse_delay_table, phase_errors, phase_spacing_error,
                           settling_time, static_phase_error, step_bandwidth_hz, zero_charge_fit)

CASES = Path(__file__).parent / "cases"
PS = 1e-12


# crossings

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
POSITIVE = np.array([0.4, 1.2, 1.2, 0.2, 1.0])
NEGATIVE = np.full(5, 0.8)


def test_rising_crossings_interpolate():
    assert crossing_times(TIME, POSITIVE, NEGATIVE, "rising") == pytest.approx([0.5, 3.75])


def test_falling_crossings_interpolate():
    assert crossing_times(TIME, POSITIVE, NEGATIVE, "falling") == pytest.approx([2.4])


def test_swapped_inputs_give_the_other_edge():
    assert crossing_times(TIME, NEGATIVE, POSITIVE, "rising") == pytest.approx([2.4])


def test_sine_crossings_at_known_times():
    frequency = 600e6
    time = np.arange(0, 5 / frequency, 1 / (50 * frequency)) + 3e-12
    swing = 0.15 * np.sin(2 * np.pi * frequency * time)
    rising = crossing_times(time, 0.9 + swing, 0.9 - swing, "rising")
    assert rising * frequency == pytest.approx([1, 2, 3, 4], abs=2e-3)


def test_sample_on_the_level_counts_once():
    crossings = crossing_times([0, 1, 2], [-1, 0, 1], [0, 0, 0], "rising")
    assert crossings == pytest.approx([1.0])


@pytest.mark.parametrize("time, positive, negative", [
    ([], [], []),
    ([0, 1, 2], [0, 1], [0, 0]),
    ([0, 2, 1], [-1, 1, -1], [0, 0, 0]),
    ([0, 1, 2], [-1, np.nan, 1], [0, 0, 0]),
])
def test_crossings_reject_bad_waveforms(time, positive, negative):
    with pytest.raises(MeasurementError):
        crossing_times(time, positive, negative)


def test_crossings_reject_unknown_edge():
    with pytest.raises(MeasurementError):
        crossing_times(TIME, POSITIVE, NEGATIVE, "both")


# phase error

def test_late_feedback_is_positive():
    reference = np.arange(10) * 1000.0
    errors = phase_errors(reference, reference + np.arange(10) - 4)
    assert errors == pytest.approx(np.arange(10) - 4)


def test_early_feedback_is_negative_and_pairs_with_nearest():
    reference = np.arange(6) * 1000.0
    errors = phase_errors(reference, reference[1:] - 30)
    assert errors[1:] == pytest.approx(np.full(5, -30))
    assert np.isnan(errors[0])


def test_missing_feedback_edge_keeps_the_cycle_count():
    reference = np.arange(8) * 1000.0
    feedback = np.delete(reference + 20, 3)
    errors = phase_errors(reference, feedback)
    assert errors.size == 8
    assert np.isnan(errors[3])
    assert np.delete(errors, 3) == pytest.approx(np.full(7, 20))


@pytest.mark.parametrize("reference, feedback", [
    ([], [0.0, 1.0]),
    ([0.0, 1.0], []),
    ([0.0, 1.0, 0.5], [0.0, 1.0]),
])
def test_phase_errors_reject_bad_edges(reference, feedback):
    with pytest.raises(MeasurementError):
        phase_errors(reference, feedback)


# lock and static error

VDD = 1.2
VMID = np.full(10, 0.6)


def settled_run(lead, tail_count=80, level=2.0):
    tail = level + np.where(np.arange(tail_count) % 2, 1.0, -1.0)
    return np.concatenate([lead, tail]) * PS


def test_lock_counts_cycles_before_the_settled_tail():
    errors = settled_run([50, -40, 30, 25, -20, 15, 13, -12, 9, -7])
    assert lock_cycles(errors, VMID, VDD) == 8


def test_lock_tolerance_is_ten_picoseconds():
    inside = settled_run([60, 11.9, 11.95])
    outside = settled_run([60, 11.9, 12.1])
    assert lock_cycles(inside, VMID, VDD) == 1
    assert lock_cycles(outside, VMID, VDD) == 3


def test_late_excursion_restarts_the_count():
    errors = settled_run([40, 5], tail_count=120)
    errors[30] = -10 * PS
    assert lock_cycles(errors, VMID, VDD) == 31


def test_lock_needs_64_cycles_after_lock():
    with pytest.raises(MeasurementError):
        lock_cycles(settled_run([90] * 10, tail_count=63), VMID, VDD)
    assert lock_cycles(settled_run([90] * 10, tail_count=64), VMID, VDD) == 10


def test_lock_rejects_short_run_and_missing_cycles():
    with pytest.raises(MeasurementError):
        lock_cycles(np.zeros(40), VMID, VDD)
    errors = settled_run([30])
    errors[-5] = np.nan
    with pytest.raises(MeasurementError):
        lock_cycles(errors, VMID, VDD)


def drifting_run(total_ps, count=140):
    return settled_run([40, 20], tail_count=count) + np.linspace(0, total_ps, count + 2) * PS


def test_drifting_error_is_refused_in_both_directions():
    for total in (12.0, -12.0):
        errors = drifting_run(total)
        with pytest.raises(MeasurementError):
            lock_cycles(errors, VMID, VDD)
        with pytest.raises(MeasurementError):
            static_phase_error(errors, VMID, VDD)


def test_drift_limit_is_two_picoseconds_over_the_window():
    # the final 64 cycles carry 63/141 of the ramp, 1.7 and 2.2 ps
    assert static_phase_error(drifting_run(3.9), VMID, VDD) > 0
    with pytest.raises(MeasurementError):
        static_phase_error(drifting_run(5.0), VMID, VDD)


@pytest.mark.parametrize("vctl", [
    [0.6, 0.39, 0.6],
    [0.6, 0.81, 0.6],
    [0.6, np.nan],
    [],
])
def test_vctl_outside_the_window_is_refused(vctl):
    errors = settled_run([30])
    with pytest.raises(MeasurementError):
        lock_cycles(errors, vctl, VDD)
    with pytest.raises(MeasurementError):
        static_phase_error(errors, vctl, VDD)


def test_window_scales_with_the_supply():
    errors = settled_run([30])
    assert lock_cycles(errors, [0.39, 0.81], 1.2 * 0.39 / 0.4) == 1
    with pytest.raises(MeasurementError):
        lock_cycles(errors, [0.39, 0.81], 1.2)
    with pytest.raises(MeasurementError):
        lock_cycles(errors, [0.5, 0.7], -1.2)


def test_static_error_is_the_magnitude_of_the_final_mean():
    tail = np.where(np.arange(64) % 2, 5.0, -9.0)
    errors = np.concatenate([np.full(40, 100.0), tail]) * PS
    assert static_phase_error(errors, VMID, VDD) == pytest.approx(2 * PS)
    assert static_phase_error(-errors, VMID, VDD) == pytest.approx(2 * PS)


def test_static_error_rejects_short_run():
    with pytest.raises(MeasurementError):
        static_phase_error(np.zeros(63), VMID, VDD)


# lock flag

def test_flag_cycle_is_the_first_of_the_held_run():
    flag = np.r_[np.zeros(30), np.ones(5), np.zeros(2), np.ones(70)].astype(int)
    assert flag_cycle(flag) == 37
    assert flag_cycle(np.ones(64, dtype=int)) == 0


@pytest.mark.parametrize("flag", [
    np.r_[np.zeros(30), np.ones(63)],
    np.r_[np.ones(80), np.zeros(1)],
    np.r_[np.zeros(10), np.full(70, 2)],
    [],
])
def test_flag_not_held_or_garbled_is_refused(flag):
    with pytest.raises(MeasurementError):
        flag_cycle(np.asarray(flag))


# settling

def decay_run(step_index=100, count=400, size=40.0, ratio=0.8, base=2.0):
    cycles = np.arange(count, dtype=float)
    after = np.clip(cycles - step_index, 0, None)
    values = np.where(cycles >= step_index, base + size * ratio ** after, base)
    return cycles * 2.0, values


def test_disturbance_settles_at_known_time():
    time, values = decay_run()
    expected_cycles = 10 + (40 * 0.8 ** 10 - 4) / (40 * 0.8 ** 10 - 40 * 0.8 ** 11)
    assert settling_time(time, values, 200.0, VMID, VDD) == pytest.approx(2.0 * expected_cycles, abs=1e-9)


def test_negative_disturbance_settles_alike():
    time, values = decay_run(size=-40.0)
    positive_time, positive_values = decay_run()
    assert settling_time(time, values, 200.0, VMID, VDD) == pytest.approx(
        settling_time(positive_time, positive_values, 200.0, VMID, VDD))


def test_level_step_settles_like_the_disturbance():
    time, values = decay_run()
    level = np.where(time >= 200.0, 42.0 - values + 2.0, 2.0)
    assert settling_time(time, level, 200.0, VMID, VDD) == pytest.approx(
        settling_time(time, values, 200.0, VMID, VDD))


def test_slower_loop_settles_later():
    time, fast = decay_run(ratio=0.8)
    _, slow = decay_run(ratio=0.9)
    assert settling_time(time, slow, 200.0, VMID, VDD) > 1.9 * settling_time(time, fast, 200.0, VMID, VDD)


def test_settling_rejects_flat_short_and_unsettled_runs():
    time, values = decay_run()
    with pytest.raises(MeasurementError):
        settling_time(time, np.full(time.size, 3.0), 200.0, VMID, VDD)
    with pytest.raises(MeasurementError):
        settling_time(time, values, time[-10], VMID, VDD)
    ringing = values + np.where(np.arange(time.size) >= 350, 30.0 * (-1) ** np.arange(time.size), 0)
    with pytest.raises(MeasurementError):
        settling_time(time, ringing, 200.0, VMID, VDD)
    with pytest.raises(MeasurementError):
        settling_time([], [], 0.0, VMID, VDD)


def test_settling_refuses_a_slow_tail_in_either_direction():
    time, values = decay_run()
    for sign in (1, -1):
        tail = values + sign * np.clip(time - 200.0, 0, None) * 0.01
        with pytest.raises(MeasurementError):
            settling_time(time, tail, 200.0, VMID, VDD)


def test_settling_refuses_vctl_outside_the_window():
    time, values = decay_run()
    with pytest.raises(MeasurementError):
        settling_time(time, values, 200.0, [0.6, 0.85], VDD)
    with pytest.raises(MeasurementError):
        settling_time(time, values, 200.0, [0.35, 0.6], VDD)


# bandwidth

def test_bandwidth_of_a_known_decay():
    # a share of 0.16 per cycle settles to 10 % in 13.2 cycles, 15.3 MHz at 600 MHz
    cycles = np.log(0.1) / np.log(1 - 0.16)
    assert bandwidth_hz(cycles, 600e6) == pytest.approx(0.16 * 600e6 / (2 * np.pi))


def test_bandwidth_scales_with_the_reference_and_the_settling():
    assert bandwidth_hz(30.0, 600e6) == pytest.approx(2 * bandwidth_hz(30.0, 300e6))
    assert 1.9 < bandwidth_hz(30.0, 300e6) / bandwidth_hz(60.0, 300e6) < 2.1


@pytest.mark.parametrize("cycles, reference", [(0.0, 600e6), (-5.0, 600e6), (np.nan, 600e6), (20.0, 0.0),
                                               (20.0, np.inf)])
def test_bandwidth_rejects_garbled_input(cycles, reference):
    with pytest.raises(MeasurementError):
        bandwidth_hz(cycles, reference)


# correction bandwidth of a step

def first_order(gain, count=300, size=7.0, level=-3.0):
    return (level + size * (1 - gain) ** np.arange(count)) * PS


def first_order_corner(gain, reference_hz):
    return reference_hz * np.arctan(gain / (2 - gain)) / np.pi


@pytest.mark.parametrize("gain, reference", [(0.04, 300e6), (0.1, 600e6), (0.16, 600e6)])
def test_step_bandwidth_of_a_first_order_decay(gain, reference):
    assert step_bandwidth_hz(first_order(gain), reference, 16) == pytest.approx(
        first_order_corner(gain, reference), rel=0.01)


def test_step_bandwidth_catches_a_factor_of_two_in_the_gain():
    single = step_bandwidth_hz(first_order(0.05), 600e6, 16)
    double = step_bandwidth_hz(first_order(0.1), 600e6, 16)
    assert 1.9 < double / single < 2.1
    assert double == pytest.approx(first_order_corner(0.1, 600e6), rel=0.01)


def test_step_bandwidth_does_not_depend_on_the_sign_of_the_step():
    rising, falling = first_order(0.1, size=7.0), first_order(0.1, size=-7.0)
    assert step_bandwidth_hz(falling, 600e6, 16) == pytest.approx(step_bandwidth_hz(rising, 600e6, 16))


def test_step_bandwidth_catches_a_swapped_sign_of_the_decay():
    # e(n+1) = -0.9 e(n) is an overcorrecting loop with g = 1.9, far above g = 0.1
    ringing = 7.0 * (-0.9) ** np.arange(300) * PS
    assert step_bandwidth_hz(ringing, 600e6, 16) == pytest.approx(first_order_corner(1.9, 600e6), rel=0.01)
    assert step_bandwidth_hz(ringing, 600e6, 16) > 10 * step_bandwidth_hz(first_order(0.1), 600e6, 16)


def test_step_bandwidth_scales_with_the_reference():
    assert step_bandwidth_hz(first_order(0.1), 600e6, 16) == pytest.approx(
        2 * step_bandwidth_hz(first_order(0.1), 300e6, 16))


@pytest.mark.parametrize("lead", [[-1.0, 3.5], [3.5, -1.0]])
def test_step_bandwidth_starts_at_the_largest_deviation_in_either_order(lead):
    errors = np.concatenate([np.array(lead) * PS, first_order(0.1, level=0.0)])
    assert step_bandwidth_hz(errors, 600e6, 16) == pytest.approx(first_order_corner(0.1, 600e6), rel=0.01)


@pytest.mark.parametrize("lead", [[-9.0, 3.5], [3.5, 9.0]])
def test_step_bandwidth_takes_a_larger_earlier_deviation_in_either_order(lead):
    errors = np.concatenate([np.array(lead) * PS, first_order(0.1, level=0.0)])
    assert step_bandwidth_hz(errors, 600e6, 16) > 1.2 * first_order_corner(0.1, 600e6)


@pytest.mark.parametrize("errors, reference", [
    ([], 600e6),
    (first_order(0.1)[:10], 600e6),
    (np.append(first_order(0.1), np.nan), 600e6),
    (np.full(300, 2.0) * PS, 600e6),
    (first_order(0.1), 0.0),
    (first_order(0.1), np.nan),
])
def test_step_bandwidth_rejects_missing_or_garbled_input(errors, reference):
    with pytest.raises(MeasurementError):
        step_bandwidth_hz(errors, reference, 16)


def test_step_bandwidth_refuses_a_run_that_has_not_settled():
    with pytest.raises(MeasurementError):
        step_bandwidth_hz(first_order(0.01, count=150), 600e6, 16)
    slow_tail = first_order(0.1) + np.linspace(0, 4.0, 300) * PS
    with pytest.raises(MeasurementError):
        step_bandwidth_hz(slow_tail, 600e6, 16)
    ringing = first_order(0.1) + np.where(np.arange(300) >= 250, 1.5 * (-1.0) ** np.arange(300), 0) * PS
    with pytest.raises(MeasurementError):
        step_bandwidth_hz(ringing, 600e6, 16)


# lock range

SWEEP_V = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
WINDOW_V = (0.4, 0.8)


def band_table(centres_ps, gain=0.5, sweep=SWEEP_V):
    """Stage delays falling linearly with vctl, each band at its centre delay at 0.6 V."""
    return [(band, vctl, centre * (1 - gain * (vctl - 0.6)))
            for band, centre in enumerate(centres_ps) for vctl in sweep]


def mhz(delay_ps):
    return 1e6 / (8 * delay_ps)


def test_lock_range_of_three_bands_over_the_window():
    result = lock_range(band_table([360, 300, 250]), WINDOW_V, band_count=3)
    assert result.lowest_mhz == pytest.approx(mhz(396))
    assert result.highest_mhz == pytest.approx(mhz(225))
    assert result.lowest_mhz == pytest.approx(315.657, abs=1e-3)
    assert result.highest_mhz == pytest.approx(555.556, abs=1e-3)
    assert result.overlap_pct == pytest.approx(
        100 * (mhz(324) - mhz(330)) / (mhz(324) - mhz(396)))


def test_points_outside_the_window_do_not_count():
    points = band_table([360, 300, 250])
    points[0] = (0, 0.3, 2000.0)
    points[-1] = (2, 0.9, 20.0)
    assert lock_range(points, WINDOW_V, band_count=3) == lock_range(band_table([360, 300, 250]), WINDOW_V,
                                                                     band_count=3)


def test_window_ends_between_points_are_interpolated():
    result = lock_range(band_table([360, 300, 250]), (0.45, 0.75), band_count=3)
    assert result.lowest_mhz == pytest.approx(mhz(360 * 1.075))
    assert result.highest_mhz == pytest.approx(mhz(250 * 0.925))


def test_window_scales_with_the_supply():
    sweep = [1.14 / 3 + index * 1.14 / 18 for index in range(7)]
    window = (1.14 / 3, 2 * 1.14 / 3)
    result = lock_range(band_table([360, 300, 250], sweep=sweep), window, band_count=3)
    assert result.lowest_mhz == pytest.approx(mhz(360 * (1 + 0.5 * (0.6 - 0.38))))
    assert result.highest_mhz == pytest.approx(mhz(250 * (1 - 0.5 * (0.76 - 0.6))))


def test_least_overlap_found_in_either_pair():
    upper_pair = lock_range(band_table([360, 330, 280]), WINDOW_V, band_count=3)
    lower_pair = lock_range(band_table([360, 300, 280]), WINDOW_V, band_count=3)
    assert upper_pair.overlap_pct == pytest.approx(
        100 * (mhz(0.9 * 330) - mhz(1.1 * 280)) / (mhz(0.9 * 330) - mhz(1.1 * 330)))
    assert lower_pair.overlap_pct == pytest.approx(
        100 * (mhz(0.9 * 360) - mhz(1.1 * 300)) / (mhz(0.9 * 360) - mhz(1.1 * 360)))
    assert upper_pair.overlap_pct == pytest.approx(19.643, abs=1e-3)
    assert lower_pair.overlap_pct == pytest.approx(10.0)


def test_lowest_and_highest_found_at_either_end():
    forward = lock_range(band_table([360, 300, 250]), WINDOW_V, band_count=3)
    reversed_bands = lock_range(band_table([250, 300, 360]), WINDOW_V, band_count=3)
    assert reversed_bands == forward


def test_gap_between_bands_is_negative_overlap():
    result = lock_range(band_table([400, 300]), WINDOW_V, band_count=2)
    assert result.overlap_pct < 0


@pytest.mark.parametrize("window", [(0.8, 0.4), (0.6, 0.6), (0.2, 0.8), (0.4, 0.95), (np.nan, 0.8),
                                    (0.4,), "0.4 0.8", None])
def test_lock_range_rejects_a_swapped_or_uncovered_window(window):
    with pytest.raises(MeasurementError):
        lock_range(band_table([360, 300, 250]), window, band_count=3)


def garbled(index, row):
    points = band_table([360, 300, 250])
    points[index] = row
    return points


@pytest.mark.parametrize("points", [
    [],
    band_table([360, 300]),
    band_table([360, 300, 250, 200]),
    band_table([360, 300, 250], gain=0.0),
    band_table([360, 300, 250], sweep=(0.4, 0.8))[:-1],
    garbled(10, (1, 0.6, -300.0)),
    garbled(10, (1, 0.6, np.nan)),
    garbled(10, (1, 0.5, 300.0)),
    garbled(10, (5, 0.6, 300.0)),
    [row[:2] for row in band_table([360, 300, 250])],
])
def test_lock_range_rejects_incomplete_or_garbled_tables(points):
    with pytest.raises(MeasurementError):
        lock_range(points, WINDOW_V, band_count=3)


# bench printout

def synthetic_text():
    return (CASES / "delay_table_synthetic.txt").read_text()


def test_parser_reads_points_and_swings():
    table = parse_delay_table(synthetic_text())
    assert table.points.shape == (24, 3)
    assert table.swings.shape == (3, 2)
    assert table.points[4] == pytest.approx([1, 0.6, 406.566])
    assert table.swings[0] == pytest.approx([0.35, 263.961])


def test_parser_accepts_exponent_notation():
    text = "\n".join(f"point band={band} vctl={vctl} delay_ps=3.5e2"
                     for band in range(2) for vctl in ("3e-1", "0.9"))
    assert parse_delay_table(text, band_count=2).points[0] == pytest.approx([0, 0.3, 350])


@pytest.mark.parametrize("old, new", [
    ("delay_ps=406.566", "delay_ps=4O6.566"),
    ("delay_ps=406.566", "delay_ps="),
    ("point band=1 vctl=0.6", "point vctl=0.6 band=1"),
    ("point band=1 vctl=0.6", "pont band=1 vctl=0.6"),
    ("delay_ps=406.566", "delay_ps=406.566 extra=1"),
    ("delay_ps=406.566", "delay_ps=-406.566"),
    ("delay_ps=406.566", "delay_ps=nan"),
    ("swing vsw_drop=0.35", "swing vsw_drop=-0.35"),
    ("point band=1 vctl=0.6 delay_ps=406.566", "point band=9 vctl=0.6 delay_ps=406.566"),
    ("point band=1 vctl=0.6 delay_ps=406.566", "point band=1 vctl=0.3 delay_ps=406.566"),
    ("point band=1 vctl=0.6 delay_ps=406.566\n", ""),
    ("swing vsw_drop=0.40", "swing vsw_drop=0.35"),
])
def test_parser_rejects_garbled_or_missing_lines(old, new):
    text = synthetic_text()
    assert old in text
    with pytest.raises(MeasurementError):
        parse_delay_table(text.replace(old, new, 1))


def test_parser_rejects_a_missing_band():
    text = "\n".join(line for line in synthetic_text().splitlines() if "band=7" not in line)
    with pytest.raises(MeasurementError):
        parse_delay_table(text)


@pytest.mark.parametrize("text", ["", "\n\n", "# nothing measured\n",
                                  "swing vsw_drop=0.4 delay_ps=300\n"])
def test_parser_rejects_empty_input(text):
    with pytest.raises(MeasurementError):
        parse_delay_table(text)


# phase spacing

def eight_phases(period, offsets, cycles=6):
    return [np.array([cycle * period + (index * period / 8) + offsets[index] for cycle in range(cycles)])
            for index in range(8)]


def test_spacing_of_ideal_phases_is_zero():
    period = 1 / 600e6
    assert phase_spacing_error(eight_phases(period, [0.0] * 8), period) == pytest.approx(0.0, abs=1e-15)


def test_spacing_finds_one_late_phase_on_both_sides():
    period = 1 / 600e6
    offsets = [0.0] * 8
    offsets[3] = 5e-12
    assert phase_spacing_error(eight_phases(period, offsets), period) == pytest.approx(5e-12, rel=1e-6)


def test_spacing_picks_the_worst_in_either_order():
    period = 1 / 600e6
    first = [0.0, 2e-12, 0.0, 0.0, 0.0, -7e-12, 0.0, 0.0]
    second = [0.0, -7e-12, 0.0, 0.0, 0.0, 2e-12, 0.0, 0.0]
    assert phase_spacing_error(eight_phases(period, first), period) == pytest.approx(7e-12, rel=1e-6)
    assert phase_spacing_error(eight_phases(period, second), period) == pytest.approx(7e-12, rel=1e-6)


def test_spacing_catches_a_factor_of_two_in_the_period():
    period = 1 / 600e6
    assert phase_spacing_error(eight_phases(period, [0.0] * 8), 2 * period) == pytest.approx(period / 8, rel=1e-6)


@pytest.mark.parametrize("edges", [[], [np.array([1e-9, 2e-9])], [np.array([1e-9]), np.array([2e-9])]])
def test_spacing_rejects_missing_edges(edges):
    with pytest.raises(MeasurementError):
        phase_spacing_error(edges, 1e-9)


# charge per comparison

FC = 1e-15


def test_cycle_charges_of_a_staircase():
    time = np.arange(0, 5.01, 0.01)
    vctl = 0.6 + 0.01 * np.floor(time)
    charges = cycle_charges(time, vctl, [0.5, 1.5, 2.5, 3.5], 1.2e-12)
    assert charges == pytest.approx(np.full(3, 12 * FC))
    assert cycle_charges(time, vctl[::-1], [0.5, 1.5], 1.2e-12)[0] < 0


@pytest.mark.parametrize("boundaries, capacitance", [
    ([0.5, 6.0], 1.2e-12),
    ([1.5, 0.5], 1.2e-12),
    ([0.5], 1.2e-12),
    ([0.5, 1.5], 0.0),
    ([0.5, np.nan], 1.2e-12),
])
def test_cycle_charges_reject_bad_boundaries(boundaries, capacitance):
    time = np.linspace(0, 5, 51)
    with pytest.raises(MeasurementError):
        cycle_charges(time, np.full(51, 0.6), boundaries, capacitance)


def runs_about(zero_ps, slope_a, wobble_fc=0.0):
    """Errors of two runs from +30 and -30 ps that close in on zero_ps, and their charges."""
    plus = zero_ps + 30 * 0.93 ** np.arange(11)
    minus = zero_ps - 30 * 0.93 ** np.arange(11)
    errors = np.concatenate([plus, minus]) * PS
    wobble = wobble_fc * FC * np.where(np.arange(errors.size) % 2, 1, -1)
    return errors, slope_a * (errors - zero_ps * PS) + wobble


@pytest.mark.parametrize("zero_ps", [-12.0, 0.0, 17.0])
@pytest.mark.parametrize("slope_a", [175e-6, -175e-6])
def test_zero_charge_of_a_known_line(zero_ps, slope_a):
    errors, charges = runs_about(zero_ps, slope_a)
    fit = zero_charge_fit(errors, charges)
    assert fit.point == pytest.approx(zero_ps * PS, abs=0.01 * PS)
    assert fit.slope == pytest.approx(slope_a, rel=1e-6)
    assert fit.residual == pytest.approx(0, abs=1e-20)
    assert fit.count == 22


def test_zero_charge_does_not_depend_on_the_order_of_the_runs():
    errors, charges = runs_about(8.0, 175e-6, wobble_fc=0.05)
    first = zero_charge_fit(errors, charges)
    swapped = zero_charge_fit(np.roll(errors, 11), np.roll(charges, 11))
    assert swapped.point == pytest.approx(first.point)
    assert first.point == pytest.approx(8 * PS, abs=0.5 * PS)


def test_zero_charge_residual_is_the_rms_left_by_the_line():
    errors, charges = runs_about(0.0, 175e-6, wobble_fc=0.1)
    assert zero_charge_fit(errors, charges).residual == pytest.approx(0.1 * FC, rel=0.05)


def test_zero_charge_refuses_points_on_one_side():
    errors, charges = runs_about(0.0, 175e-6)
    plus = slice(0, 11)
    with pytest.raises(MeasurementError):
        zero_charge_fit(errors[plus], charges[plus])
    with pytest.raises(MeasurementError):
        zero_charge_fit(errors + 40 * PS, 175e-6 * (errors + 40 * PS))


def test_zero_charge_refuses_a_zero_outside_the_points():
    errors = np.array([1.0, 2.0, 3.0]) * PS
    with pytest.raises(MeasurementError):
        zero_charge_fit(errors, np.array([-1.0, 1.0, -1.0]) * FC + 10 * FC * (errors / PS - 8))


@pytest.mark.parametrize("values, charges", [
    ([1e-12, np.nan, -1e-12], [1e-15, 0, -1e-15]),
    ([1e-12, 0, -1e-12], [1e-15, np.inf, -1e-15]),
    ([1e-12, 0, -1e-12], [1e-15, -1e-15]),
    ([1e-12, -1e-12], [1e-15, -1e-15]),
    ([1e-12, 1e-12, 1e-12], [1e-15, 0, -1e-15]),
    ([], []),
])
def test_zero_charge_rejects_garbled_input(values, charges):
    with pytest.raises(MeasurementError):
        zero_charge_fit(values, charges)


# overshoot

def test_overshoot_of_a_known_ringing_step_in_both_directions():
    rising = np.concatenate([[0.0, 0.5, 1.2, 1.1, 0.97], np.ones(20)])
    assert overshoot(rising, 16) == pytest.approx(0.2)
    assert overshoot(2 - rising, 16) == pytest.approx(0.2)
    assert overshoot(3 * rising, 16) == pytest.approx(0.2)


def test_overshoot_of_a_decaying_error_counts_the_crossing_below_zero():
    decay = 40 * 0.8 ** np.arange(100)
    assert overshoot(decay, 16) == pytest.approx(0, abs=1e-3)
    ringing = 40 * (-0.5) ** np.arange(60)
    assert overshoot(ringing, 16) == pytest.approx(0.5)


@pytest.mark.parametrize("values, count", [
    (np.ones(30), 16),
    (np.arange(10.0), 16),
    (np.append(np.arange(30.0), np.nan), 16),
    (np.arange(30.0), 0),
])
def test_overshoot_rejects_flat_short_or_garbled_input(values, count):
    with pytest.raises(MeasurementError):
        overshoot(values, count)
