# Converter input stage schematic

import math

import pytest

from belcell import kit as kits
from belcell.blocks import devices
from belcell.blocks.vfc import input_stage
from belcell.blocks.vfc.input_stage import InputStage

PORTS = ("VDD", "VSS", "VIN", "pbias", "CHG", "DIS", "vcap", "vmid")
UNITS_A_HALF = 4


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


@pytest.fixture(scope="module")
def lines(kit):
    text = InputStage().schematic(kit)
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def named(lines, prefix):
    return [words for words in lines if words[0].rsplit("_", 1)[0] == f"X{prefix}"]


def test_ports_and_cell(kit):
    text = InputStage().schematic(kit)
    assert f".subckt vfc_input {' '.join(PORTS)}" in text
    assert input_stage.BLOCK.ports == PORTS and input_stage.BLOCK.layout is None


def test_every_device_is_a_kit_device_without_m(kit, lines):
    models = set(kit.devices.values())
    assert lines
    for words in lines:
        assert words[-1] in models or any(word.startswith(("w=", "l=")) for word in words)
        assert not any(word.lower().startswith("m=") for word in words), words
    mos = [words for words in lines if "fet_g5v0d10v5" in " ".join(words)]
    assert len(mos) > 40


def test_resistor_units_make_r(kit, lines):
    # Rtop and Rbot are each half of R, and Rvi repeats Rbot unit for unit
    length = float(named(lines, "Rtop")[0][-1].split("=")[1])
    total = 2 * UNITS_A_HALF * kit.xhigh.ohms(5.73, length)
    print(f"unit l {length} um, R {total:.1f} ohm")
    assert total == pytest.approx(input_stage.R_OHMS, rel=1e-4)
    for prefix in ("Rtop", "Rbot", "Rvi"):
        units = named(lines, prefix)
        assert len(units) == UNITS_A_HALF
        assert all(words[-2] == "sky130_fd_pr__res_xhigh_po_5p73" for words in units)
        assert all(words[-1] == f"l={length:g}" for words in units)
    assert named(lines, "Rtop")[0][1] == "VIN" and named(lines, "Rtop")[-1][2] == "vmid"
    assert named(lines, "Rbot")[0][1] == "vmid" and named(lines, "Rbot")[-1][2] == "VSS"
    assert named(lines, "Rvi")[0][1] == "A" and named(lines, "Rvi")[-1][2] == "VSS"


def test_r_is_one_parameter(kit):
    halved = [line.split() for line in InputStage(r_ohms=185e3).schematic(kit).splitlines()
              if line.startswith("XRvi_0")][0]
    length = float(halved[-1].split("=")[1])
    assert 2 * UNITS_A_HALF * kit.xhigh.ohms(5.73, length) == pytest.approx(185e3, rel=1e-4)


@pytest.mark.parametrize("value", (0, -1.0, math.nan, math.inf, "370k", True, None))
def test_r_refuses_a_bad_value(value):
    with pytest.raises(ValueError):
        InputStage(r_ohms=value)


def test_pair_and_copies_are_matched(lines):
    # The pair's halves and the four copies of G must be alike finger for finger
    pair_a, pair_b = named(lines, "MA"), named(lines, "MB")
    assert len(pair_a) == len(pair_b) > 0
    assert {tuple(words[-3:]) for words in pair_a} == {tuple(words[-3:]) for words in pair_b}
    assert all(words[4] == "T" for words in pair_a + pair_b)
    assert sum(words[3] == "T" for words in pair_a) == sum(words[3] == "T" for words in pair_b) > 0
    assert {words[2] for words in pair_a} == {"vmid"} and {words[2] for words in pair_b} == {"A"}
    copies = [named(lines, prefix) for prefix in ("MPP", "MPC", "MPD")]
    master = named(lines, "MPM")
    assert len({len(group) for group in copies}) == 1 and len(master) >= len(copies[0])
    assert len({tuple(words[-3:]) for group in copies + [master] for words in group}) == 1
    assert all(words[2] == "G" and words[4] == "VDD"
               for group in copies + [master] for words in group)


def test_clamp_on_s2_can_only_conduct_above_vdd(lines):
    # Drain on S2 and gate, source and body on VDD; with its body on S2 it made a real latch
    clamps = [words for words in lines if words[0] == "XMCL"]
    assert len(clamps) == 1 and clamps[0][1:5] == ["S2", "VDD", "VDD", "VDD"]
    assert clamps[0][5] == "sky130_fd_pr__pfet_g5v0d10v5"


def test_steering_keeps_each_source_on(lines):
    # Each source has one switch to vcap and one to DP, on opposite controls
    switches = {words[0]: words[1:4] for words in lines if words[0].startswith("XMS")}
    assert switches["XMSC1"] == ["OC", "CHG", "vcap"] and switches["XMSC2"] == ["OC", "DIS", "DP"]
    assert switches["XMSD1"] == ["OD", "DIS", "vcap"] and switches["XMSD2"] == ["OD", "CHG", "DP"]


def test_string_refuses_no_units():
    with pytest.raises(ValueError):
        devices.string("R", "a", "b", 0, "model", 10.0)
    assert [unit["nodes"] for unit in devices.string("R", "a", "b", 2, "model", 1.0)] == [
        "a R_1 VSS", "R_1 b VSS"]


def test_stack_chains_each_finger_from_drain_to_source():
    found = devices.stack("M", 2, 3, ("d", "g", "s", "b"), "model", dict(w=1, l=20))
    assert [unit["nodes"] for unit in found] == [
        "d g M_0_1 b", "M_0_1 g M_0_2 b", "M_0_2 g s b",
        "d g M_1_1 b", "M_1_1 g M_1_2 b", "M_1_2 g s b"]
    assert [unit["name"] for unit in found] == [f"M_{index}" for index in range(6)]


@pytest.mark.parametrize("fingers, series", ((0, 2), (2, 0), (1.5, 2), (True, 2)))
def test_stack_refuses_a_bad_count(fingers, series):
    with pytest.raises(ValueError):
        devices.stack("M", fingers, series, ("d", "g", "s", "b"), "model", {})


def test_a1_and_a2_share_one_amplifier():
    from belcell.blocks import refpair
    from belcell.blocks.amplifier import Amplifier
    assert isinstance(refpair.amplifier(), Amplifier)
    assert isinstance(input_stage.amplifier(), Amplifier)
    pair = input_stage.amplifier().pair_devices("p", "T", "vmid", "A", "D2", "O2")
    assert [unit["nodes"] for unit in pair[:2]] == ["D2 vmid MA_0_1 T", "MA_0_1 vmid T T"]
    stage = refpair.amplifier().stage_devices("n", "D1", "O1", "pbias")
    assert stage[-1]["name"] == "MN2_7" and stage[-1]["nodes"] == "pbias O1 VSS VSS"
    assert stage[0]["nodes"] == "D1 D1 VSS VSS"
