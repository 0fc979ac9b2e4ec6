"""Block runs of the model bench in ngspice"""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CELLS = ("ladder", "comparator", "encoder", "sa_core", "window", "bias", "clock")
OWN_CELL = re.compile(r"^\.include\s+build/netlist/(%s)\.spice\s*$" % "|".join(CELLS), re.I)
ECHO = re.compile(r"^(\w+) = (\S+)$", re.M)
# The block runs of the model benches run side by side at this lower priority, so that they fill the
# cores that the transistor tones leave idle instead of slowing them: the tones set CI's wall time.
BLOCK_NICE = 10
ERROR = re.compile(r"^(error|.*\berror:)", re.I | re.M)


def environment():
    """The signoff header and netlist of this run, from the command bench's environment."""
    names = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise MeasurementError(f"{key} is not set: run the model bench through signoff")
        names[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not names[key].is_file():
            raise MeasurementError(f"{names[key]}: no such file")
    return names


def compose(deck, header, netlist):
    """A deck with the project's own cell includes replaced by signoff's header and netlist."""
    lines = Path(deck).read_text().splitlines()
    body = [line for line in lines[1:] if not OWN_CELL.match(line.strip())]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {STDCELLS}"] + body) + "\n"


def simulate(deck, folder, header, netlist, timeout=3600):
    """Run one deck in its own folder at the block runs' priority, and return the log with its
    echoed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(deck).stem
    (folder / f"{name}.sp").write_text(compose(ROOT / deck, header, netlist))
    # One write a line, so that the lines of runs side by side do not run together
    print(f"model: {name} in {folder}\n", end="", flush=True)
    try:
        result = subprocess.run(["nice", "-n", str(BLOCK_NICE), "ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        tail = "\n".join(log.splitlines()[-15:])
        raise MeasurementError(f"{name}: ngspice failed (exit {result.returncode})\n{tail}")
    return log


def echoed(log, name):
    """A figure that a deck echoed as 'name = value'."""
    values = [value for key, value in ECHO.findall(log) if key == name]
    if len(values) != 1:
        raise MeasurementError(f"the deck echoed {name} {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise MeasurementError(f"{name} = {values[0]!r} is not a number") from None


def simulate_all(runs, header, netlist):
    """Run decks side by side, each in its own folder, and return their logs by name.

    runs maps a name to (deck, folder). Every run is waited for; the first failure, in the order of
    runs, is raised after all have ended.
    """
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = {name: pool.submit(simulate, deck, folder, header, netlist)
                   for name, (deck, folder) in runs.items()}
    return {name: future.result() for name, future in futures.items()}
