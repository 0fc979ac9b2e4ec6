"""Code errors against an ideal quantizer"""

import numpy as np

from .waveform import MeasurementError

BITS = 4


def ideal_codes(differential, lsb):
    """Codes of an ideal quantizer with thresholds at (k - 8) LSB, k = 1 to 15."""
    levels = 2 ** BITS
    codes = np.floor(np.asarray(differential, dtype=float) / lsb) + levels // 2
    return np.clip(codes, 0, levels - 1).astype(int)


def largest_error(codes, sample_times, time, differential, lsb, delays):
    """Largest code error at the delay that makes it smallest.

    codes[n] is the code for the sample taken at sample_times[n]. Each candidate delay is tried in
    turn, and ties go to the delay with the smaller sum of errors, then to the earlier delay.
    Returns (largest error in LSB, delay).
    """
    codes = np.asarray(codes, dtype=int)
    sample_times = np.asarray(sample_times, dtype=float)
    if codes.size != sample_times.size or codes.size == 0:
        raise MeasurementError("each code needs its sample time")
    best = None
    for delay in delays:
        instants = sample_times + delay
        if instants.min() < time[0] or instants.max() > time[-1]:
            raise MeasurementError("a delayed sample lies outside the record")
        errors = np.abs(codes - ideal_codes(np.interp(instants, time, differential), lsb))
        key = (int(errors.max()), int(errors.sum()))
        if best is None or key < best[0]:
            best = (key, float(delay))
    return best[0][0], best[1]
