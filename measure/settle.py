"""Settling of an integrator after its largest step, read over its last integrate phase."""

import argparse
import math
import os
import sys

from .codes import ph2_windows
from .edges import value_at
from .records import RecordError, read_table

SETTLE_TIME = 60e-9
FINAL_GUARD = 1e-9
TAU_LEVELS = (1e-2, 1e-3)
TAU_SPAN = 2 * SETTLE_TIME
GRID = 0.25e-9
SLEW_WINDOW = 1e-9


class SettleError(Exception):
    pass


class Step:
    """Differential output over the last ph2 pulse, from its rise to just before its fall."""

    def __init__(self, table, vdd, output="v1"):
        self.time = table["time"]
        windows = ph2_windows(self.time, table["ph2"], vdd)
        if not windows:
            raise SettleError("no complete ph2 pulse in the record")
        self.rise, self.fall = windows[-1]
        if self.fall - self.rise < 2 * SETTLE_TIME:
            width = (self.fall - self.rise) * 1e9
            raise SettleError(f"the last ph2 pulse lasts {width:.1f} ns, too short to show the final value")

        self.output = [p - n for p, n in zip(table[f"{output}p"], table[f"{output}n"])]
        self.start = self.at(0.0)
        self.final = value_at(self.time, self.output, self.fall - FINAL_GUARD)
        self.size = self.final - self.start
        if abs(self.size) < 1e-3:
            raise SettleError(f"step of {self.size * 1e3:.3f} mV is too small to judge settling")

    def at(self, delay):
        return value_at(self.time, self.output, self.rise + delay)

    def error(self, delay):
        """Distance from the final value, as a fraction of the step."""
        return (self.final - self.at(delay)) / self.size


def settling_error(table, vdd, settle_time=SETTLE_TIME, output="v1"):
    """Error at settle_time after the last ph2 rise, against the value just before ph2 falls."""
    step = Step(table, vdd, output)
    return abs(step.error(settle_time)) * 100, step.size


def level_time(step, level, span=TAU_SPAN):
    """First time after the rise at which the error falls to level, interpolated on its log."""
    before = abs(step.error(0.0))
    for k in range(1, int(round(span / GRID)) + 1):
        error = abs(step.error(k * GRID))
        if error <= level:
            if error <= 0 or before <= level:
                return k * GRID
            share = math.log(before / level) / math.log(before / error)
            return (k - 1 + share) * GRID
        before = error
    raise SettleError(f"the error does not fall to {level * 100:g}% within {span * 1e9:g} ns")


def time_constant(step, levels=TAU_LEVELS):
    """Linear settling time constant from the log slope of the error between two levels."""
    high, low = levels
    start, stop = level_time(step, high), level_time(step, low)
    if stop <= start:
        raise SettleError(f"the error falls from {high * 100:g}% to {low * 100:g}% in no time")
    return (stop - start) / math.log(high / low)


def slew_rate(step, span=SETTLE_TIME, window=SLEW_WINDOW):
    """Largest change toward the final value over any window within span of the rise, divided by
    window. The kick away from the final value when the phase starts is not slewing."""
    points = int(round(window / GRID))
    values = [step.at(k * GRID) for k in range(int(round(span / GRID)) + 1)]
    sign = 1 if step.size > 0 else -1
    return max(sign * (later - earlier) for earlier, later in zip(values, values[points:])) / window


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.settle")
    parser.add_argument("record", nargs="?")
    parser.add_argument("--output", choices=["v1", "v2"], default="v1")
    options = parser.parse_args(argv[1:])
    bench = f"int{options.output[1]}_settle"
    path = options.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.dat")
    try:
        table = read_table(path, ["time", "ph2", f"{options.output}p", f"{options.output}n", "vdd"])
        step = Step(table, table["vdd"][-1], options.output)
        error = abs(step.error(SETTLE_TIME)) * 100
        tau = time_constant(step)
        slew = slew_rate(step)
    except (RecordError, SettleError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print(f"start_v = {step.start:.6f}")
    print(f"step_v = {step.size:.6f}")
    print(f"error_pct = {error:.6f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"slew_v_per_us = {slew * 1e-6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
