"""Waveform tables written by ngspice."""
import math
import pathlib

import numpy as np


class MeasurementError(Exception):
    """A run's output can't give the figure."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    """One named column, or a clear error."""
    if name not in table:
        raise MeasurementError(f"no column {name}; the table has {', '.join(table)}")
    return table[name]


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = (value - level) * direction > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    low, high = value[index], value[index + 1]
    share = (level - low) / (high - low)
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, value, instants):
    """Values linearly interpolated at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("an instant lies outside the simulated time")
    return np.interp(instants, time, value)


def figure(name, number):
    """One figure line as the benches print it; a figure that is not finite is an error."""
    if number is None or not math.isfinite(number):
        raise MeasurementError(f"{name} has no finite value")
    return f"{name} = {number:.6g}"
