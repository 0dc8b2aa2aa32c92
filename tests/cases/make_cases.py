"""Writes the synthetic records in this folder: python3 tests/cases/make_cases.py."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
PERIOD = 156.25e-9
VDD = 1.8


def code_pattern(cycle):
    return 5 if cycle % 4 else 6


def other_pattern(cycle):
    return 1


def levels(count):
    return [VDD if unit < count else 0.0 for unit in range(8)]


def dc_record(cycles, outside=None):
    """ph1 high in the first half and ph2 in the second half of each cycle; d holds the cycle's
    code in ph2 and another code in ph1. v2 sits in the middle of the code's bin, except in the
    cycles that outside maps to a v2 of their own."""
    outside = outside or {}
    rows = []
    step = PERIOD / 8
    for cycle in range(cycles):
        code = code_pattern(cycle)
        v2 = outside.get(cycle, (code - 4) * 0.125)
        for k in range(8):
            time = cycle * PERIOD + k * step
            ph1 = VDD if 0 < k < 4 else 0.0
            ph2 = VDD if 4 < k < 8 else 0.0
            held = code if k >= 4 else other_pattern(cycle)
            power = 1e-3 if k % 2 == 0 else 3e-3
            rows.append([time, ph2] + levels(held) + [VDD, power, ph1, VDD / 2 + v2 / 2, VDD / 2 - v2 / 2])
    return rows


def text(rows):
    header = ["time", "ph2"] + [f"d{unit}" for unit in range(8)] + ["vdd", "ptot", "ph1", "v2p", "v2n"]
    return [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]


def write(name, lines):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def array_record(extra, unit_ff=100.0, sampling_ff=None):
    """Currents at 1 MHz; extra maps (side, unit) to added (to_sump, to_sumn) in fF.

    The unit "cs" is a sampling capacitor, written only when sampling_ff is given.
    """
    omega = 2 * 3.141592653589793 * 1e6
    labels = list(range(8)) + (["cs"] if sampling_ff else [])
    lines = ["side unit frequency i_sump i_sumn"]
    for side in ("p", "n"):
        for unit in labels:
            nominal = sampling_ff if unit == "cs" else unit_ff
            to_p, to_n = (nominal, 0.0) if side == "p" else (0.0, nominal)
            add_p, add_n = extra.get((side, unit), (0.0, 0.0))
            lines.append(f"{side} {unit} 1e6 {omega * (to_p + add_p) * 1e-15:.9e} {omega * (to_n + add_n) * 1e-15:.9e}")
    return lines


def settle_record(step, tau, width):
    """ph2 rises at 100 ns and stays high for width; v1 follows an exponential from zero."""
    import math
    rows = ["time ph2 v1p v1n vdd"]
    rise = 100e-9
    steps = 4000
    stop = rise + width + 50e-9
    for k in range(steps + 1):
        time = stop * k / steps
        high = rise <= time <= rise + width
        output = step * (1 - math.exp(-(time - rise) / tau)) if time >= rise else 0.0
        rows.append(f"{time:.9e} {VDD if high else 0.0:.6e} {VDD / 2 + output / 2:.9e} {VDD / 2 - output / 2:.9e} {VDD:.6e}")
    return rows


def ramp_record(segments, tau, width):
    """ph2 rises at 100 ns for width; v1 rises through segments of (rate in V/s, duration), then
    approaches the final value exponentially with time constant tau from where the last one ends."""
    import math
    rows = ["time ph2 v1p v1n vdd"]
    rise = 100e-9
    ends, level, at = [], 0.0, 0.0
    for rate, duration in segments:
        ends.append((at, level, rate))
        level += rate * duration
        at += duration
    tail_from, tail_level, tail_size = at, level, 1.0 - level
    grid = 0.25e-9
    for k in range(int(round((rise + width + 50e-9) / grid)) + 1):
        time = k * grid
        since = time - rise
        if since < 0:
            output = 0.0
        elif since >= tail_from:
            output = tail_level + tail_size * (1 - math.exp(-(since - tail_from) / tau))
        else:
            start, base, rate = [end for end in ends if end[0] <= since][-1]
            output = base + rate * (since - start)
        high = rise <= time <= rise + width
        rows.append(f"{time:.9e} {VDD if high else 0.0:.6e} {VDD / 2 + output / 2:.12e} {VDD / 2 - output / 2:.12e} {VDD:.6e}")
    return rows


def startup_record(cycles, code_from, cm_from):
    """Codes far off until code_from, common mode 50 mV off until cm_from, settled after."""
    header = ["time", "ph2", "vcm", "vdd"] + [f"d{unit}" for unit in range(8)]
    header += ["v1p", "v1n", "v2p", "v2n"]
    rows = [" ".join(header)]
    step = PERIOD / 8
    for cycle in range(cycles):
        code = 8 if cycle < code_from else (4 if cycle % 2 else 5)
        offset = 0.05 if cycle < cm_from else 0.005
        for k in range(8):
            time = cycle * PERIOD + k * step
            ph2 = VDD if 4 < k < 8 else 0.0
            values = [time, ph2, VDD / 2, VDD] + levels(code)
            values += [VDD / 2 + offset + 0.1, VDD / 2 + offset - 0.1, VDD / 2 - offset, VDD / 2 - offset]
            rows.append(" ".join(f"{value:.6e}" for value in values))
    return rows


if __name__ == "__main__":
    full = text(dc_record(150))
    write("dc_full.dat", full)
    write("dc_short.dat", text(dc_record(100)))

    # v2 a quarter LSB below the bin of code 5 in cycle 21 and half an LSB above it in cycle 30,
    # in both orders
    write("dc_outside_low_first.dat", text(dc_record(150, {21: 0.03125, 30: 0.25})))
    write("dc_outside_high_first.dat", text(dc_record(150, {21: 0.25, 30: 0.03125})))

    # one value with a letter in place of its exponent mark
    garbled = list(full)
    garbled[500] = garbled[500].replace("e-", "x-", 1)
    write("dc_garbled.dat", garbled)

    # record cut off inside its last row
    cut = full[:700]
    cut[-1] = " ".join(cut[-1].split()[:5])
    write("dc_cut_row.dat", cut)

    # a P unit with 0.4 fF to the opposite summing node
    write("array_coupled.dat", array_record({("p", 3): (0.0, 0.4)}))

    # one unit high and one low, in both orders
    write("array_high_first.dat", array_record({("p", 1): (0.3, 0.0), ("n", 6): (0.0, -0.5)}))
    write("array_low_first.dat", array_record({("p", 1): (-0.5, 0.0), ("n", 6): (0.0, 0.3)}))

    # one unit left out
    write("array_missing_unit.dat", array_record({})[:-1])

    # header without the frequency column
    write("array_bad_header.dat", ["side unit i_sump i_sumn", "p 0 1 2"])

    # a current with a letter in place of its exponent mark, and a unit written twice
    garbled = array_record({})
    garbled[5] = garbled[5].replace("e-", "x-", 1)
    write("array_garbled.dat", garbled)
    write("array_twice.dat", array_record({}) + [array_record({})[3]])

    # second array: 25 fF units and 400 fF sampling capacitors, both sides off nominal
    known = {("p", 2): (0.05, 0.0), ("n", 5): (0.0, -0.03), ("p", "cs"): (0.8, 0.0), ("n", "cs"): (0.0, -0.4)}
    write("array_second.dat", array_record(known, unit_ff=25.0, sampling_ff=400.0))
    write("array_second_no_sampling.dat", array_record(known, unit_ff=25.0))

    # settling: 0.5 V step with a 7 ns time constant, rising and falling, then a short last pulse
    write("settle_rise.dat", settle_record(0.5, 7e-9, 1e-6))
    write("settle_fall.dat", settle_record(-0.5, 7e-9, 1e-6))
    write("settle_short.dat", settle_record(0.5, 7e-9, 100e-9))

    # 1 V step slewing at 40 and 100 V/us in both orders, then a 4 ns exponential tail
    write("settle_slow_rate_first.dat", ramp_record([(40e6, 4e-9), (100e6, 6e-9)], 4e-9, 1e-6))
    write("settle_fast_rate_first.dat", ramp_record([(100e6, 6e-9), (40e6, 4e-9)], 4e-9, 1e-6))

    # a kick of 0.4 V away from the final value in 0.5 ns, then slewing back at 60 V/us
    write("settle_kick.dat", ramp_record([(-800e6, 0.5e-9), (60e6, 20e-9)], 4e-9, 1e-6))

    # a drift at 1 V/us through the whole pulse, which never settles
    write("settle_drift.dat", ramp_record([(1e6, 999e-9)], 4e-9, 1e-6))

    # one value with a letter in place of its exponent mark
    garbled = settle_record(0.5, 7e-9, 1e-6)
    garbled[1500] = garbled[1500].replace("e-", "x-", 1)
    write("settle_garbled.dat", garbled)

    # start-up: code and common mode settle at known cycles
    write("startup_settles.dat", startup_record(48, code_from=10, cm_from=14))
    write("startup_never.dat", startup_record(48, code_from=10, cm_from=60))
