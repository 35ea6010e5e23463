# Resistor ladder

import dataclasses
import re
import shutil
from fractions import Fraction
from pathlib import Path

import jinja2
import klayout.db as db
import pytest

from belcell import kit as kits
from belcell import sim
from belcell.geometry import GeometryError
from belcell.kit import KitError
from belcell.primitives import CELLS, ladder
from belcell.primitives.ladder import ResistorLadder
from belcell.templates import render
from cards import xhigh_card
from plants import apply_plant

CASES = Path(__file__).parent / "cases" / "ladder"
PLANTS = Path(__file__).parent / "cases" / "ladder"
NAMES = [size.name for size in ladder.SIZES]
BENCH = "bench_ladder.sp.j2"
DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) l=(\S+)$")
METALS = ("met1", "met2", "met3")
HAND_DRIVE = 0.1
UNIT_WIDTH_UM = 5.73

# Magic's device line for res_xhigh_po_5p73 extracts l = l + 0.16
EXTRACTED_EXTRA_NM = 160
VDD = 3.3
SCALE_TOLERANCE = 0.01
PLANTED_TOLERANCE_PCT = 0.1


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


@pytest.fixture(scope="module")
def card(kit):
    return xhigh_card(kit)


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            match = DEVICE.match(line)
            assert match, f"unread device line {line!r}"
            found.append(match.groups())
    return found


def group_of(first, second):
    if first == second == "VSS":
        return 0
    groups = {int(re.match(r"R(\d+)_\d+$", net).group(1)) for net in (first, second)}
    assert len(groups) == 1, f"bar between {first} and {second} joins two strings"
    return groups.pop()


def shapes_of(cell, layer):
    return [box for name, box in cell.shapes if name == layer]


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
    return found.merged()


def clipped(cell, layer, x1, y1, x2, y2):
    found = set()
    for box in shapes_of(cell, layer):
        a, b = max(box.x1, x1), max(box.y1, y1)
        c, d = min(box.x2, x2), min(box.y2, y2)
        if a < c and b < d:
            found.add((a - x1, b - y1, c - x1, d - y1))
    return frozenset(found)


def bar_boxes(cell):
    return sorted(shapes_of(cell, "res_xhigh"), key=lambda box: box.x1)


# Generator

@pytest.mark.parametrize("name", NAMES)
def test_ports_name_every_junction(kit, name):
    print(f"list the ports of {name} and find each on its metal")
    ladder_cell = CELLS[name].make()
    expected = [f"R{group}_{junction}" for group in range(1, ladder_cell.groups + 1)
                for junction in range(ladder_cell.units + 1)] + ["VSS"]
    assert list(ladder_cell.ports) == expected
    layout = ladder_cell.layout(kit)
    assert [port.name for port in layout.ports] == expected
    for port in layout.ports:
        assert port.layer in METALS
        assert any(box.x1 <= port.box.x1 and box.y1 <= port.box.y1 and port.box.x2 <= box.x2
                   and port.box.y2 <= box.y2 for box in shapes_of(layout, port.layer)), port.name


@pytest.mark.parametrize("groups, units, expected", [
    (3, 4, [1, 2, 3, 3, 2, 1, 1, 2, 3, 3, 2, 1]),
    (2, 2, [1, 2, 2, 1]),
    (1, 2, [1, 1]),
])
def test_order_is_common_centroid(groups, units, expected):
    print(f"order {groups} strings of {units} units")
    assert ResistorLadder("probe", groups, units, 10000).order() == expected


@pytest.mark.parametrize("name", NAMES)
def test_group_centroids_coincide(kit, name):
    print(f"find the centroid of every string of {name} from the drawn bars")
    cell = CELLS[name].make()
    layout = cell.layout(kit)
    rows = devices(cell.schematic(kit))
    bars = bar_boxes(layout)
    assert len(bars) == len(rows)
    centres = {}
    for box, (_, first, second, *_) in zip(bars, rows):
        centres.setdefault(group_of(first, second), []).append(Fraction(box.x1 + box.x2, 2))
    dummies = centres.pop(0)
    centroids = {group: sum(xs) / len(xs) for group, xs in centres.items()}
    row_centre = Fraction(bars[0].x1 + bars[-1].x2, 2)
    print(f"  centroids {', '.join(f'{g}: {float(c)} nm' for g, c in centroids.items())}, "
          f"row centre {float(row_centre)} nm")
    assert sorted(centroids) == list(range(1, cell.groups + 1))
    assert all(len(xs) == cell.units for xs in centres.values())
    assert set(centroids.values()) == {row_centre}
    assert len(dummies) == 2 * cell.dummies


@pytest.mark.parametrize("name", NAMES)
def test_dummies_at_both_ends_on_vss(kit, name):
    print(f"tie the end bars of {name} to the ring")
    cell = CELLS[name].make()
    rows = devices(cell.schematic(kit))
    dummies = [row for row in rows if row[1] == row[2] == "VSS"]
    assert rows[:cell.dummies] == dummies[:cell.dummies]
    assert rows[-cell.dummies:] == dummies[cell.dummies:]
    assert all(row[3] == "VSS" for row in rows)

    # Trace the heads to the ring in met1
    layout = cell.layout(kit)
    heads = shapes_of(layout, "res_head")
    metal = region(shapes_of(layout, "met1"))
    ring = region(shapes_of(layout, "ptap"))
    tied = [polygon for polygon in metal.each() if db.Region(polygon).interacting(ring).count()]
    assert len(tied) == 1
    tied = db.Region(tied[0])
    bars = bar_boxes(layout)
    for index, box in enumerate(bars):
        own = [head for head in heads if head.x1 == box.x1]
        assert len(own) == 2
        on_ring = [db.Region(db.Box(h.x1, h.y1, h.x2, h.y2)).inside(tied).count() == 1 for h in own]
        dummy = index < cell.dummies or index >= len(bars) - cell.dummies
        assert on_ring == [dummy, dummy], f"bar {index}"


@pytest.mark.parametrize("name", NAMES)
def test_units_have_equal_geometry(kit, name):
    print(f"compare the drawing of every bar of {name}")
    cell = CELLS[name].make()
    layout = cell.layout(kit)
    bars = bar_boxes(layout)
    heads = shapes_of(layout, "res_head")
    top = max(head.y2 for head in heads)
    bottom = min(head.y1 for head in heads)
    metal = region(shapes_of(layout, "met1"))
    device_views, via_views = set(), set()
    for index, box in enumerate(bars):
        window = (box.x1, bottom, box.x2, top)
        device_views.add(tuple(clipped(layout, layer, *window)
                               for layer in ("res_xhigh", "res_head", "mcon")))

        # Cover each head in met1
        for head in heads:
            if head.x1 == box.x1:
                pad = region([head])
                assert (pad - metal).is_empty(), f"head of bar {index} not covered in met1"
        vias = clipped(layout, "via1", *window)
        if index < cell.dummies or index >= len(bars) - cell.dummies:
            assert not vias
        else:
            via_views.add(vias)

        # Keep met2 and met3 off every body
        for layer in ("met2", "met3"):
            assert not clipped(layout, layer, box.x1, box.y1, box.x2, box.y2), f"{layer} on bar {index}"
    print(f"  {len(bars)} bars: {len(device_views)} device drawing, {len(via_views)} via arrangement")
    assert len(device_views) == 1
    assert len(via_views) == 1
    assert all(len(view) == 2 for view in device_views.pop()[1:])


@pytest.mark.parametrize("name", NAMES)
def test_bars_are_the_5p73_device(kit, name):
    print(f"measure the bars of {name}")
    cell = CELLS[name].make()
    layout = cell.layout(kit)
    for box in bar_boxes(layout):
        assert (box.width, box.height) == (UNIT_WIDTH_UM * 1000, cell.length)
    for head in shapes_of(layout, "res_head"):
        assert (head.width, head.height) == (UNIT_WIDTH_UM * 1000, kit.rules.res_head_length)
    rows = devices(cell.schematic(kit))
    assert {row[4] for row in rows} == {"sky130_fd_pr__res_xhigh_po_5p73"}
    assert {float(row[5]) for row in rows} == {(cell.length + EXTRACTED_EXTRA_NM) / 1000}
    assert not re.search(r"\bm\s*=", cell.schematic(kit))


@pytest.mark.parametrize("name", NAMES)
def test_drawing_is_on_grid(kit, name):
    print(f"check every coordinate of {name} against the 5 nm grid")
    layout = CELLS[name].make().layout(kit)
    values = [value for _, box in layout.shapes for value in (box.x1, box.y1, box.x2, box.y2)]
    values += [value for port in layout.ports
               for value in (port.box.x1, port.box.y1, port.box.x2, port.box.y2)]
    assert all(value % 5 == 0 for value in values)


@pytest.mark.parametrize("name", NAMES)
def test_guard_ring_is_closed_around_the_row(kit, name):
    print(f"merge the p-tap of {name} and look for one closed loop around the bars")
    layout = CELLS[name].make().layout(kit)
    (ring,) = list(region(shapes_of(layout, "ptap")).each())
    assert ring.holes() == 1
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    row = region(shapes_of(layout, "res_xhigh") + shapes_of(layout, "res_head")).bbox()
    clearance = min(row.left - hole.left, row.bottom - hole.bottom, hole.right - row.right,
                    hole.top - row.top)
    print(f"  ring {hole.width()} x {hole.height()} nm inside, {clearance} nm from the bars")
    assert clearance >= kit.rules.res_diff_spacing
    vss = next(port for port in layout.ports if port.name == "VSS")
    assert region([vss.box]).inside(region(shapes_of(layout, "met1"))).count() == 1
    assert region([vss.box]).inside(db.Region(ring)).count() == 1


def test_design_values_keep_the_kit_rules(kit):
    print("hold the named design values of the ladder to the kit rules")
    rules = kit.rules
    assert ladder.RING_CLEARANCE >= rules.res_diff_spacing
    assert ladder.TRACK_WIDTH >= rules.met3_width and ladder.TRACK_GAP >= rules.met3_spacing
    assert rules.via2 <= ladder.TRACK_VIA <= min(ladder.TRACK_WIDTH, ladder.RISER_WIDTH)
    assert rules.via1 <= ladder.HEAD_VIA <= ladder.RISER_WIDTH
    assert ladder.HEAD_VIA <= rules.res_head_length
    for size in ladder.SIZES:
        bar = kit.resistor_bars[size.make().bar]
        assert bar.width - rules.res_spacing > ladder.RISER_WIDTH
    for bar in kit.resistor_bars.values():
        assert all(value % rules.grid == 0 for value in (bar.width, bar.extracted_extra,
                                                         bar.head_inset))


def test_bar_narrower_than_the_riser_is_refused(kit):
    print("refuse a ladder of bars too narrow for its met2 risers")
    narrow = ladder.ResistorLadder("narrow", groups=1, units=2, length=20000, bar="xhigh_0p69")
    with pytest.raises(GeometryError, match="riser"):
        narrow.layout(kit)


@pytest.mark.parametrize("name", NAMES)
def test_links_stay_clear_of_other_tracks(kit, name):
    print(f"place the series links of {name} and look for risers that cross another track")
    cell = CELLS[name].make()
    links = cell.jumpers()
    assert len(links) == cell.groups * (cell.units - 1)
    for link in links:
        for other in links:
            if other is link or other.side != link.side or other.track >= link.track:
                continue
            assert not (other.left < link.left < other.right or other.left < link.right < other.right)
    ends = set(cell.ends().values())
    assert len(ends) == 2 * cell.groups
    assert not any(link.left < end < link.right for end in ends for link in links
                   if link.side == "bottom")


@pytest.mark.parametrize("arguments, message", [
    (dict(groups=3, units=3, length=10000), "even number of units"),
    (dict(groups=0, units=4, length=10000), "at least one string"),
    (dict(groups=3, units=4, length=10000, dummies=0), "at least one dummy"),
])
def test_unbuildable_ladders_fail(arguments, message):
    print(f"ask for a ladder with {arguments}")
    with pytest.raises(ValueError, match=message):
        ResistorLadder("probe", **arguments)


def test_shared_track_fails():
    print("order two strings A B A B, whose links overlap without nesting")

    class Interleaved(ResistorLadder):
        def order(self):
            return [1, 2, 1, 2]

    with pytest.raises(GeometryError, match="share a track"):
        Interleaved("probe", 2, 2, 10000).jumpers()


def test_sizes_fit_the_converter(card):
    print("size the strings from the kit card read at run time")
    ohms = {}
    for size in ladder.SIZES:
        cell = size.make()
        unit = card.unit_ohms((cell.length + EXTRACTED_EXTRA_NM) / 1000, UNIT_WIDTH_UM)
        ohms[size.name] = (cell.groups, cell.units, unit, unit * cell.units)
        print(f"  {size.name}: {cell.groups} strings of {cell.units} x {unit:.0f} ohm")
    groups, units, unit, string = ohms["res_ladder_m"]
    assert (groups, units) == (3, 4)
    assert unit == pytest.approx(50e3, rel=0.02)
    assert 2 * string == pytest.approx(400e3, rel=0.02)
    assert ohms["res_ladder_s"][3] < string
    assert ohms["res_ladder_l"][0] * ohms["res_ladder_l"][1] > groups * units


# Model card

def made_up_kit(kit, tmp_path, edit=None):
    folder = tmp_path / "libs.tech" / "combined"
    shutil.copytree(CASES / "card", folder)
    if edit:
        edit(folder)
    return dataclasses.replace(kit, root=tmp_path)


def test_card_of_the_kit_is_read(card):
    print(f"read the res_xhigh_po card: {card}")
    assert card.sheet > 0 and card.head > 0
    assert 0 < card.length_offset < 1 and 0 < card.width_offset < 1
    assert card.narrow_width < UNIT_WIDTH_UM


def test_card_of_a_made_up_set_is_read(kit, tmp_path):
    print("read a made-up card whose values differ from the kit's")
    card = xhigh_card(made_up_kit(kit, tmp_path))
    print(f"  {card}")
    assert card.sheet == pytest.approx(1100.0)
    assert card.head == pytest.approx(150.0)
    assert (card.length_offset, card.width_offset, card.head_width_offset) == (0.05, 0.04, 1.0)
    assert card.unit_ohms(10.05, 5.04) == pytest.approx(1100 * 10 / 5 + 2 * 150 / 6)


def replace(name, old, new):
    def edit(folder):
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return edit


def remove(name):
    return lambda folder: (folder / name).unlink()


@pytest.mark.parametrize("label, edit, message", [
    ("no tt section", replace("sky130.lib.spice", ".lib tt", ".lib nokit"), "no section tt"),
    ("garbled corner factor", replace("sky130.lib.spice", "corner_factor=1", "corner_factor=one"),
     "unread line"),
    ("sheet resistance of another form",
     replace("parameters.spice", "{1000.0+corner_factor*100.0}", "{1000.0*corner_factor}"),
     "not of the form"),
    ("no head parameter", replace("parameters.spice", "sw_poly_head_res", "sw_nokit_head"),
     "no parameter sw_poly_head_res"),
    ("no head term", replace("resistors.spice", "rhead0 = {100.0/", "rhead0 = {100.0*"),
     "cannot read rhead0"),
    ("body of another form", replace("resistors.spice", "rs*leff/", "rs*l/"), "cannot read rbody0"),
    ("subcircuit not closed", replace("resistors.spice", ".ends", "* .ends"), "0 subcircuits"),
    ("missing model file", remove("resistors.spice"), "cannot read model file"),
])
def test_garbled_card_fails(kit, tmp_path, label, edit, message):
    print(f"read a card with {label}")
    with pytest.raises(KitError, match=message):
        xhigh_card(made_up_kit(kit, tmp_path, edit))


def test_narrow_width_is_refused(card):
    print(f"take the hand formula to its narrow-width limit of {card.narrow_width} um")
    assert card.effective_width(card.narrow_width) > 0
    with pytest.raises(KitError, match="narrow range"):
        card.effective_width(card.narrow_width - 0.005)


# Bench rendering

def bench_arguments():
    return dict(model_lib="m.lib", corner="tt", netlist="n.spice", cell="res_ladder_m", vdd=None,
                drive=2.0, ports=["t2", "t1", "t0", "0"], top="t2", total=2,
                taps=[("r1_1", "t1", 1)], strings=[(1, "t2", "t0")])


def test_render_fills_the_bench(kit):
    print("render the bench of res_ladder_m")
    deck = ladder.bench_deck(CELLS["res_ladder_m"], kit, "n.spice", corner="ss", vdd=3.0)
    assert deck.startswith("* res_ladder_m tap ratio testbench\n")
    assert f".lib {kit.model_lib} ss\n" in deck
    assert f".include {Path('n.spice').resolve()}\n" in deck
    assert ".param vdd=3.0\n" in deck
    assert "VDRIVE t12 0 DC {vdd}\n" in deck
    assert "Xdut t12 t11 t10 t9 t8 t8 t7 t6 t5 t4 t4 t3 t2 t1 t0 0 res_ladder_m\n" in deck
    assert "set num_threads=1" in deck
    taps = re.findall(r"^let (\w+)_error_pct = \(v\((t\d+)\)/drive_v/\((\d+)/12\) - 1\)\*100$",
                      deck, re.MULTILINE)
    assert [(node, below) for _, node, below in taps] == [(f"t{k}", str(k)) for k in range(11, 0, -1)]
    assert "let ratio_error_pct = vecmax(abs(errors))" in deck
    assert "let r3_ohm = (v(t4) - v(t0))/current_a" in deck


def test_render_small_ladder(kit):
    print("render the bench of res_ladder_s at the converter's full scale")
    deck = ladder.bench_deck(CELLS["res_ladder_s"], kit, "n.spice", drive=ladder.FULL_SCALE)
    assert "VDRIVE t4 0 DC 2.0\n" in deck
    assert "Xdut t4 t3 t2 t2 t1 t0 0 res_ladder_s\n" in deck
    assert len(re.findall(r"^let r\d+_\d+_error_pct", deck, re.MULTILINE)) == 3
    assert ".param vdd" not in deck
    assert "r2_over_r1" in deck and "r3_ohm" not in deck


@pytest.mark.parametrize("left_out", list(bench_arguments()))
def test_render_missing_variable_fails(left_out):
    print(f"render without {left_out}")
    given = bench_arguments()
    del given[left_out]
    with pytest.raises(jinja2.UndefinedError):
        render(BENCH, **given)


# Simulation

@pytest.fixture(scope="module")
def schematic(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ladder_schematic")
    path = folder / "res_ladder_m.spice"
    path.write_text(CELLS["res_ladder_m"].make().schematic(kit))
    return path


def planted(schematic, tmp_path, plant):
    copy = tmp_path / "planted"
    copy.mkdir()
    shutil.copy(schematic, copy / schematic.name)
    apply_plant(copy, (PLANTS / plant).resolve())
    return copy / schematic.name


def bench(kit, netlist, folder, cell="res_ladder_m", drive=ladder.FULL_SCALE):
    size = dataclasses.replace(CELLS["res_ladder_m"], name=cell)
    deck = ladder.bench_deck(size, kit, netlist, vdd=VDD, drive=drive)
    return sim.run(deck, folder, required=("ratio_error_pct", "r1_ohm", "current_a"))


def hand_errors(total, lower, delta):
    """Tap errors in % when the unit from tap lower to lower + 1 is longer by the share delta."""
    errors = {}
    for tap in range(1, total):
        share = (tap + (delta if tap > lower else 0)) / (total + delta)
        errors[tap] = (share / (tap / total) - 1) * 100
    return errors


@pytest.fixture(scope="module")
def nominal(kit, schematic, tmp_path_factory):
    print("simulate the bench on the res_ladder_m schematic")
    result = bench(kit, schematic, tmp_path_factory.mktemp("ladder_bench") / "run")
    print(f"  {result.figures}, {result.cpu_s:.2f} s of CPU")
    return result


def test_unit_and_string_match_the_card(kit, card, schematic, tmp_path):
    cell = CELLS["res_ladder_m"].make()
    grounded = {port: "0" for port in cell.ports}
    unit_ports = dict(grounded, R1_0="unit_top")
    string_ports = dict(grounded, R1_0="string_top")
    for junction in range(1, cell.units):
        string_ports[f"R1_{junction}"] = f"string_tap{junction}"
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES),
                                     undefined=jinja2.StrictUndefined)
    deck = environment.get_template("resistance.sp.j2").render(
        cell=cell.name, model_lib=kit.model_lib, netlist=schematic, drive=HAND_DRIVE,
        unit_ports=[unit_ports[port] for port in cell.ports],
        string_ports=[string_ports[port] for port in cell.ports])
    print(f"simulate one unit and one string of res_ladder_m at {HAND_DRIVE} V")
    result = sim.run(deck, tmp_path / "run", required=("unit_ohm", "string_ohm"))
    unit = card.unit_ohms(cell.extracted_length(kit), UNIT_WIDTH_UM)
    body, head = card.body_ohms(cell.extracted_length(kit), UNIT_WIDTH_UM), card.head_ohms(UNIT_WIDTH_UM)
    print(f"  unit {result['unit_ohm']:.1f} ohm against {unit:.1f} by hand "
          f"({body:.1f} of body and two heads of {head:.2f})")
    print(f"  string {result['string_ohm']:.1f} ohm against {cell.units * unit:.1f} by hand")
    assert result["unit_ohm"] == pytest.approx(unit, rel=SCALE_TOLERANCE)
    assert result["string_ohm"] == pytest.approx(cell.units * unit, rel=SCALE_TOLERANCE)


def test_bench_on_the_schematic(kit, card, nominal):
    cell = CELLS["res_ladder_m"].make()
    figures = nominal.figures
    taps = {name: value for name, value in figures.items() if name.endswith("_error_pct")
            and name != "ratio_error_pct"}
    worst = max(abs(value) for value in taps.values())
    print(f"ratio_error_pct {figures['ratio_error_pct']:.5f} against {worst:.5f} recomputed "
          f"from {len(taps)} taps")
    assert len(taps) == cell.groups * cell.units - 1
    assert figures["ratio_error_pct"] == pytest.approx(worst, rel=1e-9)
    assert 0 < figures["ratio_error_pct"] < 0.2

    # Compare the strings with the card
    unit = card.unit_ohms(cell.extracted_length(kit), UNIT_WIDTH_UM)
    for group in range(1, cell.groups + 1):
        print(f"  r{group} {figures[f'r{group}_ohm']:.1f} ohm against {cell.units * unit:.1f}")
        assert figures[f"r{group}_ohm"] == pytest.approx(cell.units * unit, rel=SCALE_TOLERANCE)
    total = sum(figures[f"r{group}_ohm"] for group in range(1, cell.groups + 1))
    assert figures["current_a"] == pytest.approx(ladder.FULL_SCALE / total, rel=1e-6)
    assert figures["return_a"] == pytest.approx(figures["current_a"], rel=1e-6)
    assert figures["r2_over_r1"] == pytest.approx(figures["r2_ohm"] / figures["r1_ohm"], rel=1e-9)
    assert figures["r3_over_r2"] == pytest.approx(1, abs=0.002)


def test_supply_drive_is_the_harsher(kit, schematic, tmp_path, nominal):
    print(f"simulate the bench driven from a {VDD} V supply, as signoff runs it")
    figures = bench(kit, schematic, tmp_path / "run", drive=ladder.SUPPLY).figures
    total = sum(figures[f"r{group}_ohm"] for group in (1, 2, 3))
    print(f"  ratio_error_pct {figures['ratio_error_pct']:.5f} against "
          f"{nominal['ratio_error_pct']:.5f} at {ladder.FULL_SCALE} V")
    assert figures["current_a"] == pytest.approx(VDD / total, rel=1e-6)
    assert figures["ratio_error_pct"] > nominal["ratio_error_pct"]


def test_bench_prints_only_its_figures(nominal):
    print("list what the bench prints as figures")
    expected = {"ratio_error_pct", "current_a", "return_a", "r2_over_r1", "r3_over_r2"}
    expected |= {f"r{group}_ohm" for group in (1, 2, 3)}
    expected |= {f"r{group}_{junction}_error_pct" for group in (1, 2) for junction in (1, 2, 3, 4)}
    expected |= {f"r3_{junction}_error_pct" for junction in (1, 2, 3)}
    assert set(nominal.figures) == expected


def planted_delta(kit, card, netlist, unit):
    cell = CELLS["res_ladder_m"].make()
    (row,) = [row for row in devices(netlist.read_text()) if row[0] == f"unit{unit}"]
    nominal_length = cell.extracted_length(kit)
    assert float(row[5]) > nominal_length
    return card.unit_ohms(float(row[5]), UNIT_WIDTH_UM) / card.unit_ohms(nominal_length, UNIT_WIDTH_UM) - 1


def test_planted_long_unit_next_to_ground(kit, card, schematic, tmp_path, nominal):
    netlist = planted(schematic, tmp_path, "ladder_bottom_unit_long.patch")
    delta = planted_delta(kit, card, netlist, "3_4")
    hand = hand_errors(12, 0, delta)
    print(f"simulate unit 3_4 longer by {delta * 100:.3f} %, next to ground")
    figures = bench(kit, netlist, tmp_path / "run").figures
    print(f"  ratio_error_pct {figures['ratio_error_pct']:.4f} against {max(map(abs, hand.values())):.4f} "
          f"by hand, r3_3 {figures['r3_3_error_pct']:.4f} against {hand[1]:.4f}")
    assert hand[1] > 0 and hand[1] == max(map(abs, hand.values()))
    assert figures["ratio_error_pct"] == pytest.approx(hand[1], abs=PLANTED_TOLERANCE_PCT)
    assert figures["r3_3_error_pct"] == pytest.approx(hand[1], abs=PLANTED_TOLERANCE_PCT)
    assert figures["r1_1_error_pct"] == pytest.approx(hand[11], abs=PLANTED_TOLERANCE_PCT)
    ratio = 1 + delta / 4
    print(f"  r3_over_r2 {figures['r3_over_r2']:.5f} against {ratio:.5f} by hand")
    assert figures["r3_over_r2"] == pytest.approx(ratio * nominal["r3_over_r2"], abs=1e-3)


def test_planted_long_unit_below_the_drive(kit, card, schematic, tmp_path, nominal):
    netlist = planted(schematic, tmp_path, "ladder_upper_unit_long.patch")
    delta = planted_delta(kit, card, netlist, "1_2")
    hand = hand_errors(12, 10, delta)
    worst = max(map(abs, hand.values()))
    print(f"simulate unit 1_2 longer by {delta * 100:.3f} %, second below the drive")
    figures = bench(kit, netlist, tmp_path / "run").figures
    print(f"  ratio_error_pct {figures['ratio_error_pct']:.4f} against {worst:.4f} by hand, "
          f"r1_1 {figures['r1_1_error_pct']:.4f} against {hand[11]:.4f}, "
          f"r1_2 {figures['r1_2_error_pct']:.4f} against {hand[10]:.4f}")

    # The worst taps lie below the long unit and read low, while the one above it reads high
    assert hand[10] < 0 < hand[11] < worst and worst == -hand[10]
    assert figures["ratio_error_pct"] == pytest.approx(worst, abs=PLANTED_TOLERANCE_PCT)
    assert figures["r1_2_error_pct"] == pytest.approx(hand[10], abs=PLANTED_TOLERANCE_PCT)
    assert figures["r1_1_error_pct"] == pytest.approx(hand[11], abs=PLANTED_TOLERANCE_PCT)
    ratio = 1 / (1 + delta / 4)
    print(f"  r2_over_r1 {figures['r2_over_r1']:.5f} against {ratio:.5f} by hand")
    assert figures["r2_over_r1"] == pytest.approx(ratio * nominal["r2_over_r1"], abs=1e-3)


def test_bench_without_netlist_fails(kit, tmp_path):
    print("run the bench on a netlist that is not there")
    with pytest.raises(sim.SimError) as error:
        bench(kit, tmp_path / "nokit.spice", tmp_path / "run")
    print(f"  {str(error.value).splitlines()[0]}")


def test_bench_on_another_cell_fails(kit, schematic, tmp_path):
    print("run the bench on a netlist that lacks the cell")
    with pytest.raises(sim.SimError) as error:
        bench(kit, schematic, tmp_path / "run", cell="nokit_ladder")
    print(f"  {str(error.value).splitlines()[0]}")


def test_bench_on_a_truncated_netlist_fails(kit, schematic, tmp_path):
    print("run the bench on a schematic cut off before its last units")
    truncated = tmp_path / "res_ladder_m.spice"
    truncated.write_text("\n".join(schematic.read_text().splitlines()[:8]) + "\n")
    with pytest.raises(sim.SimError) as error:
        bench(kit, truncated, tmp_path / "run")
    print(f"  {str(error.value).splitlines()[0]}")
