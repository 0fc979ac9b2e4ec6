"""Correlation of supply charge with code weight"""

import numpy as np

from .waveform import MeasurementError


def pearson(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size != second.size or first.size < 3:
        raise MeasurementError("correlation needs two equal records of three or more")
    if first.std() == 0 or second.std() == 0:
        raise MeasurementError("correlation of a constant record is undefined")
    return float(np.corrcoef(first, second)[0, 1])


def shuffled_percentile(charge, weights, percentile=95, draws=2000, seed=1):
    """Percentile of the absolute correlation after shuffling charge, for a fixed seed."""
    generator = np.random.default_rng(seed)
    charge = np.asarray(charge, dtype=float)
    values = [abs(pearson(generator.permutation(charge), weights)) for _ in range(draws)]
    return float(np.percentile(values, percentile))
