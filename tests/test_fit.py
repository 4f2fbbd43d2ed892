import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model.fit import (FitError, LoadHalfFit, fit_load_halves, fit_stage_delay, fitted_band_delay_ps, gate_term_ohm,
                       fitted_delay_ps, main, parse_gate_report, parse_stage_points, ring_frequency_hz,
                       stage_delay_from_frequency_s, stage_delay_ps, sublinearity)

CASES = Path(__file__).parent / "cases"
CURRENTS_UA = np.array([60, 75, 90, 110, 130, 155, 180, 200], dtype=float)
SWINGS_V = np.array([0.3, 0.4, 0.5])


def synthetic_points(capacitance_ff, resistance_ohm, offset_ps=0.0, noise=0.0, charge_fc=0.0):
    current, swing = (grid.ravel() for grid in np.meshgrid(CURRENTS_UA, SWINGS_V))
    delay = stage_delay_ps(current, swing, capacitance_ff, resistance_ohm, offset_ps, charge_fc)
    delay *= 1 + noise * np.random.default_rng(5).standard_normal(delay.size)
    return np.column_stack([current, swing, delay])


# equations

def test_delay_by_hand():
    assert stage_delay_ps(100, 0.4, 80, 0) == pytest.approx(320.0)
    assert stage_delay_ps(100, 0.4, 80, 250) == pytest.approx(320.0 / 0.9375)
    assert stage_delay_ps(100, 0.4, 80, 250, offset_ps=5) == pytest.approx(320.0 / 0.9375 + 5)
    assert stage_delay_ps(100, 0.4, 80, 0, charge_fc=8) == pytest.approx(400.0)
    assert stage_delay_ps(100, 0.4, 80, 250, charge_fc=8) == pytest.approx(400.0 / 0.9375)


def test_ring_frequency_is_one_over_two_n_delay():
    assert ring_frequency_hz(200e-12, 5) == pytest.approx(500e6)
    assert stage_delay_from_frequency_s(600e6, 4) == pytest.approx(208.333e-12, rel=1e-5)


def test_delay_rejects_exchanged_current_and_swing():
    with pytest.raises(FitError):
        stage_delay_ps(0.4, 100, 80, 250)


def test_delay_rejects_resistance_beyond_the_swing():
    with pytest.raises(FitError):
        stage_delay_ps(100, 0.4, 80, 5000)


# fit on known curves

@pytest.mark.parametrize("capacitance_ff, resistance_ohm", [(82, 310), (60, 600), (110, 120)])
def test_fit_returns_known_parameters(capacitance_ff, resistance_ohm):
    fit = fit_stage_delay(synthetic_points(capacitance_ff, resistance_ohm))
    assert fit.capacitance_ff == pytest.approx(capacitance_ff, rel=0.01)
    assert fit.resistance_ohm == pytest.approx(resistance_ohm, rel=0.01)
    assert not fit.offset_used
    assert fit.rms_error_pct < 1e-6


def test_fit_with_noise_stays_within_one_percent():
    fit = fit_stage_delay(synthetic_points(82, 310, noise=0.002))
    assert fit.capacitance_ff == pytest.approx(82, rel=0.01)
    assert fit.resistance_ohm == pytest.approx(310, rel=0.01)
    assert 0.1 < fit.rms_error_pct < 0.3
    assert fit.rms_error_pct < fit.worst_error_pct < 1.0


def test_fit_catches_a_factor_of_two_in_capacitance():
    single = fit_stage_delay(synthetic_points(80, 300))
    double = fit_stage_delay(synthetic_points(160, 300))
    assert double.capacitance_ff == pytest.approx(160, rel=0.01)
    assert double.capacitance_ff / single.capacitance_ff == pytest.approx(2, rel=0.01)
    assert double.resistance_ohm == pytest.approx(300, rel=0.01)


def test_fit_without_gate_resistance():
    fit = fit_stage_delay(synthetic_points(82, 0))
    assert fit.capacitance_ff == pytest.approx(82, rel=0.01)
    assert fit.resistance_ohm < 1


def test_large_offset_is_fitted_and_reported():
    fit = fit_stage_delay(synthetic_points(82, 310, offset_ps=40))
    assert fit.offset_used
    assert fit.offset_ps == pytest.approx(40, abs=0.5)
    assert fit.capacitance_ff == pytest.approx(82, rel=0.01)
    assert fit.resistance_ohm == pytest.approx(310, rel=0.01)


def test_small_offset_is_taken_up_by_the_resistance():
    fit = fit_stage_delay(synthetic_points(82, 310, offset_ps=6))
    assert not fit.offset_used
    assert fit.resistance_ohm > 320
    assert fit.worst_error_pct < 0.5


def test_fit_rejects_exchanged_columns():
    points = synthetic_points(82, 310)
    with pytest.raises(FitError):
        fit_stage_delay(points[:, [1, 0, 2]])


@pytest.mark.parametrize("points", [
    [],
    [[100, 0.4, 300]],
    [[100, 0.4, 300], [120, 0.4, 260]],
    [[100, 0.4, 300], [120, 0.4, 260], [-140, 0.4, 230]],
    [[100, 0.4, 300], [120, 0.4, 260], [140, 0.4, -230]],
    [[100, 0.4, 300], [120, 0.4, np.nan], [140, 0.4, 230]],
    [[100, 0.4, 300], [100, 0.4, 301], [100, 0.4, 299]],
    [[100, 0.4], [120, 0.4], [140, 0.4]],
])
def test_fit_rejects_missing_or_bad_points(points):
    with pytest.raises(FitError):
        fit_stage_delay(points)


# charge form

@pytest.mark.parametrize("capacitance_ff, resistance_ohm, charge_fc", [(21, 900, 7), (22, 1200, 5.5), (40, 300, 2)])
def test_charge_form_returns_known_parameters(capacitance_ff, resistance_ohm, charge_fc):
    fit = fit_stage_delay(synthetic_points(capacitance_ff, resistance_ohm, charge_fc=charge_fc), charge=True)
    assert fit.capacitance_ff == pytest.approx(capacitance_ff, rel=0.01)
    assert fit.resistance_ohm == pytest.approx(resistance_ohm, rel=0.01)
    assert fit.charge_fc == pytest.approx(charge_fc, rel=0.01)
    assert not fit.offset_used
    assert fit.rms_error_pct < 1e-6


def test_charge_form_catches_a_factor_of_two_in_the_charge():
    single = fit_stage_delay(synthetic_points(21, 900, charge_fc=4), charge=True)
    double = fit_stage_delay(synthetic_points(21, 900, charge_fc=8), charge=True)
    assert double.charge_fc / single.charge_fc == pytest.approx(2, rel=0.01)
    assert double.capacitance_ff == pytest.approx(21, rel=0.01)


def test_charge_form_follows_the_weak_swing_dependence():
    points = synthetic_points(21, 900, charge_fc=7)
    plain = fit_stage_delay(points, allow_offset=False)
    charged = fit_stage_delay(points, charge=True)
    assert plain.rms_error_pct > 3
    assert fitted_delay_ps(charged, 100, 0.5) / fitted_delay_ps(charged, 100, 0.3) == pytest.approx(
        stage_delay_ps(100, 0.5, 21, 900, charge_fc=7) / stage_delay_ps(100, 0.3, 21, 900, charge_fc=7))


def test_charge_form_needs_two_swings():
    points = synthetic_points(21, 900, charge_fc=7)
    with pytest.raises(FitError):
        fit_stage_delay(points[points[:, 1] == 0.4], charge=True)


def test_fit_without_charge_reports_zero_charge():
    assert fit_stage_delay(synthetic_points(82, 310)).charge_fc == 0.0


# load halves

LOWER = (21.0, 1800.0, 5.5)
UPPER = (22.0, 900.0, 7.0)


def half_points(noise=0.0):
    points = parse_stage_points((CASES / "stage_points_halves_fit.txt").read_text(), with_bands=True)
    if noise:
        points[0][:, 2] *= 1 + noise * np.random.default_rng(7).standard_normal(points[0].shape[0])
    return points


def test_halves_case_file_fits_to_its_parameters():
    points, bands = half_points()
    assert points.shape == (24, 3)
    fit = fit_load_halves(points, bands)
    for half, (capacitance_ff, resistance_ohm, charge_fc) in ((fit.lower, LOWER), (fit.upper, UPPER)):
        assert half.capacitance_ff == pytest.approx(capacitance_ff, rel=0.01)
        assert half.resistance_ohm == pytest.approx(resistance_ohm, rel=0.01)
        assert half.charge_fc == pytest.approx(charge_fc, rel=0.01)
    assert fit.rms_error_pct < 1e-4


def test_halves_fit_beats_one_fit_across_the_switch():
    points, bands = half_points()
    assert fit_stage_delay(points, charge=True).rms_error_pct > 2
    assert fit_load_halves(points, bands).rms_error_pct < 1e-4


def test_halves_with_noise_report_rms_and_worst():
    points, bands = half_points(noise=0.003)
    fit = fit_load_halves(points, bands)
    assert 0.1 < fit.rms_error_pct < 0.5
    assert fit.rms_error_pct < fit.worst_error_pct < 1.2
    assert fit.worst_error_pct == pytest.approx(max(fit.lower.worst_error_pct, fit.upper.worst_error_pct))


def test_band_picks_its_own_half_on_either_side_of_the_switch():
    fit = fit_load_halves(*half_points())
    below, above = fitted_band_delay_ps(fit, [3, 4], [60, 60], [0.4, 0.4])
    assert below == pytest.approx(stage_delay_ps(60, 0.4, *LOWER[:2], charge_fc=LOWER[2]), rel=1e-4)
    assert above == pytest.approx(stage_delay_ps(60, 0.4, *UPPER[:2], charge_fc=UPPER[2]), rel=1e-4)
    assert below / above > 1.03
    assert fitted_band_delay_ps(fit, 7, 150, 0.4) == pytest.approx(
        stage_delay_ps(150, 0.4, *UPPER[:2], charge_fc=UPPER[2]), rel=1e-4)


def test_halves_fit_survives_a_round_trip_through_a_dict():
    fit = fit_load_halves(*half_points())
    assert LoadHalfFit.from_dict(dataclasses.asdict(fit)) == fit


@pytest.mark.parametrize("change", ["upper only", "lower only", "short", "fraction", "negative"])
def test_halves_reject_missing_or_bad_bands(change):
    points, bands = half_points()
    bands = bands.astype(float)
    if change == "upper only":
        bands = np.full(bands.size, 5.0)
    elif change == "lower only":
        bands = np.full(bands.size, 1.0)
    elif change == "short":
        bands = bands[:-1]
    elif change == "fraction":
        bands[3] = 2.5
    else:
        bands[3] = -1.0
    with pytest.raises(FitError):
        fit_load_halves(points, bands)


# sublinear frequency against current

def test_sublinear_ratio_by_hand():
    points = synthetic_points(80, 300)
    ratio = sublinearity(points, fit_stage_delay(points), swing_v=0.4)
    expected = (200 * (1 - 200e-6 * 300 / 0.4)) / (60 * (1 - 60e-6 * 300 / 0.4))
    assert ratio.current_ratio == pytest.approx(200 / 60)
    assert ratio.measured_frequency_ratio == pytest.approx(expected)
    assert ratio.fitted_frequency_ratio == pytest.approx(expected, rel=1e-6)
    assert ratio.measured_frequency_ratio < ratio.current_ratio


def test_sublinear_ratio_defaults_to_nominal_swing():
    points = synthetic_points(80, 300)
    assert sublinearity(points, fit_stage_delay(points)).swing_v == pytest.approx(0.4)


def test_sublinear_ratio_needs_two_currents():
    points = synthetic_points(80, 300)
    with pytest.raises(FitError):
        sublinearity(points, fit_stage_delay(points), swing_v=0.35)


# bench printout

def test_stage_points_file_fits_to_its_parameters():
    points = parse_stage_points((CASES / "stage_points_synthetic.txt").read_text())
    assert points.shape == (18, 3)
    fit = fit_stage_delay(points)
    assert fit.capacitance_ff == pytest.approx(80, rel=0.01)
    assert fit.resistance_ohm == pytest.approx(300, rel=0.01)


def test_stage_parser_reads_bands_where_asked():
    text = "stage band=3 current_ua=60 swing_v=0.4 delay_ps=400\nstage band=4 current_ua=60 swing_v=0.4 delay_ps=380\n"
    points, bands = parse_stage_points(text, with_bands=True)
    assert bands.tolist() == [3, 4]
    assert points[1] == pytest.approx([60, 0.4, 380])
    assert parse_stage_points(text).shape == (2, 3)


@pytest.mark.parametrize("text", [
    "stage current_ua=60 swing_v=0.4 delay_ps=400\n",
    "stage band=3 current_ua=60 swing_v=0.4 delay_ps=400\nstage current_ua=60 swing_v=0.4 delay_ps=380\n",
    "stage band=x current_ua=60 swing_v=0.4 delay_ps=400\n",
    "stage band=-3 current_ua=60 swing_v=0.4 delay_ps=400\n",
    "stage current_ua=60 band=3 swing_v=0.4 delay_ps=400\n",
])
def test_stage_parser_with_bands_rejects_lines_without_a_band(text):
    with pytest.raises(FitError):
        parse_stage_points(text, with_bands=True)


@pytest.mark.parametrize("text", [
    "",
    "# no points\n",
    "stage current_ua=100 swing_v=0.4\n",
    "stage current_ua=100 swing_v=0.4 delay_ps=3OO\n",
    "stage swing_v=0.4 current_ua=100 delay_ps=300\n",
    "point band=0 vctl=0.3 delay_ps=300\n",
])
def test_stage_parser_rejects_garbled_or_empty_input(text):
    with pytest.raises(FitError):
        parse_stage_points(text)


def test_command_prints_the_report(capsys):
    assert main([str(CASES / "stage_points_synthetic.txt")]) == 0
    report = capsys.readouterr().out
    assert "capacitance_ff = 80.000" in report
    assert "gate_resistance_ohm = 300.0" in report
    assert "offset_ps = not used" in report


def test_command_prints_the_halves_report(capsys):
    assert main(["--halves", str(CASES / "stage_points_halves_fit.txt")]) == 0
    report = capsys.readouterr().out
    assert "lower_capacitance_ff = 21.000" in report
    assert "upper_gate_resistance_ohm = 900.0" in report
    assert "upper_charge_fc = 7.0000" in report


def test_gate_term_by_hand():
    # N = 4, I_frac = 0.2: K = share (2 - 4 (1/2 - 1/pi)) + 8 sqrt(2) 0.2 / pi
    no_share = 8 * np.sqrt(2) * 0.2 / np.pi
    assert gate_term_ohm(10.0, 4, 0.0) == pytest.approx(10 * no_share)
    assert gate_term_ohm(10.0, 4, 1.0) == pytest.approx(10 * (2 - 4 * (0.5 - 1 / np.pi) + no_share))
    assert gate_term_ohm(20.0, 4, 0.5) == pytest.approx(2 * gate_term_ohm(10.0, 4, 0.5))


@pytest.mark.parametrize("arguments", [(-1.0, 4, 0.5), (10.0, 0, 0.5), (10.0, 4, 1.5)])
def test_gate_term_rejects_impossible_inputs(arguments):
    with pytest.raises(FitError):
        gate_term_ohm(*arguments)


def test_gate_report_is_read_by_group():
    text = ("group=pair fingers=4 finger_um=4 length_um=0.26 ends=1 sheet_ohm=7.5 gate_ohm=9.6\n"
            "group=tail fingers=18 finger_um=1 length_um=0.5 ends=2 sheet_ohm=7.5 gate_ohm=0.07\n")
    groups = parse_gate_report(text)
    assert groups["pair"]["gate_ohm"] == 9.6
    assert groups["tail"]["fingers"] == 18


@pytest.mark.parametrize("text", ["", "group=pair fingers=4\n", "fingers=4 gate_ohm=3\n",
                                  "group=pair gate_ohm=three\n", "group=pair gate_ohm=3 stray words\n"])
def test_gate_report_rejects_garbled_or_empty_input(text):
    with pytest.raises(FitError):
        parse_gate_report(text)


def test_command_prints_the_gate_term(tmp_path, capsys):
    gates = tmp_path / "gates.txt"
    gates.write_text("group=pair fingers=4 finger_um=4 length_um=0.26 ends=1 sheet_ohm=7.5 gate_ohm=10\n")
    assert main([str(CASES / "stage_points_synthetic.txt"), "--gates", str(gates)]) == 0
    out = capsys.readouterr().out
    assert "pair_gate_ohm = 10.00" in out
    assert f"gate_term_ohm_share_0.0 = {gate_term_ohm(10, 4, 0):.2f}" in out
