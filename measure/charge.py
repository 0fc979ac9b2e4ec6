"""Signature attenuation and supply figures"""

import numpy as np

from .waveform import MeasurementError

# Relative spread below which a per-cycle record is taken as constant
RESOLUTION = 1e-9


def attenuation_db(core_charge, supply_charge):
    """RMS variation of the core's per-cycle charge over that of the supply pin, about each mean."""
    core = np.asarray(core_charge, dtype=float)
    supply = np.asarray(supply_charge, dtype=float)
    if core.size != supply.size or core.size < 2:
        raise MeasurementError("the two charge records must be equal and longer than one cycle")
    core_spread, supply_spread = core.std(), supply.std()
    if not varies(core):
        raise MeasurementError("the core's charge does not vary")
    if not varies(supply):
        raise MeasurementError("the supply's charge does not vary, so the record is broken")
    return float(20 * np.log10(core_spread / supply_spread))


def varies(charge):
    """True when the spread is more than rounding of the mean, which a constant column leaves."""
    return charge.std() > RESOLUTION * max(abs(charge.mean()), np.finfo(float).tiny)


def trend_per_cycle(charge):
    """Slope of a straight line fitted to the per-cycle charge, in charge per cycle."""
    charge = np.asarray(charge, dtype=float)
    if charge.size < 2:
        raise MeasurementError("a trend needs two cycles or more")
    return float(np.polyfit(np.arange(charge.size), charge, 1)[0])


def average_power(time, voltage, current, start, stop):
    """Mean of voltage times current between start and stop, by the trapezoidal rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the power window lies outside the record")
    points = np.union1d(time, [start, stop])
    points = points[(points >= start) & (points <= stop)]
    power = np.interp(points, time, voltage) * np.interp(points, time, current)
    return float(np.trapezoid(power, points) / (stop - start))


def largest_deviation(time, voltage, start, stop, nominal):
    """Largest distance of voltage from nominal between start and stop, on raw points and both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the window lies outside the record")
    inside = (time >= start) & (time <= stop)
    values = np.concatenate([voltage[inside], np.interp([start, stop], time, voltage)])
    return float(np.max(np.abs(values - nominal)))


def largest_dip(time, voltage, edges, samples):
    """Largest drop of voltage below its sampled value within the cycle that holds the sample.

    edges bound the cycles, and samples holds one sampling instant inside each cycle, in order.
    """
    edges = np.asarray(edges, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.size != edges.size - 1 or samples.size < 1:
        raise MeasurementError("one sampling instant is needed in each cycle")
    if np.any(samples <= edges[:-1]) or np.any(samples >= edges[1:]):
        raise MeasurementError("a sampling instant lies outside its cycle")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the cycles lie outside the record")
    dips = []
    for start, stop, instant in zip(edges[:-1], edges[1:], samples):
        inside = (time > start) & (time < stop)
        lowest = min(voltage[inside].min(initial=np.inf), *np.interp([start, stop], time, voltage))
        dips.append(np.interp(instant, time, voltage) - lowest)
    return float(max(dips))
