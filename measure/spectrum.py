"""SNDR of a coherent tone"""

import numpy as np

from .waveform import MeasurementError


def sndr_db(codes, tone_bin):
    """Signal to noise and distortion of a coherently sampled record, with no window.

    The tone's power is the one bin tone_bin (and its mirror); every other bin but DC is noise or
    distortion.
    """
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 8 or not 0 < tone_bin < count / 2:
        raise MeasurementError(f"tone bin {tone_bin} does not fit a record of {count} samples")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[tone_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasurementError("no power in the tone's bin")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def sfdr_db(codes, tone_bin):
    """Tone's power over that of the largest other bin but DC, of a coherently sampled record."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 8 or not 0 < tone_bin < count / 2:
        raise MeasurementError(f"tone bin {tone_bin} does not fit a record of {count} samples")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[tone_bin]
    if signal <= 0:
        raise MeasurementError("no power in the tone's bin")
    spurs = np.delete(power[1:], tone_bin - 1)
    if spurs.max() <= 0:
        return float("inf")
    return float(10 * np.log10(signal / spurs.max()))
