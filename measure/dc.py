"""Mean code and power of a whole-modulator run with a DC input."""

import os
import sys

from . import inloop
from .codes import CodeError, code_columns, mean_fs, ph2_windows, sample_codes
from .power import PowerError, mean_power
from .records import RecordError, read_table

SETTLE_CYCLES = 8
MEASURED_CYCLES = 128


def measure(path):
    table = read_table(path, code_columns() + ["vdd", "ptot"] + inloop.columns())
    vdd = table["vdd"][-1]
    codes = sample_codes(table, vdd)
    mean = mean_fs(codes, SETTLE_CYCLES, MEASURED_CYCLES)
    windows = ph2_windows(table["time"], table["ph2"], vdd)
    if len(windows) < SETTLE_CYCLES + MEASURED_CYCLES + 1:
        raise CodeError(f"{len(windows)} ph2 pulses, {SETTLE_CYCLES + MEASURED_CYCLES + 1} needed for the power window")
    start = windows[SETTLE_CYCLES][0]
    stop = windows[SETTLE_CYCLES + MEASURED_CYCLES][0]
    power = mean_power(table["time"], table["ptot"], start, stop)
    excess = inloop.worst_excess(inloop.decisions(table, vdd), SETTLE_CYCLES, MEASURED_CYCLES)
    return codes, mean, power, excess


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dc.dat")
    try:
        codes, mean, power, excess = measure(path)
    except (RecordError, CodeError, PowerError, inloop.InloopError, ValueError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"mean_fs = {mean:.6f}")
    print(f"power_mw = {power * 1e3:.6f}")
    print(f"threshold_excess_lsb = {excess:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
