"""Effective capacitance of each array unit from the currents into both held summing nodes."""

import math
import os
import sys

UNITS = 8


class ArrayError(Exception):
    pass


def read_units(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ArrayError(f"{path}: cannot read the record ({error.strerror})") from error
    if not lines or lines[0] != ["side", "unit", "frequency", "i_sump", "i_sumn"]:
        raise ArrayError(f"{path}: the header is not 'side unit frequency i_sump i_sumn'")

    units = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5 or fields[0] not in ("p", "n"):
            raise ArrayError(f"{path}, line {number}: expected a side (p or n) and four fields")
        try:
            unit = int(fields[1])
            frequency, into_p, into_n = (float(field) for field in fields[2:])
        except ValueError as error:
            raise ArrayError(f"{path}, line {number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in (frequency, into_p, into_n)) or frequency <= 0:
            raise ArrayError(f"{path}, line {number}: a value is not finite or the frequency is not positive")
        units[(fields[0], unit)] = (frequency, into_p, into_n)

    expected = {(side, unit) for side in ("p", "n") for unit in range(UNITS)}
    if set(units) != expected:
        missing = sorted(expected - set(units))
        raise ArrayError(f"{path}: units missing or extra, missing {missing}")
    return units


def effective_capacitances(units):
    """Own summing node minus the opposite one, since the integrator sees their difference."""
    capacitances = {}
    for (side, unit), (frequency, into_p, into_n) in units.items():
        own, opposite = (into_p, into_n) if side == "p" else (into_n, into_p)
        capacitances[(side, unit)] = (own - opposite) / (2 * math.pi * frequency)
    return capacitances


def max_deviation_pct(capacitances):
    values = list(capacitances.values())
    mean = sum(values) / len(values)
    if mean <= 0:
        raise ArrayError(f"mean effective capacitance {mean:.4g} F is not positive")
    return max(abs(value - mean) for value in values) / mean * 100, mean


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "array_ac.dat")
    try:
        capacitances = effective_capacitances(read_units(path))
        deviation, mean = max_deviation_pct(capacitances)
    except ArrayError as error:
        print(f"array_ac: {error}", file=sys.stderr)
        return 1
    for (side, unit), value in sorted(capacitances.items()):
        print(f"unit {side}{unit}: {value * 1e15:.4f} fF")
    print(f"mean_unit_ff = {mean * 1e15:.5f}")
    print(f"max_dev_pct = {deviation:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
