"""Model parameters from the block runs of one corner"""

import numpy as np

from measure.waveform import MeasurementError, cycle_charge, read_table, rising_edges

from .spice import echoed

RAIL_GRID = np.round(np.arange(131) * 0.01, 2)
STARTUP_GRID = np.arange(401) * 1e-9
PD_FALL = 20e-9
FIT_TOP = 120e6
LAGS = np.arange(0.2e-9, 30e-9, 0.02e-9)
SLICES = 16


# Slices, bleed loop and bias

def on_grid(columns, name):
    """A DC sweep's column on the rail grid, which the sweep must cover point for point."""
    sweep = columns.get("v-sweep")
    if sweep is None or sweep.size != RAIL_GRID.size or np.max(np.abs(sweep - RAIL_GRID)) > 1e-6:
        raise MeasurementError(f"{name}: the sweep does not run from 0 to 1.3 V in 10 mV steps")
    return columns


def admittance_fit(frequency, admittance):
    """Capacitance, conductance and lag of Y = jwC + G / (1 + jw lag), below FIT_TOP.

    For each lag the fit is linear in C and G; the lag with the smallest relative error is kept.
    """
    keep = frequency <= FIT_TOP
    if np.count_nonzero(keep) < 8:
        raise MeasurementError("too few frequencies below the fit's top")
    omega = 2 * np.pi * frequency[keep]
    target = admittance[keep]
    scale = np.abs(target)
    best = None
    for lag in LAGS:
        columns = np.column_stack([1j * omega, 1 / (1 + 1j * omega * lag)]) / scale[:, None]
        real = np.vstack([columns.real, columns.imag])
        right = np.concatenate([(target / scale).real, (target / scale).imag])
        solution, *_ = np.linalg.lstsq(real, right, rcond=None)
        error = float(np.sqrt(np.mean((real @ solution - right) ** 2)))
        if best is None or error < best[0]:
            best = (error, lag, solution)
    error, lag, (capacitance, conductance) = best
    if lag in (LAGS[0], LAGS[-1]):
        raise MeasurementError(f"the bleed's lag runs to the end of its search ({lag * 1e9:.2f} ns)")
    return float(capacitance), float(conductance), float(lag), error


def core(folder, log):
    """Rail tables, the loop's lag and capacitance, the supply coupling and the bias start-up."""
    sweep = ["slices", "rail_current"]
    on = on_grid(read_table(folder / "core_on.dat", sweep + ["bias_supply"]), "core_on")
    off = on_grid(read_table(folder / "core_off.dat", sweep), "core_off")
    boost = on_grid(read_table(folder / "core_boost.dat", sweep), "core_boost")
    loop = on_grid(read_table(folder / "core_loop.dat", sweep), "core_loop")
    down = on_grid(read_table(folder / "core_pd.dat", sweep), "core_pd")
    held = off["slices"] - off["rail_current"]
    values = {
        "slice_current": (on["slices"] - off["slices"]) / SLICES,
        "boost_current": boost["slices"] - off["slices"],
        "held_sink": held,
        "bleed_static": np.maximum(loop["slices"] - loop["rail_current"] - held, 0.0),
        "off_sink": down["slices"] - down["rail_current"],
        "bias_current": float(np.interp(0.9, RAIL_GRID, on["bias_supply"])),
        "supply_capacitance_on": abs(echoed(log, "supply_capacitance_on")) / SLICES,
        "supply_capacitance_off": abs(echoed(log, "supply_capacitance_off")) / SLICES,
    }
    if values["slice_current"][90] <= 0 or values["bias_current"] <= 0:
        raise MeasurementError("the slices or the bias draw no current at 0.9 V")

    ac = read_table(folder / "core_ac.dat", ["admittance_re", "admittance_im"])
    admittance = -(ac["admittance_re"] + 1j * ac["admittance_im"])
    capacitance, conductance, lag, error = admittance_fit(ac["frequency"], admittance)
    static = np.gradient(values["bleed_static"] + held, RAIL_GRID)
    print(f"model: rail {capacitance * 1e12:.1f} pF, bleed {conductance * 1e3:.2f} mS "
          f"(static {np.interp(0.905, RAIL_GRID, static) * 1e3:.2f} mS), lag {lag * 1e9:.2f} ns, "
          f"fit error {error:.3f}", flush=True)
    values["rail_capacitance"] = capacitance
    values["bleed_lag"] = lag

    start = read_table(folder / "core_startup.dat", ["slices", "drain_supply", "drain_rail"])
    values["bleed_floor"] = bleed_floor(start, values, echoed(log, "drain_load"))
    final = start["slices"][-1]
    if final <= 0:
        raise MeasurementError("the slices draw nothing at the end of the start-up run")
    values["bias_startup"] = np.clip(np.interp(PD_FALL + STARTUP_GRID, start["time"], start["slices"]) / final, 0, 2)
    return values


def drain(values, load, floor, release=5e-9, stop=120e-9, step=25e-12, start=1.13, slices=12):
    """Rail of the drain run by the model's own equations: the bleed's log-current follows the log of
    its static value through the loop's lag, from a floor that the hold leaves it at."""
    time = np.arange(0, stop, step)
    rail = np.empty_like(time)
    level, current = start, floor
    for index, instant in enumerate(time):
        feed = slices * np.interp(level, RAIL_GRID, values["slice_current"])
        sink = np.interp(level, RAIL_GRID, values["held_sink"])
        if instant > release:
            target = max(np.interp(level, RAIL_GRID, values["bleed_static"]), floor)
            current = np.exp(np.log(current) + (np.log(target) - np.log(current)) * step / values["bleed_lag"])
            bleed = current
        else:
            current, bleed = floor, 0.0
        level += (feed - sink - bleed - load) * step / values["rail_capacitance"]
        rail[index] = level
    return time, rail


def bleed_floor(run, values, load, level=0.92, span=60e-9):
    """The bleed's floor that best fits the drain run after CHARGE, each rail timed from its own
    fall through level, so that the undershoot and its recovery decide it."""
    time, measured = run["time"], run["drain_rail"]
    crossing = rising_edges(time, -measured, -level)
    if crossing.size == 0:
        raise MeasurementError(f"the drain run never falls through {level} V")
    offsets = np.linspace(0, span, 241)
    reference = np.interp(crossing[0] + offsets, time, measured)
    best = None
    for floor in np.logspace(-7, -5, 21):
        model_time, rail = drain(values, load, floor)
        fall = rising_edges(model_time, -rail, -level)
        if fall.size == 0 or fall[0] + span > model_time[-1]:
            continue
        error = float(np.sqrt(np.mean((np.interp(fall[0] + offsets, model_time, rail) - reference) ** 2)))
        if best is None or error < best[0]:
            best = (error, floor)
    if best is None:
        raise MeasurementError("no bleed floor drains the rail through the drain run's level")
    print(f"model: bleed floor {best[1] * 1e6:.3g} uA, drain fit within {best[0] * 1e3:.2f} mV RMS", flush=True)
    return float(best[1])


# Slice control

def logic_stimulus():
    """Reset, enable and window decisions of each cycle: a wake-up to ready, a step and a quiet spell."""
    rows = [(0, 0, 1, 0)] * 2
    rows += [(1, 0, 1, 0)]
    rows += [(1, 1, 1, 0)] * 17
    rows += [(1, 1, 0, 0)] * 22
    rows += [(1, 1, 1, 0)]
    rows += [(1, 1, 0, 0)] * 9
    return rows


def logic_sources(rows, vdd):
    """PWL sources for rst_n, en, lo and hi, each cycle's value set at the falling edge before its edge."""
    text = []
    for column, name in enumerate(("rst_n", "en", "lo", "hi")):
        points = []
        for index, row in enumerate(rows):
            start = index * 5e-9 + (0.5e-9 if index else 0.0)
            points += [(start, row[column] * vdd), (start + 4.9e-9, row[column] * vdd)]
        words = " ".join(f"{time:.6e} {value:.4f}" for time, value in points)
        text.append(f"v{name} {name} 0 pwl({words})")
    text.append(f".param cycles={len(rows)}")
    return "\n".join(text) + "\n"


def logic(folder, toggles):
    """Charge of a quiet cycle and of each toggled flop, fitted over the stimulus' cycles."""
    columns = read_table(folder / "logic.dat", ["clk", "supply_current"])
    time = columns["time"]
    edges = rising_edges(time, columns["clk"], 0.5 * columns["clk"].max())
    count = min(len(toggles), edges.size - 1)
    if count < 20:
        raise MeasurementError("the slice control's run holds fewer than 20 cycles")
    charge = cycle_charge(time, columns["supply_current"], edges[:count + 1])
    toggles = np.asarray(toggles[:count], dtype=float)
    keep = np.arange(count) >= 2
    design = np.column_stack([np.ones(np.count_nonzero(keep)), toggles[keep]])
    (quiet, each), *_ = np.linalg.lstsq(design, charge[keep], rcond=None)
    if quiet <= 0 or each <= 0:
        raise MeasurementError(f"the slice control's charge fit is unphysical ({quiet:.3g}, {each:.3g})")
    return {"logic_charge": float(quiet), "logic_toggle_charge": float(each)}


# Parameter file

def write(path, values):
    """One line per parameter: its name, its count and its values."""
    lines = []
    for name, value in values.items():
        numbers = np.atleast_1d(np.asarray(value, dtype=float))
        if not np.all(np.isfinite(numbers)):
            raise MeasurementError(f"{name} is not finite")
        lines.append(f"{name} {numbers.size} " + " ".join(f"{number:.9e}" for number in numbers))
    path.write_text("\n".join(lines) + "\n")
