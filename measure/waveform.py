"""Reading ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import math

import numpy as np


class MeasureError(Exception):
    """A table or waveform that cannot give the figure asked for."""


def read_table(path, required):
    """Return a dict of column name to numpy array, with 'time' first."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error

    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, no waveform")

    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(values)

    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}

    missing = [name for name in required if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def crossings(time, signal, level, rising=True):
    """Interpolated times where signal crosses level in the given direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    """Signal interpolated at the given times."""
    when = np.atleast_1d(when)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError("a measurement time lies outside the waveform")
    return np.interp(when, time, signal)
