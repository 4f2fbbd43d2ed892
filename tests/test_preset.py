from pathlib import Path

import numpy as np
import pytest

from model.measure import parse_delay_table
from model.fit import LoadHalfFit, StageFit, stage_delay_ps
from model.preset import (PresetError, PresetTable, band_for_ratio, build_table, end_band_reach_ps,
                          fitted_band_delays_ps, header_text, lock_ratio, main, read_band_currents, read_table)

CASES = Path(__file__).parent / "cases"
DELAYS_PS = 300.0 * 1.12 ** (4 - np.arange(8))
SELECTOR_PS = 75.0


# ring ratio

def test_ring_band_locks_near_four_fifths():
    assert lock_ratio(200, 200, 50) == pytest.approx(800 / 850)
    assert lock_ratio(200, 200, 0) == pytest.approx(1.0)


def test_lock_ratio_grows_with_the_reference_period():
    assert lock_ratio(400, 200, 50) == pytest.approx(2 * lock_ratio(200, 200, 50))


# thresholds

def test_thresholds_are_geometric_means_of_band_centres():
    table = build_table(DELAYS_PS, SELECTOR_PS)
    centres = lock_ratio(DELAYS_PS, DELAYS_PS[4], SELECTOR_PS)
    assert len(table.thresholds) == 7
    assert table.thresholds[0] == pytest.approx(np.sqrt(centres[0] * centres[1]))
    assert table.thresholds[6] == pytest.approx(np.sqrt(centres[6] * centres[7]))
    assert table.thresholds[3] == pytest.approx(4 * 300 * 1.12 ** 0.5 / (4 * 300 + 75))


def test_every_band_centre_selects_its_band():
    table = build_table(DELAYS_PS, SELECTOR_PS)
    centres = lock_ratio(DELAYS_PS, DELAYS_PS[4], SELECTOR_PS)
    selected = [band_for_ratio(ratio, table) for ratio in centres]
    assert selected == [(band, False) for band in range(8)]


def test_bands_in_reverse_order_select_alike():
    table = build_table(DELAYS_PS[::-1], SELECTOR_PS)
    centres = lock_ratio(DELAYS_PS[::-1], DELAYS_PS[3], SELECTOR_PS)
    assert [band_for_ratio(ratio, table)[0] for ratio in centres] == list(range(8))


def test_ratio_just_either_side_of_a_threshold():
    table = build_table(DELAYS_PS, SELECTOR_PS)
    boundary = table.thresholds[2]
    assert band_for_ratio(boundary * 1.001, table) == (2, False)
    assert band_for_ratio(boundary * 0.999, table) == (3, False)
    assert band_for_ratio(boundary, table) == (2, False)


def test_default_ends_mirror_the_end_bands():
    table = build_table(DELAYS_PS, SELECTOR_PS)
    centres = lock_ratio(DELAYS_PS, DELAYS_PS[4], SELECTOR_PS)
    assert table.highest == pytest.approx(centres[0] * 1.12 ** 0.5)
    assert table.lowest == pytest.approx(centres[7] / 1.12 ** 0.5)


def test_ratio_beyond_the_table_is_flagged_at_both_ends():
    table = build_table(DELAYS_PS, SELECTOR_PS, lock_range_ps=(600.0, 140.0))
    assert table.highest == pytest.approx(lock_ratio(600, DELAYS_PS[4], SELECTOR_PS))
    assert band_for_ratio(table.highest * 0.99, table) == (0, False)
    assert band_for_ratio(table.highest * 1.01, table) == (0, True)
    assert band_for_ratio(table.lowest * 1.01, table) == (7, False)
    assert band_for_ratio(table.lowest * 0.99, table) == (7, True)


@pytest.mark.parametrize("ratio", [0.0, -1.0, np.nan, np.inf])
def test_band_for_ratio_rejects_bad_ratio(ratio):
    with pytest.raises(PresetError):
        band_for_ratio(ratio, build_table(DELAYS_PS, SELECTOR_PS))


@pytest.mark.parametrize("delays, selector", [
    (DELAYS_PS[:7], SELECTOR_PS),
    ([], SELECTOR_PS),
    (np.where(np.arange(8) == 3, -1.0, DELAYS_PS), SELECTOR_PS),
    (np.where(np.arange(8) == 3, np.nan, DELAYS_PS), SELECTOR_PS),
    (np.where(np.arange(8) == 3, DELAYS_PS[2], DELAYS_PS), SELECTOR_PS),
    (DELAYS_PS, -5.0),
])
def test_build_table_rejects_bad_delays(delays, selector):
    with pytest.raises(PresetError):
        build_table(delays, selector)


def test_build_table_rejects_lock_range_inside_the_thresholds():
    with pytest.raises(PresetError):
        build_table(DELAYS_PS, SELECTOR_PS, lock_range_ps=(DELAYS_PS[1], DELAYS_PS[6]))


# delays from the band table

def synthetic_points():
    return parse_delay_table((CASES / "delay_table_synthetic.txt").read_text()).points


SYNTHETIC_FIT = StageFit(capacitance_ff=80.0, resistance_ohm=300.0, offset_ps=0.0, offset_used=False,
                         rms_error_pct=0.0, worst_error_pct=0.0)
BAND_CURRENTS_UA = [72.0, 82.0, 93.0, 105.0, 118.0, 132.0, 147.0, 163.0]


def test_fitted_band_delays_follow_the_equation():
    delays = fitted_band_delays_ps(SYNTHETIC_FIT, BAND_CURRENTS_UA, 0.4)
    expected = [stage_delay_ps(current, 0.4, 80.0, 300.0) for current in BAND_CURRENTS_UA]
    assert delays == pytest.approx(expected)
    assert delays[0] / delays[-1] > 2.0


def test_fitted_band_delays_move_with_current_not_swing_alone():
    base = fitted_band_delays_ps(SYNTHETIC_FIT, BAND_CURRENTS_UA, 0.4)
    doubled = fitted_band_delays_ps(SYNTHETIC_FIT, [2 * value for value in BAND_CURRENTS_UA], 0.4)
    assert np.all(doubled < 0.6 * base)


LOWER_FIT = StageFit(capacitance_ff=21.0, resistance_ohm=1800.0, offset_ps=0.0, offset_used=False,
                     rms_error_pct=0.0, worst_error_pct=0.0, charge_fc=5.5)
UPPER_FIT = StageFit(capacitance_ff=22.0, resistance_ohm=900.0, offset_ps=0.0, offset_used=False,
                     rms_error_pct=0.0, worst_error_pct=0.0, charge_fc=7.0)
HALVES_FIT = LoadHalfFit(lower=LOWER_FIT, upper=UPPER_FIT, rms_error_pct=0.0, worst_error_pct=0.0)
HALF_CURRENTS_UA = [30.0, 36.0, 43.0, 51.0, 60.0, 72.0, 86.0, 103.0]


def half_delays(currents, swing_v=0.4):
    return np.array([stage_delay_ps(current, swing_v, 21.0, 1800.0, charge_fc=5.5) if band < 4 else
                     stage_delay_ps(current, swing_v, 22.0, 900.0, charge_fc=7.0)
                     for band, current in enumerate(currents)])


def test_fitted_band_delays_take_each_half_from_its_own_fit():
    delays = fitted_band_delays_ps(HALVES_FIT, BAND_CURRENTS_UA, 0.4)
    assert delays == pytest.approx(half_delays(BAND_CURRENTS_UA))
    same_current = fitted_band_delays_ps(HALVES_FIT, [100.0] * 8, 0.4)
    assert same_current[:4] == pytest.approx([stage_delay_ps(100, 0.4, 21.0, 1800.0, charge_fc=5.5)] * 4)
    assert same_current[4:] == pytest.approx([stage_delay_ps(100, 0.4, 22.0, 900.0, charge_fc=7.0)] * 4)


@pytest.mark.parametrize("currents", [BAND_CURRENTS_UA[:7], BAND_CURRENTS_UA[:7] + [-1.0],
                                      BAND_CURRENTS_UA[:7] + [float("nan")]])
def test_fitted_band_delays_reject_bad_currents(currents):
    with pytest.raises(PresetError):
        fitted_band_delays_ps(SYNTHETIC_FIT, currents, 0.4)


def currents_text(currents=BAND_CURRENTS_UA):
    return "".join(f"current band={band} current_ua={value}\n" for band, value in enumerate(currents))


def test_band_currents_are_read_in_band_order():
    lines = currents_text().splitlines()
    assert read_band_currents("\n".join(reversed(lines))) == BAND_CURRENTS_UA


@pytest.mark.parametrize("text", ["", currents_text().replace("band=3 ", "band=9 "),
                                  currents_text().replace("current_ua=105.0", "current_ua=x"),
                                  currents_text() + "current band=2 current_ua=40\n"])
def test_band_currents_reject_garbled_input(text):
    with pytest.raises(PresetError):
        read_band_currents(text)


def test_end_band_reach_in_either_band_order():
    points = synthetic_points()
    assert end_band_reach_ps(points) == pytest.approx((575.632, 185.866))
    reversed_points = points.copy()
    reversed_points[:, 0] = 7 - reversed_points[:, 0]
    assert end_band_reach_ps(reversed_points) == pytest.approx((575.632, 185.866))


# include file

def test_include_file_round_trip():
    table = build_table(DELAYS_PS, SELECTOR_PS, lock_range_ps=(600.0, 140.0))
    text = header_text(table, "dline_typical.txt")
    first_line = "// generated by model/preset.py from dline_typical.txt, do not edit"
    assert text.splitlines()[0] == first_line
    assert "localparam int PRESET_RATIO_FRAC_BITS = 12;" in text
    back = read_table(text)
    assert back.thresholds == pytest.approx(table.thresholds, abs=0.5 / 4096)
    assert back.lowest == pytest.approx(table.lowest, abs=0.5 / 4096)
    assert back.highest == pytest.approx(table.highest, abs=0.5 / 4096)


def test_include_file_counts_are_ratio_times_4096():
    table = PresetTable(tuple(1.0 - 0.0625 * index for index in range(7)), lowest=0.5, highest=1.25)
    text = header_text(table, "case")
    assert "PRESET_THRESH1 = 16'd4096;" in text
    assert "PRESET_THRESH7 = 16'd2560;" in text
    assert "PRESET_RATIO_LOWEST = 16'd2048;" in text
    assert "PRESET_RATIO_HIGHEST = 16'd5120;" in text


def test_include_file_rejects_a_ratio_beyond_sixteen_bits():
    table = PresetTable(tuple(16.5 - index for index in range(7)), lowest=1.0, highest=17.0)
    with pytest.raises(PresetError):
        header_text(table, "case")


def good_text():
    return header_text(build_table(DELAYS_PS, SELECTOR_PS), "case")


@pytest.mark.parametrize("old, new", [
    ("// generated by model/preset.py", "// written by hand"),
    ("PRESET_RATIO_FRAC_BITS = 12;", "PRESET_RATIO_FRAC_BITS = 10;"),
    ("PRESET_THRESH4 = 16'd", "PRESET_THRESH4 = 16'h"),
    ("PRESET_THRESH4", "PRESET_THRESH9"),
    ("PRESET_THRESH4", "PRESET_THRESH3"),
    ("PRESET_RATIO_LOWEST = 16'd", "PRESET_RATIO_LOWEST = 16'd9"),
    ("PRESET_THRESH2 = 16'd", "PRESET_THRESH2 = 16'd1"),
])
def test_reader_rejects_garbled_files(old, new):
    text = good_text()
    assert old in text
    with pytest.raises(PresetError):
        read_table(text.replace(old, new, 1))


def test_reader_rejects_a_missing_threshold():
    text = "\n".join(line for line in good_text().splitlines() if "PRESET_THRESH5" not in line)
    with pytest.raises(PresetError):
        read_table(text)


@pytest.mark.parametrize("text", [
    "", "\n", "// generated by model/preset.py from case, do not edit\n"])
def test_reader_rejects_empty_files(text):
    with pytest.raises(PresetError):
        read_table(text)


def command_folder(tmp_path, stage_case="stage_points_halves_fit.txt"):
    (tmp_path / "stage_points.txt").write_text((CASES / stage_case).read_text())
    (tmp_path / "band_currents.txt").write_text(currents_text(HALF_CURRENTS_UA))
    (tmp_path / "selector_share.txt").write_text("0.25 0.4\n")
    (tmp_path / "dline_points.txt").write_text((CASES / "delay_table_synthetic.txt").read_text())
    return tmp_path


def test_command_writes_a_readable_table(tmp_path):
    output = tmp_path / "preset_table.svh"
    assert main([str(command_folder(tmp_path)), "--output", str(output)]) == 0

    table = read_table(output.read_text())
    delays = half_delays(HALF_CURRENTS_UA)
    centres = lock_ratio(delays, delays[4], 0.25 * delays[4])
    assert [band_for_ratio(ratio, table)[0] for ratio in centres] == list(range(8))
    assert table.thresholds[3] == pytest.approx(np.sqrt(centres[3] * centres[4]), abs=0.5 / 4096)


def test_command_needs_the_band_of_every_stage_point(tmp_path):
    folder = command_folder(tmp_path, stage_case="stage_points_synthetic.txt")
    with pytest.raises(ValueError):
        main([str(folder), "--output", str(tmp_path / "table.svh")])


def test_command_fails_without_the_currents(tmp_path):
    (tmp_path / "stage_points.txt").write_text((CASES / "stage_points_halves_fit.txt").read_text())
    (tmp_path / "selector_share.txt").write_text("0.25 0.4\n")
    with pytest.raises(FileNotFoundError):
        main([str(tmp_path), "--output", str(tmp_path / "table.svh")])
