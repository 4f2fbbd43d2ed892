"""Register reads of a core value against the values the core held."""


class ReadbackError(ValueError):
    pass


def _times(name, items):
    times = [item[0] for item in items]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ReadbackError(f"{name} are not in time order")
    return times


def incoherent_reads(changes, reads, window_ps):
    """Reads that return no value the core held in the window before them, in the core's order.

    changes holds (time_ps, value) for the core's first value and every change after it, and
    reads holds (time_ps, value) of the register reads. A read at t matches a core value held at
    some moment of [t - window_ps, t], and no read may match an earlier core value than the read
    before it, so a value mixed from an old and a new word is caught even when the core held it
    at another time.
    """
    if not changes:
        raise ReadbackError("no core values")
    if not window_ps > 0:
        raise ReadbackError("the window must be positive")
    starts = _times("core changes", changes)
    _times("reads", reads)

    wrong = []
    index = 0
    for time, value in reads:
        if time < starts[0]:
            raise ReadbackError(f"read at {time} ps comes before the first core value")
        found = None
        for candidate in range(index, len(changes)):
            start = starts[candidate]
            end = starts[candidate + 1] if candidate + 1 < len(changes) else float("inf")
            if start > time:
                break
            if changes[candidate][1] == value and end >= time - window_ps:
                found = candidate
                break
        if found is None:
            wrong.append((time, value))
        else:
            index = found
    return wrong
