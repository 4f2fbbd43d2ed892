import numpy as np
import pytest

from benches import strobe_sweep
from model import measure

PERIOD = 1 / 600e6
LSB = PERIOD / 128
CODES = np.arange(128)


def ramp(offset=0.3e-9):
    """Ideal positions of every code, wrapped into one period."""
    return (offset + CODES * LSB) % PERIOD


def moved(code, shift_lsb, offset=0.3e-9):
    positions = ramp(offset)
    positions[code] = (positions[code] + shift_lsb * LSB) % PERIOD
    return positions


# dnl and inl

def test_ideal_ramp_has_no_dnl_or_inl():
    assert np.allclose(strobe_sweep.dnl(ramp(), PERIOD), 0, atol=1e-9)
    assert np.allclose(strobe_sweep.inl(ramp(), PERIOD), 0, atol=1e-9)


def test_ideal_ramp_at_300_mhz_has_no_dnl():
    period = 2 * PERIOD
    positions = (0.1e-9 + CODES * period / 128) % period
    assert np.allclose(strobe_sweep.dnl(positions, period), 0, atol=1e-9)


def test_late_code_widens_the_step_into_it_and_narrows_the_next():
    steps = strobe_sweep.dnl(moved(40, 0.5), PERIOD)
    assert steps[40] == pytest.approx(0.5, abs=1e-6)
    assert steps[41] == pytest.approx(-0.5, abs=1e-6)
    assert np.allclose(np.delete(steps, [40, 41]), 0, atol=1e-6)


def test_early_code_gives_the_opposite_signs():
    steps = strobe_sweep.dnl(moved(40, -0.5), PERIOD)
    assert steps[40] == pytest.approx(-0.5, abs=1e-6)
    assert steps[41] == pytest.approx(0.5, abs=1e-6)


def test_wrap_from_code_127_to_code_0_is_counted():
    steps = strobe_sweep.dnl(moved(0, 0.7), PERIOD)
    assert steps[0] == pytest.approx(0.7, abs=1e-6)
    assert steps[1] == pytest.approx(-0.7, abs=1e-6)
    assert strobe_sweep.worst(steps) == (0, pytest.approx(0.7, abs=1e-6))


def test_last_code_moves_the_wrap_step():
    steps = strobe_sweep.dnl(moved(127, 0.5), PERIOD)
    assert steps[127] == pytest.approx(0.5, abs=1e-6)
    assert steps[0] == pytest.approx(-0.5, abs=1e-6)


def test_positions_that_cross_the_period_inside_the_codes_read_the_same():
    for offset in (0.0, 0.9 * PERIOD, PERIOD - 0.1 * LSB):
        steps = strobe_sweep.dnl(moved(77, 0.5, offset), PERIOD)
        assert steps[77] == pytest.approx(0.5, abs=1e-6)
        assert steps[78] == pytest.approx(-0.5, abs=1e-6)


def test_inl_of_one_moved_code_against_the_fitted_line():
    integral = strobe_sweep.inl(moved(40, 0.5), PERIOD)
    assert integral[40] == pytest.approx(0.5 - 0.5 / 128, abs=1e-6)
    assert integral[39] == pytest.approx(-0.5 / 128, abs=1e-6)
    assert integral.mean() == pytest.approx(0, abs=1e-9)


def test_inl_of_a_bow_is_its_departure_from_the_line():
    bow = 0.8 * np.sin(np.pi * CODES / 128)
    positions = (0.2e-9 + (CODES + bow) * LSB) % PERIOD
    integral = strobe_sweep.inl(positions, PERIOD)
    assert integral == pytest.approx(bow - bow.mean(), abs=1e-6)
    assert strobe_sweep.worst(integral) == (0, pytest.approx(bow.mean(), abs=1e-6))


def test_a_factor_of_two_in_the_period_is_caught():
    with pytest.raises(measure.MeasurementError):
        strobe_sweep.dnl(ramp(), 2 * PERIOD)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert strobe_sweep.worst([0.1, -0.6, 0.4]) == (1, pytest.approx(0.6))
    assert strobe_sweep.worst([0.1, 0.6, -0.4]) == (1, pytest.approx(0.6))


def test_a_missing_code_fails():
    with pytest.raises(measure.MeasurementError):
        strobe_sweep.dnl(ramp()[:-1], PERIOD)


def test_a_position_that_is_not_a_number_fails():
    positions = ramp()
    positions[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        strobe_sweep.inl(positions, PERIOD)


# strobe edges after a change

def test_the_edge_after_the_settle_is_read():
    changes = np.array([1e-9, 5e-9])
    strobe = np.array([1.5e-9, 2.5e-9, 3.5e-9, 5.6e-9, 6.6e-9])
    found = strobe_sweep.settled_edges(strobe, changes, [2, 1], 1e-9)
    assert found == pytest.approx([3.5e-9, 6.6e-9])


def test_a_missing_strobe_edge_fails():
    changes = np.array([1e-9])
    with pytest.raises(measure.MeasurementError):
        strobe_sweep.settled_edges(np.array([1.5e-9, 3.6e-9]), changes, [1], 1e-9)


def test_a_glitch_on_the_strobe_fails():
    changes = np.array([1e-9])
    with pytest.raises(measure.MeasurementError):
        strobe_sweep.settled_edges(np.array([1.5e-9, 1.6e-9, 2.5e-9]), changes, [1], 1e-9)


def test_the_place_is_taken_from_the_reference_edge_before_the_strobe():
    reference = np.arange(10) * 1e-9
    assert strobe_sweep.place(3.25e-9, reference, 1e-9) == pytest.approx(0.25e-9)
    with pytest.raises(measure.MeasurementError):
        strobe_sweep.place(12.5e-9, reference, 1e-9)


def test_settle_classes_take_the_first_settle_that_holds_from_there_on():
    sequence = [127, 0, 1, 2]
    # rows are edges 1 to 6, columns the codes 0, 1 and 2, in ps
    rows = np.array([[-0.9, -10.0, -0.05],
                     [-0.8, -0.08, -0.05],
                     [-0.12, 0.0, -0.03],
                     [-0.08, -0.02, -0.01],
                     [-0.05, -0.01, 0.0],
                     [0.0, 0.0, 0.0]]) * 1e-12
    found = strobe_sweep.settle_classes(rows, sequence)
    assert found == {"first": 2, "second": 1, "other": 0}
    rows[3, 0] = -0.2e-12
    assert strobe_sweep.settle_classes(rows, sequence)["first"] is None


# the sweep's printout

def lines(positions, period=PERIOD, figures=True):
    steps, integral = strobe_sweep.dnl(positions, period), strobe_sweep.inl(positions, period)
    text = [f"code {code} position_ps {positions[code] * 1e12:.3f} dnl_lsb {steps[code]:.4f} "
            f"inl_lsb {integral[code]:.4f}" for code in range(128)]
    if figures:
        text += [f"period_ps = {period * 1e12:.3f}", f"dnl_lsb = {strobe_sweep.worst(steps)[1]:.4f}",
                 f"inl_lsb = {strobe_sweep.worst(integral)[1]:.4f}"]
    return text


def test_printout_reads_back():
    figures, positions, steps, integral = strobe_sweep.read_run("\n".join(lines(moved(9, 0.5))))
    assert positions[9] == pytest.approx(moved(9, 0.5)[9] * 1e12, abs=1e-3)
    assert steps[9] == pytest.approx(0.5, abs=1e-3)
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=1e-3)


def test_printout_with_a_missing_code_fails():
    text = lines(ramp())
    del text[64]
    with pytest.raises(strobe_sweep.SweepError, match="64"):
        strobe_sweep.read_run("\n".join(text))


def test_printout_with_a_garbled_line_fails():
    text = lines(ramp())
    text[12] = text[12].replace("dnl_lsb", "dnl lsb")
    with pytest.raises(strobe_sweep.SweepError):
        strobe_sweep.read_run("\n".join(text))


def test_printout_with_a_repeated_code_fails():
    text = lines(ramp())
    text[13] = text[12]
    with pytest.raises(strobe_sweep.SweepError):
        strobe_sweep.read_run("\n".join(text))


def test_printout_whose_dnl_does_not_follow_from_its_positions_fails():
    text = lines(ramp())
    text[20] = text[20].replace("dnl_lsb -0.0000", "dnl_lsb 0.3000").replace("dnl_lsb 0.0000", "dnl_lsb 0.3000")
    with pytest.raises(strobe_sweep.SweepError):
        strobe_sweep.read_run("\n".join(text))


def test_printout_without_its_figures_fails():
    with pytest.raises(strobe_sweep.SweepError):
        strobe_sweep.read_run("\n".join(lines(ramp(), figures=False)))


# bench top level

def test_bench_top_leaves_out_the_detector_pump_and_monitor():
    text = (strobe_sweep.ROOT / "analog" / "levee_strobe.spice").read_text()
    top = strobe_sweep.bench_top(text)
    names = {line.split()[0].lower() for line in top.splitlines() if line.strip() and not line.startswith("*")}
    assert not names & set(strobe_sweep.LEFT_OUT)
    assert {"xint", "xc_strobe", "xline", "xrx", "xbias", "xc_pd", "xc_fb"} <= names
    assert top.splitlines()[0].startswith(".subckt strobe_path vdd vss en clkp clkn")


def test_bench_top_fails_when_a_left_out_block_is_gone():
    text = (strobe_sweep.ROOT / "analog" / "levee_strobe.spice").read_text()
    renamed = text.replace("\nxmon ", "\nxmonitor ")
    with pytest.raises(strobe_sweep.SweepError, match="xmon"):
        strobe_sweep.bench_top(renamed)


def test_code_lines_change_only_where_the_code_does():
    drivers, nets = strobe_sweep.code_drivers([(0.0, 15), (10.0, 16)], 1.2)
    assert nets["sela0"] == "sela0" and nets["sela1"] == "sela1"
    assert nets["selb0"] == "tie_high" and nets["w0"] == "tie_high"
    assert nets["w15"] == "w15"
    assert sum(line.startswith("xb_") for line in drivers) == 3


def test_every_code_is_in_exactly_one_deck():
    codes = [code for deck in range(strobe_sweep.DECKS) for code in strobe_sweep.deck_codes(deck)]
    assert sorted(codes) == list(range(128))


def test_changes_follow_the_strobe_by_one_lsb_and_their_settle():
    period_ns = 1.0
    times = strobe_sweep.change_times(period_ns, 60.0, 0.5, [15, 16, 17, 18], [4, 2, 1])
    assert times[1] - times[0] == pytest.approx(5 * period_ns + period_ns / 128)
    assert times[2] - times[1] == pytest.approx(3 * period_ns + period_ns / 128)
