import math

import pytest

from benches.logic import cases
from benches.stimulus import interpolator_lines


def test_every_code_decodes_to_itself():
    table = cases.decode_table()
    assert sorted(table.values()) == list(range(128))


def test_decode_follows_the_octant_rule():
    table = cases.decode_table()
    # code 63: octant 3 (odd), selector A at index 2, B at 1, 16 - 15 = 1 weight steered
    assert table[(0b0100, 0b0010, 0b1)] == 63
    # code 64: octant 4 (even), A at index 2, B at 2, nothing steered
    assert table[(0b0100, 0b0100, 0)] == 64
    assert table[(0b0001, 0b0001, 0x7FFF)] == 15
    assert table[(0b0010, 0b0001, 0xFFFF)] == 16
    assert interpolator_lines(16)["w15"] == 1


def test_stage_errors_leave_out_ring_periods_and_take_magnitudes():
    history = [{"error_s": 3e-12}, {"error_s": math.nan}, {"error_s": -7e-12}]
    assert [round(value, 6) for value in cases.stage_errors_ps(history)] == [3.0, 7.0]
    assert cases.stage_errors_ps([{"error_s": math.nan}]) == []


def test_control_word_fields():
    assert cases.control(cases.PRESET) == 0b00001
    assert cases.control(cases.FIXED, restart=True) == 0b01101
    assert cases.control(cases.SEARCH, enable=False, recentre=True) == 0b10010
    assert cases.state_of(0x0903) == 9


def test_visited_gives_each_run_of_a_state_once():
    states = [(0, 1), (1, 1), (2, 2), (3, 7), (4, 7), (5, 2), (6, 4)]
    assert cases.visited(states) == [1, 2, 7, 2, 4]
    assert cases.visited([]) == []


def test_centred_scale_puts_the_band_lock_on_the_centre():
    values = cases.parameters()
    for band, centre_mhz in ((7, 596), (0, 304)):
        scale = cases.centred_scale(band, centre_mhz)
        line = cases.Line(values, scale)
        assert 1e-6 / (2 * line.line_delay_s(band, values.vmid_v)) == pytest.approx(centre_mhz, rel=1e-9)
    # a slower line needs a larger scale for the same centre
    assert cases.centred_scale(7, 500) > cases.centred_scale(7, 596)
