# Temperature coefficient benches

import dataclasses
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
import pytest

from belcell import kit as kits
from belcell import sim
from belcell.kit import KitError
from belcell.sizing import tc
from belcell.templates import render

CASES = Path(__file__).parent / "cases" / "tc"
CASE_TEMPERATURES = (-25, 0, 27, 50, 75)
CASE_KEYS = ("res_5p73", "mim")
RESISTORS = ("res_5p73", "res_0p69")

# A factor of 2 on tc1 moves R(75)/R(27) by about 7 % and a wrong sign by 14 %, and either moves
# tc1 by 100 % or more. The 10 mV drive lowers R by about 1e-5 through the body's voltage term,
# nearly alike at every temperature, so the ratios and coefficients are held far tighter than R.
RATIO_TOLERANCE = 2e-6
TC1_TOLERANCE = 1e-5
TC2_TOLERANCE = 1e-4
NOMINAL_TOLERANCE = 5e-5

# The combined set's resistor counts as flat under 2 ppm/C, some 0.1 % of the ngspice set's figure
FLAT_BOX_PPM = 2.0


# Kit card reading for the hand calculation

SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])(?!\w)")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*")
VOLTAGE = re.compile(r"\bv\s*\([^()]*\)")
NAME = re.compile(r"(?<![\w.])[a-z_]\w*")
DEFAULT_TNOM = 27.0


def signed_power(base, exponent):
    return math.copysign(abs(base) ** exponent, base)


# Random draws count as zero, which holds at a nominal section (mc_mm_switch and mc_pr_switch 0)
FUNCTIONS = {"sqrt": math.sqrt, "pow": math.pow, "pwr": signed_power, "exp": math.exp,
             "log": math.log, "abs": abs, "max": max, "min": min, "tanh": math.tanh,
             "gauss": lambda *_: 0.0, "agauss": lambda *_: 0.0}


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        text = raw.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise KitError(f"{path}: continuation before any statement")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def assignments(text):
    matches = list(ASSIGNMENT.finditer(text))
    ends = [match.start() for match in matches[1:]] + [len(text)]
    return {match.group(1): text[match.end():end].strip() for match, end in zip(matches, ends)}


def positional(text):
    first = ASSIGNMENT.search(text)
    return text[:first.start() if first else len(text)].split()


@dataclass(frozen=True)
class Element:
    kind: str
    name: str
    nodes: tuple
    pins: tuple
    value: float
    tc1: float
    tc2: float
    tnom: float

    def at(self, temp):
        offset = temp - self.tnom
        return self.value * (1 + self.tc1 * offset + self.tc2 * offset ** 2)


class Scope:
    """Parameters of one subcircuit call, each worked out when first used."""

    def __init__(self, model_set, definitions, given):
        self.model_set, self.definitions, self.values = model_set, definitions, dict(given)

    def __contains__(self, name):
        return name in self.values or name in self.definitions

    def __getitem__(self, name):
        if name not in self.values:
            self.values[name] = self.model_set.evaluate(self.definitions[name], self)
        return self.values[name]


class ModelSet:
    """The statements that one section of a kit model set reads, for a hand calculation."""

    def __init__(self, library, section):
        self.source = f"{library} {section}"
        self.parameters, self.subcircuits, self.values = {}, {}, {}
        block = None
        for path, line in self.read(Path(library), section):
            lowered = line.lower()
            keyword = lowered.split()[0]
            if keyword == ".subckt":
                name = lowered.split()[1]
                if name in self.subcircuits:
                    raise KitError(f"{self.source}: subcircuit {name} defined twice")
                block = self.subcircuits[name] = [lowered]
            elif keyword == ".ends":
                block = None
            elif block is not None:
                block.append(lowered)
            elif keyword == ".param":
                self.parameters.update(assignments(lowered[len(".param"):]))

    def read(self, path, section=None):
        inside = section is None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if not inside:
                inside = keyword == ".lib" and len(words) == 2 and words[1].lower() == section
                continue
            if section is not None and keyword == ".endl":
                return
            if keyword == ".include":
                yield from self.read(path.parent / words[1].strip("'\""))
            elif keyword == ".lib":
                raise KitError(f"{path}: nested {line!r} is not read here")
            else:
                yield path, line
        if not inside:
            raise KitError(f"{path}: no section {section}")

    def evaluate(self, text, scope):
        expression = text.replace("{", "").replace("}", "").replace("'", "").strip()
        expression = VOLTAGE.sub("0", expression).replace("^", "**")
        expression = SUFFIXED.sub(lambda match: f"({match.group(1)}*{SUFFIXES[match.group(2)]!r})",
                                  expression)
        names = {name: self.lookup(name, scope) for name in NAME.findall(expression)
                 if name not in FUNCTIONS}
        try:
            return float(eval(expression, {"__builtins__": {}}, {**FUNCTIONS, **names}))
        except (SyntaxError, TypeError, ValueError, ZeroDivisionError) as error:
            raise KitError(f"{self.source}: cannot evaluate {text!r}: {error}") from None

    def lookup(self, name, scope):
        if name in scope:
            return scope[name]
        if name not in self.values:
            if name not in self.parameters:
                raise KitError(f"{self.source}: no parameter {name}")
            self.values[name] = self.evaluate(self.parameters[name], {})
        return self.values[name]

    def elements(self, name, given, kind):
        """Elements of one kind ("r" or "c") in one subcircuit call, at zero bias.

        Each comes with the coefficients ngspice applies. An instance's own
        tc1, tc2 always apply. A model's apply only when the value holds no
        voltage, since ngspice turns such a resistor into a behavioural source
        and drops its model (skywater-pdk issue 169).
        """
        if name not in self.subcircuits:
            raise KitError(f"{self.source}: no subcircuit {name}")
        header, *body = self.subcircuits[name]
        pins = tuple(positional(header)[2:])

        # Bind the parameters, the caller's values over the defaults
        definitions = assignments(header)
        for line in body:
            if line.startswith(".param"):
                definitions.update(assignments(line[len(".param"):]))
        unknown = set(given) - set(definitions)
        if unknown:
            raise KitError(f"{self.source}: {name} takes no {', '.join(sorted(unknown))}")
        scope = Scope(self, definitions, given)
        models = {line.split()[1]: assignments(line) for line in body
                  if line.startswith(".model")}

        # Walk the elements
        for line in body:
            if line.startswith("."):
                continue
            words, named = positional(line), assignments(line)
            if words[0][0] == "x":
                multiplier = self.evaluate(named.pop("m", "1"), scope)
                values = {key: self.evaluate(text, scope) for key, text in named.items()}
                inner = list(self.elements(words[-1], values, kind))
                if multiplier != 1 and kind == "r" and inner:
                    raise KitError(f"{self.source}: {name}: resistors under m={multiplier}")
                yield from (dataclasses.replace(element, value=element.value * multiplier)
                            for element in inner)
                continue
            if words[0][0] not in "rc":
                raise KitError(f"{self.source}: {name}: element {line!r} is not read here")
            if words[0][0] != kind:
                continue
            value = named.pop(kind, None)
            model = None
            if value is None:
                if len(words) != 4:
                    raise KitError(f"{self.source}: {name}: no value in {line!r}")
                value = words[3]
            elif len(words) == 4:
                model = words[3]
            coefficients = {key: named[key] for key in ("tc1", "tc2", "tnom") if key in named}
            if model is not None and model not in models:
                raise KitError(f"{self.source}: {name}: model {model} is not in the subcircuit")
            if model is not None and not VOLTAGE.search(value):
                coefficients = {**models[model], **coefficients}
            yield Element(kind=kind, name=words[0], nodes=tuple(words[1:3]), pins=pins,
                          value=self.evaluate(value, scope),
                          tc1=self.evaluate(coefficients.get("tc1", "0"), scope),
                          tc2=self.evaluate(coefficients.get("tc2", "0"), scope),
                          tnom=self.evaluate(coefficients.get("tnom", str(DEFAULT_TNOM)), scope))


@dataclass(frozen=True)
class HandUnit:
    """A device as its card states it: elements in series, each with its own coefficients."""

    elements: tuple

    def at(self, temp):
        return sum(element.at(temp) for element in self.elements)

    @property
    def nominal(self):
        return self.at(tc.REFERENCE_C)

    def coefficient(self, order):
        """tc1 or tc2 of the sum, re-expanded about 27 C from each element's tnom."""
        total = 0.0
        for element in self.elements:
            shift = tc.REFERENCE_C - element.tnom
            linear = element.tc1 + 2 * element.tc2 * shift
            total += element.value * (linear if order == 1 else element.tc2)
        return total / self.nominal


def series_chain(elements):
    """Check that the resistors run in one series chain between the two pins of their block."""
    if not elements:
        raise KitError("no resistors")
    pins = {element.pins for element in elements}
    if len(pins) != 1:
        raise KitError("resistors sit in more than one subcircuit")
    node, end = pins.pop()[:2]
    left = list(elements)
    while left:
        touching = [element for element in left if node in element.nodes]
        if len(touching) != 1:
            break
        left.remove(touching[0])
        first, second = touching[0].nodes
        node = second if node == first else first
    if left or node != end:
        raise KitError(f"resistors {[element.name for element in elements]} are not one chain")


def hand_unit(model_set, device):
    given = {"l": device.length_um}
    if not device.is_resistor:
        given["w"] = device.width_um
    kind = "r" if device.is_resistor else "c"
    chosen = tuple(model_set.elements(device.model.lower(), given, kind))
    if device.is_resistor:
        series_chain(chosen)
    elif len(chosen) != 1:
        raise KitError(f"{device.model}: {len(chosen)} capacitors, not 1")
    return HandUnit(chosen)


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


@pytest.fixture(scope="module")
def hand(kit):
    print("read the resistor and MIM cards of both model sets at tt")
    units = {}
    for name in tc.MODEL_SETS:
        model_set = ModelSet(kit.model_set(name), "tt")
        for switch in ("mc_mm_switch", "mc_pr_switch"):
            assert model_set.lookup(switch, {}) == 0, f"{name} tt: {switch} is on"
        units[name] = {device.key: hand_unit(model_set, device) for device in tc.devices(kit)}
    return units


@pytest.fixture(scope="module")
def bench(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("tc")
    with ThreadPoolExecutor(max_workers=tc.MAX_WORKERS) as pool:
        runs = list(pool.map(lambda name: tc.measure(kit, name, "tt", out), tc.MODEL_SETS))
    return {run.model_set: run for run in runs}


# Bench against the cards

def departures(found, unit):
    """Where a bench result leaves the hand calculation, as readable lines."""
    values = dict(zip(found.temperatures, found.values))
    checks = [("R27", found.nominal, unit.nominal, NOMINAL_TOLERANCE)]
    checks += [(f"R({temp})/R(27)", values[temp] / found.nominal, unit.at(temp) / unit.nominal,
                RATIO_TOLERANCE) for temp in (75, -25)]
    checks += [("tc1", found.tc1, unit.coefficient(1), TC1_TOLERANCE),
               ("tc2", found.tc2, unit.coefficient(2), TC2_TOLERANCE)]
    return [f"{name} {value:.9g} against {expected:.9g} by hand"
            for name, value, expected, tolerance in checks
            if value != pytest.approx(expected, rel=tolerance)]


@pytest.mark.parametrize("key", RESISTORS)
def test_ngspice_resistor_matches_card(key, bench, hand):
    unit, found = hand["ngspice"][key], bench["ngspice"].devices[key]
    values = dict(zip(found.temperatures, found.values))
    shares = ", ".join(f"{element.name} {element.value / unit.nominal:.5f} "
                       f"(tc1 {element.tc1:g}, tc2 {element.tc2:g}, tnom {element.tnom:g})"
                       for element in unit.elements)
    print(f"ngspice {key}: card {shares}")
    print(f"  R27 {found.nominal:.2f} ohm against {unit.nominal:.2f} by hand")
    for temp in (75, -25):
        print(f"  R({temp})/R(27) {values[temp] / found.nominal:.6f} against "
              f"{unit.at(temp) / unit.nominal:.6f} by hand")
    print(f"  tc1 {found.tc1 * 1e6:.2f} ppm/C against {unit.coefficient(1) * 1e6:.2f}, "
          f"tc2 {found.tc2 * 1e6:.4f} against {unit.coefficient(2) * 1e6:.4f} ppm/C2")
    assert departures(found, unit) == []
    assert found.tc1 < 0
    assert found.note == ""


@pytest.mark.parametrize("scale", [2, 0.5, -1])
def test_hand_comparison_catches_a_wrong_coefficient(scale, bench, hand):
    print(f"scale the ngspice 5.73 um sweep's drift by {scale} and compare it with the card")
    unit, found = hand["ngspice"]["res_5p73"], bench["ngspice"].devices["res_5p73"]
    values = [found.nominal + scale * (value - found.nominal) for value in found.values]
    wrong = tc.coefficients(found.device, "ngspice", "tt", found.temperatures, values)
    missed = departures(wrong, unit)
    print(f"  {'; '.join(missed)}")
    assert len(missed) == 4
    assert missed[0].startswith("R(75)/R(27)")


@pytest.mark.parametrize("key", RESISTORS)
def test_combined_resistor_is_flat_with_its_reason(key, bench, hand):
    unit, found = hand["combined"][key], bench["combined"].devices[key]
    print(f"combined {key}: box {found.box_ppm:.3f} ppm/C, tc1 {found.tc1 * 1e6:.3f} ppm/C "
          f"against {unit.coefficient(1) * 1e6:.3f} from the card with the body's model dropped")
    assert abs(found.box_ppm) < FLAT_BOX_PPM
    assert "skywater-pdk issue 169" in found.note
    assert "equation" in found.note
    assert departures(found, unit) == []


@pytest.mark.parametrize("name", tc.MODEL_SETS)
def test_mim_matches_card(name, bench, hand):
    unit, found = hand[name]["mim"], bench[name].devices["mim"]
    print(f"{name} mim: C27 {found.nominal * 1e15:.4f} fF against {unit.nominal * 1e15:.4f} fF "
          f"by hand, box {found.box_ppm:.3g} ppm/C")
    assert found.nominal == pytest.approx(unit.nominal, rel=1e-6)
    assert unit.coefficient(1) == unit.coefficient(2) == 0
    assert abs(found.tc1) < 1e-9 and abs(found.tc2) < 1e-11
    assert abs(found.box_ppm) < 1e-3
    assert found.note == ""


def test_bench_reads_back_every_temperature(bench):
    print("compare the sweep of each run with the asked temperatures and the tnom of its log")
    for run in bench.values():
        for found in run.devices.values():
            assert found.temperatures == tc.TEMPERATURES
            assert len(found.values) == len(tc.TEMPERATURES)
        assert run.cpu_s > 0
        analyses = re.findall(r"Doing analysis at TEMP = (\S+) and TNOM = (\S+)",
                              (run.run_dir / sim.LOG).read_text())
        assert {float(temp) for temp, _ in analyses} == set(tc.TEMPERATURES)
        assert {float(tnom) for _, tnom in analyses} == {DEFAULT_TNOM}


def test_summary_keeps_the_solver_keys(bench):
    print("write the summary of both tt runs")
    document = json.loads(json.dumps(tc.summary(list(bench.values()))))
    for name in tc.MODEL_SETS:
        assert set(document[name]) == {"res_5p73", "res_0p69", "mim"}
        assert {"r27", "tc1", "tc2", "box_ppm"} <= set(document[name]["res_5p73"])
        assert "c27" in document[name]["mim"]
    assert document["ngspice"]["res_5p73"]["tc1"] == bench["ngspice"].devices["res_5p73"].tc1
    assert "note" in document["combined"]["res_5p73"]
    assert "note" not in document["ngspice"]["res_5p73"]
    assert document["corners"] == {}


def test_summary_without_a_set_fails(bench):
    print("write a summary that lacks the combined set")
    with pytest.raises(tc.CoefficientError, match="combined"):
        tc.summary([bench["ngspice"]])


# Card reader

def test_card_reader_follows_the_ngspice_chain(kit, hand):
    print("check which card the ngspice set's 5.73 um unit reaches")
    names = [element.name for element in hand["ngspice"]["res_5p73"].elements]
    assert sorted(names) == ["rbody", "rend"]
    body = next(element for element in hand["ngspice"]["res_5p73"].elements
                if element.name == "rbody")
    assert body.tc1 < 0 < body.tc2
    assert body.tnom == DEFAULT_TNOM


def test_card_reader_drops_model_coefficients_of_a_voltage_equation():
    print("read a made-up card with one resistor of each kind")
    model_set = ModelSet(CASES / "probe.lib", "tt")
    elements = {element.name: element for element in model_set.elements("probe", {"l": 3.0}, "r")}
    assert elements["r1"].value == 20 and elements["r1"].tc1 == 2e-3
    assert elements["r1"].tnom == 30
    assert elements["r2"].value == pytest.approx(3000) and elements["r2"].tc1 == 0
    assert elements["r3"].value == pytest.approx(3e6) and elements["r3"].tc1 == 1e-3
    assert elements["r3"].tnom == 25 and elements["r3"].tc2 == 0


def test_card_reader_missing_section_fails(kit):
    print("read a section that the ngspice set does not have")
    with pytest.raises(KitError, match="no section nokit"):
        ModelSet(kit.model_set("ngspice"), "nokit")


def test_card_reader_unknown_parameter_fails():
    print("read a card whose value names an unknown parameter")
    with pytest.raises(KitError, match="no parameter nokit_rs"):
        list(ModelSet(CASES / "probe.lib", "unknown").elements("probe", {}, "r"))


def chain_element(name, first, second):
    return Element("r", name, (first, second), ("a", "b", "sub"), 1.0, 0, 0, 27)


def test_hand_unit_takes_a_chain_in_any_order():
    print("judge a chain listed out of order and turned around")
    series_chain([chain_element("r2", "n", "m"), chain_element("r3", "n", "b"),
                  chain_element("r1", "a", "m")])


@pytest.mark.parametrize("names", [
    [("r1", "a", "m"), ("r2", "m", "b"), ("r3", "a", "b")],
    [("r1", "a", "m"), ("r2", "m", "b"), ("r3", "p", "q"), ("r4", "q", "p")],
    [("r1", "a", "m"), ("r2", "m", "sub")],
    [("r1", "a", "a")],
])
def test_hand_unit_split_chain_fails(names):
    print(f"judge resistors {names} that do not form one chain")
    with pytest.raises(KitError, match="not one chain"):
        series_chain([chain_element(*name) for name in names])


def test_hand_unit_without_resistors_fails():
    print("judge an empty list of resistors")
    with pytest.raises(KitError, match="no resistors"):
        series_chain([])


# Fit and box coefficient

def test_fit_gives_back_a_known_quadratic():
    print("fit a made-up quadratic about 27 C")
    temperatures = [-25, -5, 10, 27, 40, 60, 75]
    values = [2000 * (1 + 2.5e-3 * (temp - 27) - 4e-6 * (temp - 27) ** 2) for temp in temperatures]
    nominal, tc1, tc2, box = tc.fit(temperatures, values)
    assert nominal == 2000
    assert tc1 == pytest.approx(2.5e-3, rel=1e-9)
    assert tc2 == pytest.approx(-4e-6, rel=1e-9)
    expected = (max(values) - min(values)) / (2000 * 100) * 1e6
    assert box == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("direction", [1, -1])
def test_fit_sign_follows_the_series(direction):
    print(f"fit a {'rising' if direction > 0 else 'falling'} line")
    temperatures = [-25, 0, 27, 50, 75]
    values = [100 * (1 + direction * 1e-3 * (temp - 27)) for temp in temperatures]
    _, tc1, tc2, box = tc.fit(temperatures, values)
    assert tc1 == pytest.approx(direction * 1e-3, rel=1e-9)
    assert abs(tc2) < 1e-15
    assert box == pytest.approx(direction * 1000, rel=1e-9)


@pytest.mark.parametrize("values, expected", [
    ((110, 104, 100, 98, 95), -1500.0),     # greatest cold, least hot
    ((95, 98, 100, 104, 110), 1500.0),      # least cold, greatest hot
    ((100, 113, 100, 97, 99), -1600.0),     # greatest and least inside, hot end lower
    ((99, 97, 100, 113, 100), 1600.0),      # same, mirrored
    ((100, 91, 100, 106, 100), 1500.0),     # equal ends count as rising
])
def test_box_takes_extremes_anywhere(values, expected):
    print(f"box coefficient of {values}")
    _, _, _, box = tc.fit([-25, 0, 27, 50, 75], values)
    assert box == pytest.approx(expected, rel=1e-12)


def test_box_sign_follows_temperature_not_order():
    print("fit a falling series listed from hot to cold")
    _, tc1, _, box = tc.fit([75, 50, 27, 0, -25], [95, 98, 100, 104, 110])
    assert tc1 < 0
    assert box == pytest.approx(-1500.0, rel=1e-12)


def test_flat_series_is_zero():
    print("fit a flat series")
    assert tc.fit([-25, 0, 27, 50, 75], [6.2e-13] * 5)[1:] == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("temperatures, values, reason", [
    ([-25, 0, 27, 75], [4, 3, 2, 1], "at least 5"),
    ([-25, 0, 27, 27, 75], [5, 4, 3, 3, 1], "more than once"),
    ([-25, 0, 20, 50, 75], [5, 4, 3, 2, 1], "reference 27"),
    ([-25, 0, 27, 50, 75], [5, 4, 3, 2], "5 temperatures but 4 values"),
    ([-25, 0, 27, 50, 75], [5, 4, float("nan"), 2, 1], "non-finite"),
    ([-25, 0, 27, 50, 75], [5, 4, float("inf"), 2, 1], "non-finite"),
    ([-25, 0, 27, 50, 75], [5, 4, "x", 2, 1], "non-number"),
    ([-25, 0, 27, 50, 75], [5, 4, 0, 2, 1], "not positive"),
    ([-25, 0, 27, 50, 75], [5, 4, -3, 2, 1], "not positive"),
])
def test_fit_refuses_a_bad_sweep(temperatures, values, reason):
    print(f"fit {temperatures} against {values}")
    with pytest.raises(tc.CoefficientError, match=reason):
        tc.fit(temperatures, values)


def test_fit_takes_exactly_five_temperatures():
    print("fit the fewest temperatures allowed")
    _, tc1, _, _ = tc.fit([-25, 0, 27, 50, 75], [5, 4, 3, 2, 1])
    assert tc1 < 0


# Bench output

def case_log():
    return (CASES / "complete.txt").read_text()


def drop(*names):
    return "".join(line for line in case_log().splitlines(keepends=True)
                   if line.split(" = ")[0] not in names)


def test_complete_log_reads():
    print("read the complete case log")
    sweeps = tc.parse_log(case_log(), CASE_TEMPERATURES, CASE_KEYS)
    assert sweeps["res_5p73"] == [53900, 52100, 50000, 48400, 47100]
    assert sweeps["mim"] == [6.24e-13] * 5
    nominal, tc1, _, box = tc.fit(CASE_TEMPERATURES, sweeps["res_5p73"])
    assert nominal == 50000 and tc1 < 0
    assert box == pytest.approx(-(53900 - 47100) / (50000 * 100) * 1e6)


@pytest.mark.parametrize("text, reason", [
    (drop("temp_3", "res_5p73_3", "mim_3"), "no point at 50 C"),
    (drop("mim_2"), "no mim at 27 C"),
    (drop("res_5p73_0"), "no res_5p73 at -25 C"),
    (case_log().replace("res_5p73_1 = 5.210000000e+04", "res_5p73_1 = 5.2100oo0e+04"),
     "not a number"),
    (case_log().replace("mim_4 = 6.240000000e-13", "mim_4 = nan"), "not finite"),
    (case_log().replace("temp_2 = 2.700000000e+01", "temp_2 = 2.500000000e+01"),
     "ran at 25.0 C, not 27 C"),
    (case_log().replace("temp_1 = 0.000000000e+00", "temp_1 = 2.0e-06"), "ran at"),
    (case_log() + "temp_5 = 1.0e+02\n", "unexpected figures: temp_5"),
    (case_log() + "res_5p73_4 = 4.8e+04\n", "printed twice"),
    ("", "no point at -25 C"),
])
def test_garbled_log_fails(text, reason):
    print(f"read a garbled log, expecting {reason!r}")
    with pytest.raises(tc.CoefficientError, match=reason):
        tc.parse_log(text, CASE_TEMPERATURES, CASE_KEYS)


def test_readback_just_inside_the_tolerance_reads():
    print("read a log whose 0 C point reads back 0.5e-6 C")
    text = case_log().replace("temp_1 = 0.000000000e+00", "temp_1 = 5.0e-07")
    assert tc.parse_log(text, CASE_TEMPERATURES, CASE_KEYS)["mim"][1] == 6.24e-13


def test_four_point_log_reads_but_does_not_fit():
    print("read a log of four temperatures and fit it")
    text = drop("temp_4", "res_5p73_4", "mim_4")
    temperatures = CASE_TEMPERATURES[:4]
    sweeps = tc.parse_log(text, temperatures, CASE_KEYS)
    with pytest.raises(tc.CoefficientError, match="at least 5"):
        tc.coefficients(tc.devices(kits.load())[0], "ngspice", "tt", temperatures,
                        sweeps["res_5p73"])


def test_failed_run_names_set_and_corner(kit, tmp_path):
    print("run the bench into a folder that holds a foreign file")
    (tmp_path / "ngspice_ss").mkdir()
    (tmp_path / "ngspice_ss" / "notes.txt").write_text("not a run\n")
    with pytest.raises(tc.CoefficientError, match=r"^ngspice ss: run folder .* another origin"):
        tc.measure(kit, "ngspice", "ss", tmp_path)


# Deck and command

def test_deck_lists_every_device_and_point(kit):
    print("render the bench on the ngspice set at ss")
    deck = tc.bench_deck(kit, "ngspice", "ss")
    assert deck.startswith("* res_xhigh_po and cap_mim_m3_1 temperature sweep\n")
    assert f".lib {kit.model_set('ngspice')} ss\n" in deck
    assert "Xres_5p73 res_5p73 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=141.6\n" in deck
    assert "Xres_0p69 res_0p69 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=345.0\n" in deck
    assert "Xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5\n" in deck
    assert "Vres_5p73 res_5p73 0 DC 0.01\n" in deck
    assert "set num_threads=1" in deck
    for index, temp in enumerate(tc.TEMPERATURES):
        assert f"option temp={temp}\n" in deck
        assert f"print temp_{index}\n" in deck
        assert f"print mim_{index}\n" in deck
    assert len(tc.TEMPERATURES) == 22 and 27 in tc.TEMPERATURES


def test_deck_missing_variable_fails():
    print("render the bench without its temperatures")
    with pytest.raises(jinja2.UndefinedError):
        render(tc.BENCH, model_lib="m.lib", corner="tt", resistors=[], capacitors=[],
               drive=0.01, frequency=1e6)


@pytest.mark.parametrize("argv, reason", [
    (["--corners", "ss"], "tt must run"),
    (["--workers", "3"], "1 to 2"),
    (["--workers", "0"], "1 to 2"),
    (["--corners", "nokit"], "invalid choice"),
])
def test_command_refuses_bad_options(argv, reason, capsys, tmp_path):
    print(f"run the command with {argv}")
    with pytest.raises(SystemExit) as stop:
        tc.main(["--out", str(tmp_path), *argv])
    assert stop.value.code == 2
    assert reason in capsys.readouterr().err


def test_command_writes_table_and_summary(bench, monkeypatch, capsys, tmp_path):
    print("run the command on the two tt runs already made")
    monkeypatch.setattr(tc, "measure", lambda kit, name, corner, out: bench[name])
    assert tc.main(["--out", str(tmp_path), "--corners", "tt"]) == 0
    output = capsys.readouterr().out
    document = json.loads((tmp_path / "tc.json").read_text())
    assert document["generator"] == tc.GENERATOR
    ladder_unit = bench["ngspice"].devices["res_5p73"]
    assert document["ngspice"]["res_5p73"]["box_ppm"] == ladder_unit.box_ppm
    assert "combined  tt     res_5p73" in output and "[1]" in output
    assert "[1] Flat because ngspice does not apply tc1, tc2" in output
    assert output.count("[1]") == 3


def test_command_reports_a_failed_run(monkeypatch, capsys, tmp_path):
    print("run the command when one run fails")

    def failing(kit, name, corner, out):
        raise tc.CoefficientError(f"{name} {corner}: no res_5p73 at 27 C")

    monkeypatch.setattr(tc, "measure", failing)
    assert tc.main(["--out", str(tmp_path), "--corners", "tt"]) == 1
    assert "no res_5p73 at 27 C" in capsys.readouterr().err
    assert not (tmp_path / "tc.json").exists()


def test_box_of_numpy_values_is_a_plain_number():
    print("box of a numpy sweep, written to JSON as the solver does")
    found = tc.box_ppm([-25, 27, 75], np.array([1.0, 1.001, 1.003]))
    assert type(found) is float
    assert json.loads(json.dumps({"box": found}))["box"] == pytest.approx(0.003 / 1.001 / 100 * 1e6)
