import numpy as np
import pytest

from benches.fit_report import ReportError, fit_errors, frequency_ratio, read_line_runs

CURRENTS_UA = np.array([20.0, 23.0, 27.5, 31.0, 36.0, 44.0, 49.0, 53.0, 61.0, 75.0])


def power_law_delay_ps(current_ua, exponent):
    return 500.0 * (np.asarray(current_ua) / 20.0) ** -exponent


# frequency against current

@pytest.mark.parametrize("exponent", [1.0, 0.756, 0.5])
def test_ratio_of_a_power_law(exponent):
    order = np.random.default_rng(3).permutation(CURRENTS_UA.size)
    ratio = frequency_ratio(CURRENTS_UA[order], power_law_delay_ps(CURRENTS_UA[order], exponent))
    assert ratio.low_ua == 20.0
    assert ratio.high_ua == pytest.approx(50.0)
    assert ratio.frequency_ratio == pytest.approx(2.5 ** exponent, rel=1e-9)


def test_ratio_of_the_paper():
    # about twice the frequency for 2.5 times the current
    exponent = np.log(2.0) / np.log(2.5)
    assert frequency_ratio(CURRENTS_UA, power_law_delay_ps(CURRENTS_UA, exponent)).frequency_ratio == pytest.approx(2.0)


def test_ratio_on_a_point_at_exactly_the_ratio():
    currents = np.array([10.0, 25.0, 40.0])
    delays = np.array([300.0, 140.0, 100.0])
    assert frequency_ratio(currents, delays).frequency_ratio == pytest.approx(300.0 / 140.0)


@pytest.mark.parametrize("currents, delays", [
    (CURRENTS_UA[:7], power_law_delay_ps(CURRENTS_UA[:7], 0.8)),
    (CURRENTS_UA, np.append(power_law_delay_ps(CURRENTS_UA[:-1], 0.8), np.nan)),
    (CURRENTS_UA, -power_law_delay_ps(CURRENTS_UA, 0.8)),
    (CURRENTS_UA, power_law_delay_ps(CURRENTS_UA[:-1], 0.8)),
    (CURRENTS_UA[:1], power_law_delay_ps(CURRENTS_UA[:1], 0.8)),
])
def test_ratio_refuses_short_or_garbled_points(currents, delays):
    with pytest.raises(ReportError):
        frequency_ratio(currents, delays)


# fit error

def test_fit_error_by_hand():
    errors = fit_errors([100.0, 200.0, 400.0], [101.0, 196.0, 400.0])
    assert errors.worst_ps == pytest.approx(4.0)
    assert errors.rms_ps == pytest.approx(np.sqrt(17 / 3))
    assert errors.worst_pct == pytest.approx(2.0)
    assert errors.rms_pct == pytest.approx(np.sqrt(5 / 3))


@pytest.mark.parametrize("measured, fitted", [([100.0, 400.0], [103.0, 392.0]), ([400.0, 100.0], [392.0, 103.0])])
def test_fit_error_takes_each_worst_on_its_own_scale(measured, fitted):
    errors = fit_errors(measured, fitted)
    assert errors.worst_ps == pytest.approx(8.0)
    assert errors.worst_pct == pytest.approx(3.0)


@pytest.mark.parametrize("measured, fitted", [([], []), ([100.0, 200.0], [100.0]), ([100.0, np.nan], [100.0, 200.0]),
                                              ([0.0, 200.0], [1.0, 200.0])])
def test_fit_error_refuses_garbled_delays(measured, fitted):
    with pytest.raises(ReportError):
        fit_errors(measured, fitted)


# bench logs

def write_logs(folder, sweep_point=None, leave_out=None):
    vctl = [0.4 + index * 0.4 / 6 for index in range(7)]
    for name, bands in (("dline_sweep_low", range(4)), ("dline_sweep_high", range(4, 8))):
        lines = ["Circuit: delay line over bands and fine control", "Doing analysis at TEMP = 27.000000"]
        for band in bands:
            for index, level in enumerate(vctl):
                current = 25.0 * (1 + band) + 5.0 * index
                delay = 4 * 12000.0 / current
                lines.append(f"point band={band} vctl={level:g} delay_ps={delay:.1f}")
                lines.append(f"tail band={band} vctl={level:g} current_ua={current:g} swing_v=0.4 runs=1")
        if sweep_point is not None and bands.start == 0:
            lines[4] = sweep_point
        (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
    swing = [f"swing band={band} vsw_drop={drop} delay_ps={4 * (300 + 200 * drop):.1f} current_ua=55 "
             f"swing_v={drop:.4f} runs=2" for band in (2, 5) for drop in (0.3, 0.35, 0.45, 0.5)]
    (folder / "dline_swing.log").write_text("\n".join(swing) + "\n")
    if leave_out:
        (folder / leave_out).unlink()


def test_logs_give_stage_delays_with_their_bias(tmp_path):
    write_logs(tmp_path)
    sweep, swing, failed, missing = read_line_runs(tmp_path)
    assert sweep.shape == (56, 5) and swing.shape == (8, 5)
    assert not failed and not missing
    band_three = sweep[(sweep[:, 0] == 3) & (sweep[:, 2] == 115.0)][0]
    assert band_three[4] == pytest.approx(12000.0 / 115.0, abs=0.03)
    assert swing[0].tolist() == pytest.approx([2, 0.3, 55.0, 0.3, 360.0])


def test_a_failed_point_is_listed(tmp_path):
    write_logs(tmp_path, sweep_point="point band=0 vctl=0.466667 delay_ps=fail")
    sweep, _, failed, missing = read_line_runs(tmp_path)
    assert sweep.shape[0] == 55
    assert failed == ["sweep band 0 at vctl 0.4667 V found no lock rate"]
    assert not missing


def test_a_missing_point_is_listed(tmp_path):
    write_logs(tmp_path, sweep_point="")
    _, _, _, missing = read_line_runs(tmp_path)
    assert missing == ["sweep band 0 has 6 of 7 points"]


@pytest.mark.parametrize("line", ["point band=0 vctl=0.466667 delay_ps=12x4", "point band=0 delay_ps=4000",
                                  "tail band=0 vctl=0.466667 current_ua=30"])
def test_a_garbled_line_fails(tmp_path, line):
    write_logs(tmp_path, sweep_point=line)
    with pytest.raises(ReportError):
        read_line_runs(tmp_path)


@pytest.mark.parametrize("name", ["dline_sweep_high.log", "dline_swing.log"])
def test_a_missing_log_fails(tmp_path, name):
    write_logs(tmp_path, leave_out=name)
    with pytest.raises(ReportError, match=name):
        read_line_runs(tmp_path)
