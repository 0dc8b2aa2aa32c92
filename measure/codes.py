"""Output codes of the modulator, read from the latched DWA buffer during ph2."""

from .edges import crossings, value_at

UNITS = 8


class CodeError(Exception):
    pass


def ph2_windows(time, ph2, vdd):
    rises = crossings(time, ph2, vdd / 2, "rise")
    falls = crossings(time, ph2, vdd / 2, "fall")
    windows = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            windows.append((rise, later[0]))
    return windows


def sample_codes(table, vdd):
    """One code a cycle: the count of ones in d[7:0] at the middle of each ph2 pulse."""
    time = table["time"]
    codes = []
    for rise, fall in ph2_windows(time, table["ph2"], vdd):
        middle = (rise + fall) / 2
        codes.append(sum(value_at(time, table[f"d{unit}"], middle) > vdd / 2 for unit in range(UNITS)))
    return codes


def mean_fs(codes, skip, count):
    if len(codes) < skip + count:
        raise CodeError(f"{len(codes)} cycles in the record, {skip + count} needed")
    measured = codes[skip:skip + count]
    return sum((code - UNITS / 2) / (UNITS / 2) for code in measured) / count


def code_columns():
    return ["time", "ph2"] + [f"d{unit}" for unit in range(UNITS)]
