# Unit-cap MIM array

import re
import tomllib
from pathlib import Path

import jinja2
import klayout.db as db
import pytest

from belcell import kit as kits
from belcell import sim
from belcell.build import build_cell
from belcell.primitives import CELLS, mim
from belcell.primitives.mim import MimArray
from belcell.templates import render
from cards import kit_mim_coefficients
from plants import apply_plant

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mim"
PLANTS = ROOT / "tests" / "cases" / "mim"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
BENCH = "bench_mim.sp.j2"
NAMES = ["mim_array_s", "mim_array_m", "mim_array_l"]
COUPLING_FF = 50.0
SUPPLY = 3.3
LEVELS = ("middle", "supply")
FIGURES = ["bias_middle_v", "bias_supply_v", "mean_ff", "ratio_error_middle_pct",
           "ratio_error_supply_pct", "ratio_error_pct"]

# Planted units of mim_array_s: the patch, the unit it changes and its new width in um
PLANTED = {
    "larger": ("T0", 10.2),
    "smaller": ("T3", 9.9),
    "past_limit": ("T1", 10.075),
}


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def cell(name):
    return CELLS[name].make()


def tops(array):
    return [port for port in array.ports if port.startswith("T")]


def shapes_on(layout, layer):
    return [box for name, box in layout.shapes if name == layer]


def site_of(array, box):
    """The (column, row) whose site holds the centre of a box."""
    x, y = box.centre
    return int(x // array.pitch), int(y // array.pitch)


def hand_unit_ff(coefficients, width_um, length_um):
    area, perimeter = coefficients
    return (area * width_um * length_um + perimeter * 2 * (width_um + length_um)) * 1e15


def hand_ratio_error_pct(capacitances):
    mean = sum(capacitances) / len(capacitances)
    return max(abs(value / mean - 1) for value in capacitances) * 100


def row_limit(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


# Generator

@pytest.mark.parametrize("name", NAMES)
def test_ports_in_order(name, kit):
    array = cell(name)
    count = array.active ** 2
    print(f"{name}: {count} top plate ports, then B and VSS")
    assert array.ports == (*(f"T{k}" for k in range(count)), "B", "VSS")
    layout = array.layout(kit)
    assert [port.name for port in layout.ports] == list(array.ports)
    assert [port.index for port in layout.ports] == list(range(1, len(array.ports) + 1))
    layers = {port.name: port.layer for port in layout.ports}
    assert {layers[top] for top in tops(array)} == {"met4"}
    assert layers["B"] == "met3" and layers["VSS"] == "met1"


@pytest.mark.parametrize("name", NAMES)
def test_active_block_centred_in_dummy_ring(name, kit):
    array = cell(name)
    layout = array.layout(kit)
    plates = shapes_on(layout, "mim")
    ports = {port.name: port.box for port in layout.ports}
    active = [plate for plate in plates if any(ports[top].x1 == plate.x2 and
                                               ports[top].centre[1] == plate.centre[1]
                                               for top in tops(array))]
    print(f"{name}: {len(active)} active of {len(plates)} units")
    assert len(plates) == array.size ** 2
    assert len(active) == array.active ** 2

    # Compare the centroids of the active block, of all units and of the sheet
    def centroid(boxes):
        return (sum(box.centre[0] for box in boxes) / len(boxes),
                sum(box.centre[1] for box in boxes) / len(boxes))

    sheet = shapes_on(layout, "met3")[0]
    print(f"  active centroid {centroid(active)}, all units {centroid(plates)}, sheet {sheet.centre}")
    assert centroid(active) == centroid(plates) == sheet.centre

    # Fill every dummy site of each ring
    def depth(plate):
        column, row = site_of(array, plate)
        return min(column, row, array.size - 1 - column, array.size - 1 - row)

    assert all(depth(plate) < array.dummy_rings for plate in set(plates) - set(active))
    assert all(depth(plate) >= array.dummy_rings for plate in active)


@pytest.mark.parametrize("name", NAMES)
def test_units_alike(name, kit):
    array = cell(name)
    layout = array.layout(kit)
    drawn = {}
    for layer in ("mim", "mim_contact", "met4", "via3"):
        for box in shapes_on(layout, layer):
            column, row = site_of(array, box)
            origin = array.plate(column, row)
            drawn.setdefault((column, row), []).append(
                (layer, box.moved(-origin.x1, -origin.y1)))
    active = {frozenset(drawn[(column, row)]) for column, row, net in array.sites() if net != "B"}
    dummy = {frozenset(drawn[(column, row)]) for column, row, net in array.sites() if net == "B"}
    print(f"{name}: {len(active)} active and {len(dummy)} dummy drawings of one unit")
    assert len(active) == 1 and len(dummy) == 1
    active, dummy = active.pop(), dummy.pop()
    assert active < dummy
    assert [layer for layer, _ in dummy - active] == ["via3"]
    assert {(box.width, box.height) for box in shapes_on(layout, "mim")} == {(array.unit, array.unit)}


@pytest.mark.parametrize("name", NAMES)
def test_each_active_top_plate_on_its_own_port(name, kit):
    array = cell(name)
    layout = array.layout(kit)
    ports = {port.name: port.box for port in layout.ports}
    plates = sorted((plate for plate in shapes_on(layout, "mim")
                     if array.role(*site_of(array, plate)) != "B"),
                    key=lambda plate: (plate.y1, plate.x1))
    print(f"{name}: T0 .. T{len(plates) - 1} row by row from the lower left")
    stubs = shapes_on(layout, "met4")
    for index, plate in enumerate(plates):
        label = ports[f"T{index}"]
        assert label in stubs
        assert label.x1 == plate.x2 and plate.y1 < label.centre[1] < plate.y2
    assert len({ports[top] for top in tops(array)}) == len(plates)


@pytest.mark.parametrize("name", NAMES)
def test_dummies_tied_to_the_sheet(name, kit):
    array = cell(name)
    layout = array.layout(kit)
    sheet = shapes_on(layout, "met3")[0]
    stubs = shapes_on(layout, "met4")
    vias = shapes_on(layout, "via3")
    spacing = kit.rules.mim_via3_spacing
    print(f"{name}: {len(vias)} via3 ties for {array.size ** 2 - array.active ** 2} dummies")
    assert len(vias) == array.size ** 2 - array.active ** 2
    for via in vias:
        assert array.role(*site_of(array, via)) == "B"
        assert any(stub.x1 <= via.x1 and via.x2 <= stub.x2 and stub.y1 <= via.y1 and via.y2 <= stub.y2
                   for stub in stubs)
        assert sheet.x1 < via.x1 and via.x2 < sheet.x2 and sheet.y1 < via.y1 and via.y2 < sheet.y2
        for plate in shapes_on(layout, "mim"):
            apart = max(plate.x1 - via.x2, via.x1 - plate.x2, plate.y1 - via.y2, via.y1 - plate.y2)
            assert apart >= spacing


@pytest.mark.parametrize("name", NAMES)
def test_on_grid(name, kit):
    layout = cell(name).layout(kit)
    print(f"{name}: {len(layout.shapes)} shapes on the {kit.grid_nm} nm grid")
    for _, box in layout.shapes + [(port.layer, port.box) for port in layout.ports]:
        assert all(value % kit.grid_nm == 0 for value in (box.x1, box.y1, box.x2, box.y2))


@pytest.mark.parametrize("name", NAMES)
def test_guard_ring_closed_around_the_array(name, kit):
    layout = cell(name).layout(kit)
    taps = db.Region()
    for box in shapes_on(layout, "ptap"):
        taps.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
    taps.merge()
    polygons = list(taps.each())
    print(f"{name}: p-tap in {len(polygons)} piece with {polygons[0].holes()} hole")
    assert len(polygons) == 1 and polygons[0].holes() == 1
    opening = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
    ring_layers = ("ptap", "ptap_contact", "li", "mcon", "met1")
    for layer, box in layout.shapes:
        if layer not in ring_layers:
            assert (db.Region(db.Box(box.x1, box.y1, box.x2, box.y2)) - opening).is_empty()
    vss = next(port for port in layout.ports if port.name == "VSS")
    assert vss.box in shapes_on(layout, "met1")


def test_rules_refused(kit):
    print("draw arrays that break the kit's rules or the array's own shape")
    with pytest.raises(ValueError, match="met4.5b"):
        MimArray("probe", unit=10000, pitch=11500, active=2).layout(kit)
    with pytest.raises(ValueError, match="capm.1"):
        MimArray("probe", unit=500, pitch=3000, active=2).layout(kit)
    with pytest.raises(ValueError, match="split evenly"):
        MimArray("probe", unit=10000, pitch=12505, active=2)
    with pytest.raises(ValueError, match="at least one unit"):
        MimArray("probe", unit=10000, pitch=12500, active=0)
    with pytest.raises(ValueError, match="dummy ring"):
        MimArray("probe", unit=10000, pitch=12500, active=2, dummy_rings=0)


@pytest.mark.parametrize("name", NAMES)
def test_schematic_lists_every_unit(name, kit):
    array = cell(name)
    text = array.schematic(kit)
    size = f"w={array.unit / 1000:g} l={array.unit / 1000:g}"
    devices = [line for line in text.splitlines() if line.startswith("X")]
    print(f"{name}: {len(devices)} device lines, {size}")
    assert f".subckt {name} {' '.join(array.ports)}\n" in text
    assert len(devices) == array.size ** 2
    assert all(line.endswith(f" {kit.devices['mim']} {size}") for line in devices)
    assert not any(" m=" in line for line in devices)
    plates = [line.split()[1:3] for line in devices]
    assert sorted(top for top, bottom in plates if top != "B") == sorted(tops(array))
    assert {bottom for _, bottom in plates} == {"B"}
    assert sum(top == "B" for top, _ in plates) == array.size ** 2 - array.active ** 2


def test_magic_writes_the_mim_layers(kit, tmp_path):
    print("build mim_array_s in Magic and read its GDS")
    build_cell(CELLS["mim_array_s"], tmp_path, kit)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "mim_array_s.gds"))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = list(top.shapes(index).each())
        found[(info.layer, info.datatype)] = (
            sum(not shape.is_text() for shape in shapes),
            sorted(shape.text.string for shape in shapes if shape.is_text()))
    print(f"  {found}")
    gds = kit.gds_layers
    assert found[gds["capm"]][0] == 16
    assert found[gds["via3"]][0] > 16
    assert found[gds["met4"]][0] >= 16
    assert found[gds["met4_label"]][1] == ["T0", "T1", "T2", "T3"]
    assert found[gds["met4_pin"]][0] == 4
    assert found[gds["met3_label"]][1] == ["B"]
    assert found[gds["met1_label"]][1] == ["VSS"]


# Bench rendering

def bench_text(**changes):
    given = dict(model_lib="m.lib", corner="tt", netlist="n.spice", cell="mim_array_s",
                 ports=["T0", "T1", "B", "VSS"], tops=["T0", "T1"], bias=1.0, frequency=1e6,
                 temp=None, vdd=None)
    given.update(changes)
    return render(BENCH, **given)


def test_render_fills_the_bench(kit):
    print("render the mim_array_m bench at ss")
    size = CELLS["mim_array_m"]
    deck = mim.bench_deck(size, kit, "n.spice", corner="ss", temp=27, vdd=3.0)
    assert deck.startswith("* mim_array_m unit capacitor ratio testbench\n")
    assert f".lib {kit.model_lib} ss\n" in deck
    assert f".include {Path('n.spice').resolve()}\n" in deck
    assert ".temp 27\n" in deck and ".param vdd=3.0\n" in deck
    ports = " ".join(size.make().ports)
    assert f"Xdut {ports} mim_array_m\n" in deck
    assert "set num_threads=1" in deck
    for k in range(16):
        assert f"VT{k} T{k} 0 DC {mim.BIAS} AC 0\n" in deck
        assert f"alter @vt{k}[dc] = {mim.BIAS}\n" in deck
        assert f"alter @vt{k}[dc] = $supply_level\n" in deck
        assert deck.count(f"alter @vt{k}[acmag] = 1\n") == 2
        assert deck.count(f"alter @vt{k}[acmag] = 0\n") == 2
    assert deck.count("ac lin 1 ") == 32
    assert "VSUPPLY supply 0 DC {vdd}\n" in deck
    assert "VB B 0 DC 0\n" in deck and "VVSS VSS 0 DC 0\n" in deck


@pytest.mark.parametrize("left_out", ["model_lib", "corner", "netlist", "cell", "ports", "tops",
                                      "bias", "frequency", "temp", "vdd"])
def test_render_missing_variable_fails(left_out):
    print(f"render without {left_out}")
    given = dict(model_lib="m.lib", corner="tt", netlist="n.spice", cell="mim_array_s",
                 ports=["T0", "B", "VSS"], tops=["T0"], bias=1.0, frequency=1e6, temp=None, vdd=None)
    del given[left_out]
    with pytest.raises(jinja2.UndefinedError):
        render(BENCH, **given)


def test_render_for_signoff_leaves_temperature_and_supply_open():
    print("render the signoff deck, which takes both from the corner")
    deck = bench_text()
    assert ".temp" not in deck and ".param vdd" not in deck


# Simulation of the schematic

@pytest.fixture(scope="module")
def runs(tmp_path_factory, kit):
    done = {}

    def run(netlist_name, patches=(), case=None):
        key = (netlist_name, tuple(patches), case)
        if key in done:
            return done[key]
        folder = tmp_path_factory.mktemp("mim")
        size = CELLS[netlist_name]
        if case is None:
            netlist = folder / f"{netlist_name}.spice"
            netlist.write_text(size.make().schematic(kit))
        else:
            netlist = CASES / f"{case}.spice"
        for patch in patches:
            apply_plant(folder, PLANTS / f"mim_unit_{patch}.patch")
        print(f"simulate {netlist_name} at tt from {netlist.name} {' '.join(patches)}")
        required = [f"c_{top.lower()}_{level}_ff" for top in tops(size.make()) for level in LEVELS]
        required += FIGURES
        deck = mim.bench_deck(size, kit, netlist, vdd=SUPPLY)
        done[key] = sim.run(deck, folder / "run", required=required)
        print(f"  {done[key].figures}, {done[key].cpu_s:.1f} s CPU")
        return done[key]
    return run


@pytest.fixture(scope="module")
def coefficients(kit):
    return kit_mim_coefficients(kit.model_lib)


@pytest.mark.parametrize("name", ["mim_array_s", "mim_array_m"])
def test_unit_capacitance_matches_kit_hand_value(name, runs, coefficients):
    array = cell(name)
    side = array.unit / 1000
    hand = hand_unit_ff(coefficients, side, side)
    figures = runs(name).figures
    print(f"{name}: {side} um unit, hand {hand:.2f} fF from {coefficients[0]:.3g} F/um2 and "
          f"{coefficients[1]:.3g} F/um, ngspice {figures['mean_ff']:.2f} fF")
    for top in tops(array):
        for level in LEVELS:
            assert figures[f"c_{top.lower()}_{level}_ff"] == pytest.approx(hand, rel=0.02)
    assert figures["ratio_error_pct"] < 1e-6


def test_figures_follow_printed_units(runs):
    figures = runs("mim_array_m").figures
    units = [value for name, value in figures.items() if re.fullmatch(r"c_t\d+_middle_ff", name)]
    mean = sum(units) / len(units)
    print(f"mean {figures['mean_ff']:.4f} fF against {mean:.4f} recomputed from {len(units)} units")
    assert len(units) == 16
    assert figures["mean_ff"] == pytest.approx(mean, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(hand_ratio_error_pct(units), abs=1e-6)


def test_bench_prints_only_its_figures(runs):
    print("list what the bench prints as figures")
    expected = [f"c_t{k}_{level}_ff" for k in range(4) for level in LEVELS] + FIGURES
    assert sorted(runs("mim_array_s").figures) == sorted(expected)


def test_both_levels_are_applied(runs):
    figures = runs("mim_array_s").figures
    print(f"top plates at {figures['bias_middle_v']} V, then at {figures['bias_supply_v']} V")
    assert figures["bias_middle_v"] == pytest.approx(mim.BIAS)
    assert figures["bias_supply_v"] == pytest.approx(SUPPLY)


@pytest.mark.parametrize("case, worse", [("rising", "supply"), ("falling", "middle")])
def test_worse_level_is_reported(case, worse, runs):
    figures = runs("mim_array_s", case=case).figures
    clean = runs("mim_array_s").figures
    unit = clean["c_t1_middle_ff"]
    extra = {"rising": {"middle": 10 * mim.BIAS / SUPPLY, "supply": 10.0},
             "falling": {"middle": 10.0, "supply": 0.0}}[case]
    hand = {level: hand_ratio_error_pct([unit + extra[level], unit, unit, unit]) for level in LEVELS}
    print(f"{case}: middle {figures['ratio_error_middle_pct']:.4f} % (hand {hand['middle']:.4f}), "
          f"supply {figures['ratio_error_supply_pct']:.4f} % (hand {hand['supply']:.4f}), "
          f"reported {figures['ratio_error_pct']:.4f} %")
    for level in LEVELS:
        assert figures[f"ratio_error_{level}_pct"] == pytest.approx(hand[level], rel=0.02, abs=1e-6)
    assert figures["ratio_error_pct"] == figures[f"ratio_error_{worse}_pct"]
    assert figures["ratio_error_pct"] > min(figures["ratio_error_middle_pct"],
                                            figures["ratio_error_supply_pct"])


@pytest.mark.parametrize("patches", [("larger",), ("smaller",), ("past_limit",),
                                     ("larger", "smaller"), ("past_limit", "smaller")])
def test_planted_unit_reported_near_hand_value(patches, runs, coefficients):
    array = cell("mim_array_s")
    side = array.unit / 1000
    widths = {top: side for top in tops(array)}
    for patch in patches:
        top, width = PLANTED[patch]
        widths[top] = width
    hand = {top: hand_unit_ff(coefficients, width, side) for top, width in widths.items()}
    expected = hand_ratio_error_pct(list(hand.values()))
    mean = sum(hand.values()) / len(hand)
    worst = max(hand, key=lambda top: abs(hand[top] / mean - 1))

    clean = runs("mim_array_s").figures
    figures = runs("mim_array_s", patches).figures
    measured_mean = figures["mean_ff"]
    print(f"{' + '.join(patches)}: ratio_error_pct {figures['ratio_error_pct']:.4f} against "
          f"{expected:.4f} by hand, worst unit {worst}")
    assert figures["ratio_error_pct"] == pytest.approx(expected, rel=0.05)

    # Find the planted unit as the worst one, on the side that the hand value gives
    deviations = {top: figures[f"c_{top.lower()}_middle_ff"] / measured_mean - 1 for top in tops(array)}
    assert max(deviations, key=lambda top: abs(deviations[top])) == worst
    assert (deviations[worst] > 0) == (hand[worst] > mean)
    for top in tops(array):
        if widths[top] == side:
            assert figures[f"c_{top.lower()}_middle_ff"] == pytest.approx(clean[f"c_{top.lower()}_middle_ff"], rel=1e-6)

    if patches == ("past_limit",):
        limit = row_limit("mim_ratio")
        print(f"  just past the row's {limit} %")
        assert limit < figures["ratio_error_pct"] < 1.2 * limit


def test_each_source_driven_alone(runs):
    figures = runs("mim_array_s", case="coupled").figures
    clean = runs("mim_array_s").figures
    print(f"coupled T0 and T1 read {figures['c_t0_middle_ff']:.3f} and {figures['c_t1_middle_ff']:.3f} fF, "
          f"T2 and T3 {figures['c_t2_middle_ff']:.3f} and {figures['c_t3_middle_ff']:.3f} fF")
    for top in ("t0", "t1"):
        assert figures[f"c_{top}_middle_ff"] == pytest.approx(clean[f"c_{top}_middle_ff"] + COUPLING_FF, rel=1e-6)
    for top in ("t2", "t3"):
        assert figures[f"c_{top}_middle_ff"] == pytest.approx(clean[f"c_{top}_middle_ff"], rel=1e-6)


@pytest.mark.parametrize("case", ["missing", "garbled", "three_ports", "open"])
def test_measurement_that_cannot_run_fails(case, runs):
    print(f"run the bench on the {case} stand-in")
    with pytest.raises(sim.SimError):
        runs("mim_array_s", case=case)


def test_hand_reader_refuses_a_model_set_without_mim(tmp_path):
    print("read the MIM coefficients from a model set that lacks them")
    library = tmp_path / "sky130.lib.spice"
    (tmp_path / "caps.spice").write_text(".param camimc = 2e-15\n")
    library.write_text(".lib tt\n.include caps.spice\n.endl tt\n")
    with pytest.raises(LookupError, match="cpmimc"):
        kit_mim_coefficients(library)
    with pytest.raises(LookupError, match="no section ss"):
        kit_mim_coefficients(library, "ss")
