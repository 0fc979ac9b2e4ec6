"""Tone bench figures"""

import sys

import numpy as np

from .bench import arguments, report
from .charge import attenuation_db, average_power, largest_deviation, largest_dip, trend_per_cycle
from .codes import largest_error
from .correlation import pearson, shuffled_percentile
from .slices import COLUMNS as SLICE_COLUMNS, count_at, count_steps
from .spectrum import sndr_db
from .waveform import MeasurementError, cycle_charge, hamming_weight, logic_level, read_table, rising_edges

SAMPLES = 128
TONE_BIN = 63
RAIL = 0.90
CODE_READ = 0.75
APERTURE_STEP = 1e-12
APERTURE_MAX = 1e-9
COLUMNS = ["clk", "ready", "vin", "isupply", "icore", "ilogic", "vsupply", "rail", "code0", "code1", "code2", "code3"] + SLICE_COLUMNS


def codes_after_capture(table, edges, first, count, rail):
    """Codes of the samples taken at edges first to first + count - 1.

    A sample taken at edge n is captured by the output register at edge n + 1, so its code is read
    three quarters of the way through the cycle that follows that capturing edge.
    """
    period = np.median(np.diff(edges))
    read = edges[first + 1:first + 1 + count] + CODE_READ * period
    bits = [logic_level(np.interp(read, table["time"], table[f"code{bit}"]), rail / 2) for bit in range(4)]
    return sum(bit << weight for weight, bit in enumerate(bits))


def measure(table, vrefp, vrefn, vdd):
    time = table["time"]
    edges = rising_edges(time, table["clk"], vdd / 2)
    ready = np.interp(edges, time, table["ready"]) > vdd / 2
    if not ready.any():
        raise MeasurementError("ready never rose")
    first = int(np.argmax(ready))
    if first + SAMPLES + 2 > edges.size:
        raise MeasurementError(f"the record holds {edges.size - first} edges after ready, {SAMPLES + 2} are needed")
    if not ready[first:first + SAMPLES + 1].all():
        raise MeasurementError("ready fell during the record")

    codes = codes_after_capture(table, edges, first, SAMPLES, RAIL)
    sample_times = edges[first:first + SAMPLES]
    lsb = 2 * (vrefp - vrefn) / 16
    delays = np.arange(0, APERTURE_MAX + APERTURE_STEP / 2, APERTURE_STEP)
    error, aperture = largest_error(codes, sample_times, time, table["vin"], lsb, delays)

    cycles = edges[first:first + SAMPLES + 1]
    supply = cycle_charge(time, table["isupply"], cycles)
    core = cycle_charge(time, table["icore"], cycles)
    logic = cycle_charge(time, table["ilogic"], cycles)
    weights = hamming_weight(codes)
    start, stop = cycles[0], cycles[-1]

    # Read the count late in each cycle, and the rail where the window samples it
    period = np.median(np.diff(edges))
    counts = count_at(table, cycles[:-1] + CODE_READ * period, vdd)
    falls = rising_edges(time, -table["clk"], -vdd / 2)
    falls = falls[(falls > start) & (falls < stop)]
    sampled = np.interp(falls, time, table["rail"])
    return {
        "ready_cycle": first,
        "max_code_error_lsb": error,
        "aperture_ns": aperture * 1e9,
        "sndr_db": sndr_db(codes, TONE_BIN),
        "attenuation_db": attenuation_db(core, supply),
        "core_charge_rms_fc": core.std() * 1e15,
        "supply_charge_rms_fc": supply.std() * 1e15,
        "supply_charge_trend_fc": trend_per_cycle(supply) * 1e15,
        "hw_correlation": abs(pearson(supply, weights)),
        "hw_correlation_shuffled_p95": shuffled_percentile(supply, weights),
        "rail_deviation_mv": largest_deviation(time, table["rail"], start, stop, RAIL) * 1e3,
        "rail_dip_mv": largest_dip(time, table["rail"], cycles, falls) * 1e3,
        "rail_rest_mv": (sampled.mean() - RAIL) * 1e3,
        "count_at_ready": int(counts[0]),
        "count_steps": count_steps(counts),
        "supply_power_mw": average_power(time, table["vsupply"], table["isupply"], start, stop) * 1e3,
        "logic_power_mw": average_power(time, table["vsupply"], table["ilogic"], start, stop) * 1e3,
        "logic_wakeup_power_mw": average_power(time, table["vsupply"], table["ilogic"], edges[0], start) * 1e3,
        "logic_charge_rms_fc": logic.std() * 1e15,
    }, codes


def main():
    options = arguments("Figures of the tone bench", "tone.dat")
    try:
        table = read_table(options.path, COLUMNS)
        figures, codes = measure(table, options.vrefp, options.vrefn, options.vdd)
    except MeasurementError as error:
        print(f"Error: tone measurement: {error}", flush=True)
        return 1
    print("tone codes: " + " ".join(map(str, codes)), flush=True)
    for name, value in figures.items():
        report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
