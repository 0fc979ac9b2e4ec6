"""Window parameters: supply charge per cycle against the rail, and the preamp's lag"""

import numpy as np

from measure.waveform import MeasurementError, cycle_charge, read_table, rising_edges

from .spice import echoed

PERIOD = 5e-9
FIRST_FALL = 0.45e-9
LAG_HOLD = 16
LAG_FROM = 0.900
LAG_TO = 0.920
STAIR_FROM = 0.875
STAIR_TO = 0.935
STAIR_STEP = 1e-3
STAIR_HOLD = 3
NOMINAL = {"lo_threshold_mv": 0.889, "hi_threshold_mv": 0.921,
           "lo_inner_threshold_mv": 0.897, "hi_inner_threshold_mv": 0.913}


def plan():
    """Rail and threshold select of each cycle: a step for the lag, then a staircase per select."""
    cycles = [(LAG_FROM, 1)] * LAG_HOLD + [(LAG_TO, 1)] * LAG_HOLD
    levels = np.arange(round((STAIR_TO - STAIR_FROM) / STAIR_STEP) + 1) * STAIR_STEP + STAIR_FROM
    for select in (1, 0):
        for level in levels:
            cycles += [(float(level), select)] * STAIR_HOLD
    return cycles


def boundary(index):
    """Start of cycle index: the rising edge half a period after the falling edge before it."""
    return 0.0 if index == 0 else FIRST_FALL + PERIOD / 2 + (index - 1) * PERIOD


def stimulus(vdd):
    """PWL sources for the rail and outer, changing at the rising edge in the middle of each cycle."""
    cycles = plan()
    rail, outer = [], []
    for index, (level, select) in enumerate(cycles):
        start, stop = boundary(index), boundary(index + 1) - 50e-12
        rail += [(start, level), (stop, level)]
        outer += [(start, select * vdd), (stop, select * vdd)]
    text = []
    for name, points in (("vrail railsrc 0", rail), ("vouter outer 0", outer)):
        words = " ".join(f"{time:.6e} {value:.6f}" for time, value in points)
        text.append(f"{name} pwl({words})")
    text.append(f".param cycles={len(cycles) + 1}")
    return "\n".join(text) + "\n"


def parameters(folder, thresholds_log):
    """Thresholds from the window bench's bisection, supply charge tables and the preamp's lag."""
    values = {"window_threshold": [nominal + echoed(thresholds_log, name) / 1000 for name, nominal in NOMINAL.items()]}
    columns = read_table(folder / "window.dat", ["supply_current", "rail_current", "rail", "preamp"])
    time = columns["time"]
    cycles = plan()
    edges = np.array([boundary(index) for index in range(len(cycles) + 1)])
    if edges[-1] > time[-1]:
        raise MeasurementError("the window run ends before its last cycle")
    charge = cycle_charge(time, columns["supply_current"], edges)
    values["window_rail_conductance"] = float(np.median(columns["rail_current"] / columns["rail"]))
    if not 0 < values["window_rail_conductance"] < 1e-3:
        raise MeasurementError("the window's divider draws an unlikely current from the rail")

    # Read the last cycle at each staircase level
    levels = round((STAIR_TO - STAIR_FROM) / STAIR_STEP) + 1
    outer, inner = [], []
    for index in range(2 * LAG_HOLD, len(cycles)):
        _, select = cycles[index]
        if index + 1 == len(cycles) or cycles[index + 1] != cycles[index]:
            (outer if select else inner).append(charge[index])
    for name, points in (("window_charge_outer", outer), ("window_charge_inner", inner)):
        if len(points) != levels:
            raise MeasurementError(f"{name}: {len(points)} staircase levels, {levels} expected")
        values[name] = np.array(points)

    # Lag: the preamp's 63% point after the rail step
    step = boundary(LAG_HOLD)
    preamp = columns["preamp"]
    before = np.interp(step, time, preamp)
    after = np.interp(boundary(2 * LAG_HOLD) - 0.1e-9, time, preamp)
    if abs(after - before) < 1e-3:
        raise MeasurementError("the preamp does not answer the rail step")
    share = (preamp - before) / (after - before)
    crossing = rising_edges(time[time > step], share[time > step], 1 - np.exp(-1))
    if crossing.size == 0:
        raise MeasurementError("the preamp never reaches 63% of its step")
    values["window_lag"] = float(crossing[0] - step)
    return values
