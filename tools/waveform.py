# ============================================================================
# waveform.py  reads tables written by ngspice's wrdata
# ============================================================================
"""Tables come from `wrdata` with wr_singlescale and wr_vecnames set: one
header line of names, then one row a time point, the scale first."""

import math


class WaveformError(Exception):
    """A table that can't be read."""


def read_table(path, names):
    """Returns {name: list of floats} for the scale and every name asked for."""
    try:
        with open(path) as table:
            lines = [line.split() for line in table if line.strip()]
    except OSError as error:
        raise WaveformError(str(error)) from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few rows")
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise WaveformError(f"{path}: no column {name}")
        columns[name] = header.index(name.lower())
    data = {"time": []}
    data.update({name: [] for name in names})
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}: row {number} has {len(row)} fields")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise WaveformError(f"{path}: row {number}: {error}") from error
        if any(math.isnan(value) for value in values):
            raise WaveformError(f"{path}: row {number} holds nan")
        data["time"].append(values[0])
        for name, index in columns.items():
            data[name].append(values[index])
    times = data["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path}: time does not rise")
    return data


def value_at(times, values, moment):
    """Linear interpolation; a moment outside the table is an error."""
    if not times[0] <= moment <= times[-1]:
        raise WaveformError(f"time {moment:g} is outside the table")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (moment - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, rising):
    """Times at which values cross level in the given direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found
