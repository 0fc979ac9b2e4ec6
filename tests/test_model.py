"""Model bench measurements on records with known answers"""

import numpy as np
import pytest

from measure.waveform import MeasurementError
from model.bench import OUTSIDE, rests, tone_amplitude
from model.converter import low_pass
from model.figures import COLUMNS, read, tone, wakeup
from model.parameters import admittance_fit, write


def records(ready_from, codes, supply, converter, en_from=2, count=12):
    """Per-cycle records as the model testbench writes them, one row per edge."""
    rows = len(codes)
    edge = np.arange(rows)
    return {
        "edge": edge.astype(float),
        "time_ns": edge * 5.0 + 5.0,
        "en": (edge >= en_from).astype(float),
        "ready": (edge >= ready_from).astype(float),
        "code": np.asarray(codes, dtype=float),
        "vin": np.zeros(rows),
        "supply_fc": np.asarray(supply, dtype=float),
        "converter_fc": np.asarray(converter, dtype=float),
        "rail": np.full(rows, 0.9),
        "deviation": np.full(rows, 0.002),
        "count": np.full(rows, float(count)),
    }


# Fits

def test_admittance_fit_finds_capacitance_conductance_and_lag():
    frequency = np.logspace(4, 9, 101)
    omega = 2 * np.pi * frequency
    admittance = 1j * omega * 120e-12 + 16e-3 / (1 + 1j * omega * 8e-9)
    capacitance, conductance, lag, error = admittance_fit(frequency, admittance)
    assert capacitance == pytest.approx(120e-12, rel=1e-3)
    assert conductance == pytest.approx(16e-3, rel=1e-3)
    assert lag == pytest.approx(8e-9, abs=0.02e-9)
    assert error < 1e-3


def test_admittance_fit_rejects_a_lag_at_the_end_of_its_search():
    frequency = np.logspace(4, 9, 101)
    omega = 2 * np.pi * frequency
    with pytest.raises(MeasurementError):
        admittance_fit(frequency, 1j * omega * 120e-12 + 16e-3 / (1 + 1j * omega * 100e-9))


def test_low_pass_gives_a_step_its_exponential():
    time = np.linspace(0, 10e-9, 2001)
    step = (time >= 1e-9).astype(float)
    out = low_pass(time, step, 2e-9)
    expected = np.where(time >= 1e-9, 1 - np.exp(-(time - 1e-9) / 2e-9), 0.0)
    assert np.max(np.abs(out - expected)) < 0.01
    assert np.array_equal(low_pass(time, step, 0), step)


def test_tone_amplitude_of_a_known_sine():
    time = np.linspace(0, 1e-6, 20001)
    signal = 0.3 + 0.25 * np.sin(2 * np.pi * 49.2e6 * time + 0.7)
    assert tone_amplitude(time, signal, 49.2e6, 0.1e-6, 0.9e-6) == pytest.approx(0.25, rel=1e-4)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, 49.2e6, 0.5e-6, 1.5e-6)


# Records and figures

def test_read_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "model.dat"
    path.write_text(" ".join(COLUMNS) + "\n0 5 0 0 0 0 1 1 0.9 0 12\n1 10 0 0 0 0 1 x 0.9 0 12\n")
    with pytest.raises(MeasurementError):
        read(path)
    path.write_text("edge time\n0 5\n")
    with pytest.raises(MeasurementError):
        read(path)


def test_read_refuses_a_missing_edge(tmp_path):
    path = tmp_path / "model.dat"
    rows = [f"{edge} {edge * 5} 1 0 0 0 1 1 0.9 0 12" for edge in (0, 1, 2, 4, 5)]
    path.write_text(" ".join(COLUMNS) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        read(path)


def test_tone_takes_each_sample_from_the_record_after_its_edge():
    # ready is registered at edge 4, so a flop sees it from edge 5; sample n sits in record n + 1
    count = 16
    wave = [int(round(7.5 + 6 * np.sin(2 * np.pi * 3 * n / count))) for n in range(count)]
    codes = [0] * 6 + wave + [0, 0]
    converter = [0] * 6 + [1000, 3000] * 8 + [0, 0]
    supply = [5000] * 6 + [5001, 4999] * 8 + [5000, 5000]
    figures, sampled = tone(records(4, codes, supply, converter), count, 3, 1.2)
    assert figures["ready_cycle"] == 5
    assert list(sampled) == wave
    assert figures["sndr_db"] > 10
    assert figures["attenuation_db"] == pytest.approx(20 * np.log10(1000 / 1), rel=1e-9)
    assert figures["supply_power_mw"] == pytest.approx(5000e-15 / 5e-9 * 1.2 * 1e3)


def test_tone_fails_without_ready():
    with pytest.raises(MeasurementError):
        tone(records(100, [1] * 20, [1] * 20, [2] * 20), 8, 2, 1.2)


def test_wakeup_counts_to_the_first_valid_sample_in_both_orders():
    # en is seen from edge 2 and ready from edge 11; record k holds the code of the sample at edge
    # k - 1, so a bad code in record 14 makes edge 14 the first valid sample, counted to the edge
    # that captures it
    settled = [12] * 30
    late = list(settled)
    late[14] = 10
    figures = wakeup(records(10, late, [1] * 30, [1] * 30))
    assert figures["cycles"] == 14 + 1 - 2 + 1
    early = list(settled)
    early[12] = 14
    assert wakeup(records(10, early, [1] * 30, [1] * 30))["cycles"] == 12 + 1 - 2 + 1
    assert wakeup(records(10, settled, [1] * 30, [1] * 30))["cycles"] == 11 + 1 - 2 + 1


# Parameter file

def test_write_refuses_a_value_that_is_not_finite(tmp_path):
    write(tmp_path / "good.par", {"bleed_lag": 8e-9, "code_charge": np.arange(16.0)})
    lines = (tmp_path / "good.par").read_text().splitlines()
    assert lines[0].split()[:2] == ["bleed_lag", "1"]
    assert lines[1].split()[:2] == ["code_charge", "16"]
    with pytest.raises(MeasurementError):
        write(tmp_path / "bad.par", {"bleed_lag": float("nan")})


# Long records

def test_transitions_and_nonlinearity_of_a_known_staircase():
    from model.linearity import nonlinearity, transitions
    lsb = 0.0375
    thresholds = (np.arange(1, 16) - 8) * lsb
    thresholds[6] += 0.25 * lsb
    vin = np.linspace(-9 * lsb, 9 * lsb, 18 * 640)
    codes = np.searchsorted(thresholds, vin, side="right")
    points = transitions(vin, codes)
    assert np.max(np.abs(points - thresholds)) < 0.01 * lsb
    dnl, inl, gain = nonlinearity(points, lsb)
    assert dnl[5] == pytest.approx(0.25, abs=0.01)
    assert dnl[6] == pytest.approx(-0.25, abs=0.01)
    assert inl[6] == pytest.approx(0.25, abs=0.01)
    assert gain == pytest.approx(1, abs=1e-3)
    with pytest.raises(MeasurementError):
        transitions(vin[::-1], codes[::-1])
    with pytest.raises(MeasurementError):
        transitions(vin, np.minimum(codes, 14))


def test_sfdr_of_a_tone_with_one_spur_in_both_orders():
    from measure.spectrum import sfdr_db
    n = np.arange(4096)
    for first, second in ((0.01, 0.001), (0.001, 0.01)):
        signal = np.sin(2 * np.pi * 67 * n / 4096) + first * np.sin(2 * np.pi * 201 * n / 4096) \
            + second * np.sin(2 * np.pi * 335 * n / 4096)
        assert sfdr_db(signal, 67) == pytest.approx(40, abs=0.01)
    with pytest.raises(MeasurementError):
        sfdr_db(signal, 2048)


def test_crossing_of_a_staircase_and_its_ends():
    from model.converter import crossing
    levels = np.array([-4.0, -2.0, 0.0, 2.0, 4.0])
    assert crossing(levels, [0, 0, 1, 1, 1]) == -1.0
    assert crossing(levels, [0, 0, 0, 0, 1]) == 3.0
    assert crossing(levels, [0, 0, 0, 0, 0]) is None
    assert crossing(levels, [0, 0, 0, 0, 0], 0.5) == 4.5
    assert crossing(levels, [1, 1, 1, 1, 1], 0.5) == -4.5
    assert crossing(levels, [0, 1, 0, 1, 1], 0.5) is None


def test_converter_pieces_cover_each_threshold_once():
    from model.converter import PIECES, WARM, plan, stimulus
    seen = []
    for piece, thresholds in PIECES.items():
        cycles, _ = plan(0.75, 0.45, piece)
        assert f"cycles={len(cycles)} " in stimulus(0.75, 0.45, 0.6, piece)
        if thresholds is None:
            assert sorted({code for segment, code, _ in cycles if segment == "centre"}) == list(range(16))
            assert sum(segment == "tone" for segment, _, _ in cycles) == 48
            continue
        assert [segment for segment, _, _ in cycles[:WARM]] == ["warm"] * WARM
        assert cycles[0][2] == cycles[WARM][2]
        seen += sorted({which for segment, which, _ in cycles if segment == "stair"})
    assert sorted(seen) == list(range(1, 16))


def test_converter_parameters_need_every_piece():
    from model.converter import parameters
    with pytest.raises(MeasurementError):
        parameters({"charge": {}}, 0.75, 0.45)


def test_a_held_count_rests_only_when_the_window_stays_inside():
    log = "VCD info\nwindow outside after ready: 12 cycles\n"
    assert OUTSIDE.findall(log) == ["12"]
    assert not rests(None)
    assert not rests({"outside_cycles": 12})
    assert rests({"outside_cycles": 0})
