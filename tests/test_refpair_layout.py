# Refpair assembly and channel routing

import pytest

from belcell import kit as kits
from belcell.blocks import refpair_layout as assembly
from belcell.geometry import Box, Layout, Pin


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def part(kit, name, nets, top=True, width=40000, pitch=3000):
    """A stand-in part: a met2 body with met3 pins along one edge."""
    cell = Layout(name, kit)
    cell.paint("met2", Box(0, 0, width, 20000))
    y = 18500 if top else 500
    for index, net in enumerate(nets):
        x = 2000 + index * pitch
        cell.pin(net, "met3", cell.paint("met3", Box(x, y, x + 1000, y + 1000)))
    return cell


def test_tracks_stack_in_order_without_overlap():
    tracks, top = assembly.plan_tracks(["VSS", "E1", "VDD"], 10000)
    assert tracks["VSS"].y1 == 10000
    assert tracks["E1"].y1 == tracks["VSS"].y2 + assembly.TRACK_GAP
    assert tracks["VDD"].height == assembly.WIDE_TRACK
    assert top == tracks["VDD"].y2


def test_conflict_found_between_two_nets_just_inside_spacing():
    gap = assembly.SPACING["met4"]
    left = Box(0, 0, 600, 5000)
    near = Box(600 + gap - 5, 0, 1200 + gap, 5000)
    found = assembly.conflicts({"A": [("met4", left)], "B": [("met4", near)]})
    assert len(found) == 1


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_conflict_clear_at_spacing_in_both_orders(order):
    gap = assembly.SPACING["met4"]
    boxes = {"A": [("met4", Box(0, 0, 600, 5000))],
             "B": [("met4", Box(600 + gap, 0, 1200 + gap, 5000))]}
    assert assembly.conflicts({net: boxes[net] for net in order}) == []


def test_same_net_never_conflicts():
    shapes = [("met4", Box(0, 0, 600, 5000)), ("met4", Box(300, 0, 900, 5000))]
    assert assembly.conflicts({"A": shapes}) == []


def test_other_layers_never_conflict():
    found = assembly.conflicts({"A": [("met4", Box(0, 0, 600, 5000))],
                                "B": [("met5", Box(0, 0, 1600, 5000))]})
    assert found == []


def test_assembly_joins_every_pin_to_its_track(kit):
    below = [part(kit, "low", ["VSS", "E2", "N2"])]
    above = [part(kit, "high", ["N2", "E1", "VDD"], top=False)]
    cell, tracks = assembly.assemble(kit, below, above, assembly.NETS)
    drops = [box for layer, box in cell.shapes if layer == "via4"]
    assert len(drops) == 6
    for net in ("VSS", "E2", "N2", "E1", "VDD"):
        track = tracks[net]
        assert any(layer == "met5" and box.y1 == track.y1 and box.y2 == track.y2
                   for layer, box in cell.shapes)


def test_assembly_flips_a_part_whose_pins_face_away(kit):
    below = [part(kit, "low", ["VSS", "E2"], top=False)]
    above = [part(kit, "high", ["E2", "VDD"], top=True)]
    cell, tracks = assembly.assemble(kit, below, above, assembly.NETS)
    channel = (tracks["VSS"].y1, tracks["VDD"].y2)
    pins = [box for layer, box in cell.shapes if layer == "via3"]
    below_pins = [box for box in pins if box.y2 < channel[0]]
    above_pins = [box for box in pins if box.y1 > channel[1]]
    assert len(below_pins) == 2 and len(above_pins) == 2
    # each pin sits next to the channel, not across its own part
    assert min(channel[0] - box.y2 for box in below_pins) < assembly.CHANNEL_MARGIN + 2000
    assert min(box.y1 - channel[1] for box in above_pins) < assembly.CHANNEL_MARGIN + 2000


def test_net_without_track_fails(kit):
    below = [part(kit, "low", ["VSS", "nowhere"])]
    with pytest.raises(assembly.RouteError, match="nowhere"):
        assembly.assemble(kit, below, [part(kit, "high", ["VDD"], top=False)], assembly.NETS)


def test_part_without_pins_fails(kit):
    empty = Layout("empty", kit)
    empty.paint("met2", Box(0, 0, 1000, 1000))
    with pytest.raises(assembly.RouteError, match="no pins"):
        assembly.pins_on_top(empty)


def test_pin_on_a_low_layer_fails(kit):
    low = part(kit, "low", ["VSS"])
    low.pins.append(Pin("E2", "met2", Box(9000, 18500, 10000, 19500)))
    with pytest.raises(assembly.RouteError, match="met2"):
        assembly.assemble(kit, [low], [part(kit, "high", ["E2"], top=False)], assembly.NETS)


def test_pins_that_collide_at_every_shift_fail(kit):
    # Two nets on one x in each tier: every shift of the upper tier keeps the lower clash
    low = part(kit, "low", ["E2", "N2"], pitch=1000)
    with pytest.raises(assembly.RouteError, match="conflicts"):
        assembly.assemble(kit, [low], [part(kit, "high", ["N2", "E2"], top=False)],
                          assembly.NETS, shift=0)


def test_compensation_plate_is_the_schematic_size(kit):
    cell = assembly.mim_layout(kit)
    plates = [box for layer, box in cell.shapes if layer == "mim"]
    assert len(plates) == 1
    assert (plates[0].width, plates[0].height) == (60000, 60000)
    assert {pin.net for pin in cell.pins} == {"O1", "VSS"}
