# Own VBG1 temperature sweep

import math
import tomllib
from pathlib import Path

import pytest

from belcell.blocks import refpair
from belcell.checks import vbg1_sweep
from belcell.checks.vbg1_sweep import Corner, Reading, SweepError

CASES = Path(__file__).parent / "cases" / "vbg1"
LIMITS_TWO = CASES / "limits_two.toml"
LIMITS_ONE = CASES / "limits_one.toml"
LOG_FIGURES = CASES / "log_figures.txt"
LOG_REFUSED = CASES / "log_refused.txt"
SPEC_LIMITS = Path(__file__).parent.parent / "signoff" / "refpair.limits.toml"
NOMINAL = 27


def reading(name, vbg1, cpu=1.0):
    figures = {"vbg1_tc_ppm": vbg1, "dv_tc_ppm": 1450.0, "vbg2_tc_ppm": -1000.0}
    return Reading(Corner(name, name, 3.3), figures, cpu)


def refused(name, reason="tcsweep: the core is not live and settled at every temperature"):
    return Reading(Corner(name, name, 3.3), reason=reason)


# Judge the readings

@pytest.mark.parametrize("value, passed", [(29.99, True), (30.01, False), (-30.01, False)])
def test_limit_is_held(value, passed):
    worst, failures = vbg1_sweep.judge([reading("tt", 10.0), reading("ss", value)], 30.0)
    print(f"VBG1 {value} ppm/C against 30: {failures or 'passed'}")
    assert worst.corner.name == "ss"
    assert (not failures) == passed
    if not passed:
        assert failures == [f"ss: VBG1 {abs(value):.2f} ppm/C is over 30 ppm/C"]


@pytest.mark.parametrize("values, worst_name", [
    ((("tt", 17.5), ("ss", 25.1), ("ff", 16.0)), "ss"),
    ((("ff", 16.0), ("ss", 25.1), ("tt", 17.5)), "ss"),
    ((("tt", 27.0), ("ss", 26.5), ("ff", 26.9)), "tt"),
    ((("ff", 26.9), ("ss", 26.5), ("tt", 27.0)), "tt"),
])
def test_worst_corner_in_either_order(values, worst_name):
    readings = [reading(name, value) for name, value in values]
    worst, failures = vbg1_sweep.judge(readings, 30.0)
    print(f"{values}: worst {worst.corner.name}")
    assert worst.corner.name == worst_name and not failures


def test_corner_without_a_figure_fails():
    print("judge two good corners and one that gave no figure")
    for readings in ([reading("tt", 5.0), refused("ss"), reading("ff", 6.0)],
                     [refused("ss"), reading("tt", 5.0), reading("ff", 6.0)]):
        worst, failures = vbg1_sweep.judge(readings, 30.0)
        assert worst.corner.name == "ff"
        assert len(failures) == 1 and failures[0].startswith("ss: no figure (tcsweep:")


def test_nothing_swept_fails():
    print("judge no readings")
    worst, failures = vbg1_sweep.judge([], 30.0)
    assert worst is None and failures == ["no corner was swept"]


# Read a sweep's log

def test_log_gives_its_figures():
    found = vbg1_sweep.read_figures(LOG_FIGURES.read_text())
    print(f"figures {found}")
    assert found == {"vbg1_tc_ppm": 27.04167, "dv_tc_ppm": 2010.667, "vbg2_tc_ppm": -1200.0}


def test_refused_log_fails_with_the_bench_reason():
    print("read the log of a stand-in that draws 60 uA")
    with pytest.raises(SweepError, match="tcsweep: the core draws over 50 uA at 75 degC"):
        vbg1_sweep.read_figures(LOG_REFUSED.read_text())


@pytest.mark.parametrize("case, change, reason", [
    ("no VBG1 figure", lambda text: text.replace("vbg1_tc_ppm = 2.704167e+01\n", ""),
     "no vbg1_tc_ppm"),
    ("no dV figure", lambda text: text.replace("dv_tc_ppm = 2.010667e+03\n", ""), "no dv_tc_ppm"),
    ("no figures at all", lambda text: "\n".join(line for line in text.splitlines()
                                                 if "_tc_ppm" not in line),
     "no vbg1_tc_ppm, dv_tc_ppm, vbg2_tc_ppm"),
    ("an empty log", lambda text: "", "no vbg1_tc_ppm"),
    ("a garbled number", lambda text: text.replace("2.704167e+01", "2.704167e+0l"),
     "not a number"),
    ("a figure that is not finite", lambda text: text.replace("2.704167e+01", "nan"),
     "not finite"),
    ("VBG1 printed twice", lambda text: text + "vbg1_tc_ppm = 1.0e+01\n", "printed twice"),
    ("an ngspice error", lambda text: "Error: no such vector swept1\n" + text,
     "ngspice reported"),
    ("a bench refusal beside figures",
     lambda text: text + "tcsweep: VBG2 ends within 20 uV of its start\n", "tcsweep: VBG2"),
])
def test_garbled_or_missing_log_fails(case, change, reason):
    print(f"read a log with {case}")
    with pytest.raises(SweepError, match=reason):
        vbg1_sweep.read_figures(change(LOG_FIGURES.read_text()))


# Read the limits

def test_limits_give_corners_and_the_vbg1_row():
    limits = vbg1_sweep.read_limits(LIMITS_TWO)
    print(f"limits {limits}")
    assert limits.corners == (Corner("ss", "ss", 3.0), Corner("ff", "ff", 3.6))
    assert limits.vbg1_max == 30.0


def test_specification_limits_are_readable():
    print(f"read {SPEC_LIMITS}")
    limits = vbg1_sweep.read_limits(SPEC_LIMITS)
    data = tomllib.loads(SPEC_LIMITS.read_text())
    assert [corner.name for corner in limits.corners] == [table["name"]
                                                         for table in data["corner"]]
    assert limits.vbg1_max == next(row["max"] for row in data["spec"] if row["name"] == "vbg1_flat")


@pytest.mark.parametrize("case, change, reason", [
    ("no corners", lambda text: text.replace("[[corner]]", "[[place]]"), "no \\[\\[corner\\]\\]"),
    ("a corner without vdd", lambda text: text.replace("vdd = 3.6\n", ""), "corner ff has vdd"),
    ("vdd as text", lambda text: text.replace("vdd = 3.0", 'vdd = "3.0"'), "corner ss has vdd"),
    ("vdd of zero", lambda text: text.replace("vdd = 3.0", "vdd = 0.0"), "corner ss has vdd"),
    ("a corner without a process", lambda text: text.replace('process = "ff"\n', ""),
     "no name or process"),
    ("a corner twice", lambda text: text.replace('name = "ff"', 'name = "ss"'), "given twice"),
    ("no VBG1 row", lambda text: text.replace('name = "vbg1_flat"', 'name = "vbg1_flatness"'),
     "0 \\[\\[spec\\]\\] rows"),
    ("two VBG1 rows", lambda text: text.replace('name = "dv_tracking"', 'name = "vbg1_flat"'),
     "2 \\[\\[spec\\]\\] rows"),
    ("another figure", lambda text: text.replace('"tcsweep.vbg1_tc_ppm"', '"tcsweep.dv_tc_ppm"'),
     "judges"),
    ("no max", lambda text: text.replace("max = 30\n", ""), "has max None"),
    ("max as text", lambda text: text.replace("max = 30\n", 'max = "30"\n'), "has max '30'"),
    ("max of nan", lambda text: text.replace("max = 30\n", "max = nan\n"), "has max nan"),
    ("max as true", lambda text: text.replace("max = 30\n", "max = true\n"), "has max True"),
    ("broken syntax", lambda text: text.replace("[[spec]]", "[[spec]"), "cannot read"),
    ("an empty file", lambda text: "", "no \\[\\[corner\\]\\]"),
])
def test_garbled_limits_fail(tmp_path, case, change, reason):
    print(f"read limits with {case}")
    path = tmp_path / "limits.toml"
    path.write_text(change(LIMITS_TWO.read_text()))
    with pytest.raises(SweepError, match=reason):
        vbg1_sweep.read_limits(path)


def test_missing_limits_fail(tmp_path, capsys):
    print("run the check on limits that are not there")
    status = vbg1_sweep.main(["--netlist", str(CASES / "standin_supply.spice"),
                              "--limits", str(tmp_path / "absent.toml"),
                              "--out", str(tmp_path / "out")])
    assert status == 1
    assert "cannot read the limits" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_netlist_fails(tmp_path, capsys):
    print("run the check on a netlist that is not there")
    status = vbg1_sweep.main(["--netlist", str(tmp_path / "refpair.spice"),
                              "--limits", str(LIMITS_ONE), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "no netlist" in capsys.readouterr().err


# Run the stand-ins through ngspice

def parameters(path):
    values = {}
    for text in path.read_text().splitlines():
        if text.lower().startswith(".param"):
            for word in text.split()[1:]:
                name, _, value = word.partition("=")
                values[name] = float(value)
    return values


def hand_sweep(values, vdd):
    """Box coefficients of the supply stand-in over the bench temperatures."""
    temps = list(refpair.SWEEP_TEMPS)
    slope = values["s"] * (values["vmid"] - vdd) / values["step"]
    vbg1 = [values["v1"] * (1 + slope * (t - NOMINAL) + values["b"] * (t - NOMINAL) ** 2)
            for t in temps]
    vbg2 = [values["v2"] * (1 + values["c"] * (t - NOMINAL)) for t in temps]
    dv = [one - two for one, two in zip(vbg1, vbg2)]
    nominal = temps.index(NOMINAL)
    span = temps[-1] - temps[0]

    def box(trace):
        return (max(trace) - min(trace)) / trace[nominal] / span * 1e6

    ends = abs(vbg1[-1] - vbg1[0]) / vbg1[nominal] / span * 1e6
    return {"vbg1_tc_ppm": box(vbg1), "dv_tc_ppm": math.copysign(box(dv), dv[-1] - dv[0]),
            "vbg2_tc_ppm": math.copysign(box(vbg2), vbg2[-1] - vbg2[0]), "ends": ends}


def printed(output, model_set, corner):
    for text in output.splitlines():
        if text.startswith(f"vbg1_sweep: {model_set} {corner} ("):
            words = text.replace(",", "").split()
            return {name: float(words[words.index(name) + 1]) for name in vbg1_sweep.FIGURES}
    raise AssertionError(f"no line for {model_set} {corner} in:\n{output}")


def test_sweep_matches_the_hand_calculation(tmp_path, capsys):
    # The stand-in's VBG1 slope falls with the supply, so ss at 3.0 V is over the limit and
    # ff at 3.6 V under it. Each VBG1 peaks inside the sweep, where its ends would miss it.
    values = parameters(CASES / "standin_supply.spice")
    hands = {corner.name: hand_sweep(values, corner.vdd)
             for corner in vbg1_sweep.read_limits(LIMITS_TWO).corners}
    for name, hand in hands.items():
        print(f"hand {name}: {hand}")
        assert hand["vbg1_tc_ppm"] > 1.5 * hand["ends"]
    assert hands["ss"]["vbg1_tc_ppm"] > 31 and 26 < hands["ff"]["vbg1_tc_ppm"] < 29

    status = vbg1_sweep.main(["--netlist", str(CASES / "standin_supply.spice"),
                              "--limits", str(LIMITS_TWO), "--out", str(tmp_path)])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 1
    for name, hand in hands.items():
        found = printed(output.out, "ngspice", name)
        assert found["vbg1_tc_ppm"] == pytest.approx(hand["vbg1_tc_ppm"], abs=0.01), name
        assert found["dv_tc_ppm"] == pytest.approx(hand["dv_tc_ppm"], abs=0.05), name
        assert found["vbg2_tc_ppm"] == pytest.approx(hand["vbg2_tc_ppm"], abs=0.05), name
    assert f"worst corner ss, VBG1 {hands['ss']['vbg1_tc_ppm']:.2f}" in output.out
    assert "ss: VBG1" in output.err and "ff: VBG1" not in output.err
    assert "FAIL" in output.err and "PASS" not in output.out


def test_sweep_under_the_limit_passes(tmp_path, capsys):
    print("sweep the supply stand-in at tt, 3.3 V on the combined set")
    values = parameters(CASES / "standin_supply.spice")
    status = vbg1_sweep.main(["--netlist", str(CASES / "standin_supply.spice"),
                              "--limits", str(LIMITS_ONE), "--out", str(tmp_path),
                              "--model-set", "combined"])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 0
    found = printed(output.out, "combined", "tt")
    assert found["vbg1_tc_ppm"] == pytest.approx(hand_sweep(values, 3.3)["vbg1_tc_ppm"], abs=0.01)
    assert output.out.splitlines()[-1] == "vbg1_sweep: PASS"


@pytest.mark.parametrize("case, reason", [
    ("standin_heavy", "no figure (tcsweep: the core draws over 50 uA"),
    ("standin_misnamed", "no figure (ngspice"),
])
def test_sweep_without_a_figure_fails(tmp_path, capsys, case, reason):
    print(f"sweep {case} at tt, 3.3 V on the combined set")
    status = vbg1_sweep.main(["--netlist", str(CASES / f"{case}.spice"),
                              "--limits", str(LIMITS_ONE), "--out", str(tmp_path),
                              "--model-set", "combined"])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 1
    assert f"tt: {reason}" in output.err
    assert "PASS" not in output.out
