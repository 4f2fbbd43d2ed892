import numpy as np
import pytest

from benches.loop import linear_bandwidths, lock_vctl, step_band_toward_vmid, window_points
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


def test_step_goes_toward_vmid_on_either_side():
    assert step_band_toward_vmid(3, 0.7, VDD, lambda band: 0.4) == (4, True)
    assert step_band_toward_vmid(3, 0.5, VDD, lambda band: 0.4) == (2, True)


def test_step_takes_the_other_neighbour_only_when_it_must():
    assert step_band_toward_vmid(3, 0.7, VDD, lambda band: 0.3 if band == 2 else 0.05) == (2, False)
    assert step_band_toward_vmid(3, 0.7, VDD, lambda band: 0.3 if band == 4 else -1.0) == (4, True)
    assert step_band_toward_vmid(7, 0.7, VDD, lambda band: 0.4) == (6, False)
    assert step_band_toward_vmid(0, 0.5, VDD, lambda band: 0.4) == (1, False)


def test_step_keeps_the_larger_margin_when_both_are_short():
    assert step_band_toward_vmid(3, 0.7, VDD, lambda band: 0.08 if band == 2 else 0.03) == (2, False)
    assert step_band_toward_vmid(3, 0.7, VDD, lambda band: 0.03 if band == 2 else 0.08) == (4, True)


def test_step_fails_when_no_neighbour_reaches_the_reference():
    with pytest.raises(MeasurementError):
        step_band_toward_vmid(3, 0.7, VDD, lambda band: -1.0)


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
