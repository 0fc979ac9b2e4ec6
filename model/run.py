"""Compile and run the real-number model in Icarus Verilog"""

import shutil
import subprocess
from pathlib import Path

from measure.waveform import MeasurementError

from .figures import read

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "rind_flash_tb.sv", ROOT / "model" / "rind_flash_model.sv", ROOT / "rtl" / "slice_ctrl.sv"]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasurementError(f"{name} is not installed on this machine")
    return path


def compile_model(folder, parameters, offset_sigma=0.0, seed=1):
    """Build the testbench with the model, its parameter file, comparator mismatch and seed."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"model_{seed}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", "rind_flash_tb", f'-Prind_flash_tb.PARAMETERS="{parameters}"',
               f"-Prind_flash_tb.OFFSET_SIGMA={offset_sigma}",
               f"-Prind_flash_tb.SEED={seed}", "-o", str(image)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def run_model(image, out, options, timeout=1800):
    """Run one case of the model and return its records."""
    out = Path(out).resolve()
    command = [tool("vvp"), "-n", str(Path(image).resolve()), f"+out={out}"] + [f"+{key}={value}" for key, value in options.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=out.parent)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"the model ran past {timeout} s") from None
    log = result.stdout + result.stderr
    out.with_suffix(".log").write_text(log)
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise MeasurementError(f"the model failed:\n{log[-2000:]}")
    return read(out)


def supply_options(parser):
    """Add the corner's supply and references to a long record's command line."""
    for name, default in (("vdd", 1.2), ("vrefp", 0.75), ("vrefn", 0.45), ("vcm", 0.6)):
        parser.add_argument(f"--{name}", type=float, default=default)


def supply_values(options):
    return {name: getattr(options, name) for name in ("vdd", "vrefp", "vrefn", "vcm")}
