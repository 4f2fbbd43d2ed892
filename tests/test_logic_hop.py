import pytest

from benches.logic import hop


def history(length, lock_fall=None, loss=None, start=100):
    """Locked until start, then lock low from start + lock_fall and loss_of_lock high from start + loss."""
    rows = []
    for cycle in range(length):
        offset = cycle - start
        rows.append({"cycle": cycle,
                     "lock": 0 if lock_fall is not None and offset >= lock_fall else int(cycle >= 10),
                     "loss_of_lock": int(loss is not None and offset >= loss)})
    return rows


def test_the_filter_comes_from_the_lock_detector():
    assert hop.loss_filter_cycles(hop.LOCK_DETECTOR.read_text()) == 64
    assert hop.loss_filter_cycles("localparam int STUCK = 64;\n    localparam int LOSS = 128;") == 128


@pytest.mark.parametrize("text", ["", "localparam int LOSS = ;",
                                  "localparam int LOSS = 64;\nlocalparam int LOSS = 32;"])
def test_a_missing_or_doubled_filter_fails(text):
    with pytest.raises(hop.HopError):
        hop.loss_filter_cycles(text)


def test_limits_of_the_64_cycle_filter():
    assert hop.lock_fall_floor(64) == 260
    assert hop.lock_fall_limit(64) == 280
    # four register clock cycles at 100 MHz are 24 cycles of 600 MHz and 12 of 300 MHz
    assert hop.loss_of_lock_limit(64, 600e6) == 304
    assert hop.loss_of_lock_limit(64, 300e6) == 292
    assert hop.lock_fall_limit(128) > 2 * hop.lock_fall_floor(64)
    with pytest.raises(hop.HopError):
        hop.lock_fall_limit(0)
    with pytest.raises(hop.HopError):
        hop.loss_of_lock_limit(64, 0.0)


def test_cycles_to_the_fall_of_lock_and_to_loss_of_lock():
    assert hop.loss_cycles(history(500, 262, 280), 100) == (262, 280)
    # counted from the lost cycle, not from the start of the history
    assert hop.loss_cycles(history(700, 262, 280, start=300), 300) == (262, 280)
    # loss_of_lock rising without lock falling is kept apart
    assert hop.loss_cycles(history(500, None, 280), 100) == (None, 280)
    assert hop.loss_cycles(history(500), 100) == (None, None)


def test_a_loss_outside_lock_fails():
    with pytest.raises(hop.HopError):
        hop.loss_cycles(history(500, 262, 280), 5)
    with pytest.raises(hop.HopError):
        hop.loss_cycles(history(500, -20, 280), 100)
    with pytest.raises(hop.HopError):
        hop.loss_cycles(history(500, 262, -3), 100)


@pytest.mark.parametrize("change", ["unknown", "missing", "gap", "beyond"])
def test_garbled_histories_fail(change):
    rows = history(500, 262, 280)
    lost = 100
    if change == "unknown":
        rows[200]["lock"] = None
    elif change == "missing":
        del rows[200]["loss_of_lock"]
    elif change == "gap":
        del rows[150]
    else:
        lost = 500
    with pytest.raises(hop.HopError):
        hop.loss_cycles(rows, lost)


def test_worst_of_the_loss_cases():
    found = {"hop_300_to_600": {"loss_of_lock_cycles": 282}, "hop_600_to_300": {"loss_of_lock_cycles": 900},
             "near_lost_300": {"loss_of_lock_cycles": 272}}
    assert hop.worst_loss_cycles(found) == (282, [])
    found["near_lost_300"]["loss_of_lock_cycles"] = 290
    assert hop.worst_loss_cycles(found) == (290, [])
    found["hop_300_to_600"]["loss_of_lock_cycles"] = None
    assert hop.worst_loss_cycles(found) == (None, ["hop_300_to_600"])
    assert hop.worst_loss_cycles({}) == (None, list(hop.LOSS_CASES))
