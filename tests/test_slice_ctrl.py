"""Slice control bench on the RTL and on the gate netlist"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic" / "slice_ctrl_tb.sv"
RTL = ROOT / "rtl" / "slice_ctrl.sv"
SYNTHESIS = ROOT / "syn" / "slice_ctrl.ys"
GATES = ROOT / "build" / "logic" / "slice_ctrl.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

# Checks that the bench makes on either netlist: 10 in each of cases 1, 2a, 2b and 3; 9 in each
# of the two runs of case 3b; in case 4, 2 at power-down, 1 at ready, 22 edges and 1 step for
# each of 6 directed samples, and 400 random samples
EXPECTED_CHECKS = 10 * 4 + 9 * 2 + 2 + 1 + 6 * (22 + 1) + 400

# The gate netlist's miss in case 3, listed in signoff/pending: the cell models carry the unknown
# lo into the timer, whose two real outcomes (ready an edge apart) they cannot merge again
UNKNOWN_LO = "case 3: lo unknown across the capturing edge at the end of CHARGE"

SUMMARY = re.compile(r"^slice_ctrl test: (\d+) checks, (\d+) failed$", re.M)
CELL = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
FLOP = re.compile(r"^sg13g2_(s?df|dl[hl])")
# The kit's cell models carry specify paths that Icarus cannot model; it says so for each
KIT_NOISE = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")


# Tools and netlist

def _name(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed on this machine"
    return path


def _cells(netlist):
    """Each cell instance of a Yosys netlist as (type, name, {pin: net})."""
    return [(kind, name.strip(), dict(PIN.findall(pins))) for kind, name, pins in CELL.findall(netlist)]


def _gate_netlist():
    assert GATES.is_file(), f"{_name(GATES)} is missing: run make logic"
    for source in (RTL, SYNTHESIS):
        assert GATES.stat().st_mtime >= source.stat().st_mtime, \
            f"{_name(GATES)} is older than {_name(source)}: run make logic"
    cells = _cells(GATES.read_text())
    assert cells, f"no kit cells found in {_name(GATES)}"
    return cells


def _flops(cells):
    return [(kind, name, pins) for kind, name, pins in cells if FLOP.match(kind)]


def _phase_nets(flops):
    """The Q net of the flop that holds each phase bit, as the gate netlist names it.

    Yosys names a flop's Q net after its register, or, once opt_clean -purge has merged the two,
    after the port that the register drives unchanged (conv_en is converting, slice_on[0] is on).
    """
    names = {"on": ("on", "slice_on[0]"), "boost": ("boost",), "converting": ("converting", "conv_en")}
    nets = {}
    for register, candidates in names.items():
        found = [pins["Q"] for kind, name, pins in flops if pins.get("Q") in candidates]
        assert len(found) == 1, f"flops of {_name(GATES)} on the nets {candidates} of {register}: {found}"
        nets[register] = found[0]
    return nets


def _reference(name):
    # An escaped identifier needs its closing space before the pin
    return f"dut.{name} " if name.startswith("\\") else f"dut.{name}"


# Bench

def _run_bench(tmp_path, label, sources, defines=(), listed_miss=None):
    for source in (BENCH, *sources):
        assert source.is_file(), f"{source} is missing"
    image = tmp_path / f"{label}.vvp"
    compiled = subprocess.run(
        [_tool("iverilog"), "-g2012", *[f"-D{define}" for define in defines], "-I", str(tmp_path),
         "-s", "slice_ctrl_tb", "-o", str(image), str(BENCH), *map(str, sources)],
        capture_output=True, text=True, timeout=120)
    messages = "\n".join(line for line in compiled.stderr.splitlines() if not KIT_NOISE.search(line))
    assert compiled.returncode == 0 and image.is_file(), f"{label}: iverilog failed\n{messages}"
    ran = subprocess.run([_tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(ran.stdout)
    summary = SUMMARY.findall(ran.stdout)
    assert len(summary) == 1, f"{label}: no summary line\n{ran.stdout[-3000:]}\n{ran.stderr}"
    checks, failed = map(int, summary[0])
    failures = [line.strip() for line in ran.stdout.splitlines() if line.lstrip().startswith("FAIL")]
    assert len(failures) == failed, f"{label}: {failed} failed checks, {len(failures)} FAIL lines"
    assert checks == EXPECTED_CHECKS, f"{label}: {checks} checks, expected {EXPECTED_CHECKS}"
    assert ran.returncode == 0, f"{label}: vvp returned {ran.returncode}\n{ran.stderr}"
    missed = [line for line in failures if listed_miss and line.startswith(f"FAIL {listed_miss}:")]
    others = [line for line in failures if line not in missed]
    assert not others, f"{label}: {len(others)} of {checks} checks failed\n" + "\n".join(others)
    return missed


def test_slice_ctrl_rtl(tmp_path):
    _run_bench(tmp_path, "rtl", [RTL])


def _run_gates(tmp_path):
    cells = _gate_netlist()
    flops = _flops(cells)
    # The bench forces the phase bits on the Q nets of the flops that hold them
    phase = _phase_nets(flops)
    # The bench compares every flop output, in a vector of 128 bits, before and after ready
    states = [f"{_reference(name)}.{pin}" for kind, name, pins in flops for pin in ("Q", "Q_N") if pin in pins]
    assert 0 < len(states) <= 128, f"{len(states)} flop outputs in {_name(GATES)}"
    (tmp_path / "slice_ctrl_flops.svh").write_text(
        f"// Flops of {_name(GATES)}, written by {_name(Path(__file__))}\n"
        f"`define FLOP_STATE {{{', '.join(states)}}}\n"
        + "".join(f"`define {register.upper()}_Q {_reference(net)}\n" for register, net in phase.items()))
    for model in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
        assert (CELLS / model).is_file(), f"{CELLS / model} is missing"
    # Also name the flop that registers lo
    lo_q = [pins["Q"] for kind, name, pins in flops if pins.get("D") == "lo"]
    assert len(lo_q) == 1, f"flops of {_name(GATES)} that register lo: {lo_q}"
    (tmp_path / "slice_ctrl_flops.svh").write_text(
        (tmp_path / "slice_ctrl_flops.svh").read_text() + f"`define LO_Q {_reference(lo_q[0])}\n")
    return _run_bench(tmp_path, "gates", [GATES, CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"],
                      ["GATES"], listed_miss=UNKNOWN_LO)


def test_slice_ctrl_gate_netlist(tmp_path):
    _run_gates(tmp_path)


@pytest.mark.xfail(strict=True, reason="listed miss: the cell models keep the unknown lo of case 3 in the timer")
def test_slice_ctrl_gate_netlist_unknown_lo(tmp_path):
    missed = _run_gates(tmp_path)
    assert not missed, "\n".join(missed)


def test_window_decisions_each_feed_one_flop():
    # A decision that two flops read can be read differently by each as it resolves
    cells = _gate_netlist()
    for port in ("lo", "hi"):
        loads = [(kind, name, pin) for kind, name, pins in cells for pin, net in pins.items() if net == port]
        assert len(loads) == 1 and FLOP.match(loads[0][0]) and loads[0][2] == "D", \
            f"{port} drives {loads}, not the D pin of one flop"
