# Layout check configuration

import re
import tomllib
from pathlib import Path

from belcell.checks.layout.tracing import DEVICE_KINDS, LAYERS, ConfigError, parse_expression, resolve_layer

SHIPPED = Path(__file__).with_name("layout.toml")

CELL_KEYS = {"name", "group", "ring"}
DUMMY_KEYS = {"dummy_net", "active_block", "dummy_rings"}
GROUP_KEYS = {"name", "kind", "nets"} | DUMMY_KEYS
MEMBER_KEYS = {"name", "kind", "terminals", "members", "shared", "dummy_net", "dummy_ends",
               "active_block", "dummy_rings"}
RING_KEYS = {"name", "layer", "protects", "encloses", "net"}

# Net names and patterns, where * stands for any run of characters
NET_NAME = re.compile(r"[A-Za-z0-9_.$<>\[\]/:#-]+")
NET_PATTERN = re.compile(r"[A-Za-z0-9_.$<>\[\]/:#*-]*[A-Za-z0-9_.$<>\[\]/:#-][A-Za-z0-9_.$<>\[\]/:#*-]*")


def is_pattern(text):
    return "*" in text


def pattern_matches(pattern, name):
    expression = ".*".join(re.escape(part) for part in pattern.split("*"))
    return re.fullmatch(expression, name) is not None


def _expect(condition, message):
    if not condition:
        raise ConfigError(message)


def _positive_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def _positive_integer(value):
    return isinstance(value, int) and not isinstance(value, bool) and value > 0


def _validate_rings_form(where, group):
    block = group["active_block"]
    _expect(isinstance(block, list) and len(block) == 2 and all(_positive_integer(n) for n in block),
            f"{where}: active_block must be two positive integers [columns, rows]")
    _expect(_positive_integer(group["dummy_rings"]), f"{where}: dummy_rings must be a positive integer")


def _named_entry(cell_name, entry, what, keys, seen):
    """Check the name and keys of one group or ring; return where it stands, for messages."""
    _expect(isinstance(entry, dict) and isinstance(entry.get("name"), str),
            f"cell {cell_name}: a {what} has no name")
    where = f"cell {cell_name}, {what} {entry['name']}"
    unknown = set(entry) - keys
    _expect(not unknown, f"{where}: unknown key {', '.join(sorted(unknown))}")
    _expect(entry["name"] not in seen, f"{where}: name used twice")
    seen.add(entry["name"])
    return where


def validate_cell(cell):
    _expect(isinstance(cell, dict), "every [[cell]] entry must be a table")
    name = cell.get("name")
    _expect(isinstance(name, str) and name, "a [[cell]] entry has no name")
    unknown = set(cell) - CELL_KEYS
    _expect(not unknown, f"cell {name}: unknown key {', '.join(sorted(unknown))}")
    groups = cell.get("group", [])
    rings = cell.get("ring", [])
    _expect(isinstance(groups, list) and isinstance(rings, list),
            f"cell {name}: group and ring must be arrays of tables ([[cell.group]], [[cell.ring]])")
    _expect(groups or rings, f"cell {name}: declares no group and no ring")
    seen = set()

    # Check matched groups
    for group in groups:
        if isinstance(group, dict) and "members" in group:
            _validate_members(_named_entry(name, group, "group", MEMBER_KEYS, seen), group)
            continue
        where = _named_entry(name, group, "group", GROUP_KEYS, seen)
        kind = group.get("kind")
        _expect(kind in DEVICE_KINDS,
                f"{where}: unknown device kind {kind!r}; known: {', '.join(sorted(DEVICE_KINDS))}")
        nets = group.get("nets")
        _expect(isinstance(nets, list) and len(nets) >= 2
                and all(isinstance(net, str) and net for net in nets),
                f"{where}: nets must list at least two net names")
        _expect(len(set(nets)) == len(nets), f"{where}: a net is listed twice")
        dummy_keys = DUMMY_KEYS & set(group)
        if dummy_keys:
            _expect(dummy_keys == DUMMY_KEYS,
                    f"{where}: dummy_net, active_block and dummy_rings go together")
            _expect(isinstance(group["dummy_net"], str) and group["dummy_net"]
                    and group["dummy_net"] not in nets,
                    f"{where}: dummy_net must be a net name outside nets")
            _validate_rings_form(where, group)

    # Check ring declarations
    for ring in rings:
        where = _named_entry(name, ring, "ring", RING_KEYS, seen)
        _expect(isinstance(ring.get("layer"), str), f"{where}: no layer")
        try:
            parse_expression(resolve_layer(ring["layer"]))
        except ConfigError as error:
            raise ConfigError(f"{where}: {error}") from None
        _expect(("protects" in ring) != ("encloses" in ring),
                f"{where}: give exactly one of protects and encloses")
        if "net" in ring:
            _expect(isinstance(ring["net"], str) and ring["net"], f"{where}: net must be a net name")
        if "protects" in ring:
            protects = ring["protects"]
            _expect(isinstance(protects, list) and protects
                    and all(isinstance(layer, str) for layer in protects),
                    f"{where}: protects must list layer names")
            for layer in protects:
                _expect(layer in LAYERS,
                        f"{where}: unknown protected layer {layer!r}; known: {', '.join(sorted(LAYERS))}")
        else:
            box = ring["encloses"]
            _expect(isinstance(box, list) and len(box) == 2 and all(_positive_number(v) for v in box),
                    f"{where}: encloses must be [width_um, height_um]")


def _net_list(where, key, value, patterns):
    form = NET_PATTERN if patterns else NET_NAME
    what = "net names or patterns" if patterns else "net names"
    _expect(isinstance(value, list) and value and all(isinstance(net, str) for net in value),
            f"{where}: {key} must list {what}")
    for net in value:
        _expect(form.fullmatch(net) is not None,
                f"{where}: {key} has {net!r}, which is not a net name"
                + (" or a pattern with * as its only wildcard" if patterns else ""))
    _expect(len(set(value)) == len(value), f"{where}: {key} lists a net twice")


def _validate_members(where, group):
    """Check a group whose members are sets of nets on chosen terminals."""
    kind = group.get("kind")
    _expect(kind in DEVICE_KINDS,
            f"{where}: unknown device kind {kind!r}; known: {', '.join(sorted(DEVICE_KINDS))}")
    known = DEVICE_KINDS[kind].terminal_names()

    # Check terminals
    terminals = group.get("terminals")
    _expect(isinstance(terminals, list) and terminals and all(isinstance(t, str) for t in terminals),
            f"{where}: terminals must list terminal names of {kind} ({', '.join(known)})")
    for terminal in terminals:
        _expect(terminal in known, f"{where}: unknown terminal {terminal!r} of {kind}; known: {', '.join(known)}")
    _expect(len(set(terminals)) == len(terminals), f"{where}: a terminal is listed twice")

    # Check members and shared nets
    members = group["members"]
    _expect(isinstance(members, dict) and members,
            f"{where}: members must be a table of member names and net lists")
    for member, nets in members.items():
        _net_list(where, f"member {member}", nets, patterns=True)
    shared = group.get("shared", [])
    if "shared" in group:
        _net_list(where, "shared", shared, patterns=False)
    for net in shared:
        owners = [member for member, nets in members.items()
                  if any(pattern_matches(entry, net) for entry in nets)]
        _expect(not owners, f"{where}: shared net {net} is also in member {', '.join(owners)}")

    # Check the dummy form
    row_keys = {"dummy_net", "dummy_ends"} & set(group)
    grid_keys = {"dummy_net", "active_block", "dummy_rings"} & set(group)
    if "dummy_ends" in group:
        _expect(not ({"active_block", "dummy_rings"} & set(group)),
                f"{where}: dummy_ends is the row form; active_block and dummy_rings the ring form; give one")
        _expect(row_keys == {"dummy_net", "dummy_ends"}, f"{where}: dummy_ends needs dummy_net")
        _expect(_positive_integer(group["dummy_ends"]), f"{where}: dummy_ends must be a positive integer")
    elif grid_keys:
        _expect(grid_keys == DUMMY_KEYS,
                f"{where}: dummy_net goes with dummy_ends, or with active_block and dummy_rings")
        _validate_rings_form(where, group)
    if "dummy_net" in group:
        dummy = group["dummy_net"]
        _expect(isinstance(dummy, str) and NET_NAME.fullmatch(dummy) is not None,
                f"{where}: dummy_net must be a net name")
        owners = [member for member, nets in members.items()
                  if any(pattern_matches(entry, dummy) for entry in nets)]
        _expect(not owners, f"{where}: dummy_net {dummy} is also in member {', '.join(owners)}")
    _expect(len(members) >= 2 or "dummy_net" in group,
            f"{where}: a group of one member needs dummies to hold its centroid against")


def load_config(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ConfigError(f"cannot read config {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"cannot parse config {path}: {error}") from None
    unknown = set(data) - {"cell"}
    _expect(not unknown, f"config {path}: unknown key {', '.join(sorted(unknown))}")
    cells = data.get("cell")
    _expect(isinstance(cells, list) and cells, f"config {path}: no [[cell]] entries")
    names = set()
    for cell in cells:
        validate_cell(cell)
        _expect(cell["name"] not in names, f"config {path}: cell {cell['name']} listed twice")
        names.add(cell["name"])
    return cells
