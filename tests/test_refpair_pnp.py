# Refpair PNP part

from collections import Counter
from dataclasses import replace

import pytest

from belcell import kit as kits
from belcell.blocks.refpair import CORE_RATIO, QA_UNITS, Sizing
from belcell.blocks.refpair_pnp import LegArray, arrays, pnp_layout

# Take the contract's limits apart from the code
NETS = {"E1", "E2", "EA", "EB", "VSS"}
ALLOWED_LAYERS = {"pwell", "pnp_base", "pdiff", "pdiff_contact", "ptap", "ptap_contact", "ntap",
                  "ntap_contact", "li", "mcon", "met1", "via1", "met2", "via2", "met3"}
PIN_SIDE = 1000
PIN_SPACING = 2000


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def sizing(qb_units):
    return replace(Sizing.load(), qb_units=qb_units)


@pytest.fixture(scope="module", params=[1, 2])
def drawn(request, kit):
    return request.param, pnp_layout(kit, sizing(request.param))


def roles(qb_units):
    core, legs = arrays(sizing(qb_units))
    return Counter(role for *_, role in core.sites() + legs.sites())


@pytest.mark.parametrize("qb_units", [1, 2, 3])
def test_device_counts(qb_units):
    found = roles(qb_units)
    assert (found["Q1"], found["Q2"], found["QA"], found["QB"]) == \
        (1, CORE_RATIO, QA_UNITS, qb_units)


def test_legs_fill_three_columns():
    legs = LegArray("probe", 2)
    assert len(legs.sites()) == 3 * legs.rows == 18


def test_every_site_is_drawn(drawn):
    qb_units, layout = drawn
    bases = [box for layer, box in layout.shapes if layer == "pnp_base"]
    assert len(bases) == sum(roles(qb_units).values())


def test_pins_name_every_net(drawn):
    _, layout = drawn
    assert {pin.net for pin in layout.pins} == NETS
    assert len(layout.pins_of("VSS")) >= 2
    assert not layout.ports


def test_pins_are_met3_pads_on_the_top_edge(drawn):
    _, layout = drawn
    top = layout.bbox().y2
    for pin in layout.pins:
        assert pin.layer == "met3"
        assert pin.box.width >= PIN_SIDE and pin.box.height >= PIN_SIDE
        assert pin.box.y2 == top


def test_pins_keep_apart(drawn):
    _, layout = drawn
    boxes = sorted((pin.box for pin in layout.pins), key=lambda box: box.x1)
    gaps = [right.x1 - left.x2 for left, right in zip(boxes, boxes[1:])]
    assert min(gaps) >= PIN_SPACING


def test_pins_lie_on_drawn_met3(drawn):
    _, layout = drawn
    metal = [box for layer, box in layout.shapes if layer == "met3"]
    for pin in layout.pins:
        assert any(box.x1 <= pin.box.x1 and box.y1 <= pin.box.y1 and
                   box.x2 >= pin.box.x2 and box.y2 >= pin.box.y2 for box in metal), pin


def test_layers_stop_at_met3(drawn):
    _, layout = drawn
    assert {layer for layer, _ in layout.shapes} <= ALLOWED_LAYERS


def test_guard_ring_encloses_everything(drawn):
    _, layout = drawn
    bbox = layout.bbox()
    taps = [box for layer, box in layout.shapes if layer == "ptap"]
    assert any(box.x1 == bbox.x1 and box.x2 == bbox.x2 and box.y1 == bbox.y1 for box in taps)
    assert any(box.x1 == bbox.x1 and box.x2 == bbox.x2 and box.y2 == bbox.y2 for box in taps)


def test_legs_grow_with_qb(kit):
    one = pnp_layout(kit, sizing(1)).bbox()
    two = pnp_layout(kit, sizing(2)).bbox()
    assert two.width == one.width and two.height > one.height


@pytest.mark.parametrize("qb_units", [0, -1, 1.5, True, None])
def test_bad_qb_units_raise(kit, qb_units):
    with pytest.raises(ValueError, match="qb_units"):
        pnp_layout(kit, sizing(qb_units))


def test_legs_alone_refuse_no_qb():
    with pytest.raises(ValueError, match="qb_units"):
        LegArray("probe", 0)
