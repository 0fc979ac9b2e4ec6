"""SNDR and SFDR of the model over 4,096 coherent samples"""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.bench import report
from measure.spectrum import sfdr_db, sndr_db
from measure.waveform import MeasurementError

from .figures import ready_edge
from .run import compile_model, run_model, supply_options, supply_values

POINTS = 4096
TONES = {"low": 67, "nyquist": 2017}
SHARE = 0.891251


def record(image, folder, supply, name, tone_bin):
    """Codes of the POINTS samples after ready of a coherent tone at -1 dBFS."""
    records = run_model(image, folder / f"spectrum_{name}.dat", dict(
        supply, mode="tone", amplitude=SHARE * (supply["vrefp"] - supply["vrefn"]), bin=tone_bin, points=POINTS,
        phase=17, after=POINTS + 2))
    first = ready_edge(records)
    codes = records["code"][first + 1:first + 1 + POINTS].astype(int)
    if codes.size != POINTS:
        raise MeasurementError(f"{name}: {codes.size} codes after ready, {POINTS} needed")
    return codes


def main():
    parser = argparse.ArgumentParser(description="Long spectra of the model")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/model/spectrum"))
    supply_options(parser)
    options = parser.parse_args()
    supply = supply_values(options)
    try:
        if not options.parameters.is_file():
            raise MeasurementError(f"{options.parameters}: no such parameter file")
        options.out.mkdir(parents=True, exist_ok=True)
        image = compile_model(options.out, options.parameters.resolve())
        for name, tone_bin in TONES.items():
            print(f"spectrum: {name} tone at bin {tone_bin} of {POINTS}", flush=True)
            codes = record(image, options.out, supply, name, tone_bin)
            report(f"{name}_frequency_mhz", tone_bin / POINTS * 200)
            report(f"{name}_sndr_db", sndr_db(codes, tone_bin))
            report(f"{name}_sfdr_db", sfdr_db(codes, tone_bin))
    except MeasurementError as error:
        print(f"Error: spectrum: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
