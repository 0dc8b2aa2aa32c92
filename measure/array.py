"""Effective capacitance of each array unit from the currents into both held summing nodes."""

import argparse
import math
import os
import statistics
import sys

UNITS = 8
SIDES = ("p", "n")
SAMPLING = "cs"  # label of a sampling capacitor in the unit column


class ArrayError(Exception):
    pass


def read_units(path, sampling=False):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ArrayError(f"{path}: cannot read the record ({error.strerror})") from error
    if not lines or lines[0] != ["side", "unit", "frequency", "i_sump", "i_sumn"]:
        raise ArrayError(f"{path}: the header is not 'side unit frequency i_sump i_sumn'")

    units = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5 or fields[0] not in SIDES:
            raise ArrayError(f"{path}, line {number}: expected a side (p or n) and four fields")
        try:
            unit = fields[1] if fields[1] == SAMPLING else int(fields[1])
            frequency, into_p, into_n = (float(field) for field in fields[2:])
        except ValueError as error:
            raise ArrayError(f"{path}, line {number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in (frequency, into_p, into_n)) or frequency <= 0:
            raise ArrayError(f"{path}, line {number}: a value is not finite or the frequency is not positive")
        if (fields[0], unit) in units:
            raise ArrayError(f"{path}, line {number}: unit {fields[0]}{unit} appears twice")
        units[(fields[0], unit)] = (frequency, into_p, into_n)

    expected = {(side, unit) for side in SIDES for unit in range(UNITS)}
    if sampling:
        expected |= {(side, SAMPLING) for side in SIDES}
    if set(units) != expected:
        missing = sorted(map(str, expected - set(units)))
        extra = sorted(map(str, set(units) - expected))
        raise ArrayError(f"{path}: units missing or extra, missing {missing}, extra {extra}")
    return units


def effective_capacitances(units):
    """Own summing node minus the opposite one, since the integrator sees their difference."""
    capacitances = {}
    for (side, unit), (frequency, into_p, into_n) in units.items():
        own, opposite = (into_p, into_n) if side == "p" else (into_n, into_p)
        capacitances[(side, unit)] = (own - opposite) / (2 * math.pi * frequency)
    return capacitances


def dac_units(capacitances):
    return {key: value for key, value in capacitances.items() if key[1] != SAMPLING}


def positive_mean(values):
    mean = sum(values) / len(values)
    if mean <= 0:
        raise ArrayError(f"mean effective capacitance {mean:.4g} F is not positive")
    return mean


def max_deviation_pct(capacitances):
    values = list(capacitances.values())
    mean = positive_mean(values)
    return max(abs(value - mean) for value in values) / mean * 100, mean


def sigma_pct(capacitances):
    """Sample standard deviation over the mean."""
    values = list(capacitances.values())
    return statistics.stdev(values) / positive_mean(values) * 100


def sampling_mismatch_pct(capacitances):
    """P side minus N side over their mean."""
    high, low = capacitances[("p", SAMPLING)], capacitances[("n", SAMPLING)]
    return (high - low) / positive_mean([high, low]) * 100


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.array")
    parser.add_argument("path", nargs="?", help="record to read, in place of --record in $SIGNOFF_DIR")
    parser.add_argument("--record", default="array_ac.dat", help="record name in $SIGNOFF_DIR")
    parser.add_argument("--sampling", action="store_true", help="the record also holds both sampling capacitors")
    options = parser.parse_args(argv[1:])
    path = options.path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.record)
    name = os.path.splitext(os.path.basename(path))[0]

    try:
        capacitances = effective_capacitances(read_units(path, options.sampling))
        units = dac_units(capacitances)
        deviation, mean = max_deviation_pct(units)
        spread = sigma_pct(units)
        if options.sampling:
            sampling_mismatch = sampling_mismatch_pct(capacitances)
    except ArrayError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for side in SIDES:
        for unit in range(UNITS):
            print(f"unit_{side}{unit}_ff = {units[(side, unit)] * 1e15:.5f}")
    print(f"mean_unit_ff = {mean * 1e15:.5f}")
    print(f"max_dev_pct = {deviation:.5f}")
    print(f"sigma_pct = {spread:.5f}")
    if options.sampling:
        for side in SIDES:
            print(f"sampling_{side}_ff = {capacitances[(side, SAMPLING)] * 1e15:.4f}")
        print(f"sampling_mismatch_pct = {sampling_mismatch:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
