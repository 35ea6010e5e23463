# PNP array testbench

import math
from pathlib import Path

import jinja2
import pytest

from belcell import kit, sim
from belcell.templates import render

BENCH = "bench_pnp.sp.j2"
STAND_IN = Path(__file__).parent / "cases" / "sim" / "pnp_cc8_m_schematic.spice"
FIGURES = ["dvbe_mv", "vt_ln8_mv", "dvbe_error_pct"]
K_OVER_Q = 8.617333e-5


def hand_vt_ln8_mv(temp):
    return K_OVER_Q * (temp + 273.15) * math.log(8) * 1000


def bench(temp, corner="tt"):
    return render(BENCH, model_lib=kit.load().model_lib, corner=corner,
                  netlist=STAND_IN.resolve(), cell="pnp_cc8_m", current="2u", temp=temp, vdd=3.3)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    done = {}

    def run(temp):
        if temp not in done:
            print(f"simulate the stand-in array at tt, {temp} C")
            folder = tmp_path_factory.mktemp(f"pnp_{temp}")
            done[temp] = sim.run(bench(temp), folder / "run", required=FIGURES)
            print(f"  {done[temp].figures}")
        return done[temp]
    return run


def test_render_fills_the_bench():
    print("render the bench")
    deck = bench(75, corner="ss")
    assert deck.startswith("*")
    assert deck.startswith("* pnp_cc8_m 1:8 ratio testbench\n")
    assert f".lib {kit.load().model_lib} ss\n" in deck
    assert f".include {STAND_IN.resolve()}\n" in deck
    assert ".temp 75\n" in deck
    assert "Xdut E1 E2 B C pnp_cc8_m\n" in deck
    assert "set num_threads=1" in deck


def test_render_takes_another_cell_name():
    print("render the bench for a renamed cell")
    deck = render(BENCH, model_lib="m.lib", corner="tt", netlist="n.spice", temp=27, vdd=3.3,
                  cell="pnp_cc8_m_alt", current="80n")
    assert deck.startswith("* pnp_cc8_m_alt 1:8 ratio testbench\n")
    assert "Xdut E1 E2 B C pnp_cc8_m_alt\n" in deck
    assert "IE1 vdd E1 DC 80n\n" in deck


@pytest.mark.parametrize("left_out", ["netlist", "cell", "current", "temp", "vdd"])
def test_render_missing_variable_fails(left_out):
    print(f"render without {left_out}")
    given = dict(model_lib="m.lib", corner="tt", netlist="n.spice", cell="pnp_cc8_m",
                 current="2u", temp=None, vdd=None)
    del given[left_out]
    with pytest.raises(jinja2.UndefinedError):
        render(BENCH, **given)


def test_render_for_signoff_leaves_temperature_and_supply_open():
    print("render the signoff deck, which takes both from the corner")
    deck = render(BENCH, model_lib="m.lib", corner="tt", netlist="n.spice", cell="pnp_cc8_m",
                  current="2u", temp=None, vdd=None)
    assert ".temp" not in deck
    assert ".param vdd" not in deck
    assert "VDD vdd 0 {vdd}\n" in deck


def test_render_missing_template_fails():
    print("render a template that does not exist")
    with pytest.raises(jinja2.TemplateNotFound):
        render("bench_nokit.sp.j2")


def test_dvbe_matches_hand_calculation(runs):
    figures = runs(27).figures
    hand = hand_vt_ln8_mv(27)
    print(f"dvbe {figures['dvbe_mv']:.3f} mV against VT ln 8 = {hand:.3f} mV by hand")
    assert figures["dvbe_mv"] > 0
    assert figures["dvbe_mv"] == pytest.approx(hand, rel=0.03)
    assert figures["vt_ln8_mv"] == pytest.approx(hand, rel=1e-5)


def test_error_figure_follows_printed_figures(runs):
    figures = runs(27).figures
    expected = abs(figures["dvbe_mv"] / figures["vt_ln8_mv"] - 1) * 100
    print(f"dvbe_error_pct {figures['dvbe_error_pct']:.4f} against {expected:.4f} recomputed")
    assert figures["dvbe_error_pct"] == pytest.approx(expected, abs=1e-3)


def test_bench_prints_only_its_figures(runs):
    print("list what the bench prints as figures")
    assert sorted(runs(27).figures) == sorted(FIGURES)


def test_thermal_voltage_follows_temperature(runs):
    cold, hot = runs(27).figures, runs(75).figures
    ratio = hot["vt_ln8_mv"] / cold["vt_ln8_mv"]
    print(f"VT ln 8 rises by {ratio:.5f} from 27 C to 75 C")
    assert ratio == pytest.approx(348.15 / 300.15, rel=1e-5)
    assert hot["vt_ln8_mv"] == pytest.approx(hand_vt_ln8_mv(75), rel=1e-5)
    assert hot["dvbe_mv"] > 0
    assert hot["dvbe_mv"] == pytest.approx(hand_vt_ln8_mv(75), rel=0.03)
