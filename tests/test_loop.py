import numpy as np
import pytest

from benches.loop import linear_bandwidths, lock_vctl, period_step, period_step_time, window_points
from model.measure import MeasurementError

VDD = 1.2
VCTLS = window_points(VDD)
PS = 1e-12


def line_delays(band, start_ps, slope_ps_per_v):
    return {(band, vctl): (start_ps + slope_ps_per_v * (vctl - VCTLS[0])) * PS for vctl in VCTLS}


def test_window_points_span_the_monitor_window():
    assert VCTLS == pytest.approx([0.4, 0.5, 0.6, 0.7, 0.8])
    assert window_points(1.14)[0] == pytest.approx(0.38)


def test_lock_vctl_interpolates_the_half_period():
    delays = line_delays(5, 900, -400)
    assert lock_vctl(delays, 5, VCTLS, 833.3 * PS) == pytest.approx(0.4 + 66.7 / 400, abs=1e-4)


def test_lock_vctl_is_none_outside_the_window():
    delays = line_delays(5, 900, -400)
    assert lock_vctl(delays, 5, VCTLS, 950 * PS) is None
    assert lock_vctl(delays, 5, VCTLS, 700 * PS) is None


def test_lock_vctl_rejects_a_missing_point():
    delays = line_delays(5, 900, -400)
    del delays[(5, 0.6)]
    with pytest.raises(KeyError):
        lock_vctl(delays, 5, VCTLS, 833 * PS)


def test_period_step_moves_vctl_toward_vmid_on_either_side():
    # 400 ps per volt down from 900 ps at 0.4 V, so vctl moves by 1.25 mV per ps of half period
    delays = line_delays(5, 900, -400)
    period, after = period_step(delays, 5, VCTLS, 2 * 780 * PS, VDD)
    assert period == pytest.approx(1.05 * 2 * 780 * PS)
    assert after == pytest.approx(0.4 + (900 - 1.05 * 780) / 400, abs=1e-4)
    period, after = period_step(delays, 5, VCTLS, 2 * 800 * PS, VDD)
    assert period == pytest.approx(1.05 * 2 * 800 * PS)
    period, after = period_step(delays, 5, VCTLS, 2 * 860 * PS, VDD)
    assert period == pytest.approx(0.95 * 2 * 860 * PS)
    assert after == pytest.approx(0.4 + (900 - 0.95 * 860) / 400, abs=1e-4)


def test_period_step_takes_the_other_sign_only_when_it_must():
    # a delay that flattens above vmid, locked at 0.525 V: the shorter period is out of reach
    delays = {(5, vctl): value * PS for vctl, value in zip(VCTLS, (1000, 900, 880, 870, 865))}
    period, after = period_step(delays, 5, VCTLS, 2 * 895 * PS, VDD)
    assert period == pytest.approx(1.05 * 2 * 895 * PS)
    assert after == pytest.approx(0.4 + (1000 - 1.05 * 895) / 1000, abs=1e-4)


def test_period_step_refuses_a_band_that_cannot_stay_inside():
    delays = line_delays(5, 900, -50)
    with pytest.raises(MeasurementError):
        period_step(delays, 5, VCTLS, 2 * 890 * PS, VDD)
    with pytest.raises(MeasurementError):
        period_step(delays, 5, VCTLS, 2 * 1000 * PS, VDD)


def test_period_step_time_finds_the_first_longer_cycle():
    rising = np.concatenate([np.arange(10) * 3.0, 27.0 + np.arange(1, 8) * 3.2])
    assert period_step_time(rising, 3.0, 3.2, least_cycles=5) == pytest.approx(27.0)
    shorter = np.concatenate([np.arange(10) * 3.0, 27.0 + np.arange(1, 8) * 2.8])
    assert period_step_time(shorter, 3.0, 2.8, least_cycles=5) == pytest.approx(27.0)
    # odd cycles at the start of a run are not the step
    started = np.concatenate([[-6.0, -3.2], rising])
    assert period_step_time(started, 3.0, 3.2, least_cycles=5) == pytest.approx(27.0)


def test_period_step_time_refuses_a_run_without_the_step():
    rising = np.concatenate([np.arange(10) * 3.0, 27.0 + np.arange(1, 8) * 3.2])
    with pytest.raises(MeasurementError):
        period_step_time(np.arange(10) * 3.0, 3.0, 3.2, least_cycles=5)
    with pytest.raises(MeasurementError):
        period_step_time(np.concatenate([rising, rising[-1] + np.arange(1, 4) * 3.0]), 3.0, 3.2, least_cycles=5)
    with pytest.raises(MeasurementError):
        period_step_time(rising, 3.0, 3.0, least_cycles=5)


def test_linear_bandwidth_of_a_known_line_and_pump():
    # D = 1000 ps * exp(-0.5 (v - 0.4)) has a relative sensitivity of 0.5 per volt
    delays = {(2, vctl): 1000 * PS * np.exp(-0.5 * (vctl - 0.4)) for vctl in VCTLS}
    pump = {vctl: {1: 100e-6, -1: 100e-6} for vctl in VCTLS}
    middle, sensitivity, bandwidth = linear_bandwidths(delays, pump, 2, VCTLS, 1.2e-12)
    assert middle == pytest.approx([0.45, 0.55, 0.65, 0.75])
    assert sensitivity == pytest.approx(np.full(4, 0.5), rel=1e-3)
    assert bandwidth == pytest.approx(np.full(4, 100e-6 * 0.5 / (4 * np.pi * 1.2e-12)), rel=1e-3)


def test_linear_bandwidth_follows_the_smaller_pump_current_and_the_capacitor():
    delays = {(2, vctl): 1000 * PS * np.exp(-0.5 * (vctl - 0.4)) for vctl in VCTLS}
    even = {vctl: {1: 100e-6, -1: 100e-6} for vctl in VCTLS}
    uneven = {vctl: {1: 100e-6, -1: 50e-6} for vctl in VCTLS}
    reversed_pump = {vctl: {1: 50e-6, -1: 100e-6} for vctl in VCTLS}
    full = linear_bandwidths(delays, even, 2, VCTLS, 1.2e-12)[2]
    assert linear_bandwidths(delays, uneven, 2, VCTLS, 1.2e-12)[2] == pytest.approx(full / 2)
    assert linear_bandwidths(delays, reversed_pump, 2, VCTLS, 1.2e-12)[2] == pytest.approx(full / 2)
    assert linear_bandwidths(delays, even, 2, VCTLS, 2.4e-12)[2] == pytest.approx(full / 2)


# logic through d_cosim

def wrapper_ports():
    """Inputs and outputs of benches/loop_logic.sv in declaration order, vectors from the top bit."""
    import re
    from pathlib import Path
    text = (Path(__file__).parent.parent / "benches" / "loop_logic.sv").read_text()
    header = text[text.index(") (") + 3:text.index(");")]
    found = {"input": [], "output": []}
    for direction, top, name in re.findall(r"(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", header):
        bits = [f"{name}{bit}" for bit in range(int(top), -1, -1)] if top else [name]
        found[direction] += bits
    return found


def test_bridge_order_matches_the_wrapper():
    from benches import stimulus
    ports = wrapper_ports()
    assert ports["input"] == list(stimulus.LOGIC_INPUTS)
    renamed = [name.replace("weight", "w").replace("pfd_rst", "rst") for name in ports["output"]]
    assert renamed == list(stimulus.LOGIC_OUTPUTS)


def test_bridge_into_the_logic_has_one_threshold():
    from benches import stimulus
    lines = stimulus.logic_lines(1.2, "loop_logic", watch_monitor=True)
    model = next(line for line in lines if "adc_bridge" in line)
    low = float(model.split("in_low=")[1].split()[0])
    high = float(model.split("in_high=")[1].split()[0])
    assert low == high == pytest.approx(0.6)


def test_logic_sees_the_window_inside_when_the_monitor_is_missing():
    from benches import stimulus
    lines = stimulus.logic_lines(1.2, "loop_logic", watch_monitor=False)
    bridge = next(line for line in lines if line.startswith("a_in "))
    assert bridge.split("]")[0].split()[-2:] == ["tie_low", "tie_low"]
    watched = next(line for line in stimulus.logic_lines(1.2, "loop_logic", watch_monitor=True)
                   if line.startswith("a_in "))
    assert watched.split("]")[0].split()[-2:] == ["vctl_low", "vctl_high"]


# near-lock runs

def test_usage_reads_rusage_lines():
    from benches.loop import usage
    log = ("Transient timepoints = 3112\nAccepted timepoints = 3100\nRejected timepoints = 12\n"
           "Transient analysis time = 80.25\nTransient load time = 75.5\n")
    assert usage(log) == {"points": 3112, "rejected": 12, "analysis_s": 80.25, "load_s": 75.5}


def test_usage_refuses_a_log_without_rusage():
    from benches import spice
    from benches.loop import usage
    with pytest.raises(spice.SimulationError):
        usage("Transient timepoints = 3112\n")


def test_nearest_errors_pick_each_moment_own_edge():
    from benches.loop import nearest_errors
    reference = np.arange(6) * 1000 * PS
    errors = np.arange(6) * PS
    moments = reference[1:4] + 50 * PS
    assert nearest_errors(moments, reference, errors, 1000 * PS) == pytest.approx([1 * PS, 2 * PS, 3 * PS])
    assert nearest_errors(reference[2:5] - 50 * PS, reference, errors, 1000 * PS) == pytest.approx(errors[2:5])


def test_nearest_errors_refuse_a_missing_partner():
    from benches.loop import nearest_errors
    reference = np.arange(6) * 1000 * PS
    errors = np.arange(6) * PS
    errors[3] = np.nan
    with pytest.raises(MeasurementError):
        nearest_errors(reference[2:5], reference, errors, 1000 * PS)
    with pytest.raises(MeasurementError):
        nearest_errors(reference[1:3] + 500 * PS, reference, np.arange(6) * PS, 1000 * PS)


def near_run(name, start_ps, zero_ps=5.0, gain=175e-6, share=0.07, near=None, misses=0):
    from benches.loop import NearLock
    errors = (zero_ps + (start_ps - zero_ps) * (1 - share) ** np.arange(11)) * PS
    charges = gain * (errors - zero_ps * PS)
    vctl = 0.6 - (errors - zero_ps * PS) / 1e-9
    flags = np.ones(11, bool) if near is None else near
    return NearLock(name, vctl[0], charges, {"rising": errors + 3 * PS, "falling": errors}, vctl, flags,
                    misses, 14, 5e-3)


def test_two_runs_bracket_the_zero_charge_and_show_no_miss():
    from benches.loop import near_lock_misses, zero_charge
    runs = [near_run("near_late", 30), near_run("near_early", -30)]
    fits = zero_charge(runs)
    assert fits["falling"].point == pytest.approx(5 * PS)
    assert fits["rising"].point == pytest.approx(8 * PS)
    assert fits["falling"].slope == pytest.approx(175e-6)
    assert fits["vctl"].point == pytest.approx(0.6)
    assert near_lock_misses(runs, fits) == []
    swapped = zero_charge(runs[::-1])
    assert swapped["rising"].point == pytest.approx(fits["rising"].point)


def test_runs_on_one_side_of_the_zero_are_refused():
    from benches.loop import zero_charge
    with pytest.raises(MeasurementError):
        zero_charge([near_run("near_late", 30), near_run("near_early", 15)])


def test_misses_name_the_pattern_near_and_the_sign():
    from benches.loop import near_lock_misses, zero_charge
    runs = [near_run("near_late", 30, misses=2), near_run("near_early", -30, near=np.zeros(11, bool))]
    misses = near_lock_misses(runs, zero_charge(runs))
    assert any("near_late: ph2 low" in miss for miss in misses)
    assert any("near_early: near low" in miss for miss in misses)
    wrong = [near_run("near_late", 30, gain=-175e-6), near_run("near_early", -30, gain=-175e-6)]
    assert any("wrong sign" in miss for miss in near_lock_misses(wrong, zero_charge(wrong)))
    diverging = [near_run("near_late", 30, share=-0.05), near_run("near_early", -30, share=-0.05)]
    assert sum("not toward" in miss for miss in near_lock_misses(diverging, zero_charge(diverging))) == 2


def test_near_is_judged_about_the_zero_charge_error():
    from benches.loop import near_lock_misses, zero_charge
    # lock at -15 ps: near low where the error is within 20 ps of zero but 25 ps or more from the lock
    late = near_run("near_late", 30, zero_ps=-15, share=0.2)
    late.near = np.abs(late.errors["falling"] + 15 * PS) < 25 * PS
    runs = [late, near_run("near_early", -45, zero_ps=-15)]
    assert near_lock_misses(runs, zero_charge(runs)) == []
    late.near = np.zeros(11, bool)
    assert any("near_late: near low" in miss for miss in near_lock_misses(runs, zero_charge(runs)))
