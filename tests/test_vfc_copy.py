# Copy bench of the converter input stage

import math
import re
from pathlib import Path

import pytest

from belcell import kit as kits
from belcell import sim
from belcell.blocks.vfc import copy
from belcell.blocks.vfc.input_stage import InputStage
from belcell.blocks.refpair import RefPair

CASES = Path(__file__).parent / "cases" / "vfc_copy"

# Take the check's limits apart from the code
MAX_OFFSET_MV = 20.0
MAX_IDD_UA = 100.0
MAX_SIGMA_EM = 0.8
MAX_SIGMA_OS_MV = 0.67
WINDOW = (0.68, 1.22)
STEPS = ("0p2_lo", "0p2_hi", "1p0_lo", "1p0_hi", "2p0_lo", "2p0_hi")


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


@pytest.fixture
def figures():
    return sim.parse_figures((CASES / "tt_27_figures.txt").read_text())


def judged(figures):
    return copy.judge(copy.CopyPoint("tt_27", "tt", 3.3, 27), figures)


def sample(seed, em_lo, em_hi, offset):
    return copy.Sample(seed, 1.0, dict(ec_lo=em_lo, ed_lo=em_lo, em_lo=em_lo, ec_hi=em_hi,
                                       ed_hi=em_hi, em_hi=em_hi, os=offset))


def spread_of(em, offsets):
    return [sample(seed, value, value, offset)
            for seed, (value, offset) in enumerate(zip(em, offsets), 1)]


def scaled(values, sigma):
    """Values of the given sample sigma, about their mean."""
    mean = sum(values) / len(values)
    spread = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return [mean + (value - mean) * sigma / spread for value in values]


BASE = [-0.3, 0.4, -1.1, 0.9, 0.2, -0.5]


# Judge a point

def test_case_passes(figures):
    point = judged(figures)
    assert point.refusal is None and point.misses() == []
    assert point.headroom["margin_discharge"] == pytest.approx(WINDOW[0] - 0.3682783)
    assert point.headroom["margin_charge"] == pytest.approx(1.979617 - WINDOW[1])


def test_sink_margin_just_under_zero_fails(figures):
    figures["knee_discharge"] = WINDOW[0] + 1e-6
    assert any("discharge margin" in miss for miss in judged(figures).misses())
    figures["knee_discharge"] = WINDOW[0]
    assert judged(figures).misses() == []


def test_source_margin_just_under_zero_fails(figures):
    figures["knee_charge"] = WINDOW[1] - 1e-6
    assert any("charge margin" in miss for miss in judged(figures).misses())
    figures["knee_charge"] = WINDOW[1]
    assert judged(figures).misses() == []


@pytest.mark.parametrize("name, value, says", [
    ("osc_1p0_hi", 30.0, "offset of instance c"),
    ("osd_2p0_lo", -MAX_OFFSET_MV - 0.01, "offset of instance d"),
    ("iddc_0p2_lo", MAX_IDD_UA + 0.01, "supply current of instance c"),
    ("iddd_2p0_hi", MAX_IDD_UA + 0.01, "supply current of instance d"),
    ("vbg1_0p2_lo", 1.099, "VBG1"),
    ("vbg1_0p2_lo", 1.351, "VBG1"),
    ("vbg2_2p0_hi", 0.549, "VBG2"),
    ("vbg2_2p0_hi", 0.901, "VBG2"),
])
def test_dead_point_is_refused(figures, name, value, says):
    figures[name] = value
    point = judged(figures)
    assert point.refusal.startswith("the DC point is not live") and says in point.refusal
    assert point.misses() == [point.refusal]


def test_offset_at_the_limit_is_live(figures):
    figures["osc_1p0_hi"] = -MAX_OFFSET_MV
    figures["iddd_2p0_hi"] = MAX_IDD_UA
    assert judged(figures).refusal is None


def test_ramp_off_the_stepped_point_is_refused(figures):
    figures["discharge_ref_ua"] = figures["id_2p0_hi"] * 1.0011
    assert "discharge ramp reads" in judged(figures).refusal
    figures["discharge_ref_ua"] = figures["id_2p0_hi"]
    figures["charge_ref_ua"] = figures["ic_2p0_lo"] * 0.9989
    assert "charge ramp reads" in judged(figures).refusal


@pytest.mark.parametrize("name", ["em_1p0_lo", "knee_charge", "vbg2_0p2_hi", "osd_2p0_hi"])
def test_missing_figure_is_refused(figures, name):
    del figures[name]
    point = judged(figures)
    assert name in point.refusal and point.misses()


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.0", None, True])
def test_garbled_figure_is_refused(figures, value):
    figures["ec_0p2_lo"] = value
    point = judged(figures)
    assert "ec_0p2_lo" in point.refusal and point.misses()


@pytest.mark.parametrize("line", ["em_0p2_lo = nan", "em_0p2_lo = -2.9e-01x",
                                  "em_0p2_lo = 1.0\nem_0p2_lo = 2.0"])
def test_garbled_log_fails(line):
    text = (CASES / "tt_27_figures.txt").read_text() + line + "\n"
    with pytest.raises(sim.SimError):
        sim.parse_figures(text)


@pytest.mark.parametrize("first, second", [(-0.4, 0.3), (0.3, -0.4), (0.4, -0.3), (-0.3, 0.4)])
def test_worst_error_in_both_orders(figures, first, second):
    for step in STEPS:
        figures[f"em_{step}"] = 0.0
    figures["em_0p2_lo"], figures["em_2p0_hi"] = first, second
    value, step = copy.worst_error(figures)
    assert abs(value) == 0.4
    assert step == ("0p2_lo" if abs(first) > abs(second) else "2p0_hi")


def test_step_names_are_unique():
    names = copy.point_figures()
    assert len(names) == len(set(names))
    assert copy.labels() == list(STEPS)


# Judge the mismatch samples

def test_sample_sigma_against_hand_calculation():
    values = [1.0, 2.0, 4.0, 7.0]
    # mean 3.5, squares 6.25 2.25 0.25 12.25 = 21, over n - 1 = 3 gives 7
    assert copy.sample_sigma(values) == pytest.approx(math.sqrt(7.0))
    with pytest.raises(copy.CopyError):
        copy.sample_sigma([1.0])


def test_spread_figures_by_hand():
    em = [-1.0, -0.5, 0.5, 1.0, 0.0, -0.6]
    offsets = [0.1, -0.2, 0.3, 0.0, -0.1, 0.5]
    stats, misses = copy.spread(spread_of(em, offsets), len(em))
    mean = sum(em) / len(em)
    assert stats["em_lo"][0] == pytest.approx(mean)
    assert stats["em_lo"][1] == pytest.approx(
        math.sqrt(sum((value - mean) ** 2 for value in em) / (len(em) - 1)))
    assert stats["os"][0] == pytest.approx(sum(offsets) / len(offsets))
    assert misses == []


def test_em_sigma_just_over_target_fails():
    offsets = scaled(BASE, 0.5)
    stats, misses = copy.spread(spread_of(scaled(BASE, MAX_SIGMA_EM + 1e-4), offsets), 6)
    assert [miss for miss in misses if "em_lo" in miss] and [m for m in misses if "em_hi" in m]
    stats, misses = copy.spread(spread_of(scaled(BASE, MAX_SIGMA_EM - 1e-4), offsets), 6)
    assert misses == []


def test_offset_sigma_just_over_target_fails():
    em = scaled(BASE, 0.5)
    stats, misses = copy.spread(spread_of(em, scaled(BASE, MAX_SIGMA_OS_MV + 1e-4)), 6)
    assert len(misses) == 1 and "os" in misses[0]
    stats, misses = copy.spread(spread_of(em, scaled(BASE, MAX_SIGMA_OS_MV - 1e-4)), 6)
    assert misses == []


def test_missing_sample_fails():
    samples = spread_of(scaled(BASE, 0.5), scaled(BASE, 0.3))
    samples.append(copy.Sample(7, refusal="the run failed"))
    stats, misses = copy.spread(samples, 7)
    assert any("sample 7" in miss for miss in misses)
    assert any("6 of 7 samples ran" in miss for miss in misses)
    stats, misses = copy.spread(samples[:6], 7)
    assert misses == ["6 of 7 samples ran"]


def sample_figures():
    figures = {}
    for end in ("lo", "hi"):
        for steer, current in (("charge", "c"), ("discharge", "d")):
            step = f"{end}_{steer}"
            figures.update({f"e{current}_{step}": -0.3, f"i{current}_{step}": 0.539,
                            f"irs_{step}": 0.5406, f"oss_{step}": -0.29, f"idds_{step}": 4.8,
                            f"vbg1_{step}": 1.215, f"vbg2_{step}": 0.715})
    return figures


def test_read_sample():
    figures = sample_figures()
    figures["ed_hi_discharge"] = -0.5
    read = copy.read_sample(3, figures)
    assert read.refusal is None
    assert read.figures["em_hi"] == pytest.approx(-0.4)
    assert read.figures["os"] == -0.29


@pytest.mark.parametrize("change, says", [
    (dict(oss_lo_discharge=20.5), "not live"),
    (dict(vbg1_hi_charge=1.0), "not live"),
    (dict(idds_lo_charge=math.nan), "idds_lo_charge"),
    (dict(ec_lo_charge=None), "ec_lo_charge"),
])
def test_bad_sample_is_refused(change, says):
    figures = sample_figures()
    figures.update(change)
    assert says in copy.read_sample(1, figures).refusal


def test_missing_sample_figure_is_refused():
    figures = sample_figures()
    del figures["ed_lo_discharge"]
    assert "ed_lo_discharge" in copy.read_sample(1, figures).refusal


# Compare the transient

def transient_figures(slope):
    return dict(slope_ua=slope, ir_tran=2.7033, idd_tran=15.3, vbg1_tran=1.215,
                vbg2_tran=0.715, os_tran=-1.49, vcap_end=2.0)


@pytest.mark.parametrize("share, passes", [(1.0011, False), (0.9989, False), (1.0009, True),
                                           (0.9991, True)])
def test_transient_match_limit(figures, share, passes):
    current = (figures["ic_1p0_lo"] + figures["ic_1p0_hi"]) / 2
    comparison, misses = copy.transient_comparison(transient_figures(current * share), figures)
    assert comparison["deviation"] == pytest.approx(share - 1)
    assert (misses == []) == passes


def test_transient_dead_or_missing_fails(figures):
    garbled = transient_figures(2.69)
    garbled["os_tran"] = 25.0
    assert any("offset" in miss for miss in copy.transient_comparison(garbled, figures)[1])
    del garbled["slope_ua"]
    with pytest.raises(copy.CopyError):
        copy.transient_comparison(garbled, figures)


# Decks and the library

def test_library_text(kit):
    text = copy.library(kit)
    lines = text.splitlines()
    assert ".lib mismatch" in lines and lines[-1] == ".endl mismatch"
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_PR_SWITCH=0" in lines
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert any(path.endswith("parameters_fet_tt.spice") for path in includes)
    assert all(Path(path).is_file() for path in includes)
    assert not any("seed" in line for line in lines)


def test_spread_deck_seed_line(kit, tmp_path):
    deck = copy.spread_deck(kit, tmp_path / "refpair.spice", tmp_path / "vfc_input.spice",
                            tmp_path / "mismatch.lib.spice", 17)
    lines = deck.splitlines()
    assert lines[1] == f".lib {tmp_path / 'mismatch.lib.spice'} mismatch"
    assert lines[2] == ".option seed=17"
    assert "vin_s 0 0.2" in deck
    unseeded = copy.copy_deck(kit, tmp_path / "r.spice", tmp_path / "b.spice", "ss", 3.0, -25)
    assert ".option seed" not in unseeded and ".lib " in unseeded.splitlines()[1]


def test_corner_deck_steps_and_signs(kit, tmp_path):
    deck = copy.copy_deck(kit, tmp_path / "r.spice", tmp_path / "b.spice", "ff", 3.6, 75)
    assert deck.count("\nop\n") == 6
    assert "let ic_1p0_hi = 1e6*i(vcapc)" in deck
    assert "let id_1p0_hi = -1e6*i(vcapd)" in deck
    assert "let irc_1p0_hi = -1e6*i(vinc)" in deck
    assert "v(xc.O2)" not in deck and "v(xd.O2)" not in deck
    assert re.search(r"VCAPd vcap_d 0 dc 0.68 pwl\(0 1.3 .* 0\)", deck)
    assert re.search(r"VCAPc vcap_c 0 dc 0.68 pwl\(0 0.66 .* 3.6\)", deck)


def test_points():
    assert len(copy.POINTS) == 9
    assert copy.POINTS["ss_m25"] == ("ss", 3.0, -25)
    assert copy.POINTS["ff_75"] == ("ff", 3.6, 75)
    assert set(copy.SHORT) == {"tt_27", "ss_m25", "ff_75"}


# One point in ngspice

def test_typical_point_in_ngspice(kit, tmp_path):
    refpair_netlist = tmp_path / "refpair.spice"
    block_netlist = tmp_path / "vfc_input.spice"
    refpair_netlist.write_text(RefPair().schematic(kit))
    block_netlist.write_text(InputStage().schematic(kit))
    point = copy.measure_point(kit, refpair_netlist, block_netlist, tmp_path / "run", "tt_27")
    print(point.refusal, point.worst, point.headroom, point.cpu_s)
    assert point.refusal is None
    # The printed currents carry 7 digits, so their ratio holds to about 1e-4 %
    assert point.figures["ec_1p0_lo"] == pytest.approx(
        100 * (point.figures["ic_1p0_lo"] / point.figures["irc_1p0_lo"] - 1), abs=1e-3)
    assert point.figures["irc_1p0_lo"] == pytest.approx(1.0 / InputStage().r_ohms * 1e6, rel=0.1)
