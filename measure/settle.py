"""Settling error of an integrator, 60 ns into its integrate phase."""

import argparse
import os
import sys

from .codes import ph2_windows
from .edges import value_at
from .records import RecordError, read_table

SETTLE_TIME = 60e-9
FINAL_GUARD = 1e-9


class SettleError(Exception):
    pass


def settling_error(table, vdd, settle_time=SETTLE_TIME, output="v1"):
    """Error at settle_time after the last ph2 rise, against the value just before ph2 falls."""
    time = table["time"]
    windows = ph2_windows(time, table["ph2"], vdd)
    if not windows:
        raise SettleError("no complete ph2 pulse in the record")
    rise, fall = windows[-1]
    if fall - rise < 2 * settle_time:
        raise SettleError(f"the last ph2 pulse lasts {(fall - rise) * 1e9:.1f} ns, too short to show the final value")

    output = [p - n for p, n in zip(table[f"{output}p"], table[f"{output}n"])]
    start = value_at(time, output, rise)
    final = value_at(time, output, fall - FINAL_GUARD)
    settled = value_at(time, output, rise + settle_time)
    step = final - start
    if abs(step) < 1e-3:
        raise SettleError(f"step of {step * 1e3:.3f} mV is too small to judge settling")
    return abs(settled - final) / abs(step) * 100, step


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.settle")
    parser.add_argument("record", nargs="?")
    parser.add_argument("--output", choices=["v1", "v2"], default="v1")
    options = parser.parse_args(argv[1:])
    bench = f"int{options.output[1]}_settle"
    path = options.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.dat")
    try:
        table = read_table(path, ["time", "ph2", f"{options.output}p", f"{options.output}n", "vdd"])
        error, step = settling_error(table, table["vdd"][-1], output=options.output)
    except (RecordError, SettleError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print(f"step_v = {step:.6f}")
    print(f"error_pct = {error:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
