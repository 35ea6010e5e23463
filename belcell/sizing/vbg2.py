# Reference pair leg sizing

import argparse
import json
import math
import shlex
import sys
import time
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from belcell import kit as kits
from belcell import sim
from belcell.sizing import tc, veb
from belcell.sizing.veb import VebError

REFERENCE_TEMP = 27
PAIR_RATIO = 8
ITERATIONS = 60
GOLDEN = (math.sqrt(5) - 1) / 2

# The combined card states tc1 = -1.47e-3 - 5e-7 * rs at rs = 2,000 ohm and
# tnom = 25 C, which no simulation applies (skywater-pdk issue 169)
CARD_TC1 = -2.47e-3
CARD_TC2 = 2.7e-6
CARD_TNOM = 25

# Read these keys from the tc benches' file
RESISTOR_KEY = "res_5p73"
DIVIDER_KEY = "res_0p69"
CAPACITOR_KEY = "mim"
TC_SETS = ("ngspice", "combined")

COMMAND = "python3 -m belcell.sizing.vbg2"


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Coefficient:
    """Relative value 1 + tc1 (T - 27) + tc2 (T - 27)^2 of a passive device."""

    tc1: float = 0.0
    tc2: float = 0.0

    def ratio(self, temp):
        delta = temp - REFERENCE_TEMP
        return 1 + self.tc1 * delta + self.tc2 * delta * delta

    @classmethod
    def from_tnom(cls, tc1, tc2, tnom):
        """The same law referred to 27 C instead of tnom."""
        shift = REFERENCE_TEMP - tnom
        base = 1 + tc1 * shift + tc2 * shift * shift
        return cls((tc1 + 2 * tc2 * shift) / base, tc2 / base)


@dataclass(frozen=True)
class Scenario:
    """A VEB table with the coefficients that go with it."""

    name: str
    table: veb.VebTable
    resistor: Coefficient
    divider: Coefficient
    capacitor: Coefficient


@dataclass(frozen=True)
class Targets:
    core_current: float = 2e-6
    dv: float = 0.5
    divider_share: float = 0.05
    share_limit: float = 0.1
    qb_current_min: float = 0.5e-6
    qb_temp: float = -25
    residual_limit_pct: float = 0.5
    tie_pct: float = 0.01
    vbg1_box_limit_ppm: float = 30.0
    dv_window_ppm: tuple = (1300.0, 1620.0)
    units: tuple = tuple(range(1, 9))
    leg1_ratio: float = 1.0
    leg2_ratio: float = 1.0
    design_corner: str = "tt"
    corners: tuple = veb.CORNERS
    temps: tuple = veb.TEMPS
    ra_range: tuple = (1.0, 40.0)
    rb_range: tuple = (0.02, 40.0)
    grid_points: int = 81


@dataclass(frozen=True)
class Sizing:
    nb: int
    r1: float
    ra_ratio: float
    rb_ratio: float
    rc_ratio: float
    tap: float
    divider_share: float

    @property
    def resistances(self):
        rc = self.rc_ratio * self.r1
        return {"r1": self.r1, "ra": self.ra_ratio * self.r1, "rb": self.rb_ratio * self.r1,
                "rc1": (1 - self.tap) * rc, "rc2": self.tap * rc}


@dataclass(frozen=True)
class Point:
    temp: float
    core_current: float
    vbg1: float
    y: float
    qb_current: float
    divider_share: float
    vbg2: float
    dv: float
    drift: float


@dataclass
class Candidate:
    nb: int
    sizing: Sizing = None
    residual_pct: float = math.inf
    reasons: list = field(default_factory=list)


@dataclass
class Solution:
    sizing: Sizing
    residual_pct: float
    candidates: list
    targets: Targets


# Find roots and least values

def bisect_log(excess, low, high):
    """Root of an increasing function between low and high, halving in log; None if none."""
    if excess(low) > 0 or excess(high) < 0:
        return None
    a, b = math.log(low), math.log(high)
    for _ in range(ITERATIONS):
        middle = (a + b) / 2
        if excess(math.exp(middle)) > 0:
            b = middle
        else:
            a = middle
    return math.exp((a + b) / 2)


def golden_log(function, low, high, iterations=ITERATIONS):
    """Least value of a function between low and high, searched in log."""
    a, b = math.log(low), math.log(high)
    c = b - GOLDEN * (b - a)
    d = a + GOLDEN * (b - a)
    fc, fd = function(math.exp(c)), function(math.exp(d))
    for _ in range(iterations):
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - GOLDEN * (b - a)
            fc = function(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + GOLDEN * (b - a)
            fd = function(math.exp(d))
    return math.exp((a + b) / 2)


def minimise(function, low, high, points, what):
    """Grid search in log, then golden section between the neighbours of the best point."""
    grid = np.geomspace(low, high, points)
    values = [function(value) for value in grid]
    best = int(np.argmin(values))
    if not math.isfinite(values[best]):
        raise SizingError(f"no {what} from {low:g} to {high:g} gives a working circuit")
    if best in (0, len(grid) - 1):
        raise SizingError(f"{what} runs to the edge of its range ({grid[best]:.4g}, searched "
                          f"{low:g} to {high:g}), so no value inside reaches the target")
    return golden_log(function, grid[best - 1], grid[best + 1])


# Model the circuit

def core_current(curve, r1, ratio=PAIR_RATIO):
    """I_P that solves VEB(I) - VEB(I/8) = I R1 on one curve."""
    def excess(current):
        return current * r1 - (curve.at(current) - curve.at(current / ratio))

    found = bisect_log(excess, curve.low * ratio, curve.high)
    if found is None:
        raise SizingError(f"no core current between {curve.low * ratio:.4g} and "
                          f"{curve.high:.4g} A solves VEB(I) - VEB(I/{ratio}) = I R1 at "
                          f"R1 = {r1:.6g} ohm")
    return found


def core_resistor(curve, current, ratio=PAIR_RATIO):
    return (curve.at(current) - curve.at(current / ratio)) / current


def leg2(curve, nb, rb, rc, supply):
    """I_Qb and Y of leg 2 fed with supply: Y = VEB(I_Qb/nb) + Rb I_Qb = (supply - I_Qb) Rc."""
    low = curve.low * nb
    high = min(supply, curve.high * nb)
    if high <= low:
        raise SizingError(f"leg current {supply:.4g} A is below the VEB table for {nb} units")
    found = bisect_log(lambda current: curve.at(current / nb) + rb * current
                       - (supply - current) * rc, low, high)
    if found is None:
        raise SizingError(f"Qb starves: I_Qb falls below {low:.4g} A, the foot of the VEB "
                          f"table for {nb} units")
    return found, (supply - found) * rc


def core_currents(scenario, r1, corners, temps):
    return {corner: {temp: core_current(scenario.table.curve(corner, temp),
                                        r1 * scenario.resistor.ratio(temp))
                     for temp in temps}
            for corner in corners}


def vbg1(curve, core, r1_at_temp, ra_ratio, targets):
    leg = targets.leg1_ratio * core
    return curve.at(leg) + ra_ratio * r1_at_temp * leg


def evaluate(scenario, sizing, targets, corner, cores):
    """Points of one corner at every temperature, with drift against 27 C."""
    rows = []
    for temp in targets.temps:
        curve = scenario.table.curve(corner, temp)
        r1 = sizing.r1 * scenario.resistor.ratio(temp)
        core = cores[corner][temp]
        supply = targets.leg2_ratio * core
        rc = sizing.rc_ratio * sizing.r1 * scenario.divider.ratio(temp)
        qb_current, y = leg2(curve, sizing.nb, sizing.rb_ratio * r1, rc, supply)
        high = vbg1(curve, core, r1, sizing.ra_ratio, targets)
        low = sizing.tap * y
        rows.append(dict(temp=temp, core_current=core, vbg1=high, y=y, qb_current=qb_current,
                         divider_share=y / rc / supply, vbg2=low, dv=high - low))

    drifts = drift(scenario.resistor, scenario.capacitor, [row["temp"] for row in rows],
                   [row["dv"] for row in rows])
    return [Point(drift=value, **row) for row, value in zip(rows, drifts)]


def drift(resistor, capacitor, temps, dv):
    """R C dV at each temperature against its value at 27 C, less one."""
    temps = list(temps)
    if temps.count(REFERENCE_TEMP) != 1 or len(temps) != len(dv):
        raise SizingError(f"the temperatures {temps} do not hold {REFERENCE_TEMP} C once "
                          f"with one dV each")
    products = [resistor.ratio(temp) * capacitor.ratio(temp) * value
                for temp, value in zip(temps, dv)]
    base = products[temps.index(REFERENCE_TEMP)]
    return [value / base - 1 for value in products]


def box_ppm(temps, values):
    """Box coefficient against 27 C in ppm/C, as the coefficient benches take it."""
    try:
        return tc.box_ppm(temps, values, REFERENCE_TEMP)
    except tc.CoefficientError as error:
        raise SizingError(str(error)) from None


def residual_pct(points):
    return max(abs(point.drift) for point in points) * 100


# Check the constraints

def violations(name, corner, points, targets):
    found = []
    for point in points:
        where = f"{name} {corner} {point.temp:g} C"
        if point.divider_share > targets.share_limit:
            found.append(f"{where}: the divider takes {point.divider_share:.4f} of the leg "
                         f"current, over {targets.share_limit:g}")
        if point.temp == targets.qb_temp and not point.qb_current > targets.qb_current_min:
            found.append(f"{where}: I_Qb is {point.qb_current * 1e6:.4f} uA, not above "
                         f"{targets.qb_current_min * 1e6:g} uA")
    return found


def dv_violations(name, corner, points, targets):
    """A dV box coefficient outside the tracking window, signed as the benches sign it."""
    low, high = targets.dv_window_ppm
    found = box_ppm([point.temp for point in points], [point.dv for point in points])
    if low <= found <= high:
        return []
    return [f"{name} {corner}: dV box {found:+.2f} ppm/C is outside {low:g} to {high:g} ppm/C"]


def sizing_violations(sizing):
    found = []
    if not 0 < sizing.tap < 1:
        found.append(f"tap t = {sizing.tap:.6f} is outside (0, 1)")
    for name, value in sizing.resistances.items():
        if not value > 0:
            found.append(f"{name} = {value:.6g} ohm is not positive")
    return found


def pick(candidates, residual_limit_pct, tie_pct=0.0):
    """The fewest Qb units whose residual is within tie_pct of the least among those that meet
    every constraint."""
    accepted = [candidate for candidate in candidates if not candidate.reasons]
    if not accepted:
        lines = [f"  nb = {candidate.nb}: {candidate.reasons[0]}"
                 + (f" (and {len(candidate.reasons) - 1} more)" if len(candidate.reasons) > 1
                    else "")
                 for candidate in candidates]
        raise SizingError("no PNP count of Qb meets the constraints:\n" + "\n".join(lines))
    least = min(candidate.residual_pct for candidate in accepted)
    best = min((candidate for candidate in accepted
                if candidate.residual_pct <= least + tie_pct), key=lambda candidate: candidate.nb)
    if not best.residual_pct <= residual_limit_pct:
        raise SizingError(f"the least residual drift is {best.residual_pct:.4f} % with "
                          f"nb = {best.nb}, over the bound of {residual_limit_pct:g} %, so the "
                          f"coefficient target can't be met")
    return best


# Solve the legs

def check_inputs(scenarios, targets):
    if not 0 < targets.divider_share < 1:
        raise SizingError(f"divider share {targets.divider_share:g} is outside (0, 1)")
    if not targets.dv > 0:
        raise SizingError(f"the dV target {targets.dv:g} V is not positive")
    low, high = targets.dv_window_ppm
    if not low < high:
        raise SizingError(f"the dV window {low:g} to {high:g} ppm/C is empty")
    if targets.design_corner not in targets.corners:
        raise SizingError(f"design corner {targets.design_corner} is not among "
                          f"{targets.corners}")
    if targets.qb_temp not in targets.temps:
        raise SizingError(f"I_Qb is held at {targets.qb_temp} C, which is not a fit temperature")
    if not targets.units or any(int(nb) != nb or nb < 1 for nb in targets.units):
        raise SizingError(f"PNP counts {targets.units} are not positive whole numbers")
    for scenario in scenarios:
        try:
            scenario.table.require(targets.corners, targets.temps)
        except VebError as error:
            raise SizingError(f"{scenario.name}: {error}") from None


def worst_box(boxes):
    """The key and value of the box largest in magnitude; the first of equals."""
    if not boxes:
        raise SizingError("no box coefficients to take the worst of")
    key = max(boxes, key=lambda name: abs(boxes[name]))
    return key, boxes[key]


def vbg1_boxes(scenarios, r1, cores, ra_ratio, targets):
    """VBG1 box coefficient of every scenario at every corner, keyed (set, corner)."""
    found = {}
    for scenario, scenario_cores in zip(scenarios, cores):
        for corner in targets.corners:
            values = [vbg1(scenario.table.curve(corner, temp), scenario_cores[corner][temp],
                           r1 * scenario.resistor.ratio(temp), ra_ratio, targets)
                      for temp in targets.temps]
            found[(scenario.name, corner)] = box_ppm(targets.temps, values)
    return found


def fit_ra(scenarios, r1, cores, targets):
    """Ra/R1 that minimises the worst VBG1 box coefficient over every scenario and corner."""
    def worst(ra_ratio):
        return abs(worst_box(vbg1_boxes(scenarios, r1, cores, ra_ratio, targets))[1])

    ra_ratio = minimise(worst, *targets.ra_range, targets.grid_points, "Ra/R1")
    boxes = vbg1_boxes(scenarios, r1, cores, ra_ratio, targets)
    (name, corner), box = worst_box(boxes)
    if abs(box) > targets.vbg1_box_limit_ppm:
        listed = ", ".join(f"{scenario} {place} {value:+.2f}"
                           for (scenario, place), value in boxes.items())
        raise SizingError(f"VBG1 can't hold {targets.vbg1_box_limit_ppm:g} ppm/C on every set "
                          f"and corner: the best Ra/R1 = {ra_ratio:.5f} leaves {name} {corner} "
                          f"at {box:+.2f} ppm/C ({listed})")
    return ra_ratio


def leg_sizing(design, nb, rb_ratio, r1, ra_ratio, cores, targets):
    """Rc and t for one nb and Rb/R1: the divider share and dV hold at the design corner, 27 C."""
    corner = targets.design_corner
    curve = design.table.curve(corner, REFERENCE_TEMP)
    core = cores[corner][REFERENCE_TEMP]
    supply = targets.leg2_ratio * core
    qb_current = (1 - targets.divider_share) * supply
    y = curve.at(qb_current / nb) + rb_ratio * r1 * qb_current
    rc = y / (targets.divider_share * supply)
    tap = (vbg1(curve, core, r1, ra_ratio, targets) - targets.dv) / y
    return Sizing(nb=nb, r1=r1, ra_ratio=ra_ratio, rb_ratio=rb_ratio, rc_ratio=rc / r1, tap=tap,
                  divider_share=targets.divider_share)


def fit_leg(design, companion, nb, r1, ra_ratio, cores, targets):
    candidate = Candidate(nb=nb)

    def residual(rb_ratio):
        try:
            sizing = leg_sizing(design, nb, rb_ratio, r1, ra_ratio, cores[0], targets)
            return max(residual_pct(evaluate(design, sizing, targets, corner, cores[0]))
                       for corner in targets.corners)
        except (SizingError, VebError):
            return math.inf

    try:
        rb_ratio = minimise(residual, *targets.rb_range, targets.grid_points, "Rb/R1")
    except SizingError as error:
        candidate.reasons.append(str(error))
        return candidate

    candidate.sizing = leg_sizing(design, nb, rb_ratio, r1, ra_ratio, cores[0], targets)
    candidate.residual_pct = residual(rb_ratio)
    candidate.reasons += sizing_violations(candidate.sizing)
    for scenario, scenario_cores in zip((design, companion), cores):
        for corner in targets.corners:
            try:
                points = evaluate(scenario, candidate.sizing, targets, corner, scenario_cores)
            except (SizingError, VebError) as error:
                candidate.reasons.append(f"{scenario.name} {corner}: {error}")
                continue
            candidate.reasons += violations(scenario.name, corner, points, targets)
            candidate.reasons += dv_violations(scenario.name, corner, points, targets)
    return candidate


def solve(design, companion, targets=Targets()):
    """Size the legs on the design scenario, holding VBG1 flat on both scenarios."""
    check_inputs((design, companion), targets)

    # Set R1 from I_P at the design corner
    curve = design.table.curve(targets.design_corner, REFERENCE_TEMP)
    r1 = core_resistor(curve, targets.core_current)
    cores = [core_currents(scenario, r1, targets.corners, targets.temps)
             for scenario in (design, companion)]

    # Fit leg 1
    ra_ratio = fit_ra((design, companion), r1, cores, targets)
    top = vbg1(curve, cores[0][targets.design_corner][REFERENCE_TEMP], r1, ra_ratio, targets)
    if not targets.dv < top:
        raise SizingError(f"the dV target {targets.dv:g} V is not below VBG1 = {top:.4f} V, so "
                          f"no tap t in (0, 1) gives it")

    # Fit leg 2 once per PNP count
    candidates = []
    for nb in targets.units:
        candidate = fit_leg(design, companion, nb, r1, ra_ratio, cores, targets)
        state = "meets every constraint" if not candidate.reasons else candidate.reasons[0]
        print(f"vbg2: nb = {nb}: residual {candidate.residual_pct:.4f} %, {state}", flush=True)
        candidates.append(candidate)
    best = pick(candidates, targets.residual_limit_pct, targets.tie_pct)
    return Solution(sizing=best.sizing, residual_pct=best.residual_pct, candidates=candidates,
                    targets=targets)


# Study the solved sizing

def study(scenarios, sizing, targets):
    """Points, box coefficients and residual drift of each scenario at every corner."""
    found = {}
    for scenario in scenarios:
        cores = core_currents(scenario, sizing.r1, targets.corners, targets.temps)
        corners = {}
        for corner in targets.corners:
            points = evaluate(scenario, sizing, targets, corner, cores)
            temps = [point.temp for point in points]
            top = box_ppm(temps, [point.vbg1 for point in points])
            corners[corner] = {
                "points": [asdict(point) for point in points],
                "vbg1_box_ppm": top,
                "vbg2_box_ppm": box_ppm(temps, [point.vbg2 for point in points]),
                "dv_box_ppm": box_ppm(temps, [point.dv for point in points]),
                "residual_pct": residual_pct(points),
                "vbg1_over_limit": abs(top) > targets.vbg1_box_limit_ppm,
                "violations": (violations(scenario.name, corner, points, targets)
                               + dv_violations(scenario.name, corner, points, targets)),
            }
        found[scenario.name] = {"resistor": asdict(scenario.resistor),
                                "divider": asdict(scenario.divider),
                                "capacitor": asdict(scenario.capacitor),
                                "veb_set": scenario.table.model_set, "corners": corners}
    return found


def read_coefficients(path):
    """Coefficients by set and role from the tc benches' file."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizingError(f"cannot read the coefficient file {path}: {error}") from None
    found = {}
    for model_set in TC_SETS:
        found[model_set] = {}
        for role, key in (("resistor", RESISTOR_KEY), ("divider", DIVIDER_KEY),
                          ("capacitor", CAPACITOR_KEY)):
            try:
                entry = data[model_set][key]
                values = [entry["tc1"], entry["tc2"]]
            except (KeyError, TypeError):
                raise SizingError(f"{path}: no tc1 and tc2 of {model_set}.{key}") from None
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                       and math.isfinite(value) for value in values):
                raise SizingError(f"{path}: {model_set}.{key} tc1 and tc2 are not finite "
                                  f"numbers: {values!r}")
            found[model_set][role] = Coefficient(*map(float, values))
    return found


def scenarios_from(tables, coefficients):
    """The design and its companion, then the card's coefficient and a flat resistor."""
    design = Scenario("ngspice", tables["ngspice"], **coefficients["ngspice"])
    companion = Scenario("combined", tables["combined"], **coefficients["combined"])
    card = Coefficient.from_tnom(CARD_TC1, CARD_TC2, CARD_TNOM)
    extra = (Scenario("card", tables["ngspice"], card, card, design.capacitor),
             Scenario("flat", tables["ngspice"], Coefficient(), Coefficient(), design.capacitor))
    return design, companion, extra


# Write the results

def report_lines(solution, figures, differences):
    sizing = solution.sizing
    lines = [f"PNP count of Qb nb = {sizing.nb}",
             f"R1 = {sizing.r1:.1f} ohm (I_P = {solution.targets.core_current * 1e6:g} uA at "
             f"{solution.targets.design_corner}, {REFERENCE_TEMP} C)",
             f"Ra/R1 = {sizing.ra_ratio:.5f}   Rb/R1 = {sizing.rb_ratio:.5f}   "
             f"Rc/R1 = {sizing.rc_ratio:.3f}   t = {sizing.tap:.5f}   "
             f"divider share {sizing.divider_share:g} at {REFERENCE_TEMP} C",
             "resistances: " + "   ".join(f"{name} {value / 1e3:.2f} kohm"
                                          for name, value in sizing.resistances.items()),
             "",
             "candidates:"]
    for candidate in solution.candidates:
        state = "accepted" if not candidate.reasons else candidate.reasons[0]
        rb = f"{candidate.sizing.rb_ratio:.4f}" if candidate.sizing else "-"
        lines.append(f"  nb = {candidate.nb}  Rb/R1 = {rb:>8}  residual "
                     f"{candidate.residual_pct:.4f} %  {state}")
    lines.append("")
    lines.append("drift is that of R C dV against 27 C; f = VIN/(2 R C dV) moves by "
                 "1/(1 + drift) - 1")
    lines.append("largest VEB difference between the model sets: " + ", ".join(
        f"{corner} {value * 1e3:.3f} mV" for corner, value in differences.items()))
    for name, scenario in figures.items():
        lines.append("")
        lines.append(f"{name}: resistor tc1 {scenario['resistor']['tc1']:.4e} tc2 "
                     f"{scenario['resistor']['tc2']:.4e}, divider tc1 "
                     f"{scenario['divider']['tc1']:.4e}, capacitor tc1 "
                     f"{scenario['capacitor']['tc1']:.4e}, VEB from the "
                     f"{scenario['veb_set']} set")
        lines.append(f"  {'corner':6} {'temp':>5} {'I_P uA':>8} {'VBG1 V':>9} {'VBG2 V':>9} "
                     f"{'dV V':>9} {'Y V':>9} {'I_Qb uA':>8} {'share':>7} {'drift %':>8}")
        for corner, result in scenario["corners"].items():
            for point in result["points"]:
                lines.append(f"  {corner:6} {point['temp']:>5g} {point['core_current'] * 1e6:8.4f} "
                             f"{point['vbg1']:9.5f} {point['vbg2']:9.5f} {point['dv']:9.5f} "
                             f"{point['y']:9.5f} {point['qb_current'] * 1e6:8.4f} "
                             f"{point['divider_share']:7.4f} {point['drift'] * 100:+8.4f}")
        for corner, result in scenario["corners"].items():
            lines.append(f"  {corner}: box VBG1 {result['vbg1_box_ppm']:+.2f}, VBG2 "
                         f"{result['vbg2_box_ppm']:+.1f}, dV {result['dv_box_ppm']:+.1f} ppm/C; "
                         f"residual drift {result['residual_pct']:.4f} %"
                         + (f"; VBG1 over {solution.targets.vbg1_box_limit_ppm:g} ppm/C"
                            if result["vbg1_over_limit"] else "")
                         + (f"; {len(result['violations'])} constraint misses"
                            if result["violations"] else ""))

    # List VBG1 misses on the two model sets
    misses = [f"{name} {corner} {result['vbg1_box_ppm']:+.2f} ppm/C"
              for name in TC_SETS for corner, result in figures[name]["corners"].items()
              if result["vbg1_over_limit"]]
    (name, corner), box = worst_box({(name, corner): result["vbg1_box_ppm"]
                                     for name in TC_SETS
                                     for corner, result in figures[name]["corners"].items()})
    lines.append("")
    lines.append(f"worst VBG1 box over both model sets and every corner: {name} {corner} "
                 f"{box:+.2f} ppm/C")
    lines.append(f"VBG1 over its {solution.targets.vbg1_box_limit_ppm:g} ppm/C box limit: "
                 + (", ".join(misses) if misses else "none"))
    return lines


def toml_text(solution, command):
    sizing = solution.sizing
    values = {"nb": sizing.nb, "ra_over_r1": sizing.ra_ratio,
              "rb_over_r1": sizing.rb_ratio, "rc_over_r1": sizing.rc_ratio, "tap": sizing.tap,
              "divider_share": sizing.divider_share,
              **{f"{name}_ohm": value for name, value in sizing.resistances.items()},
              "residual_pct": solution.residual_pct}
    lines = [f"# Generated by {command}", "", "[vbg2]"]
    for name, value in values.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.8g}")
    return "\n".join(lines) + "\n"


def table_differences(committed, text):
    """One line for each value in which the regenerated sizing text differs from the committed
    file. The comment lines, which name the command, are not compared."""
    try:
        old = tomllib.loads(Path(committed).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the committed sizing {committed}: {error}") from None
    new = tomllib.loads(text)
    if not isinstance(old.get("vbg2"), dict):
        raise SizingError(f"{committed}: no [vbg2] table")

    # Compare each value with its type, so that 1 and 1.0 differ
    def flat(document):
        found = {}
        for name, item in document.items():
            if isinstance(item, dict):
                found.update({f"{name}.{key}": value for key, value in item.items()})
            else:
                found[name] = item
        return found

    old, new = flat(old), flat(new)
    lines = []
    for key in [*old, *(key for key in new if key not in old)]:
        if key not in new:
            lines.append(f"{key}: committed {old[key]!r}, not regenerated")
        elif key not in old:
            lines.append(f"{key}: regenerated {new[key]!r}, not committed")
        elif repr(old[key]) != repr(new[key]):
            lines.append(f"{key}: committed {old[key]!r}, regenerated {new[key]!r}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--tc", required=True, help="coefficient file of the tc benches")
    parser.add_argument("--out", default="build/study/vbg2")
    outputs = parser.add_mutually_exclusive_group()
    outputs.add_argument("--write", help="write the chosen sizing to this TOML file")
    outputs.add_argument("--check", help="fail when the chosen sizing differs from this TOML file")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--dv", type=float, default=Targets.dv, help="dV at 27 C in V")
    parser.add_argument("--share", type=float, default=Targets.divider_share,
                        help="divider current as a share of the leg current at 27 C")
    parser.add_argument("--core-current", type=float, default=Targets.core_current)
    parser.add_argument("--residual-limit", type=float, default=Targets.residual_limit_pct,
                        help="largest residual drift in %% that the solver accepts")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 2:
        parser.error("run one or two ngspice jobs at once")
    command = " ".join([COMMAND, *map(shlex.quote, sys.argv[1:] if argv is None else argv)])
    started = time.process_time()
    out = Path(args.out)

    try:
        coefficients = read_coefficients(args.tc)
        tables = veb.measure(kits.load(), out / "veb", veb.MODEL_SETS, workers=args.workers)
        design, companion, extra = scenarios_from(tables, coefficients)
        targets = Targets(dv=args.dv, divider_share=args.share, core_current=args.core_current,
                          residual_limit_pct=args.residual_limit)
        solution = solve(design, companion, targets)
        figures = study((design, companion, *extra), solution.sizing, targets)
        differences = veb.largest_difference(tables["ngspice"], tables["combined"])
    except (SizingError, VebError, kits.KitError, sim.SimError) as error:
        print(f"vbg2: {error}", file=sys.stderr)
        return 1

    # Report and write
    cpu = {"veb_ngspice_s": sum(table.cpu_s for table in tables.values()),
           "solver_s": time.process_time() - started}
    for line in report_lines(solution, figures, differences):
        print(line)
    print(f"CPU: VEB benches {cpu['veb_ngspice_s']:.1f} s in ngspice, solver "
          f"{cpu['solver_s']:.1f} s")
    out.mkdir(parents=True, exist_ok=True)
    result = {"command": command, "sizing": asdict(solution.sizing),
              "resistances": solution.sizing.resistances, "residual_pct": solution.residual_pct,
              "targets": asdict(targets),
              "candidates": [{"nb": candidate.nb,
                              "residual_pct": (candidate.residual_pct
                                               if math.isfinite(candidate.residual_pct) else None),
                              "sizing": asdict(candidate.sizing) if candidate.sizing else None,
                              "reasons": candidate.reasons}
                             for candidate in solution.candidates],
              "veb_difference_v": differences, "scenarios": figures, "cpu": cpu}
    (out / "vbg2.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {out / 'vbg2.json'}")
    if args.write:
        Path(args.write).parent.mkdir(parents=True, exist_ok=True)
        Path(args.write).write_text(toml_text(solution, command))
        print(f"wrote {args.write}")
    if args.check:
        return check_table(args.check, toml_text(solution, command), out)
    return 0


def check_table(committed, text, out):
    """Write the regenerated table beside the study and compare it with the committed one."""
    regenerated = out / Path(committed).name
    regenerated.write_text(text)
    print(f"wrote {regenerated}")
    try:
        differences = table_differences(committed, text)
    except SizingError as error:
        print(f"vbg2: {error}", file=sys.stderr)
        return 1
    if differences:
        print(f"vbg2: the regenerated sizing {regenerated} differs from {committed}:",
              file=sys.stderr)
        for line in differences:
            print(f"  {line}", file=sys.stderr)
        return 1
    print(f"vbg2: the regenerated sizing matches {committed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
