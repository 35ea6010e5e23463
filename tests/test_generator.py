# Generator core

import re

import pytest

from belcell import kit as kits
from belcell import magic, tcl
from belcell.geometry import Box, GeometryError, Layout
from belcell.primitives import guard, pnp
from belcell.primitives.guard import GuardRing
from belcell.primitives.pnp import PnpArray


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


def test_unknown_kit_fails():
    print("load the made-up kit nokit")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")


def test_missing_kit_folder_fails(tmp_path):
    print("load sky130A from an empty PDK root")
    with pytest.raises(kits.KitError, match="no folder"):
        kits.load("sky130A", pdk_root=tmp_path)


def test_off_grid_rectangle_fails(kit):
    print("paint a box 2 nm off the 5 nm grid")
    cell = Layout("probe", kit)
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        cell.rect("met1", 0, 0, 502, 500)


def test_unknown_layer_fails(kit):
    print("paint a layer the kit does not have")
    with pytest.raises(GeometryError, match="no layer 'nokit_metal'"):
        Layout("probe", kit).rect("nokit_metal", 0, 0, 500, 500)


def test_empty_box_fails(kit):
    print("paint an empty box")
    with pytest.raises(GeometryError, match="empty box"):
        Layout("probe", kit).rect("met1", 0, 0, 0, 500)


def test_port_order_must_match(kit):
    print("order ports that were not drawn")
    cell = Layout("probe", kit)
    box = cell.rect("met1", 0, 0, 500, 500)
    cell.port("A", "met1", box)
    with pytest.raises(GeometryError, match="differ from the drawn ones"):
        cell.order_ports(["A", "B"])


def test_tcl_in_magic_units(kit):
    print("write a box in Magic's 5 nm internal units")
    cell = Layout("probe", kit)
    box = cell.rect("met1", 0, 0, 1000, 500)
    cell.port("A", "met1", box)
    script = tcl.script(cell, "/tmp/probe.gds", "/tmp")
    assert "box values 0 0 200 100\npaint metal1" in script
    assert "port make 1" in script


def test_magic_unknown_layer_fails(kit, tmp_path):
    print("run Magic on a script that paints a layer sky130A lacks")
    with pytest.raises(magic.MagicError):
        magic.run("box values 0 0 100 100\npaint nokitlayer\n", tmp_path / "run", kit)


def test_magic_tcl_error_fails(kit, tmp_path):
    print("run Magic on a script with a Tcl error")
    with pytest.raises(magic.MagicError, match="tcl error"):
        magic.run("nokit_command 1 2 3\n", tmp_path / "run", kit)


def test_magic_good_script_runs(kit, tmp_path):
    print("run Magic on a script that paints one box")
    log = magic.run("box values 0 0 100 100\npaint metal1\n", tmp_path / "run", kit)
    assert magic.DONE in log


def test_magic_log_without_end_fails():
    print("scan a log that stops before the end marker")
    assert "the script did not run to its end" in magic.faults("Loading sky130A\n")


@pytest.mark.parametrize("rings, dummies", [(1, 16), (2, 40)])
def test_array_roles(rings, dummies):
    print(f"count the sites of an array with {rings} dummy rings")
    array = PnpArray("probe", unit="3p40", dummy_rings=rings)
    roles = [role for _, _, role in array.sites()]
    assert roles.count("Q1") == 1
    assert roles.count("Q2") == 8
    assert roles.count("D") == dummies
    centre = array.size // 2
    assert array.role(centre, centre) == "Q1"


def test_array_needs_a_dummy_ring():
    print("ask for an array without dummies")
    with pytest.raises(ValueError, match="at least one dummy ring"):
        PnpArray("probe", dummy_rings=0)


def test_array_schematic(kit):
    print("render the pnp_cc8_m schematic")
    text = PnpArray("pnp_cc8_m").schematic(kit)
    print(text)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 25
    assert not any(re.search(r"\bm\s*=", line) for line in devices)
    emitters = [line.split()[3] for line in devices]
    assert emitters.count("E1") == 1 and emitters.count("E2") == 8 and emitters.count("B") == 16
    assert ".subckt pnp_cc8_m E1 E2 B C" in text


def test_guard_ring_kind():
    print("ask for a guard ring of an unknown kind")
    with pytest.raises(ValueError, match="unknown guard ring kind"):
        GuardRing("probe", "nokit", 10000)


def clipped(shapes, layer, window):
    """Shapes of one layer inside a window, relative to its lower left corner."""
    found = set()
    for name, box in shapes:
        if name != layer:
            continue
        x1, y1 = max(box.x1, window.x1), max(box.y1, window.y1)
        x2, y2 = min(box.x2, window.x2), min(box.y2, window.y2)
        if x1 < x2 and y1 < y2:
            found.add((x1 - window.x1, y1 - window.y1, x2 - window.x1, y2 - window.y1))
    return found


@pytest.mark.parametrize("name, unit, rings", [("pnp_cc8_s", "0p68", 1), ("pnp_cc8_m", "3p40", 1),
                                               ("pnp_cc8_l", "3p40", 2)])
def test_active_units_are_wired_alike(kit, name, unit, rings):
    print(f"compare the metal over the nine active units of {name}")
    array = PnpArray(name, unit=unit, dummy_rings=rings)
    cell = array.layout(kit)
    site = kit.pnp_units[unit]
    seen = {}
    for column, row, role in array.sites():
        if role == "D":
            continue
        x, y = column * site.pitch, row * site.pitch
        emitter = Box(x + site.emitter[0], y + site.emitter[0], x + site.emitter[1], y + site.emitter[1])
        views = tuple(frozenset(clipped(cell.shapes, layer, emitter))
                      for layer in ("via1", "met2", "via2", "met3"))
        seen.setdefault(views, []).append(role)

        # Centre one via1 on the emitter
        (via,) = views[0]
        assert ((via[0] + via[2]) / 2, (via[1] + via[3]) / 2) == (emitter.width / 2, emitter.height / 2)
        assert not views[2] and not views[3], f"{role} at {column}, {row} lies under via2 or met3"
    print(f"  {len(seen)} arrangement over {sum(map(len, seen.values()))} units")
    assert len(seen) == 1, seen


def test_e2_bands_reach_both_sides_alike(kit):
    print("measure how far the E2 bands of pnp_cc8_m reach past the array on each side")
    array = PnpArray("pnp_cc8_m")
    cell = array.layout(kit)
    site = kit.pnp_units["3p40"]
    span = array.size * site.pitch
    for row in (1, 2, 3):
        y = row * site.pitch + site.centre
        bands = [box for layer, box in cell.shapes if layer == "met2" and box.y1 < y < box.y2]
        left = min(box.x1 for box in bands)
        right = max(box.x2 for box in bands)
        print(f"  row {row}: {left} to {right} nm")
        assert left + right == span


def test_design_values_keep_the_kit_rules(kit):
    print("hold the named design values of the arrays and rings to the kit rules")
    rules = kit.rules
    assert pnp.SPINE_WIDTH >= rules.met3_width and pnp.SPINE_GAP >= rules.met3_spacing
    assert pnp.SPINE_VIA >= rules.via2 and pnp.SPINE_VIA <= pnp.SPINE_WIDTH
    assert pnp.BAND_CUT >= rules.met2_spacing
    assert min(pnp.EMITTER_VIA.values()) >= rules.via1
    assert min(pnp.BASE_VIA) >= rules.via1
    assert pnp.DUMMY_TIE >= rules.met1_width
    assert pnp.TAP_CONTACT_END >= rules.tap_licon_enclosure
    assert guard.WELL_WIDTH >= rules.nwell_width
    assert (guard.WELL_WIDTH - guard.TAP_WIDTH) // 2 >= rules.nwell_nsd_enclosure
    for unit in kit.pnp_units.values():
        gap = unit.pitch - (unit.base[1] - unit.base[0])
        print(f"  {unit.device}: bases {gap} nm apart")
        assert gap >= rules.nwell_spacing
        assert all(value % rules.grid == 0 for value in (unit.pitch, *unit.base, *unit.emitter))
