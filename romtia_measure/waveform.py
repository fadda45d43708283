"""Reading ngspice wrdata tables."""

import math
from pathlib import Path


class MeasureError(Exception):
    """A bench result that can't be measured."""


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of lists keyed by the requested column names; the first
    column is always returned as "time".
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: columns {missing} not in header {header}")

    table = {"time": []}
    table.update({name: [] for name in columns})
    index = {name: header.index(name) for name in columns}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        table["time"].append(values[0])
        for name in columns:
            table[name].append(values[index[name]])

    times = table["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return table


def interpolate(times, values, at):
    """Linear interpolation of a sampled signal at one time."""
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"time {at:g} outside the record {times[0]:g} to {times[-1]:g}")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    weight = (at - times[low]) / span if span > 0 else 0.0
    return values[low] + weight * (values[high] - values[low])


def mean_between(times, values, start, stop, points=64):
    """Mean of a signal over a window, from evenly spaced interpolated samples."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    step = (stop - start) / (points - 1)
    return sum(interpolate(times, values, start + k * step) for k in range(points)) / points


def crossing(times, values, level, rising=True, after=None):
    """First time the signal crosses level in the given direction."""
    for k in range(1, len(times)):
        if after is not None and times[k] < after:
            continue
        before, now = values[k - 1], values[k]
        if rising and before < level <= now or not rising and before > level >= now:
            fraction = (level - before) / (now - before)
            return times[k - 1] + fraction * (times[k] - times[k - 1])
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:g}")
