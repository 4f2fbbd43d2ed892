"""The tables of doc/figures.py on run folders with set file times and on known figures."""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run_folder(base, bench, name, start, end):
    folder = base / bench / name
    folder.mkdir(parents=True)
    for file, stamp in (("header.spice", start), ("command.log", end)):
        (folder / file).write_text("x\n")
        os.utime(folder / file, (stamp, stamp))


def test_wall_times_of_known_runs(tmp_path):
    run_folder(tmp_path, "model", "typical", 1000, 1000 + 600)
    run_folder(tmp_path, "model", "slow", 1000, 1000 + 900)
    run_folder(tmp_path, "loop", "typical_fref_mhz_600", 0, 720)
    rows = dict((bench, (count, span)) for bench, count, span in figures.wall_times(tmp_path))
    assert rows["model"] == (2, "10.0 to 15.0 min")
    assert rows["loop"] == (1, "typical 600 12.0 min")


def test_a_run_folder_without_its_header_is_refused(tmp_path):
    run_folder(tmp_path, "model", "typical", 0, 60)
    (tmp_path / "model" / "typical" / "header.spice").unlink()
    with pytest.raises(ValueError):
        figures.wall_times(tmp_path)


def test_random_jitter_row_reads_the_noise_bench():
    found = {("noise", "typical"): {"rj_ps_rms": 4.123}, ("noise", "fast"): {"rj_ps_rms": 4.864},
             ("model", "typical"): {"rj_ps_rms": 9.0, "bandwidth_mhz": 5.0}, ("model", "slow"): {"rj_ps_rms": 3.0}}
    rows = {label: (source, values) for label, source, _, values in figures.rows(found)}
    source, values = rows["added random jitter, 1 to 300 MHz (ps rms)"]
    assert source == "noise bench, estimate" and values == ["4.12", "none", "4.86"]


def test_start_row_reads_the_startup_bench_flags_in_order():
    found = {("startup", "typical_fref_mhz_600"): {"left_idle": 1.0, "bias_wait_ended": 0.0, "clk_ref_runs": 1.0}}
    rows = {label: values for label, _, _, values in figures.rows(found)}
    assert rows["from reset at 600 MHz: left idle, bias wait ended, clk_ref runs"] == ["1, 0, 1", "", ""]
    rows = {label: values for label, _, _, values in figures.rows({})}
    assert rows["from reset at 600 MHz: left idle, bias wait ended, clk_ref runs"][0] == "none, none, none"


def test_transistor_bandwidth_row_stands_beside_the_model_row():
    found = {("loop", "fast_fref_mhz_300"): {"step_bandwidth_mhz": 7.896},
             ("loop", "fast_fref_mhz_600"): {"step_bandwidth_mhz": 7.72},
             ("model", "fast"): {"bandwidth_mhz": 7.74}}
    table = figures.rows(found)
    labels = [label for label, _, _, _ in table]
    model = labels.index("loop correction bandwidth, worst (MHz)")
    assert labels[model + 1] == "loop correction bandwidth of the period step, 300 / 600 MHz (MHz)"
    assert table[model + 1][3] == ["none / none", "none / none", "7.90 / 7.72"]
    assert table[model][3] == ["none", "none", "7.74"]
