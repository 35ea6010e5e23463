# Reference pair start-up

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from belcell import kit as kits
from belcell import sim
from belcell.blocks import refpair
from belcell.blocks.refpair import RefPair
from plants import apply_plant, stand_in_parameters

CASES = Path(__file__).parent / "cases" / "startup"

# Take the bench facts from the specification
LIMIT_US = 100.0
BAND = 0.01
POINTS = {"tt": 3.3, "ss": 3.0, "ff": 3.6}
TEMPS = (-25, 27, 75)
NOMINAL = ("tt", 3.3, 27)

FIGURES = ("final1", "final2", "idd_ref", "held_vbg1", "held_vbg2", "held_k")
REFUSAL = "recover:"
DEAD = "recover: the DC point is not a live core"
ENDS_OFF = "recover: the held copy ends off its DC point"
NOT_HELD = "recover: the held copy starts on its DC point"

STAND_INS = ("recover_inside", "recover_past", "recover_never", "recover_not_held",
             "startup_not_asserted", "dead_vbg1_low", "dead_vbg1_high", "dead_vbg2_low",
             "dead_vbg2_high", "dead_idd")


class Miss(AssertionError):
    pass


def recovery(result, vdd):
    """Recovery time of a run in us, or Miss with the reason."""
    text = result.log.read_text(errors="replace")
    refusals = [line.strip() for line in text.splitlines() if line.strip().startswith(REFUSAL)]
    if refusals:
        raise Miss(refusals[0])
    missing = [name for name in FIGURES + ("recover_us",) if name not in result.figures]
    if missing:
        raise Miss(f"figures not printed: {', '.join(missing)} ({result.log})")

    # Ask for the start-up to be on while the core is dead
    if not result["held_k"] < vdd / 2:
        raise Miss(f"start-up not asserted in the held state: K is {result['held_k']:.3f} V "
                   f"at {vdd} V of supply")
    if not result["recover_us"] <= LIMIT_US:
        raise Miss(f"recovery takes {result['recover_us']:.2f} us, past {LIMIT_US:g} us")
    return result["recover_us"]


def parameters(case):
    return stand_in_parameters(CASES / f"{case}.spice")


def hand_recovery(values):
    """Later of the two exponential returns into the band, in us."""
    return max(values[f"tau{port}"] * 1e6 * math.log(values[f"gap{port}"] / BAND)
               for port in ("1", "2"))


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


@pytest.fixture(scope="module")
def netlist(kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("startup_netlist") / "refpair.spice"
    path.write_text(RefPair().schematic(kit))
    return path


def simulate(kit, netlist, folder, corner, vdd, temp):
    print(f"recover {netlist.name} at {corner} {vdd} V {temp} degC")
    result = sim.run(refpair.recover_deck(kit, netlist, corner, vdd, temp), folder)
    print(f"  {folder.name}: {result.figures}, {result.cpu_s:.1f} s CPU")
    return result


def planted_netlist(kit, folder):
    folder.mkdir()
    netlist = folder / "refpair.spice"
    netlist.write_text(RefPair().schematic(kit))
    apply_plant(folder, CASES / "sense_uncascoded.patch")
    return netlist


@pytest.fixture(scope="module")
def runs(kit, netlist, tmp_path_factory):
    # Start every run at once, two at a time, so the tests only wait for them
    folder = tmp_path_factory.mktemp("startup_runs")
    planted = planted_netlist(kit, folder / "planted")
    pool = ThreadPoolExecutor(max_workers=2)
    jobs = {}
    for corner, vdd in POINTS.items():
        for temp in TEMPS:
            jobs[corner, vdd, temp] = pool.submit(simulate, kit, netlist,
                                                  folder / f"{corner}_{temp}", corner, vdd, temp)
    jobs["planted"] = pool.submit(simulate, kit, planted, folder / "planted_run", *NOMINAL)
    for case in STAND_INS + ("misnamed",):
        jobs[case] = pool.submit(simulate, kit, CASES / f"{case}.spice", folder / case, *NOMINAL)
    yield lambda key: jobs[key].result()
    pool.shutdown(cancel_futures=True)
    spent = sum(job.result().cpu_s for job in jobs.values() if job.done() and not job.exception())
    print(f"\nstart-up runs: {spent:.1f} s of ngspice CPU")


# Recover the schematic from the dead state

@pytest.mark.parametrize("corner, vdd, temp", [
    (corner, vdd, temp) for corner, vdd in POINTS.items() for temp in TEMPS])
def test_schematic_recovers_from_the_held_state(runs, corner, vdd, temp):
    result = runs((corner, vdd, temp))
    print(f"recover refpair at {corner} {vdd} V {temp} degC: "
          f"K {result.figures.get('held_k')} V and VBG1 {result.figures.get('held_vbg1')} V "
          f"when released, {result.figures.get('recover_us')} us, {result.cpu_s:.1f} s CPU")
    assert recovery(result, vdd) <= LIMIT_US


def test_uncascoded_sense_leaves_the_start_up_off(runs):
    print("release refpair with the uncascoded sense copy put back, at tt 27 degC")
    result = runs("planted")
    print(f"  K {result['held_k']:.3f} V, VBG1 {result['held_vbg1']:.3f} V when released, "
          f"recovery {result.figures.get('recover_us')} us")
    with pytest.raises(Miss, match="start-up not asserted"):
        recovery(result, NOMINAL[1])


# Check the measurement on stand-ins

def test_stand_ins_are_what_they_claim():
    print("check the stand-ins by hand")
    inside = parameters("recover_inside")
    past = parameters("recover_past")
    for values in (inside, past):
        assert values["held_o1"] == refpair.HELD_O1
        assert values["pcas_drop"] == refpair.HELD_PCAS_DROP

    # Let the slower output set each figure, in both orders
    assert inside["tau1"] * math.log(inside["gap1"] / BAND) \
        > inside["tau2"] * math.log(inside["gap2"] / BAND) + 10e-6
    assert past["tau2"] * math.log(past["gap2"] / BAND) \
        > past["tau1"] * math.log(past["gap1"] / BAND) + 10e-6

    # Sit within 2 % of the limit on either side
    assert 0.98 * LIMIT_US < hand_recovery(inside) < LIMIT_US < hand_recovery(past) < 1.02 * LIMIT_US

    # Keep both inside the live window at its edges
    low1, high1 = refpair.LIVE_VBG1
    low2, high2 = refpair.LIVE_VBG2
    assert low1 < inside["full1"] < 1.01 * low1 and 0.99 * high1 < past["full1"] < high1
    assert low2 < inside["full2"] < 1.01 * low2 and 0.99 * high2 < past["full2"] < high2
    for values in (inside, past):
        assert 0.95 * refpair.LIVE_IDD_A < values["idd"] < refpair.LIVE_IDD_A
        assert 0.45 < values["kfrac"] < 0.5


@pytest.mark.parametrize("case", ["recover_inside", "recover_past"])
def test_recovery_matches_hand_calculation(runs, case):
    print(f"compare the recovery of {case} with the hand calculation")
    values = parameters(case)
    result = runs(case)
    expected = hand_recovery(values)
    print(f"  bench {result.figures.get('recover_us')} us, hand {expected:.3f} us")
    assert result["final1"] == pytest.approx(values["full1"], rel=1e-6)
    assert result["final2"] == pytest.approx(values["full2"], rel=1e-6)
    assert result["idd_ref"] == pytest.approx(values["idd"], rel=1e-4)
    assert result["held_k"] == pytest.approx(values["kfrac"] * NOMINAL[1], rel=1e-6)
    assert result["recover_us"] == pytest.approx(expected, abs=0.05)


def test_recovery_just_inside_the_limit_passes(runs):
    print("judge a stand-in that recovers just inside the limit")
    assert recovery(runs("recover_inside"), NOMINAL[1]) < LIMIT_US


def test_recovery_just_past_the_limit_fails(runs):
    print("judge a stand-in that recovers just past the limit")
    with pytest.raises(Miss, match="past 100 us"):
        recovery(runs("recover_past"), NOMINAL[1])


@pytest.mark.parametrize("case, reason", [
    ("recover_never", ENDS_OFF),
    ("recover_not_held", NOT_HELD),
    ("dead_vbg1_low", DEAD),
    ("dead_vbg1_high", DEAD),
    ("dead_vbg2_low", DEAD),
    ("dead_vbg2_high", DEAD),
    ("dead_idd", DEAD),
])
def test_recovery_refuses(runs, case, reason):
    print(f"judge {case}, which must give no recovery time")
    result = runs(case)
    assert "recover_us" not in result.figures
    with pytest.raises(Miss, match=reason):
        recovery(result, NOMINAL[1])


def test_recovery_fails_when_the_start_up_is_not_asserted(runs):
    print("judge a stand-in whose start-up gate sits just over half the supply")
    result = runs("startup_not_asserted")
    assert result["recover_us"] < LIMIT_US
    with pytest.raises(Miss, match="start-up not asserted"):
        recovery(result, NOMINAL[1])


def test_recovery_fails_on_missing_figures(runs, tmp_path):
    print("judge a run whose log holds no recovery time and no refusal")
    inside = runs("recover_inside")
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {inside[name]}\n" for name in FIGURES))
    result = sim.SimResult(figures=sim.parse_figures(log.read_text()), run_dir=tmp_path,
                           log=log, cpu_s=0.0, returncode=0)
    with pytest.raises(Miss, match="figures not printed: recover_us"):
        recovery(result, NOMINAL[1])
    log.write_text("")
    empty = sim.SimResult(figures={}, run_dir=tmp_path, log=log, cpu_s=0.0, returncode=0)
    with pytest.raises(Miss, match="figures not printed: final1"):
        recovery(empty, NOMINAL[1])


def test_recovery_fails_on_a_garbled_figure(tmp_path):
    print("read a log whose recovery time is not a number")
    with pytest.raises(sim.SimError, match="recover_us is not a number"):
        sim.parse_figures("final1 = 1.2\nrecover_us = 7.2e-6us\n")


def test_recovery_fails_when_the_deck_cannot_run(runs):
    print("run the bench on a stand-in whose subcircuit has the wrong name")
    with pytest.raises(sim.SimError, match="ngspice"):
        runs("misnamed")


@pytest.mark.parametrize("window", [0, -1.0, math.nan, math.inf, "300"])
def test_recover_deck_refuses_a_bad_window(kit, window):
    print(f"render the recovery bench with a window of {window!r}")
    with pytest.raises(ValueError, match="recovery window"):
        refpair.recover_deck(kit, CASES / "recover_inside.spice", *NOMINAL, window_us=window)
