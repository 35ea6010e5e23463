# Refpair crossings runner

import pytest

from belcell import kit as kits
from belcell.blocks import refpair_crossings as crossings

GOOD = {"final1": 1.215, "final2": 0.75, "idd_ua": 12.0, "settle_slow_us": 0.0,
        "settle_fast_us": 12.7, "ready_vdd_slow": 1.7}


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def test_good_figures_pass():
    assert crossings.verdict(GOOD) == []


@pytest.mark.parametrize("name, value", [("settle_fast_us", 100.01), ("settle_slow_us", 100.01),
                                         ("ready_vdd_slow", 2.701)])
def test_just_past_each_limit_fails(name, value):
    reasons = crossings.verdict(dict(GOOD, **{name: value}))
    assert len(reasons) == 1 and name in reasons[0]


@pytest.mark.parametrize("name, value", [("settle_fast_us", 100.0), ("ready_vdd_slow", 2.7)])
def test_at_each_limit_passes(name, value):
    assert crossings.verdict(dict(GOOD, **{name: value})) == []


def test_a_missing_figure_fails():
    figures = dict(GOOD)
    del figures["settle_fast_us"]
    assert crossings.verdict(figures) == ["no settle_fast_us"]


def test_a_dead_core_gives_no_settling_figures_and_fails():
    figures = {"final1": 0.6, "final2": 0.01, "idd_ua": 0.2}
    assert len(crossings.verdict(figures)) == 3


def test_library_takes_the_crossing_corners(kit):
    text = crossings.library(kit, crossings.Crossing("probe", "ss", "low", 3.0, -25))
    assert "parameters_fet_ss.spice" in text and "parameters_res_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text and "corners/ss.spice" in text
    assert text.splitlines()[1] == f".lib {crossings.SECTION}"


def test_library_of_an_unknown_corner_fails(kit):
    with pytest.raises(FileNotFoundError, match="zz"):
        crossings.library(kit, crossings.Crossing("probe", "zz", "nom", 3.0, 27))


def test_every_crossing_has_a_library(kit):
    for crossing in crossings.CROSSINGS:
        assert crossings.library(kit, crossing)


def test_missing_netlist_fails(tmp_path):
    assert crossings.main(["--netlist", str(tmp_path / "none.spice"),
                           "--out", str(tmp_path / "out")]) == 1
