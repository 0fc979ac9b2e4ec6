"""The transistor tone at held counts, beside the model's at the same counts (make rest-sweep)

Each case copies the project, applies tests/cases/rest_count.patch to the copy's slice control so
that its count holds at the case's count from reset, synthesises it, and runs the tone bench on the
kit's transistors with the extracted core. A case may also move the bleed loop's rest point, as an
offset of the OTA would, through tests/cases/rest_shift.patch on the copy's top level. The model's
tone runs at the same held count and shift on the corner's parameters in tests/cases. The product
is never changed.
"""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.waveform import MeasurementError

from .bench import held_tone
from .run import compile_model

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "rest_count.patch"
SHIFT_PATCH = ROOT / "tests" / "cases" / "rest_shift.patch"
# Built files that the tone bench reads, besides the slice control that each copy builds again
BUILT = ["netlist/ladder.spice", "netlist/comparator.spice", "netlist/encoder.spice", "netlist/sa_core.spice",
         "netlist/window.spice", "netlist/bias.spice", "netlist/clock.spice", "layout/sa_core.gds",
         "layout/sa_core_merged.spice"]
LIMITS = ROOT / "signoff" / "rind_flash.limits.toml"
FIGURES = ("attenuation_db", "rail_rest_mv", "rail_deviation_mv", "count_at_ready", "count_steps",
           "supply_charge_rms_fc")
RESISTOR = re.compile(r"^XR(TOP|BOT\d+) \S+ \S+ \S+ rppd w=(\S+) l=(\S+) ", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def corners():
    """Each corner's supply and references, from the specification's limits."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: dict(corner.get("params", {}), vdd=corner["vdd"]) for corner in table["corner"]}


def level(count):
    """The slice control's level register for a count: level[k] = count > k, as hex digits."""
    if not 1 <= count <= 16:
        raise MeasurementError(f"a count of {count} is outside 1 to 16")
    return f"{(1 << (count - 1)) - 1:04x}"


def divider_ratio():
    """The share of the rail that the OTA compares with refp, from the core's resistor divider."""
    found = RESISTOR.findall((ROOT / "build" / "netlist" / "sa_core.spice").read_text())
    widths = {width for _, width, _ in found}
    top = [float(length.rstrip("u")) for name, _, length in found if name == "TOP"]
    bottom = [float(length.rstrip("u")) for name, _, length in found if name != "TOP"]
    if len(top) != 1 or not bottom or len(widths) != 1:
        raise MeasurementError("the core's netlist has no divider of one width with one top resistor")
    return sum(bottom) / (sum(bottom) + top[0])


def prepare(case, corner, count, shift_mv):
    """A copy of the project whose slice control holds count and whose OTA's reference is moved so
    that the rest point moves by shift_mv, with its logic built."""
    copy = case / "project"
    if copy.exists():
        shutil.rmtree(copy)
    listed = subprocess.run(["git", "-C", str(ROOT), "ls-files"], capture_output=True, text=True, check=True)
    for name in listed.stdout.split():
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    for name in BUILT:
        source = ROOT / "build" / name
        if not source.is_file():
            raise MeasurementError(f"{source}: no such file; run make all first")
        target = copy / "build" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    patches = [PATCH.read_text().replace("@LEVEL@", level(count))]
    if shift_mv:
        patches.append(SHIFT_PATCH.read_text().replace("@SHIFT@", f"{shift_mv * divider_ratio():.4f}"))
    for patch in patches:
        applied = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], cwd=copy, input=patch,
                                 capture_output=True, text=True)
        if applied.returncode != 0:
            raise MeasurementError(f"{corner}:{count}: a patch does not apply:\n{applied.stdout}{applied.stderr}")
    built = subprocess.run(["make", "logic"], cwd=copy, capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasurementError(f"{corner}:{count}: make logic failed:\n{built.stdout[-2000:]}{built.stderr[-2000:]}")
    return copy


def transistor(case, corner, count, shift_mv, reuse=False):
    """Run the tone bench on the copy and read its figures; with reuse, read those that an earlier
    run left in the case's folder."""
    out = case / "sim"
    result = None
    if not reuse:
        copy = prepare(case, corner, count, shift_mv)
        with open(case / "sim.log", "w") as log:
            result = subprocess.run(["signoff", "sim", "signoff/rind_flash.toml", "tone", "--corner", corner,
                                     "--out", str(out)], cwd=copy, stdout=log, stderr=subprocess.STDOUT)
    # signoff sim also exits non-zero when a row of the tone misses its limit, which the table shows
    post = out / "spec" / "tone" / corner / "post.log"
    text = post.read_text() if post.is_file() else "Error: no post.log"
    if "Error" in text:
        raise MeasurementError(f"{corner}:{count}: the tone bench failed (exit "
                               f"{'not run' if result is None else result.returncode}); see {case / 'sim.log'}")
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"{corner}:{count}: {post} has no {', '.join(missing)}")
    return figures


def model(case, corner, count, shift_mv, supply):
    """The model's tone at the same held count and shift, on the corner's parameters."""
    folder = (case / "model").resolve()
    image = compile_model(folder, ROOT / "tests" / "cases" / f"logic_{corner}.par")
    return held_tone(image, folder, supply, count, shift_mv)


def main():
    parser = argparse.ArgumentParser(description="Transistor tone at held counts, beside the model's")
    parser.add_argument("cases", nargs="+", help="corner:count, or corner:count:shift with the rest point's shift in mV")
    parser.add_argument("--out", default="build/rest-sweep")
    parser.add_argument("--reuse", action="store_true",
                        help="read the tone records left by an earlier run of the same commit instead of running them")
    options = parser.parse_args()
    out = Path(options.out).resolve()
    supplies = corners()
    cases = []
    for text in options.cases:
        fields = text.split(":")
        try:
            corner, count, shift = fields[0], int(fields[1]), float(fields[2]) if len(fields) == 3 else 0.0
        except (IndexError, ValueError):
            parser.error(f"{text}: give corner:count or corner:count:shift")
        if corner not in supplies or len(fields) > 3:
            parser.error(f"{text}: give corner:count or corner:count:shift with a corner of {', '.join(supplies)}")
        cases.append((corner, count, shift))

    def run(item):
        corner, count, shift = item
        case = out / (f"{corner}-{count}" + (f"-shift{shift:+.1f}" if shift else ""))
        case.mkdir(parents=True, exist_ok=True)
        return (transistor(case, corner, count, shift, options.reuse),
                model(case, corner, count, shift, supplies[corner]))

    failed = False
    lines = ["| corner | count | rest shift | transistors: attenuation | rest | largest deviation | "
             "model: attenuation | rest | window outside | model - transistors: attenuation | rest |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        results = list(pool.map(lambda item: _guarded(run, item), cases))
    for (corner, count, shift), result in zip(cases, results):
        if isinstance(result, Exception):
            print(f"rest-sweep {corner}:{count}:{shift:+.1f}: error: {result}", flush=True)
            failed = True
            continue
        kit, own = result
        if int(kit["count_at_ready"]) != count or kit["count_steps"] != 0:
            print(f"rest-sweep {corner}:{count}:{shift:+.1f}: error: the transistor tone rested at {kit['count_at_ready']:.0f} "
                  f"with {kit['count_steps']:.0f} steps", flush=True)
            failed = True
            continue
        first = (f"| {corner} | {count} | {shift:+.1f} mV | {kit['attenuation_db']:.1f} dB | "
                 f"{kit['rail_rest_mv']:+.1f} mV | {kit['rail_deviation_mv']:.1f} mV ")
        if own is None:
            lines.append(first + "| no ready | | | | |")
            continue
        lines.append(first + f"| {own['attenuation_db']:.1f} dB | {own['rail_rest_mv']:+.1f} mV "
                     f"| {own['outside_cycles']} cycles "
                     f"| {own['attenuation_db'] - kit['attenuation_db']:+.1f} dB "
                     f"| {own['rail_rest_mv'] - kit['rail_rest_mv']:+.1f} mV |")
    table = "\n".join(lines) + "\n"
    (out / "rest_sweep.md").write_text(table)
    print(table, end="", flush=True)
    print(f"rest-sweep: table in {out / 'rest_sweep.md'}", flush=True)
    return 1 if failed else 0


def _guarded(function, item):
    try:
        return function(item)
    except (MeasurementError, subprocess.CalledProcessError, OSError) as error:
        return error


if __name__ == "__main__":
    sys.exit(main())
