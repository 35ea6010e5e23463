# Emitter-base voltage of one PNP unit

import argparse
import bisect
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from belcell import kit as kits
from belcell import sim
from belcell.templates import render

BENCH = "bench_veb.sp.j2"
DEVICE = "pnp_3p40"
TEMPS = (-25, 0, 27, 50, 75)
CORNERS = ("tt", "ss", "ff")
MODEL_SETS = ("ngspice", "combined")
LOW_CURRENT = 20e-9
HIGH_CURRENT = 40e-6
PER_DECADE = 16

# ngspice prints the temperature and the sensed current back to 12 digits
TEMP_TOLERANCE = 1e-6
CURRENT_TOLERANCE = 1e-6

FIGURE_NAME = re.compile(r"^(veb|ie|temp)_t\d+(_i\d+)?$")


class VebError(RuntimeError):
    pass


def current_grid(low=LOW_CURRENT, high=HIGH_CURRENT, per_decade=PER_DECADE):
    """Emitter currents spaced evenly in log, rounded to the digits the deck carries."""
    if not 0 < low < high:
        raise VebError(f"current grid needs 0 < low < high, not {low!r} and {high!r}")
    count = math.ceil(math.log10(high / low) * per_decade) + 1
    return tuple(float(f"{value:.6e}") for value in np.geomspace(low, high, count))


def pchip_slopes(x, y):
    """Slopes of the shape-preserving cubic (Fritsch and Carlson) through the points."""
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.empty(len(x))
    if len(x) == 2:
        slopes[:] = delta[0]
        return slopes

    # Take the weighted harmonic mean inside
    inner = delta[:-1] * delta[1:] > 0
    w1 = 2 * h[1:] + h[:-1]
    w2 = h[1:] + 2 * h[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (w1 + w2) / (w1 / delta[:-1] + w2 / delta[1:])
    slopes[1:-1] = np.where(inner, mean, 0.0)

    # Hold the three-point ends to the shape
    def end(h0, h1, m0, m1):
        slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
        if np.sign(slope) != np.sign(m0):
            return 0.0
        if np.sign(m0) != np.sign(m1) and abs(slope) > abs(3 * m0):
            return 3 * m0
        return slope

    slopes[0] = end(h[0], h[1], delta[0], delta[1])
    slopes[-1] = end(h[-1], h[-2], delta[-1], delta[-2])
    return slopes


@dataclass(frozen=True)
class Curve:
    """VEB against emitter current at one corner and temperature, interpolated in log I."""

    currents: tuple
    volts: tuple
    logs: list = field(init=False, repr=False, compare=False)
    slopes: list = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        currents = [float(value) for value in self.currents]
        volts = [float(value) for value in self.volts]
        if len(currents) != len(volts):
            raise VebError(f"{len(currents)} currents against {len(volts)} voltages")
        if len(currents) < 2:
            raise VebError("a VEB curve needs at least two current points")
        if not all(math.isfinite(value) for value in currents + volts):
            raise VebError("a VEB curve holds a value that is not finite")
        if any(value <= 0 for value in currents):
            raise VebError("a VEB curve holds a current that is not positive")
        for k in range(1, len(currents)):
            if currents[k] <= currents[k - 1]:
                raise VebError(f"currents do not rise at {currents[k]:.4g} A")
            if volts[k] <= volts[k - 1]:
                raise VebError(f"VEB is not monotonic: {volts[k - 1]:.6f} V at "
                               f"{currents[k - 1]:.4g} A, then {volts[k]:.6f} V at "
                               f"{currents[k]:.4g} A")
        logs = [math.log(value) for value in currents]
        object.__setattr__(self, "currents", tuple(currents))
        object.__setattr__(self, "volts", tuple(volts))
        object.__setattr__(self, "logs", logs)
        object.__setattr__(self, "slopes", list(pchip_slopes(np.array(logs), np.array(volts))))

    @property
    def low(self):
        return self.currents[0]

    @property
    def high(self):
        return self.currents[-1]

    def at(self, current):
        if not self.low * (1 - 1e-12) <= current <= self.high * (1 + 1e-12):
            raise VebError(f"current {current:.4g} A is outside the VEB table "
                           f"({self.low:.4g} to {self.high:.4g} A)")
        x = math.log(current)
        logs = self.logs
        k = min(max(bisect.bisect_right(logs, x) - 1, 0), len(logs) - 2)
        h = logs[k + 1] - logs[k]
        t = (x - logs[k]) / h
        u = 1 - t
        return ((1 + 2 * t) * u * u * self.volts[k] + t * u * u * h * self.slopes[k]
                + t * t * (3 - 2 * t) * self.volts[k + 1] - t * t * u * h * self.slopes[k + 1])


@dataclass
class VebTable:
    """VEB curves of one model set, by corner and temperature."""

    model_set: str
    curves: dict
    cpu_s: float = 0.0

    def curve(self, corner, temp):
        if corner not in self.curves:
            raise VebError(f"{self.model_set} VEB table has no corner {corner}")
        if temp not in self.curves[corner]:
            raise VebError(f"{self.model_set} VEB table has no temperature {temp} C "
                           f"at corner {corner}")
        return self.curves[corner][temp]

    def require(self, corners, temps):
        for corner in corners:
            for temp in temps:
                self.curve(corner, temp)
        return self

    def veb(self, corner, temp, current, units=1):
        """VEB of units in parallel sharing the current."""
        return self.curve(corner, temp).at(current / units)


def spice_number(value):
    return f"{value:.6e}"


def figure_names(temps, currents):
    names = []
    for t in range(len(temps)):
        names.append(f"temp_t{t}")
        for i in range(len(currents)):
            names += [f"veb_t{t}_i{i}", f"ie_t{t}_i{i}"]
    return names


def bench_deck(kit, model_set="ngspice", corner="tt", temps=TEMPS, currents=None):
    currents = current_grid() if currents is None else currents
    return render(BENCH, model_lib=kit.model_set(model_set), corner=corner,
                  device=kit.devices[DEVICE], temps=list(temps),
                  currents=[spice_number(value) for value in currents])


def read_curves(figures, temps, currents):
    """Curves by temperature from the figures of one bench run; any gap or oddity raises."""
    if not figures:
        raise VebError("the bench printed no figures")
    expected = set(figure_names(temps, currents))
    stray = sorted(name for name in figures if FIGURE_NAME.match(name) and name not in expected)
    if stray:
        raise VebError(f"the bench printed figures outside its grid: {', '.join(stray[:5])}")

    curves = {}
    for t, temp in enumerate(temps):
        name = f"temp_t{t}"
        if name not in figures:
            raise VebError(f"no temperature figure {name} for {temp} C")
        if abs(figures[name] - temp) > TEMP_TOLERANCE:
            raise VebError(f"{name} reads {figures[name]} C where the deck set {temp} C")
        volts = []
        for i, current in enumerate(currents):
            veb_name, current_name = f"veb_t{t}_i{i}", f"ie_t{t}_i{i}"
            for needed in (veb_name, current_name):
                if needed not in figures:
                    raise VebError(f"no figure {needed} ({current:.4g} A at {temp} C)")
            sensed = figures[current_name]
            if abs(sensed / current - 1) > CURRENT_TOLERANCE:
                raise VebError(f"{current_name} reads {sensed:.6g} A where the deck drove "
                               f"{current:.6g} A")
            volts.append(figures[veb_name])
        try:
            curves[temp] = Curve(currents, volts)
        except VebError as error:
            raise VebError(f"{temp} C: {error}") from None
    return curves


def parse_log(text, temps=TEMPS, currents=None):
    currents = current_grid() if currents is None else currents
    try:
        figures = sim.parse_figures(text)
    except sim.SimError as error:
        raise VebError(f"garbled bench output: {error}") from None
    return read_curves(figures, temps, currents)


def run_corner(kit, model_set, corner, run_dir, temps=TEMPS, currents=None):
    """Run one bench deck and return its curves by temperature and the ngspice CPU time."""
    currents = current_grid() if currents is None else currents
    deck = bench_deck(kit, model_set, corner, temps, currents)
    result = sim.run(deck, run_dir, required=figure_names(temps, currents))
    return read_curves(result.figures, temps, currents), result.cpu_s


def measure(kit, out, model_sets=("ngspice",), corners=CORNERS, temps=TEMPS, currents=None,
            workers=2):
    """VEB tables of the given model sets, one run folder per set and corner."""
    currents = current_grid() if currents is None else currents
    jobs = [(model_set, corner) for model_set in model_sets for corner in corners]

    def one(job):
        model_set, corner = job
        run_dir = Path(out) / f"{model_set}_{corner}"
        print(f"veb: run the {model_set} set at {corner} in {run_dir}", flush=True)
        curves, cpu_s = run_corner(kit, model_set, corner, run_dir, temps, currents)
        print(f"veb: {model_set} {corner} done in {cpu_s:.1f} s CPU", flush=True)
        return job, curves, cpu_s

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(one, jobs))

    tables = {model_set: VebTable(model_set, {}) for model_set in model_sets}
    for (model_set, corner), curves, cpu_s in done:
        tables[model_set].curves[corner] = curves
        tables[model_set].cpu_s += cpu_s
    return tables


def largest_difference(first, second, corners=CORNERS, temps=TEMPS):
    """Largest |VEB| difference between two tables on the first table's grid, by corner."""
    found = {}
    for corner in corners:
        worst = 0.0
        for temp in temps:
            mine, theirs = first.curve(corner, temp), second.curve(corner, temp)
            for current, volts in zip(mine.currents, mine.volts):
                worst = max(worst, abs(volts - theirs.at(current)))
        found[corner] = worst
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belcell.sizing.veb")
    parser.add_argument("--set", choices=(*MODEL_SETS, "both"), default="ngspice",
                        help="model set of the benches (default: ngspice)")
    parser.add_argument("--out", default="build/study/veb")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 2:
        parser.error("run one or two ngspice jobs at once")

    model_sets = MODEL_SETS if args.set == "both" else (args.set,)
    tables = measure(kits.load(), args.out, model_sets, workers=args.workers)

    # Print VEB at the core and leg currents
    shown = (0.25e-6, 2e-6)
    print(f"{'set':9} {'corner':6} {'temp':>5} " + " ".join(f"{value * 1e6:>9.2f}uA"
                                                      for value in shown))
    for model_set, table in tables.items():
        for corner in CORNERS:
            for temp in TEMPS:
                values = " ".join(f"{table.veb(corner, temp, value):11.6f}" for value in shown)
                print(f"{model_set:9} {corner:6} {temp:>5} {values}")
    if len(tables) == 2:
        for corner, worst in largest_difference(*tables.values()).items():
            print(f"largest VEB difference between the sets at {corner}: {worst * 1e3:.4f} mV")
    print(f"ngspice CPU {sum(table.cpu_s for table in tables.values()):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
