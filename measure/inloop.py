"""Quantizer thresholds as the loop sees them: v2 at each decision against the decided code's bin."""

from .codes import UNITS, ph2_windows
from .edges import crossings, value_at

LSB = 0.125
THRESHOLDS = [(2 * m - 7) * LSB / 2 for m in range(UNITS)]
BEFORE_RELEASE = 0.2e-9


class InloopError(Exception):
    pass


def decisions(table, vdd):
    """(v2, code) for each ph2 pulse, v2 taken just before the ph1 fall that released it."""
    time = table["time"]
    releases = crossings(time, table["ph1"], vdd / 2, "fall")
    pairs = []
    for rise, fall in ph2_windows(time, table["ph2"], vdd):
        earlier = [release for release in releases if release < rise]
        if not earlier:
            raise InloopError(f"no ph1 fall before the ph2 pulse at {rise * 1e9:.2f} ns")
        when = earlier[-1] - BEFORE_RELEASE
        v2 = value_at(time, table["v2p"], when) - value_at(time, table["v2n"], when)
        middle = (rise + fall) / 2
        code = sum(value_at(time, table[f"d{unit}"], middle) > vdd / 2 for unit in range(UNITS))
        pairs.append((v2, code))
    return pairs


def excess_lsb(v2, code):
    """Distance in LSB by which v2 lies outside the bin of code; 0 inside it."""
    if not 0 <= code <= UNITS:
        raise InloopError(f"code {code} is outside 0 to {UNITS}")
    low = THRESHOLDS[code - 1] if code > 0 else float("-inf")
    high = THRESHOLDS[code] if code < UNITS else float("inf")
    return max(0.0, low - v2, v2 - high) / LSB


def worst_excess(pairs, skip, count):
    if len(pairs) < skip + count:
        raise InloopError(f"{len(pairs)} decisions in the record, {skip + count} needed")
    return max(excess_lsb(v2, code) for v2, code in pairs[skip:skip + count])


def columns():
    return ["ph1", "v2p", "v2n"]
