# Cascode mirror generator and bench

import re
import tomllib
from fractions import Fraction
from pathlib import Path

import jinja2
import pytest

from belcell import kit as kits
from belcell import sim
from belcell.geometry import GeometryError
from belcell.primitives import CELLS, mirror
from belcell.primitives.mirror import CascodeMirror, interdigitation
from belcell.templates import render
from plants import apply_plant

ROOT = Path(__file__).resolve().parents[1]
PLANTS = ROOT / "tests" / "cases" / "mirror"
NAMES = ["cascode_mirror_s", "cascode_mirror_m", "cascode_mirror_l"]
BENCH = "bench_mirror.sp.j2"
FIGURES = ["ratio", "ratio_error_pct", "ratio_low", "ratio_error_low_pct"]
SATURATION_MARGIN_V = 0.05
OVERDRIVE_TOLERANCE_V = 0.05
DEVICE_LINE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")

# Shapes of other test configurations, beside the built sizes
CONFIGURATIONS = {
    "built_s": CELLS["cascode_mirror_s"].params,
    "built_m": CELLS["cascode_mirror_m"].params,
    "built_l": CELLS["cascode_mirror_l"].params,
    "odd_units": dict(polarity="pfet", width=2000, length=3000, units=3, ratio=2, bias_mv=1800),
    "ratio_three": dict(polarity="nfet", width=2000, length=3000, units=2, ratio=3, dummies=2,
                        bias_mv=1300),
}


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    return {corner["name"]: corner["vdd"] for corner in limits["corner"]}


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def configured(key):
    return CascodeMirror(f"probe_{key}", **CONFIGURATIONS[key])


def shapes_of(layout, layer):
    return [box for name, box in layout.shapes if name == layer]


def rows_of(fingers):
    rows = {}
    for finger in fingers:
        rows.setdefault(finger.row, []).append(finger)
    return rows


# Unit order

@pytest.mark.parametrize("units, ratio, order", [
    (2, 1, "ABBA"), (4, 1, "ABBAABBA"), (2, 2, "BABBAB"), (1, 2, "BAB"), (3, 2, "BABBABBAB"),
])
def test_interdigitation_orders(units, ratio, order):
    print(f"order {units} input units at 1:{ratio}")
    assert interdigitation(units, ratio) == order


@pytest.mark.parametrize("units, ratio", [(1, 1), (3, 3), (0, 1), (2, 0)])
def test_interdigitation_refuses_an_order_without_one_centroid(units, ratio):
    print(f"order {units} input units at 1:{ratio}, which must fail")
    with pytest.raises(ValueError):
        interdigitation(units, ratio)


# Generator

@pytest.mark.parametrize("name", NAMES)
def test_ports_are_labelled_on_metal(kit, name):
    print(f"find the port labels of {name} on drawn metal")
    layout = CELLS[name].make().layout(kit)
    assert [port.name for port in layout.ports] == ["IN", "OUT", "VB", "S", "XIN", "XOUT"]
    for port in layout.ports:
        assert port.layer in ("met1", "met2")
        under = [box for box in shapes_of(layout, port.layer)
                 if box.x1 <= port.box.x1 and box.y1 <= port.box.y1
                 and box.x2 >= port.box.x2 and box.y2 >= port.box.y2]
        assert under, f"{port.name} is not on {port.layer}"


@pytest.mark.parametrize("key", list(CONFIGURATIONS))
def test_output_side_has_ratio_times_the_units(kit, key):
    cell = configured(key)
    print(f"count the units of {key}: {cell.units} input units at 1:{cell.ratio}")
    for row, fingers in rows_of(cell.fingers(kit)).items():
        roles = [finger.role for finger in fingers]
        print(f"  {row}: {roles.count('in')} in, {roles.count('out')} out, {roles.count('dummy')} dummies")
        assert roles.count("in") == cell.units
        assert roles.count("out") == cell.units * cell.ratio
        assert roles.count("dummy") == 2 * cell.dummies


@pytest.mark.parametrize("key", list(CONFIGURATIONS))
def test_centroids_of_both_sides_coincide_in_each_row(kit, key):
    cell = configured(key)
    print(f"compare the centroids of the drawn gates of {key} ({cell.order})")
    layout = cell.layout(kit)
    gates = {(box.x1, box.x2) for box in shapes_of(layout, "poly")}
    for row, fingers in rows_of(cell.fingers(kit)).items():
        centroid = {}
        for side in ("in", "out"):
            boxes = [finger.gate_box for finger in fingers if finger.role == side]
            assert all((box.x1, box.x2) in gates for box in boxes)
            centroid[side] = (sum(Fraction(box.x1 + box.x2, 2) for box in boxes) / len(boxes),
                              sum(Fraction(box.y1 + box.y2, 2) for box in boxes) / len(boxes))
        print(f"  {row}: in at {[float(v) for v in centroid['in']]}, "
              f"out at {[float(v) for v in centroid['out']]} nm")
        assert centroid["in"] == centroid["out"]


@pytest.mark.parametrize("key", list(CONFIGURATIONS))
def test_dummies_close_both_ends_of_every_row_on_s(kit, key):
    cell = configured(key)
    print(f"find the dummies of {key} at both ends of each row")
    for row, fingers in rows_of(cell.fingers(kit)).items():
        ends = fingers[:cell.dummies] + fingers[-cell.dummies:]
        inner = fingers[cell.dummies:-cell.dummies]
        assert all(finger.role == "dummy" for finger in ends)
        assert all(finger.role != "dummy" for finger in inner)
        assert all((finger.drain, finger.gate, finger.source) == ("S", "S", "S") for finger in ends)
    ring_top = cell.levels(kit.rules)["ring"] + mirror.TAP_WIDTH
    for stub in cell.stubs(kit):
        if stub.finger.startswith("D"):
            assert stub.net == "S" and stub.vias == 0
            assert stub.box.y1 == -mirror.TAP_WIDTH or stub.box.y2 == ring_top


@pytest.mark.parametrize("key", list(CONFIGURATIONS))
def test_every_unit_has_the_same_geometry(kit, key):
    cell = configured(key)
    print(f"compare the islands, gates, contacts and pitch of {key}")
    fingers = cell.fingers(kit)
    assert {(f.island.width, f.island.height) for f in fingers} == {
        (2 * cell.terminal(kit.rules) + cell.length, cell.width)}
    assert {(f.gate_box.width, f.gate_box.height) for f in fingers} == {(cell.length, cell.width)}
    for row, members in rows_of(fingers).items():
        steps = {b.island.x1 - a.island.x1 for a, b in zip(members, members[1:])}
        assert steps == {cell.pitch(kit.rules)}
    layout = cell.layout(kit)
    contact = mirror.POLARITIES[cell.polarity]["contact"]
    assert len({(box.width, box.height) for box in shapes_of(layout, contact)}) == 1
    assert len({(box.width, box.height) for box in shapes_of(layout, "poly")}) == 1
    assert len(shapes_of(layout, contact)) == 2 * len(fingers)


@pytest.mark.parametrize("name", NAMES)
def test_drawing_is_on_the_grid(kit, name):
    print(f"check every corner of {name} on the {kit.rules.grid} nm grid")
    layout = CELLS[name].make().layout(kit)
    for layer, box in layout.shapes:
        assert all(value % kit.rules.grid == 0 for value in (box.x1, box.y1, box.x2, box.y2)), layer


def test_off_grid_size_fails(kit):
    print("draw a unit 2 nm off the grid")
    cell = CascodeMirror("probe", "pfet", width=2002, length=3000, units=2, bias_mv=1800)
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        cell.layout(kit)


@pytest.mark.parametrize("change, error", [
    (dict(width=285), GeometryError), (dict(length=495), GeometryError),
    (dict(polarity="nokit"), ValueError), (dict(dummies=0), ValueError), (dict(bias_mv=None), ValueError),
])
def test_bad_parameters_fail(kit, change, error):
    print(f"draw a mirror with {change}")
    params = dict(CONFIGURATIONS["built_s"], **change)
    with pytest.raises(error):
        CascodeMirror("probe", **params).layout(kit)


@pytest.mark.parametrize("constant, value, polarity, rule", [
    ("SIDE_MARGIN", 370, "nfet", None), ("SIDE_MARGIN", 365, "nfet", "tap ring"),
    ("SIDE_MARGIN", 270, "pfet", None), ("SIDE_MARGIN", 265, "pfet", "tap ring"),
    ("METAL_CLEARANCE", 140, "pfet", None), ("METAL_CLEARANCE", 135, "pfet", "met1.2"),
    ("STUB_WIDTH", 450, "pfet", None), ("STUB_WIDTH", 455, "pfet", "met1.2"),
    ("POLY_CONTACT_CLEARANCE", 250, "pfet", None), ("POLY_CONTACT_CLEARANCE", 245, "pfet", "li.3"),
    ("POLY_CONTACT_CLEARANCE", 230, "pfet", "licon.9"),
])
def test_clearances_are_held_to_their_rules(kit, monkeypatch, constant, value, polarity, rule):
    print(f"set {constant} to {value} nm in a {polarity} mirror, {'past ' + rule if rule else 'at its limit'}")
    monkeypatch.setattr(mirror, constant, value)
    params = dict(CONFIGURATIONS["built_s"], polarity=polarity)
    cell = CascodeMirror("probe", **params)
    if rule:
        with pytest.raises(GeometryError, match=re.escape(rule)):
            cell.fingers(kit)
    else:
        cell.fingers(kit)


@pytest.mark.parametrize("key", list(CONFIGURATIONS))
def test_both_sides_are_wired_alike(kit, key):
    cell = configured(key)
    print(f"compare the stubs and vias of the input and output units of {key}")
    fingers = {finger.name: finger for finger in cell.fingers(kit)}
    runs = {}
    for stub in cell.stubs(kit):
        finger = fingers[stub.finger]
        if finger.role == "dummy":
            continue
        terminal = "source" if stub.net == finger.source else "drain"
        shape = (stub.box.width, stub.box.y1, stub.box.y2, stub.vias)
        runs.setdefault((finger.row, terminal), {}).setdefault(finger.role, set()).add(shape)
    for place, sides in sorted(runs.items()):
        print(f"  {place}: in {sorted(sides['in'])}, out {sorted(sides['out'])}")
        assert sides["in"] == sides["out"] and len(sides["in"]) == 1

    # Count the vias and contacts of each unit, on its stubs, its diffusion and its gate stack
    layout = cell.layout(kit)
    levels = cell.levels(kit.rules)
    gate_level = {"bottom": levels["in_gate"], "cascode": levels["vb_gate"]}
    stubs = {}
    for stub in cell.stubs(kit):
        stubs.setdefault(stub.finger, []).append(stub.box)

    def within(box, x, y):
        return box.x1 <= x <= box.x2 and box.y1 <= y <= box.y2

    counts = {}
    for finger in fingers.values():
        if finger.role == "dummy":
            continue
        gate = finger.gate_box
        tally = {"via1": 0, "mcon": 0}
        for layer, box in layout.shapes:
            if layer not in tally:
                continue
            x, y = box.centre
            on_gate = gate.x1 <= x <= gate.x2 and y == gate_level[finger.row]
            on_terminal = within(finger.island, x, y) if layer == "mcon" else any(
                within(run, x, y) for run in stubs[finger.name])
            tally[layer] += on_gate or on_terminal
        counts.setdefault(finger.role, set()).add((finger.row, tally["via1"], tally["mcon"]))
    print(f"  vias and contacts per unit: {sorted(counts['in'])}")
    assert counts["in"] == counts["out"]
    assert {(row, vias) for row, vias, _ in counts["in"]} == {("bottom", 2), ("cascode", 3)}


@pytest.mark.parametrize("name", NAMES)
def test_schematic_lists_every_unit_in_layout_order(kit, name):
    print(f"read the device lines of {name}")
    cell = CELLS[name].make()
    text = cell.schematic(kit)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert [DEVICE_LINE.match(line).group(1) for line in lines] == [
        f"X{finger.name}" for finger in cell.fingers(kit)]
    model = kit.devices[mirror.POLARITIES[cell.polarity]["device"]]
    for line, finger in zip(lines, cell.fingers(kit)):
        name_, drain, gate, source, body, device, width, length = DEVICE_LINE.match(line).groups()
        assert (drain, gate, source, body, device) == (finger.drain, finger.gate, finger.source, "S", model)
        assert float(width) * 1000 == cell.width and float(length) * 1000 == cell.length
    assert " m=" not in text and " nf=" not in text
    assert text.splitlines()[1] == f".subckt {name} IN OUT VB S XIN XOUT"


def test_kit_names_stand_in_the_magic_tech_file(kit):
    print("look up the mirror's Magic layers and device names in the kit's tech file")
    tech = (kit.root / "libs.tech" / "magic" / f"{kit.name}.tech").read_text()
    declared = set()
    for line in tech.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lstrip("-") in ("active", "locali", "metal1", "metal2", "well"):
            declared.update(words[1].split(","))
    names = {"poly", "poly_contact", "li", "mcon", "met1", "via1", "met2", "nwell"}
    for layers in mirror.POLARITIES.values():
        names.update(layers[key] for key in ("diff", "contact", "tap", "tap_contact", "well") if layers[key])
    for name in sorted(names):
        assert kit.magic_layers[name] in declared, name
    for layers in mirror.POLARITIES.values():
        assert f"device msubcircuit {kit.devices[layers['device']]} " in tech


def test_layout_check_declares_each_ring(kit):
    print("compare the ring in the layout check's list with the drawn polarity")
    config = tomllib.loads((ROOT / "belcell" / "checks" / "layout" / "layout.toml").read_text())
    entries = {cell["name"]: cell for cell in config["cell"]}
    for name in NAMES:
        cell = CELLS[name].make()
        [ring] = entries[name]["ring"]
        print(f"  {name}: {ring['layer']} ring on {ring['net']} around {ring['protects']}")
        assert ring["layer"] == {"pfet": "ntap", "nfet": "ptap"}[cell.polarity]
        assert ring["net"] == "S"
        assert ring["protects"] == ["mos_gate"]


# Bench rendering

def given(**change):
    values = dict(model_lib="m.lib", corner="tt", netlist="n.spice", cell="cascode_mirror_m",
                  polarity="pfet", ratio=1, bias="1.8", output_voltage="1.0", current="5u",
                  low_current="500n", vdd=3.3)
    values.update(change)
    return values


def test_render_pfet_bench():
    print("render the bench for a pfet mirror")
    deck = render(BENCH, **given(corner="ss"))
    assert deck.startswith("* cascode_mirror_m cascode mirror ratio testbench\n")
    assert ".lib m.lib ss\n" in deck and ".include n.spice\n" in deck
    assert ".param vdd=3.3\n" in deck
    assert "Xdut in out vb vdd xin xout cascode_mirror_m\n" in deck
    assert "IIN feed 0 DC 5u\n" in deck and "VOUT hold 0 DC 1.0\n" in deck
    assert "VBIAS vb 0 {vdd-1.8}\n" in deck
    assert "alter IIN dc = 500n\n" in deck
    assert "set num_threads=1" in deck


def test_render_nfet_bench_with_a_ratio():
    print("render the bench for an nfet mirror at 1:2")
    deck = render(BENCH, **given(cell="cascode_mirror_l", polarity="nfet", ratio=2, bias="1.3",
                                 current="2.5u", low_current="250n"))
    assert "Xdut in out vb 0 xin xout cascode_mirror_l\n" in deck
    assert "IIN vdd feed DC 2.5u\n" in deck
    assert "VBIAS vb 0 DC 1.3\n" in deck
    assert "let ratio_error_pct = abs(ratio/2 - 1)*100\n" in deck


@pytest.mark.parametrize("left_out", ["model_lib", "corner", "netlist", "cell", "polarity", "ratio",
                                      "bias", "output_voltage", "current", "low_current", "vdd"])
def test_render_missing_variable_fails(left_out):
    print(f"render without {left_out}")
    values = given()
    del values[left_out]
    with pytest.raises(jinja2.UndefinedError):
        render(BENCH, **values)


def test_render_unknown_polarity_fails():
    print("render for a polarity that is neither pfet nor nfet")
    with pytest.raises(jinja2.UndefinedError):
        render(BENCH, **given(polarity="nokit"))


def test_signoff_deck_takes_the_supply_from_the_corner(kit):
    print("render the signoff deck of the judged size")
    [judged] = [size for size in mirror.SIZES if size.signoff]
    assert judged.name == "cascode_mirror_m"
    deck = mirror.bench_deck(judged, kit, "build/spice/cascode_mirror_m.spice")
    assert ".param vdd" not in deck and "VDD vdd 0 {vdd}\n" in deck
    assert f".include {(ROOT / 'build' / 'spice' / 'cascode_mirror_m.spice').resolve()}\n" in deck
    assert "IIN feed 0 DC 5u\n" in deck and "alter IIN dc = 500n\n" in deck


# Bench runs on the schematic

def schematic_copy(kit, name, folder, plant=None):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.spice"
    netlist.write_text(CELLS[name].make().schematic(kit))
    if plant:
        apply_plant(folder, PLANTS / plant)
    return netlist


def with_saturation_probes(deck, kit, cell):
    """Print vds - vdsat of the first unit of M1 to M4 after each operating point."""
    inner = "m" + kit.devices[mirror.POLARITIES[cell.polarity]["device"]]

    def probes(tag):
        lines = []
        for unit in ("m1", "m2", "m3", "m4"):
            vector = f"@m.xdut.x{unit}_0.{inner}"
            lines.append(f"let {tag}_{unit} = abs({vector}[vds]) - abs({vector}[vdsat])")
            lines.append(f"print {tag}_{unit}")
        return "\n".join(lines) + "\n"

    # Print M1's vds from its nodes and its overdrive, to check the model's figures by hand
    vector = f"@m.xdut.xm1_0.{inner}"
    source = {"pfet": "v(vdd)", "nfet": "0"}[cell.polarity]
    hand = (f"let vds_m1 = abs({vector}[vds])\nprint vds_m1\n"
            f"let hand_vds_m1 = abs(v(xin) - {source})\nprint hand_vds_m1\n"
            f"let vdsat_m1 = abs({vector}[vdsat])\nprint vdsat_m1\n"
            f"let hand_overdrive_m1 = abs({vector}[vgs]) - abs({vector}[vth])\nprint hand_overdrive_m1\n")

    first = "print ratio_error_pct\n"
    assert deck.count(first) == 1 and deck.count(".endc\n") == 1
    deck = deck.replace(first, first + probes("saturation") + hand)
    return deck.replace(".endc\n", probes("saturation_low") + ".endc\n")


@pytest.fixture(scope="module")
def runs(kit, tmp_path_factory):
    done = {}

    def run(name, corner, plant=None):
        key = (name, corner, plant)
        if key not in done:
            print(f"simulate the {name} schematic at {corner}" + (f" with {plant}" if plant else ""))
            folder = tmp_path_factory.mktemp(f"{name}_{corner}")
            netlist = schematic_copy(kit, name, folder / "netlist", plant)
            deck = mirror.bench_deck(CELLS[name], kit, netlist, corner=corner, vdd=corners()[corner])
            deck = with_saturation_probes(deck, kit, CELLS[name].make())
            done[key] = sim.run(deck, folder / "run", required=FIGURES)
            print(f"  {done[key].figures} in {done[key].cpu_s:.1f} s of CPU")
        return done[key]
    return run


@pytest.mark.parametrize("name, corner", [
    ("cascode_mirror_m", "tt"), ("cascode_mirror_m", "ss"), ("cascode_mirror_m", "ff"),
    ("cascode_mirror_s", "ss"), ("cascode_mirror_l", "ss"),
])
def test_schematic_copies_its_ratio_with_every_device_saturated(runs, name, corner):
    figures = runs(name, corner).figures
    ratio = CELLS[name].make().ratio
    print(f"{name} at {corner}: ratio {figures['ratio']:.5f} against {ratio}, "
          f"{figures['ratio_low']:.5f} at the low current")
    assert figures["ratio"] == pytest.approx(ratio, rel=0.01)
    assert figures["ratio_low"] == pytest.approx(ratio, rel=0.01)
    assert figures["ratio_error_pct"] == pytest.approx(abs(figures["ratio"] / ratio - 1) * 100, abs=1e-3)
    for tag in ("saturation", "saturation_low"):
        margins = {unit: figures[f"{tag}_{unit}"] for unit in ("m1", "m2", "m3", "m4")}
        print(f"  {tag} margins (vds - vdsat, V): {margins}")
        assert all(margin > SATURATION_MARGIN_V for margin in margins.values())

    # Compare M1's vds with its node voltages and its vdsat with vgs - vth
    print(f"  M1 vds {figures['vds_m1']:.4f} V against {figures['hand_vds_m1']:.4f} V from its nodes, "
          f"vdsat {figures['vdsat_m1']:.4f} V against {figures['hand_overdrive_m1']:.4f} V of overdrive")
    assert figures["vds_m1"] == pytest.approx(figures["hand_vds_m1"], abs=1e-3)
    assert figures["vdsat_m1"] == pytest.approx(figures["hand_overdrive_m1"], abs=OVERDRIVE_TOLERANCE_V)


@pytest.mark.parametrize("plant, hand", [
    ("mirror_extra_output_unit.patch", 5 / 4),
    ("mirror_extra_input_unit.patch", 4 / 5),
])
def test_planted_ratio_error_is_reported_at_its_hand_value(runs, plant, hand):
    figures = runs("cascode_mirror_m", "tt", plant).figures
    error = abs(hand - 1) * 100
    print(f"{plant}: ratio {figures['ratio']:.5f} against {hand} by hand, "
          f"error {figures['ratio_error_pct']:.3f} % against {error:.1f} %")
    assert figures["ratio"] == pytest.approx(hand, rel=0.01)
    assert figures["ratio_low"] == pytest.approx(hand, rel=0.01)
    assert figures["ratio_error_pct"] == pytest.approx(error, abs=0.25)
    assert figures["ratio_error_low_pct"] == pytest.approx(error, abs=0.25)


def test_bench_without_input_current_fails(kit, tmp_path):
    print("run the bench with no input current, so the ratio is undefined")
    netlist = schematic_copy(kit, "cascode_mirror_m", tmp_path / "netlist")
    deck = mirror.bench_deck(CELLS["cascode_mirror_m"], kit, netlist, vdd=3.3, current="0")
    with pytest.raises(sim.SimError, match="divide"):
        sim.run(deck, tmp_path / "run", required=FIGURES)


def test_bench_without_its_netlist_fails(kit, tmp_path):
    print("run the bench on a netlist that is not there")
    deck = mirror.bench_deck(CELLS["cascode_mirror_m"], kit, tmp_path / "missing.spice", vdd=3.3)
    with pytest.raises(sim.SimError, match="ngspice"):
        sim.run(deck, tmp_path / "run", required=FIGURES)
