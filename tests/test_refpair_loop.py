# Loop gain bench of A1

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from belcell import kit as kits
from belcell.blocks import loop as shared
from belcell.blocks import refpair_loop as loop
from belcell.blocks.refpair import RefPair
from plants import stand_in_parameters

CASES = Path(__file__).parent / "cases" / "loop"
POINT = ("tt", 3.3, 27)

# Take the check's limits apart from the code
MIN_PHASE_MARGIN = 60.0
LIVE_VBG1 = (1.1, 1.35)
LIVE_VBG2 = (0.55, 0.9)
LIVE_IDD_A = 50e-6
SUPPLIES = {"tt": 3.3, "ss": 3.0, "ff": 3.6}

# Tolerances of the bench against the hand calculation
UNITY_REL = 0.002
PHASE_DEG = 0.05
GAIN_DB = 0.05

STANDINS = ("loop_three_pole", "loop_loaded", "loop_margin_under", "loop_margin_over",
            "loop_no_crossing", "loop_two_pole", "dc_false_point", "ngspice_error")
HAND_CASES = ("loop_three_pole", "loop_loaded", "loop_margin_under", "loop_margin_over",
              "loop_two_pole")


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


def parameters(case):
    return stand_in_parameters(CASES / f"{case}.spice")


def measure(kit, text, folder, name, hand=False):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.spice"
    netlist.write_text(loop.break_loop(text))
    print(f"measure {name}")
    point = loop.measure_point(kit, netlist, folder / "run", name, *POINT, hand=hand)
    print(f"  {name}: {point.loop or point.refusal}")
    return point


@pytest.fixture(scope="module")
def bench(kit, tmp_path_factory):
    # Start every run at once, two at a time, so the tests only wait for them
    folder = tmp_path_factory.mktemp("refpair_loop")
    pool = ThreadPoolExecutor(max_workers=2)
    jobs = {case: pool.submit(measure, kit, (CASES / f"{case}.spice").read_text(),
                              folder / case, case) for case in STANDINS}
    jobs["refpair"] = pool.submit(measure, kit, RefPair().schematic(kit), folder / "refpair",
                                  "tt", True)
    yield lambda case: jobs[case].result()
    pool.shutdown(cancel_futures=True)


@pytest.fixture
def idle(bench):
    # Let the shared runs end first, so no more than two ngspice runs are ever up
    for case in (*STANDINS, "refpair"):
        bench(case)


# Work out the stand-ins by hand

def poles(values, loaded):
    """Pole frequencies of a stand-in loop, with or without the gate load on O1."""
    found = [values["f1"], values["f2"]]
    if "co" in values:
        capacitance = values["co"] + (values["cg"] if loaded else 0.0)
        found.append(1 / (2 * math.pi * values["ro"] * capacitance))
    return found


def hand_gain(frequency, gain, found):
    value = complex(gain)
    for pole in found:
        value /= complex(1, frequency / pole)
    return value


def hand_phase(frequency, found):
    return -sum(math.degrees(math.atan(frequency / pole)) for pole in found)


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def hand_margins(gain, found):
    unity = bisect(lambda f: abs(hand_gain(f, gain, found)) - 1, 1e-3, 1e12)
    phase_margin = 180 + hand_phase(unity, found)
    if len(found) < 3:
        return shared.Margins(unity, phase_margin)
    crossover = bisect(lambda f: hand_phase(f, found) + 180, 1e-3, 1e12)
    gain_margin = -20 * math.log10(abs(hand_gain(crossover, gain, found)))
    return shared.Margins(unity, phase_margin, crossover, gain_margin)


def assert_margins(measured, expected, label):
    print(f"  {label}: bench {measured}")
    print(f"  {label}: hand  {expected}")
    assert measured.unity_hz == pytest.approx(expected.unity_hz, rel=UNITY_REL)
    assert measured.phase_margin == pytest.approx(expected.phase_margin, abs=PHASE_DEG)
    if expected.crossover_hz is None:
        assert measured.crossover_hz is None and measured.gain_margin_db is None
    else:
        assert measured.crossover_hz == pytest.approx(expected.crossover_hz, rel=UNITY_REL)
        assert measured.gain_margin_db == pytest.approx(expected.gain_margin_db, abs=GAIN_DB)


# Compare the bench with the hand calculation

@pytest.mark.parametrize("case", HAND_CASES)
def test_standin_matches_hand_calculation(bench, case):
    print(f"compare the margins of {case} with the hand calculation")
    values = parameters(case)
    point = bench(case)
    assert point.refusal is None, point.refusal
    assert_margins(point.loop, hand_margins(values["gain"], poles(values, True)), "injection")
    assert_margins(point.probe, hand_margins(values["gain"], poles(values, False)), "break")


def test_hand_tolerances_catch_a_factor_of_two_and_a_sign():
    print("check that the tolerances tell a loop from one at twice the frequency")
    values = parameters("loop_three_pole")
    found = poles(values, True)
    expected = hand_margins(values["gain"], found)
    doubled = hand_margins(values["gain"], [2 * pole for pole in found])
    assert abs(doubled.unity_hz / expected.unity_hz - 1) > 100 * UNITY_REL
    assert abs(doubled.crossover_hz / expected.crossover_hz - 1) > 100 * UNITY_REL
    moved = hand_margins(values["gain"], found[:2] + [2 * found[2]])
    assert abs(moved.phase_margin - expected.phase_margin) > 10 * PHASE_DEG
    assert abs(moved.gain_margin_db - expected.gain_margin_db) > 10 * GAIN_DB

    # Refuse the same loop with its sign turned
    frequency = [10 ** (index / shared.PER_DECADE) for index in range(shared.sweep_rows())]
    gain = [-hand_gain(f, values["gain"], found) for f in frequency]
    with pytest.raises(shared.LoopError, match="not negative feedback"):
        shared.margins(frequency, gain)


def test_gate_load_separates_the_injection_from_the_break(bench):
    print("measure a loop whose gates carry twice O1's own capacitance")
    values = parameters("loop_loaded")
    loaded = hand_margins(values["gain"], poles(values, True))
    unloaded = hand_margins(values["gain"], poles(values, False))
    point = bench("loop_loaded")
    print(f"  phase margin: injection {point.loop.phase_margin:.2f}, break "
          f"{point.probe.phase_margin:.2f}, hand {loaded.phase_margin:.2f} loaded and "
          f"{unloaded.phase_margin:.2f} unloaded")
    assert unloaded.phase_margin - loaded.phase_margin > 50 * PHASE_DEG
    assert point.loop.phase_margin == pytest.approx(loaded.phase_margin, abs=PHASE_DEG)
    assert point.probe.phase_margin == pytest.approx(unloaded.phase_margin, abs=PHASE_DEG)


# Judge the phase margin limit

@pytest.mark.parametrize("case, passed", [("loop_margin_under", False), ("loop_margin_over", True)])
def test_phase_margin_limit(bench, case, passed):
    values = parameters(case)
    expected = hand_margins(values["gain"], poles(values, True)).phase_margin
    print(f"judge {case}, {expected:.2f} deg by hand")
    assert 0.2 < abs(expected - MIN_PHASE_MARGIN) < 0.5
    assert (expected >= MIN_PHASE_MARGIN) == passed
    point = bench(case)
    assert point.refusal is None
    assert point.passed == passed


def test_gain_that_never_crosses_one_gives_no_figure(bench):
    print("measure a loop with a gain of 0.5")
    point = bench("loop_no_crossing")
    assert point.loop is None and not point.passed
    assert "never crosses 1" in point.refusal


def test_phase_that_never_reaches_180_gives_no_gain_margin(bench):
    print("measure a two-pole loop")
    point = bench("loop_two_pole")
    assert point.passed
    assert point.loop.crossover_hz is None and point.loop.gain_margin_db is None


# Refuse a DC point that is not the live core

def test_false_dc_point_is_refused(bench):
    print("measure a stand-in on the false DC point of the issue")
    point = bench("dc_false_point")
    print(f"  {point.refusal}")
    assert point.loop is None and not point.passed
    assert point.refusal.startswith("the DC point is not the live core")
    for copy in loop.COPIES:
        assert f"{copy} copy: VBG1 3.035 V" in point.refusal
        assert f"{copy} copy: VBG2 2.135 V" in point.refusal
        assert f"{copy} copy: supply current 125600.0 uA" in point.refusal


def dc_figures(vbg1=1.2, vbg2=0.7, idd=14e-6):
    return {f"{name}_{copy}": value for copy in loop.COPIES
            for name, value in (("vbg1", vbg1), ("vbg2", vbg2), ("idd", idd))}


@pytest.mark.parametrize("changes", [
    {"vbg1": LIVE_VBG1[0]}, {"vbg1": LIVE_VBG1[1]}, {"vbg2": LIVE_VBG2[0]},
    {"vbg2": LIVE_VBG2[1]}, {"idd": 0.999 * LIVE_IDD_A},
])
def test_live_window_takes_a_point_at_its_edge(changes):
    print(f"judge a DC point at {changes}")
    assert loop.live_reasons(dc_figures(**changes)) == []


@pytest.mark.parametrize("changes, quantity", [
    ({"vbg1": 0.999 * LIVE_VBG1[0]}, "VBG1"),
    ({"vbg1": 1.001 * LIVE_VBG1[1]}, "VBG1"),
    ({"vbg2": 0.999 * LIVE_VBG2[0]}, "VBG2"),
    ({"vbg2": 1.001 * LIVE_VBG2[1]}, "VBG2"),
    ({"idd": LIVE_IDD_A}, "supply current"),
])
def test_live_window_refuses_a_point_just_past_its_edge(changes, quantity):
    print(f"judge a DC point at {changes}")
    reasons = loop.live_reasons(dc_figures(**changes))
    print(f"  {reasons}")
    assert len(reasons) == len(loop.COPIES)
    assert all(quantity in reason for reason in reasons)


def test_ngspice_error_gives_no_figure(bench):
    print("measure a stand-in that ngspice can't read")
    point = bench("ngspice_error")
    print(f"  {point.refusal}")
    assert point.loop is None and not point.passed
    assert point.refusal.startswith("ngspice")


def test_hand_estimate_on_a_netlist_without_its_devices_fails(kit, tmp_path):
    print("ask a stand-in for the hand estimate")
    point = measure(kit, (CASES / "loop_three_pole.spice").read_text(), tmp_path, "standin",
                    hand=True)
    assert not point.passed
    assert "the hand estimate needs" in point.refusal


# Read the table

@pytest.fixture
def table(bench, tmp_path):
    source = bench("loop_three_pole")
    assert source.refusal is None
    copy = tmp_path / shared.TABLE
    shutil.copy(source.run_dir / shared.TABLE, copy)
    return copy


def test_table_reads_the_whole_sweep(table):
    print("read the three-pole table")
    frequency, gain, probe = shared.read_table(table)
    assert len(frequency) == len(gain) == len(probe) == shared.sweep_rows()
    assert frequency[0] == pytest.approx(shared.START_HZ) and frequency[-1] == pytest.approx(shared.STOP_HZ)


def rewrite(table, edit):
    lines = table.read_text().splitlines()
    table.write_text("\n".join(edit(lines)) + "\n")


@pytest.mark.parametrize("edit, reason", [
    (lambda lines: [lines[0].replace("loop_re", "tian_re")] + lines[1:], "header"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: [], "header"),
    (lambda lines: lines[:5] + ["1.2e+00 garbled 0 0 0"] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:4])] + lines[6:], "4 columns"),
    (lambda lines: lines[:5] + [lines[5] + " 0"] + lines[6:], "6 columns"),
    (lambda lines: lines[:5] + [lines[5].split()[0] + " nan 0 0 0"] + lines[6:], "not finite"),
    (lambda lines: lines[:-1], "rows"),
    (lambda lines: lines + [lines[-1]], "rows"),
    (lambda lines: [lines[0], lines[2], lines[1]] + lines[3:], "do not rise"),
])
def test_table_refuses_garbled_output(table, edit, reason):
    print(f"read a garbled table, which must fail on its {reason}")
    rewrite(table, edit)
    with pytest.raises(shared.LoopError, match=reason):
        shared.read_table(table)


def test_table_refuses_a_missing_file(tmp_path):
    print("read a table that is not there")
    with pytest.raises(shared.LoopError, match="cannot read"):
        shared.read_table(tmp_path / shared.TABLE)


def test_table_refuses_undecodable_bytes(table):
    print("read a table that is not text")
    table.write_bytes(table.read_bytes()[:200] + b"\xff\xfe\n")
    with pytest.raises(shared.LoopError):
        shared.read_table(table)


# Refuse loops without a single gain crossing

def synthetic(gain):
    frequency = [10 ** (index / shared.PER_DECADE) for index in range(shared.sweep_rows())]
    return frequency, [gain(f) for f in frequency]


def test_margins_refuse_a_gain_that_rises_through_one_again():
    print("measure a loop whose gain comes back above 1 at 1 MHz")
    def resonance(f):
        damped = complex(0, f / (10 * 1e6))
        return damped / (1 - (f / 1e6) ** 2 + damped)

    frequency, gain = synthetic(lambda f: 100 / complex(1, f / 1e3) + 5 * resonance(f))
    with pytest.raises(shared.LoopError, match="rises through 1 again"):
        shared.margins(frequency, gain)


def test_margins_refuse_a_gain_that_stays_above_one():
    print("measure a loop whose gain is still above 1 at the end of the sweep")
    frequency, gain = synthetic(lambda f: 1e9 / complex(1, f / 1e3))
    with pytest.raises(shared.LoopError, match="stays above 1"):
        shared.margins(frequency, gain)


# Pick the worst point

def point(name, phase_margin, gain_margin):
    result = loop.LoopPoint(name, name, SUPPLIES[name], 27)
    result.loop = shared.Margins(1e5, phase_margin, 1e6 if gain_margin else None, gain_margin)
    return result


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_is_picked_in_both_orders(order):
    print(f"pick the least margins in the order {order}")
    margins = {"tt": (65.0, 17.0), "ss": (61.0, None), "ff": (63.0, 15.0)}
    points = [point(name, *margins[name]) for name in order]
    refused = loop.LoopPoint("tt", "tt", 3.3, 27, refusal="planted")
    least, at = loop.worst([refused, *points], "phase_margin")
    assert (least, at.name) == (61.0, "ss")
    least, at = loop.worst(points + [refused], "gain_margin_db")
    assert (least, at.name) == (15.0, "ff")


def test_worst_of_no_measured_point_is_none():
    print("pick the least margin of refused points")
    refused = loop.LoopPoint("tt", "tt", 3.3, 27, refusal="planted")
    assert loop.worst([refused], "phase_margin") == (None, None)


def test_main_fails_at_the_worst_supply(idle, tmp_path, capsys):
    print("run every point on a stand-in whose gain goes as 1/VDD")
    values = parameters("loop_supply_scaled")
    expected = {name: hand_margins(values["gain"] * 3.3 / vdd, poles(values, True))
                for name, vdd in SUPPLIES.items()}
    assert expected["ss"].phase_margin < MIN_PHASE_MARGIN
    assert min(expected["tt"].phase_margin, expected["ff"].phase_margin) > MIN_PHASE_MARGIN
    code = loop.main(["--netlist", str(CASES / "loop_supply_scaled.spice"),
                      "--out", str(tmp_path), "--no-hand"])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert f"least phase margin {expected['ss'].phase_margin:.1f} deg at ss" in output
    assert f"least gain margin {expected['ss'].gain_margin_db:.1f} dB at ss" in output
    assert re.findall(r"loop: FAIL at (\w+)", output) == ["ss"]


def test_main_passes_a_loop_without_phase_crossover(idle, tmp_path, capsys):
    print("run tt on the two-pole stand-in")
    code = loop.main(["--netlist", str(CASES / "loop_two_pole.spice"),
                      "--out", str(tmp_path), "--no-hand", "--point", "tt"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "tt: the phase stays above -180 deg up to 1000 MHz" in output
    assert "least gain margin" not in output


def test_main_fails_on_a_netlist_it_cannot_break(tmp_path, capsys):
    print("run the bench on a netlist without MN3")
    code = loop.main(["--netlist", str(CASES / "break_no_mn3.spice"), "--out", str(tmp_path)])
    output = capsys.readouterr().out
    assert code == 1
    assert "loop: FAIL, cannot break the loop" in output


# Break the loop

def test_break_moves_only_the_gates_of_mn2_and_mn3(kit):
    print("break the rendered reference pair")
    text = RefPair().schematic(kit)
    broken = loop.break_loop(text)
    before = [line for line in text.splitlines() if line.strip()]
    after = [line for line in broken.splitlines() if line.strip()]
    assert after[0].startswith(f"* {loop.CELL}:")
    after = after[1:]
    assert len(after) == len(before)
    moved = 0
    for old, new in zip(before, after):
        words = old.split()
        if words[0].startswith(".subckt"):
            assert new.split() == [".subckt", loop.CELL, *words[2:], "O1", "O1G"]
        elif words[0].startswith(".ends"):
            assert new.split() == [".ends", loop.CELL]
        elif re.fullmatch(r"XMN[23]_\d+", words[0]):
            assert words[2] == "O1"
            assert new.split() == words[:2] + ["O1G"] + words[3:]
            moved += 1
        else:
            assert new == old
    assert moved >= 2
    assert sum(line.split()[0].startswith("XMN2_") for line in after) >= 1
    assert sum(line.split()[0].startswith("XMN3_") for line in after) >= 1


@pytest.mark.parametrize("case, reason", [
    ("break_no_mn3", "no MN3 fingers"),
    ("break_gate_elsewhere", "XMN2_1 has its gate on pbias"),
    ("break_name_taken", "already uses the name O1G"),
    ("break_no_driver", "no device is left on O1"),
    ("break_other_cell", "0 '.subckt refpair' lines"),
    ("break_split_line", "XMN3_0 does not list"),
])
def test_break_refuses_a_netlist_it_cannot_read(case, reason):
    print(f"break {case}")
    with pytest.raises(shared.LoopError, match=re.escape(reason)):
        loop.break_loop((CASES / f"{case}.spice").read_text())


# Compare the reference pair with the hand estimate

def test_unity_gain_of_the_reference_pair_matches_the_hand_estimate(bench):
    print("measure the reference pair at tt, 3.3 V, 27 degC")
    point = bench("refpair")
    assert point.refusal is None, point.refusal
    loop.report([point])
    loop.report_hand(point)
    hand = point.hand

    # Take the gain from the gates to A1's input as gm(MN2) R1, with equal emitter resistances
    assert hand["re_q1"] == pytest.approx(hand["re_q2"], rel=0.02)
    assert hand["stage_measured"] == pytest.approx(hand["stage"], rel=0.03)

    # Place the unity gain by gm(MB) gm(MN2) R1 over the capacitance on O1
    assert hand["estimate_loaded_hz"] == pytest.approx(hand["measured_hz"], rel=0.15)
    assert hand["estimate_hz"] == pytest.approx(hand["measured_hz"], rel=0.25)

    # Explain the break's higher unity gain by the gate capacitance it takes off O1
    share = 1 + hand["gate_farad"] / hand["cc_farad"]
    assert point.probe.unity_hz == pytest.approx(point.loop.unity_hz * share, rel=0.03)
