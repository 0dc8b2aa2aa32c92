"""Delay from the falling edge of ph1d to the last DWA output edge, and the nonoverlap gap."""

import os
import re
import sys

from .edges import crossings
from .records import RecordError, read_table

PERIOD = 156.25e-9
SKIP_CYCLES = 2
MEASURED_CYCLES = 16
UNITS = 8
COLUMNS = ["time", "vdd", "ph1d", "ph2"] + [f"d{unit}" for unit in range(UNITS)]
DRIVER_LINES = ["pos_en0", "pos_enb0", "neg_en0", "neg_enb0"]
RECORDS = (("", "dwa_path_1m.dat"), ("_1uv", "dwa_path_1u.dat"))
SEARCH_RUNS = 1  # the trip point search before the recorded runs
LOG = "run.log"
LAG_WARNING = "XSPICE time is behind vtime:"
RUN_DONE = "No. of Data Rows"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class PathError(Exception):
    pass


def cycle_timing(table, skip=SKIP_CYCLES, count=MEASURED_CYCLES, period=PERIOD):
    """For each measured cycle: (ph1d fall, ph2 rise, last d edge) in seconds.

    The last d edge is the latest crossing of VDD/2 on any d line between the ph1d fall and
    the next ph1d rise, so a decision that misses the latch shows as the latch reopening
    when ph2 falls.
    """
    time = table["time"]
    half = table["vdd"][-1] / 2
    falls = [t for t in crossings(time, table["ph1d"], half, "fall") if t >= skip * period]
    opens = crossings(time, table["ph1d"], half, "rise")
    latches = crossings(time, table["ph2"], half, "rise")
    edges = []
    for unit in range(UNITS):
        line = table[f"d{unit}"]
        edges += crossings(time, line, half, "rise") + crossings(time, line, half, "fall")

    cycles = []
    for fall in falls[:count]:
        latch = next((t for t in latches if t > fall), None)
        reopen = next((t for t in opens if t > fall), None)
        if latch is None or reopen is None:
            break
        inside = [t for t in edges if fall < t < reopen]
        if not inside:
            raise PathError(f"no d line switched after the ph1d fall at {fall * 1e9:.2f} ns")
        cycles.append((fall, latch, max(inside)))
    if len(cycles) < count:
        raise PathError(f"the record holds {len(cycles)} complete cycles after the first {skip}, {count} needed")
    return cycles


def summarise(cycles, lag=0.0):
    """Worst path and smallest gap in ns, and the number of cycles whose d settled after ph2 rose.

    lag, in seconds, is added to every d edge.
    """
    path = (max(last - fall for fall, latch, last in cycles) + lag) * 1e9
    gap = min(latch - fall for fall, latch, last in cycles) * 1e9
    late = sum(1 for fall, latch, last in cycles if last + lag > latch)
    return path, gap, late


def slowest_edge(table, lines, start):
    """Longest 10 to 90% transition, in ns, on any of lines after start.

    A start that falls back through its own level before the far level is a glitch, not an edge.
    """
    time = table["time"]
    vdd = table["vdd"][-1]
    back = {"rise": "fall", "fall": "rise"}
    slowest = None
    for name in lines:
        values = table[name]
        for near, far, direction in ((0.1, 0.9, "rise"), (0.9, 0.1, "fall")):
            ends = crossings(time, values, far * vdd, direction)
            returns = crossings(time, values, near * vdd, back[direction])
            for begin in crossings(time, values, near * vdd, direction):
                end = next((t for t in ends if t >= begin), None)
                undo = next((t for t in returns if t > begin), None)
                if begin < start or end is None or (undo is not None and undo < end):
                    continue
                slowest = max(slowest or 0.0, (end - begin) * 1e9)
    if slowest is None:
        raise PathError(f"no full edge on {', '.join(lines)}")
    return slowest


def cosim_lag(text, runs=len(RECORDS) + SEARCH_RUNS):
    """Largest lead of the d_cosim logic over the analog time, in ns, from an ngspice log.

    The logic cannot step back when the solver rejects a step, so an input edge inside that
    lead reaches it late. A log without the warning has no lead, but it must show every
    transient run finished.
    """
    lines = text.splitlines()
    finished = sum(1 for line in lines if RUN_DONE in line)
    if finished != runs:
        raise PathError(f"the log shows {finished} finished transient runs, {runs} expected")
    lag = 0.0
    for number, line in enumerate(lines):
        if LAG_WARNING not in line:
            continue
        pair = lines[number + 1:number + 3]
        analog = re.fullmatch(rf"\s*XSPICE\s+({NUMBER})\s*", pair[0]) if pair else None
        logic = re.fullmatch(rf"\s*Cosim\s+({NUMBER})\s*", pair[1]) if len(pair) > 1 else None
        if not analog or not logic:
            raise PathError(f"log line {number + 1}: the lag warning lacks its XSPICE and Cosim times")
        lead = (float(logic.group(1)) - float(analog.group(1))) * 1e9
        if not lead >= 0:
            raise PathError(f"log line {number + 1}: a logic lead of {lead:.4g} ns")
        lag = max(lag, lead)
    return lag


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    lines = []
    try:
        try:
            with open(os.path.join(folder, LOG)) as handle:
                lag = cosim_lag(handle.read())
        except OSError as error:
            raise PathError(f"cannot read the ngspice log {LOG} ({error.strerror})") from error
        lines.append(f"cosim_lag_ps = {lag * 1e3:.3f}")

        # The recorded d edges are uncertain by the logic lead, so the path carries it as margin.
        for suffix, name in RECORDS:
            table = read_table(os.path.join(folder, name), COLUMNS)
            path, gap, late = summarise(cycle_timing(table), lag * 1e-9)
            lines.append(f"path{suffix}_ns = {path:.4f}")
            lines.append(f"late_cycles{suffix} = {late}")
            if not suffix:
                lines.append(f"gap_ns = {gap:.4f}")
                drivers = read_table(os.path.join(folder, name), ["time", "vdd"] + DRIVER_LINES)
                lines.append(f"driver_edge_ns = {slowest_edge(drivers, DRIVER_LINES, SKIP_CYCLES * PERIOD):.4f}")
    except (RecordError, PathError, ValueError) as error:
        print(f"dwa_path: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
