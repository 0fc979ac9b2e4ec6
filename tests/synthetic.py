"""Synthetic bench records"""

import numpy as np

PERIOD = 5e-9
VDD = 1.2
RAIL = 0.9
VREFP, VREFN = 0.75, 0.45
LSB = 2 * (VREFP - VREFN) / 16
AMPLITUDE = 0.3 * 10 ** (-1 / 20)
FREQUENCY = 63 / 128 / PERIOD
POINTS = 200


def tone(instants, phase=0.3):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * np.asarray(instants) + phase)


def quantize(values):
    return np.clip(np.floor(np.asarray(values) / LSB) + 8, 0, 15).astype(int)


def time_axis(cycles):
    return np.arange(cycles * POINTS + 1) * PERIOD / POINTS


def clock(time, high=VDD):
    """A clock whose rising edges pass high / 2 exactly at multiples of the period."""
    phase = np.arange(time.size) % POINTS
    return np.select([phase == 0, phase < POINTS // 2, phase == POINTS // 2], [high / 2, high, high / 2], 0.0)


def pulses(time, charges):
    """A triangular current pulse in the middle half of each cycle, holding that cycle's charge."""
    phase = np.arange(time.size) % POINTS
    cycle = np.minimum(np.arange(time.size) // POINTS, len(charges) - 1)
    shape = np.clip(1 - np.abs(phase - POINTS / 2) / (POINTS / 4), 0, None)
    return np.asarray(charges)[cycle] * shape * 4 / PERIOD


def code_waveforms(time, codes_by_capture):
    """Code pins that take codes_by_capture[n] 100 ps after rising edge n and hold it."""
    edge_index = np.floor((time - 100e-12) / PERIOD).astype(int)
    edge_index = np.clip(edge_index, 0, len(codes_by_capture) - 1)
    values = np.asarray(codes_by_capture)[edge_index]
    values = np.where(time < 100e-12, 0, values)
    return {f"code{bit}": ((values >> bit) & 1) * RAIL for bit in range(4)}


def slice_enables(time, counts_by_edge):
    """Slice enables that take counts_by_edge[n] 100 ps after rising edge n and hold it."""
    edge_index = np.clip(np.floor((time - 100e-12) / PERIOD).astype(int), 0, len(counts_by_edge) - 1)
    count = np.asarray(counts_by_edge)[edge_index]
    return {f"s{k}": np.where(k < count, VDD, 0.0) for k in range(16)}


def tone_record(cycles=150, ready_at=10, delay=0.3e-9, core_charge=None, supply_charge=None, logic_charge=None, invert=False, slip=0, counts=None):
    """A tone bench record from an ideal quantizer that samples delay after each rising edge.

    The code of the sample at edge n appears after edge n + 1 + slip. Per-cycle charges are drawn
    as one current pulse within each cycle.
    """
    time = time_axis(cycles)
    vin = tone(time)
    samples = quantize(tone(np.arange(cycles) * PERIOD + delay))
    if invert:
        samples = 15 - samples
    captured = np.concatenate([np.zeros(1 + slip, dtype=int), samples])[:cycles]
    table = {"time": time, "clk": clock(time), "vin": vin, "vsupply": np.full(time.size, VDD), "rail": np.full(time.size, RAIL)}
    table["ready"] = np.where(time >= ready_at * PERIOD + 1e-10, VDD, 0.0)
    table |= code_waveforms(time, captured)
    # Vary the default charges, since a constant record is refused
    pattern = 1e-12 * (1 + 0.2 * np.cos(2 * np.pi * 0.37 * np.arange(cycles)))
    core = pattern if core_charge is None else core_charge
    supply = 1e-12 + (pattern - 1e-12) / 100 if supply_charge is None else supply_charge
    table["icore"] = pulses(time, core)
    table["isupply"] = pulses(time, supply)
    table["ilogic"] = pulses(time, np.full(cycles, 0.1e-12) if logic_charge is None else logic_charge)
    table |= slice_enables(time, np.full(cycles, 12) if counts is None else counts)
    return table, samples


def write_table(path, table, columns):
    names = ["time", *columns]
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, rows, fmt="%.12e")
