# Refpair MOS parts

import pytest

from belcell import kit as kits
from belcell.blocks import refpair, refpair_mos
from belcell.blocks.refpair_mos import (AMPLIFIER_PINS, BANK_PINS, DUMMY, PIN_HEIGHT, PIN_SPACING,
                                        Amplifier, Bank, Unit, amplifier_layout, bank_layout,
                                        centroids, interleave)
from belcell.geometry import Box, GeometryError, Layout

CENTROID_TOLERANCE_NM = 10
INTERNAL = ("S0", "S1", "S2", "S3", "S4", "SK", "D1")

# Families that share one centroid in each row
BANK_GROUPS = {
    "bottom": ("MT", "MP0", "MP1", "MP2", "MP3", "MP4"),
    "cascode": ("MC0", "MC1", "MC2", "MC3", "MC4"),
}
AMPLIFIER_GROUPS = (("ML1", "ML2"), ("MN2", "MN3"))


@pytest.fixture(scope="module")
def kit():
    return kits.load()


@pytest.fixture(scope="module")
def parts(kit):
    return {"bank": (bank_layout(kit), "VDD", BANK_PINS),
            "amplifier": (amplifier_layout(kit), "VSS", AMPLIFIER_PINS)}


def schematic_counts(kit, keep):
    counts = {}
    for device in refpair_mos.schematic_devices(kit).values():
        if keep(device):
            counts[device.family] = counts.get(device.family, 0) + 1
    return counts


def drawn_counts(units):
    counts = {}
    for unit in units:
        if not unit.dummy:
            counts[unit.family] = counts.get(unit.family, 0) + 1
    return counts


def spread(values):
    return max(values) - min(values)


@pytest.mark.parametrize("part", ["bank", "amplifier"])
def test_pins_on_met3_along_the_top_edge(parts, part):
    layout, supply, nets = parts[part]
    top = layout.bbox().y2
    assert {pin.net for pin in layout.pins} == {supply, *nets}
    assert len(layout.pins_of(supply)) >= 2
    assert not {pin.net for pin in layout.pins} & set(INTERNAL)
    boxes = sorted((pin.box for pin in layout.pins), key=lambda box: box.x1)
    for pin in layout.pins:
        assert pin.layer == "met3"
        assert pin.box.y2 == top
        assert min(pin.box.width, pin.box.height) >= PIN_HEIGHT
    assert min(b.x1 - a.x2 for a, b in zip(boxes, boxes[1:])) >= PIN_SPACING


@pytest.mark.parametrize("part", ["bank", "amplifier"])
def test_no_layer_above_met3(parts, part):
    layers = {layer for layer, _ in parts[part][0].shapes}
    assert not layers & {"via3", "met4", "via4", "met5", "mim", "mim_contact"}
    assert not parts[part][0].ports


def test_bank_draws_every_vdd_bodied_pmos(kit):
    bank = Bank(kit)
    pfet = kit.devices["pfet_5v"]
    expected = schematic_counts(kit, lambda d: d.model == pfet and d.body == "VDD" and d.family != "MS")
    assert drawn_counts(bank.units) == expected
    assert bank.kick().family == "MS"
    devices = refpair_mos.schematic_devices(kit)
    for unit in bank.units:
        if unit.dummy:
            assert (unit.drain, unit.gate, unit.source) == ("VDD", "VDD", "VDD")
            continue
        device = devices[unit.name]
        assert (unit.drain, unit.gate, unit.source) == (device.drain, device.gate, device.source)
        assert (unit.gate_box.width, unit.gate_box.height) == (device.width, device.length)


def test_amplifier_draws_a1_and_the_pulldown(kit):
    amplifier = Amplifier(kit)
    nfet = kit.devices["nfet_5v"]
    expected = schematic_counts(kit, lambda d: d.model == nfet and d.family != "MW")
    assert drawn_counts(amplifier.units) == expected
    devices = refpair_mos.schematic_devices(kit)
    for unit in amplifier.units:
        if unit.dummy:
            assert (unit.drain, unit.gate, unit.source) == ("VSS", "VSS", "VSS")
        else:
            assert (unit.gate_box.width, unit.gate_box.height) == \
                (devices[unit.name].width, devices[unit.name].length)

    # Count the pair's fingers from the primitive
    fingers = amplifier.pair.fingers(kit)
    sides = schematic_counts(kit, lambda d: d.body == "T")
    assert sum(f.role == "A" for f in fingers) == sides["MA"]
    assert sum(f.role == "B" for f in fingers) == sides["MB"]
    assert (amplifier.pair.width, amplifier.pair.length) == \
        (devices["MA_0"].width, devices["MA_0"].length)


def test_bank_centroids_coincide_in_each_row(kit):
    found = centroids(Bank(kit).units)
    assert sorted(found) == ["bottom0", "bottom1", "cascode0", "cascode1"]
    for row, families in found.items():
        group = BANK_GROUPS[row.rstrip("01")]
        assert set(group) <= set(families)
        assert spread([families[name] for name in group]) <= CENTROID_TOLERANCE_NM, (row, families)
        assert spread(list(families.values())) <= CENTROID_TOLERANCE_NM, (row, families)


def test_amplifier_centroids_coincide(kit):
    amplifier = Amplifier(kit)
    found = centroids(amplifier.units)["load"]
    for group in AMPLIFIER_GROUPS:
        assert spread([found[name] for name in group]) <= CENTROID_TOLERANCE_NM, (group, found)
    fingers = amplifier.pair.fingers(kit)
    sides = [[f.x for f in fingers if f.role == role] for role in "AB"]
    assert abs(sum(sides[0]) / len(sides[0]) - sum(sides[1]) / len(sides[1])) <= CENTROID_TOLERANCE_NM


def test_rows_end_in_dummies(kit):
    rows = {}
    for unit in Bank(kit).units + Amplifier(kit).units:
        rows.setdefault(unit.row, []).append(unit)
    for units in rows.values():
        units.sort(key=lambda unit: unit.column)
        assert units[0].dummy and units[-1].dummy


def test_cascodes_stand_above_their_bottom_units(kit):
    bank = Bank(kit)
    places = {(unit.row, unit.column): unit for unit in bank.units}
    for pair in (0, 1):
        for column in range(bank.columns):
            low, high = places[(f"bottom{pair}", column)], places[(f"cascode{pair}", column)]
            assert low.island.x1 <= high.island.x1 and high.island.x2 <= low.island.x2
            if low.family == "MT":
                assert high.dummy
            elif low.family == "MK":
                assert high.family == "MKC"
            elif not low.dummy:
                assert high.source == low.drain


def test_bank_is_near_square(parts):
    box = parts["bank"][0].bbox()
    assert 0.8 < box.width / box.height < 1.25


def test_sizes_follow_the_schematic(kit, monkeypatch):
    before = bank_layout(kit).bbox()
    monkeypatch.setitem(refpair.MIRROR, "l", refpair.MIRROR["l"] / 2)
    monkeypatch.setattr(refpair, "PAIR_FINGERS", 4)
    after = bank_layout(kit).bbox()
    assert after.height < before.height and after.width == before.width
    assert Amplifier(kit).pair.fingers_per_side == 4
    assert amplifier_layout(kit).bbox().width < 100000


def test_bank_refuses_branches_that_cannot_share_a_centroid(kit, monkeypatch):
    monkeypatch.setattr(refpair, "MIRROR_FINGERS", 6)
    with pytest.raises(GeometryError, match="multiple of 4"):
        Bank(kit)


def test_bank_refuses_two_sense_units(kit, monkeypatch):
    monkeypatch.setattr(refpair, "SENSE_FINGERS", 2)
    with pytest.raises(GeometryError, match="one sense unit"):
        Bank(kit)


def test_amplifier_refuses_unequal_loads(kit, monkeypatch):
    monkeypatch.setattr(refpair, "LOAD_FINGERS", 3)
    with pytest.raises(GeometryError):
        Amplifier(kit)


def test_interleave_order():
    assert interleave("A", "B", 4) == list("ABBAABBA")
    for count in (0, 3):
        with pytest.raises(GeometryError):
            interleave("A", "B", count)


def unit(name, row, x):
    box = Box(x, 0, x + 1000, 1000)
    return Unit(name, name, row, 0, "D", "G", "S", box, box)


def test_centroids_of_unequal_places_in_both_orders():
    for first, second in ((0, 4000), (4000, 0)):
        found = centroids([unit("A", "r", first), unit("B", "r", second),
                           unit(DUMMY, "r", 9000)])
        assert found == {"r": {"A": first + 500, "B": second + 500}}


def test_centroids_need_units():
    with pytest.raises(GeometryError):
        centroids([])
    with pytest.raises(GeometryError):
        centroids([unit(DUMMY, "r", 0)])


def pins_at(kit, gap, size=PIN_HEIGHT):
    cell = Layout("pins", kit)
    cell.pin("A", "met3", Box(0, 0, size, size))
    cell.pin("B", "met3", Box(size + gap, 0, 2 * size + gap, size))
    return cell


def test_pin_spacing_limit(kit):
    refpair_mos._check_pins(pins_at(kit, PIN_SPACING))
    with pytest.raises(GeometryError, match="closer"):
        refpair_mos._check_pins(pins_at(kit, PIN_SPACING - 5))
    with pytest.raises(GeometryError, match="under"):
        refpair_mos._check_pins(pins_at(kit, PIN_SPACING, PIN_HEIGHT - 5))


def test_unknown_family_fails(kit):
    with pytest.raises(GeometryError, match="no device"):
        refpair_mos.family(refpair_mos.schematic_devices(kit), "MX")
