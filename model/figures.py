"""Figures of the model's per-cycle records"""

import numpy as np

from measure.charge import attenuation_db
from measure.slices import count_steps
from measure.spectrum import sndr_db
from measure.waveform import MeasurementError

COLUMNS = ["edge", "time_ns", "en", "ready", "code", "vin", "supply_fc", "converter_fc", "rail", "deviation", "count"]
RAIL = 0.90


def read(path):
    """The model testbench's records, one per cycle, as columns."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise MeasurementError(f"{path}: not a model record")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable value ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < 4 or rows.shape[1] != len(COLUMNS) or not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: rows missing, of unequal length or not finite")
    if np.any(np.diff(rows[:, 0]) != 1):
        raise MeasurementError(f"{path}: edges missing or out of order")
    return {name: rows[:, column] for column, name in enumerate(COLUMNS)}


def ready_edge(records):
    """Index of the first edge at which ready is already high, as a flop sampling it would see."""
    high = np.nonzero(records["ready"] > 0)[0]
    if high.size == 0:
        raise MeasurementError("ready never rose")
    return int(high[0]) + 1


def samples(records, first, count):
    """Codes and per-cycle charges of the samples taken at edges first to first + count - 1.

    Record k holds the code registered and the charges of the cycle ended at edge k, so the
    sample of edge n has its code and its cycle's charges in record n + 1.
    """
    if first + count + 1 > records["edge"].size:
        raise MeasurementError(f"the record holds {records['edge'].size - first} edges after ready, "
                               f"{count + 1} are needed")
    later = slice(first + 1, first + count + 1)
    return (records["code"][later].astype(int), records["supply_fc"][later] * 1e-15,
            records["converter_fc"][later] * 1e-15)


def tone(records, count, tone_bin, vdd, period=5e-9):
    """Attenuation, SNDR, rail, count steps and supply power of the record after ready."""
    first = ready_edge(records)
    codes, supply, converter = samples(records, first, count)
    if not np.all(records["ready"][first:first + count] > 0):
        raise MeasurementError("ready fell during the record")
    deviation = records["deviation"][first + 1:first + count + 1]
    sampled = records["rail"][first:first + count]
    return {
        "ready_cycle": first,
        "attenuation_db": attenuation_db(converter, supply),
        "sndr_db": sndr_db(codes, tone_bin),
        "converter_charge_rms_fc": converter.std() * 1e15,
        "supply_charge_rms_fc": supply.std() * 1e15,
        "rail_deviation_mv": float(deviation.max()) * 1e3,
        "rail_rest_mv": float(sampled.mean() - RAIL) * 1e3,
        "count_at_ready": int(records["count"][first]),
        "count_steps": count_steps(records["count"][first:first + count]),
        "supply_power_mw": float(supply.mean() / period * vdd) * 1e3,
    }, codes


def wakeup(records):
    """Cycles from enable to ready with every later code within 1 LSB of the settled one.

    The count starts at the first edge after en rose and ends at the edge that captures the first
    sample from which every code is valid, as the wake-up bench counts it.
    """
    enabled = np.nonzero(records["en"] > 0)[0]
    if enabled.size == 0:
        raise MeasurementError("en never rose")
    start = int(enabled[0])
    first = ready_edge(records)
    count = records["edge"].size - first - 1
    if count < 4:
        raise MeasurementError("too few codes after ready to judge settling")
    codes, _, _ = samples(records, first, count)
    settled = int(codes[-1])
    bad = np.nonzero(np.abs(codes - settled) > 1)[0]
    valid = first + (int(bad[-1]) + 1 if bad.size else 0)
    return {"cycles": valid + 1 - start + 1, "settled": settled, "count": int(records["count"][-1])}
