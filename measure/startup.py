"""Cycles from power-up until the integrators hold common mode and the codes stay near mid-scale."""

import os
import sys

from .codes import UNITS, ph2_windows
from .edges import value_at
from .records import RecordError, read_table

PERIOD = 156.25e-9
CYCLES = 40                       # the bench's run: the row's 32 cycles and eight more
CM_LIMIT = 20e-3
CODE_CENTRE = 4
CODE_RANGE = 1
OUTPUTS = ("v1p", "v1n", "v2p", "v2n")


class StartupError(Exception):
    pass


def cycle_states(table, vdd, period):
    """For each ph2 pulse: its cycle number from time zero, the code, and both common-mode errors."""
    time = table["time"]
    states = []
    for rise, fall in ph2_windows(time, table["ph2"], vdd):
        middle = (rise + fall) / 2
        code = sum(value_at(time, table[f"d{unit}"], middle) > vdd / 2 for unit in range(UNITS))
        vcm = value_at(time, table["vcm"], middle)
        v1p, v1n, v2p, v2n = (value_at(time, table[name], middle) for name in OUTPUTS)
        states.append((int(rise // period), code, (v1p + v1n) / 2 - vcm, (v2p + v2n) / 2 - vcm))
    return states


def settled_cycle(states, cycles):
    """First cycle from which every later one holds; cycles + 1 when the record ends unsettled."""
    if not states:
        raise StartupError("no complete ph2 pulse in the record")
    if states[-1][0] < cycles - 2:
        raise StartupError(f"the record ends at cycle {states[-1][0]}, {cycles} expected")
    first = cycles + 1
    for cycle, code, cm1, cm2 in reversed(states):
        if abs(code - CODE_CENTRE) > CODE_RANGE or abs(cm1) >= CM_LIMIT or abs(cm2) >= CM_LIMIT:
            break
        first = cycle
    return first


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat")
    columns = ["time", "ph2", "vcm", "vdd"] + [f"d{unit}" for unit in range(UNITS)] + list(OUTPUTS)
    try:
        table = read_table(path, columns)
        states = cycle_states(table, table["vdd"][-1], PERIOD)
        first = settled_cycle(states, CYCLES)
    except (RecordError, StartupError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print("codes: " + " ".join(str(code) for _, code, _, _ in states))
    if first > CYCLES:
        print(f"startup: not settled within {CYCLES} cycles")
    print(f"cycles = {first}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
