"""Window parameters: supply charge per cycle against the rail, and the preamp's lag"""

import numpy as np

PERIOD = 5e-9
FIRST_FALL = 0.45e-9
LAG_HOLD = 16
LAG_FROM = 0.900
LAG_TO = 0.920
STAIR_FROM = 0.875
STAIR_TO = 0.935
STAIR_STEP = 1e-3
STAIR_HOLD = 3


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
