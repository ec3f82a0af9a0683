"""Columns of an ngspice wrdata record"""

import math
from pathlib import Path


class RecordError(Exception):
    pass


def read_columns(path, required):
    """Named columns of a file written with wr_singlescale and wr_vecnames, over a rising time scale."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in required if name not in names]
    if missing:
        raise RecordError(f"{path}: no column {missing[0]} in the header {names}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 3 or any(b <= a for a, b in zip(time, time[1:])):
        raise RecordError(f"{path}: time must rise over at least three points")
    return columns
