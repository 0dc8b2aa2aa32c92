"""Threshold crossings and interpolation on sampled waveforms."""


def crossings(time, values, level, direction):
    """Times where values cross level; direction is 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    found = []
    for k in range(1, len(values)):
        before, after = values[k - 1] - level, values[k] - level
        if direction == "rise" and before < 0 <= after or direction == "fall" and before > 0 >= after:
            span = values[k] - values[k - 1]
            share = (level - values[k - 1]) / span if span else 0.0
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"time {when:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])
