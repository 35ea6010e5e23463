# Reference pair leg sizing

import dataclasses
import json
import math
import tomllib
from pathlib import Path

import pytest

from belcell.sizing import vbg2, veb
from belcell.sizing.vbg2 import (Candidate, Coefficient, Point, Scenario, SizingError, Sizing,
                                 Targets)
from belcell.sizing.veb import Curve, VebTable

CASES = Path(__file__).parent / "cases" / "vbg2"
TC_CARD = CASES / "tc_card.json"
K_OVER_Q = 8.617333262e-5
KELVIN = 273.15
LN8 = math.log(8)
CORE = 2e-6
START = 0.70
SLOPE = 1.7e-3
CARD = Coefficient(-1.47e-3, 2.7e-6)
FLAT = Coefficient()


def vt(temp):
    return K_OVER_Q * (temp + KELVIN)


def linear_table(name="ngspice", corners=veb.CORNERS, temps=veb.TEMPS, slopes=None):
    """Diode law whose VEB falls exactly linearly at every fixed multiple of I_P(T).

    VEB(I, T) = VT(T) ln(I / I_P(T)) + START - slope (T - 27), with
    I_P(T) = CORE VT(T) / VT(27), the core current of a flat R1, and the slope
    SLOPE unless slopes gives one for the corner.
    """
    grid = veb.current_grid()
    slopes = slopes or {}

    def curve(corner, temp):
        core = CORE * vt(temp) / vt(27)
        slope = slopes.get(corner, SLOPE)
        return Curve(grid, [vt(temp) * math.log(current / core) + START - slope * (temp - 27)
                            for current in grid])

    return VebTable(name, {corner: {temp: curve(corner, temp) for temp in temps}
                           for corner in corners})


def scenario(name="ngspice", resistor=FLAT, table=None):
    return Scenario(name, table or linear_table(name), resistor, resistor, FLAT)


def point(temp, share=0.05, qb_current=1.5e-6):
    return Point(temp=temp, core_current=2e-6, vbg1=1.2, y=0.9, qb_current=qb_current,
                 divider_share=share, vbg2=0.7, dv=0.5, drift=0.0)


def dv_points(ppm):
    """Points whose dV rises linearly by ppm/C against 27 C."""
    return [dataclasses.replace(point(temp), dv=0.5 * (1 + ppm * 1e-6 * (temp - 27)))
            for temp in (-25, 27, 75)]


def sizing(**changes):
    values = dict(nb=1, r1=27e3, ra_ratio=9.5, rb_ratio=5.0, rc_ratio=300.0, tap=0.78,
                  divider_share=0.05)
    return Sizing(**{**values, **changes})


# Compare with hand calculations

def test_core_current_follows_the_diode_law():
    print("I_P on an ideal diode table against VT ln 8 / R1")
    grid = veb.current_grid()
    for temp in (-25, 27, 75):
        curve = Curve(grid, [vt(temp) * math.log(current / 1e-17) for current in grid])
        for r1 in (20e3, 27e3, 40e3):
            for resistor in (FLAT, CARD):
                found = vbg2.core_current(curve, r1 * resistor.ratio(temp))
                hand = vt(temp) * LN8 / (r1 * resistor.ratio(temp))
                assert found == pytest.approx(hand, rel=1e-9)
    print(f"  last: {found * 1e6:.5f} uA against {hand * 1e6:.5f} uA")


def test_core_current_outside_the_table_fails():
    print("ask for I_P with R1 so small that it lies above the table")
    curve = Curve(veb.current_grid(), [vt(27) * math.log(current / 1e-17)
                                       for current in veb.current_grid()])
    with pytest.raises(SizingError, match="no core current"):
        vbg2.core_current(curve, 100.0)


def test_flat_solve_matches_the_hand_sizing():
    # With R flat, R1 I_P = VT ln 8, so VBG1 = START - SLOPE (T - 27) + (Ra/R1) VT(T) ln 8,
    # which is flat when (Ra/R1) (k/q) ln 8 = SLOPE.
    # With a vanishing divider, I_Qb = I_P and Y = START - SLOPE (T - 27) - VT ln nb
    # + (Rb/R1) VT ln 8, flat when (Rb/R1) = Ra/R1 + ln nb / ln 8. Then
    # Y = VBG1 = START + SLOPE * 300.15 K, dV is flat, and t = 1 - dV / Y.
    # A flat resistor needs a flat dV, so the window is moved to zero
    ra_hand = SLOPE / (K_OVER_Q * LN8)
    top = START + SLOPE * (27 + KELVIN)
    for nb in (1, 4):
        targets = Targets(divider_share=1e-6, units=(nb,), dv_window_ppm=(-1.0, 1.0))
        solution = vbg2.solve(scenario(), scenario("combined"), targets)
        found = solution.sizing
        rb_hand = ra_hand + math.log(nb) / LN8
        print(f"nb = {nb}: Ra/R1 {found.ra_ratio:.6f} against {ra_hand:.6f}, "
              f"Rb/R1 {found.rb_ratio:.6f} against {rb_hand:.6f}, t {found.tap:.6f} "
              f"against {1 - targets.dv / top:.6f}")
        assert found.nb == nb
        assert found.r1 == pytest.approx(vt(27) * LN8 / CORE, rel=1e-9)
        assert found.ra_ratio == pytest.approx(ra_hand, rel=1e-6)
        assert found.rb_ratio == pytest.approx(rb_hand, rel=1e-4)
        assert found.tap == pytest.approx(1 - targets.dv / top, rel=1e-6)
        assert solution.residual_pct < 1e-4


def test_drift_matches_the_hand_product():
    # R falls 1,000 ppm/C and dV rises 1,000 ppm/C, so R dV = 1 - 1e-6 (T - 27)^2
    temps = veb.TEMPS
    dv = [0.5 * (1 + 1e-3 * (temp - 27)) for temp in temps]
    falling = Coefficient(-1e-3)
    found = vbg2.drift(falling, FLAT, temps, dv)
    print(f"drift {[round(value * 100, 4) for value in found]} %")
    assert found == pytest.approx([-1e-6 * (temp - 27) ** 2 for temp in temps], abs=1e-12)
    assert vbg2.drift(FLAT, falling, temps, dv) == pytest.approx(found, abs=1e-12)

    # A rising resistor doubles the slope instead of cancelling it
    rising = vbg2.drift(Coefficient(1e-3), FLAT, temps, dv)
    print(f"drift with the sign swapped {rising[0] * 100:.4f} % at -25 C")
    assert rising[0] == pytest.approx((1 - 0.052) ** 2 - 1, rel=1e-9)


def test_drift_without_27_fails():
    print("compute drift from temperatures that leave out 27 C")
    with pytest.raises(SizingError, match="27"):
        vbg2.drift(FLAT, FLAT, (-25, 75), (0.5, 0.5))


@pytest.mark.parametrize("values, sign", [
    ((1.000, 1.002, 1.001, 1.003, 1.0005), 1),
    ((1.0005, 1.003, 1.001, 1.002, 1.000), -1),
    ((1.003, 1.000, 1.001, 1.0025, 1.0029), -1),
])
def test_box_coefficient_matches_the_hand_value(values, sign):
    found = vbg2.box_ppm(veb.TEMPS, values)
    hand = sign * 0.003 / (1.001 * 100) * 1e6
    print(f"box of {values}: {found:.3f} ppm/C against {hand:.3f}")
    assert found == pytest.approx(hand, rel=1e-9)


def test_card_coefficient_moves_to_27():
    card = Coefficient.from_tnom(-2.47e-3, 2.7e-6, 25)
    print(f"card coefficient at 27 C: tc1 {card.tc1:.6e}, tc2 {card.tc2:.6e}")
    for temp in veb.TEMPS:
        hand = (1 - 2.47e-3 * (temp - 25) + 2.7e-6 * (temp - 25) ** 2) / (1 - 2 * 2.47e-3
                                                                         + 4 * 2.7e-6)
        assert card.ratio(temp) == pytest.approx(hand, rel=1e-12)


# Check the constraints and the pick

@pytest.mark.parametrize("share, refused", [(0.1, False), (0.1 + 1e-9, True), (0.2, True)])
def test_divider_share_limit(share, refused):
    found = vbg2.violations("ngspice", "ss", [point(-25), point(27, share=share)], Targets())
    print(f"share {share!r}: {found or 'accepted'}")
    assert bool(found) == refused
    if refused:
        assert "divider" in found[0] and "ss 27 C" in found[0]


@pytest.mark.parametrize("current, refused", [
    (0.5e-6 + 1e-13, False), (0.5e-6, True), (0.5e-6 - 1e-13, True)])
def test_cold_qb_current_limit(current, refused):
    found = vbg2.violations("ngspice", "ff", [point(-25, qb_current=current), point(27)],
                            Targets())
    print(f"I_Qb {current!r} A at -25 C: {found or 'accepted'}")
    assert bool(found) == refused
    if refused:
        assert "I_Qb" in found[0] and "-25 C" in found[0]


@pytest.mark.parametrize("ppm, refused", [
    (1300 - 0.01, True), (1300 + 0.01, False), (1620 - 0.01, False), (1620 + 0.01, True),
    (-1460, True)])
def test_dv_window(ppm, refused):
    found = vbg2.dv_violations("combined", "ss", dv_points(ppm), Targets())
    print(f"dV at {ppm:+.2f} ppm/C: {found or 'accepted'}")
    assert bool(found) == refused
    if refused:
        assert "combined ss: dV box" in found[0] and "1300 to 1620" in found[0]


def test_qb_current_is_held_at_the_cold_end_only():
    print("a small I_Qb at 75 C against the rule at -25 C")
    assert vbg2.violations("ngspice", "tt", [point(-25), point(75, qb_current=0.4e-6)],
                           Targets()) == []


@pytest.mark.parametrize("changes, reason", [
    (dict(tap=1.0), "tap"), (dict(tap=0.0), "tap"), (dict(tap=-0.1), "tap"),
    (dict(rb_ratio=-0.5), "rb"), (dict(rc_ratio=-300.0), "rc1"), (dict(r1=0.0), "r1"),
])
def test_sizing_limits(changes, reason):
    found = vbg2.sizing_violations(sizing(**changes))
    print(f"{changes}: {found}")
    assert any(reason in line for line in found)


def test_sizing_just_inside_passes():
    print("tap just below 1 with every resistance positive")
    assert vbg2.sizing_violations(sizing(tap=1 - 1e-9)) == []


@pytest.mark.parametrize("residuals", [(0.2, 0.1), (0.1, 0.2)])
def test_pick_takes_the_least_residual(residuals):
    candidates = [Candidate(nb=nb, sizing=sizing(nb=nb), residual_pct=value)
                  for nb, value in zip((3, 5), residuals)]
    best = vbg2.pick(candidates, 0.5)
    print(f"residuals {residuals}: picked nb = {best.nb}")
    assert best.residual_pct == 0.1
    assert best.nb == (5 if residuals[0] > residuals[1] else 3)


@pytest.mark.parametrize("fewer, picked", [(0.12, 1), (0.125, 1), (0.125 + 1e-9, 7)])
def test_pick_prefers_fewer_units_within_the_tie(fewer, picked):
    candidates = [Candidate(nb=7, sizing=sizing(nb=7), residual_pct=0.115),
                  Candidate(nb=1, sizing=sizing(nb=1), residual_pct=fewer)]
    best = vbg2.pick(candidates, 0.5, tie_pct=0.01)
    print(f"nb = 1 at {fewer} % against nb = 7 at 0.115 %, tie 0.01 %: picked nb = {best.nb}")
    assert best.nb == picked


def test_pick_passes_over_a_refused_candidate():
    candidates = [Candidate(nb=1, sizing=sizing(), residual_pct=0.05, reasons=["refused"]),
                  Candidate(nb=2, sizing=sizing(nb=2), residual_pct=0.3)]
    print("the least residual is refused")
    assert vbg2.pick(candidates, 0.5).nb == 2


def test_pick_with_nothing_accepted_fails():
    candidates = [Candidate(nb=1, reasons=["tap t = 1.2 is outside (0, 1)"]),
                  Candidate(nb=2, reasons=["Qb starves", "divider"])]
    print("every candidate refused")
    with pytest.raises(SizingError, match=r"no PNP count(.|\n)*nb = 2: Qb starves \(and 1"):
        vbg2.pick(candidates, 0.5)


@pytest.mark.parametrize("residual, refused", [(0.5, False), (0.5 + 1e-9, True)])
def test_pick_holds_the_residual_bound(residual, refused):
    candidates = [Candidate(nb=1, sizing=sizing(), residual_pct=residual)]
    print(f"residual {residual!r} % against a bound of 0.5 %")
    if refused:
        with pytest.raises(SizingError, match="over the bound"):
            vbg2.pick(candidates, 0.5)
    else:
        assert vbg2.pick(candidates, 0.5).nb == 1


# Take the worst VBG1 over both sets and every corner

@pytest.mark.parametrize("boxes, worst", [
    ({("ngspice", "ss"): 33.5, ("combined", "ss"): -20.3}, ("ngspice", "ss")),
    ({("combined", "ss"): -20.3, ("ngspice", "ss"): 33.5}, ("ngspice", "ss")),
    ({("ngspice", "tt"): 17.5, ("combined", "ff"): -35.0, ("ngspice", "ff"): 10.2},
     ("combined", "ff")),
    ({("combined", "ff"): -35.0, ("ngspice", "ff"): 10.2, ("ngspice", "tt"): 17.5},
     ("combined", "ff")),
])
def test_worst_box_takes_the_largest_magnitude(boxes, worst):
    key, value = vbg2.worst_box(boxes)
    print(f"{boxes}: worst {key} {value:+.2f}")
    assert key == worst and value == boxes[worst]


def test_worst_box_of_nothing_fails():
    print("take the worst of no boxes")
    with pytest.raises(SizingError, match="no box"):
        vbg2.worst_box({})


STEEP = 3e-5
SHALLOW = -1e-5


@pytest.mark.parametrize("steep, shallow, corners", [
    (("ngspice", "ss"), ("combined", "ff"), ("tt", "ss", "ff")),
    (("combined", "ss"), ("ngspice", "ff"), ("tt", "ss", "ff")),
    (("ngspice", "ss"), ("combined", "ff"), ("ff", "ss", "tt")),
    (("combined", "ff"), ("ngspice", "tt"), ("ff", "ss", "tt")),
])
def test_ra_balances_the_worst_set_and_corner(steep, shallow, corners):
    # VBG1 = START - slope (T - 27) + (Ra/R1) (k/q) ln 8 (T + 273.15) is linear, and every
    # corner shares VBG1 at 27 C, so the least worst box sits where the steepest and the
    # shallowest VEB slopes are off by the same amount either way
    slopes = {steep: SLOPE + STEEP, shallow: SLOPE + SHALLOW}
    scenarios = [scenario(name, table=linear_table(
        name, slopes={corner: slopes[(name, corner)] for corner in veb.CORNERS
                      if (name, corner) in slopes})) for name in ("ngspice", "combined")]
    targets = Targets(corners=corners)
    r1 = vt(27) * LN8 / CORE
    cores = [vbg2.core_currents(item, r1, corners, targets.temps) for item in scenarios]
    found = vbg2.fit_ra(scenarios, r1, cores, targets)

    ra_hand = (2 * SLOPE + STEEP + SHALLOW) / 2 / (K_OVER_Q * LN8)
    top = START + ra_hand * K_OVER_Q * LN8 * (27 + KELVIN)
    worst_hand = (STEEP - SHALLOW) / 2 / top * 1e6
    key, worst = vbg2.worst_box(vbg2.vbg1_boxes(scenarios, r1, cores, found, targets))
    print(f"steep {steep}, shallow {shallow}, corners {corners}: Ra/R1 {found:.6f} against "
          f"{ra_hand:.6f}, worst {key} {worst:+.3f} against {worst_hand:.3f} ppm/C")
    assert found == pytest.approx(ra_hand, rel=1e-6)
    assert abs(worst) == pytest.approx(worst_hand, rel=1e-4)
    assert key in (steep, shallow)


def test_vbg1_limit_names_the_worst_corner():
    print("hold VBG1 to 10 ppm/C with one corner 25 ppm/C steeper than the rest")
    table = linear_table(slopes={"ff": SLOPE + 3e-5})
    with pytest.raises(SizingError, match=r"VBG1 can't hold 10 ppm/C(.|\n)*ngspice ff"):
        vbg2.solve(scenario(table=table), scenario("combined"),
                   Targets(units=(1,), vbg1_box_limit_ppm=10.0))


# Refuse targets that can't be met

def test_dv_above_vbg1_fails():
    print("ask for dV above VBG1")
    with pytest.raises(SizingError, match="not below VBG1"):
        vbg2.solve(scenario(), scenario("combined"), Targets(dv=1.5, units=(1,)))


def test_unreachable_coefficient_fails():
    print("ask dV to cancel a resistor that rises by 1 %/C")
    with pytest.raises(SizingError, match=r"no PNP count(.|\n)*edge"):
        vbg2.solve(scenario(resistor=Coefficient(1e-2)), scenario("combined"),
                   Targets(units=(1, 8), vbg1_box_limit_ppm=1000.0))


def test_residual_bound_fails():
    print("hold the card resistor to a residual no sizing leaves")
    with pytest.raises(SizingError, match="over the bound"):
        vbg2.solve(scenario(resistor=CARD), scenario("combined"),
                   Targets(units=(1, 2), residual_limit_pct=1e-4))


def test_divider_share_past_the_limit_fails():
    print("size the divider so that it takes over a tenth at -25 C")
    with pytest.raises(SizingError, match=r"no PNP count(.|\n)*divider takes"):
        vbg2.solve(scenario(resistor=CARD), scenario("combined"),
                   Targets(units=(1, 2), divider_share=0.099))


def test_cold_qb_current_past_the_limit_fails():
    print("ask for more I_Qb at -25 C than the leg carries")
    with pytest.raises(SizingError, match=r"no PNP count(.|\n)*I_Qb is"):
        vbg2.solve(scenario(resistor=CARD), scenario("combined"),
                   Targets(units=(1, 2), qb_current_min=1.6e-6))


def test_vbg1_limit_fails():
    print("hold VBG1 to 1 ppm/C on a flat and a falling resistor at once")
    with pytest.raises(SizingError, match="VBG1 can't hold"):
        vbg2.solve(scenario(resistor=CARD), scenario("combined"),
                   Targets(units=(1,), vbg1_box_limit_ppm=1.0))


@pytest.mark.parametrize("window, outside", [((1300.0, 1450.0), "ngspice"),
                                             ((1450.0, 1620.0), "combined")])
def test_dv_window_past_the_fit_fails(window, outside):
    # The fit leaves dV at about 1462 ppm/C on the card resistor and 1445 on the flat one
    print(f"hold dV to {window} ppm/C, which leaves the {outside} set outside")
    with pytest.raises(SizingError, match=rf"no PNP count(.|\n)*{outside} tt: dV box"):
        vbg2.solve(scenario(resistor=CARD), scenario("combined"),
                   Targets(units=(1, 2), dv_window_ppm=window))


def test_card_solve_meets_its_limits():
    solution = vbg2.solve(scenario(resistor=CARD), scenario("combined"), Targets(units=(1, 3)))
    figures = vbg2.study((scenario(resistor=CARD), scenario("combined")), solution.sizing,
                         solution.targets)
    tt = figures["ngspice"]["corners"]["tt"]
    print(f"nb = {solution.sizing.nb}, residual {solution.residual_pct:.4f} %, dV box "
          f"{tt['dv_box_ppm']:.1f} ppm/C, VBG1 box {tt['vbg1_box_ppm']:+.2f} and "
          f"{figures['combined']['corners']['tt']['vbg1_box_ppm']:+.2f} ppm/C")
    assert solution.residual_pct < 0.5
    assert tt["residual_pct"] == pytest.approx(solution.residual_pct, rel=1e-9)
    assert 1300 < tt["dv_box_ppm"] < 1620
    assert all(abs(figures[name]["corners"]["tt"]["vbg1_box_ppm"]) <= 30
               for name in ("ngspice", "combined"))
    assert not tt["violations"]
    assert tt["points"][2]["dv"] == pytest.approx(0.5, rel=1e-9)


# Refuse missing or garbled input

@pytest.mark.parametrize("corners, temps, reason", [
    (("tt", "ff"), veb.TEMPS, "no corner ss"),
    (veb.CORNERS, (-25, 27, 50, 75), "no temperature 0"),
])
def test_table_with_a_gap_fails(corners, temps, reason):
    print(f"solve on a table of {corners} at {temps}")
    gapped = scenario(table=linear_table(corners=corners, temps=temps))
    with pytest.raises(SizingError, match=reason):
        vbg2.solve(gapped, scenario("combined"), Targets(units=(1,)))


@pytest.mark.parametrize("changes, reason", [
    (dict(divider_share=0.0), "divider share"),
    (dict(dv=-0.1), "not positive"),
    (dict(design_corner="sf"), "design corner"),
    (dict(qb_temp=-40), "not a fit temperature"),
    (dict(units=(0, 2)), "whole numbers"),
    (dict(dv_window_ppm=(1620.0, 1300.0)), "window"),
])
def test_bad_targets_fail(changes, reason):
    print(f"solve with {changes}")
    with pytest.raises(SizingError, match=reason):
        vbg2.solve(scenario(), scenario("combined"), Targets(**changes))


def test_coefficient_file_reads_both_sets():
    found = vbg2.read_coefficients(TC_CARD)
    print(f"read {found['ngspice']['resistor']} and {found['combined']['resistor']}")
    assert found["ngspice"]["resistor"] == CARD
    assert found["ngspice"]["divider"] == CARD
    assert found["combined"]["resistor"] == FLAT
    assert found["ngspice"]["capacitor"] == FLAT


def edited(tmp_path, change):
    data = json.loads(TC_CARD.read_text())
    change(data)
    path = tmp_path / "tc.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("case, change, reason", [
    ("no divider", lambda data: data["ngspice"].pop("res_0p69"), "res_0p69"),
    ("no combined set", lambda data: data.pop("combined"), "combined"),
    ("no tc2", lambda data: data["combined"]["mim"].pop("tc2"), "mim"),
    ("text for a number", lambda data: data["ngspice"]["res_5p73"].update(tc1="-1.47e-3"),
     "not finite numbers"),
    ("true for a number", lambda data: data["ngspice"]["res_5p73"].update(tc2=True),
     "not finite numbers"),
    ("a list for an entry", lambda data: data["ngspice"].update(res_5p73=[1, 2]), "res_5p73"),
])
def test_garbled_coefficient_file_fails(tmp_path, case, change, reason):
    print(f"read a coefficient file with {case}")
    with pytest.raises(SizingError, match=reason):
        vbg2.read_coefficients(edited(tmp_path, change))


@pytest.mark.parametrize("text", ["", "{\"ngspice\": ", "{\"ngspice\": {\"res_5p73\": NaN}}"])
def test_unreadable_coefficient_file_fails(tmp_path, text):
    print(f"read the coefficient file {text!r}")
    path = tmp_path / "tc.json"
    path.write_text(text)
    with pytest.raises(SizingError):
        vbg2.read_coefficients(path)


def test_non_finite_coefficient_fails(tmp_path):
    print("read a coefficient of NaN")
    path = edited(tmp_path, lambda data: data["combined"]["res_5p73"].update(tc1=math.nan))
    with pytest.raises(SizingError, match="not finite"):
        vbg2.read_coefficients(path)


def test_command_without_a_coefficient_file_fails(tmp_path, capsys):
    print("run the command on a coefficient file that is not there")
    status = vbg2.main(["--tc", str(tmp_path / "nothing.json"), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "cannot read the coefficient file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# Write the sizing

def test_sizing_file_says_how_it_was_made():
    solution = vbg2.solve(scenario(resistor=CARD), scenario("combined"), Targets(units=(2,)))
    text = vbg2.toml_text(solution, "python3 -m belcell.sizing.vbg2 --tc tc.json")
    print(text.splitlines()[0])
    assert text.splitlines()[0] == "# Generated by python3 -m belcell.sizing.vbg2 --tc tc.json"
    values = tomllib.loads(text)["vbg2"]
    assert values["nb"] == 2
    assert values["tap"] == pytest.approx(solution.sizing.tap, rel=1e-7)
    assert values["rc1_ohm"] + values["rc2_ohm"] == pytest.approx(
        solution.sizing.rc_ratio * solution.sizing.r1, rel=1e-7)
    assert values["r1_ohm"] == pytest.approx(solution.sizing.r1, rel=1e-7)


def test_scenarios_carry_the_card_and_a_flat_resistor():
    tables = {"ngspice": linear_table(), "combined": linear_table("combined")}
    design, companion, extra = vbg2.scenarios_from(tables, vbg2.read_coefficients(TC_CARD))
    print(f"scenarios {design.name}, {companion.name}, {[item.name for item in extra]}")
    card, flat = extra
    assert card.resistor.ratio(75) == pytest.approx(
        (1 - 2.47e-3 * 50 + 2.7e-6 * 2500) / (1 - 2 * 2.47e-3 + 4 * 2.7e-6), rel=1e-12)
    assert card.table is tables["ngspice"] and flat.resistor == FLAT
    assert companion.table is tables["combined"]
    assert dataclasses.astuple(design.resistor) == (-1.47e-3, 2.7e-6)


# Compare a regenerated sizing with the committed one

SIZING_TABLE = CASES / "sizing_table.toml"


def regenerated(change=lambda text: text):
    lines = SIZING_TABLE.read_text().splitlines(keepends=True)
    return change("# Generated by python3 -m belcell.sizing.vbg2 --check x.toml\n"
                  + "".join(lines[1:]))


def test_same_table_under_another_command_matches(tmp_path, capsys):
    print("regenerate the table under another command line")
    assert vbg2.table_differences(SIZING_TABLE, regenerated()) == []
    assert vbg2.check_table(SIZING_TABLE, regenerated(), tmp_path) == 0
    assert (tmp_path / SIZING_TABLE.name).read_text() == regenerated()
    assert "matches" in capsys.readouterr().out


@pytest.mark.parametrize("change, line", [
    (lambda text: text.replace("tap = 0.77797435", "tap = 0.77797436"),
     "vbg2.tap: committed 0.77797435, regenerated 0.77797436"),
    (lambda text: text.replace("nb = 1\n", "nb = 2\n"), "vbg2.nb: committed 1, regenerated 2"),
    (lambda text: text.replace("nb = 1\n", "nb = 1.0\n"), "vbg2.nb: committed 1, regenerated 1.0"),
    (lambda text: text.replace("residual_pct = 0.12648473\n", ""),
     "vbg2.residual_pct: committed 0.12648473, not regenerated"),
    (lambda text: text + "spare = 1.0\n", "vbg2.spare: regenerated 1.0, not committed"),
])
def test_changed_table_fails_and_says_what_differs(tmp_path, capsys, change, line):
    print(f"regenerate a table that differs in: {line}")
    assert vbg2.table_differences(SIZING_TABLE, regenerated(change)) == [line]
    assert vbg2.check_table(SIZING_TABLE, regenerated(change), tmp_path) == 1
    assert line in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "", "[vbg2\nnb = 1\n", "[sizing]\nnb = 1\n"])
def test_missing_or_garbled_committed_table_fails(tmp_path, capsys, text):
    print(f"compare with a committed table {text!r}")
    committed = tmp_path / "committed.toml"
    if text is not None:
        committed.write_text(text)
    out = tmp_path / "out"
    out.mkdir()
    assert vbg2.check_table(committed, regenerated(), out) == 1
    assert "vbg2: " in capsys.readouterr().err
