import pytest

from benches import noise_bench
from model import corners, noise
from model.parameters import ParameterError


def estimate(rate_hz, line_ps, interp_ps):
    blocks = {"delay_line": line_ps, "interp": interp_ps}
    return noise.Estimate(rate_hz, 3, 0.6, blocks, (line_ps ** 2 + interp_ps ** 2) ** 0.5,
                          {"stage": line_ps, "interp": interp_ps})


@pytest.fixture()
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", str(corners.load("typical").vdd_v))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]


@pytest.mark.parametrize("order", [1, -1])
def test_figures_of_the_worse_rate_on_the_kept_parameters(corner, monkeypatch, capsys, order):
    calls = []

    def estimated(folder, parameters):
        calls.append((folder, parameters))
        return noise.JitterReport([estimate(300e6, 3.0, 4.0), estimate(600e6, 1.0, 2.0)][::order])

    monkeypatch.setattr(noise_bench.model_decks, "noise_estimate", estimated)
    assert noise_bench.run() == 0
    out = capsys.readouterr().out
    assert figure_lines(out) == ["rj_ps_rms = 5.0000", "rj_delay_line_ps = 3.0000", "rj_interp_ps = 4.0000"]
    assert "kept for the typical corner" in out and "kept_model_parameters row" in out
    assert "no periodic noise analysis" in out
    folder, parameters = calls[0]
    assert folder == corner / "run" and parameters == corners.load("typical")


@pytest.mark.parametrize("error", [noise.NoiseError("no band locks 600 MHz"), ParameterError("model_noise: error")])
def test_a_failed_estimate_fails_with_no_figure(corner, monkeypatch, capsys, error):
    def failed(folder, parameters):
        raise error

    monkeypatch.setattr(noise_bench.model_decks, "noise_estimate", failed)
    assert noise_bench.run() == 1
    assert figure_lines(capsys.readouterr().out) == []


@pytest.mark.parametrize("text", [None, "{", '{"vdd_v": 1.2}'])
def test_a_missing_or_garbled_kept_file_fails(corner, monkeypatch, capsys, text):
    monkeypatch.setattr(corners, "FOLDER", corner)
    if text is not None:
        (corner / "typical.json").write_text(text)
    monkeypatch.setattr(noise_bench.model_decks, "noise_estimate", pytest.fail)
    assert noise_bench.run() == 1
    assert figure_lines(capsys.readouterr().out) == []


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "1.32"), ("SIGNOFF_VDD", ""), ("SIGNOFF_CORNER", "nokit")])
def test_kept_parameters_of_another_supply_or_corner_fail(corner, monkeypatch, capsys, name, value):
    monkeypatch.setenv(name, value)
    monkeypatch.setattr(noise_bench.model_decks, "noise_estimate", pytest.fail)
    assert noise_bench.run() == 1
    assert figure_lines(capsys.readouterr().out) == []
