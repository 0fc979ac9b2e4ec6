"""Slice control: the gate netlist's structure and the logic bench's summaries"""

import pytest

from measure.waveform import MeasurementError
from model import logic


def test_window_decisions_each_feed_one_flop():
    # A decision that two flops read can be read differently by each as it resolves
    cells = logic.gate_netlist()
    for port in ("lo", "hi"):
        loads = [(kind, name, pin) for kind, name, pins in cells for pin, net in pins.items() if net == port]
        assert len(loads) == 1 and logic.FLOP.match(loads[0][0]) and loads[0][2] == "D", \
            f"{port} drives {loads}, not the D pin of one flop"


def test_flop_header_names_every_flop():
    cells = logic.gate_netlist()
    header = logic.flop_header(cells)
    flops = logic.flops(cells)
    state = next(line for line in header.splitlines() if line.startswith("`define FLOP_STATE"))
    assert state.count("dut.control.") == sum(("Q" in pins) + ("Q_N" in pins) for _, _, pins in flops)
    for name in ("ON_Q", "BOOST_Q", "CONVERTING_Q", "LO_Q", "SLICE_CTRL_FLOPS"):
        assert f"`define {name} " in header


# Summaries of a case

PASSED = "logic bench: case wake\nwake-up\nlogic bench: 412 checks, 0 failed\n"
FAILED = ("logic bench: case reload\n  FAIL reload: count 12 at SETTLE, 14 held\n"
          "  FAIL reload: edge 80: slice_on=0\nlogic bench: 300 checks, 2 failed\n")


def test_bench_result_counts_checks_and_failures():
    assert logic.bench_result(PASSED, "wake") == (412, [])
    checks, failures = logic.bench_result(FAILED, "reload")
    assert checks == 300 and len(failures) == 2 and failures[0].startswith("FAIL reload: count 12")


@pytest.mark.parametrize("text", [
    "",
    "logic bench: case wake\n",
    PASSED + PASSED,
    PASSED.replace("412 checks", "412 check"),
    FAILED.replace("2 failed", "1 failed"),
    PASSED.replace("0 failed", "1 failed"),
    "logic bench: 0 checks, 0 failed\n",
])
def test_bench_result_refuses_a_missing_or_garbled_summary(text):
    with pytest.raises(MeasurementError):
        logic.bench_result(text, "case")


def test_reset_result_reads_unknown_outputs():
    assert logic.reset_result("reset test: 134 looks, 0 outputs unknown\n", "rtl") == 0
    assert logic.reset_result("  unknown output bit 3\nreset test: 134 looks, 2 outputs unknown\n", "rtl") == 2


@pytest.mark.parametrize("text", ["", "reset test: 0 looks, 0 outputs unknown\n",
                                  "reset test: 134 looks, two outputs unknown\n"])
def test_reset_result_refuses_a_missing_or_garbled_summary(text):
    with pytest.raises(MeasurementError):
        logic.reset_result(text, "rtl")
