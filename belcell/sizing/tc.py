# Temperature coefficients of the timing devices

import argparse
import json
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from belcell import kit as kits
from belcell import sim
from belcell.templates import render

BENCH = "bench_tc.sp.j2"
GENERATOR = "python3 -m belcell.sizing.tc"
MODEL_SETS = ("ngspice", "combined")
CORNERS = ("tt", "ss", "ff")
REFERENCE_C = 27
TEMPERATURES = tuple(sorted({*range(-25, 80, 5), REFERENCE_C}))
MIN_TEMPERATURES = 5
READBACK_TOLERANCE_C = 1e-6
MAX_WORKERS = 2

# Drive each resistor with 10 mV. The body's voltage term then moves R by about 1e-5 and the
# head's by under 1e-6, both almost the same at every temperature, so tc1 and tc2 don't see them.
DRIVE_V = 0.01

# Take C from the imaginary current at 1 MHz. The ngspice set's MIM card puts about 0.05 ohm in
# series, which lowers the reading by (2 pi f R C)^2, some 4e-14.
FREQUENCY_HZ = 1e6

LADDER_UNIT_LENGTH_UM = 141.6
DIVIDER_UNIT_LENGTH_UM = 345.0
DIVIDER_UNIT_WIDTH_UM = 0.69
MIM_UNIT_SIDE_UM = 17.5

ISSUE_169 = ("Flat because ngspice does not apply tc1, tc2 to a resistor whose value is an "
             "equation (skywater-pdk issue 169). The combined set's body is such a resistor, so "
             "only the heads' small coefficient is left. A real resistor drifts as on the "
             "ngspice set.")


class CoefficientError(RuntimeError):
    pass


# Keep the progress lines of parallel runs whole
PRINT_LOCK = threading.Lock()


def report(line):
    with PRINT_LOCK:
        print(line, flush=True)


@dataclass(frozen=True)
class Device:
    key: str
    model: str
    width_um: float
    length_um: float
    unit: str

    @property
    def is_resistor(self):
        return self.unit == "ohm"

    @property
    def nominal_key(self):
        return "r27" if self.is_resistor else "c27"


@dataclass(frozen=True)
class Coefficients:
    """Temperature coefficients of one device on one model set and corner.

    nominal is R in ohm or C in farad at 27 C. tc1 and tc2 are referenced to
    27 C, and values holds the sweep at temperatures.
    """

    device: Device
    model_set: str
    corner: str
    nominal: float
    tc1: float
    tc2: float
    box_ppm: float
    temperatures: tuple
    values: tuple
    note: str = ""

    def as_dict(self):
        found = {self.device.nominal_key: self.nominal, "tc1": self.tc1, "tc2": self.tc2,
                 "box_ppm": self.box_ppm, "width_um": self.device.width_um,
                 "length_um": self.device.length_um, "values": list(self.values)}
        if self.note:
            found["note"] = self.note
        return found


@dataclass(frozen=True)
class Run:
    model_set: str
    corner: str
    devices: dict
    cpu_s: float
    run_dir: Path


def devices(kit):
    ladder_bar = kit.resistor_bars["xhigh_5p73"]
    return (
        Device("res_5p73", kit.devices[ladder_bar.device], ladder_bar.width / 1000,
               LADDER_UNIT_LENGTH_UM, "ohm"),
        Device("res_0p69", kit.devices["res_xhigh_0p69"], DIVIDER_UNIT_WIDTH_UM, DIVIDER_UNIT_LENGTH_UM, "ohm"),
        Device("mim", kit.devices["mim"], MIM_UNIT_SIDE_UM, MIM_UNIT_SIDE_UM, "F"),
    )


def fit(temperatures, values, reference=REFERENCE_C):
    """Return (value at reference, tc1, tc2, box coefficient in ppm/C) of one sweep.

    tc1 and tc2 are the least-squares fit of value/value(reference) =
    1 + tc1 dT + tc2 dT^2 over every point, with dT = T - reference. The box
    coefficient is the spread of the sweep over value(reference) and the span
    of temperature, signed as value(hottest) - value(coldest). A tie counts as
    rising, which only matters when the spread is not zero.
    """
    try:
        temperatures = [float(temp) for temp in temperatures]
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise CoefficientError(f"sweep holds a non-number: {error}") from None

    # Judge the sweep
    if len(temperatures) != len(values):
        raise CoefficientError(f"{len(temperatures)} temperatures but {len(values)} values")
    broken = [(temp, value) for temp, value in zip(temperatures, values)
              if not (math.isfinite(temp) and math.isfinite(value))]
    if broken:
        raise CoefficientError(f"non-finite point {broken[0]}")
    if len(set(temperatures)) != len(temperatures):
        twice = sorted({temp for temp in temperatures if temperatures.count(temp) > 1})
        raise CoefficientError(f"temperature {twice[0]} C appears more than once")
    if len(temperatures) < MIN_TEMPERATURES:
        raise CoefficientError(f"fit on {len(temperatures)} temperatures; "
                               f"it needs at least {MIN_TEMPERATURES}")
    if reference not in temperatures:
        raise CoefficientError(f"no point at the reference {reference} C")
    nominal = values[temperatures.index(reference)]
    if nominal <= 0:
        raise CoefficientError(f"value {nominal} at {reference} C is not positive")

    # Fit the normalised sweep
    offsets = np.array(temperatures) - reference
    design = np.column_stack([offsets, offsets ** 2])
    ratios = np.array(values) / nominal - 1
    (tc1, tc2), *_ = np.linalg.lstsq(design, ratios, rcond=None)

    return nominal, float(tc1), float(tc2), box_ppm(temperatures, values, reference)


def box_ppm(temperatures, values, reference=REFERENCE_C):
    """Spread of a sweep over |value at reference| and the span of temperature, in ppm/C.

    The sign is that of value(hottest) - value(coldest), and a tie counts as rising.
    """
    temperatures, values = list(temperatures), list(values)
    if len(temperatures) != len(values) or len(temperatures) < 2 or reference not in temperatures:
        raise CoefficientError(f"a box coefficient needs values at {reference} C and its ends")
    nominal = values[temperatures.index(reference)]
    if nominal == 0:
        raise CoefficientError(f"value at {reference} C is zero")
    cold = values[temperatures.index(min(temperatures))]
    hot = values[temperatures.index(max(temperatures))]
    sign = -1.0 if hot < cold else 1.0
    span = max(temperatures) - min(temperatures)
    return float(sign * (max(values) - min(values)) / (abs(nominal) * span) * 1e6)


def figure_names(keys, temperatures):
    return [name for index in range(len(temperatures))
            for name in (f"temp_{index}", *(f"{key}_{index}" for key in keys))]


def read_sweep(figures, temperatures, keys):
    """Per-device values of one bench run, in the order of temperatures.

    Each point must read back the temperature that it was asked for, and the
    run must print nothing but the expected figures.
    """
    expected = figure_names(keys, temperatures)
    unexpected = sorted(set(figures) - set(expected))
    if unexpected:
        raise CoefficientError(f"unexpected figures: {', '.join(unexpected)}")
    sweeps = {key: [] for key in keys}
    for index, temp in enumerate(temperatures):
        name = f"temp_{index}"
        if name not in figures:
            raise CoefficientError(f"no point at {temp} C ({name} not printed)")
        if not math.isfinite(figures[name]) or abs(figures[name] - temp) > READBACK_TOLERANCE_C:
            raise CoefficientError(f"point {index} ran at {figures[name]} C, not {temp} C")
        for key in keys:
            name = f"{key}_{index}"
            if name not in figures:
                raise CoefficientError(f"no {key} at {temp} C ({name} not printed)")
            if not math.isfinite(figures[name]):
                raise CoefficientError(f"{name} at {temp} C is not finite")
            sweeps[key].append(figures[name])
    return sweeps


def parse_log(text, temperatures, keys):
    try:
        figures = sim.parse_figures(text)
    except sim.SimError as error:
        raise CoefficientError(str(error)) from None
    return read_sweep(figures, temperatures, keys)


def bench_deck(kit, model_set, corner, temperatures=TEMPERATURES):
    found = devices(kit)
    return render(BENCH, model_lib=kit.model_set(model_set), corner=corner,
                  resistors=[device for device in found if device.is_resistor],
                  capacitors=[device for device in found if not device.is_resistor],
                  drive=DRIVE_V, frequency=FREQUENCY_HZ, temperatures=temperatures)


def coefficients(device, model_set, corner, temperatures, values):
    try:
        nominal, tc1, tc2, box_ppm = fit(temperatures, values)
    except CoefficientError as error:
        raise CoefficientError(f"{model_set} {corner} {device.key}: {error}") from None
    note = ISSUE_169 if model_set == "combined" and device.is_resistor else ""
    return Coefficients(device=device, model_set=model_set, corner=corner, nominal=nominal,
                        tc1=tc1, tc2=tc2, box_ppm=box_ppm, temperatures=tuple(temperatures),
                        values=tuple(values), note=note)


def measure(kit, model_set, corner, out, temperatures=TEMPERATURES):
    """Run the bench of one model set and corner and fit every device."""
    found = devices(kit)
    keys = [device.key for device in found]
    run_dir = Path(out) / f"{model_set}_{corner}"
    report(f"simulate the {model_set} set at {corner} in {run_dir}")
    try:
        result = sim.run(bench_deck(kit, model_set, corner, temperatures), run_dir,
                         required=figure_names(keys, temperatures))
        sweeps = read_sweep(result.figures, temperatures, keys)
    except (sim.SimError, CoefficientError) as error:
        raise CoefficientError(f"{model_set} {corner}: {error}") from None
    report(f"  {model_set} {corner} done in {result.cpu_s:.1f} s CPU")
    fitted = {device.key: coefficients(device, model_set, corner, temperatures,
                                       sweeps[device.key]) for device in found}
    return Run(model_set=model_set, corner=corner, devices=fitted, cpu_s=result.cpu_s,
               run_dir=run_dir)


def summary(runs, temperatures=TEMPERATURES):
    """The tt figures of each set at the top, other corners under "corners"."""
    document = {"generator": GENERATOR, "reference_c": REFERENCE_C,
                "temperatures_c": list(temperatures), "drive_v": DRIVE_V,
                "frequency_hz": FREQUENCY_HZ, "corners": {}}
    for run in runs:
        figures = {key: found.as_dict() for key, found in run.devices.items()}
        if run.corner == "tt":
            document[run.model_set] = figures
        else:
            document["corners"].setdefault(run.corner, {})[run.model_set] = figures
    missing = [name for name in MODEL_SETS if name not in document]
    if missing:
        raise CoefficientError(f"no tt run of the {', '.join(missing)} set")
    return document


def table(runs):
    lines = [f"{'set':9} {'corner':6} {'device':9} {'at 27 C':>14} {'tc1 ppm/C':>10} "
             f"{'tc2 ppm/C2':>10} {'box ppm/C':>10}"]
    notes = []
    for run in runs:
        for key, found in run.devices.items():
            if found.device.is_resistor:
                nominal = f"{found.nominal / 1e3:.4f} kohm"
            else:
                nominal = f"{found.nominal * 1e15:.4f} fF"
            marker = ""
            if found.note:
                if found.note not in notes:
                    notes.append(found.note)
                marker = f" [{notes.index(found.note) + 1}]"
            lines.append(f"{run.model_set:9} {run.corner:6} {key:9} {nominal:>14} "
                         f"{found.tc1 * 1e6:10.2f} {found.tc2 * 1e6:10.4f} "
                         f"{found.box_ppm:10.2f}{marker}")
    lines += [f"[{index}] {note}" for index, note in enumerate(notes, 1)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default="build/study/tc")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    args = parser.parse_args(argv)
    if "tt" not in args.corners:
        parser.error("tc.json keeps the tt figures at its top, so tt must run")
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")

    # Run every set and corner, one ngspice thread per worker
    kit = kits.load()
    out = Path(args.out)
    points = [(model_set, corner) for corner in dict.fromkeys(args.corners)
              for model_set in MODEL_SETS]
    try:
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            runs = list(pool.map(lambda point: measure(kit, *point, out), points))
        document = summary(runs)
    except CoefficientError as error:
        print(f"tc: {error}", file=sys.stderr)
        return 1

    # Report and write the figures
    print(table(runs))
    out.mkdir(parents=True, exist_ok=True)
    path = out / "tc.json"
    path.write_text(json.dumps(document, indent=2) + "\n")
    print(f"wrote {path}; total ngspice CPU {sum(run.cpu_s for run in runs):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
