"""Measurement tests on synthetic records"""

from pathlib import Path

import numpy as np
import pytest

from measure import tone, wakeup
from measure.charge import attenuation_db, average_power, largest_deviation, largest_dip, trend_per_cycle
from measure.codes import ideal_codes, largest_error
from measure.correlation import pearson, shuffled_percentile
from measure.slices import count_steps
from measure.spectrum import sndr_db
from measure.waveform import MeasurementError, cycle_charge, read_table, rising_edges
from tests import synthetic as syn

CASES = Path(__file__).parent / "cases"


# SNDR

def test_sndr_of_ideal_quantizer_over_the_record():
    codes = syn.quantize(syn.tone(np.arange(128) * syn.PERIOD))
    assert sndr_db(codes, 63) == pytest.approx(24.2, abs=0.15)


def test_sndr_of_sine_with_known_noise():
    generator = np.random.default_rng(3)
    count, amplitude, sigma = 4096, 1.0, 0.01
    signal = amplitude * np.sin(2 * np.pi * 1001 * np.arange(count) / count)
    noise = generator.normal(0, sigma, count)
    expected = 10 * np.log10(amplitude ** 2 / 2 / noise.var())
    assert sndr_db(signal + noise, 1001) == pytest.approx(expected, abs=0.2)


def test_sndr_halved_amplitude_loses_six_db():
    generator = np.random.default_rng(4)
    noise = generator.normal(0, 0.01, 1024)
    wave = np.sin(2 * np.pi * 63 * np.arange(1024) / 1024)
    assert sndr_db(wave + noise, 63) - sndr_db(wave / 2 + noise, 63) == pytest.approx(6.02, abs=0.3)


def test_sndr_wrong_bin_is_refused():
    with pytest.raises(MeasurementError):
        sndr_db(np.zeros(128) + np.arange(128) % 2, 64)


# Edges and per-cycle charge

def test_rising_edges_only():
    time = syn.time_axis(4)
    edges = rising_edges(time, syn.clock(time), syn.VDD / 2)
    assert edges == pytest.approx(np.arange(1, 5) * syn.PERIOD, abs=1e-15)


def test_cycle_charge_places_each_pulse_in_its_cycle():
    charges = np.array([1e-12, 3e-12, 2e-12, 5e-12])
    time = syn.time_axis(4)
    current = syn.pulses(time, charges)
    measured = cycle_charge(time, current, np.arange(5) * syn.PERIOD)
    assert measured == pytest.approx(charges, rel=1e-9)


def test_cycle_charge_of_constant_current_with_edges_between_points():
    time = np.linspace(0, 20e-9, 57)
    measured = cycle_charge(time, np.full(time.size, 1e-3), [0.1e-9, 5.1e-9, 10.1e-9])
    assert measured == pytest.approx([5e-12, 5e-12], rel=1e-12)


def test_cycle_charge_refuses_edges_outside_the_record():
    time = syn.time_axis(2)
    with pytest.raises(MeasurementError):
        cycle_charge(time, np.ones(time.size), [0, 20e-9])


# Attenuation and supply figures

def test_attenuation_ratio_and_sign():
    generator = np.random.default_rng(5)
    core = generator.normal(1e-12, 0.3e-12, 128)
    supply = 2e-12 + (core - core.mean()) / 100
    assert attenuation_db(core, supply) == pytest.approx(40.0, abs=1e-9)
    assert attenuation_db(supply, core) == pytest.approx(-40.0, abs=1e-9)
    assert attenuation_db(core, 5e-12 + (core - core.mean()) / 2) == pytest.approx(6.02, abs=0.01)


def test_attenuation_refuses_unequal_records():
    with pytest.raises(MeasurementError):
        attenuation_db(np.ones(10), np.ones(9))


def test_attenuation_refuses_a_constant_supply_record():
    core = np.random.default_rng(6).normal(1e-12, 0.3e-12, 128)
    for level in (1.6e-12, 1.234567e-12, 0.0):
        with pytest.raises(MeasurementError):
            attenuation_db(core, np.full(128, level))
    with pytest.raises(MeasurementError):
        attenuation_db(np.full(128, 1.6e-12), core)
    assert attenuation_db(core, 1.6e-12 + (core - core.mean()) * 1e-6) == pytest.approx(120.0, abs=1e-6)


def test_trend_of_a_ramp():
    assert trend_per_cycle(1e-12 + 2e-15 * np.arange(128)) == pytest.approx(2e-15, rel=1e-9)


def test_average_power_of_known_waveform():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert average_power(time, np.full(time.size, 1.2), current, 0, 10e-9) == pytest.approx(2.4e-3, rel=0.01)
    assert average_power(time, np.full(time.size, 1.2), current, 6e-9, 10e-9) == pytest.approx(3.6e-3, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_deviation_picks_the_larger_of_both_signs(order):
    time = np.linspace(0, 10e-9, 101)
    rail = np.full(time.size, 0.9)
    rail[30], rail[70] = (0.9 - 0.020, 0.9 + 0.012)[::order]
    assert largest_deviation(time, rail, 0, 10e-9, 0.9) == pytest.approx(0.020, abs=1e-12)


# Correlation

@pytest.mark.parametrize("order", [1, -1])
def test_largest_dip_below_the_sampled_value(order):
    # A 4 mV and a 9 mV notch after the rising edges of two cycles, sampled at mid-cycle
    time = syn.time_axis(4)
    rail = np.full(time.size, 0.9)
    phase = np.arange(time.size) % syn.POINTS
    cycle = np.arange(time.size) // syn.POINTS
    notch = np.where((phase > 10) & (phase < 40), 1.0, 0.0)
    depths = np.array([0.004, 0.009, 0.0, 0.0] if order == 1 else [0.009, 0.004, 0.0, 0.0])
    rail = rail - notch * depths[np.minimum(cycle, 3)]
    edges = np.arange(5) * syn.PERIOD
    assert largest_dip(time, rail, edges, edges[:-1] + syn.PERIOD / 2) == pytest.approx(0.009)


def test_largest_dip_refuses_a_sample_outside_its_cycle():
    time = syn.time_axis(2)
    edges = np.arange(3) * syn.PERIOD
    with pytest.raises(MeasurementError):
        largest_dip(time, np.full(time.size, 0.9), edges, edges[1:])


def test_count_steps_counts_changes():
    assert count_steps([12, 12, 14, 14, 13]) == 2
    assert count_steps([9, 9]) == 0
    with pytest.raises(MeasurementError):
        count_steps([9])


def test_pearson_known_values():
    weights = np.array([0, 1, 2, 3, 4, 1, 2, 3] * 16)
    assert pearson(3 + 2 * weights, weights) == pytest.approx(1.0)
    assert pearson(3 - 2 * weights, weights) == pytest.approx(-1.0)


def test_shuffled_percentile_of_unrelated_records():
    generator = np.random.default_rng(6)
    value = shuffled_percentile(generator.normal(size=128), generator.integers(0, 5, 128))
    assert value == pytest.approx(1.96 / np.sqrt(128), rel=0.15)


# Code errors and aperture

@pytest.mark.parametrize("delay", [0.2e-9, 0.7e-9])
def test_aperture_found_in_both_directions(delay):
    time = syn.time_axis(200)
    sample_times = np.arange(20, 148) * syn.PERIOD
    codes = syn.quantize(syn.tone(sample_times + delay))
    error, found = largest_error(codes, sample_times, time, syn.tone(time), syn.LSB, np.arange(0, 1.0005e-9, 1e-12))
    assert error == 0
    assert abs(found - delay) < 20e-12


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_picks_the_worst_code(order):
    time = syn.time_axis(200)
    sample_times = np.arange(20, 148) * syn.PERIOD
    codes = syn.quantize(syn.tone(sample_times))
    middle = np.nonzero((codes > 2) & (codes < 13))[0]
    codes[middle[[3, 60]][::order]] += [2, -1]
    error, _ = largest_error(codes, sample_times, time, syn.tone(time), syn.LSB, [0.0])
    assert error == 2


def test_ideal_codes_edges():
    assert list(ideal_codes([-0.3, -0.2625 + 1e-6, -1e-6, 1e-6, 0.2625 + 1e-6, 0.3], syn.LSB)) == [0, 1, 7, 8, 15, 15]


# Tone bench

def test_tone_record_of_an_ideal_converter():
    generator = np.random.default_rng(7)
    core = generator.normal(1.5e-12, 0.2e-12, 150)
    supply = 2e-12 + (core - core.mean()) / 40
    table, _ = syn.tone_record(core_charge=core, supply_charge=supply, delay=0.3e-9)
    figures, codes = tone.measure(table, syn.VREFP, syn.VREFN, syn.VDD)
    assert figures["ready_cycle"] == 10
    assert figures["max_code_error_lsb"] == 0
    assert figures["aperture_ns"] == pytest.approx(0.3, abs=0.02)
    assert figures["sndr_db"] == pytest.approx(24.2, abs=0.3)
    assert figures["attenuation_db"] == pytest.approx(20 * np.log10(40), abs=1e-6)
    assert figures["rail_deviation_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["supply_power_mw"] == pytest.approx(1.2 * 2e-12 / syn.PERIOD * 1e3, rel=0.01)


def test_tone_logic_draw_before_and_after_ready():
    # The logic draws 0.3 pC a cycle until the first edge with ready high, the record's first, and
    # 0.1 pC with a known spread after it
    logic = np.full(150, 0.3e-12)
    logic[11:] = 0.1e-12 + 5e-15 * np.where(np.arange(139) % 2, 1, -1)
    table, _ = syn.tone_record(logic_charge=logic)
    figures, _ = tone.measure(table, syn.VREFP, syn.VREFN, syn.VDD)
    assert figures["logic_power_mw"] == pytest.approx(1.2 * 0.1e-12 / syn.PERIOD * 1e3, rel=0.01)
    assert figures["logic_wakeup_power_mw"] == pytest.approx(1.2 * 0.3e-12 / syn.PERIOD * 1e3, rel=0.01)
    assert figures["logic_charge_rms_fc"] == pytest.approx(5.0, rel=1e-3)


def test_tone_cannot_tell_inverted_codes_one_cycle_late():
    # At 63/128 of the clock an inverted sample of the previous cycle equals the true sample
    # 1/126 of a tone period later, so the tone alone accepts it with a later aperture. The
    # wake-up bench compares its DC code with an ideal quantizer for that reason.
    table, _ = syn.tone_record(invert=True, slip=1, delay=0.3e-9)
    figures, _ = tone.measure(table, syn.VREFP, syn.VREFN, syn.VDD)
    assert figures["max_code_error_lsb"] <= 1
    assert figures["aperture_ns"] == pytest.approx(0.3 + 1e9 / syn.FREQUENCY / 126, abs=0.03)


def test_tone_codes_one_cycle_late_fail():
    table, _ = syn.tone_record(slip=1, delay=0.3e-9)
    figures, _ = tone.measure(table, syn.VREFP, syn.VREFN, syn.VDD)
    assert figures["max_code_error_lsb"] > 1


def test_tone_counts_steps_inside_the_record_only():
    counts = np.full(150, 12)
    counts[5:] = 13
    counts[70:] = 11
    table, _ = syn.tone_record(counts=counts)
    figures, _ = tone.measure(table, syn.VREFP, syn.VREFN, syn.VDD)
    assert figures["count_at_ready"] == 13
    assert figures["count_steps"] == 1
    assert figures["rail_dip_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["rail_rest_mv"] == pytest.approx(0, abs=1e-9)


def test_tone_without_ready_fails():
    table, _ = syn.tone_record(ready_at=1000)
    with pytest.raises(MeasurementError):
        tone.measure(table, syn.VREFP, syn.VREFN, syn.VDD)


def test_tone_record_too_short_fails():
    table, _ = syn.tone_record(cycles=120)
    with pytest.raises(MeasurementError):
        tone.measure(table, syn.VREFP, syn.VREFN, syn.VDD)


# Files

@pytest.mark.parametrize("name, fault", [("garbled.dat", "unreadable value"), ("missing_column.dat", "missing icore"),
                                         ("short_row.dat", "rows of unequal length"), ("time_backwards.dat", "time does not rise"),
                                         ("absent.dat", "no such file")])
def test_broken_files_are_refused(name, fault):
    with pytest.raises(MeasurementError, match=fault):
        read_table(CASES / name, tone.COLUMNS)


def test_tone_script_fails_on_a_garbled_file(monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["tone", "--dir", str(CASES), "--data", "garbled.dat", "--vrefp", "0.75", "--vrefn", "0.45", "--vdd", "1.2"])
    assert tone.main() == 1
    assert "Error:" in capsys.readouterr().out


def test_tone_script_reads_a_written_record(tmp_path, monkeypatch, capsys):
    table, _ = syn.tone_record()
    syn.write_table(tmp_path / "tone.dat", table, tone.COLUMNS)
    monkeypatch.setattr("sys.argv", ["tone", "--dir", str(tmp_path), "--vrefp", "0.75", "--vrefn", "0.45", "--vdd", "1.2"])
    assert tone.main() == 0
    assert "max_code_error_lsb = 0" in capsys.readouterr().out


# Wake-up bench

def wakeup_record(first_ready=40, second_ready=30, code=12, late_codes=(), held=14):
    """Two wake-ups with a DC input, a load step after the first and a power-down between them."""
    cycles = 260
    time = syn.time_axis(cycles)
    cycle = np.arange(time.size) // syn.POINTS
    en_cycles = (5, 150)
    table = {"time": time, "clk": syn.clock(time), "vin": np.full(time.size, (code - 8 + 0.5) * syn.LSB), "rail": np.full(time.size, 0.9)}
    table["en"] = np.where(((cycle >= 5) & (cycle < 120)) | (cycle >= 150), syn.VDD, 0.0)
    table["load"] = np.where(cycle >= 100, syn.VDD, 0.0)
    ready = ((cycle > en_cycles[0] + first_ready) & (cycle < 120)) | (cycle > en_cycles[1] + second_ready)
    table["ready"] = np.where(ready, syn.VDD, 0.0)
    captured = np.full(cycles, code)
    for late in late_codes:
        captured[late] = code + 2
    table |= syn.code_waveforms(time, captured)
    table["conv_en"] = np.where(((cycle >= 30) & (cycle < 120)) | (cycle >= 170), syn.VDD, 0.0)
    count = np.where(cycle < 110, 12, held)
    for k in range(16):
        table[f"s{k}"] = np.where(k < count, syn.VDD, 0.0)
    return table


def second_wakeup_counts(table, count):
    """Replace the slice count from the second enable on (cycle 150) with count, per point or fixed."""
    cycle = np.arange(table["time"].size) // syn.POINTS
    for k in range(16):
        table[f"s{k}"] = np.where(cycle >= 150, np.where(k < count, syn.VDD, 0.0), table[f"s{k}"])


@pytest.mark.parametrize("first, second", [(40, 30), (30, 40)])
def test_wakeup_takes_the_slower_wakeup(first, second):
    figures = wakeup.measure(wakeup_record(first, second), syn.VREFP, syn.VREFN, syn.VDD)
    # Ready is registered one edge after the last low cycle, its sample is captured one edge
    # later, and the edge at enable counts as the first.
    assert figures["wakeup_cycles"] == max(first, second) + 3
    assert figures["settled_code_error_lsb"] == 0
    assert figures["count_at_ready"] == 12
    assert figures["held_count"] == 14
    assert figures["count_moved"] == 1
    assert figures["reloaded_count"] == 14
    assert figures["count_reload_error"] == 0


def test_wakeup_late_bad_code_extends_the_count():
    figures = wakeup.measure(wakeup_record(late_codes=[60]), syn.VREFP, syn.VREFN, syn.VDD)
    assert figures["first_wakeup_cycles"] == 60 - 6 + 2 + 1


def test_wakeup_inverted_code_is_caught():
    table = wakeup_record(code=3)
    table["vin"] = -table["vin"]
    figures = wakeup.measure(table, syn.VREFP, syn.VREFN, syn.VDD)
    assert figures["settled_code_error_lsb"] == 9


def test_wakeup_lost_count_is_caught():
    table = wakeup_record()
    second_wakeup_counts(table, 8)
    figures = wakeup.measure(table, syn.VREFP, syn.VREFN, syn.VDD)
    assert figures["count_reload_error"] == 6


def test_wakeup_reload_is_read_at_the_start_of_settle():
    # The count reloaded at SETTLE's start, not the count that TRACK reaches by ready
    table = wakeup_record()
    cycle = np.arange(table["time"].size) // syn.POINTS
    second_wakeup_counts(table, np.where(cycle >= 175, 10, 14))
    figures = wakeup.measure(table, syn.VREFP, syn.VREFN, syn.VDD)
    assert figures["reloaded_count"] == 14
    assert figures["count_reload_error"] == 0


def test_wakeup_default_reloaded_then_stepped_is_caught():
    table = wakeup_record()
    cycle = np.arange(table["time"].size) // syn.POINTS
    second_wakeup_counts(table, np.where(cycle >= 175, 14, 12))
    figures = wakeup.measure(table, syn.VREFP, syn.VREFN, syn.VDD)
    assert figures["reloaded_count"] == 12
    assert figures["count_reload_error"] == 2


def test_wakeup_without_settle_start_fails():
    table = wakeup_record()
    cycle = np.arange(table["time"].size) // syn.POINTS
    table["conv_en"] = np.where((cycle >= 30) & (cycle < 120), syn.VDD, 0.0)
    with pytest.raises(MeasurementError):
        wakeup.measure(table, syn.VREFP, syn.VREFN, syn.VDD)


def test_wakeup_without_second_enable_fails():
    table = wakeup_record()
    cycle = np.arange(table["time"].size) // syn.POINTS
    table["en"] = np.where((cycle >= 5) & (cycle < 120), syn.VDD, 0.0)
    with pytest.raises(MeasurementError):
        wakeup.measure(table, syn.VREFP, syn.VREFN, syn.VDD)
