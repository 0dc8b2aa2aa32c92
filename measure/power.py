"""Mean power over a window, from an instantaneous power waveform."""


class PowerError(Exception):
    pass


def mean_power(time, power, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise PowerError(f"window {start:.4g} to {stop:.4g} s is not inside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    energy = 0.0
    for k in range(1, len(time)):
        left, right = max(time[k - 1], start), min(time[k], stop)
        if right <= left:
            continue
        span = time[k] - time[k - 1]
        at_left = power[k - 1] + (power[k] - power[k - 1]) * (left - time[k - 1]) / span
        at_right = power[k - 1] + (power[k] - power[k - 1]) * (right - time[k - 1]) / span
        energy += (at_left + at_right) / 2 * (right - left)
    return energy / (stop - start)
