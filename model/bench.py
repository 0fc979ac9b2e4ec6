"""Model benches: block runs at the corner, the real-number model, and its agreement at tt"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

from measure.bench import report
from measure.tone import COLUMNS as TONE_COLUMNS, measure as measure_tone
from measure.waveform import MeasurementError, read_table, rising_edges

from . import converter, parameters, window
from .figures import tone, wakeup
from .run import compile_model, run_model, tool
from .spice import ROOT, compose, environment, simulate_all

TONE_SHARE = 0.891251
TONE_BIN = 63
TONE_POINTS = 128
TONE_PHASE = 17
RECORD = 128
WAKE_CODE = 12
HELD = 16


def corner():
    """The corner's supply and references from signoff's environment."""
    values = {}
    for name in ("VDD", "VREFP", "VREFN", "VCM"):
        text = os.environ.get(f"SIGNOFF_{name}")
        if text is None:
            raise MeasurementError(f"SIGNOFF_{name} is not set: run the model bench through signoff")
        values[name.lower()] = float(text)
    return values


def block_runs(folder, env, supply):
    """Run every block of the model at this corner, side by side, and write its parameter file."""
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    values = {"supply_nominal": supply["vdd"]}

    # Converter on a held rail, in its pieces
    runs = {}
    for piece in converter.PIECES:
        place = folder / f"converter_{piece}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "converter_input.inc").write_text(
            converter.stimulus(supply["vrefp"], supply["vrefn"], supply["vcm"], piece))
        runs[piece] = ("benches/model_converter.sp", place)

    # Slices, bleed loop and bias
    runs["core"] = ("benches/model_core.sp", folder / "core")

    # Window: thresholds by the window bench's own bisection, and its charge and lag
    runs["window_thresholds"] = ("benches/window.sp", folder / "window_thresholds")
    place = folder / "window"
    place.mkdir(parents=True, exist_ok=True)
    (place / "window_input.inc").write_text(window.stimulus(supply["vdd"]))
    runs["window"] = ("benches/model_window.sp", place)

    # Slice control on the kit's transistors, its toggles from the RTL
    place = folder / "logic"
    place.mkdir(parents=True, exist_ok=True)
    rows = parameters.logic_stimulus()
    (place / "logic_input.inc").write_text(parameters.logic_sources(rows, supply["vdd"]))
    (place / "logic_input.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in rows))
    toggles = control_toggles(place)
    runs["logic"] = ("benches/model_logic.sp", place)

    logs = simulate_all(runs, header, netlist)
    values.update(converter.parameters(
        {piece: read_table(runs[piece][1] / "converter.dat", converter.COLUMNS) for piece in converter.PIECES},
        supply["vrefp"], supply["vrefn"]))
    values.update(parameters.core(runs["core"][1], logs["core"]))
    values.update(window.parameters(runs["window"][1], logs["window_thresholds"]))
    values.update(parameters.logic(runs["logic"][1], toggles))

    path = folder / "rind_flash_model.par"
    parameters.write(path, values)
    print(f"model: parameters in {path}", flush=True)
    return path, values


def control_toggles(place):
    """Flops of the slice control toggled at each edge of the stimulus, from the RTL in Icarus."""
    image = place / "control.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(ROOT / "model" / "control_tb.sv"),
                            str(ROOT / "rtl" / "slice_ctrl.sv")], capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasurementError(f"iverilog failed on the toggle bench:\n{built.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+stimulus={place / 'logic_input.txt'}"],
                            capture_output=True, text=True)
    toggles = [int(line.split()[2]) for line in result.stdout.splitlines() if line.startswith("toggles ")]
    if result.returncode != 0 or len(toggles) != len(parameters.logic_stimulus()):
        raise MeasurementError(f"the toggle bench failed:\n{result.stdout[-1000:]}{result.stderr}")
    return toggles


def model_tone(image, folder, supply, name, **options):
    """The tone bench's tone on the model: 128 cycles at -1 dBFS after ready."""
    common = {key: supply[key] for key in ("vdd", "vrefp", "vrefn", "vcm")}
    records = run_model(image, folder / f"{name}.dat", dict(
        common, mode="tone", amplitude=TONE_SHARE * (supply["vrefp"] - supply["vrefn"]), bin=TONE_BIN,
        points=TONE_POINTS, phase=TONE_PHASE, after=RECORD + 3, **options))
    figures, codes = tone(records, RECORD, TONE_BIN, supply["vdd"])
    print(f"{name} codes: " + " ".join(map(str, codes)), flush=True)
    return figures


def model_cases(image, folder, supply):
    """The tone, a wake-up from reset and a wake-up with a held count of 16, on the model."""
    common = {key: supply[key] for key in ("vdd", "vrefp", "vrefn", "vcm")}
    lsb = 2 * (supply["vrefp"] - supply["vrefn"]) / 16
    figures = model_tone(image, folder, supply, "model_tone")
    level = (WAKE_CODE - 7.5) * lsb
    first = wakeup(run_model(image, folder / "model_wakeup.dat", dict(common, mode="dc", level=level, cycles=110)))
    held = wakeup(run_model(image, folder / "model_held.dat", dict(common, mode="dc", level=level, cycles=140,
                                                                      held=HELD)))
    figures.update({
        "wakeup_cycles": max(first["cycles"], held["cycles"]),
        "wakeup_reset_cycles": first["cycles"],
        "wakeup_held_cycles": held["cycles"],
        "wakeup_reset_count": first["count"],
        "wakeup_held_count": held["count"],
        "wakeup_code_error_lsb": max(abs(first["settled"] - WAKE_CODE), abs(held["settled"] - WAKE_CODE)),
    })
    return figures


# Counts that can rest at ready
# The rest point at each count moves with the OTA's offset and the window's thresholds with their
# own. Their sigmas are bounded by the specification's limits (2 mV for the OTA's offset at the rail,
# 1 mV for each window threshold), so a count can rest at ready on some chip when it rests with its
# rest point moved by up to three times their root sum of squares.
REST_SIGMA_MV = float(np.hypot(2.0, 1.0))
REST_SHIFT_STEP_MV = 0.5
REST_CYCLES = 600
OUTSIDE = re.compile(r"^window outside after ready: (\d+) cycles$", re.M)


def held_tone(image, folder, supply, count, shift_mv):
    """The model's tone with its count held at count and the rest point moved by shift_mv, with the
    cycles after ready in which the window read the rail outside its outer thresholds, where the
    slice control would have stepped the count; None when ready never rises within REST_CYCLES."""
    name = f"model_count_{count}"
    try:
        figures = model_tone(image, folder, supply, name, count=count, cycles=REST_CYCLES,
                             rest_shift=shift_mv * 1e-3)
    except MeasurementError as error:
        if str(error) != "ready never rose":
            raise
        return None
    found = OUTSIDE.findall((folder / f"{name}.log").read_text())
    if len(found) != 1:
        raise MeasurementError(f"{folder / name}.log: no count of the window's cycles outside")
    figures["outside_cycles"] = int(found[0])
    return figures


def rests(figures):
    """A held count rests at ready when ready rises and the window never reads outside after it."""
    return figures is not None and figures["outside_cycles"] == 0


def rest_counts(image, folder, supply):
    """The tone at every count that can rest at ready, each with its rest point moved by the smallest
    shift, within three sigma, with which it rests; and the worst of them."""
    limit = 3 * REST_SIGMA_MV
    rows = []
    for count in range(1, 17):
        # Try no shift, then each end; from an end at which the count rests, halve towards no shift
        found = None
        for shift in (0.0, limit, -limit):
            figures = held_tone(image, folder, supply, count, shift)
            if rests(figures):
                found = (shift, figures)
                break
        if found is not None and found[0] != 0.0:
            failed, reached = 0.0, found[0]
            while abs(reached - failed) > REST_SHIFT_STEP_MV:
                middle = (failed + reached) / 2
                figures = held_tone(image, folder, supply, count, middle)
                if not rests(figures):
                    failed = middle
                else:
                    reached, found = middle, (middle, figures)
        if found is None:
            print(f"model: count {count} does not rest at ready within {limit:.1f} mV of rest shift", flush=True)
            continue
        shift, figures = found
        rows.append((count, shift, figures))
        print(f"model: count {count} rests at ready with its rest point moved by {shift:+.2f} mV: "
              f"attenuation {figures['attenuation_db']:.1f} dB, rest {figures['rail_rest_mv']:+.1f} mV", flush=True)
    if not rows:
        raise MeasurementError("no count rests at ready")
    worst = min(rows, key=lambda row: row[2]["attenuation_db"])
    return {
        "attenuation_any_count_db": worst[2]["attenuation_db"],
        "attenuation_worst_count": worst[0],
        "attenuation_worst_shift_mv": worst[1],
        "rest_count_lowest": rows[0][0],
        "rest_count_highest": rows[-1][0],
    }


def transistor_tone(folder, env):
    """Start the tone bench's deck on the kit's transistors, with the comparators' input pins saved."""
    place = folder / "transistor_tone"
    place.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "tone.sp").read_text()
    written = "wrdata tone.dat clk ready vin "
    if deck.count(written) != 1 or deck.count("let vin = v(sigp) - v(sign)") != 1:
        raise MeasurementError("benches/tone.sp no longer writes its record as the model bench expects")
    deck = deck.replace(written, written + "vpin ").replace(
        "let vin = v(sigp) - v(sign)", "let vin = v(sigp) - v(sign)\nlet vpin = v(inp) - v(inn)")
    deck = deck.replace(".save v(clk) ", ".save v(inp) v(inn) v(clk) ")
    source = place / "tone_source.sp"
    source.write_text(deck)
    (place / "tone.sp").write_text(compose(source, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    print(f"model: transistor tone in {place}", flush=True)
    log = open(place / "tone.log", "w")
    return place, subprocess.Popen(["ngspice", "-b", "tone.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of a sine of known frequency fitted to signal between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the fit's window lies outside the record")
    instants = np.linspace(start, stop, 4096)
    values = np.interp(instants, time, signal)
    phase = 2 * np.pi * frequency * instants
    design = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(design, values, rcond=None)
    return float(np.hypot(sine, cosine))


def transistor_figures(place, process, supply):
    """Wait for the transistor tone and measure it as the tone bench does, with the pins' amplitude."""
    if process.wait() != 0:
        raise MeasurementError(f"the transistor tone failed; see {place / 'tone.log'}")
    columns = read_table(place / "tone.dat", TONE_COLUMNS + ["vpin"])
    figures, _ = measure_tone(columns, supply["vrefp"], supply["vrefn"], supply["vdd"])
    time = columns["time"]
    edges = rising_edges(time, columns["clk"], supply["vdd"] / 2)
    first = figures["ready_cycle"]
    start, stop = edges[first], edges[first + RECORD]
    frequency = TONE_BIN / TONE_POINTS / np.median(np.diff(edges))
    figures["pin_amplitude_ratio"] = (tone_amplitude(time, columns["vpin"], frequency, start, stop)
                                      / tone_amplitude(time, columns["vin"], frequency, start, stop))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Model benches")
    parser.add_argument("bench", choices=["model", "corners"])
    options = parser.parse_args()
    process = None
    try:
        env = environment()
        supply = corner()
        folder = env["SIGNOFF_DIR"]
        if options.bench == "model":
            place, process = transistor_tone(folder, env)
        parameter_file, values = block_runs(folder, env, supply)
        image = compile_model(folder, parameter_file)
        figures = model_cases(image, folder, supply)
        lsb = 2 * (supply["vrefp"] - supply["vrefn"]) / 16
        figures["threshold_low_end_mv"] = (-7 * lsb + values["threshold_offset"][0]) * 1e3
        figures["threshold_high_end_mv"] = (7 * lsb + values["threshold_offset"][14]) * 1e3
        omega = 2 * np.pi * TONE_BIN / TONE_POINTS / 5e-9
        figures["input_gain_at_tone"] = 1 / np.sqrt(1 + (omega * values["input_lag"]) ** 2)
        figures["input_lag_ps"] = values["input_lag"] * 1e12
        figures["aperture_ps"] = values["aperture"] * 1e12
        if options.bench == "corners":
            figures.update(rest_counts(image, folder, supply))
        for name, value in figures.items():
            report(name, value)
        if options.bench == "model":
            # Compare at the transistors' count
            # Where the count search stops depends on samples within a millivolt or two of the lower
            # inner threshold, in the model as on the transistors, so the model's tone is run again
            # with its count held at the one that the transistor tone reached.
            transistor = transistor_figures(place, process, supply)
            for name in ("attenuation_db", "sndr_db", "supply_charge_rms_fc", "supply_power_mw", "count_at_ready",
                         "rail_deviation_mv", "rail_rest_mv", "pin_amplitude_ratio"):
                report(f"transistor_{name}", transistor[name])
            held = model_tone(image, folder, supply, "model_tone_held", count=transistor["count_at_ready"])
            for name in ("attenuation_db", "sndr_db", "supply_charge_rms_fc", "supply_power_mw", "count_at_ready",
                         "rail_deviation_mv", "rail_rest_mv"):
                report(f"held_{name}", held[name])
            report("attenuation_error_db", abs(held["attenuation_db"] - transistor["attenuation_db"]))
            report("rest_error_mv", abs(held["rail_rest_mv"] - transistor["rail_rest_mv"]))
    except MeasurementError as error:
        print(f"Error: model bench: {error}", flush=True)
        if process is not None and process.poll() is None:
            process.kill()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
