import dataclasses

import numpy as np
import pytest

from benches import model_bench, model_decks
from model import parameters
from model.edge import Line, LoopParameters, sampled_bandwidth_hz
from model.parameters import ParameterError

def comparison_log(up_ua, down_ua, lock_ps=0.0, skew_ps=1.5, rates_mhz=parameters.CHARGE_RATES_MHZ,
                   vctl_points=parameters.CHARGE_VCTL_V):
    """Comparison lines of an ideal detector: up_ua and down_ua times the detector error less lock_ps,
    the detector error being skew_ps after the source offset."""
    lines = []
    for rate in rates_mhz:
        for vctl in vctl_points:
            for offset in parameters.CHARGE_OFFSETS_PS:
                error = offset + skew_ps - lock_ps
                charge = 1e-3 * (up_ua * max(error, 0) - down_ua * max(-error, 0))
                lines.append(f"comparison rate_mhz={rate} vctl={vctl:g} offset_ps={offset:g} "
                             f"detector_ps={offset + skew_ps:.4f} charge_fc={charge:.6f}")
    return lines


def detector_log(near_ps=40, lead_ps=0, pulses="pulses up_ps=104 down_ps=96"):
    offsets = sorted(set(parameters.NEAR_OFFSETS_PS) | {0})
    return "\n".join([f"charge vctl=0.6 offset_ps={offset} charge_fc=0 lead={int(offset > lead_ps)} "
                       f"near={int(abs(offset) < near_ps)}" for offset in offsets] + [pulses])


# detector

def test_charge_table_recovers_known_currents_and_skew():
    lines = comparison_log(50.0, 40.0, lock_ps=6.0)
    found = parameters.charge_table(["\n".join(lines[:100]), "\n".join(lines[100:])])
    assert found["up"] == pytest.approx([50.0] * 3, rel=1e-4)
    assert found["down"] == pytest.approx([40.0] * 3, rel=1e-4)
    assert found["rates_hz"] == [300e6, 600e6]
    assert np.shape(found["charge_fc"]) == (2, 3, len(parameters.CHARGE_OFFSETS_PS))
    # the table is on the detector error, 1.5 ps after the source offset
    row = dict(zip(parameters.CHARGE_OFFSETS_PS, found["charge_fc"][1][1]))
    assert row[60] == pytest.approx(1e-3 * 50 * 54, rel=1e-4)
    assert row[-60] == pytest.approx(-1e-3 * 40 * 66, rel=1e-4)
    assert row[-5.0] == pytest.approx(-1e-3 * 40 * 11.0, rel=1e-4)
    # beyond the outermost error measured the end slope continues
    assert row[300] == pytest.approx(1e-3 * 50 * 294, rel=1e-4)


def test_charge_table_keeps_each_rate_and_catches_exchanged_up_and_down():
    lines = comparison_log(40.0, 50.0, rates_mhz=(300,)) + comparison_log(80.0, 100.0, rates_mhz=(600,))
    found = parameters.charge_table(["\n".join(lines)])
    assert found["up"][0] == pytest.approx(60.0, rel=1e-4) and found["down"][0] == pytest.approx(75.0, rel=1e-4)
    offsets = list(parameters.CHARGE_OFFSETS_PS)
    assert found["charge_fc"][0][2][offsets.index(20)] == pytest.approx(1e-3 * 40 * 20, rel=1e-4)
    assert found["charge_fc"][1][2][offsets.index(20)] == pytest.approx(1e-3 * 80 * 20, rel=1e-4)


def test_charge_table_refuses_missing_garbled_and_repeated_points():
    lines = comparison_log(50.0, 40.0)
    with pytest.raises(ParameterError):
        parameters.charge_table(["\n".join(lines[:-1])])
    with pytest.raises(ParameterError):
        parameters.charge_table(["\n".join(lines + lines[-1:])])
    with pytest.raises(ParameterError):
        parameters.charge_table(["\n".join(lines[:-1] + [lines[-1].replace("charge_fc=", "charge_fc=nan")])])
    with pytest.raises(ParameterError):
        parameters.charge_table(["\n".join(lines[:-1] + [lines[-1].replace("detector_ps=", "detector_ps=-")])])
    with pytest.raises(ParameterError):
        parameters.charge_table(["\n".join(line for line in lines if "rate_mhz=600 vctl=0.8" not in line)])
    with pytest.raises(ParameterError):
        parameters.charge_table([])


def test_charge_table_pump_current_is_fitted_over_every_point_beyond_20_ps():
    lines = comparison_log(50.0, 40.0, skew_ps=0.0)
    # one point beyond the near window measured 1 fC high moves the fit a little, not the sign
    raised = [line.replace("offset_ps=120 detector_ps=120.0000 charge_fc=6.000000",
                           "offset_ps=120 detector_ps=120.0000 charge_fc=7.000000") for line in lines]
    assert raised != lines
    found = parameters.charge_table(["\n".join(raised)])
    errors = np.array([offset for offset in parameters.CHARGE_OFFSETS_PS if offset >= 20])
    charges = 1e-3 * 50.0 * errors + np.where(errors == 120, 1.0, 0.0)
    assert found["up"][0] == pytest.approx(1e3 * np.polyfit(errors, charges, 1)[0], rel=1e-4)
    assert found["down"][0] == pytest.approx(40.0, rel=1e-4)


def test_converter_paths_from_the_line_deck():
    assert parameters.converter_paths_s("line band=4\npaths reference_ps=112.5 feedback_ps=118.25\n") == (
        pytest.approx(112.5e-12), pytest.approx(118.25e-12))
    for garbled in ("", "paths reference_ps=112.5\n", "paths reference_ps=112.5 feedback_ps=-3\n",
                    "paths reference_ps=112.5 feedback_ps=118\npaths reference_ps=112.5 feedback_ps=118\n"):
        with pytest.raises(ParameterError):
            parameters.converter_paths_s(garbled)


def replayed_times_ps(body, source, value):
    """Times of a replayed pwl source at which it takes value, one a cycle."""
    lines = body.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(source + " "))
    times = []
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        moment, level = line[2:].rstrip(")").split()
        if abs(float(level) - value) < 1e-9:
            times.append(float(moment.rstrip("p")))
    return np.array(times)


def synthetic_edges(skew_s=2e-12):
    wave = (np.arange(model_decks.REPLAY_POINTS) * 1e-3).tolist()
    return model_decks.LineEdges(linp=wave, linn=wave[::-1], s4p=wave, s4n=wave[::-1], skew_s=skew_s,
                                 band=4, vctl=0.6, delay_s=833e-12)


def test_comparison_deck_holds_each_error_before_it_is_measured():
    title, body = model_decks.comparison_deck(600, 0.4, synthetic_edges(), (-10.0, -7.5, 20.0))
    assert not any(name in body for name in ("HOLD_V", "PERIOD_NS", "_WAVE"))
    # the reference edge lies a quarter of the recorded period into each replayed period
    edge_value = model_decks.REPLAY_POINTS // 4 * 1e-3
    reference = replayed_times_ps(body, "vlinp", edge_value)
    feedback = replayed_times_ps(body, "vs4p", edge_value)
    period = 1e6 / 600
    assert reference == pytest.approx(1000 + period * np.arange(14))
    # three cycles ahead of the release, four comparisons at the start and after a jump, two for a
    # grid step, each shifted back by the recorded skew of the feedback edge
    assert feedback - reference == pytest.approx(np.array([-10] * 7 + [-7.5] * 2 + [20] * 5) - 2.0)
    assert ".param per=1.66666666667n" in body and "v0=0.4" in body
    cycles = [1000 + value for value in (6, 8, 12, 0)]
    assert "compose cycles values " + " ".join(f"{value:.12g}" for value in cycles) in body
    assert "xcref vdd 0 linp linn ref refb cml2cmos" in body and "xcfb vdd 0 s4n s4p fb fbb cml2cmos" in body


def test_replayed_wave_keeps_time_rising_where_the_shift_falls_and_rises():
    wave = np.sin(2 * np.pi * np.arange(model_decks.REPLAY_POINTS) / model_decks.REPLAY_POINTS)
    text = model_decks.replayed_wave(wave, 1000.0, [0.0, -300.0, 300.0, 0.0])
    times = [float(line[2:].split()[0].rstrip("p")) for line in text.splitlines()[1:]]
    assert text.startswith("pwl(0 ") and text.endswith(")")
    assert np.all(np.diff(times) > 0) and times[0] >= 0


def test_recorded_edges_take_the_last_full_period(tmp_path):
    period, vdd = 2e-9, 1.2
    time = np.linspace(0, 10 * period, 20001)
    phase = 2 * np.pi * time / period
    linp = 0.8 + 0.2 * np.sin(phase)
    square = np.where(np.sin(phase) > 0, vdd, 0.0)
    delayed = np.where(np.sin(phase - 2 * np.pi * 5e-12 / period) > 0, vdd, 0.0)
    columns = [linp, 1.6 - linp, linp, 1.6 - linp, square, delayed]
    np.savetxt(tmp_path / "edges.dat", np.column_stack([value for column in columns for value in (time, column)]))
    found = model_decks.recorded_edges(tmp_path / "edges.dat", period, vdd, 4, 0.6, 1e-9)
    assert found.skew_s == pytest.approx(5e-12, abs=2e-12)
    assert len(found.linp) == model_decks.REPLAY_POINTS
    # a quarter period before the reference edge the sine is at its trough
    assert found.linp[0] == pytest.approx(0.6, abs=1e-3)
    np.savetxt(tmp_path / "short.dat", np.column_stack([time, linp]))
    with pytest.raises(ParameterError):
        model_decks.recorded_edges(tmp_path / "short.dat", period, vdd, 4, 0.6, 1e-9)


def test_lock_point_takes_the_band_nearest_vmid():
    guide = Line(LoopParameters.nominal())
    band, vctl = model_decks.lock_point(guide, 1 / 600e6)
    others = [abs(guide.lock_vctl(other, 1 / 1.2e9) - 0.6) for other in range(8)]
    assert abs(vctl - 0.6) == pytest.approx(min(others))
    assert guide.line_delay_s(band, vctl) == pytest.approx(1 / 1.2e9, rel=1e-6)
    # a corner's line 20 % slower than the guide needs a faster band
    slower, _ = model_decks.lock_point(guide, 1 / 600e6, scale=1.2)
    assert slower > band
    with pytest.raises(ParameterError):
        model_decks.lock_point(guide, 1 / 600e6, scale=100)


def test_detector_figures_read_the_sweep():
    found = parameters.detector_figures(detector_log(near_ps=35, lead_ps=5))
    assert found["reset_s"] == pytest.approx(100e-12)
    assert found["near_s"] == pytest.approx(30e-12)
    assert found["lead_s"] == pytest.approx(10e-12)


def test_detector_figures_refuse_a_missing_point():
    lines = detector_log().splitlines()
    with pytest.raises(ParameterError):
        parameters.detector_figures("\n".join(lines[1:]))
    with pytest.raises(ParameterError):
        parameters.detector_figures("\n".join(lines[:-1]))


def test_near_window_between_accepted_and_refused():
    offsets = np.array([-60, -40, -20, 20, 40, 60])
    assert parameters.near_window_s(offsets, np.array([0, 1, 1, 1, 1, 0])) == pytest.approx(50e-12)
    assert parameters.near_window_s(offsets, np.array([0, 0, 1, 1, 0, 0])) == pytest.approx(30e-12)
    assert parameters.near_window_s(offsets, np.array([0, 0, 0, 0, 0, 0])) == 0.0
    assert parameters.near_window_s(offsets, np.array([1, 1, 1, 1, 1, 1])) == pytest.approx(60e-12)
    with pytest.raises(ParameterError):
        parameters.near_window_s(offsets, np.array([1, 0, 0, 0, 0, 1]))
    with pytest.raises(ParameterError):
        parameters.near_window_s(offsets, np.array([1, 1, 0, 1, 0, 0]))


def test_lead_threshold_in_both_signs():
    offsets = np.array([-30, -10, 10, 30, 60])
    assert parameters.lead_threshold_s(offsets, np.array([0, 0, 1, 1, 1])) == pytest.approx(0.0)
    assert parameters.lead_threshold_s(offsets, np.array([0, 0, 0, 1, 1])) == pytest.approx(20e-12)
    assert parameters.lead_threshold_s(offsets, np.array([0, 1, 1, 1, 1])) == pytest.approx(-20e-12)
    assert parameters.lead_threshold_s(offsets[::-1], np.array([1, 1, 1, 0, 0])) == pytest.approx(0.0)
    assert parameters.lead_threshold_s(offsets, np.array([0, 0, 0, 0, 0])) == pytest.approx(60e-12)
    with pytest.raises(ParameterError):
        parameters.lead_threshold_s(offsets, np.array([1, 1, 0, 0, 0]))
    with pytest.raises(ParameterError):
        parameters.lead_threshold_s(offsets, np.array([0, 1, 0, 1, 1]))


# logs

def test_tail_table_reads_every_band():
    points = (0.4, 0.6, 0.8)
    log = "\n".join(f"tail band={band} vctl={vctl} current_ua={10 * band + vctl + 1}" for band in range(8) for vctl in points)
    table = parameters.tail_table(log, points)
    assert table[7, 2] == pytest.approx(71.8)
    with pytest.raises(ParameterError):
        parameters.tail_table("\n".join(log.splitlines()[:-1]), points)


def test_records_of_one_field_and_of_several():
    log = "ring ring_mhz=336.85\nline band=4 vctl=0.6 delay_ps=998.2 current_ua=73.5\n"
    assert parameters.records(log, "ring", ("ring_mhz",)) == [(336.85,)]
    assert parameters.records(log, "line", ("band", "vctl", "delay_ps", "current_ua")) == [(4.0, 0.6, 998.2, 73.5)]
    assert parameters.records("ring ring_mhz=fail\n", "ring", ("ring_mhz",)) == []


def test_figures_read_one_name_a_line():
    assert parameters.figures("swing_v = 4.0e-01\nvmid_v = 6.0e-01\n") == {"swing_v": 0.4, "vmid_v": 0.6}


def test_deck_lists_are_shifted_and_padded():
    title, body = model_decks.deck_file("model_pfd.sp", {"OFFSETS": (-20, 0, 20), "VCTLS": (0.6,)})
    assert "compose offsets values 980 1000 1020 1000" in body
    assert "compose vctls values 1000.6 1000" in body
    assert title.startswith("detector and pump")


# bench figures

def cases_and_results(first_cycles, second_cycles):
    cases = [{"name": "a", "group": "preset", "key": "300", "mode": "preset", "fref_mhz": 300, "limit": 5000,
              "expect": "lock"},
             {"name": "b", "group": "preset", "key": "600", "mode": "preset", "fref_mhz": 600, "limit": 5000,
              "expect": "lock"},
             {"name": "c", "group": "search", "key": "300", "mode": "search", "fref_mhz": 300, "limit": 9000,
              "expect": "lock"},
             {"name": "d", "group": "outside", "mode": "preset", "fref_mhz": 700, "limit": 4000,
              "expect": "cal_fail"}]
    results = {"a": {"lock_cycles": first_cycles, "band": 1, "cal_fail": 0, "false_lock": 0},
               "b": {"lock_cycles": second_cycles, "band": 5, "cal_fail": 0, "false_lock": 0},
               "c": {"lock_cycles": 700, "band": 3, "cal_fail": 0, "false_lock": 1},
               "d": {"lock_cycles": None, "band": 0, "cal_fail": 0, "false_lock": 0}}
    return cases, results


@pytest.mark.parametrize("first, second", [(150, 180), (180, 150)])
def test_judge_takes_the_worst_lock_in_both_orders(first, second):
    figures, _ = model_bench.judge(*cases_and_results(first, second))
    assert figures["preset_lock_cycles"] == 180
    assert figures["search_lock_cycles"] == 700
    # band 1 against 3 at 300 MHz, and 600 MHz has no search, which counts as the whole range
    assert figures["preset_band_error"] == 8
    assert figures["false_locks"] == 1
    assert figures["range_misses"] == 1


@pytest.mark.parametrize("lock_cycles, false_lock, failures, false_locks", [
    (900, 0, 0, 1), (None, 0, 1, 1), (900, 1, 0, 2), (None, 1, 1, 2)])
def test_judge_wants_a_harmonic_start_to_end_in_lock(lock_cycles, false_lock, failures, false_locks):
    cases, results = cases_and_results(150, 180)
    cases.append({"name": "h", "group": "start", "mode": "preset", "fref_mhz": 600, "limit": 6000,
                  "expect": "lock"})
    results["h"] = {"lock_cycles": lock_cycles, "band": 6, "cal_fail": 0, "false_lock": false_lock}
    figures, _ = model_bench.judge(cases, results)
    assert figures["start_failures"] == failures
    assert figures["false_locks"] == false_locks
    assert figures["preset_lock_cycles"] == 180


def test_judge_counts_no_lock_at_all_as_a_band_error():
    cases, results = cases_and_results(150, 180)
    for name in ("a", "b", "c"):
        results[name]["lock_cycles"] = None
    figures, _ = model_bench.judge(cases, results)
    assert figures["preset_band_error"] == 8
    assert figures["preset_lock_cycles"] == 5000 and figures["search_lock_cycles"] == 9000


def test_judge_counts_a_case_that_did_not_lock_as_its_limit():
    cases, results = cases_and_results(150, 180)
    results["b"] = {"error": "HarnessError: unknown output"}
    results["d"]["cal_fail"] = 1
    figures, lines = model_bench.judge(cases, results)
    assert figures["preset_lock_cycles"] == 5000
    assert figures["range_misses"] == 0
    assert any("HarnessError" in line for line in lines)


def test_slope_points_cover_the_range_and_window():
    nominal = LoopParameters.nominal()
    points = model_bench.slope_points(nominal)
    rates = [point[0] for point in points]
    assert min(rates) >= 299e6 and max(rates) <= 601e6
    assert all(nominal.vctl_low_v <= point[2] <= nominal.vctl_high_v for point in points)
    worst = max(points, key=lambda point: point[3])
    # g f / 2 pi with g = I K_DL / C, K_DL = (T/2) dlnD/dvctl, about 2 to 6 MHz at the nominal 50 uA
    assert 1.5e6 < worst[3] < 8e6


# line memory and residual

def rate_rows(slope, curvature, points=((1, 0.6, 1500.0), (5, 0.6, 800.0)), ratios=parameters.RATE_RATIOS):
    """Delays of a line with a known memory, over periods about a known lock delay."""
    rows = []
    for band, vctl, locked in points:
        for ratio in ratios:
            x = np.log(ratio)
            rows.append((band, vctl, 2 * locked * ratio, locked * np.exp(slope * x + curvature * x * x)))
    return rows


def test_memory_fit_recovers_known_coefficients():
    slope, curvature, span, error, left_out = parameters.memory_fit(rate_rows(0.37, -0.18))
    assert left_out == []
    assert slope == pytest.approx(0.37, abs=1e-3)
    assert curvature == pytest.approx(-0.18, abs=2e-3)
    assert span == pytest.approx([0.6, 1.8], rel=1e-3)
    assert error < 1e-3
    assert parameters.memory_fit(rate_rows(0.2, 0.0))[0] == pytest.approx(0.2, abs=1e-3)


def test_memory_fit_refuses_a_sweep_that_misses_its_lock():
    with pytest.raises(ParameterError):
        parameters.memory_fit(rate_rows(0.37, -0.18, ratios=(1.2, 1.4, 1.8)))
    # one sweep that misses is left out and named, while the other still gives the fit
    missed = [row for row in rate_rows(0.37, -0.18, points=((1, 0.6, 1500.0),), ratios=(1.2, 1.4, 1.8))]
    slope, curvature, _, _, left_out = parameters.memory_fit(
        missed + rate_rows(0.37, -0.18, points=((5, 0.6, 800.0),)))
    assert left_out == ["band 1 at 0.6 V"]
    assert slope == pytest.approx(0.37, abs=1e-3) and curvature == pytest.approx(-0.18, abs=2e-3)
    with pytest.raises(ParameterError):
        parameters.memory_fit(rate_rows(0.37, -0.18)[:2])


def test_delay_residuals_of_a_known_line():
    nominal = dataclasses.replace(LoopParameters.nominal(), memory_slope=0.37, memory_curvature=-0.18)
    line = Line(nominal)
    rows = []
    for band in range(8):
        for vctl in parameters.RESIDUAL_VCTL_V:
            locked = 1.1 * line.line_delay_s(band, vctl) if band == 3 else line.line_delay_s(band, vctl)
            period = 1.3 * 2 * locked
            rows.append((band, vctl, 1e12 * period, 1e12 * locked * nominal.memory(1.3)))
    table = parameters.delay_residuals(rows, nominal)
    count = len(parameters.RESIDUAL_VCTL_V)
    assert table[3] == pytest.approx([1.1] * count, rel=1e-6)
    assert table[[0, 1, 2, 4, 5, 6, 7]] == pytest.approx(np.ones((7, count)), rel=1e-6)
    with pytest.raises(ParameterError):
        parameters.delay_residuals(rows[:-1], nominal)


def test_vctl_capacitance_is_the_mean_of_the_window():
    log = "\n".join(f"vctl_load vctl={vctl} capacitance_pf={value}" for vctl, value in ((0.4, 1.2), (0.6, 1.3), (0.8, 1.4)))
    assert parameters.vctl_capacitance_f(log) == pytest.approx(1.3e-12)
    with pytest.raises(ParameterError):
        parameters.vctl_capacitance_f("\n".join(log.splitlines()[:2]))
    with pytest.raises(ParameterError):
        parameters.vctl_capacitance_f(log.replace("1.3", "1300"))


def test_slope_points_of_a_known_loop():
    # a detector of 100 uA per unit error and no memory: g = 100 uA |dD/dvctl| / C at each point
    offsets = np.array([-300, -120, -60, -30, -10, 0, 10, 30, 60, 120, 300]) * 1e-12
    linear = dataclasses.replace(LoopParameters.nominal(), charge_offsets_s=list(offsets),
                                 charge_fc=[list(1e9 * 100.0 * offsets)] * 3)
    points = model_bench.slope_points(linear)
    line = Line(linear)
    for rate, band, vctl, bandwidth in points[::7]:
        gain = 100e-6 * abs(line.delay_gain_s_per_v(band, vctl, 1 / rate)) / linear.loop_capacitance_f
        assert bandwidth == pytest.approx(sampled_bandwidth_hz(gain, rate), rel=1e-3)
        assert gain * rate / (2 * np.pi) < bandwidth < 1.25 * gain * rate / (2 * np.pi)
    doubled = dataclasses.replace(linear, loop_capacitance_f=2 * linear.loop_capacitance_f)
    highest = max(point[3] for point in points)
    assert max(point[3] for point in model_bench.slope_points(doubled)) == pytest.approx(highest / 2, rel=0.05)
    remembering = dataclasses.replace(linear, memory_slope=0.4, memory_curvature=0.0)
    assert max(point[3] for point in model_bench.slope_points(remembering)) == pytest.approx(0.6 * highest, rel=0.05)


def test_only_the_charge_decks_may_lose_their_edge_measures():
    log = "charge vctl=0.4 period_ps=900 error_ps=fail\nError: measure  tf  when(WHEN) : out of interval\n"
    assert model_decks.unexpected_error(log, "charge") is None
    assert model_decks.unexpected_error(log, "model_line0") is not None
    assert model_decks.unexpected_error(log.replace(" tf ", " qk "), "charge") is not None
    assert model_decks.unexpected_error("Error: unknown subckt pfd\n", "charge") is not None
