"""Bench files and corner parameters"""

import argparse
import os
from pathlib import Path

from .waveform import MeasurementError


def arguments(description, data):
    """Command line of a post script: the run folder and the corner's reference voltages."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--vrefp", type=float, default=_number("SIGNOFF_VREFP"))
    parser.add_argument("--vrefn", type=float, default=_number("SIGNOFF_VREFN"))
    parser.add_argument("--vdd", type=float, default=_number("SIGNOFF_VDD"))
    parser.add_argument("--data", default=data, help="wrdata file in the run folder")
    options = parser.parse_args()
    for name in ("vrefp", "vrefn", "vdd"):
        if getattr(options, name) is None:
            parser.error(f"--{name} is needed outside a signoff run")
    options.path = Path(options.dir) / options.data
    return options


def _number(name):
    text = os.environ.get(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name}={text!r} is not a number") from None


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)
