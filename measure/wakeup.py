"""Wake-up bench figures"""

import sys

import numpy as np

from .bench import arguments, report
from .charge import largest_deviation
from .codes import ideal_codes
from .slices import COLUMNS as SLICE_COLUMNS, count_at
from .tone import RAIL, codes_after_capture
from .waveform import MeasurementError, logic_level, read_table, rising_edges

COLUMNS = ["clk", "en", "ready", "vin", "rail", "load", "conv_en", "code0", "code1", "code2", "code3"] + SLICE_COLUMNS
COUNT_READ = 0.75


def crossings(time, signal, level):
    """Rising and falling times of signal through level."""
    rising = rising_edges(time, signal, level)
    falling = rising_edges(time, -signal, -level)
    return rising, falling


def slice_count(table, instant, vdd):
    return int(count_at(table, instant, vdd)[0])


def wake(table, edges, start, stop, vdd, lsb):
    """Cycles from enable to ready with every later code within 1 LSB of the settled one.

    Edges after start and before stop are the wake-up's clock edges. The settled code is the last
    sample's, and it is also compared with an ideal quantizer of the DC input.
    """
    time = table["time"]
    inside = np.nonzero((edges > start) & (edges < stop))[0]
    if inside.size < 4:
        raise MeasurementError("a wake-up holds fewer than four clock edges")
    first, last = inside[0], inside[-1]
    ready = np.interp(edges[first:last + 1], time, table["ready"]) > vdd / 2
    if not ready.any():
        raise MeasurementError(f"ready never rose after enable at {start * 1e9:.1f} ns")
    ready_index = first + int(np.argmax(ready))
    if not ready[ready_index - first:].all():
        raise MeasurementError(f"ready fell after rising, in the wake-up at {start * 1e9:.1f} ns")
    count = last - ready_index - 1
    if count < 4:
        raise MeasurementError("too few codes after ready to judge settling")
    codes = codes_after_capture(table, edges, ready_index, count, RAIL)
    settled = int(codes[-1])
    bad = np.nonzero(np.abs(codes - settled) > 1)[0]
    valid_sample = ready_index + (int(bad[-1]) + 1 if bad.size else 0)
    cycles = valid_sample + 1 - first + 1
    dc = np.interp(edges[last], time, table["vin"])
    ideal = int(ideal_codes([dc], lsb)[0])
    return {"cycles": cycles, "settled": settled, "ideal": ideal, "ready_edge": edges[ready_index]}


def measure(table, vrefp, vrefn, vdd):
    time = table["time"]
    edges = rising_edges(time, table["clk"], vdd / 2)
    en_rise, en_fall = crossings(time, table["en"], vdd / 2)
    load_on, _ = crossings(time, table["load"], vdd / 2)
    if en_rise.size != 2 or en_fall.size != 1 or load_on.size != 1:
        raise MeasurementError("the bench needs two enables, one power-down between them and one load step")
    if not en_rise[0] < load_on[0] < en_fall[0] < en_rise[1]:
        raise MeasurementError("enable, load step, power-down and second enable are out of order")
    lsb = 2 * (vrefp - vrefn) / 16
    first = wake(table, edges, en_rise[0], load_on[0], vdd, lsb)
    second = wake(table, edges, en_rise[1], time[-1], vdd, lsb)
    if load_on[0] < first["ready_edge"]:
        raise MeasurementError("the load step came before ready")

    # Read the reloaded count in the first cycle of the second SETTLE
    settle, _ = crossings(time, table["conv_en"], vdd / 2)
    settle = settle[settle > en_rise[1]]
    if settle.size != 1 or settle[0] > second["ready_edge"]:
        raise MeasurementError("the second wake-up has no single start of SETTLE before ready")
    period = np.median(np.diff(edges))
    before_step = slice_count(table, load_on[0], vdd)
    held = slice_count(table, en_fall[0], vdd)
    reloaded = slice_count(table, settle[0] + COUNT_READ * period, vdd)
    return {
        "wakeup_cycles": max(first["cycles"], second["cycles"]),
        "first_wakeup_cycles": first["cycles"],
        "second_wakeup_cycles": second["cycles"],
        "settled_code": first["settled"],
        "ideal_code": first["ideal"],
        "settled_code_error_lsb": max(abs(one["settled"] - one["ideal"]) for one in (first, second)),
        "count_at_ready": slice_count(table, first["ready_edge"] + COUNT_READ * period, vdd),
        "count_before_step": before_step,
        "held_count": held,
        "count_moved": int(held != before_step),
        "reloaded_count": reloaded,
        "count_reload_error": abs(reloaded - held),
        "step_rail_deviation_mv": largest_deviation(time, table["rail"], first["ready_edge"], en_fall[0], RAIL) * 1e3,
    }


def main():
    options = arguments("Figures of the wake-up bench", "wakeup.dat")
    try:
        figures = measure(read_table(options.path, COLUMNS), options.vrefp, options.vrefn, options.vdd)
    except MeasurementError as error:
        print(f"Error: wake-up measurement: {error}", flush=True)
        return 1
    for name, value in figures.items():
        report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
