# ---------------------------------------------------------------------------
# waveform.py  Reader for ngspice wrdata tables
# ---------------------------------------------------------------------------

import math
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path, required):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to list of floats. Every name in
    required must be present, and every row must parse completely.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    names = lines[0].split()
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed value {field!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: non-finite value in {name}")
            columns[name].append(value)
    return columns


def value_at(times, values, when):
    """Linear interpolation of a sampled waveform at one time."""
    if not times or when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:g} outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, rising=True):
    """Times at which a waveform crosses level in one direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found
