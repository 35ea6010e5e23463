# Differential pair generator and offset bench

import re
from fractions import Fraction

import jinja2
import klayout.db as db
import pytest

from belcell import kit as kits
from belcell import sim
from belcell.geometry import ring_sides
from belcell.primitives import CELLS, diffpair
from belcell.primitives.diffpair import DiffPair
from belcell.templates import render

BENCH = "bench_pair.sp.j2"
SIZES = ["diffpair_s", "diffpair_m", "diffpair_l"]
FIGURES = ["offset_mv", "balance_mv", "gm_us", "id1_ua", "id2_ua", "vs"]
METALS = ("met1", "met2", "met3")
PAIR_ORDER = {"diffpair_s": "ABBA", "diffpair_m": "ABBA", "diffpair_l": "ABBAABBA"}
DEVICE = "msky130_fd_pr__pfet_g5v0d10v5"
TAIL_A = 4e-6

# Skip the model checks on loading, as the kit's own spinit does
INIT = ("set ng_nomodcheck",)


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


@pytest.fixture(scope="module")
def drawn(kit):
    cells = {}
    for name in SIZES:
        cell = CELLS[name].make()
        cells[name] = (cell, cell.layout(kit), cell.frame(kit))
    return cells


def region(layout, layer):
    found = db.Region()
    for name, box in layout.shapes:
        if name == layer:
            found.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
    return found.merged()


def boxes(layout, layer):
    return [box for name, box in layout.shapes if name == layer]


def net(layout, layer, port):
    """The merged piece of one metal that carries a port's label."""
    label = next(p for p in layout.ports if p.name == port)
    assert label.layer == layer
    probe = db.Region(db.Box(label.box.x1, label.box.y1, label.box.x2, label.box.y2))
    return region(layout, layer).interacting(probe)


def local(found, x, frame):
    """The boxes over one finger or region, leaving out the ring and the buses."""
    return [box for box in found if box.x1 < x < box.x2 and box.width < frame.pitch]


def inside(piece, box):
    return (db.Region(db.Box(box.x1, box.y1, box.x2, box.y2)) - piece).is_empty()


# Generator

@pytest.mark.parametrize("name", SIZES)
def test_ports_in_order_on_metal(drawn, name):
    print(f"list the ports of {name} and their layers")
    cell, layout, _ = drawn[name]
    assert [port.name for port in layout.ports] == ["INP", "INN", "D1", "D2", "S"]
    assert [port.index for port in layout.ports] == [1, 2, 3, 4, 5]
    assert all(port.layer in METALS for port in layout.ports)
    assert f".subckt {name} INP INN D1 D2 S\n" in cell.schematic(kits.load())


@pytest.mark.parametrize("name", SIZES)
def test_fingers_in_abba_order(drawn, name):
    cell = drawn[name][0]
    roles = cell.roles()
    print(f"{name}: {''.join(roles)}")
    assert roles[0] == roles[-1] == "D"
    assert "D" not in roles[1:-1]
    assert roles[1:-1].count("A") == roles[1:-1].count("B") == cell.fingers_per_side
    pairs = roles[1:-1]
    assert all(pairs[i] == pairs[i + 1] for i in range(0, len(pairs), 2))
    assert "".join(pairs[::2]) == PAIR_ORDER[name]


@pytest.mark.parametrize("name", SIZES)
def test_each_drain_is_shared_by_one_side(kit, drawn, name):
    cell = drawn[name][0]
    nets = cell.region_nets()
    print(f"{name}: regions {' '.join(nets)}")
    assert nets[0] == nets[1] == nets[-1] == nets[-2] == "S"
    for finger in cell.fingers(kit):
        terminals = {finger.left, finger.right}
        if finger.role == "D":
            assert terminals == {"S"} and finger.gate == "S"
        else:
            gate, drain = diffpair.SIDES[finger.role]
            assert finger.gate == gate and terminals == {"S", drain}


@pytest.mark.parametrize("name", SIZES)
def test_dummies_sit_on_source(kit, drawn, name):
    print(f"trace the dummy gates and diffusion of {name} to the S ring")
    cell, layout, frame = drawn[name]
    source = net(layout, "met1", "S")
    fingers = cell.fingers(kit)
    for finger in (fingers[0], fingers[-1]):
        assert finger.role == "D"
        contacts = [box for box in local(boxes(layout, "mcon"), finger.x, frame)
                    if box.y2 <= 0 or box.y1 >= frame.width]
        assert len(contacts) == 2
        assert all(inside(source, box) for box in contacts)
        for k in (finger.index, finger.index + 1):
            x = frame.region_centre(k)
            strips = [box for box in local(boxes(layout, "mcon"), x, frame)
                      if box.y1 >= 0 and box.y2 <= frame.width]
            assert len(strips) == 1 and inside(source, strips[0])

    # Close the ring in n-tap and in met1 around the row
    ring = frame.ring()
    assert all(inside(source, side) for side in ring_sides(ring, diffpair.RING_WIDTH))
    taps = list(region(layout, "mv_ntap").each())
    assert len(taps) == 1 and taps[0].holes() == 1
    assert taps[0].bbox() == db.Box(ring.x1, ring.y1, ring.x2, ring.y2)
    row = db.Region(db.Box(0, 0, frame.row, frame.width))
    assert (row & db.Region(taps[0])).is_empty()


@pytest.mark.parametrize("name", SIZES)
def test_every_finger_reaches_its_ports(kit, drawn, name):
    print(f"trace the gate and drain vias of {name} to their labelled buses")
    cell, layout, frame = drawn[name]
    buses = {port: net(layout, "met2", port) for port in ("INP", "INN", "D1", "D2")}
    vias = boxes(layout, "via1")
    for finger in cell.fingers(kit):
        on_gate = local(vias, finger.x, frame)
        if finger.role == "D":
            assert on_gate == []
            continue
        gate, drain = diffpair.SIDES[finger.role]
        assert len(on_gate) == 1 and inside(buses[gate], on_gate[0])
        assert not any(inside(buses[other], on_gate[0]) for other in buses if other != gate)
    for k, region_net in enumerate(cell.region_nets()):
        x = frame.region_centre(k)
        on_region = local(vias, x, frame)
        if region_net == "S":
            assert on_region == []
        else:
            assert len(on_region) == 1 and inside(buses[region_net], on_region[0])
    assert len(vias) == 3 * cell.fingers_per_side


@pytest.mark.parametrize("name", SIZES)
def test_fingers_share_size_and_pitch(drawn, name):
    cell, layout, frame = drawn[name]
    gates = (region(layout, "poly") & region(layout, "mv_pdiff")).each()
    gates = sorted((polygon.bbox() for polygon in gates), key=lambda box: box.left)
    print(f"{name}: {len(gates)} gates of {gates[0].width()} x {gates[0].height()} nm")
    assert len(gates) == len(cell.roles())
    assert {(box.width(), box.height()) for box in gates} == {(cell.length, cell.width)}
    steps = {b.left - a.left for a, b in zip(gates, gates[1:])}
    assert steps == {frame.pitch}


@pytest.mark.parametrize("name", SIZES)
def test_centroids_coincide(kit, drawn, name):
    cell, _, frame = drawn[name]
    centres = {"A": [], "B": []}
    for finger in cell.fingers(kit):
        if finger.role in centres:
            centres[finger.role].append(Fraction(finger.x))
    a = sum(centres["A"]) / len(centres["A"])
    b = sum(centres["B"]) / len(centres["B"])
    print(f"{name}: centroids A {float(a)} nm, B {float(b)} nm, row middle {frame.row / 2} nm")
    assert a == b == Fraction(frame.row, 2)


@pytest.mark.parametrize("name", SIZES)
def test_drawing_mirrors_about_the_middle(drawn, name):
    print(f"mirror {name} about the middle of the row on every layer")
    _, layout, frame = drawn[name]
    flip = db.Trans(db.Trans.M90, db.Vector(frame.row, 0))
    for layer in {layer for layer, _ in layout.shapes}:
        shapes = region(layout, layer)
        assert (shapes ^ shapes.transformed(flip)).is_empty(), layer
    for port in layout.ports:
        assert port.box.x1 + port.box.x2 == frame.row


@pytest.mark.parametrize("name", SIZES)
def test_both_sides_wired_alike(kit, drawn, name):
    print(f"compare the gate and drain wiring of the two sides of {name}")
    cell, layout, frame = drawn[name]
    met1 = boxes(layout, "met1")
    wiring = {"A": set(), "B": set()}
    counts = {"A": 0, "B": 0}

    def shape(box):
        """Width and reach beyond the row, alike for a wire and its mirror image."""
        below, above = -box.y1, box.y2 - frame.width
        return box.width, max(below, above), min(below, above)

    # Gate stubs, each with its own contact stack
    for finger in cell.fingers(kit):
        if finger.role == "D":
            continue
        stubs = local(met1, finger.x, frame)
        contacts = local(boxes(layout, "poly_contact"), finger.x, frame)
        assert len(stubs) == 1 and len(contacts) == 1
        wiring[finger.role].add(("gate", *shape(stubs[0])))
        counts[finger.role] += 1

    # Drain strips
    side_of = {drain: side for side, (_, drain) in diffpair.SIDES.items()}
    for k, region_net in enumerate(cell.region_nets()):
        if region_net == "S":
            continue
        x = frame.region_centre(k)
        strips = local(met1, x, frame)
        assert len(strips) == 1
        wiring[side_of[region_net]].add(("drain", *shape(strips[0])))
    print(f"  A: {sorted(wiring['A'])}")
    print(f"  B: {sorted(wiring['B'])}")
    assert counts["A"] == counts["B"] == cell.fingers_per_side
    assert wiring["A"] == wiring["B"]
    assert len(wiring["A"]) == 2


@pytest.mark.parametrize("name", SIZES)
def test_drawing_on_grid(kit, drawn, name):
    _, layout, _ = drawn[name]
    grid = kit.rules.grid
    values = [v for _, box in layout.shapes for v in (box.x1, box.y1, box.x2, box.y2)]
    values += [v for port in layout.ports
               for v in (port.box.x1, port.box.y1, port.box.x2, port.box.y2)]
    print(f"{name}: {len(values)} coordinates on the {grid} nm grid")
    assert all(value % grid == 0 for value in values)


@pytest.mark.parametrize("params, message", [
    (dict(width=4000, length=2000, fingers=2), "multiple of 4"),
    (dict(width=4000, length=2000, fingers=6), "multiple of 4"),
    (dict(width=4000, length=2000, fingers=0), "multiple of 4"),
    (dict(width=4000, length=495, fingers=4), "below 500 nm"),
    (dict(width=285, length=2000, fingers=4), "no room for a contact"),
])
def test_unsound_sizes_fail(kit, params, message):
    print(f"draw a pair with {params}")
    with pytest.raises(ValueError, match=message):
        DiffPair("diffpair_probe", **params).layout(kit)


def test_smallest_sound_size_draws(kit):
    print("draw a pair at the shortest gate and the narrowest contacted finger")
    cell = DiffPair("diffpair_probe", width=290, length=500, fingers=4)
    layout = cell.layout(kit)
    gates = (region(layout, "poly") & region(layout, "mv_pdiff")).each()
    assert {(box.bbox().width(), box.bbox().height()) for box in gates} == {(500, 290)}


@pytest.mark.parametrize("name", SIZES)
def test_schematic_lists_every_finger(kit, drawn, name):
    cell = drawn[name][0]
    text = cell.schematic(kit)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    print(f"{name}: {len(lines)} device lines")
    assert len(lines) == len(cell.roles())
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    w, l = f"w={cell.width / 1000:g}", f"l={cell.length / 1000:g}"
    for line, finger in zip(lines, cell.fingers(kit)):
        words = line.split()
        assert words[0] == f"X{finger.role}{finger.index}"
        assert words[2] == finger.gate and words[4] == "S"
        assert {words[1], words[3]} == {finger.left, finger.right}
        assert words[5:] == [kit.devices["pfet_5v"], w, l]


# Bench rendering

def bench(netlist, cell="diffpair_m", corner="tt", temp=27, vdd=3.3):
    return render(BENCH, model_lib=kits.load().model_lib, corner=corner, netlist=netlist,
                  cell=cell, current="4u", common_mode="1.0", drain="0.5", step="2m",
                  temp=temp, vdd=vdd)


def inline_corner(deck, corner="tt"):
    """Replace the .lib line by the lines of its section, which ngspice loads in a tenth of the time."""
    model_lib = kits.load().model_lib
    line = f".lib {model_lib} {corner}\n"
    assert deck.count(line) == 1
    section, inside_section = [], False
    for text in model_lib.read_text().splitlines():
        words = text.split()
        if words[:2] == [".lib", corner]:
            inside_section = True
        elif words[:2] == [".endl", corner]:
            break
        elif inside_section and words and words[0] == ".include":
            section.append(f".include {model_lib.parent / words[1]}")
        elif inside_section and words and words[0] == ".param":
            section.append(text)
    assert section, f"no section {corner} in {model_lib}"
    return deck.replace(line, "\n".join(section) + "\n")


def test_render_fills_the_bench():
    print("render the bench")
    deck = bench("n.spice", corner="ss")
    assert deck.startswith("* diffpair_m input offset testbench\n")
    assert f".lib {kits.load().model_lib} ss\n" in deck
    assert ".include n.spice\n" in deck
    assert "Xdut INP INN D1 D2 S diffpair_m\n" in deck
    assert "ITAIL vdd S DC 4u\n" in deck
    assert "dc VDIF -2m 2m 2m\n" in deck
    assert "set num_threads=1" in deck


@pytest.mark.parametrize("left_out", ["netlist", "cell", "current", "common_mode", "drain",
                                      "step", "temp", "vdd"])
def test_render_missing_variable_fails(left_out):
    print(f"render without {left_out}")
    given = dict(model_lib="m.lib", corner="tt", netlist="n.spice", cell="diffpair_m",
                 current="4u", common_mode="1.0", drain="0.5", step="2m", temp=None, vdd=None)
    del given[left_out]
    with pytest.raises(jinja2.UndefinedError):
        render(BENCH, **given)


def test_signoff_deck_takes_corner_values_and_signoff_size(kit, tmp_path):
    print("render the signoff deck from the module")
    size = CELLS["diffpair_m"]
    assert size.signoff
    deck = diffpair.bench_deck(size, kit, tmp_path / "diffpair_m.spice")
    assert ".temp" not in deck
    assert ".param vdd" not in deck
    assert "VDD vdd 0 {vdd}\n" in deck
    assert f"ITAIL vdd S DC {size.currents[0]}\n" in deck
    assert f".include {(tmp_path / 'diffpair_m.spice').resolve()}\n" in deck


# Offset measurement on the schematic

def plant(deck, node, millivolts):
    """Put a source in series with one gate, after the node the bench measures."""
    instance = "Xdut INP INN D1 D2 S diffpair_m\n"
    assert deck.count(instance) == 1
    gate = f"{node}_GATE"
    wired = instance.replace(f" {node} ", f" {gate} ")
    return deck.replace(instance, f"VOS {gate} {node} DC {millivolts:.4f}m\n{wired}")


@pytest.fixture(scope="module")
def schematic(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_schematic")
    netlist = folder / "diffpair_m.spice"
    netlist.write_text(CELLS["diffpair_m"].make().schematic(kit))
    return netlist.resolve()


@pytest.fixture(scope="module")
def runs(schematic, tmp_path_factory):
    done = {}

    def run(key, deck, required=FIGURES):
        if key not in done:
            print(f"simulate {key}")
            folder = tmp_path_factory.mktemp("pair_run")
            done[key] = sim.run(inline_corner(deck), folder / "run", required=required,
                                init=INIT)
            print(f"  {done[key].figures}, {done[key].cpu_s:.2f} s CPU")
        return done[key]
    return run


def test_schematic_pair_has_no_offset(runs, schematic):
    figures = runs("plain", bench(schematic)).figures
    print(f"offset {figures['offset_mv']:.3e} mV on the schematic")
    assert figures["offset_mv"] < 1e-4
    assert figures["offset_mv"] == pytest.approx(abs(figures["balance_mv"]), abs=1e-12)


@pytest.mark.parametrize("node, sign", [("INP", -1), ("INN", 1)])
def test_planted_offset_is_read_back(runs, schematic, node, sign):
    figures = runs(f"1 mV on {node}", plant(bench(schematic), node, 1.0)).figures
    print(f"1.000 mV in series with {node}: balance {figures['balance_mv']:.5f} mV, "
          f"offset {figures['offset_mv']:.5f} mV")
    assert figures["balance_mv"] == pytest.approx(sign * 1.0, rel=0.02)
    assert figures["offset_mv"] == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("millivolts, over", [(0.52, True), (0.48, False)])
def test_offset_either_side_of_the_limit(runs, schematic, millivolts, over):
    figures = runs(f"{millivolts} mV on INN", plant(bench(schematic), "INN", millivolts)).figures
    print(f"{millivolts} mV planted reads {figures['offset_mv']:.4f} mV against the 0.5 mV row")
    assert (figures["offset_mv"] > 0.5) == over
    assert figures["offset_mv"] == pytest.approx(millivolts, rel=0.02)


def test_gm_matches_the_devices(kit, runs, schematic):
    deck = bench(schematic)
    sides = {"A": [], "B": []}
    for finger in CELLS["diffpair_m"].make().fingers(kit):
        if finger.role in sides:
            sides[finger.role].append(f"@m.xdut.x{finger.role.lower()}{finger.index}.{DEVICE}[gm]")
    probes = ["op"]
    for role, names in sides.items():
        probes.append(f"let gm_{role.lower()}_us = ({' + '.join(names)})*1e6")
        probes.append(f"print gm_{role.lower()}_us")
    deck = deck.replace(".endc\n", "\n".join(probes) + "\n.endc\n")
    figures = runs("device gm", deck, required=FIGURES + ["gm_a_us", "gm_b_us"]).figures
    print(f"bench gm {figures['gm_us']:.4f} uS, device sums A {figures['gm_a_us']:.4f} uS, "
          f"B {figures['gm_b_us']:.4f} uS")
    assert figures["gm_us"] == pytest.approx(figures["gm_a_us"], rel=0.01)
    assert figures["gm_us"] == pytest.approx(figures["gm_b_us"], rel=0.01)


def test_drain_currents_add_to_the_tail(runs, schematic):
    figures = runs("plain", bench(schematic)).figures
    total = (figures["id1_ua"] + figures["id2_ua"]) * 1e-6
    print(f"id1 + id2 = {total * 1e6:.5f} uA from a {TAIL_A * 1e6:.1f} uA tail")
    assert total == pytest.approx(TAIL_A, rel=1e-4)
    assert figures["id1_ua"] == pytest.approx(figures["id2_ua"], rel=1e-6)


def test_unknown_cell_fails(schematic, tmp_path):
    print("run the bench on a cell the netlist does not hold")
    deck = bench(schematic).replace("S diffpair_m\n", "S nokit_pair\n")
    with pytest.raises(sim.SimError, match="ngspice exited with 1"):
        sim.run(inline_corner(deck), tmp_path / "run", required=FIGURES, init=INIT)


def test_missing_offset_fails(schematic, tmp_path):
    print("run the bench with the offset line taken out")
    deck = bench(schematic)
    assert deck.count("print offset_mv\n") == 1
    with pytest.raises(sim.SimError, match="figures not printed: offset_mv"):
        sim.run(inline_corner(deck.replace("print offset_mv\n", "")), tmp_path / "run",
                required=FIGURES, init=INIT)


def test_garbled_offset_fails(schematic, tmp_path):
    print("run the bench with the offset printed as text")
    deck = bench(schematic).replace("print offset_mv\n", "echo offset_mv = unknown\n")
    with pytest.raises(sim.SimError, match="offset_mv is not a number"):
        sim.run(inline_corner(deck), tmp_path / "run", required=FIGURES, init=INIT)
