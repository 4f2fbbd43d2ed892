import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("noise_by_source", ROOT / "plots" / "noise_by_source.py")
noise_by_source = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_by_source)

LOG = """random jitter, an estimate from .noise and edge slopes, 1 MHz to 300 MHz or f_ref/2:
  300 MHz, band 1, vctl 0.638 V: 4.124 ps rms (bias 0.038, charge_pump 0.281, cml2cmos 0.096, delay_line 3.959, interp 1.098, rx_cml 0.199 ps)
    by source: rx 0.199, selector 1.443, stage 3.093 ps
  600 MHz, band 6, vctl 0.528 V: 1.807 ps rms (bias 0.018, charge_pump 0.202, cml2cmos 0.086, delay_line 1.628, interp 0.732, rx_cml 0.181 ps)
"""


def test_blocks_at_each_rate():
    found = noise_by_source.rate_lines(LOG)
    assert found[300][0] == 4.124 and found[600][1]["interp"] == 0.732
    assert sorted(found[300][1]) == ["bias", "charge_pump", "cml2cmos", "delay_line", "interp", "rx_cml"]


@pytest.mark.parametrize("text", [
    LOG.replace("delay_line 3.959", "delay_line 2.959"),   # blocks no longer add up to the total
    LOG.replace("interp 0.732", "interp zero"),            # unreadable share
    LOG.split("  600 MHz")[0],                             # one rate missing
])
def test_garbled_logs_fail(text):
    with pytest.raises(noise_by_source.NoiseLogError):
        noise_by_source.rate_lines(text)


def test_logs_come_from_the_noise_bench(tmp_path):
    for bench, corner, text in (("noise", "typical", LOG), ("model", "slow", LOG), ("noise", "fast", LOG)):
        (tmp_path / bench / corner).mkdir(parents=True)
        (tmp_path / bench / corner / "command.log").write_text(text)
    logs = noise_by_source.corner_logs(tmp_path)
    assert sorted(logs) == ["fast", "typical"] and logs["typical"][300][0] == 4.124


def test_no_noise_bench_log_fails(tmp_path):
    (tmp_path / "model" / "typical").mkdir(parents=True)
    (tmp_path / "model" / "typical" / "command.log").write_text(LOG)
    with pytest.raises(noise_by_source.NoiseLogError):
        noise_by_source.corner_logs(tmp_path)
