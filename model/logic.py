"""Slice control bench around the model, and reset test, on the RTL and the gate netlist"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.bench import report
from measure.waveform import MeasurementError

from .run import tool

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
MODEL = ROOT / "model" / "rind_flash_model.sv"
RTL = ROOT / "rtl" / "slice_ctrl.sv"
SYNTHESIS = ROOT / "syn" / "slice_ctrl.ys"
GATES = ROOT / "build" / "logic" / "slice_ctrl.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
PARAMETERS = ROOT / "tests" / "cases" / "logic_{corner}.par"

# Each case of the bench, with the corners whose loads it runs on
CASES = {
    "wake": ("tt", "ss_cold", "ff_hot"),
    "reload": ("tt",),
    "high": ("ff_hot",),
    "low": ("ss_cold",),
    "slow": ("ss_cold",),
    "split_a": ("tt",),
    "split_b": ("tt",),
    "unknown_lo": ("tt",),
    "resolve_0": ("tt",),
    "resolve_1": ("tt",),
    "glitch": ("tt",),
    "en_fall": ("tt",),
    "reset": ("tt",),
    "interrupted": ("tt",),
    "edge": ("tt",),
}

# The listed miss of signoff/pending (slice_ctrl_unknown_lo_gates): the kit's cell models carry an
# unknown lo into the timer, whose two real outcomes, ready an edge apart, they cannot merge again
LISTED_MISSES = {("gates", "unknown_lo")}

SUMMARY = re.compile(r"^logic bench: (\d+) checks, (\d+) failed$", re.M)
RESET_SUMMARY = re.compile(r"^reset test: (\d+) looks, (\d+) outputs unknown$", re.M)
CELL = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
FLOP = re.compile(r"^sg13g2_(s?df|dl[hl])")
# The kit's cell models carry specify paths that Icarus cannot model; it says so for each
KIT_NOISE = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")


# Gate netlist

def cells(netlist):
    """Each cell instance of a Yosys netlist as (type, name, {pin: net})."""
    return [(kind, name.strip(), dict(PIN.findall(pins))) for kind, name, pins in CELL.findall(netlist)]


def gate_netlist():
    if not GATES.is_file():
        raise MeasurementError(f"{GATES} is missing: run make logic")
    for source in (RTL, SYNTHESIS):
        if GATES.stat().st_mtime < source.stat().st_mtime:
            raise MeasurementError(f"{GATES} is older than {source}: run make logic")
    found = cells(GATES.read_text())
    if not found:
        raise MeasurementError(f"no kit cells found in {GATES}")
    return found


def flops(found):
    return [(kind, name, pins) for kind, name, pins in found if FLOP.match(kind)]


def net(scope, name):
    # An escaped identifier needs its closing space before the next token
    return f"{scope}.{name} " if name.startswith("\\") else f"{scope}.{name}"


def flop_header(found):
    """Macros that name the gate netlist's flops for the bench and the model.

    Yosys names a flop's Q net after its register, or, once opt_clean -purge has merged the two,
    after the port that the register drives unchanged (conv_en is converting, slice_on[0] is on).
    """
    registers = flops(found)
    names = {"on": ("on", "slice_on[0]"), "boost": ("boost",), "converting": ("converting", "conv_en"),
             "lo_q": ("lo_q",)}
    outputs = {}
    for register, candidates in names.items():
        nets = [pins["Q"] for kind, name, pins in registers if pins.get("Q") in candidates]
        if register == "lo_q":
            nets = [pins["Q"] for kind, name, pins in registers if pins.get("D") == "lo"]
        if len(nets) != 1:
            raise MeasurementError(f"flops of {GATES} for {register}: {nets}")
        outputs[register] = nets[0]
    state = [net("dut.control", pins[pin]) for kind, name, pins in registers for pin in ("Q", "Q_N") if pin in pins]
    toggled = [net("control", pins["Q"]) for kind, name, pins in registers if "Q" in pins]
    if not 0 < len(state) <= 128:
        raise MeasurementError(f"{len(state)} flop outputs in {GATES}")
    lines = [f"// Flops of the gate netlist {GATES.name}, written by model/logic.py",
             f"`define FLOP_STATE {{{', '.join(state)}}}",
             f"`define SLICE_CTRL_FLOPS {{{', '.join(toggled)}}}"]
    lines += [f"`define {register.upper()}_Q {net('dut.control', name)}"
              for register, name in (("on", outputs["on"]), ("boost", outputs["boost"]),
                                     ("converting", outputs["converting"]), ("lo", outputs["lo_q"]))]
    return "\n".join(lines) + "\n"


# Runs

def compile_bench(folder, label, top, sources, defines=(), parameters=None):
    image = folder / f"{label}.vvp"
    command = [tool("iverilog"), "-g2012", *[f"-D{define}" for define in defines], "-I", str(folder), "-s", top,
               "-o", str(image)]
    if parameters is not None:
        command.append(f'-P{top}.PARAMETERS="{parameters}"')
    compiled = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    messages = "\n".join(line for line in compiled.stderr.splitlines() if not KIT_NOISE.search(line))
    if compiled.returncode != 0 or not image.is_file():
        raise MeasurementError(f"{label}: iverilog failed\n{messages}")
    return image


def run(image, label, folder, arguments=()):
    try:
        ran = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True,
                             timeout=600, cwd=folder)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{label}: vvp ran past 600 s") from None
    (folder / f"{label}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr or "ERROR" in ran.stdout + ran.stderr:
        raise MeasurementError(f"{label}: vvp returned {ran.returncode}\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def bench_result(text, label):
    """Checks and failures of one case, from its summary line and its FAIL lines."""
    summary = SUMMARY.findall(text)
    if len(summary) != 1:
        raise MeasurementError(f"{label}: {len(summary)} summary lines\n{text[-2000:]}")
    checks, failed = map(int, summary[0])
    failures = [line.strip() for line in text.splitlines() if line.lstrip().startswith("FAIL ")]
    if len(failures) != failed:
        raise MeasurementError(f"{label}: {failed} failed checks, {len(failures)} FAIL lines")
    if checks == 0:
        raise MeasurementError(f"{label}: no checks")
    return checks, failures


def reset_result(text, label):
    """Looks and unknown output bits of one reset test, from its summary line."""
    summary = RESET_SUMMARY.findall(text)
    if len(summary) != 1:
        raise MeasurementError(f"{label}: {len(summary)} summary lines\n{text[-2000:]}")
    looks, unknown = map(int, summary[0])
    if looks == 0:
        raise MeasurementError(f"{label}: the reset test looked at no output")
    return unknown


def netlists():
    """Sources of the slice control: the RTL, and the gate netlist with the kit's cell models."""
    for model in CELL_MODELS:
        if not model.is_file():
            raise MeasurementError(f"{model} is missing")
    return {"rtl": ([RTL], ()), "gates": ([GATES, *CELL_MODELS], ("GATES",))}


def main():
    parser = argparse.ArgumentParser(description="Slice control bench and reset test")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic/bench"))
    parser.add_argument("--case", action="append", help="run only these cases")
    options = parser.parse_args()
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (folder / "slice_ctrl_gates.svh").write_text(flop_header(gate_netlist()))
        checks = failures = missed = unknown = 0
        for label, (sources, defines) in netlists().items():
            # Reset test
            image = compile_bench(folder, f"reset_{label}", "logic_reset_tb", [RESET_BENCH, *sources], defines)
            found = reset_result(run(image, f"reset_{label}", folder), f"reset_{label}")
            print(f"logic: reset test on the {label}: {found} outputs unknown", flush=True)
            unknown += found

            # Bench around the model, at each case's corners
            images = {}
            for case, corners in CASES.items():
                if options.case and case not in options.case:
                    continue
                for corner in corners:
                    parameters = Path(str(PARAMETERS).format(corner=corner))
                    if not parameters.is_file():
                        raise MeasurementError(f"{parameters} is missing")
                    if corner not in images:
                        images[corner] = compile_bench(folder, f"{label}_{corner}", "logic_tb",
                                                       [BENCH, MODEL, *sources], defines, parameters)
                    name = f"{label}_{case}_{corner}"
                    count, failed = bench_result(run(images[corner], name, folder, [f"+case={case}"]), name)
                    listed = (label, case) in LISTED_MISSES
                    print(f"logic: {case} at {corner} on the {label}: {count} checks, {len(failed)} failed"
                          + (" (listed miss)" if listed else ""), flush=True)
                    for line in failed:
                        print(f"  {line}", flush=True)
                    checks += count
                    if listed:
                        missed += len(failed)
                    else:
                        failures += len(failed)
        report("checks", checks)
        report("failures", failures)
        report("listed_miss_failures", missed)
        report("unknown_outputs", unknown)
    except MeasurementError as error:
        print(f"Error: logic bench: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
