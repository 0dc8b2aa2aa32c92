"""Writes the path_* records in this folder: python3 tests/cases/path_make_cases.py."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
PERIOD = 156.25e-9
VDD = 1.8
EDGE = 0.2e-9
PH1D_FALL = 78.8e-9
PH1D_RISE = 155.5e-9
PH2_FALL = 154.5e-9
SETTLE = 1e-12


def square(start, stop, at):
    """A pulse high from start to stop with linear edges of EDGE, crossing VDD/2 at start and stop."""
    if start - EDGE / 2 < at < start + EDGE / 2:
        return VDD * (at - start + EDGE / 2) / EDGE
    if stop - EDGE / 2 < at < stop + EDGE / 2:
        return VDD * (stop + EDGE / 2 - at) / EDGE
    return VDD if start <= at <= stop else 0.0


def record(cycles, gaps, paths):
    """ph1d low from 78.8 ns to 155.5 ns of each cycle; ph2 rises gaps[k] after the ph1d fall;
    d0 toggles paths[k] after it, and d1 toggles 1 ns earlier in the opposite direction.
    pos_en0 follows ph2, so every enable edge takes 0.16 ns from 10 to 90%."""
    times = set()
    for cycle in range(cycles):
        base = cycle * PERIOD
        fall = base + PH1D_FALL
        marks = [fall, fall + gaps[cycle % len(gaps)], base + PH2_FALL, base + PH1D_RISE]
        marks += [fall + paths[cycle % len(paths)], fall + paths[cycle % len(paths)] - 1e-9]
        for mark in marks:
            times.update({mark - EDGE / 2, mark, mark + EDGE / 2})
        times.update({base + SETTLE, base + PERIOD - SETTLE})
    times = sorted(t for t in times if 0 <= t <= cycles * PERIOD)
    if times[0] > 0:
        times.insert(0, 0.0)

    header = ["time", "vdd", "ph1d", "ph2"] + [f"d{unit}" for unit in range(8)]
    rows = [" ".join(header + ["pos_en0", "pos_enb0", "neg_en0", "neg_enb0"])]
    for at in times:
        cycle = int(at // PERIOD)
        base = cycle * PERIOD
        fall = base + PH1D_FALL
        ph1d = VDD - square(fall, base + PH1D_RISE, at)
        ph2 = square(fall + gaps[cycle % len(gaps)], base + PH2_FALL, at)
        before = cycle % 2
        edge = fall + paths[cycle % len(paths)]
        d0 = square(edge, base + 2 * PERIOD, at) if before == 0 else VDD - square(edge, base + 2 * PERIOD, at)
        d1 = VDD - square(edge - 1e-9, base + 2 * PERIOD, at) if before == 0 else square(edge - 1e-9, base + 2 * PERIOD, at)
        levels = [d0, d1] + [0.0] * 6
        enables = [ph2, VDD - ph2, 0.0, VDD]
        rows.append(" ".join(f"{value:.9e}" for value in [at, VDD, ph1d, ph2] + levels + enables))
    return rows


def log(leads, runs=3, cut=False):
    """An ngspice log of runs transient runs, each with one lag warning per lead (in s) listed for it.

    The bench's first run is its trip point search; the two recorded runs follow.
    """
    rows = ["Note: Compatibility modes selected: hs a", "Circuit: * run at tt, 1.8 v, 27 c"]
    for run in range(runs):
        rows += ["Reducing trtol to 1 for xspice 'A' devices", "Initial Transient Solution"]
        for number, lead in enumerate(leads[run] if run < len(leads) else []):
            analog = (number + 1) * PERIOD + PH1D_RISE
            rows += ["", "Instance: a.xdwa.alogic   Message: XSPICE time is behind vtime:",
                     f"XSPICE {analog:.16g}", f"Cosim  {analog + lead:.16g}"]
        rows.append("No. of Data Rows : 144170")
    if cut:
        rows += ["Instance: a.xdwa.alogic   Message: XSPICE time is behind vtime:", "XSPICE 1.5e-07"]
    return rows


def write(name, rows):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(rows) + "\n")


def main():
    write("path_known.dat", record(19, [6.5e-9], [3.0e-9]))
    write("path_worst_first.dat", record(19, [5.5e-9, 7.0e-9], [4.0e-9, 2.0e-9]))
    write("path_worst_last.dat", record(19, [7.0e-9, 5.5e-9], [2.0e-9, 4.0e-9]))
    write("path_late.dat", record(19, [5.0e-9], [3.0e-9, 6.0e-9]))
    short = record(10, [6.5e-9], [3.0e-9])
    write("path_short.dat", short)
    full = record(19, [6.5e-9], [3.0e-9])
    write("path_cut_row.dat", full[:200] + [" ".join(full[200].split()[:7])])
    garbled = list(full)
    garbled[150] = garbled[150].replace("e", "x", 2)
    write("path_garbled.dat", garbled)

    write("path_clean.log", log([[], [], []]))
    write("path_lag_first.log", log([[0.3e-9, 0.12e-9], [0.05e-9], []]))
    write("path_lag_last.log", log([[], [0.05e-9], [0.12e-9, 0.3e-9]]))
    write("path_lag_one_run.log", log([[0.3e-9]], runs=1))
    write("path_lag_two_runs.log", log([[], [0.3e-9]], runs=2))
    write("path_lag_cut.log", log([[0.3e-9], [], []], cut=True))
    garbled = log([[0.3e-9], [], []])
    garbled[garbled.index(next(row for row in garbled if row.startswith("Cosim")))] = "Cosim  1.5x-07"
    write("path_lag_garbled.log", garbled)


if __name__ == "__main__":
    main()
