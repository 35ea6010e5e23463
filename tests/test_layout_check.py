# Layout check tests

import importlib.util
import random
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from belcell.checks.layout import cells, configuration, groups, rows, tracing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"

spec = importlib.util.spec_from_file_location("layout_synth", CASES / "synth.py")
synth = importlib.util.module_from_spec(spec)
spec.loader.exec_module(synth)

TABLE = tomllib.loads((CASES / "cases.toml").read_text())
DRAW = {"pnp_array": synth.pnp_array, "guard_ring": synth.guard_ring, "mos_rows": synth.mos_rows,
        "resistor_row": synth.resistor_row, "mim_array": synth.mim_array}


def cell_config(case):
    return {"name": case["cell"], **TABLE["config"][case["config"]]}


def draw(case, path):
    arguments = dict(case["draw"])
    builder = DRAW[arguments.pop("kind")]
    return builder(path, case.get("top", case["cell"]), **arguments)


def run(gds, config):
    results = cells.check_cell(gds, config)
    for result in results:
        print(result.line())
    return results


def by_item(results):
    items = {}
    for result in results:
        key = result.kind if result.name is None else f"{result.kind} {result.name}"
        assert key not in items, f"item {key} reported twice"
        items[key] = result
    return items


def good_array(tmp_path, name="pnp_cc8_m"):
    return synth.pnp_array(tmp_path / f"{name}.gds", name)


PNP = {"name": "pnp_cc8_m", **TABLE["config"]["pnp"]}


# Drawn cases

@pytest.mark.parametrize("case", TABLE["case"], ids=[case["name"] for case in TABLE["case"]])
def test_case(case, tmp_path):
    print(f"case {case['name']}: {case.get('about', '')}")
    gds = draw(case, tmp_path / f"{case['cell']}.gds")
    items = by_item(run(gds, cell_config(case)))
    assert set(items) == set(case["expect"])
    for key, status in case["expect"].items():
        assert ("ok" if items[key].passed else "FAIL") == status, items[key].line()
    for key, text in case.get("contains", {}).items():
        assert text in items[key].line()


# Centroid against hand calculation

def test_centroid_l_shape():
    print("L of 4 x 1 um and 1 x 3 um: centroid (9.5/7, 9.5/7) um")
    region = db.Region(db.Box(0, 0, 4000, 1000)) + db.Region(db.Box(0, 1000, 1000, 4000))
    x, y = tracing.centroid(region.merged().each())
    assert (x, y) == (Fraction(9500, 7), Fraction(9500, 7))


def test_centroid_with_hole():
    print("4 um square less a 1 um hole at (1, 1): area 15 um2, centroid x = (16*2 - 1)/15 um")
    region = db.Region(db.Box(0, 0, 4000, 4000)) - db.Region(db.Box(500, 500, 1500, 1500))
    polygons = list(region.merged().each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    x, y = tracing.centroid(polygons)
    assert x == y == Fraction(31000, 15)


# Unit size in both orders

@pytest.mark.parametrize("first", [True, False], ids=["odd_first", "odd_last"])
def test_unit_size_order(first, tmp_path):
    print(f"narrow Q2 emitter listed {'first' if first else 'last'}: the unit stays 3.400 x 3.400 um")
    gds = synth.pnp_array(tmp_path / "pnp_cc8_m.gds", "pnp_cc8_m",
                          resize=[{"site": [3, 3], "size": [3.3, 3.4]}])
    cell, reason = tracing.open_cell(gds, "pnp_cc8_m")
    assert reason is None
    devices = cell.devices(tracing.DEVICE_KINDS["pnp_emitter"])
    odd = [d for d in devices if d.width == 3300]
    assert len(odd) == 1
    rest = [d for d in devices if d is not odd[0]]
    results = []
    groups.check_dummies(cell, PNP["group"][0], odd + rest if first else rest + odd, results)
    print(results[0].line())
    assert not results[0].passed
    assert results[0].text.startswith("active at (23.450, 23.450) is 3.300 x 3.400 um, "
                                       "the active unit is 3.400 x 3.400 um; 1 ring")


# Row unit size in both orders

@pytest.mark.parametrize("first", [True, False], ids=["odd_first", "odd_last"])
def test_row_unit_size_order(first, tmp_path):
    print(f"long INN gate listed {'first' if first else 'last'}: the unit stays 0.500 x 2.000 um")
    gds = synth.mos_rows(tmp_path / "diffpair_m.gds", "diffpair_m", ["DABbaD"], "pair",
                         lengths=[{"finger": [0, 2], "length": 0.6}])
    cell, reason = tracing.open_cell(gds, "diffpair_m")
    assert reason is None
    devices = cell.units(tracing.DEVICE_KINDS["mos_gate"])
    odd = [d for d in devices if d.width == 600]
    assert len(odd) == 1
    rest = [d for d in devices if d is not odd[0]]
    ordered = odd + rest if first else rest + odd
    roles = ["dummy" if d.terminals["gate"] == (frozenset({"S"}),) else "active" for d in ordered]
    results = []
    rows.row_dummies(cell, TABLE["config"]["pair"]["group"][0], ordered, roles,
                     lambda n: f"device {n}", results)
    print(results[0].line())
    assert not results[0].passed
    assert results[0].text.startswith("active at (5.000, 1.000) is 0.600 x 2.000 um, "
                                       "the active unit is 0.500 x 2.000 um; row of 6 sites")


# Terminals of a shared diffusion

def test_gates_split_diffusion(tmp_path):
    print("three gates on one diffusion: each sees its own two pieces, no piece joins another")
    gds = synth.shared_diffusion(tmp_path / "shared.gds", "shared")
    cell, reason = tracing.open_cell(gds, "shared")
    assert reason is None
    devices = sorted(cell.units(tracing.DEVICE_KINDS["mos_gate"]), key=lambda d: d.x)
    found = [(d.terminals["gate"], set(d.terminals["source_drain"])) for d in devices]
    for gate, pieces in found:
        print(f"  gate {sorted(gate[0])} pieces {sorted(sorted(p) for p in pieces)}")
    assert found == [
        ((frozenset({"G1"}),), {frozenset({"S"}), frozenset({"D1"})}),
        ((frozenset({"G2"}),), {frozenset({"D1"}), frozenset({"S2"})}),
        ((frozenset({"G3"}),), {frozenset({"S2"}), frozenset({"D2"})}),
    ]


# Unreadable input

def test_gds_missing(tmp_path):
    print("no GDS file")
    items = by_item(run(tmp_path / "pnp_cc8_m.gds", PNP))
    assert not any(result.passed for result in items.values())
    assert "no GDS file at" in items["cell"].text
    assert set(items) == {"cell", "group q1_q2", "dummies q1_q2", "ring collector"}


def test_gds_garbled(tmp_path):
    print("GDS of random bytes")
    gds = tmp_path / "pnp_cc8_m.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    items = by_item(run(gds, PNP))
    assert not any(result.passed for result in items.values())
    assert "is not a GDS stream" in items["cell"].text


def test_gds_truncated(tmp_path):
    print("GDS cut off after its first 2000 bytes")
    whole = good_array(tmp_path, "whole").read_bytes()
    gds = tmp_path / "pnp_cc8_m.gds"
    gds.write_bytes(whole[:2000])
    items = by_item(run(gds, PNP))
    assert not any(result.passed for result in items.values())
    assert "KLayout cannot read" in items["cell"].text


# Config errors

@pytest.mark.parametrize("change, message", [
    ({"group": [{"name": "q", "kind": "nokit_emitter", "nets": ["E1", "E2"]}]}, "unknown device kind 'nokit_emitter'"),
    ({"group": [{"name": "q", "kind": "pnp_emitter", "nets": ["E1", "E2"], "pitch": 1}]}, "unknown key pitch"),
    ({"group": [{"name": "q", "kind": "pnp_emitter", "nets": ["E1"]}]}, "at least two net names"),
    ({"group": [{"name": "q", "kind": "pnp_emitter", "nets": ["E1", "E2"], "dummy_net": "B"}]}, "go together"),
    ({"ring": [{"name": "r", "layer": "pwell", "encloses": [1, 1]}]}, "unknown layer 'pwell'"),
    ({"ring": [{"name": "r", "layer": "tap or psdm", "encloses": [1, 1]}]}, "unknown operator 'or'"),
    ({"ring": [{"name": "r", "layer": "ptap", "protects": ["gate"]}]}, "unknown protected layer 'gate'"),
    ({"ring": [{"name": "r", "layer": "ptap"}]}, "exactly one of protects and encloses"),
    ({"ring": []}, "declares no group and no ring"),
    ({"ring": [{"name": "r", "layer": "ptap", "net": "", "encloses": [1, 1]}]}, "net must be a net name"),
], ids=["kind", "key", "nets", "dummy", "layer", "operator", "protects", "encloses", "empty", "net"])
def test_config_error(change, message, tmp_path):
    print(f"config error: {message}")
    config = {"name": "pnp_cc8_m", **change}
    with pytest.raises(tracing.ConfigError, match=message.replace("(", r"\(")):
        cells.check_cell(good_array(tmp_path), config)


PAIR_GROUP = {"name": "pair", "kind": "mos_gate", "terminals": ["gate", "source_drain"],
              "members": {"inp": ["INP", "D1"], "inn": ["INN", "D2"]}, "shared": ["S"],
              "dummy_net": "S", "dummy_ends": 1}


@pytest.mark.parametrize("change, message", [
    ({"members": "INP"}, "members must be a table"),
    ({"members": {}}, "members must be a table"),
    ({"members": {"inp": [1, 2], "inn": ["INN"]}}, "member inp must list net names or patterns"),
    ({"members": {"inp": ["INP?"], "inn": ["INN"]}}, "member inp has 'INP\\?', which is not a net name"),
    ({"members": {"inp": ["*"], "inn": ["INN"]}}, "member inp has '\\*', which is not a net name"),
    ({"members": {"inp": ["INP", "INP"], "inn": ["INN"]}}, "member inp lists a net twice"),
    ({"terminals": ["drain"]}, "unknown terminal 'drain' of mos_gate; known: gate, source_drain"),
    ({"terminals": []}, "terminals must list terminal names of mos_gate"),
    ({"terminals": ["gate", "gate"]}, "a terminal is listed twice"),
    ({"shared": ["D1"]}, "shared net D1 is also in member inp"),
    ({"shared": ["S*"]}, "shared has 'S\\*', which is not a net name"),
    ({"dummy_ends": 0}, "dummy_ends must be a positive integer"),
    ({"dummy_ends": True}, "dummy_ends must be a positive integer"),
    ({"active_block": [2, 2]}, "dummy_ends is the row form"),
    ({"dummy_net": "INN"}, "dummy_net INN is also in member inn"),
    ({"nets": ["INP", "INN"]}, "unknown key nets"),
    ({"pitch": 2.0}, "unknown key pitch"),
    ({"kind": "nokit_gate"}, "unknown device kind 'nokit_gate'"),
], ids=["members_text", "members_empty", "member_numbers", "pattern_question", "pattern_bare",
        "member_twice", "terminal_unknown", "terminals_empty", "terminal_twice", "shared_in_member",
        "shared_pattern", "ends_zero", "ends_bool", "ends_and_block", "dummy_in_member", "nets_and_members",
        "key", "kind"])
def test_members_config_error(change, message, tmp_path):
    print(f"members config error: {message}")
    group = {**PAIR_GROUP, **change}
    with pytest.raises(tracing.ConfigError, match=message):
        configuration.validate_cell({"name": "diffpair_m", "group": [group]})


@pytest.mark.parametrize("drop, message", [
    (["dummy_ends"], "dummy_net goes with dummy_ends, or with active_block and dummy_rings"),
    (["dummy_net"], "dummy_ends needs dummy_net"),
], ids=["net_alone", "ends_alone"])
def test_members_dummy_keys(drop, message):
    print(f"members config error: {message}")
    group = {key: value for key, value in PAIR_GROUP.items() if key not in drop}
    with pytest.raises(tracing.ConfigError, match=message):
        configuration.validate_cell({"name": "diffpair_m", "group": [group]})


def test_members_one_needs_dummies():
    print("a group of one member with no dummies to hold it against")
    group = {"name": "units", "kind": "mim_top", "terminals": ["top"], "members": {"active": ["T*"]}}
    with pytest.raises(tracing.ConfigError, match="a group of one member needs dummies"):
        configuration.validate_cell({"name": "mim_array_m", "group": [group]})


def test_members_garbled_toml(tmp_path):
    print("a layout.toml whose members table is cut short")
    path = tmp_path / "layout.toml"
    path.write_text('[[cell]]\nname = "diffpair_m"\n\n[[cell.group]]\nname = "pair"\nkind = "mos_gate"\n'
                    'terminals = ["gate"]\nmembers = { inp = ["INP", inn = ["INN"] }\n')
    with pytest.raises(tracing.ConfigError, match="cannot parse config"):
        configuration.load_config(path)


def test_config_unparsable(tmp_path):
    print("config that is not TOML")
    path = tmp_path / "layout.toml"
    path.write_text("[[cell]\nname = pnp\n")
    with pytest.raises(tracing.ConfigError, match="cannot parse config"):
        configuration.load_config(path)


def test_config_shipped():
    print("shipped config loads")
    shipped = ROOT / "belcell" / "checks" / "layout" / "layout.toml"
    cells = {cell["name"]: cell for cell in configuration.load_config(shipped)}
    assert "pnp_cc8_m" in cells and "guard_nwell_l" in cells
    for family in ["diffpair", "cascode_mirror", "res_ladder", "mim_array"]:
        for size in "sml":
            cell = cells[f"{family}_{size}"]
            print(f"  {cell['name']}: {len(cell['group'])} group, {len(cell['ring'])} ring")
            assert cell["group"] and cell["ring"]
            assert all("members" in group and "dummy_net" in group for group in cell["group"])


# Command line

def cli(*arguments):
    completed = subprocess.run([sys.executable, "-m", "belcell.checks.layout", *map(str, arguments)],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(completed.stdout + completed.stderr)
    return completed


def test_cli(tmp_path):
    print("command line: passing cell, failing cell, bad config")
    good_array(tmp_path)
    synth.guard_ring(tmp_path / "guard_ptap_m.gds", "guard_ptap_m", "ptap", 20.0, gap=0.005)
    config = tmp_path / "layout.toml"
    config.write_text(
        '[[cell]]\nname = "pnp_cc8_m"\n\n'
        '[[cell.group]]\nname = "q1_q2"\nkind = "pnp_emitter"\nnets = ["E1", "E2"]\n'
        'dummy_net = "B"\nactive_block = [3, 3]\ndummy_rings = 1\n\n'
        '[[cell]]\nname = "guard_ptap_m"\n\n'
        '[[cell.ring]]\nname = "ring"\nlayer = "ptap"\nencloses = [20, 20]\n')

    passing = cli("--config", config, "--gds-dir", tmp_path, "pnp_cc8_m")
    assert passing.returncode == 0
    assert passing.stdout.splitlines()[-1] == "layout check: 2 passed, 0 failed"

    failing = cli("--config", config, "--gds-dir", tmp_path)
    assert failing.returncode == 1
    assert "FAIL ring guard_ptap_m/ring: is not a closed loop" in failing.stdout
    assert failing.stdout.splitlines()[-1] == "layout check: 2 passed, 1 failed"

    config.write_text(config.read_text().replace('kind = "pnp_emitter"', 'kind = "nokit"'))
    broken = cli("--config", config, "--gds-dir", tmp_path)
    assert broken.returncode == 2
    assert "unknown device kind 'nokit'" in broken.stderr
    assert cli("--config", config, "--gds-dir", tmp_path, "pnp_cc8_x").returncode == 2
