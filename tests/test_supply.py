import numpy as np
import pytest

from benches import supply

PERIOD = 1 / 600e6
RIPPLE_HZ = 50e6
CYCLES = 120
START = 0.3e-9 + 40 * PERIOD
STOP = START + 5 / RIPPLE_HZ
PS = 1e-12


def reference_edges():
    return 0.3e-9 + PERIOD * np.arange(CYCLES)


def strobe(reference, place, amplitude=0.0, drift=0.0, ripple_start=START):
    """Strobe edges at a fixed place, moved by a sine that starts at ripple_start and a slow drift."""
    since = np.clip(reference - ripple_start, 0, None)
    moved = amplitude * np.sin(2 * np.pi * RIPPLE_HZ * since) * (reference >= ripple_start)
    return reference + place + moved + drift * (reference - reference[0]) / (reference[-1] - reference[0])


def runs(rising_amplitude, falling_amplitude, drift=3 * PS, place=0.3 * PERIOD):
    reference = reference_edges()
    rippled = {"rising": strobe(reference, place, rising_amplitude, drift),
               "falling": strobe(reference, place + PERIOD / 2, falling_amplitude, drift)}
    quiet = {"rising": strobe(reference, place, 0.0, drift),
             "falling": strobe(reference, place + PERIOD / 2, 0.0, drift)}
    return (reference, rippled), (reference, quiet)


def test_sine_gives_twice_its_amplitude():
    found, worst = supply.strobe_jitter(*runs(2 * PS, 2 * PS), START, STOP, RIPPLE_HZ)
    assert found["rising"] == pytest.approx(4 * PS, abs=0.01 * PS)
    assert worst == pytest.approx(4 * PS, abs=0.01 * PS)


def test_drift_of_the_loop_cancels():
    found, worst = supply.strobe_jitter(*runs(0.0, 0.0, drift=25 * PS), START, STOP, RIPPLE_HZ)
    assert worst == pytest.approx(0.0, abs=1e-3 * PS)


def test_worst_edge_is_taken_in_both_orders():
    found, worst = supply.strobe_jitter(*runs(1 * PS, 3 * PS), START, STOP, RIPPLE_HZ)
    assert found["rising"] == pytest.approx(2 * PS, abs=0.01 * PS)
    assert found["falling"] == pytest.approx(6 * PS, abs=0.01 * PS)
    assert worst == pytest.approx(6 * PS, abs=0.01 * PS)
    _, worst = supply.strobe_jitter(*runs(3 * PS, 1 * PS), START, STOP, RIPPLE_HZ)
    assert worst == pytest.approx(6 * PS, abs=0.01 * PS)


def test_late_strobe_is_a_positive_displacement():
    reference = reference_edges()
    late = reference + 0.3 * PERIOD + 2 * PS * (reference >= START)
    _, moved = supply.displacement(reference, late, reference, reference + 0.3 * PERIOD, START, STOP)
    assert moved == pytest.approx(np.full(moved.size, 2 * PS), abs=1e-3 * PS)


def test_strobe_next_to_a_reference_edge_keeps_its_cycle():
    (reference, rippled), quiet = runs(2 * PS, 2 * PS, place=PERIOD - 1 * PS)
    found, _ = supply.strobe_jitter((reference, rippled), quiet, START, STOP, RIPPLE_HZ)
    assert found["rising"] == pytest.approx(4 * PS, abs=0.01 * PS)


def test_missing_strobe_edge_fails():
    (reference, rippled), quiet = runs(2 * PS, 2 * PS)
    rippled["rising"] = np.delete(rippled["rising"], 60)
    with pytest.raises(supply.JitterError):
        supply.strobe_jitter((reference, rippled), quiet, START, STOP, RIPPLE_HZ)


def test_window_outside_the_run_fails():
    with pytest.raises(supply.JitterError):
        supply.strobe_jitter(*runs(2 * PS, 2 * PS), 2 * CYCLES * PERIOD, 3 * CYCLES * PERIOD, RIPPLE_HZ)


def test_runs_with_other_reference_edges_fail():
    ripple_run, (reference, quiet) = runs(2 * PS, 2 * PS)
    with pytest.raises(supply.JitterError):
        supply.strobe_jitter(ripple_run, (reference + 0.1 * PERIOD, quiet), START, STOP, RIPPLE_HZ)


def test_garbled_edges_fail():
    (reference, rippled), quiet = runs(2 * PS, 2 * PS)
    rippled["falling"] = rippled["falling"].copy()
    rippled["falling"][50] = np.nan
    with pytest.raises(ValueError):
        supply.strobe_jitter((reference, rippled), quiet, START, STOP, RIPPLE_HZ)
    with pytest.raises(ValueError):
        supply.strobe_jitter((reference[::-1], rippled), quiet, START, STOP, RIPPLE_HZ)
    del rippled["falling"]
    with pytest.raises(supply.JitterError):
        supply.strobe_jitter((reference, rippled), quiet, START, STOP, RIPPLE_HZ)


def test_run_file_with_the_wrong_columns_fails(tmp_path):
    path = tmp_path / "ripple.dat"
    np.savetxt(path, np.zeros((200, 8)))
    with pytest.raises(supply.JitterError):
        supply.read_run(path, 1.2)
    with pytest.raises(FileNotFoundError):
        supply.read_run(tmp_path / "absent.dat", 1.2)


def test_run_file_gives_reference_and_both_strobe_edges(tmp_path):
    time = np.arange(0, 10 * PERIOD, PERIOD / 200)
    source = 0.3 * np.sign(np.sin(2 * np.pi * time / PERIOD - 0.1))
    strobe_wave = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (time - 0.25 * PERIOD) / PERIOD))
    columns = [time, source, time, strobe_wave, time, np.full_like(time, 0.6), time, np.full_like(time, 1.2)]
    for _ in supply.TAPS:
        columns += [time, source]
    np.savetxt(tmp_path / "run.dat", np.column_stack(columns))
    reference, edges, _, _, taps = supply.read_run(tmp_path / "run.dat", 1.2)
    assert taps["stage4"]["rising"] == pytest.approx(reference, abs=PERIOD / 100)
    assert np.diff(reference) == pytest.approx(np.full(reference.size - 1, PERIOD), rel=1e-2)
    assert edges["rising"].size >= 9 and edges["falling"].size >= 9
    assert (edges["rising"][0] - 0.25 * PERIOD) % PERIOD == pytest.approx(0, abs=PERIOD / 100)


def test_deck_puts_the_sine_in_series_with_the_supply_from_the_start():
    controls = supply.stimulus.Controls(1.2, ring=[(0, 0)], preset=[(0, 0)], rst=[(0, 1), (6.0, 0)], band=[(0, 5)])
    deck = supply.supply_deck(1e3 / 600, 1.2, controls, (0.01, 50e6), 200.0, "run.dat", 0.6123)
    assert "vsupply vip_dc 0 {vdd}" in deck
    assert "vripple vip vip_dc sin(0 0.01 5e+07 0 0 0)" in deck
    assert ".ic v(xtop.vctl)=0.6123" in deck
    assert ".tran 0.016667n 200n 0 0.016667n" in deck
    assert "xtop vip 0 " in deck


def test_half_step_doubles_the_points_a_cycle():
    controls = supply.stimulus.Controls(1.2, ring=[(0, 0)], preset=[(0, 0)], rst=[(0, 1)], band=[(0, 5)])
    deck = supply.supply_deck(1e3 / 600, 1.2, controls, (0.01, 50e6), 200.0, "run.dat", 0.6, steps=400)
    assert ".tran 0.0041667n 200n 0 0.0041667n" in deck


def test_steps_a_cycle_come_from_the_environment():
    assert supply.steps_per_cycle({}) == 100
    assert supply.steps_per_cycle({"SIGNOFF_STEPS_PER_CYCLE": "400"}) == 400
    assert supply.steps_per_cycle({"SIGNOFF_STEPS_PER_CYCLE": "400.0"}) == 400
    for text in ("fine", "10", "250.5", "nan"):
        with pytest.raises(ValueError):
            supply.steps_per_cycle({"SIGNOFF_STEPS_PER_CYCLE": text})


# fold by ripple phase

def sine_and_dither(amplitude, dither, periods=5):
    """Cycles, a 12-cycle sine through both of its peaks, and a seeded dither whose mean is zero
    at every ripple phase."""
    cycles = START + PERIOD * np.arange(12 * periods)
    sine = amplitude * np.sin(2 * np.pi * np.arange(cycles.size) / 12)
    noise = np.random.default_rng(7).uniform(-dither, dither, cycles.size).reshape(periods, 12)
    return cycles, sine, (noise - noise.mean(axis=0)).ravel()


def test_fold_gives_the_sine_through_a_cycle_by_cycle_dither():
    cycles, sine, dither = sine_and_dither(3 * PS, 5 * PS)
    assert np.ptp(sine + dither) > 12 * PS
    means = supply.ripple_fold(cycles, sine + dither, RIPPLE_HZ, START, STOP)
    assert means.size == 12
    assert supply.peak_to_peak(means) == pytest.approx(6 * PS, abs=0.01 * PS)
    assert means[3] == pytest.approx(3 * PS, abs=0.01 * PS)
    assert means[9] == pytest.approx(-3 * PS, abs=0.01 * PS)


def test_fold_uses_whole_ripple_periods_only():
    cycles = START + PERIOD * np.arange(70)
    values = np.where(np.arange(70) < 60, 0.0, 50 * PS)
    means = supply.ripple_fold(cycles, values, RIPPLE_HZ, START, cycles[-1])
    assert supply.peak_to_peak(means) == pytest.approx(0.0, abs=1e-3 * PS)


def test_strobe_jitter_folds_out_the_dither_of_one_run():
    (reference, rippled), quiet = runs(3 * PS, 3 * PS)
    _, _, dither = sine_and_dither(0.0, 5 * PS)
    window = (reference >= START) & (reference <= STOP)
    rippled["rising"] = rippled["rising"].copy()
    rippled["rising"][np.flatnonzero(window)[:60]] += dither
    found, _ = supply.strobe_jitter((reference, rippled), quiet, START, STOP, RIPPLE_HZ)
    assert found["rising"] == pytest.approx(6 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("ripple_hz", [47e6, 55e6, 52e6])
def test_wrong_ripple_frequency_fails(ripple_hz):
    cycles, sine, _ = sine_and_dither(3 * PS, 0.0)
    with pytest.raises(supply.JitterError):
        supply.ripple_fold(cycles, sine, ripple_hz, START, STOP)


def test_window_without_a_whole_ripple_period_fails():
    cycles, sine, _ = sine_and_dither(3 * PS, 0.0)
    with pytest.raises(supply.JitterError):
        supply.ripple_fold(cycles, sine, RIPPLE_HZ, START, START + 0.9 / RIPPLE_HZ)
    with pytest.raises(supply.JitterError):
        supply.strobe_jitter(*runs(2 * PS, 2 * PS), START, START + 0.9 / RIPPLE_HZ, RIPPLE_HZ)


def test_fold_with_a_missing_or_garbled_cycle_fails():
    cycles, sine, _ = sine_and_dither(3 * PS, 0.0)
    with pytest.raises(supply.JitterError):
        supply.ripple_fold(np.delete(cycles, 30), np.delete(sine, 30), RIPPLE_HZ, START, STOP)
    with pytest.raises(supply.JitterError):
        supply.ripple_fold(cycles, sine[:-1], RIPPLE_HZ, START, STOP)
    garbled = sine.copy()
    garbled[20] = np.nan
    with pytest.raises(ValueError):
        supply.ripple_fold(cycles, garbled, RIPPLE_HZ, START, STOP)
    with pytest.raises(ValueError):
        supply.ripple_fold(cycles[::-1], sine, RIPPLE_HZ, START, STOP)


def test_runs_of_unequal_length_fail():
    (reference, rippled), (quiet_reference, quiet) = runs(2 * PS, 2 * PS)
    short = quiet_reference[quiet_reference < STOP - 10 * PERIOD]
    quiet = {edge: values[: short.size] for edge, values in quiet.items()}
    with pytest.raises(supply.JitterError):
        supply.strobe_jitter((reference, rippled), (short, quiet), START, STOP, RIPPLE_HZ)


def test_truncation_tolerance_comes_from_the_environment():
    assert supply.truncation_tolerance({}) == 1.0
    assert supply.truncation_tolerance({"SIGNOFF_TRTOL": "7"}) == 7.0
    for text in ("tight", "0", "-1", "8", "nan"):
        with pytest.raises(ValueError):
            supply.truncation_tolerance({"SIGNOFF_TRTOL": text})
    deck = supply.supply_deck(1e3 / 600, 1.2, supply.stimulus.Controls(1.2, ring=[(0, 0)], preset=[(0, 0)],
                                                                       rst=[(0, 1), (5, 0)], band=[(0, 5)]),
                              (0.01, 50e6), 200.0, "run.dat", 0.6, steps=100, truncation_tolerance=1.0)
    assert ".option method=trap trtol=1" in deck
