"""Converter parameters: thresholds, charge per code, current shape, input lag and aperture"""

import numpy as np

from measure.waveform import MeasurementError, cycle_charge, rising_edges

PERIOD = 5e-9
FIRST_EDGE = PERIOD / 2
HOLD = 2
WARM = 2
TONE_BIN = 23
TONE_POINTS = 48
TONE_SHARE = 0.891251
STEP_MIDDLE = 2e-3
SPAN_MIDDLE = 5
STEP_END = 1.5e-3
SPAN_END = 9
SHAPE_BINS = 20
COLUMNS = ["clk", "rail_current", "supply_current", "vin"] + [f"v(xconv.q{k})" for k in range(1, 16)] \
    + ["v(xconv.t1)", "v(xconv.t15)"]

# The run is cut into pieces that ngspice runs side by side, each from its own operating point: the
# codes' centres and the tone, and the staircases of three groups of thresholds.
PIECES = {
    "charge": None,
    "stairs_low": range(1, 6),
    "stairs_middle": range(6, 11),
    "stairs_high": range(11, 16),
}


def plan(vrefp, vrefn, piece):
    """Differential input of each cycle of one piece of the run, and the segment that it belongs to.

    The charge piece holds each code's centre for HOLD cycles, then a coherent near-Nyquist tone at
    -1 dBFS. A staircase piece steps across each of its thresholds, finer and wider at the two ends,
    which set the full scale, after WARM cycles at its first level that are not read.
    """
    lsb = 2 * (vrefp - vrefn) / 16
    amplitude = TONE_SHARE * (vrefp - vrefn)
    thresholds = PIECES[piece]
    cycles = []
    if thresholds is None:
        for code in range(16):
            cycles += [("centre", code, (code - 7.5) * lsb)] * HOLD
        for sample in range(TONE_POINTS):
            cycles.append(("tone", sample, None))
        return cycles, amplitude
    for threshold in thresholds:
        span, size = (SPAN_END, STEP_END) if threshold in (1, 15) else (SPAN_MIDDLE, STEP_MIDDLE)
        for step in range(-span, span + 1):
            cycles.append(("stair", threshold, (threshold - 8) * lsb + step * size))
    return [("warm", None, cycles[0][2])] * WARM + cycles, amplitude


def stimulus(vrefp, vrefn, vcm, piece):
    """PWL of the held levels and of the tone's gate, each changing at a falling edge, and the
    piece's length.

    The deck adds the gated tone to the levels in a behavioural source, so that the tone needs no
    breakpoints of its own.
    """
    cycles, amplitude = plan(vrefp, vrefn, piece)
    levels, gate = [], []
    for index, (segment, _, value) in enumerate(cycles):
        start, stop = index * PERIOD + (50e-12 if index else 0.0), (index + 1) * PERIOD
        held = 0.0 if segment == "tone" else value
        levels += [(start, held), (stop, held)]
        gate += [(start, float(segment == "tone")), (stop, float(segment == "tone"))]
    lines = []
    for name, points in (("vlevel level 0", levels), ("vgate gate 0", gate)):
        words = " ".join(f"{time:.6e} {value:.7f}" for time, value in points)
        lines.append(f"{name} pwl({words})")
    lines.append(f".param cycles={len(cycles)} tone_start={start_of_tone(cycles)} tone_amplitude={amplitude}")
    lines.append(f".param tone_frequency={TONE_BIN / TONE_POINTS / PERIOD} vcommon={vcm}")
    return "\n".join(lines) + "\n"


def start_of_tone(cycles):
    """Start of the tone's segment, or 0 in a piece without one (its gate is then low throughout)."""
    return next((index for index, (segment, _, _) in enumerate(cycles) if segment == "tone"), 0) * PERIOD


def crossing(levels, high, beyond=None):
    """Input halfway between the last level decided low and the first decided high, for levels that
    rise and decisions that change once. With beyond given, a comparator that never or always
    decides high is placed that far past the last or the first level. Otherwise, or when the
    decisions change more than once, there is no crossing (None)."""
    high = np.asarray(high, dtype=int)
    if np.any(np.diff(high) < 0):
        return None
    if not high.any() or high.all():
        if beyond is None:
            return None
        return float(levels[-1] + beyond) if not high.any() else float(levels[0] - beyond)
    first = int(np.argmax(high))
    return float((levels[first - 1] + levels[first]) / 2)


def decisions(columns, edges, read=0.75):
    """Each comparator's decision of the sample at each edge, read late in its cycle, as 0 or 1."""
    instants = edges + read * PERIOD
    rail = 0.9
    return np.array([np.interp(instants, columns["time"], columns[f"v(xconv.q{k})"]) > rail / 2
                     for k in range(1, 16)]).astype(int)


def low_pass(time, signal, lag):
    """First-order low-pass of a waveform, exact for a signal linear between its points."""
    if lag <= 0:
        return signal.copy()
    out = np.empty_like(signal)
    out[0] = signal[0]
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        decay = np.exp(-step / lag)
        slope = (signal[index] - signal[index - 1]) / step
        out[index] = signal[index] - lag * slope + (out[index - 1] - signal[index - 1] + lag * slope) * decay
    return out


def piece_edges(columns, cycles):
    """The rising clock edges that start each cycle of a piece, and the one that ends it."""
    edges = rising_edges(columns["time"], columns["clk"], 0.5 * columns["clk"].max())
    if edges.size < len(cycles) + 1:
        raise MeasurementError(f"the converter run holds {edges.size} edges, {len(cycles) + 1} are needed")
    return edges[:len(cycles) + 1]


def parameters(runs, vrefp, vrefn):
    """Charge per code, current shape, clock charge, DC thresholds, input lag and aperture, from the
    columns of each piece of the run, by name."""
    if sorted(runs) != sorted(PIECES):
        raise MeasurementError(f"the converter run has pieces {sorted(runs)}, not {sorted(PIECES)}")
    lsb = 2 * (vrefp - vrefn) / 16
    values = {}

    # Thresholds' decisions on the staircases, from the staircase pieces
    stair_levels, stair_states = {}, {}
    for piece in PIECES:
        if PIECES[piece] is None:
            continue
        cycles, _ = plan(vrefp, vrefn, piece)
        edges = piece_edges(runs[piece], cycles)
        states = decisions(runs[piece], edges[:-1])
        for threshold in PIECES[piece]:
            rows = [index for index, (segment, which, _) in enumerate(cycles)
                    if segment == "stair" and which == threshold]
            stair_levels[threshold] = np.array([cycles[index][2] for index in rows])
            stair_states[threshold] = states[threshold - 1, rows]

    columns = runs["charge"]
    cycles, _ = plan(vrefp, vrefn, "charge")
    time = columns["time"]
    edges = piece_edges(columns, cycles)
    rail_current = -columns["rail_current"]
    charge = cycle_charge(time, rail_current, edges)
    supply = cycle_charge(time, columns["supply_current"], edges)
    states = decisions(columns, edges[:-1])

    # Charge and shape of each code's steady cycle
    steady = [index for index, (segment, code, _) in enumerate(cycles)
              if segment == "centre" and index + 1 < len(cycles) and cycles[index - 1][:2] == ("centre", code)]
    codes = [cycles[index][1] for index in steady]
    if sorted(codes) != list(range(16)):
        raise MeasurementError("the run lacks a steady cycle of some code")
    values["code_charge"] = np.array([charge[steady[codes.index(code)]] for code in range(16)])

    # Charge of each comparator that changes its decision, fitted over the tone's cycles
    # A decision that flips draws its latch's and the encoder's switching charge on top of the
    # steady charge of its code, and near Nyquist most of them flip in every cycle.
    tone = [index for index, (segment, _, _) in enumerate(cycles) if segment == "tone"][1:]
    code = states.sum(axis=0)
    flips = np.abs(code[tone] - code[np.array(tone) - 1])
    extra = charge[tone] - values["code_charge"][code[tone]]
    if flips.max() < 4:
        raise MeasurementError("the tone's decisions flip too little to fit their charge")
    values["toggle_charge"] = float(np.sum(flips * extra) / np.sum(flips * flips))
    values["converter_rail"] = 0.9
    # Shape of the current over a cycle, from the tone's cycles
    # A moving input draws the comparators' current later into each half of the cycle than a held
    # one does (about a tenth of the charge falls 1.5 to 2.5 ns after the rising edge in the tone,
    # against a fiftieth on held codes), and the shape sets where in its ripple the window samples
    # the rail.
    bins = np.linspace(0, PERIOD, SHAPE_BINS + 1)
    shape = np.zeros(SHAPE_BINS)
    for index in tone:
        shape += cycle_charge(time, rail_current, edges[index] + bins)
    values["current_shape"] = shape / shape.sum()
    values["clock_charge"] = float(np.mean(supply[steady]))

    # DC thresholds from the staircases
    # A threshold that lies outside its staircase is bracketed by the codes' centres instead, within
    # half an LSB, and said so.
    centres = np.array([cycles[index][2] for index in steady])
    order = np.argsort(centres)
    offsets = []
    for threshold in range(1, 16):
        ideal = (threshold - 8) * lsb
        level = crossing(stair_levels[threshold], stair_states[threshold])
        if level is None:
            level = crossing(centres[order], states[threshold - 1, np.array(steady)[order]], lsb / 2)
            if level is None:
                raise MeasurementError(f"comparator {threshold} decides both ways over the codes' centres")
            print(f"model: comparator {threshold} crosses outside its staircase, near "
                  f"{(level - ideal) * 1e3:+.1f} mV from ideal", flush=True)
        offsets.append(level - ideal)
    values["threshold_offset"] = np.array(offsets)
    taps = [float(np.mean(np.interp(edges[steady], time, columns[f"v(xconv.t{tap})"]))) for tap in (1, 15)]
    print(f"model: end thresholds {offsets[0] * 1e3:+.1f} and {offsets[-1] * 1e3:+.1f} mV from ideal, end taps "
          f"{(taps[0] - vrefn - (vrefp - vrefn) / 16) * 1e3:+.2f} and {(taps[1] - vrefp + (vrefp - vrefn) / 16) * 1e3:+.2f} "
          f"mV from ideal", flush=True)

    # Input lag and aperture from the tone's decisions against the DC thresholds
    tone = [index for index, (segment, _, _) in enumerate(cycles) if segment == "tone"]
    thresholds = (np.arange(1, 16) - 8) * lsb + values["threshold_offset"]
    grid = np.arange(0, 1.0e-9 + 1e-15, 10e-12)
    uniform = np.arange(edges[tone[0]] - 5e-9, edges[tone[-1]] + 2e-9, 10e-12)
    vin = np.interp(uniform, time, columns["vin"])
    scores = []
    for lag in np.arange(0, 0.8e-9 + 1e-15, 20e-12):
        seen = low_pass(uniform, vin, lag) if lag else vin
        for delay in grid:
            sampled = np.interp(edges[tone] + delay, uniform, seen)
            predicted = (sampled[None, :] > thresholds[:, None]).astype(int)
            scores.append((int(np.sum(predicted != states[:, tone])), lag, delay))

    # Take the middle of the region that misses fewest decisions
    misses = min(score[0] for score in scores)
    region = [(lag, delay) for count, lag, delay in scores if count == misses]
    lag = float(np.median([lag for lag, _ in region]))
    lags = np.array(sorted({lag for lag, _ in region}))
    lag = float(lags[np.argmin(np.abs(lags - lag))])
    delay = float(np.median([delay for other, delay in region if other == lag]))
    values["input_lag"] = max(float(lag), 1e-12)
    values["aperture"] = float(delay)
    print(f"model: input lag {lag * 1e12:.0f} ps, aperture {delay * 1e12:.0f} ps, "
          f"{misses} of {states[:, tone].size} tone decisions missed", flush=True)
    return values
