# VEB bench of one PNP unit

import math
import re
from pathlib import Path

import jinja2
import numpy as np
import pytest

from belcell import kit as kits
from belcell.sizing import veb
from belcell.sizing.veb import Curve, VebError, VebTable
from belcell.templates import render

CASES = Path(__file__).parent / "cases" / "vbg2"
GOOD = CASES / "veb_good.txt"
CASE_CURRENTS = (1e-7, 1e-6, 1e-5)
K_OVER_Q = 8.617333262e-5
KELVIN = 273.15
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A factor of 2 in current moves VEB by VT ln 2, 17.9 mV at 27 C
HAND_TOLERANCE_V = 0.5e-3


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def good_text():
    return GOOD.read_text()


def drop_lines(text, pattern):
    return "\n".join(line for line in text.splitlines() if not re.match(pattern, line))


def set_value(text, name, value):
    changed, count = re.subn(rf"(?m)^{name} = \S+$", f"{name} = {value}", text)
    assert count == 1
    return changed


# Render the grid and the deck

def test_grid_spans_the_leg_currents():
    grid = veb.current_grid()
    print(f"grid of {len(grid)} currents from {grid[0]:.3g} to {grid[-1]:.3g} A")
    assert grid[0] == pytest.approx(20e-9)
    assert grid[-1] == pytest.approx(40e-6)
    assert all(high > low for low, high in zip(grid, grid[1:]))
    assert len(grid) >= 3 * math.log10(grid[-1] / grid[0])


@pytest.mark.parametrize("low, high", [(1e-6, 1e-6), (0.0, 1e-6), (2e-6, 1e-6)])
def test_grid_refuses_an_empty_span(low, high):
    print(f"grid from {low} to {high}")
    with pytest.raises(VebError):
        veb.current_grid(low, high)


def test_deck_carries_set_corner_and_grid(kit):
    print("render the bench on the combined set at ss")
    deck = veb.bench_deck(kit, "combined", "ss", temps=(-25, 75), currents=(1e-7, 2e-6))
    assert deck.startswith("* sky130_fd_pr__pnp_05v5_W3p40L3p40 ")
    assert f".lib {kit.model_set('combined')} ss\n" in deck
    assert "Xdut 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40\n" in deck
    assert "option temp=-25\n" in deck and "option temp=75\n" in deck
    assert "alter IE dc = 2.000000e-06\n" in deck
    assert deck.count("\nop\n") == 4
    assert "set num_threads=1" in deck
    assert "print veb_t1_i1 ie_t1_i1\n" in deck


def test_deck_defaults_to_the_ngspice_set(kit):
    print("render the bench with the default set")
    assert f".lib {kit.model_set('ngspice')} tt\n" in veb.bench_deck(kit, currents=(1e-6, 2e-6))


def test_deck_refuses_an_unknown_set(kit):
    print("render the bench on a set the kit does not have")
    with pytest.raises(kits.KitError):
        veb.bench_deck(kit, "nokit")


@pytest.mark.parametrize("left_out", ["model_lib", "corner", "device", "temps", "currents"])
def test_template_missing_variable_fails(left_out):
    print(f"render without {left_out}")
    given = dict(model_lib="m.lib", corner="tt", device="d", temps=[27], currents=["1e-6"])
    del given[left_out]
    with pytest.raises(jinja2.UndefinedError):
        render(veb.BENCH, **given)


# Read the bench output

def test_good_log_reads_every_point():
    curves = veb.parse_log(good_text(), veb.TEMPS, CASE_CURRENTS)
    print(f"read temperatures {sorted(curves)}")
    assert sorted(curves) == sorted(veb.TEMPS)
    assert curves[27].volts == (0.64, 0.70, 0.76)
    assert curves[-25].currents == CASE_CURRENTS
    assert curves[75].at(1e-6) == pytest.approx(0.61, abs=1e-12)


@pytest.mark.parametrize("case, change, reason", [
    ("missing current point", lambda text: drop_lines(text, r"veb_t2_i1 "), "veb_t2_i1"),
    ("missing sensed current", lambda text: drop_lines(text, r"ie_t3_i0 "), "ie_t3_i0"),
    ("non-number", lambda text: set_value(text, "veb_t1_i2", "8.04e-01x"), "not a number"),
    ("not finite", lambda text: set_value(text, "veb_t0_i0", "nan"), "not finite"),
    ("empty log", lambda text: "", "no figures"),
    ("log without figures", lambda text: drop_lines(text, r"(veb|ie|temp)_"), "no figures"),
    ("missing temperature", lambda text: drop_lines(text, r"(veb|ie|temp)_t4"), "temp_t4"),
    ("wrong temperature", lambda text: set_value(text, "temp_t1", "2.7e+01"), "temp_t1"),
    ("current off its point", lambda text: set_value(text, "ie_t2_i2", "1.1e-05"), "ie_t2_i2"),
    ("non-monotonic VEB", lambda text: set_value(text, "veb_t3_i1", "7.5e-01"), "monotonic"),
    ("point outside the grid", lambda text: text + "veb_t2_i3 = 8.2e-01\n", "outside its grid"),
])
def test_garbled_log_fails(case, change, reason):
    print(f"read a log with a {case}")
    with pytest.raises(VebError, match=reason):
        veb.parse_log(change(good_text()), veb.TEMPS, CASE_CURRENTS)


# Interpolate

def test_interpolation_is_exact_on_a_diode_law():
    currents = veb.current_grid()
    volts = [0.025 * math.log(current / 1e-16) for current in currents]
    curve = Curve(currents, volts)
    probes = np.geomspace(currents[0], currents[-1], 37)
    worst = max(abs(curve.at(value) - 0.025 * math.log(value / 1e-16)) for value in probes)
    print(f"largest error against the diode law {worst:.2e} V")
    assert worst < 1e-12


def test_interpolation_stays_monotonic_on_a_bent_curve():
    currents = (1e-8, 1e-7, 1e-6, 1e-5, 1e-4)
    curve = Curve(currents, (0.50, 0.501, 0.70, 0.701, 0.90))
    values = [curve.at(value) for value in np.geomspace(1e-8, 1e-4, 401)]
    print(f"interpolated {len(values)} points between {values[0]} and {values[-1]}")
    assert all(high >= low for low, high in zip(values, values[1:]))
    assert min(values) == pytest.approx(0.50) and max(values) == pytest.approx(0.90)


@pytest.mark.parametrize("current", [0.99e-8, 1.01e-4])
def test_interpolation_outside_the_table_fails(current):
    print(f"interpolate at {current} A")
    curve = Curve((1e-8, 1e-6, 1e-4), (0.5, 0.6, 0.7))
    with pytest.raises(VebError, match="outside"):
        curve.at(current)


@pytest.mark.parametrize("currents, volts, reason", [
    ((1e-8, 1e-6), (0.6, 0.6), "monotonic"),
    ((1e-8, 1e-6, 1e-4), (0.6, 0.5, 0.7), "monotonic"),
    ((1e-6, 1e-8), (0.5, 0.6), "do not rise"),
    ((1e-8,), (0.5,), "two current points"),
    ((1e-8, 1e-6), (0.5, math.inf), "not finite"),
    ((0.0, 1e-6), (0.5, 0.6), "not positive"),
    ((1e-8, 1e-6), (0.5,), "against"),
])
def test_bad_curve_fails(currents, volts, reason):
    print(f"build a curve from {currents} and {volts}")
    with pytest.raises(VebError, match=reason):
        Curve(currents, volts)


def test_table_without_a_corner_or_temperature_fails():
    curve = Curve((1e-8, 1e-6), (0.5, 0.6))
    table = VebTable("ngspice", {"tt": {27: curve, -25: curve}})
    print("ask a table for a corner and a temperature it lacks")
    with pytest.raises(VebError, match="corner ss"):
        table.require(("tt", "ss"), (27,))
    with pytest.raises(VebError, match="temperature 75"):
        table.require(("tt",), (27, 75))
    assert table.veb("tt", 27, 4e-6, units=4) == pytest.approx(0.6)


@pytest.mark.parametrize("order", ["first", "second"])
def test_largest_difference_picks_the_greater(order):
    base = Curve((1e-8, 1e-6), (0.5, 0.6))
    small = Curve((1e-8, 1e-6), (0.501, 0.6))
    large = Curve((1e-8, 1e-6), (0.5, 0.603))
    first = VebTable("ngspice", {"tt": {27: base, 75: base}})
    shifted = {27: small, 75: large} if order == "first" else {27: large, 75: small}
    second = VebTable("combined", {"tt": shifted})
    found = veb.largest_difference(first, second, ("tt",), (27, 75))
    print(f"larger shift placed {order}: largest difference {found['tt'] * 1e3:.3f} mV")
    assert found["tt"] == pytest.approx(0.003)


# Compare the real bench with the kit's card

def included_files(library, section):
    """Files that one section of a model library pulls in, followed through every include."""
    text = library.read_text()
    match = re.search(rf"(?ms)^\.lib\s+{section}\s*$(.*?)^\.endl", text)
    assert match, f"{library}: no section {section}"
    pending = [(library.parent / name.strip("\"'")).resolve()
               for name in re.findall(r"(?m)^\.include\s+(\S+)", match.group(1))]
    found = []
    while pending:
        path = pending.pop(0)
        if path in found:
            continue
        found.append(path)
        pending += [(path.parent / name.strip("\"'")).resolve()
                    for name in re.findall(r"(?mi)^\.include\s+(\S+)", path.read_text())]
    return found


def one_value(texts, pattern, what):
    values = {float(match) for text in texts for match in re.findall(pattern, text)}
    assert len(values) == 1, f"{what}: found {values or 'nothing'} in the model set"
    return values.pop()


def card_of(kit, corner):
    """The pnp_05v5_W3p40L3p40 DC and temperature terms of one ngspice-set corner."""
    texts = [path.read_text() for path in included_files(kit.model_set("ngspice"), corner)]
    device = kit.devices[veb.DEVICE]
    cards = [re.search(rf"(?ms)^\.subckt\s+{device}\s.*?^\.ends", text) for text in texts]
    cards = [card.group(0) for card in cards if card]
    assert len(cards) == 1, f"{len(cards)} subcircuits {device}"
    card = cards[0]

    def term(name, tail=""):
        return one_value([card], rf"(?m)[\s+]{name}\s*=\s*'?({NUMBER}){tail}", name)

    def factor(name):
        return one_value(texts, rf"\b{name}\s*=\s*({NUMBER})", name)

    return dict(
        saturation=term("is", r"\*dkispp5x") * factor("dkispp5x"),
        beta=term("bf", r"\*dkbfpp5x") * factor("dkbfpp5x"),
        emission=term("nf", r"\*dknfpp5x") * factor("dknfpp5x"),
        leakage=term("ise", r"\*dkisepp5x") * factor("dkisepp5x"),
        leakage_emission=term("ne"), reverse_early=term("var"), knee=term("ikf"),
        knee_exponent=term("nkf"), gap=term("eg"), saturation_exponent=term("xti", r"\+"),
        beta_exponent=term("xtb"), tnom=term("tref"))


def hand_veb(card, current, temp):
    """Gummel-Poon emitter current at zero base and collector voltage, solved for VEB.

    The series resistances (tens of microvolts at 2 uA) and the first-order
    terms of NF and IKF in temperature (3 C from tnom) are left out.
    """
    vt = K_OVER_Q * (temp + KELVIN)
    ratio = (temp + KELVIN) / (card["tnom"] + KELVIN)
    exponent = (ratio - 1) * card["gap"] / vt + card["saturation_exponent"] * math.log(ratio)
    saturation = card["saturation"] * math.exp(exponent)
    beta_factor = ratio ** card["beta_exponent"]
    beta = card["beta"] * beta_factor
    leakage = card["leakage"] * math.exp(exponent / card["leakage_emission"]) / beta_factor

    def emitter(volts):
        forward = saturation * (math.exp(volts / (card["emission"] * vt)) - 1)
        q1 = 1 / (1 - volts / card["reverse_early"])
        qb = q1 * (1 + (1 + 4 * forward / card["knee"]) ** card["knee_exponent"]) / 2
        base = forward / beta + leakage * (math.exp(volts / (card["leakage_emission"] * vt)) - 1)
        return forward / qb + base

    low, high = 0.3, 1.0
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if emitter(middle) < current else (low, middle)
    return (low + high) / 2


def test_real_bench_matches_the_card(kit, tmp_path):
    currents = (1e-6, 2e-6, 4e-6)
    print("run the VEB bench on the ngspice set at tt, 27 C")
    curves, cpu_s = veb.run_corner(kit, "ngspice", "tt", tmp_path / "veb", temps=(27,),
                                   currents=currents)
    simulated = curves[27].at(2e-6)
    card = card_of(kit, "tt")
    hand = hand_veb(card, 2e-6, 27)
    print(f"VEB at 2 uA, 27 C: {simulated:.5f} V simulated, {hand:.5f} V by hand "
          f"({cpu_s:.1f} s CPU)")
    assert simulated == pytest.approx(hand, abs=HAND_TOLERANCE_V)

    # Check that twice the current lands well past the tolerance
    doubled = hand_veb(card, 4e-6, 27)
    print(f"VEB at 4 uA by hand {doubled:.5f} V, simulated {curves[27].at(4e-6):.5f} V")
    assert abs(doubled - simulated) > 10 * HAND_TOLERANCE_V
    assert curves[27].at(4e-6) == pytest.approx(doubled, abs=HAND_TOLERANCE_V)
