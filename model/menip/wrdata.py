# ==============================================================================
# wrdata.py        Reader of ngspice wrdata tables
# ==============================================================================

import numpy as np


class TableError(ValueError):
    """A wrdata table that cannot be read."""


def read_table(path, names, exact=False, rows=2, error=TableError):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The header must start with time and hold every one of names, or with
    exact be time followed by names alone. Names are matched without case.
    Returns a dict of arrays keyed by time and by each name as given, in
    rising time. Every failure raises error with the path in its message.
    """
    try:
        with open(path) as handle:
            header = [name.lower() for name in handle.readline().split()]
            body = handle.read()
    except OSError as problem:
        raise error(f"cannot read {path}: {problem}") from problem

    wanted = [name.lower() for name in names]
    if exact and header != ["time"] + wanted:
        raise error(f"{path}: header is not time {' '.join(names)}")
    if not header or header[0] != "time":
        raise error(f"{path}: no 'time' header line")
    missing = [name for name, low in zip(names, wanted) if low not in header]
    if missing:
        raise error(f"{path}: vectors missing: {', '.join(missing)}")

    try:
        table = np.array([[float(word) for word in line.split()] for line in body.splitlines() if line.strip()])
    except ValueError as problem:
        raise error(f"{path}: unparsed line: {problem}") from problem
    if table.ndim != 2 or table.shape[0] < rows or table.shape[1] != len(header):
        raise error(f"{path}: ragged table or fewer than {rows} rows")
    if not np.all(np.isfinite(table)):
        raise error(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise error(f"{path}: time runs backwards")

    # ngspice repeats a time point at breakpoints, so the last value is kept
    table = table[np.append(np.diff(table[:, 0]) > 0, True)]
    columns = {"time": table[:, 0]}
    for name, low in zip(names, wanted):
        columns[name] = table[:, header.index(low)]
    return columns
