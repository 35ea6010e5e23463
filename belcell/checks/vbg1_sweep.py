# Own VBG1 temperature sweep

import argparse
import math
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from belcell import kit as kits
from belcell import sim
from belcell.blocks import refpair

COMMAND = "python3 -m belcell.checks.vbg1_sweep"
LIMITS = "signoff/refpair.limits.toml"
ROW = "vbg1_flat"
ROW_FIGURE = "tcsweep.vbg1_tc_ppm"
FIGURES = ("vbg1_tc_ppm", "dv_tc_ppm", "vbg2_tc_ppm")
BENCH_PREFIX = "tcsweep:"
MAX_WORKERS = 2

# Keep the progress lines of parallel runs whole
PRINT_LOCK = threading.Lock()


def report(line, stream=None):
    with PRINT_LOCK:
        print(line, file=stream or sys.stdout, flush=True)


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float


@dataclass(frozen=True)
class Limits:
    corners: tuple
    vbg1_max: float


@dataclass(frozen=True)
class Reading:
    """Figures of one corner, or the reason that it gave none."""

    corner: Corner
    figures: dict = None
    cpu_s: float = None
    reason: str = None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_limits(path):
    """Corners and the VBG1 box limit of the reference pair specification."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read the limits {path}: {error}") from None

    # Take every corner
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise SweepError(f"{path}: no [[corner]] tables")
    corners = []
    for number, table in enumerate(tables, 1):
        if not isinstance(table, dict):
            raise SweepError(f"{path}: corner {number} is not a table")
        name, process, vdd = table.get("name"), table.get("process"), table.get("vdd")
        if not (isinstance(name, str) and name and isinstance(process, str) and process):
            raise SweepError(f"{path}: corner {number} has no name or process")
        if not is_number(vdd) or vdd <= 0:
            raise SweepError(f"{path}: corner {name} has vdd {vdd!r}, not a positive number")
        if name in (corner.name for corner in corners):
            raise SweepError(f"{path}: corner {name} is given twice")
        corners.append(Corner(name, process, float(vdd)))

    # Find the one VBG1 row
    specs = data.get("spec")
    rows = [spec for spec in specs if isinstance(spec, dict) and spec.get("name") == ROW] \
        if isinstance(specs, list) else []
    if len(rows) != 1:
        raise SweepError(f"{path}: {len(rows)} [[spec]] rows named {ROW}, not one")
    row = rows[0]
    if row.get("figure") != ROW_FIGURE:
        raise SweepError(f"{path}: row {ROW} judges {row.get('figure')!r}, not {ROW_FIGURE}")
    if not is_number(row.get("max")) or row["max"] <= 0:
        raise SweepError(f"{path}: row {ROW} has max {row.get('max')!r}, not a positive number")
    return Limits(tuple(corners), float(row["max"]))


def read_figures(text):
    """The three box coefficients from the log of one sweep; an error, a refusal or a gap raises."""
    errors = sim.error_lines(text)
    if errors:
        raise SweepError(f"ngspice reported: {errors[0]}")
    try:
        figures = sim.parse_figures(text)
    except sim.SimError as error:
        raise SweepError(str(error)) from None
    said = [line.strip() for line in text.splitlines() if line.strip().startswith(BENCH_PREFIX)]
    if said:
        raise SweepError(said[0])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SweepError(f"no {', '.join(missing)} in the log")
    return {name: figures[name] for name in FIGURES}


def run_corner(kit, netlist, corner, folder, model_set):
    deck = refpair.tcsweep_deck(kit, netlist, corner.process, corner.vdd, model_set=model_set)
    try:
        result = sim.run(deck, folder)
        figures = read_figures(result.log.read_text(errors="replace"))
    except sim.SimError as error:
        return Reading(corner, reason=str(error).splitlines()[0])
    except SweepError as error:
        return Reading(corner, cpu_s=result.cpu_s, reason=f"{error} ({result.log})")
    return Reading(corner, figures, result.cpu_s)


def sweep(kit, netlist, corners, out, model_set, workers=MAX_WORKERS):
    """Run every corner, each in its own folder, and give the readings in corner order."""
    def job(corner):
        reading = run_corner(kit, netlist, corner, Path(out) / model_set / corner.name, model_set)
        report(f"vbg1_sweep: {describe(reading, model_set)}")
        return reading

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(job, corners))


def describe(reading, model_set):
    corner = reading.corner
    where = f"{model_set} {corner.name} ({corner.process}, {corner.vdd:g} V)"
    cpu = f", CPU {reading.cpu_s:.1f} s" if reading.cpu_s is not None else ""
    if reading.figures is None:
        return f"{where}: no figure: {reading.reason}{cpu}"
    figures = reading.figures
    return (f"{where}: vbg1_tc_ppm {figures['vbg1_tc_ppm']:.3f}, dv_tc_ppm "
            f"{figures['dv_tc_ppm']:+.2f}, vbg2_tc_ppm {figures['vbg2_tc_ppm']:+.2f} ppm/C{cpu}")


def judge(readings, limit):
    """The reading with the largest VBG1 box (the first of equals) and the failures."""
    failures = []
    if not readings:
        failures.append("no corner was swept")
    worst = None
    for reading in readings:
        name = reading.corner.name
        if reading.figures is None:
            failures.append(f"{name}: no figure ({reading.reason})")
            continue
        value = abs(reading.figures["vbg1_tc_ppm"])
        if value > limit:
            failures.append(f"{name}: VBG1 {value:.2f} ppm/C is over {limit:g} ppm/C")
        if worst is None or value > abs(worst.figures["vbg1_tc_ppm"]):
            worst = reading
    return worst, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweep VBG1 of the reference "
                                     "pair over temperature at every corner of its limits.")
    parser.add_argument("--netlist", required=True, help="refpair schematic or extracted netlist")
    parser.add_argument("--out", default="build/vbg1_sweep")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--model-set", default="ngspice", choices=sorted(kits.MODEL_SETS))
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"run one to {MAX_WORKERS} ngspice jobs at once")

    # Read the limits, the netlist and the kit
    try:
        limits = read_limits(args.limits)
        if not Path(args.netlist).is_file():
            raise SweepError(f"no netlist {args.netlist}")
        kit = kits.load()
    except (SweepError, kits.KitError) as error:
        report(f"vbg1_sweep: FAIL: {error}", sys.stderr)
        return 1
    report(f"vbg1_sweep: {args.netlist} on the {args.model_set} set at "
           f"{', '.join(corner.name for corner in limits.corners)}, limit {limits.vbg1_max:g} "
           f"ppm/C from {args.limits}")

    # Sweep and judge
    readings = sweep(kit, args.netlist, limits.corners, args.out, args.model_set, args.workers)
    worst, failures = judge(readings, limits.vbg1_max)
    total = sum(reading.cpu_s or 0.0 for reading in readings)
    report(f"vbg1_sweep: ngspice CPU {total:.1f} s over {len(readings)} corners")
    if worst is not None:
        report(f"vbg1_sweep: worst corner {worst.corner.name}, VBG1 "
               f"{abs(worst.figures['vbg1_tc_ppm']):.2f} ppm/C against {limits.vbg1_max:g}")
    if failures:
        for failure in failures:
            report(f"vbg1_sweep: {failure}", sys.stderr)
        report("vbg1_sweep: FAIL", sys.stderr)
        return 1
    report("vbg1_sweep: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
