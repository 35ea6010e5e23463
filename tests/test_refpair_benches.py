# Reference pair benches

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from belcell import kit as kits
from belcell import sim
from belcell.blocks import refpair
from belcell.blocks.refpair import RefPair, Sizing, SizingError
from cards import xhigh_card
from plants import apply_plant, stand_in_parameters

CASES = Path(__file__).parent / "cases" / "refpair"
CORNER = "tt"
VDD = 3.3
TEMP = 27

# Take the bench facts from the specification
SWEEP_RAMP_US = 1.0
SWEEP_END_US = 100.0
SWEEP_EARLY_US = 70.0
SWEEP_DRIFT_V = 20e-6
RAMPS_US = {"slow": 1000.0, "fast": 1.0}
BAND = 0.01
GRID_US = 0.5
NOMINAL = 27
LIVE_VBG1 = (1.1, 1.35)
LIVE_VBG2 = (0.55, 0.9)
LIVE_IDD_A = 50e-6
READY_MAX_V = 2.7
READY_TOLERANCE_V = 2e-3

SWEEP_FIGURES = ("vbg1_27", "vbg2_27", "dv_27", "vbg1_tc_ppm", "dv_tc_ppm", "vbg2_tc_ppm")
SETTLE_FIGURES = ("settle_slow_us", "settle_fast_us")
READY_FIGURES = ("ready_vdd_slow", "ready_vdd_fast")
SWEEP_REFUSAL = "tcsweep: the core is not live and settled at every temperature"
LEVEL_REFUSAL = "tcsweep: a sign is undecided, so no coefficient is given"
DC_REFUSAL = "rampup: the DC point is not a live core"

SWEEP_CASES = ("sweep_peak_falling", "sweep_dip_rising", "sweep_dead_vbg1", "sweep_dead_vbg2",
               "sweep_high_vbg1", "sweep_high_vbg2", "sweep_high_idd", "sweep_unsettled_vbg1",
               "sweep_unsettled_vbg2", "sweep_inside", "sweep_level_ends", "sweep_level_dv",
               "sweep_ringing")
RAMP_CASES = ("ramp_vbg1_slower", "ramp_vbg2_slower", "ramp_glitch", "ramp_off_vbg1",
              "ramp_off_vbg2", "ramp_inside", "ramp_inside_high", "ramp_dead_vbg1",
              "ramp_dead_vbg2", "ramp_high_vbg1", "ramp_high_vbg2", "ramp_high_idd",
              "ramp_false_op", "ramp_ready_vbg1_later", "ramp_ready_vbg2_later",
              "ramp_past_vbg1", "ramp_within_vbg1")

# Second simulation of the ready supply, a ramp ten times slower than the bench's. At tt
# the bench's 1 ms ramp overshoots into the band about 0.1 V below the slow ramp's entry,
# so the two are held to 20 %, which still catches a factor of 2 or a reading of full supply.
SLOW_RAMP_US = 10000.0
SLOW_HOLD_US = 2000.0
SLOW_STEP_US = 5.0
SLOW_AGREEMENT = 0.2

# Count the pins of each spec device
SPEC_DEVICES = {
    "sky130_fd_pr__pfet_g5v0d10v5": 4,
    "sky130_fd_pr__nfet_g5v0d10v5": 4,
    "sky130_fd_pr__res_xhigh_po_5p73": 3,
    "sky130_fd_pr__res_xhigh_po_0p69": 3,
    "sky130_fd_pr__cap_mim_m3_1": 2,
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": 3,
}
RESISTOR_WIDTHS = {"sky130_fd_pr__res_xhigh_po_5p73": 5.73,
                   "sky130_fd_pr__res_xhigh_po_0p69": 0.69}
RESISTOR_NOTES = {"XR1": ("r1_ohm", 5.73), "XRa": ("ra_ohm", 5.73), "XRb": ("rb_ohm", 5.73),
                  "XRc1": ("rc1_ohm", 0.69), "XRc2": ("rc2_ohm", 0.69)}
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
IDEAL_LEADS = set("RCVIBEGFH")


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


def parameters(case):
    return stand_in_parameters(CASES / f"{case}.spice")


def without_models(deck):
    """Drop the deck's one library line, since no stand-in uses the kit's slow-loading models."""
    lines = deck.splitlines()
    kept = [line for line in lines if not line.lower().startswith(".lib ")]
    assert len(kept) == len(lines) - 1, "the deck should hold exactly one .lib line"
    return "\n".join(kept) + "\n"


def simulate(kit, case, folder):
    netlist = CASES / f"{case}.spice"
    assert netlist.is_file(), f"no stand-in {netlist}"
    if case.startswith("sweep_"):
        deck = refpair.tcsweep_deck(kit, netlist, CORNER, VDD)
    else:
        deck = refpair.rampup_deck(kit, netlist, CORNER, VDD, TEMP)
    print(f"simulate {case}")
    result = sim.run(without_models(deck), folder / case)
    print(f"  {case}: {result.figures}")
    return result


@pytest.fixture(scope="module")
def pool():
    # Run at most two ngspice jobs at once
    workers = ThreadPoolExecutor(max_workers=2)
    yield workers
    workers.shutdown(cancel_futures=True)


@pytest.fixture(scope="module")
def bench(kit, pool, tmp_path_factory):
    # Start every stand-in run at once, so the tests only wait for them
    folder = tmp_path_factory.mktemp("refpair_benches")
    jobs = {case: pool.submit(simulate, kit, case, folder) for case in SWEEP_CASES + RAMP_CASES}
    return lambda case: jobs[case].result()


def log_text(result):
    return result.log.read_text(errors="replace")


# Check the sweep by hand

def hand_sweep(values):
    temps = list(refpair.SWEEP_TEMPS)
    vbg1 = [values["v1"] * (1 + values["a"] * (t - 27) + values["b"] * (t - 27) ** 2)
            for t in temps]
    vbg2 = [values["v2"] * (1 + values["c"] * (t - 27)) for t in temps]
    dv = [one - two for one, two in zip(vbg1, vbg2)]
    nominal = temps.index(NOMINAL)
    span = temps[-1] - temps[0]

    def box(trace):
        return (max(trace) - min(trace)) / trace[nominal] / span * 1e6

    def signed(trace):
        return math.copysign(box(trace), trace[-1] - trace[0])

    return dict(vbg1=vbg1, vbg2=vbg2, dv=dv,
                ends=abs(vbg1[-1] - vbg1[0]) / vbg1[nominal] / span * 1e6,
                figures={"vbg1_27": vbg1[nominal], "vbg2_27": vbg2[nominal],
                         "dv_27": dv[nominal], "vbg1_tc_ppm": box(vbg1),
                         "dv_tc_ppm": signed(dv), "vbg2_tc_ppm": signed(vbg2)})


def test_sweep_hand_cases_are_what_they_claim():
    print("check the shapes of the two hand-calculation stand-ins")
    temps = refpair.SWEEP_TEMPS
    assert (temps[0], temps[-1]) == (-25, 75) and NOMINAL in temps
    peak = hand_sweep(parameters("sweep_peak_falling"))
    dip = hand_sweep(parameters("sweep_dip_rising"))

    # Put each VBG1 extreme inside the sweep, where the ends would miss it
    inner = range(1, len(temps) - 1)
    assert peak["vbg1"].index(max(peak["vbg1"])) in inner
    assert dip["vbg1"].index(min(dip["vbg1"])) in inner
    for case in (peak, dip):
        assert case["figures"]["vbg1_tc_ppm"] > 1.1 * case["ends"]

    # Give VBG2 and dv both senses
    assert peak["figures"]["vbg2_tc_ppm"] < 0 < peak["figures"]["dv_tc_ppm"]
    assert dip["figures"]["dv_tc_ppm"] < 0 < dip["figures"]["vbg2_tc_ppm"]


@pytest.mark.parametrize("case", ["sweep_peak_falling", "sweep_dip_rising"])
def test_sweep_matches_hand_calculation(bench, case):
    print(f"compare the sweep of {case} with the hand calculation")
    figures = bench(case).figures
    expected = hand_sweep(parameters(case))["figures"]
    for name, value in expected.items():
        print(f"  {name}: bench {figures.get(name)}, hand {value:.6g}")
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name


# Refuse dead or moving sweeps

def tail_drift(tail, tau):
    """Move of a supply-driven RC tail between the early and the end reading."""
    start = tail * (tau / SWEEP_RAMP_US) * (math.exp(SWEEP_RAMP_US / tau) - 1)
    return start * (math.exp(-SWEEP_EARLY_US / tau) - math.exp(-SWEEP_END_US / tau))


@pytest.mark.parametrize("case, past, inside", [
    ("sweep_unsettled_vbg1", "tail1", "tail2"),
    ("sweep_unsettled_vbg2", "tail2", "tail1"),
])
def test_sweep_unsettled_cases_sit_either_side_of_the_limit(case, past, inside):
    print(f"check the tails of {case} by hand")
    values = parameters(case)
    tau_us = values["tau"] * 1e6
    moved_past = tail_drift(values[past], tau_us)
    moved_inside = tail_drift(values[inside], tau_us)
    print(f"  {past} moves {moved_past * 1e6:.2f} uV, {inside} {moved_inside * 1e6:.2f} uV")
    assert 1.1 * SWEEP_DRIFT_V < moved_past < 1.3 * SWEEP_DRIFT_V
    assert 0.7 * SWEEP_DRIFT_V < moved_inside < 0.9 * SWEEP_DRIFT_V
    inside_values = parameters("sweep_inside")
    for name in ("tail1", "tail2"):
        assert 0.7 * SWEEP_DRIFT_V < tail_drift(inside_values[name], tau_us) < 0.9 * SWEEP_DRIFT_V


@pytest.mark.parametrize("case", ["sweep_unsettled_vbg1", "sweep_unsettled_vbg2"])
def test_sweep_refuses_a_moving_reference(bench, case):
    print(f"sweep {case}, which must give no coefficient")
    result = bench(case)
    assert not set(SWEEP_FIGURES) & set(result.figures)
    assert SWEEP_REFUSAL in log_text(result)


@pytest.mark.parametrize("case, name, past, side, reason", [
    ("sweep_dead_vbg1", "dead", LIVE_VBG1[0], -1, "tcsweep: VBG1 is under 1.1 V at 35 degC"),
    ("sweep_high_vbg1", "high", LIVE_VBG1[1], 1, "tcsweep: VBG1 is over 1.35 V at 45 degC"),
    ("sweep_dead_vbg2", "dead", LIVE_VBG2[0], -1, "tcsweep: VBG2 is under 0.55 V at -25 degC"),
    ("sweep_high_vbg2", "high", LIVE_VBG2[1], 1, "tcsweep: VBG2 is over 0.9 V at 5 degC"),
    ("sweep_high_idd", "high_idd", LIVE_IDD_A, 1, "tcsweep: the core draws over 50 uA at 55 degC"),
])
def test_sweep_refuses(bench, case, name, past, side, reason):
    print(f"sweep {case}, which must be refused with: {reason}")
    value = parameters(case)[name]
    assert 0 < side * (value - past) < 0.02 * past
    result = bench(case)
    assert not set(SWEEP_FIGURES) & set(result.figures)
    text = log_text(result)
    assert SWEEP_REFUSAL in text
    assert [line for line in text.splitlines() if line.startswith("tcsweep: ") and
            " degC" in line] == [reason]


def test_sweep_inside_case_is_what_it_claims():
    print("check the stand-in just inside the live window and the sign threshold")
    values = parameters("sweep_inside")
    assert 0 < values["low1"] - LIVE_VBG1[0] < 0.02 * LIVE_VBG1[0]
    assert 0 < LIVE_VBG1[1] - values["high1"] < 0.02 * LIVE_VBG1[1]
    assert 0 < values["low2"] - LIVE_VBG2[0] < 0.02 * LIVE_VBG2[0]
    assert 0 < LIVE_VBG2[1] - values["high2"] < 0.02 * LIVE_VBG2[1]
    assert 0 < LIVE_IDD_A - values["high_idd"] < 0.02 * LIVE_IDD_A

    # Keep every odd point off both ends, where the signs are read
    temps = refpair.SWEEP_TEMPS
    for name in ("low1_temp", "high1_temp", "low2_temp", "high2_temp", "high_idd_temp"):
        assert values[name] in temps[1:-1], name

    # Raise VBG2 and VBG1 - VBG2 end to end by just over the drift limit
    for rise in (values["rise2"], values["rise1"] - values["rise2"]):
        assert SWEEP_DRIFT_V < rise < 1.5 * SWEEP_DRIFT_V


def test_sweep_just_inside_every_limit_gives_figures(bench):
    print("sweep a stand-in just inside the drift, live and sign limits")
    result = bench("sweep_inside")
    text = log_text(result)
    assert SWEEP_REFUSAL not in text and LEVEL_REFUSAL not in text
    for name in SWEEP_FIGURES:
        assert name in result.figures, name
    assert result["vbg2_tc_ppm"] > 0 and result["dv_tc_ppm"] > 0


@pytest.mark.parametrize("case, level, other", [
    ("sweep_level_ends", "VBG2 ends within", "VBG1 - VBG2 ends within"),
    ("sweep_level_dv", "VBG1 - VBG2 ends within", "VBG2 ends within"),
])
def test_sweep_with_level_ends_gives_no_figure(bench, case, level, other):
    print(f"sweep {case}, whose sign is undecided")
    result = bench(case)
    assert not set(SWEEP_FIGURES) & set(result.figures)
    text = log_text(result)
    assert LEVEL_REFUSAL in text
    assert f"tcsweep: {level} 20 uV of its start" in text
    assert f"tcsweep: {other}" not in text
    assert SWEEP_REFUSAL not in text


def test_sweep_level_cases_are_what_they_claim():
    print("check the ends of the two level stand-ins")

    # Bow VBG2 to the same value at both ends, with VBG1 - VBG2 sloped
    values = parameters("sweep_level_ends")
    assert values["centre"] == (refpair.SWEEP_TEMPS[0] + refpair.SWEEP_TEMPS[-1]) / 2
    assert values["a"] != 0

    # Raise VBG1 - VBG2 by just under the drift limit, with VBG2 sloped
    values = parameters("sweep_level_dv")
    span = refpair.SWEEP_TEMPS[-1] - refpair.SWEEP_TEMPS[0]
    assert 0.5 * SWEEP_DRIFT_V < values["dv_rise"] < SWEEP_DRIFT_V
    assert values["slope"] * span > 100 * SWEEP_DRIFT_V


def test_sweep_refuses_a_ringing_reference(bench):
    print("sweep a stand-in whose VBG1 rings by 1 mV at 100 kHz")
    result = bench("sweep_ringing")
    assert "vbg1_tc_ppm" not in result.figures


# Check the ramps by hand

def drive_edges(values, ramp, channel):
    """Times in us at which a channel's drive leaves zero and reaches full value."""
    supply = values["supply"]
    knee = min(values["knee" + channel], supply)
    return ramp * values["threshold"] / supply, ramp * knee / supply


def ramp_end_error(tau, rise):
    """Error of an RC that follows a drive rising for rise us, when the drive is full."""
    return tau / rise * (1 - math.exp(-rise / tau))


def channel_error(values, name, channel, time):
    """Relative error of one output at time us, leaving out the lift of VBG1."""
    tau = values["tau" + channel] * 1e6
    start, full = drive_edges(values, RAMPS_US[name], channel)
    if time <= start:
        share = 0.0
    elif time <= full:
        elapsed = time - start
        share = (elapsed - tau * (1 - math.exp(-elapsed / tau))) / (full - start)
    else:
        share = 1 - ramp_end_error(tau, full - start) * math.exp(-(time - full) / tau)
    return 1 - (1 - values["lag" + channel]) * share


def channel_settle(values, name, channel):
    ramp = RAMPS_US[name]
    tau = values["tau" + channel] * 1e6
    lag = values["lag" + channel]
    start, full = drive_edges(values, ramp, channel)
    error = (1 - lag) * ramp_end_error(tau, full - start)
    if lag + error <= BAND:
        return 0.0
    return max(full + tau * math.log(error / (BAND - lag)) - ramp, 0.0)


def smooth_settle(values, name):
    return max(channel_settle(values, name, channel) for channel in ("1", "2"))


def glitch_settle(values, name):
    end_us = (values["pulse_start"] + values["pulse_width"]) * 1e6
    tau = values["tau1"] * 1e6
    lift = values["glitch"] * (1 - math.exp(-values["pulse_width"] * 1e6 / tau))
    return end_us + tau * math.log(lift / BAND) - RAMPS_US[name]


def hand_settle(values, name):
    settle = smooth_settle(values, name)
    if values["glitch"]:
        settle = max(settle, glitch_settle(values, name))
    return settle


def channel_entry(values, name, channel):
    """First time in us at which one output comes within the band, by bisection."""
    early, late = 0.0, RAMPS_US[name] + 1000.0
    assert channel_error(values, name, channel, late) < BAND
    for _ in range(60):
        middle = (early + late) / 2
        if channel_error(values, name, channel, middle) <= BAND:
            late = middle
        else:
            early = middle
    return late


def supply_at(values, name, time):
    return values["supply"] * min(time / RAMPS_US[name], 1.0)


def hand_ready(values, name):
    entry = max(channel_entry(values, name, channel) for channel in ("1", "2"))
    return supply_at(values, name, entry)


@pytest.mark.parametrize("case", ["ramp_vbg1_slower", "ramp_vbg2_slower", "ramp_inside",
                                  "ramp_inside_high", "ramp_ready_vbg1_later",
                                  "ramp_ready_vbg2_later"])
def test_ramp_matches_hand_calculation(bench, case):
    print(f"compare the settling of {case} with the hand calculation")
    values = parameters(case)
    result = bench(case)
    assert result["final1"] == pytest.approx(values["full1"], rel=1e-6)
    assert result["final2"] == pytest.approx(values["full2"], rel=1e-6)
    for name in RAMPS_US:
        expected = hand_settle(values, name)
        print(f"  {name}: bench {result.figures.get(f'settle_{name}_us')} us, "
              f"hand {expected:.3f} us")
        assert result[f"settle_{name}_us"] == pytest.approx(expected, abs=GRID_US), name


@pytest.mark.parametrize("case", ["ramp_vbg1_slower", "ramp_vbg2_slower", "ramp_inside",
                                  "ramp_inside_high", "ramp_ready_vbg1_later",
                                  "ramp_ready_vbg2_later"])
def test_ramp_ready_supply_matches_hand_calculation(bench, case):
    print(f"compare the ready supply of {case} with the hand calculation")
    values = parameters(case)
    result = bench(case)
    for name in RAMPS_US:
        expected = hand_ready(values, name)
        print(f"  {name}: bench {result.figures.get(f'ready_vdd_{name}')} V, "
              f"hand {expected:.4f} V")
        assert result[f"ready_vdd_{name}"] == pytest.approx(expected, abs=READY_TOLERANCE_V), name
    assert (result["ready_vdd_slow"] > READY_MAX_V) == (hand_ready(values, "slow") > READY_MAX_V)


def test_ramp_hand_cases_are_what_they_claim():
    print("check the ramp stand-ins by hand")

    # Let the slower output set each figure, in both orders
    first = parameters("ramp_vbg1_slower")
    second = parameters("ramp_vbg2_slower")
    for values, slower, faster in ((first, "1", "2"), (second, "2", "1")):
        gap = channel_settle(values, "fast", slower) - channel_settle(values, "fast", faster)
        assert gap > 10 * GRID_US

    # Settle after the slow ramp in one case and before its end in the other
    assert hand_settle(first, "slow") > 10 * GRID_US
    assert hand_settle(second, "slow") == 0.0
    assert hand_settle(second, "fast") > 10 * GRID_US

    # Keep the inside cases under the band, the current and both sides of the live window
    low = parameters("ramp_inside")
    high = parameters("ramp_inside_high")
    for values in (low, high):
        assert 0.8 * BAND < values["lag1"] < BAND and 0.8 * BAND < values["lag2"] < BAND
        assert 0.98 * LIVE_IDD_A < values["idd"] < LIVE_IDD_A
    assert LIVE_VBG1[0] < low["full1"] < 1.02 * LIVE_VBG1[0]
    assert LIVE_VBG2[0] < low["full2"] < 1.02 * LIVE_VBG2[0]
    assert 0.98 * LIVE_VBG1[1] < high["full1"] < LIVE_VBG1[1]
    assert 0.98 * LIVE_VBG2[1] < high["full2"] < LIVE_VBG2[1]


def test_ramp_ready_cases_are_what_they_claim():
    print("check the ready-supply stand-ins by hand")

    # Let the later output set the ready supply, in both orders, either side of the row
    for case, later, earlier, side in (("ramp_ready_vbg1_later", "1", "2", 1),
                                       ("ramp_ready_vbg2_later", "2", "1", -1)):
        values = parameters(case)
        late = supply_at(values, "slow", channel_entry(values, "slow", later))
        early = supply_at(values, "slow", channel_entry(values, "slow", earlier))
        print(f"  {case}: VBG{later} ready at {late:.4f} V, VBG{earlier} at {early:.4f} V")
        assert late - early > 100 * READY_TOLERANCE_V
        assert 2 * READY_TOLERANCE_V < side * (late - READY_MAX_V) < 0.01 * READY_MAX_V

    # Lift VBG1 out of the band again after the first entry and before the slow ramp ends
    values = parameters("ramp_ready_vbg2_later")
    entry = max(channel_entry(values, "slow", channel) for channel in ("1", "2"))
    assert entry < values["pulse_start"] * 1e6
    assert glitch_settle(values, "slow") < 0


def test_ramp_ready_supply_takes_the_first_fall_into_the_band(bench):
    print("read the ready supply of a stand-in whose VBG1 leaves the band again on the slow ramp")
    values = parameters("ramp_ready_vbg2_later")
    result = bench("ramp_ready_vbg2_later")
    first = hand_ready(values, "slow")
    last = supply_at(values, "slow", glitch_settle(values, "slow") + RAMPS_US["slow"])
    print(f"  bench {result.figures.get('ready_vdd_slow')} V, first fall {first:.4f} V, "
          f"last fall {last:.4f} V")
    assert last - first > 0.1
    assert result["ready_vdd_slow"] == pytest.approx(first, abs=READY_TOLERANCE_V)


def test_ramp_takes_the_last_fall_through_the_band(bench):
    print("settle a stand-in whose VBG1 leaves the band again after both ramps")
    values = parameters("ramp_glitch")
    result = bench("ramp_glitch")
    for name in RAMPS_US:
        expected = hand_settle(values, name)
        first_fall = smooth_settle(values, name)
        print(f"  {name}: bench {result.figures.get(f'settle_{name}_us')} us, "
              f"hand {expected:.3f} us, first fall {first_fall:.3f} us")
        assert abs(expected - first_fall) > 20 * GRID_US
        assert result[f"settle_{name}_us"] == pytest.approx(expected, abs=GRID_US), name


# Refuse ramps off a live DC point

@pytest.mark.parametrize("case", ["ramp_off_vbg1", "ramp_off_vbg2"])
def test_ramp_ending_off_its_dc_point_gives_no_figure(bench, case):
    print(f"settle {case}, which ends 2 % off its DC point")
    values = parameters(case)
    assert max(values["lag1"], values["lag2"]) == pytest.approx(2 * BAND)
    result = bench(case)
    assert result["final1"] == pytest.approx(values["full1"], rel=1e-6)
    assert result["final2"] == pytest.approx(values["full2"], rel=1e-6)
    assert not set(SETTLE_FIGURES + READY_FIGURES) & set(result.figures)
    text = log_text(result)
    for name in RAMPS_US:
        assert f"rampup: {name} ramp ends off its DC point" in text


def test_ramp_just_past_the_band_gives_no_figure(bench):
    print("settle ramp_past_vbg1, which ends 1.02 % off its DC point")
    assert parameters("ramp_past_vbg1")["lag1"] == pytest.approx(1.02 * BAND)
    result = bench("ramp_past_vbg1")
    assert not set(SETTLE_FIGURES + READY_FIGURES) & set(result.figures)
    assert "rampup: slow ramp ends off its DC point" in log_text(result)


def test_ramp_just_inside_the_band_gives_figures(bench):
    print("settle ramp_within_vbg1, which ends 0.98 % off its DC point")
    assert parameters("ramp_within_vbg1")["lag1"] == pytest.approx(0.98 * BAND)
    result = bench("ramp_within_vbg1")
    assert set(SETTLE_FIGURES + READY_FIGURES) <= set(result.figures)


@pytest.mark.parametrize("text", [None, "garbled netlist\n.subckt refpair VDD\n"])
def test_ramp_on_a_missing_or_garbled_netlist_fails(kit, tmp_path, text):
    print(f"run the ramp bench on a {'missing' if text is None else 'garbled'} netlist")
    netlist = tmp_path / "refpair.spice"
    if text is not None:
        netlist.write_text(text)
    deck = without_models(refpair.rampup_deck(kit, netlist, CORNER, VDD, TEMP))
    with pytest.raises(sim.SimError):
        sim.run(deck, tmp_path / "run", required=SETTLE_FIGURES)


def dc_reasons(text):
    return [line for line in text.splitlines()
            if line.startswith("rampup: ") and line.endswith(" at the DC point")]


@pytest.mark.parametrize("case, name, past, side, reason", [
    ("ramp_dead_vbg1", "full1", LIVE_VBG1[0], -1, "rampup: VBG1 is under 1.1 V at the DC point"),
    ("ramp_high_vbg1", "full1", LIVE_VBG1[1], 1, "rampup: VBG1 is over 1.35 V at the DC point"),
    ("ramp_dead_vbg2", "full2", LIVE_VBG2[0], -1, "rampup: VBG2 is under 0.55 V at the DC point"),
    ("ramp_high_vbg2", "full2", LIVE_VBG2[1], 1, "rampup: VBG2 is over 0.9 V at the DC point"),
    ("ramp_high_idd", "idd", LIVE_IDD_A, 1,
     "rampup: the steady copy draws over 50 uA at the DC point"),
])
def test_ramp_with_a_dead_dc_point_gives_no_figure(bench, case, name, past, side, reason):
    print(f"settle {case}, whose DC point is just outside the live window")
    values = parameters(case)
    assert 0 < side * (values[name] - past) < 0.02 * past
    result = bench(case)
    assert result["final1"] == pytest.approx(values["full1"], rel=1e-6)
    assert result["final2"] == pytest.approx(values["full2"], rel=1e-6)
    assert result["idd_ua"] == pytest.approx(values["idd"] * 1e6, abs=1e-6)
    assert not set(SETTLE_FIGURES + READY_FIGURES) & set(result.figures)
    text = log_text(result)
    assert DC_REFUSAL in text
    assert dc_reasons(text) == [reason]


def test_ramp_refuses_the_false_operating_point(bench):
    print("settle a stand-in at the point a plain .op found at tt, 3.3 V, 15 degC")
    values = parameters("ramp_false_op")
    assert (values["full1"], values["full2"], values["idd"]) == (3.035, 2.135, 125.6e-3)
    result = bench("ramp_false_op")
    print(f"  final1 {result.figures.get('final1')} V, final2 {result.figures.get('final2')} V, "
          f"idd {result.figures.get('idd_ua')} uA")
    assert result["idd_ua"] == pytest.approx(125.6e3, rel=1e-6)
    assert not set(SETTLE_FIGURES + READY_FIGURES) & set(result.figures)
    text = log_text(result)
    assert DC_REFUSAL in text
    assert dc_reasons(text) == ["rampup: VBG1 is over 1.35 V at the DC point",
                                "rampup: VBG2 is over 0.9 V at the DC point",
                                "rampup: the steady copy draws over 50 uA at the DC point"]


@pytest.mark.parametrize("case", ["ramp_inside", "ramp_inside_high"])
def test_ramp_just_inside_the_live_window_gives_figures(bench, case):
    print(f"settle {case}, whose DC point is just inside the live window")
    values = parameters(case)
    result = bench(case)
    assert result["idd_ua"] == pytest.approx(values["idd"] * 1e6, rel=1e-6)
    text = log_text(result)
    assert DC_REFUSAL not in text and not dc_reasons(text)
    for name in SETTLE_FIGURES + READY_FIGURES:
        assert name in result.figures, name


# Compare the ready supply with a slower ramp of the schematic

def slow_ramp_deck(kit, netlist):
    return f"""* refpair supply ramp of {SLOW_RAMP_US:g} us
.lib {kit.model_lib} {CORNER}
.include {netlist}
.temp {TEMP}
VDD vdd 0 pwl(0 0 {SLOW_RAMP_US:g}u {VDD})
Xdut vdd 0 vbg1 vbg2 pbias {refpair.NAME}
.control
set num_threads=1
tran {SLOW_STEP_US:g}u {SLOW_RAMP_US + SLOW_HOLD_US:g}u 0 {SLOW_STEP_US:g}u
wrdata ramp.txt v(vdd) v(vbg1) v(vbg2)
.endc
.end
"""


def read_ramp(path):
    """Supply, VBG1 and VBG2 of each time point that wrdata wrote."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        assert len(words) == 6, f"unread line {line!r}"
        numbers = [float(word) for word in words]
        assert numbers[0] == numbers[2] == numbers[4], f"unaligned line {line!r}"
        assert all(math.isfinite(number) for number in numbers), f"bad line {line!r}"
        rows.append((numbers[1], numbers[3], numbers[5]))
    assert len(rows) > SLOW_RAMP_US / SLOW_STEP_US, f"{path} holds {len(rows)} points"
    return rows


def first_ready(rows):
    """Supply at which both outputs first come within the band of their last values."""
    _, last1, last2 = rows[-1]
    previous = None
    for supply, vbg1, vbg2 in rows:
        error = max(abs(vbg1 / last1 - 1), abs(vbg2 / last2 - 1))
        if error <= BAND:
            assert previous is not None, "inside the band from the first point"
            before, was = previous
            return before + (supply - before) * (was - BAND) / (was - error)
        previous = (supply, error)
    raise AssertionError("never within the band")


def schematic_run(kit, folder, kind):
    netlist = folder / "refpair.spice"
    if kind == "bench":
        deck = refpair.rampup_deck(kit, netlist, CORNER, VDD, TEMP,
                                   ramps_us={"slow": RAMPS_US["slow"]})
        return sim.run(deck, folder / kind, required=("final1", "final2", "ready_vdd_slow"))
    result = sim.run(slow_ramp_deck(kit, netlist), folder / kind)
    return read_ramp(result.run_dir / "ramp.txt")


@pytest.fixture(scope="module")
def schematic_ramps(kit, pool, tmp_path_factory):
    folder = tmp_path_factory.mktemp("refpair_ramps")
    (folder / "refpair.spice").write_text(RefPair().schematic(kit))
    jobs = {kind: pool.submit(schematic_run, kit, folder, kind) for kind in ("bench", "slow")}
    return lambda kind: jobs[kind].result()


def test_ready_supply_matches_a_slower_ramp(schematic_ramps):
    # An upward .dc sweep of VDD lands on unphysical points (VBG2 above 7 kV, 65 mA) and
    # needs gmin stepping at every step, so a ramp ten times slower stands in for it.
    print(f"compare the ready supply of the bench with a {SLOW_RAMP_US:g} us ramp "
          f"at {CORNER}, {TEMP} degC")
    result = schematic_ramps("bench")
    rows = schematic_ramps("slow")
    _, last1, last2 = rows[-1]
    slow = first_ready(rows)
    print(f"  bench: final1 {result['final1']:.5f} V, final2 {result['final2']:.5f} V, "
          f"ready {result['ready_vdd_slow']:.4f} V")
    print(f"  slow ramp: VBG1 {last1:.5f} V, VBG2 {last2:.5f} V, ready {slow:.4f} V")
    assert last1 == pytest.approx(result["final1"], rel=1e-3)
    assert last2 == pytest.approx(result["final2"], rel=1e-3)
    assert result["ready_vdd_slow"] == pytest.approx(slow, rel=SLOW_AGREEMENT)


# Render the decks

@pytest.mark.parametrize("temps", [
    (-25, 75, 27),
    (27, -25, 75),
    (-25, 27, 27, 75),
    (-25, 25, 75),
    (-25, 27),
    (27,),
    (),
])
def test_sweep_deck_refuses_bad_temperatures(kit, temps):
    print(f"render the sweep at {temps}")
    with pytest.raises(ValueError, match="sweep temperatures"):
        refpair.tcsweep_deck(kit, CASES / "sweep_peak_falling.spice", CORNER, VDD, temps)


def test_sweep_deck_takes_three_rising_temperatures(kit):
    print("render the sweep at three temperatures")
    deck = refpair.tcsweep_deck(kit, CASES / "sweep_peak_falling.spice", CORNER, VDD,
                                (-25, 27, 75))
    assert "let swept1 = vector(3)" in deck
    assert "let vbg1_27 = swept1[1]" in deck
    assert "/100*1e6" in deck
    assert [line for line in deck.splitlines() if line.startswith("set temp")] == [
        "set temp = -25", "set temp = 27", "set temp = 75"]


# Load the sizing table

def sizing_text(table, name="vbg2"):
    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, float) and math.isnan(item):
            return "nan"
        if isinstance(item, float) and math.isinf(item):
            return "inf" if item > 0 else "-inf"
        if isinstance(item, str):
            return f'"{item}"'
        return repr(item)
    return f"[{name}]\n" + "".join(f"{key} = {value(item)}\n" for key, item in table.items())


def written_sizing(folder, **changes):
    table = tomllib.loads(refpair.SIZING.read_text())["vbg2"]
    for key, item in changes.items():
        if item is None:
            del table[key]
        else:
            table[key] = item
    path = folder / "sizing.toml"
    path.write_text(sizing_text(table))
    return path


def test_sizing_loads_the_committed_table():
    print("load the committed sizing")
    sizing = Sizing.load()
    table = tomllib.loads(refpair.SIZING.read_text())["vbg2"]
    assert sizing.qb_units == table["nb"]
    assert sizing.tap == table["tap"]
    assert sizing.r1 == table["r1_ohm"]


def test_sizing_refuses_a_missing_file(tmp_path):
    print("load a sizing that is not there")
    with pytest.raises(SizingError, match="cannot read"):
        Sizing.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, reason", [
    ("[vbg2\nnb = 1\n", "cannot read"),
    ("[vbg2]\nnb = = 1\n", "cannot read"),
    ("", "no \\[vbg2\\] table"),
    ("vbg2 = 1\n", "no \\[vbg2\\] table"),
    ("[sizing]\nnb = 1\n", "no \\[vbg2\\] table"),
])
def test_sizing_refuses_a_garbled_file(tmp_path, text, reason):
    print(f"load a garbled sizing {text!r}")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=reason):
        Sizing.load(path)


def test_sizing_refuses_undecodable_bytes(tmp_path):
    print("load a sizing that is not text")
    path = tmp_path / "sizing.toml"
    path.write_bytes(b"[vbg2]\nnb = \xff\n")
    with pytest.raises((SizingError, UnicodeDecodeError)):
        Sizing.load(path)


@pytest.mark.parametrize("key", ["nb", "ra_over_r1", "rb_over_r1", "rc_over_r1", "tap", "r1_ohm"])
def test_sizing_refuses_a_missing_key(tmp_path, key):
    print(f"load a sizing without {key}")
    with pytest.raises(SizingError, match=f"missing \\['{key}'\\]"):
        Sizing.load(written_sizing(tmp_path, **{key: None}))


def test_sizing_refuses_an_unknown_key(tmp_path):
    print("load a sizing with an extra key")
    with pytest.raises(SizingError, match="unknown \\['tap_ratio'\\]"):
        Sizing.load(written_sizing(tmp_path, tap_ratio=0.5))


@pytest.mark.parametrize("changes, name", [
    ({"tap": 0.0}, "tap"),
    ({"tap": 1.0}, "tap"),
    ({"tap": -0.1}, "tap"),
    ({"tap": 1.2}, "tap"),
    ({"tap": "0.78"}, "tap"),
    ({"nb": 0}, "qb_units"),
    ({"nb": -1}, "qb_units"),
    ({"nb": 1.5}, "qb_units"),
    ({"nb": 2.0}, "qb_units"),
    ({"nb": True}, "qb_units"),
    ({"nb": "1"}, "qb_units"),
    ({"r1_ohm": 0.0}, "r1"),
    ({"r1_ohm": -27224.308}, "r1"),
    ({"ra_over_r1": 0.0}, "ra_ratio"),
    ({"rb_over_r1": -4.4}, "rb_ratio"),
    ({"rc_over_r1": -339.35}, "rc_ratio"),
    ({"ra_over_r1": "9.57"}, "ra_ratio"),
    ({"rb_over_r1": False}, "rb_ratio"),
])
def test_sizing_refuses_a_bad_value(tmp_path, changes, name):
    print(f"load a sizing with {changes}")
    with pytest.raises(SizingError, match=name):
        Sizing.load(written_sizing(tmp_path, **changes))


@pytest.mark.parametrize("changes", [
    {"r1_ohm": math.nan},
    {"ra_over_r1": math.inf},
    {"rc_over_r1": math.nan},
])
def test_sizing_refuses_a_value_that_is_not_finite(tmp_path, changes):
    print(f"load a sizing with {changes}")
    with pytest.raises(SizingError):
        Sizing.load(written_sizing(tmp_path, **changes))


@pytest.mark.parametrize("changes", [
    {"tap": 0.001},
    {"tap": 0.999},
    {"nb": 2},
    {"ra_over_r1": 0.001},
])
def test_sizing_takes_values_just_inside(tmp_path, changes):
    print(f"load a sizing with {changes}")
    sizing = Sizing.load(written_sizing(tmp_path, **changes))
    fields = {key: name for name, key in refpair.SOLVER_KEYS.items()}
    for key, item in changes.items():
        assert getattr(sizing, fields[key]) == item


# Read the schematic

def device_lines(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            assert words[0] not in found, f"{words[0]} twice"
            found[words[0]] = (nodes[:-1], nodes[-1], params)
    return found


def test_schematic_uses_only_spec_devices(kit):
    print("render the reference pair schematic")
    sizing = Sizing.load()
    text = RefPair(sizing).schematic(kit)
    lines = [line for line in text.splitlines() if line.strip()]

    # Check the ports and the body
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    assert subckt == [".subckt refpair VDD VSS VBG1 VBG2 pbias"]
    assert lines[-1] == ".ends refpair"
    for line in lines:
        assert line[0].upper() not in IDEAL_LEADS, f"ideal element {line!r}"
        assert line[0] in "*X" or line.lower().startswith((".subckt", ".ends")), line
    assert not re.search(r"(?i)\bm\s*=", text)

    # Check every device against the specification
    devices = device_lines(text)
    assert devices
    for name, (nodes, model, params) in devices.items():
        assert model in SPEC_DEVICES, f"{name} uses {model}"
        assert len(nodes) == SPEC_DEVICES[model], f"{name} has {len(nodes)} pins"

    # Count the PTAT core units by their emitters
    emitters = [nodes[2] for nodes, model, _ in devices.values() if model == PNP]
    assert emitters.count("E1") == 1
    assert emitters.count("E2") == 8
    assert devices["XQ1"][0] == ["VSS", "VSS", "E1"]

    # Give back each sized resistor from the lengths of its units
    notes = tomllib.loads(refpair.SIZING.read_text())["vbg2"]
    card = xhigh_card(kit)
    units = {name: entry for name, entry in devices.items() if entry[1] in RESISTOR_WIDTHS}
    strings = {}
    for name, (nodes, model, params) in units.items():
        string = re.fullmatch(r"(X\w+?)_\d+", name)
        assert string and string.group(1) in RESISTOR_NOTES, name
        note, width = RESISTOR_NOTES[string.group(1)]
        assert RESISTOR_WIDTHS[model] == width, f"{name} is {model}"
        assert nodes[2] == "VSS"
        length = float(params["l"])
        totals = strings.setdefault(string.group(1), [0.0, 0.0, 0])
        totals[0] += kit.xhigh.ohms(width, length)
        totals[1] += card.unit_ohms(length, width)
        totals[2] += 1
    assert sorted(strings) == sorted(RESISTOR_NOTES)
    for name, (ohms, by_card, count) in strings.items():
        note = RESISTOR_NOTES[name][0]
        print(f"  {name}: {count} units give {ohms:.1f} ohm, {by_card:.1f} ohm by the card, "
              f"sized {notes[note]} ohm")
        assert count == refpair.RESISTOR_UNITS[name[1:]], name
        if name in ("XRc1", "XRc2"):
            continue
        assert ohms == pytest.approx(notes[note], rel=1e-4), name
        assert by_card == pytest.approx(notes[note], rel=1e-4), name

    # Hold the divider to its total and its tap, which the unit counts set
    divider = strings["XRc1"][0] + strings["XRc2"][0]
    assert divider == pytest.approx(notes["rc1_ohm"] + notes["rc2_ohm"], rel=1e-4)
    assert strings["XRc2"][0] / divider == pytest.approx(notes["tap"], abs=1e-4)


# Run the ramp bench on the schematic without its start-up

def test_ramp_gives_no_figure_without_the_start_up(kit, tmp_path):
    print("render refpair, remove its start-up and run the ramp bench at tt, 27 degC")
    folder = tmp_path / "netlist"
    folder.mkdir()
    netlist = folder / "refpair.spice"
    netlist.write_text(RefPair().schematic(kit))
    apply_plant(folder, CASES / "startup_removed.patch")
    names = [line.split()[0] for line in netlist.read_text().splitlines() if line.startswith("X")]
    assert "XMW" not in names and "XMS" not in names and "XMKC_0" in names
    deck = refpair.rampup_deck(kit, netlist, corner=CORNER, vdd=VDD, temp=TEMP)
    result = sim.run(deck, tmp_path / "run", required=("final1", "final2"))
    text = result.log.read_text()
    print(f"  final1 {result['final1']:.4f} V, final2 {result['final2']:.4f} V")
    assert not any(name in result.figures for name in SETTLE_FIGURES)
    assert "ramp ends off its DC point" in text or DC_REFUSAL in text
