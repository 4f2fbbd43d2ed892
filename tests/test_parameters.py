import numpy as np
import pytest

from benches import model_bench
from model import parameters
from model.edge import LoopParameters
from model.parameters import ParameterError

VMID_LIST = [vctl for group in parameters.CHARGE_VCTL_V for vctl in group]


def charge_log(up_ua, down_ua, offset_ps=0.0, near_ps=40, lead_ps=0, vctl_points=None):
    """Charge lines of an ideal detector: up_ua and down_ua times the error, plus a fixed offset."""
    lines = []
    for vctl in vctl_points or VMID_LIST:
        for offset in parameters.CHARGE_OFFSETS_PS:
            error = offset + offset_ps
            charge = 1e-3 * (up_ua * max(error, 0) - down_ua * max(-error, 0))
            lines.append(f"charge vctl={vctl} offset_ps={offset} charge_fc={charge:.6f} "
                         f"lead={int(offset > lead_ps)} near={int(abs(offset) < near_ps)}")
    return lines


def near_log(near_ps=40, lead_ps=0):
    return "\n".join(f"charge vctl=0.6 offset_ps={offset} charge_fc=0 lead={int(offset > lead_ps)} "
                     f"near={int(abs(offset) < near_ps)}" for offset in parameters.NEAR_OFFSETS_PS)


# detector

def test_detector_figures_recover_known_currents():
    lines = charge_log(50.0, 40.0)
    first = "\n".join(lines[:22] + ["pulses up_ps=104 down_ps=96"])
    second = "\n".join(lines[22:])
    found = parameters.detector_figures([first, second], near_log())
    assert found["up"] == pytest.approx([50.0] * 3, rel=1e-4)
    assert found["down"] == pytest.approx([40.0] * 3, rel=1e-4)
    assert found["reset_s"] == pytest.approx(100e-12)
    assert found["near_s"] == pytest.approx(35e-12)
    assert found["lead_s"] == pytest.approx(5e-12)
    assert np.shape(found["charge_fc"]) == (3, len(parameters.CHARGE_OFFSETS_PS))


def test_detector_figures_catch_exchanged_up_and_down():
    lines = charge_log(40.0, 50.0)
    found = parameters.detector_figures(["\n".join(lines[:22] + ["pulses up_ps=100 down_ps=100"]),
                                         "\n".join(lines[22:])], near_log())
    assert found["up"][0] == pytest.approx(40.0, rel=1e-4) and found["down"][0] == pytest.approx(50.0, rel=1e-4)


def test_detector_figures_refuse_a_missing_point():
    lines = charge_log(50.0, 40.0)
    with pytest.raises(ParameterError):
        parameters.detector_figures(["\n".join(lines[:20] + ["pulses up_ps=100 down_ps=100"]),
                                     "\n".join(lines[22:])], near_log())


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
    title, body = parameters.deck_file("model_pfd.sp", {"OFFSETS": (-20, 0, 20), "VCTLS": (0.6,)})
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


@pytest.mark.parametrize("restarts, lock_seen, failures", [(2, 0, 0), (0, 0, 0), (2, 1, 1)])
def test_judge_wants_a_harmonic_start_rejected(restarts, lock_seen, failures):
    cases, results = cases_and_results(150, 180)
    cases.append({"name": "h", "group": "start", "mode": "preset", "fref_mhz": 600, "limit": 6000,
                  "expect": "reject"})
    results["h"] = {"lock_cycles": None, "restarts": restarts, "lock_seen": lock_seen, "false_lock": lock_seen}
    figures, _ = model_bench.judge(cases, results)
    assert figures["start_failures"] == failures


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


def test_bandwidth_points_cover_the_range_and_window():
    nominal = LoopParameters.nominal()
    points = model_bench.bandwidth_points(nominal)
    rates = [point[0] for point in points]
    assert min(rates) >= 299e6 and max(rates) <= 601e6
    assert all(nominal.vctl_low_v <= point[2] <= nominal.vctl_high_v for point in points)
    worst = max(points, key=lambda point: point[3])
    # g f / 2 pi with g = I K_DL / C, K_DL = (T/2) dlnD/dvctl, about 2 to 6 MHz at the nominal 50 uA
    assert 1.5e6 < worst[3] < 8e6
