"""Waveform files and clock edges"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform or record that can't be measured."""


def read_table(path, needed):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array}. Every name in needed must be present, every row complete and every value
    finite, and time must rise; anything else raises MeasurementError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    if any(len(line) != len(names) for line in lines[1:]):
        raise MeasurementError(f"{path}: rows of unequal length")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable value ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not finite")
    table = {name: rows[:, column] for column, name in enumerate(names)}
    missing = [name for name in needed if name.lower() not in table]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    if np.any(np.diff(table[names[0]]) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    table["time"] = table[names[0]]
    return table


def rising_edges(time, signal, level):
    """Times at which signal rises through level, interpolated between raw points."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    """Linear interpolation of signal at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("an instant lies outside the record")
    return np.interp(instants, time, signal)


def cycle_charge(time, current, edges):
    """Charge of current in each interval between consecutive edges, by the trapezoidal rule.

    The raw points are used as they are, and the edges are added as interpolated points, so that no
    charge is counted twice or lost at a boundary.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges")
    if edges[0] < time[0] or edges[-1] > time[-1] or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges outside the record or out of order")
    points = np.union1d(time, edges)
    values = np.interp(points, time, current)
    running = np.concatenate([[0.0], np.cumsum(np.diff(points) * (values[1:] + values[:-1]) / 2)])
    at_edges = np.interp(edges, points, running)
    return np.diff(at_edges)


def logic_level(values, threshold):
    return (np.asarray(values) > threshold).astype(int)


def hamming_weight(codes):
    return np.array([bin(int(code)).count("1") for code in codes])


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{what} is not a finite number")
    return value
