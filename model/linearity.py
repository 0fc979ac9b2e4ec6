"""DNL and INL of the model from a slow ramp, with comparator mismatch under fixed seeds"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from measure.bench import report
from measure.waveform import MeasurementError

from .figures import ready_edge
from .run import compile_model, run_model, supply_options, supply_values

PERIOD = 5e-9
PER_CODE = 64
SETTLE = 100


def transitions(vin, codes, levels=16):
    """Input at each code transition of a rising ramp: halfway between the last sample below code k
    and the first sample at code k or above, for k = 1 to levels - 1."""
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if vin.size != codes.size or np.any(np.diff(vin) <= 0):
        raise MeasurementError("a ramp needs one rising input per code")
    points = []
    for code in range(1, levels):
        above = np.nonzero(codes >= code)[0]
        if above.size == 0 or above[0] == 0:
            raise MeasurementError(f"the ramp does not cross into code {code}")
        first = above[0]
        points.append((vin[first - 1] + vin[first]) / 2)
    return np.array(points)


def nonlinearity(points, lsb):
    """DNL of codes 1 to 14 and INL of transitions 1 to 15 against the line through the end
    transitions, in LSB, and the full-scale gain of that line."""
    points = np.asarray(points, dtype=float)
    if points.size < 3:
        raise MeasurementError("too few transitions")
    step = (points[-1] - points[0]) / (points.size - 1)
    line = points[0] + step * np.arange(points.size)
    return np.diff(points) / step - 1, (points - line) / step, step / lsb


def ramp(image, folder, supply, seed):
    """One seed's ramp from below code 0 to above code 15, PER_CODE samples a code."""
    lsb = 2 * (supply["vrefp"] - supply["vrefn"]) / 16
    slope = lsb / PER_CODE / PERIOD
    start = -9 * lsb - slope * SETTLE * PERIOD
    cycles = SETTLE + 18 * PER_CODE
    records = run_model(image, folder / f"ramp_{seed}.dat", dict(
        supply, mode="ramp", level=start, slope=slope, cycles=cycles))
    first = ready_edge(records)
    if first >= SETTLE:
        raise MeasurementError(f"seed {seed}: ready rose after the ramp had begun its range")
    # sample n is taken at edge n and registered in record n + 1
    vin = records["vin"][first:-1]
    codes = records["code"][first + 1:].astype(int)
    return transitions(vin, codes)


def offset_sigma(path):
    """The offset bench's sigma at tt from a signoff values file."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    for row in csv.DictReader(path.read_text().splitlines()):
        if row.get("row") == "offset_sigma" and row.get("where", "").startswith("tt, sigma of"):
            return float(row["value"])
    raise MeasurementError(f"{path}: no offset_sigma at tt")


def main():
    parser = argparse.ArgumentParser(description="DNL and INL of the model over mismatch seeds")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--sigma-mv", type=float, help="comparator offset sigma")
    parser.add_argument("--sigma-from", type=Path, help="spec/values.csv of an offset bench run at tt")
    parser.add_argument("--seeds", type=int, default=100)
    parser.add_argument("--out", type=Path, default=Path("build/model/linearity"))
    supply_options(parser)
    options = parser.parse_args()
    supply = supply_values(options)
    lsb = 2 * (options.vrefp - options.vrefn) / 16
    try:
        if options.sigma_from:
            options.sigma_mv = offset_sigma(options.sigma_from)
        if options.sigma_mv is None:
            raise MeasurementError("give --sigma-mv or --sigma-from")
        if not options.parameters.is_file():
            raise MeasurementError(f"{options.parameters}: no such parameter file")
        options.out.mkdir(parents=True, exist_ok=True)
        worst_dnl, worst_inl, gains = [], [], []
        for seed in range(1, options.seeds + 1):
            image = compile_model(options.out, options.parameters.resolve(), options.sigma_mv * 1e-3, seed)
            dnl, inl, gain = nonlinearity(ramp(image, options.out, supply, seed), lsb)
            worst_dnl.append(np.max(np.abs(dnl)))
            worst_inl.append(np.max(np.abs(inl)))
            gains.append(gain)
            image.unlink()
            print(f"linearity: seed {seed}: DNL {worst_dnl[-1]:.3f} LSB, INL {worst_inl[-1]:.3f} LSB, "
                  f"gain {gain:.4f}", flush=True)
    except MeasurementError as error:
        print(f"Error: linearity: {error}", flush=True)
        return 1
    worst_inl = np.array(worst_inl)
    report("seeds", options.seeds)
    report("offset_sigma_mv", options.sigma_mv)
    report("dnl_worst_lsb", max(worst_dnl))
    report("dnl_median_lsb", float(np.median(worst_dnl)))
    report("inl_worst_lsb", float(worst_inl.max()))
    report("inl_median_lsb", float(np.median(worst_inl)))
    report("inl_p95_lsb", float(np.percentile(worst_inl, 95)))
    report("inl_spread_lsb", float(worst_inl.std()))
    report("gain_median", float(np.median(gains)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
