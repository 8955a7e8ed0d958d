"""Transient records"""

import numpy as np


class RecordError(ValueError):
    pass


def read(path, names, repeated=0):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time axis and one array a requested vector. Where the
    simulator's step fell below the printed precision, several samples carry
    the same time; up to `repeated` of them are dropped, keeping the last at
    each time. More than that, or a time that falls, is an error.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except FileNotFoundError as error:
        raise RecordError(f"record missing: {path}") from error
    if not header or header[0].lower() != "time":
        raise RecordError(f"{path}: no header line starting with time")
    columns = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise RecordError(f"{path}: no column {missing[0]}")
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two samples")
    width = len(columns)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise RecordError(f"{path}: line {number} has {len(row)} fields, not {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: unparsed value ({error})") from error
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: value not finite")
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise RecordError(f"{path}: time does not increase")
    same = int(np.count_nonzero(step == 0))
    if same > repeated:
        raise RecordError(f"{path}: time does not increase ({same} repeated samples)")
    if same:
        table = table[np.append(step > 0, True)]
    time = table[:, 0]
    return time, [table[:, columns.index(name.lower())] for name in names]
