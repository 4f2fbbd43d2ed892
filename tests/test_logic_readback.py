import pytest

from benches.logic.readback import ReadbackError, incoherent_reads

# band 3 from 0 ps, 4 from 1000 ps, 6 from 3000 ps
CHANGES = [(0, 3), (1000, 4), (3000, 6)]


def test_reads_of_held_values_in_order_pass():
    reads = [(500, 3), (1100, 3), (1200, 4), (2900, 4), (3050, 4), (3100, 6), (9000, 6)]
    assert incoherent_reads(CHANGES, reads, 200) == []


def test_a_mixed_word_is_caught():
    # 3 to 4 flips all three bits; 7 was never held
    assert incoherent_reads(CHANGES, [(900, 3), (1100, 7), (1200, 4)], 200) == [(1100, 7)]


def test_a_value_held_earlier_is_caught_out_of_order_or_outside_the_window():
    # 3 after 4 goes back in time, and 3 long after its end is stale
    assert incoherent_reads(CHANGES, [(1100, 4), (1150, 3)], 5000) == [(1150, 3)]
    assert incoherent_reads(CHANGES, [(1500, 3)], 200) == [(1500, 3)]
    assert incoherent_reads(CHANGES, [(1500, 3)], 600) == []


def test_a_value_before_the_core_held_it_is_caught():
    assert incoherent_reads(CHANGES, [(2000, 6)], 200) == [(2000, 6)]


@pytest.mark.parametrize("changes, reads, window", [
    ([], [(10, 3)], 200),
    (CHANGES, [(10, 3)], 0),
    ([(1000, 4), (0, 3)], [(2000, 4)], 200),
    (CHANGES, [(2000, 4), (1000, 4)], 200),
    ([(100, 3)], [(50, 3)], 200),
])
def test_garbled_input_fails(changes, reads, window):
    with pytest.raises(ReadbackError):
        incoherent_reads(changes, reads, window)
