"""Slice count from the enable lines"""

import numpy as np

from .waveform import MeasurementError, value_at

SLICES = 16
COLUMNS = [f"s{k}" for k in range(SLICES)]


def count_at(table, instants, vdd):
    """Number of slice enables above vdd / 2 at each instant."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    high = [value_at(table["time"], table[name], instants) > vdd / 2 for name in COLUMNS]
    return np.sum(high, axis=0).astype(int)


def count_steps(counts):
    """Number of changes in a sequence of counts."""
    counts = np.asarray(counts)
    if counts.size < 2:
        raise MeasurementError("a count record needs two values or more")
    return int(np.count_nonzero(np.diff(counts)))
