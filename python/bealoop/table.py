"""Reading ngspice wrdata tables, and the CPU time of the simulators."""

import math
import resource
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A simulator output that can't be measured: missing, garbled or too short."""


def children_seconds():
    """User and system CPU seconds of this process's children that have ended so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_wrdata(path, names):
    """Columns of a wrdata file as {name: array}, with the time of the first column as 'time'.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such simulator output")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:80]}") from None
        if not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows, too short to measure")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, linearly interpolated."""
    above = values > level
    if rising:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[where], time[where + 1]
    v0, v1 = values[where], values[where + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def average(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
