"""Strict reader for ngspice wrdata tables written with wr_vecnames and wr_singlescale."""

import math


class RecordError(Exception):
    pass


def read_table(path, columns, min_rows=2):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from error

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise RecordError(f"{path}: the record is empty")

    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path}: the header lacks {', '.join(missing)}")
    index = {name: header.index(name) for name in columns}

    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path}, line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}, line {number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}, line {number}: a value is not finite")
        for name in columns:
            table[name].append(values[index[name]])

    rows = len(lines) - 1
    if rows < min_rows:
        raise RecordError(f"{path}: {rows} rows, at least {min_rows} needed")
    if "time" in table:
        time = table["time"]
        if any(later < earlier for earlier, later in zip(time, time[1:])):
            raise RecordError(f"{path}: time runs backwards")
    return table
