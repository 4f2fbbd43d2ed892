import shutil
from pathlib import Path

import pytest

from benches import flow

FIXTURES = Path(__file__).parent / "fixtures" / "flow"


def fixture(name):
    return (FIXTURES / name).read_text()


def run_folder(tmp_path):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name in ("timing_slow.rpt", "timing_fast.rpt", "5_route_drc.rpt", "6_finish.rpt"):
        shutil.copy(FIXTURES / name, reports / name)
    for name in ("5_2_route.log", "6_report.json"):
        shutil.copy(FIXTURES / name, logs / name)
    return tmp_path


# timing

def test_corner_slack_reads_setup_and_hold():
    assert flow.corner_slack(fixture("timing_slow.rpt"), "slow") == (-0.1234, 0.2653)
    assert flow.corner_slack(fixture("timing_fast.rpt"), "fast") == (0.3434, 0.1102)


def test_worst_slack_takes_each_check_from_its_worse_corner():
    assert flow.worst_slack({"slow": (-0.1234, 0.2653), "fast": (0.3434, 0.1102)}) == (-0.1234, 0.1102)
    assert flow.worst_slack({"slow": (0.3434, 0.1102), "fast": (-0.1234, 0.2653)}) == (-0.1234, 0.1102)


def test_worst_slack_needs_both_corners():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({"slow": (0.1, 0.1)})


def test_report_of_the_other_corner_is_refused():
    with pytest.raises(flow.FlowError, match="fast corner"):
        flow.corner_slack(fixture("timing_fast.rpt"), "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max -0.1234", "worst slack max -0.12x4"),
    ("worst slack max -0.1234", "worst slack max INF"),
    ("worst slack min 0.2653\n", ""),
    ("worst slack min 0.2653\n", "worst slack min 0.2653\nworst slack min 0.3000\n"),
    ("corner slow\n", ""),
])
def test_garbled_or_missing_slack_fails(old, new):
    text = fixture("timing_slow.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text.replace(old, new), "slow")


# routing checks

def test_drc_violations_counted_in_report_and_log():
    assert flow.drc_violations(fixture("5_route_drc.rpt"), fixture("5_2_route.log")) == 2


def test_clean_route_has_an_empty_report():
    log = fixture("5_2_route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.drc_violations("", log) == 0


def test_drc_report_and_log_that_disagree_fail():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("", fixture("5_2_route.log"))


@pytest.mark.parametrize("old", ["[INFO DRT-0198] Complete detail routing.", "[INFO DRT-0199]   Number of violations = 2."])
def test_unfinished_route_fails(old):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(fixture("5_route_drc.rpt"), fixture("5_2_route.log").replace(old, ""))


def test_antenna_violations_come_from_the_last_check():
    assert flow.antenna_violations(fixture("5_2_route.log")) == (3, 5)


def test_missing_antenna_check_fails():
    log = "\n".join(line for line in fixture("5_2_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log)


# area, cells and power

def test_design_figures_leave_fillers_out():
    assert flow.design_figures(fixture("6_report.json")) == {
        "area_um2": 125036.0, "cell_area_um2": 63696.3, "cells": 4081.0}


@pytest.mark.parametrize("text", [
    '{"finish__design__core__area": 125036, "finish__design__instance__count__stdcell": 4081}',
    '{"finish__design__core__area": 125036, "finish__design__instance__area__stdcell": "n/a",'
    ' "finish__design__instance__count__stdcell": 4081}',
    '{"finish__design__core__area": 125036,',
])
def test_missing_or_garbled_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.design_figures(text)


def test_power_is_the_slow_corner_total_in_mw():
    assert flow.power_mw(fixture("6_finish.rpt")) == pytest.approx(12.0)
    assert flow.power_mw(fixture("6_finish.rpt"), "fast") == pytest.approx(18.6)


def test_power_without_the_corner_or_its_total_fails():
    text = fixture("6_finish.rpt")
    with pytest.raises(flow.FlowError):
        flow.power_mw(text.replace("Corner: slow", "Corner: typical"))
    with pytest.raises(flow.FlowError):
        flow.power_mw(text.replace("Total                  8.53e-03   3.51e-03   4.29e-06   1.20e-02", "Total   8.53e-03"))


# whole run folder

def test_run_folder_gives_every_figure(tmp_path):
    figures = flow.read(run_folder(tmp_path))
    assert figures["setup_slack_ns"] == -0.1234
    assert figures["hold_slack_ns"] == 0.1102
    assert figures["setup_slack_fast_ns"] == 0.3434
    assert figures["hold_slack_slow_ns"] == 0.2653
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 3
    assert figures["cells"] == 4081
    assert figures["power_slow_mw"] == pytest.approx(12.0)
    lines = [flow.line(name, value) for name, value in figures.items()]
    assert "setup_slack_ns = -0.1234" in lines
    assert "drc_violations = 2" in lines
    assert "cell_area_um2 = 63696.3" in lines


@pytest.mark.parametrize("missing", ["reports/timing_fast.rpt", "reports/5_route_drc.rpt", "logs/6_report.json",
                                     "reports/6_finish.rpt"])
def test_missing_report_fails(tmp_path, missing):
    folder = run_folder(tmp_path)
    kind, name = missing.split("/")
    (folder / kind / flow.DESIGN / name).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(folder)


def test_bench_exits_non_zero_on_a_missing_report(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "reports" / flow.DESIGN / "timing_slow.rpt").unlink()
    assert flow.main(["--out", str(folder), "--no-run"]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out
