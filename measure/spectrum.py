"""SNDR and SFDR of a coherent tone"""

import numpy as np

from .waveform import MeasurementError


def sndr_db(codes, tone_bin):
    """Signal to noise and distortion of a coherently sampled record, with no window.

    The tone's power is the one bin tone_bin (and its mirror); every other bin but DC is noise or
    distortion.
    """
    power = spectrum(codes, tone_bin)
    rest = power[1:].sum() - power[tone_bin]
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(power[tone_bin] / rest))


def sfdr_db(codes, tone_bin):
    """Tone's power over that of the largest other bin but DC, of a coherently sampled record."""
    power = spectrum(codes, tone_bin)
    spurs = np.delete(power[1:], tone_bin - 1)
    if spurs.max() <= 0:
        return float("inf")
    return float(10 * np.log10(power[tone_bin] / spurs.max()))


def spectrum(codes, tone_bin):
    """Power in each bin of a record about its mean, which must hold power in the tone's bin."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 8 or not 0 < tone_bin < count / 2:
        raise MeasurementError(f"tone bin {tone_bin} does not fit a record of {count} samples")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if power[tone_bin] <= 0:
        raise MeasurementError("no power in the tone's bin")
    return power
