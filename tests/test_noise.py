import math
from pathlib import Path

import numpy as np
import pytest

from model import noise

CASES = Path(__file__).parent / "cases"


def lorentzian(level, pole_hz):
    frequency = np.logspace(3, 12, 1081)
    return frequency, level / (1 + (frequency / pole_hz) ** 2)


def sampled_lorentzian(level, pole_hz, rate_hz, low_hz, high_hz):
    """Power of a first-order process sampled at rate_hz between low and high, from its AR(1) form."""
    variance = level * pole_hz * math.pi / 2
    rho = math.exp(-2 * math.pi * pole_hz / rate_hz)
    grid = np.linspace(low_hz, high_hz, 200001)
    psd = 2 / rate_hz * variance * (1 - rho ** 2) / (1 - 2 * rho * np.cos(2 * np.pi * grid / rate_hz) + rho ** 2)
    return float(np.trapezoid(psd, grid))


# fold

@pytest.mark.parametrize("pole_hz, rate_hz", [(265e6, 300e6), (265e6, 600e6), (2e9, 300e6)])
def test_fold_of_white_noise_through_a_pole_matches_the_sampled_process(pole_hz, rate_hz):
    frequency, psd = lorentzian(4e-12, pole_hz)
    grid, folded = noise.fold(frequency, psd, rate_hz)
    low, high = noise.measurement_band(rate_hz)
    expected = sampled_lorentzian(4e-12, pole_hz, rate_hz, low, high)
    assert noise.band_power(grid, folded, low, high) == pytest.approx(expected, rel=0.01)


def test_fold_keeps_the_whole_power():
    frequency, psd = lorentzian(1e-12, 265e6)
    grid, folded = noise.fold(frequency, psd, 300e6)
    assert noise.band_power(grid, folded, 0, 150e6) == pytest.approx(1e-12 * 265e6 * math.pi / 2, rel=0.01)


def test_fold_is_not_the_band_limited_integral():
    # a pole near the rate leaves about half its power above 300 MHz, which the fold brings back
    frequency, psd = lorentzian(1e-12, 265e6)
    grid, folded = noise.fold(frequency, psd, 300e6)
    unfolded = np.trapezoid(psd[(frequency >= 1e6) & (frequency <= 150e6)], frequency[(frequency >= 1e6) & (frequency <= 150e6)])
    assert noise.band_power(grid, folded, 1e6, 150e6) > 2.5 * unfolded


def test_fold_catches_a_factor_of_two_in_the_rate():
    frequency, psd = lorentzian(1e-12, 100e6)
    grid, folded = noise.fold(frequency, psd, 600e6)
    wrong = sampled_lorentzian(1e-12, 100e6, 300e6, 1e6, 150e6)
    right = sampled_lorentzian(1e-12, 100e6, 600e6, 1e6, 150e6)
    assert noise.band_power(grid, folded, 1e6, 150e6) == pytest.approx(right, rel=0.01)
    assert abs(right / wrong - 1) > 0.2


def test_band_power_doubles_with_the_psd():
    frequency, psd = lorentzian(1e-12, 265e6)
    grid, folded = noise.fold(frequency, psd, 300e6)
    grid2, folded2 = noise.fold(frequency, 2 * psd, 300e6)
    assert noise.band_power(grid2, folded2, 1e6, 150e6) == pytest.approx(2 * noise.band_power(grid, folded, 1e6, 150e6))


@pytest.mark.parametrize("frequency, psd", [
    ([1e3, 1e3, 1e4], [1, 1, 1]), ([1e3, 1e4, 1e5], [1, -1, 1]), ([1e3, 1e4, 1e5], [1, np.nan, 1]),
    ([0, 1e4, 1e5], [1, 1, 1]), ([1e3, 1e4], [1, 1, 1])])
def test_fold_refuses_garbled_spectra(frequency, psd):
    with pytest.raises(noise.NoiseError):
        noise.fold(frequency, psd, 300e6)


def test_band_beyond_the_fold_is_refused():
    grid, folded = noise.fold(*lorentzian(1e-12, 1e8), 300e6)
    with pytest.raises(noise.NoiseError):
        noise.band_power(grid, folded, 1e6, 300e6)


def test_measurement_band_stops_at_half_the_rate():
    assert noise.measurement_band(300e6) == (1e6, 150e6)
    assert noise.measurement_band(600e6) == (1e6, 300e6)
    assert noise.measurement_band(800e6) == (1e6, 300e6)


# loop

def test_loop_highpass_by_hand():
    grid = np.array([0.0, 150e6])
    shaped = noise.loop_highpass(grid, 300e6, 0.05)
    assert shaped[0] == pytest.approx(0.0)
    assert shaped[1] == pytest.approx((2 / 1.95) ** 2)
    corner = noise.loop_highpass(np.array([0.05 * 300e6 / (2 * math.pi)]), 300e6, 0.05)[0]
    assert corner == pytest.approx(0.5, rel=0.05)


@pytest.mark.parametrize("gain", [0.0, -0.1, 2.0])
def test_loop_highpass_refuses_an_unstable_gain(gain):
    with pytest.raises(noise.NoiseError):
        noise.loop_highpass(np.array([1e6]), 300e6, gain)


# ngspice files

def test_totals_keep_the_leaf_sources_by_block():
    leaves = noise.read_totals(CASES / "noise_totals_synthetic.txt", "onoise_total_")
    found = noise.shares(leaves)
    assert sum(found.values()) == pytest.approx(1.0)
    assert found["stage"] == pytest.approx(0.09 / 0.25)
    assert found["stage_tail"] == pytest.approx(0.04 / 0.25)
    assert found["bias"] == pytest.approx(0.04 / 0.25)
    assert found["cml2cmos"] == pytest.approx(0.08 / 0.25)
    assert "n.xline.xpair2p.nsg13_lv_nmos" not in leaves


def test_totals_refuse_a_listing_without_sources(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text("onoise_total = 1e-3\nsomething else\n")
    with pytest.raises(noise.NoiseError):
        noise.read_totals(path, "onoise_total_")
    with pytest.raises(noise.NoiseError):
        noise.read_totals(tmp_path / "missing.txt", "onoise_total_")


def test_block_of_source_names():
    assert noise.block_of("n.xline.xpair2n.nsg13_lv_nmos_idid") == "stage"
    assert noise.block_of("n.xline.xtail2b1.nsg13_lv_nmos_flicker") == "stage_tail"
    assert noise.block_of("n.xline.xpair3n.nsg13_lv_nmos_idid") == "delay_line"
    assert noise.block_of("n.xline.xunit2.nsg13_lv_nmos_idid") == "line_current"
    assert noise.block_of("n.xc_ref.xin_a1.nsg13_lv_nmos_idid") == "cml2cmos"
    assert noise.block_of("n.xbias.xdiv1.nr1_body 1/f noise") == "bias"
    assert noise.block_of("n.xbufring.xn0.nsg13_lv_nmos_idid") == "bench"


def test_crossing_slopes_of_known_ramps(tmp_path):
    path = tmp_path / "edges.txt"
    time = np.arange(0, 4e-9, 2e-12)
    ramp = lambda slope: slope * (0.25e-9 - np.abs(np.mod(time, 1e-9) - 0.5e-9))  # noqa: E731
    slopes = [1e9, 2e9, 3e8, 5e9, 4e10]
    np.savetxt(path, np.column_stack([column for slope in slopes for column in (time, ramp(slope))]))
    found = noise.crossing_slopes(path)
    for name, slope in zip(noise.EDGE_COLUMNS, slopes):
        assert found[name] == pytest.approx(slope, rel=0.02)


def test_crossing_slopes_refuse_a_flat_signal_and_missing_columns(tmp_path):
    time = np.arange(0, 4e-9, 2e-12)
    path = tmp_path / "edges.txt"
    np.savetxt(path, np.column_stack([column for _ in range(5) for column in (time, np.ones_like(time))]))
    with pytest.raises(noise.NoiseError):
        noise.crossing_slopes(path)
    np.savetxt(path, np.column_stack([time, time]))
    with pytest.raises(noise.NoiseError):
        noise.crossing_slopes(path)


def test_referred_spectrum_uses_the_low_frequency_gain(tmp_path):
    frequency = np.logspace(3, 10, 50)
    gain = 2.0 / np.sqrt(1 + (frequency / 1e8) ** 2)
    output = np.full_like(frequency, 1e-7)
    path = tmp_path / "spectrum.txt"
    np.savetxt(path, np.column_stack([frequency, output, frequency, output / gain]))
    found, psd = noise.read_referred_spectrum(path)
    assert np.allclose(psd, (1e-7 / 2.0) ** 2, rtol=1e-4)
    np.savetxt(path, np.column_stack([frequency, output]))
    with pytest.raises(noise.NoiseError):
        noise.read_referred_spectrum(path)


def test_report_takes_the_worse_rate_in_both_orders():
    low = noise.Estimate(300e6, 1, 0.5, {"delay_line": 1.0}, 1.0)
    high = noise.Estimate(600e6, 5, 0.55, {"delay_line": 2.0}, 2.0)
    assert noise.JitterReport([low, high]).total_ps == 2.0
    assert noise.JitterReport([high, low]).total_ps == 2.0
    assert noise.JitterReport([low, high]).blocks_ps == {"delay_line": 2.0}
    assert "estimate" in noise.JitterReport([low]).report_lines()[0]


def test_fold_weight_applies_at_the_image_frequencies():
    frequency = np.logspace(3, 11, 81)
    psd = np.full_like(frequency, 1e-20)
    window = 1e-9
    grid, folded = noise.fold(frequency, psd, 300e6, weight=lambda at: np.sinc(at * window) ** 2)
    # white noise through a mean over 1 ns keeps 1 / (2 window) of bandwidth
    assert noise.band_power(grid, folded, 0, 150e6) == pytest.approx(1e-20 / (2 * window), rel=0.03)


def raw_text(names, rows):
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = ["Values:"]
    for point, row in enumerate(rows):
        body.append(f" {point}\t{row[0]:.10e}")
        body += [f"\t{value:.10e}" for value in row[1:]]
    return "\n".join(head + body) + "\n"


def test_sources_sum_by_block_and_drop_device_lines(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xline.xtail2.nsg13_lv_nmos",
             "onoise_n.xline.xtail2.nsg13_lv_nmos_idid", "onoise_n.xline.xunit.nsg13_lv_nmos_idid",
             "onoise_n.xline.xunit.nsg13_lv_nmos_flicker"]
    rows = [[1e3 * 10 ** point, 9.0, 99.0, 2.0, 3.0, 1.0] for point in range(12)]
    path = tmp_path / "sources_tail.raw"
    path.write_text(raw_text(names, rows))
    frequency, found = noise.block_spectra(path)
    assert frequency[1] == pytest.approx(1e4)
    assert found["stage_tail"][0] == pytest.approx(4.0)
    assert found["line_current"][0] == pytest.approx(10.0)


def test_sources_refuse_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "sources_tail.raw"
    path.write_text("Title: test\nNo. Variables: 3\n")
    with pytest.raises(noise.NoiseError):
        noise.read_sources(path)
    with pytest.raises(noise.NoiseError):
        noise.read_sources(tmp_path / "absent.raw")


def test_filtered_bias_sources_count_as_line_current():
    assert noise.block_of("n.xline.xpfilter1.nr1_thermal") == "line_current"
    assert noise.block_of("n.xline.xpfilter2.nr1_thermal") == "line_current"
    assert noise.block_of("n.xline.xampin.nsg13_lv_pmos_idid") == "delay_line"


def test_loop_peaking_by_hand():
    grid = np.linspace(0.0, 150e6, 301)
    strong = noise.loop_peaking(grid, 300e6, 0.7)
    assert strong[0] == pytest.approx(1.0)
    assert strong[-1] == pytest.approx((2 / 1.3) ** 2)
    weak = noise.loop_peaking(grid, 300e6, 0.05)
    assert weak[-1] == pytest.approx((2 / 1.95) ** 2)
    assert np.all(strong >= 1.0) and np.all(weak >= 1.0)


def load_trace(path, shift_s, vpl):
    time = np.arange(0, 8 / 300e6, 1e-12)
    line = np.sin(2 * np.pi * 300e6 * (time - shift_s))
    np.savetxt(path, np.column_stack([time, line, time, np.full_like(time, vpl)]))
    return path


def test_load_sensitivity_of_a_known_shift_in_both_orders(tmp_path):
    up = load_trace(tmp_path / "up.txt", 25e-12, 0.4033)
    down = load_trace(tmp_path / "down.txt", -25e-12, 0.3967)
    assert noise.load_sensitivity(up, down) == pytest.approx(50e-12 / 6.6e-3, rel=1e-3)
    assert noise.load_sensitivity(down, up) == pytest.approx(50e-12 / 6.6e-3, rel=1e-3)


def test_load_sensitivity_refuses_missing_flat_and_unmoved_runs(tmp_path):
    up = load_trace(tmp_path / "up.txt", 25e-12, 0.4033)
    with pytest.raises(noise.NoiseError):
        noise.load_sensitivity(up, tmp_path / "absent.txt")
    with pytest.raises(noise.NoiseError):
        noise.load_sensitivity(up, load_trace(tmp_path / "same.txt", -25e-12, 0.4033))
    flat = tmp_path / "flat.txt"
    time = np.arange(0, 8e-9, 1e-12)
    np.savetxt(flat, np.column_stack([time, np.full_like(time, 0.1), time, np.full_like(time, 0.39)]))
    with pytest.raises(noise.NoiseError):
        noise.load_sensitivity(up, flat)
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.column_stack([time, np.sin(2 * np.pi * 300e6 * time)]))
    with pytest.raises(noise.NoiseError):
        noise.load_sensitivity(up, narrow)


def test_schematic_roles_by_nets():
    roles = noise.schematic_roles()
    assert {name for name, role in roles.items() if role == "stage"} == {
        "xpair2p", "xpair2n", "xload2p", "xload2p_band2", "xload2n", "xload2n_band2"}
    assert {name for name, role in roles.items() if role == "stage_tail"} == {"xtail2", "xtail2b0", "xtail2b1"}
    assert {name for name, role in roles.items() if role == "line_current"} == {
        "xibdiode", "xpbiasn", "xpbias", "xvctln", "xrfinen", "xpfine", "xpfineout", "xvctlp", "xrfinep", "xnfine",
        "xnfineout", "xpfilter1", "xpfilter2", "xfixed", "xunit", "xunit2", "xon0", "xoff0", "xon1", "xoff1",
        "xon2", "xoff2"}


def test_extracted_roles_follow_nets_not_names():
    # renumbered devices with drain and source in either order, as an extraction writes them
    text = """.subckt delay_line vdd vss s1p s1n s2p s2n
X0 tail2 s1p s2n vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.26u
X1 s2p vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u
X2 vss gate1 tail2 vss sg13_lv_nmos w=1u l=0.5u
X3 net_19_57_n12 pbias vss rppd l=0.155m w=0.5u b=0
X4 tail3 s2p s3n vss sg13_lv_nmos w=4u l=0.26u
X5 s2p vdd vss vdd sg13_lv_pmos w=4u l=0.13u
X6 vss vss vss vss sg13_lv_nmos w=4u l=0.26u
X7 vpl pquiet
+ vdd cap_cmim l=25u w=25u
.ends
"""
    roles = noise.line_roles(text)
    assert roles == {"x0": "stage", "x1": "stage", "x2": "stage_tail", "x3": "line_current", "x4": None,
                     "x5": None, "x6": None, "x7": None}
    assert noise.block_of("n.xline.x0.nsg13_lv_nmos_idid", roles) == "stage"
    assert noise.block_of("n.xline.x4.nsg13_lv_nmos_idid", roles) == "delay_line"
    assert noise.block_of("n.xline.x3.nr1_thermal", roles) == "line_current"


@pytest.mark.parametrize("text", ["", ".subckt other a b\nX0 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n",
                                  ".subckt delay_line a b\nX0 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n",
                                  ".subckt delay_line a b\nX0 a w=1u\n.ends\n"])
def test_line_roles_refuse_a_netlist_without_the_line(text):
    with pytest.raises(noise.NoiseError):
        noise.line_roles(text)


def test_noise_takes_the_line_gain_at_a_fixed_rate():
    import dataclasses
    from model.edge import Line, LoopParameters
    parameters = dataclasses.replace(LoopParameters.nominal(), memory_slope=0.37, memory_curvature=-0.2)
    line = Line(parameters)
    band, vctl, rate = 1, 0.6, 300e6
    held = [line.line_delay_s(band, level, 0.5 / rate) for level in (vctl - 0.01, vctl + 0.01)]
    curve = [line.line_delay_s(band, level) for level in (vctl - 0.01, vctl + 0.01)]
    gain = noise.fixed_rate_gain(line, band, vctl, rate)
    assert gain == pytest.approx(abs(held[1] - held[0]) / 0.02, rel=1e-3)
    assert gain < 0.9 * abs(curve[1] - curve[0]) / 0.02
    assert noise.fixed_rate_gain(line, band, vctl, 2 * rate) != pytest.approx(gain, rel=0.05)
