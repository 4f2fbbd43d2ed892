import numpy as np
import pytest

from benches import settling
from model.measure import MeasurementError

VCTLS = [0.4, 0.5, 0.6, 0.7, 0.8]
PERIOD = 1 / 600e6
PS = 1e-12
LOCKED = "1 0 101 {preset} {rst} 0001 0001 0000000000000000 {lock} 0 0"


def record(*rows, end=True):
    lines = [f"{moment} " + LOCKED.format(**fields) for moment, fields in rows]
    return "\n".join(lines + ([f"end {rows[-1][0] + 1000}"] if end else [])) + "\n"


def held_rows():
    return [(1, {"preset": 1, "rst": 1, "lock": 0}),
            (475000, {"preset": 1, "rst": 0, "lock": 0}),
            (482000, {"preset": 0, "rst": 0, "lock": 0}),
            (600000, {"preset": 0, "rst": 0, "lock": 1})]


# replay record

def test_a_record_that_holds_its_outputs_passes():
    states = settling.read_record(record(*held_rows()))
    rst, release = settling.release_times(states)
    assert (rst, release) == pytest.approx((475e-9, 482e-9))
    settling.check_held(states, release, settling.expected_outputs(5))


def test_a_change_after_the_release_is_refused():
    text = record(*held_rows()).replace("600000 1 0 101", "600000 1 0 100")
    states = settling.read_record(text)
    with pytest.raises(MeasurementError, match="band"):
        settling.check_held(states, settling.release_times(states)[1], settling.expected_outputs(5))


def test_a_band_other_than_the_decks_is_refused():
    states = settling.read_record(record(*held_rows()))
    with pytest.raises(MeasurementError, match="band"):
        settling.check_held(states, 482e-9, settling.expected_outputs(4))


def test_a_second_release_is_refused():
    rows = held_rows() + [(700000, {"preset": 1, "rst": 0, "lock": 1}), (800000, {"preset": 0, "rst": 0, "lock": 1})]
    with pytest.raises(MeasurementError, match="preset fell 2 times"):
        settling.release_times(settling.read_record(record(*rows)))


def test_a_truncated_or_garbled_record_fails():
    with pytest.raises(MeasurementError, match="truncated"):
        settling.read_record(record(*held_rows(), end=False))
    with pytest.raises(MeasurementError, match="line 2"):
        settling.read_record(record(*held_rows()).replace("475000 1 0 101", "475000 1 0 1O1"))
    with pytest.raises(MeasurementError, match="no output"):
        settling.read_record("end 10\n")


def test_the_lock_flag_is_read_at_each_moment():
    states = settling.read_record(record(*held_rows()))
    flags = settling.flag_levels(states, [500e-9, 599.999e-9, 600e-9, 700e-9])
    assert flags.tolist() == [0, 0, 1, 1]
    with pytest.raises(MeasurementError, match="lock flag"):
        settling.flag_levels(states, [0.0])


# fit of the behavioural line

def known_table():
    return {vctl: delay * PS for vctl, delay in zip(VCTLS, (979.1, 923.3, 871.7, 826.6, 788.7))}


def test_the_fit_gives_back_a_known_table():
    delays = known_table()
    taus = settling.fit_line(delays, VCTLS, PERIOD)
    back = settling.chain_delays([PERIOD / taus[vctl] for vctl in VCTLS]) * PERIOD
    assert back == pytest.approx([delays[vctl] for vctl in VCTLS], abs=0.3 * PS)
    # a slower line needs a longer time constant at every point
    assert all(taus[a] > taus[b] for a, b in zip(VCTLS, VCTLS[1:]))


def test_the_fit_refuses_a_table_that_is_not_monotonic_or_misses_a_point():
    delays = known_table()
    delays[0.6], delays[0.7] = delays[0.7], delays[0.6]
    with pytest.raises(MeasurementError, match="monotonically"):
        settling.fit_line(delays, VCTLS, PERIOD)
    delays = known_table()
    del delays[0.5]
    with pytest.raises(MeasurementError, match="no point at vctl 0.5"):
        settling.fit_line(delays, VCTLS, PERIOD)


def test_the_correction_scales_each_time_constant_by_its_own_miss():
    taus = {0.4: 300 * PS, 0.8: 200 * PS}
    wanted = {0.4: 900 * PS, 0.8: 800 * PS}
    found = {0.4: 1800 * PS, 0.8: 400 * PS}
    assert settling.corrected(taus, wanted, found) == pytest.approx({0.4: 150 * PS, 0.8: 400 * PS})
    assert settling.residual(wanted, found) == pytest.approx(900 * PS)
    assert settling.residual(found, wanted) == pytest.approx(900 * PS)


def test_the_line_swap_touches_only_the_xline_instance():
    text = ("xline vdd vss rxp rxn ring band2 band1 band0 vctl ib_line vsw linp linn\n"
            "+ s1p s1n s2p s2n s3p s3n s4p s4n delay_line\n"
            "xother a b delay_line\n")
    swapped = settling.swap_line(text)
    assert "s4n delay_line_behavioural\n" in swapped
    assert "xother a b delay_line\n" in swapped
    with pytest.raises(MeasurementError, match="found 0"):
        settling.swap_line("xother a b delay_line\n")


# logic events

def test_a_square_wave_gives_its_edges_and_levels():
    # 100 ps edges centred on 1, 2 and 3 ns, sampled every 7 ps
    corners = [0, 0.95e-9, 1.05e-9, 1.95e-9, 2.05e-9, 2.95e-9, 3.05e-9, 4e-9]
    time = np.arange(0, 4e-9, 7e-12)
    values = np.interp(time, corners, [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    first, changes = settling.logic_events(time, values, 1.2)
    assert first == 0
    assert [level for _, level in changes] == [1, 0, 1]
    assert [moment for moment, _ in changes] == pytest.approx([1e-9, 2e-9, 3e-9], abs=0.01e-12)


def test_a_ramp_crossing_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    first, changes = settling.logic_events(time, np.array([1.2, 1.2, 0.0]), 1.2)
    assert first == 1
    assert changes == [(pytest.approx(1.5e-9), 0)]


def test_a_garbled_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    values = np.zeros(11)
    values[3] = np.nan
    with pytest.raises(MeasurementError):
        settling.logic_events(time, values, 1.2)
    with pytest.raises(MeasurementError):
        settling.logic_events(time[:5], np.zeros(6), 1.2)


def test_the_joint_of_ideal_and_recorded_clocks_has_no_extra_edge():
    period = 1e-9
    ideal = settling.ideal_events({name: 0.1e-9 for name in settling.CLOCKS},
                                  {"lead": 0, "near": 0, "vctl_low": 0, "vctl_high": 0}, period, 5e-9)
    recorded = {name: (1, [(3.4e-9, 0), (3.9e-9, 1), (4.4e-9, 0)]) for name in settling.CLOCKS}
    recorded |= {name: (0, []) for name in ("lead", "near", "vctl_low", "vctl_high")}
    recorded["near"] = (0, [(2.0e-9, 1)])
    joined = settling.spliced(ideal, recorded, 3e-9)
    start, changes = joined["clk_ref"]
    levels = [start] + [level for _, level in changes]
    assert all(a != b for a, b in zip(levels, levels[1:]))
    assert changes[-3:] == [(3.4e-9, 0), (3.9e-9, 1), (4.4e-9, 0)]
    assert joined["near"] == (1, [])
