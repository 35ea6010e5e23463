# Reference pair resistors

import dataclasses
import itertools

import pytest

from belcell import kit as kits
from belcell.blocks import refpair_resistors as resistors
from belcell.blocks.refpair import RefPair, Sizing
from belcell.geometry import Box, GeometryError, Layout

NETS = {"N2", "E2", "VBG1", "EA", "Y", "EB", "VBG2", "VSS"}
LAYERS = {"pwell", "ptap", "ptap_contact", "li", "mcon", "met1", "via1", "met2", "via2", "met3",
          "res_xhigh", "res_head"}
CENTROID_TOLERANCE_NM = 10
LENGTH_TOLERANCE = 0.005
PIN_GAP_NM = 2000


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


@pytest.fixture(scope="module")
def cell(kit):
    return resistors.resistors_layout(kit)


@pytest.fixture(scope="module")
def rows(kit):
    return resistors.rows(kit)


def schematic_units(kit):
    """Count and l in um of every resistor string, read from the schematic's device lines."""
    names = Sizing.load().strings(kit)
    found = {}
    for _, members in RefPair().groups(kit):
        for device in members:
            name = device["name"].rsplit("_", 1)[0]
            if name in names:
                count = found.get(name, (0, None))[0]
                found[name] = (count + 1, float(device["params"].removeprefix("l=")))
    return found


def off_middle(bars):
    """Own centroid of each string in a bar list, in nm from the middle of the outer bars."""
    middle = (bars[0].centre + bars[-1].centre) / 2
    strings = {bar.string for bar in bars if bar.string}
    return {name: abs(sum(bar.centre for bar in bars if bar.string == name)
                      / sum(1 for bar in bars if bar.string == name) - middle)
            for name in strings}


def string(name, count, bar="xhigh_5p73", first="A", last="B"):
    return resistors.String(name, first, last, count, bar, 40000)


# Pins
def test_every_net_has_a_met3_pin_on_the_top_edge(cell):
    top = cell.bbox().y2
    assert {pin.net for pin in cell.pins} == NETS
    assert len(cell.pins_of("VSS")) >= 2
    for pin in cell.pins:
        assert pin.layer == "met3"
        assert pin.box.y2 == top
        assert pin.box.width >= 1000 and pin.box.height >= 1000
        assert ("met3", pin.box) in cell.shapes


def test_pins_lie_two_um_apart(cell):
    pins = sorted(cell.pins, key=lambda pin: pin.box.x1)
    assert min(right.box.x1 - left.box.x2 for left, right in zip(pins, pins[1:])) >= PIN_GAP_NM


def test_close_pins_are_refused(kit):
    cell = Layout("close", kit)
    cell.pin("A", "met3", Box(0, 0, 1200, 1200))
    cell.pin("B", "met3", Box(3195, 0, 4395, 1200))
    with pytest.raises(GeometryError, match="closer"):
        resistors.check_pins(cell)
    cell.pins[1] = dataclasses.replace(cell.pins[1], box=Box(3200, 0, 4400, 1200))
    resistors.check_pins(cell)


def test_only_layers_up_to_met3(cell):
    assert {layer for layer, _ in cell.shapes} <= LAYERS


# Units
def test_every_schematic_unit_is_one_bar_with_its_l(kit, rows):
    bars = {row: resistors.Row(kit, found).bar for row, found in rows.items()}
    drawn = {}
    for row, found in rows.items():
        for bar in found:
            if bar.string:
                count, lengths = drawn.get(bar.string, (0, set()))
                drawn[bar.string] = (count + 1,
                                     lengths | {(bar.length + bars[row].extracted_extra) / 1000})
    for name, (count, length) in schematic_units(kit).items():
        assert drawn[name][0] == count
        (extracted,) = drawn[name][1]
        assert abs(extracted - length) <= LENGTH_TOLERANCE * length


def test_each_row_has_a_dummy_at_each_end(rows):
    for bars in rows.values():
        assert [bar.index for bar in bars if bar.dummy] == [0, len(bars) - 1]
        assert bars[0].top == bars[0].bottom == "VSS"


def test_drawn_bodies_match_the_bar_list(cell, rows):
    bodies = sorted(box.height for layer, box in cell.shapes if layer == "res_xhigh"
                    and box.height > box.width)
    across = sorted(box.width for layer, box in cell.shapes if layer == "res_xhigh"
                    and box.width > box.height)
    assert bodies == sorted(bar.length for bar in rows["core"])
    assert across == sorted(bar.length for bar in rows["divider"])


# Common centroid
def test_every_string_centroid_is_on_the_row_middle(rows):
    for bars in rows.values():
        for name, offset in off_middle(bars).items():
            assert offset <= CENTROID_TOLERANCE_NM, name


def test_a_shifted_string_is_off_the_middle(rows):
    bars = list(rows["core"])
    first = next(index for index, bar in enumerate(bars) if bar.string == "R1")
    moved = bars[first].centre + 11
    bars[first] = dataclasses.replace(bars[first], centre=moved)
    assert off_middle(bars)["R1"] > CENTROID_TOLERANCE_NM / 2


def test_order_is_mirrored_whatever_the_string_order():
    strings = [string("Ra", 20), string("Rb", 8), string("R1", 2)]
    orders = {tuple(resistors.doublet_order(list(order)))
              for order in itertools.permutations(strings)}
    assert len(orders) == 1
    (order,) = orders
    assert order == order[::-1]
    assert order[0] == "Ra" and order[len(order) // 2] == "R1"


# Bad plans
def test_an_odd_count_is_refused():
    with pytest.raises(GeometryError, match="even count"):
        resistors.doublet_order([string("Ra", 20), string("Rb", 7)])


def test_two_middle_doublets_are_refused():
    with pytest.raises(GeometryError, match="middle doublet"):
        resistors.doublet_order([string("R1", 2), string("Rb", 6)])


def test_a_width_with_no_bar_is_refused(kit):
    bare = dataclasses.replace(kit, resistor_bars={"xhigh_5p73": kit.resistor_bars["xhigh_5p73"]})
    with pytest.raises(GeometryError, match="no resistor bar 0.69"):
        resistors.resistor_strings(bare)


def test_a_body_end_away_from_the_dummies_is_refused(kit):
    strings = [string("Rc2", 4, "xhigh_0p69", last="VSS"), string("Rc1", 8, "xhigh_0p69")]
    bars = resistors.row_bars("divider", strings, kit)
    row = resistors.Row(kit, bars)
    with pytest.raises(GeometryError, match="not beside a dummy"):
        row.draw(Layout("bad", kit))
