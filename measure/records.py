"""Reading the tables that the benches write with ngspice's wrdata."""

import numpy as np


class RecordError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with 'time' and each requested name. A missing file, a
    header without a requested vector, a non-numeric row or a record too short
    to hold a waveform raises RecordError.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error

    if not header or header[0] != "time":
        raise RecordError(f"{path}: no header with a time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")

    table = []
    for number, line in enumerate(rows.splitlines(), start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            table.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
    if len(table) < 3:
        raise RecordError(f"{path}: {len(table)} rows, too few for a waveform")

    data = np.array(table)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")

    columns = {"time": time}
    for name in names:
        columns[name] = data[:, header.index(name)]
    return columns
