# Loop gain bench of A2

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from belcell import kit as kits
from belcell.blocks import loop as shared
from belcell.blocks.vfc import a2_loop as loop
from belcell.blocks.vfc.input_stage import InputStage
from plants import stand_in_parameters

CASES = Path(__file__).parent / "cases" / "a2_loop"
REFPAIR = CASES / "standin_refpair.spice"
STANDINS = ("loop_comfortable", "loop_margin_under", "loop_margin_over", "dc_dead")

# Take the check's limits apart from the code
MIN_PHASE_MARGIN = 60.0
LIVE_OFFSET_V = 0.02
HAND_TOLERANCE = 0.3
WIRING_FARAD = 100e-15

# Tolerances of the bench against the hand calculation
UNITY_REL = 0.002
PHASE_DEG = 0.05


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


def measure(kit, case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{case}.spice"
    netlist.write_text(loop.break_loop((CASES / f"{case}.spice").read_text()))
    result = loop.measure(kit, REFPAIR, netlist, folder / "run", loop.Point("tt", 27, 0.2))
    print(f"  {case}: {result.loop or result.refusal}")
    return result


@pytest.fixture(scope="module")
def bench(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("a2_loop")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {case: pool.submit(measure, kit, case, folder / case) for case in STANDINS}
        results = {case: job.result() for case, job in jobs.items()}
    return results


# Work out the stand-ins by hand

def hand_margins(values):
    capacitance = values["co"] + values["cg"] + WIRING_FARAD
    poles = [values["f1"], values["f2"], 1 / (2 * math.pi * values["ro"] * capacitance)]

    def gain(frequency):
        value = complex(values["gain"])
        for pole in poles:
            value /= complex(1, frequency / pole)
        return value

    low, high = 1e-3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    phase = sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    return unity, 180 - phase


@pytest.mark.parametrize("case", ("loop_comfortable", "loop_margin_under", "loop_margin_over"))
def test_standin_matches_hand_calculation(bench, case):
    unity, phase_margin = hand_margins(stand_in_parameters(CASES / f"{case}.spice"))
    result = bench[case]
    print(f"{case}: bench {result.loop}, hand {unity:.1f} Hz {phase_margin:.3f} deg")
    assert result.refusal is None, result.refusal
    assert result.loop.unity_hz == pytest.approx(unity, rel=UNITY_REL)
    assert result.loop.phase_margin == pytest.approx(phase_margin, abs=PHASE_DEG)


def test_hand_tolerances_catch_a_factor_of_two():
    values = stand_in_parameters(CASES / "loop_comfortable.spice")
    unity, phase_margin = hand_margins(values)
    doubled = hand_margins(dict(values, f2=2 * values["f2"], ro=values["ro"] / 2))
    assert abs(doubled[0] / unity - 1) > 10 * UNITY_REL
    assert abs(doubled[1] - phase_margin) > 10 * PHASE_DEG


@pytest.mark.parametrize("case, passed", [("loop_margin_under", False), ("loop_margin_over", True)])
def test_phase_margin_limit(bench, case, passed):
    expected = hand_margins(stand_in_parameters(CASES / f"{case}.spice"))[1]
    print(f"{case}: {expected:.2f} deg by hand")
    assert 0.2 < abs(expected - MIN_PHASE_MARGIN) < 0.5
    assert bench[case].passed == passed


def test_dead_dc_point_is_refused(bench):
    result = bench["dc_dead"]
    print(f"dc_dead: {result.refusal}")
    assert not result.passed and result.loop is None
    assert "not live" in result.refusal and "from vmid" in result.refusal


# Judge the DC point

def figures(offset=0.0, vbg1=1.2, vbg2=0.7):
    found = {}
    for copy in loop.COPIES:
        found.update({f"vbg1_{copy}": vbg1, f"vbg2_{copy}": vbg2, f"offset_{copy}": offset,
                      f"idd_{copy}": 20e-6})
    return found


@pytest.mark.parametrize("offset", (LIVE_OFFSET_V * 1.01, -LIVE_OFFSET_V * 1.01))
def test_offset_just_past_the_live_window_is_refused(offset):
    assert loop.live_reasons(figures(offset=offset))
    assert not loop.live_reasons(figures(offset=offset / 1.02))


@pytest.mark.parametrize("changed", ({"vbg1": 1.09}, {"vbg1": 1.36}, {"vbg2": 0.54}, {"vbg2": 0.91}))
def test_references_outside_their_window_are_refused(changed):
    reasons = loop.live_reasons(figures(**changed))
    assert len(reasons) == len(loop.COPIES)


def test_missing_dc_figure_fails():
    partial = figures()
    del partial["offset_current"]
    with pytest.raises(KeyError):
        loop.live_reasons(partial)


# Estimate the unity-gain frequency by hand

def hand_figures(**changes):
    values = dict(pair_gm_0_0=1e-6, pair_gds_0_0=0.0, pair_gmbs_0_0=0.0,
                  pair_gm_1_0=1e-6, pair_gds_1_0=0.0, pair_gmbs_1_0=0.0,
                  gm_stage_0=20e-6, gmbs_stage_0=5e-6,
                  id_stage_0=2e-6, v_source_stage=0.1, id_pass_0=1.5e-6, id_pass_1=0.5e-6,
                  v_a=0.4, cc_farad=10e-12)
    values.update(changes)
    return values


def test_hand_estimate_against_a_hand_calculation():
    # R2 = 0.1/2u = 50 k, gm2' = 20u/(1 + 25u 50k) = 8.89 uS, Rvi = 0.4/2u = 200 k, the pass
    # device carries the master's 2 uA, gain = 8.89u * 200k = 1.778,
    # ugf = 2u * 1.778/(2 pi 10p) = 56.59 kHz
    hand = loop.hand_estimate(hand_figures(), 56.59e3)
    print(hand)
    assert hand["stage_ohm"] == pytest.approx(50e3)
    assert hand["replica_ohm"] == pytest.approx(200e3)
    assert hand["estimate_hz"] == pytest.approx(56.59e3, rel=1e-3)
    assert hand["ratio"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("change", ({"gm_stage_0": 0.0}, {"id_stage_0": -1e-6}))
def test_hand_estimate_refuses_a_dead_device(change):
    with pytest.raises(shared.LoopError):
        loop.hand_estimate(hand_figures(**change), 50e3)


def test_hand_estimate_refuses_missing_figures():
    values = hand_figures()
    del values["gmbs_stage_0"]
    with pytest.raises(shared.LoopError, match="gmbs_stage"):
        loop.hand_estimate(values, 50e3)


@pytest.mark.parametrize("ratio, agrees", [(1 + HAND_TOLERANCE * 1.01, False),
                                           (1 - HAND_TOLERANCE * 1.01, False),
                                           (1 + HAND_TOLERANCE * 0.99, True),
                                           (1 - HAND_TOLERANCE * 0.99, True)])
def test_hand_agreement_limit(ratio, agrees):
    assert (loop.hand_reason({"ratio": ratio}) is None) == agrees
    assert loop.hand_reason(None) is not None


# Solve a chain of series devices

def test_chain_of_one_is_its_own_gm():
    assert loop.chain_gm([(3e-6, 1e-7, 5e-7)]) == pytest.approx(3e-6)


def test_chain_of_two_against_a_hand_calculation():
    # Source end gm 4, gds 20; drain end gm 10, gds 1, gmbs 2 (uS):
    # vx = (10 - 4)/(10 + 2 + 1 + 20) = 6/33, gm = 4 + 20 * 6/33 = 7.6364 uS
    found = loop.chain_gm([(4e-6, 20e-6, 0.0), (10e-6, 1e-6, 2e-6)])
    assert found == pytest.approx(7.6364e-6, rel=1e-4)
    # The same devices the other way round give another figure, so the order is read
    assert abs(loop.chain_gm([(10e-6, 1e-6, 2e-6), (4e-6, 20e-6, 0.0)]) - found) > 0.5e-6


def test_chain_of_none_fails():
    with pytest.raises(shared.LoopError):
        loop.chain_gm([])


def test_chains_follow_the_netlist(kit):
    devices = shared.instances(InputStage().schematic(kit).splitlines())
    found = loop.chains(devices, "MB", "O2", "T")
    assert len(found) == 12 and {len(chain) for chain in found} == {2}
    assert all(devices[chain[0]][0][2] == "T" and devices[chain[-1]][0][0] == "O2"
               for chain in found)


def test_chains_refuse_a_broken_finger():
    devices = {"XMB_0": (["O2", "A", "n1", "T"], "p"), "XMB_1": (["n2", "A", "T", "T"], "p")}
    with pytest.raises(shared.LoopError):
        loop.chains(devices, "MB", "O2", "T")


def test_pair_gm_refuses_a_missing_device():
    values = hand_figures(pair_gm_0_1=1e-6, pair_gds_0_1=0.0, pair_gmbs_0_1=0.0)
    del values["pair_gm_0_0"]
    with pytest.raises((shared.LoopError, KeyError)):
        loop.pair_gm(values)


# Pick the least margin

def test_least_margin_in_both_orders():
    low = loop.Result(loop.Point("ss", -25, 2.0), loop=shared.Margins(6e4, 61.0, 1e6, 9.0))
    high = loop.Result(loop.Point("tt", 27, 0.2), loop=shared.Margins(3e4, 75.0, 2e6, 7.0))
    for order in ((low, high), (high, low)):
        assert loop.least(order, "phase_margin") == (61.0, low)
        assert loop.least(order, "gain_margin_db") == (7.0, high)
    assert loop.least([loop.Result(loop.Point("tt", 27, 0.2))], "phase_margin") == (None, None)


# Break the loop and render the bench

def test_break_moves_every_pair_gate(kit):
    text = loop.break_loop(InputStage().schematic(kit))
    moved = [line for line in text.splitlines() if line.startswith("XMB_")]
    assert moved and all(line.split()[2] == loop.BROKEN_GATE for line in moved)
    assert f".subckt {loop.CELL} " in text and text.split(f".subckt {loop.CELL} ")[1].split(
        "\n")[0].endswith(" A AG")
    assert not any(line.startswith("XMA_") and " AG " in line for line in text.splitlines())


def test_break_refuses_a_cell_without_the_pair():
    text = (CASES / "loop_comfortable.spice").read_text().replace("XMB_", "XMQ_")
    with pytest.raises(shared.LoopError, match="no MB fingers"):
        loop.break_loop(text)


def test_deck_holds_both_copies_and_no_guess_on_o2(kit, tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(loop.break_loop(InputStage().schematic(kit)))
    deck = loop.loop_deck(kit, REFPAIR, netlist, loop.Point("ss", -25, 2.0), hand=True)
    for copy in loop.COPIES:
        assert f"Xref_{copy} " in deck and f"CA{copy} a_{copy} 0 100f" in deck
    assert ".temp -25" in deck and ".param vdd=3" in deck and "VINvoltage vin_voltage 0 2" in deck
    assert "O2)" not in deck
    assert "@c.xvoltage.xcc.c1[capacitance]" in deck


def test_points_cover_every_corner_temperature_and_input():
    full = loop.points()
    assert len(full) == 18 and len({point.name for point in full}) == 18
    assert {(point.corner, point.temp, point.vin) for point in loop.points(short=True)} == {
        (corner, temp, vin) for corner, temp in (("tt", 27), ("ss", -25), ("ff", 75))
        for vin in (0.2, 2.0)}
    assert loop.Point("ss", -25, 2.0).vdd == 3.0


def test_main_fails_on_a_missing_netlist(tmp_path, capsys):
    with pytest.raises(SystemExit):
        loop.main(["--refpair", str(tmp_path / "none.spice"), "--out", str(tmp_path)])
