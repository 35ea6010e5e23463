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
from plants import apply_plant

CASES = Path(__file__).parent / "cases" / "refpair"
CORNER = "tt"
VDD = 3.3
TEMP = 27

# Take the bench facts from the specification
SWEEP_RAMP_US = 1.0
SWEEP_END_US = 150.0
SWEEP_EARLY_US = 120.0
SWEEP_DRIFT_V = 20e-6
RAMPS_US = {"slow": 1000.0, "fast": 1.0}
BAND = 0.01
GRID_US = 0.5
NOMINAL = 27

SWEEP_FIGURES = ("vbg1_27", "vbg2_27", "dv_27", "vbg1_tc_ppm", "dv_tc_ppm", "vbg2_tc_ppm")
SETTLE_FIGURES = ("settle_slow_us", "settle_fast_us")
SWEEP_REFUSAL = "tcsweep: the core is not live and settled at every temperature"
DC_REFUSAL = "rampup: the DC point is not a live core"

SWEEP_CASES = ("sweep_peak_falling", "sweep_dip_rising", "sweep_dead_vbg1", "sweep_dead_vbg2",
               "sweep_unsettled_vbg1", "sweep_unsettled_vbg2", "sweep_inside", "sweep_level_ends",
               "sweep_ringing")
RAMP_CASES = ("ramp_vbg1_slower", "ramp_vbg2_slower", "ramp_glitch", "ramp_off_vbg1",
              "ramp_off_vbg2", "ramp_inside", "ramp_dead_vbg1", "ramp_dead_vbg2")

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
    """The .param values of a stand-in netlist."""
    values = {}
    for line in (CASES / f"{case}.spice").read_text().splitlines():
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                name, sign, value = word.partition("=")
                assert sign, f"{case}: unread parameter {word!r}"
                values[name] = float(value)
    assert values, f"{case}: no parameters"
    return values


def simulate(kit, case, folder):
    netlist = CASES / f"{case}.spice"
    assert netlist.is_file(), f"no stand-in {netlist}"
    if case.startswith("sweep_"):
        deck = refpair.tcsweep_deck(kit, netlist, CORNER, VDD)
    else:
        deck = refpair.rampup_deck(kit, netlist, CORNER, VDD, TEMP)
    print(f"simulate {case}")
    result = sim.run(deck, folder / case)
    print(f"  {case}: {result.figures}")
    return result


@pytest.fixture(scope="module")
def bench(kit, tmp_path_factory):
    # Start every stand-in run at once, two at a time, so the tests only wait for them
    folder = tmp_path_factory.mktemp("refpair_benches")
    pool = ThreadPoolExecutor(max_workers=2)
    jobs = {case: pool.submit(simulate, kit, case, folder) for case in SWEEP_CASES + RAMP_CASES}
    yield lambda case: jobs[case].result()
    pool.shutdown(cancel_futures=True)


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


@pytest.mark.parametrize("case", ["sweep_dead_vbg1", "sweep_dead_vbg2",
                                  "sweep_unsettled_vbg1", "sweep_unsettled_vbg2"])
def test_sweep_refuses(bench, case):
    print(f"sweep {case}, which must give no coefficient")
    result = bench(case)
    assert not set(SWEEP_FIGURES) & set(result.figures)
    assert SWEEP_REFUSAL in log_text(result)


def test_sweep_just_inside_every_limit_gives_figures(bench):
    print("sweep a stand-in just inside the drift and live limits")
    result = bench("sweep_inside")
    assert SWEEP_REFUSAL not in log_text(result)
    for name in SWEEP_FIGURES:
        assert name in result.figures, name


def test_sweep_with_level_ends_gives_no_signed_figure(bench):
    print("sweep a stand-in whose VBG2 ends where it starts, so its sign is undecided")
    values = parameters("sweep_level_ends")
    assert values["centre"] == (refpair.SWEEP_TEMPS[0] + refpair.SWEEP_TEMPS[-1]) / 2
    with pytest.raises(sim.SimError, match="ngspice reported: .*divide"):
        bench("sweep_level_ends")


def test_sweep_refuses_a_ringing_reference(bench):
    print("sweep a stand-in whose VBG1 rings by 1 mV at 100 kHz")
    result = bench("sweep_ringing")
    assert "vbg1_tc_ppm" not in result.figures


# Check the ramps by hand

def ramp_end_error(tau, ramp, supply, threshold):
    """Error of an RC that follows the supply from the threshold up, at the ramp end."""
    rise = ramp * (supply - threshold) / supply
    return tau / rise * (1 - math.exp(-rise / tau))


def channel_settle(values, name, channel):
    tau = values["tau" + channel] * 1e6
    lag = values["lag" + channel]
    start = (1 - lag) * ramp_end_error(tau, RAMPS_US[name], values["supply"],
                                       values["threshold"])
    if lag + start <= BAND:
        return 0.0
    return tau * math.log(start / (BAND - lag))


def hand_settle(values, name):
    return max(channel_settle(values, name, channel) for channel in ("1", "2"))


def hand_glitch_settle(values, name):
    end_us = (values["pulse_start"] + values["pulse_width"]) * 1e6
    tau = values["tau1"] * 1e6
    lift = values["glitch"] * (1 - math.exp(-values["pulse_width"] * 1e6 / tau))
    return end_us + tau * math.log(lift / BAND) - RAMPS_US[name]


@pytest.mark.parametrize("case", ["ramp_vbg1_slower", "ramp_vbg2_slower", "ramp_inside"])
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

    # Keep the inside case under the band and over the live limits
    inside = parameters("ramp_inside")
    assert 0.8 * BAND < inside["lag1"] < BAND and 0.8 * BAND < inside["lag2"] < BAND
    assert 1.0 < inside["full1"] < 1.02 and 0.5 < inside["full2"] < 0.52


def test_ramp_takes_the_last_fall_through_the_band(bench):
    print("settle a stand-in whose VBG1 leaves the band again after both ramps")
    values = parameters("ramp_glitch")
    result = bench("ramp_glitch")
    for name in RAMPS_US:
        expected = hand_glitch_settle(values, name)
        first_fall = hand_settle(values, name)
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
    assert not set(SETTLE_FIGURES) & set(result.figures)
    text = log_text(result)
    for name in RAMPS_US:
        assert f"rampup: {name} ramp ends off its DC point" in text


@pytest.mark.parametrize("case, port, limit", [
    ("ramp_dead_vbg1", "full1", 1.0),
    ("ramp_dead_vbg2", "full2", 0.5),
])
def test_ramp_with_a_dead_dc_point_gives_no_figure(bench, case, port, limit):
    print(f"settle {case}, whose DC point is just under the live limit")
    values = parameters(case)
    assert 0.97 * limit < values[port] < limit
    result = bench(case)
    final = "final" + port[-1]
    assert result[final] == pytest.approx(values[port], rel=1e-6)
    assert not set(SETTLE_FIGURES) & set(result.figures)
    assert DC_REFUSAL in log_text(result)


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

    # Give back each sized resistor from its length
    notes = tomllib.loads(refpair.SIZING.read_text())["vbg2"]
    card = xhigh_card(kit)
    resistors = {name: entry for name, entry in devices.items() if entry[1] in RESISTOR_WIDTHS}
    assert sorted(resistors) == sorted(RESISTOR_NOTES)
    for name, (nodes, model, params) in resistors.items():
        note, width = RESISTOR_NOTES[name]
        assert RESISTOR_WIDTHS[model] == width, f"{name} is {model}"
        assert nodes[2] == "VSS"
        length = float(params["l"])
        ohms = kit.xhigh.ohms(width, length)
        by_card = card.unit_ohms(length, width)
        print(f"  {name}: l = {length} um gives {ohms:.1f} ohm, {by_card:.1f} ohm by the card, "
              f"sized {notes[note]} ohm")
        assert ohms == pytest.approx(notes[note], rel=1e-4), name
        assert by_card == pytest.approx(notes[note], rel=1e-4), name


# Run the ramp bench on the schematic without its start-up

def test_ramp_gives_no_figure_without_the_start_up(kit, tmp_path):
    print("render refpair, remove its start-up and run the ramp bench at tt, 27 degC")
    folder = tmp_path / "netlist"
    folder.mkdir()
    netlist = folder / "refpair.spice"
    netlist.write_text(RefPair().schematic(kit))
    apply_plant(folder, CASES / "startup_removed.patch")
    deck = refpair.rampup_deck(kit, netlist, corner=CORNER, vdd=VDD, temp=TEMP)
    result = sim.run(deck, tmp_path / "run", required=("final1", "final2"))
    text = result.log.read_text()
    print(f"  final1 {result['final1']:.4f} V, final2 {result['final2']:.4f} V")
    assert not any(name in result.figures for name in SETTLE_FIGURES)
    assert "ramp ends off its DC point" in text or DC_REFUSAL in text
