"""The drawn core's extraction, as make layout writes it"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def build_layout(build):
    """Draw and extract the core into a build folder of its own, and return the extracted netlist."""
    result = subprocess.run(["make", "-C", str(ROOT), f"BUILD={build}", "layout"], capture_output=True,
                            text=True, env=dict(os.environ, TMPDIR=str(build)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return (Path(build) / "layout" / "sa_core_merged.spice").read_bytes()


def test_two_builds_write_the_same_extraction(tmp_path):
    # Magic lists the coupling capacitors in another order on each run and writes each one's nodes
    # either way round; the extraction must come out byte for byte the same, or the whole-IP
    # figures move from one build of the same circuit to the next.
    first = build_layout(tmp_path / "first")
    second = build_layout(tmp_path / "second")
    assert first.count(b"\nC") > 100
    assert first == second
