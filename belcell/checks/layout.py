# Layout check of matched groups and guard rings

import argparse
import math
import sys
import tomllib
import traceback
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from belcell.kit import SKY130_GDS

CENTROID_LIMIT_UM = Fraction("0.010")
SITE_TOLERANCE_UM = Fraction("0.005")
GDS_HEADER = b"\x00\x06\x00\x02"

# Derived layers over the kit's GDS layers
LAYERS = {
    "pnp_emitter": "diff and psdm and pnp_marker",
    "pnp_base": "nwell and pnp_marker",
    "ptap": "tap and psdm",
    "ntap": "tap and nsdm",
    "nwell": "nwell not pnp_marker",
}


@dataclass(frozen=True)
class DeviceKind:
    layer: str
    terminal: str


# Device kinds of matched groups
DEVICE_KINDS = {
    "pnp_emitter": DeviceKind(layer="pnp_emitter", terminal="diff"),
}

# Conductor stack
CONDUCTORS = ["diff", "tap", "li", "met1", "met2", "met3"]
CONTACTS = [
    ("diff", "licon", "li"),
    ("tap", "licon", "li"),
    ("li", "mcon", "met1"),
    ("met1", "via1", "met2"),
    ("met2", "via2", "met3"),
]
LABELLED = ["li", "met1", "met2", "met3"]
LABEL_DATATYPES = (20, 5, 16)

CELL_KEYS = {"name", "group", "ring"}
GROUP_KEYS = {"name", "kind", "nets", "dummy_net", "active_block", "dummy_rings"}
DUMMY_KEYS = {"dummy_net", "active_block", "dummy_rings"}
RING_KEYS = {"name", "layer", "protects", "encloses", "net"}


class ConfigError(ValueError):
    pass


@dataclass
class Result:
    kind: str
    cell: str
    name: str | None
    passed: bool
    text: str

    @property
    def item(self):
        return f"{self.cell}/{self.name}" if self.name else self.cell

    def line(self):
        status = "ok    " if self.passed else "FAIL "
        return f"{status}{self.kind} {self.item}: {self.text}"


@dataclass
class Device:
    nets: frozenset
    x: Fraction
    y: Fraction
    width: int
    height: int
    area: Fraction


# Layer expressions

def parse_expression(text):
    """Split 'a and b not c' over kit layers into [(None, a), ("and", b), ("not", c)]."""
    words = text.split()
    if not words or len(words) % 2 == 0:
        raise ConfigError(f"layer expression {text!r} is not of the form 'a and b not c'")
    terms = [(None, words[0])]
    for op, name in zip(words[1::2], words[2::2]):
        if op not in ("and", "not"):
            raise ConfigError(f"layer expression {text!r}: unknown operator {op!r} (use and, not)")
        terms.append((op, name))
    for _, name in terms:
        if name not in SKY130_GDS:
            raise ConfigError(f"layer expression {text!r}: unknown kit layer {name!r}")
    return terms


def resolve_layer(name):
    if name in LAYERS:
        return LAYERS[name]
    if len(name.split()) == 1 and name not in SKY130_GDS:
        raise ConfigError(f"unknown layer {name!r}; known: {', '.join(sorted(LAYERS))}")
    return name


def required_layers(expression):
    return [name for op, name in parse_expression(expression) if op != "not"]


def gds_name(name):
    layer, datatype = SKY130_GDS[name]
    return f"{name} ({layer}/{datatype})"


# Config

def _expect(condition, message):
    if not condition:
        raise ConfigError(message)


def _positive_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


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
        _expect(isinstance(group, dict) and isinstance(group.get("name"), str),
                f"cell {name}: a group has no name")
        where = f"cell {name}, group {group['name']}"
        unknown = set(group) - GROUP_KEYS
        _expect(not unknown, f"{where}: unknown key {', '.join(sorted(unknown))}")
        _expect(group["name"] not in seen, f"{where}: name used twice")
        seen.add(group["name"])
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
            block = group["active_block"]
            _expect(isinstance(block, list) and len(block) == 2
                    and all(isinstance(n, int) and not isinstance(n, bool) and n > 0 for n in block),
                    f"{where}: active_block must be two positive integers [columns, rows]")
            rings = group["dummy_rings"]
            _expect(isinstance(rings, int) and not isinstance(rings, bool) and rings > 0,
                    f"{where}: dummy_rings must be a positive integer")

    # Check ring declarations
    for ring in cell.get("ring", []):
        _expect(isinstance(ring, dict) and isinstance(ring.get("name"), str),
                f"cell {name}: a ring has no name")
        where = f"cell {name}, ring {ring['name']}"
        unknown = set(ring) - RING_KEYS
        _expect(not unknown, f"{where}: unknown key {', '.join(sorted(unknown))}")
        _expect(ring["name"] not in seen, f"{where}: name used twice")
        seen.add(ring["name"])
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
    return cell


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


# Geometry

def polygon_moments(polygon):
    """Return twice the area and the first moments (times 6) as exact integers."""
    total = [0, 0, 0]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    for index, points in enumerate(contours):
        area2 = moment_x = moment_y = 0
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area2 += cross
            moment_x += (a.x + b.x) * cross
            moment_y += (a.y + b.y) * cross
        sign = 1 if area2 >= 0 else -1
        if index > 0:
            sign = -sign
        total[0] += sign * area2
        total[1] += sign * moment_x
        total[2] += sign * moment_y
    return total


def centroid(polygons):
    area2 = moment_x = moment_y = 0
    for polygon in polygons:
        a, mx, my = polygon_moments(polygon)
        area2 += a
        moment_x += mx
        moment_y += my
    if area2 == 0:
        return None
    return Fraction(moment_x, 3 * area2), Fraction(moment_y, 3 * area2)


def label_layers(layout):
    """Map each label layer present in the layout to its conductor and datatype."""
    found = {}
    for conductor in LABELLED:
        layer = SKY130_GDS[conductor][0]
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is not None:
                found[index] = (conductor, datatype)
    return found


class CellLayout:
    """One top cell, flattened, with its nets traced from device shapes to labels."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = Fraction(repr(layout.dbu)).limit_denominator(10**9)
        self._regions = {}
        self._extract()

    def um(self, value):
        return float(value * self.dbu)

    def to_dbu(self, value_um):
        return Fraction(str(value_um)) / self.dbu

    def raw(self, name):
        if name not in self._regions:
            layer, datatype = SKY130_GDS[name]
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
            self._regions[name] = region
        return self._regions[name]

    def absent(self, names):
        return [name for name in names if self.raw(name).is_empty()]

    def derived(self, expression):
        terms = parse_expression(expression)
        region = self.raw(terms[0][1]).dup()
        for op, name in terms[1:]:
            region = region & self.raw(name) if op == "and" else region - self.raw(name)
        return region.merged()

    def _extract(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        layers = {}
        for name in dict.fromkeys(CONDUCTORS + [via for _, via, _ in CONTACTS]):
            layer, datatype = SKY130_GDS[name]
            layers[name] = l2n.make_polygon_layer(self.layout.layer(layer, datatype), name)
            l2n.connect(layers[name])
        for lower, via, upper in CONTACTS:
            l2n.connect(layers[lower], layers[via])
            l2n.connect(layers[via], layers[upper])

        # Attach labels to the conductor they sit on
        texts = []
        for index, (conductor, datatype) in label_layers(self.layout).items():
            text_layer = l2n.make_text_layer(index, f"{conductor}_text_{datatype}")
            l2n.connect(layers[conductor], text_layer)
            texts.append(text_layer)
        l2n.extract_netlist()

        self.l2n = l2n
        self.conductors = layers
        self.nets = []
        attached = set()
        circuit = l2n.netlist().circuit_by_name(self.cell.name)
        for net in circuit.each_net() if circuit else []:
            labels = set()
            for text_layer in texts:
                shapes = db.Shapes()
                l2n.shapes_of_net(net, text_layer, True, shapes)
                for shape in shapes.each():
                    labels.add(shape.text_string)
                    attached.add((shape.text_string, shape.text_pos.x, shape.text_pos.y))
            self.nets.append((net, frozenset(labels)))

        # Collect labels that touch no conductor
        self.floating = {}
        for index, (conductor, datatype) in label_layers(self.layout).items():
            for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                key = (shape.text_string, shape.text_pos.x, shape.text_pos.y)
                if key not in attached:
                    self.floating.setdefault(shape.text_string, (conductor, datatype))

    def labels(self):
        found = set()
        for _, labels in self.nets:
            found |= labels
        return found

    def devices(self, kind):
        """Every device of a kind, each tagged with the labels of its net."""
        device_region = self.derived(LAYERS[kind.layer])
        terminal = self.conductors[kind.terminal]
        devices = []
        for net, labels in self.nets:
            shapes = self.l2n.shapes_of_net(net, terminal, True)
            if shapes.is_empty():
                continue
            for polygon in (shapes & device_region).merged().each():
                x, y = centroid([polygon])
                box = polygon.bbox()
                area2 = polygon_moments(polygon)[0]
                devices.append(Device(labels, x, y, box.width(), box.height(), Fraction(area2, 2)))
        return devices


# Matched groups and dummies

def plural(count, word):
    if count == 1:
        return f"{count} {word}"
    return f"{count} {word[:-1]}ies" if word.endswith("y") else f"{count} {word}s"


def format_distance(distance_um, passed):
    text = f"{distance_um:.3f}"
    if not passed and float(text) <= CENTROID_LIMIT_UM:
        text = f"{distance_um:.6f}"
    return text


def check_group(cell, group, results):
    name = cell.cell.name
    kind = DEVICE_KINDS[group["kind"]]
    absent = cell.absent(required_layers(LAYERS[kind.layer]))
    if absent:
        text = ", ".join(f"layer {gds_name(layer)} is absent" for layer in absent)
        results.append(Result("group", name, group["name"], False,
                              f"{text}, so no {group['kind']} can be found"))
        if "dummy_net" in group:
            results.append(Result("dummies", name, group["name"], False,
                                  f"not checked, because {text}"))
        return

    devices = cell.devices(kind)
    problems = []
    found = []
    for net in group["nets"]:
        own = [device for device in devices if net in device.nets]
        shorted = set().union(*(device.nets for device in own)) - {net} if own else set()
        if net not in cell.labels():
            if net in cell.floating:
                conductor, datatype = cell.floating[net]
                problems.append(f"label {net} on {conductor} datatype {datatype} touches no conductor")
            else:
                problems.append(f"net {net} has no label")
            continue
        if not own:
            problems.append(f"net {net} reaches no {group['kind']}")
            continue
        if shorted:
            problems.append(f"net {net} is shorted to {', '.join(sorted(shorted))}")
        found.append((net, own))

    # Compare every pair of centroids
    centres = []
    for net, own in found:
        area = sum(device.area for device in own)
        x = sum(device.x * device.area for device in own) / area
        y = sum(device.y * device.area for device in own) / area
        centres.append((net, len(own), x, y))
    parts = [f"{net} ({plural(count, 'unit')}) at ({cell.um(x):.3f}, {cell.um(y):.3f})"
             for net, count, x, y in centres]
    worst = None
    for i, (net_a, _, xa, ya) in enumerate(centres):
        for net_b, _, xb, yb in centres[i + 1:]:
            squared = (xa - xb) ** 2 + (ya - yb) ** 2
            if worst is None or squared > worst[0]:
                worst = (squared, net_a, net_b)

    passed = not problems
    if worst is not None and len(centres) == len(group["nets"]):
        limit = cell.to_dbu(CENTROID_LIMIT_UM)
        within = worst[0] <= limit ** 2
        passed = passed and within
        distance = math.sqrt(worst[0]) * float(cell.dbu)
        text = format_distance(distance, within)
        if len(centres) == 2:
            parts.append(f"distance {text} um")
        else:
            parts.append(f"largest distance {text} um ({worst[1]} to {worst[2]})")
        if not within:
            parts[-1] += f" exceeds {float(CENTROID_LIMIT_UM):.3f} um"
    results.append(Result("group", name, group["name"], passed, ", ".join(problems + parts)))

    if "dummy_net" in group:
        check_dummies(cell, group, devices, results)


def lines_of(values, tolerance):
    """Merge coordinates closer than the tolerance into lines; return the line centres."""
    lines = []
    for value in sorted(values):
        if lines and value - lines[-1][0] <= tolerance:
            lines[-1].append(value)
        else:
            lines.append([value])
    return [sum(line) / len(line) for line in lines]


def fit_lattice(values, tolerance):
    """Return origin, pitch and each value's site index (None off the lattice)."""
    lines = lines_of(values, tolerance)
    if len(lines) == 1:
        return lines[0], None, [0 if abs(v - lines[0]) <= tolerance else None for v in values]

    def indices(origin, pitch, points):
        found = []
        for value in points:
            k = round((value - origin) / pitch)
            found.append(k if abs(value - origin - k * pitch) <= tolerance else None)
        return found

    # Take the median step as pitch and the best-supported line as origin
    steps = sorted(b - a for a, b in zip(lines, lines[1:]))
    pitch = steps[len(steps) // 2]
    origin = max(lines, key=lambda o: sum(k is not None for k in indices(o, pitch, lines)))

    # Refine the pitch over the whole span, so a long row does not accumulate error
    on = [(k, line) for k, line in zip(indices(origin, pitch, lines), lines) if k is not None]
    (k_first, first), (k_last, last) = min(on), max(on)
    if k_last > k_first:
        pitch = (last - first) / (k_last - k_first)
        origin = first - k_first * pitch
    return origin, pitch, indices(origin, pitch, values)


def check_dummies(cell, group, devices, results):
    name = cell.cell.name
    columns, rows = group["active_block"]
    rings = group["dummy_rings"]
    dummy = group["dummy_net"]
    nets = set(group["nets"])
    tolerance = cell.to_dbu(SITE_TOLERANCE_UM)
    expected_sites = (columns + 2 * rings) * (rows + 2 * rings) - columns * rows

    def at(device):
        return f"({cell.um(device.x):.3f}, {cell.um(device.y):.3f})"

    def size(device):
        return f"{cell.um(device.width):.3f} x {cell.um(device.height):.3f} um"

    if not devices:
        results.append(Result("dummies", name, group["name"], False,
                              f"no {group['kind']} in the cell, 0 of {expected_sites} sites hold dummies"))
        return

    # Sort devices into actives and dummies
    problems = []
    roles = []
    strays = {}
    shorted = {}
    for device in devices:
        if device.nets & nets:
            roles.append("active")
        elif dummy in device.nets:
            roles.append("dummy")
            if len(device.nets) > 1:
                shorted.setdefault(device.nets - {dummy}, []).append(device)
        else:
            roles.append(None)
            strays.setdefault(device.nets, []).append(device)
    for labels, found in shorted.items():
        problems.append(f"{plural(len(found), 'dummy')} on {dummy} shorted to {', '.join(sorted(labels))}, "
                        f"first at {at(found[0])}")
    for labels, found in strays.items():
        where = f"net {', '.join(sorted(labels))}" if labels else "an unlabelled net"
        problems.append(f"{plural(len(found), group['kind'])} on {where}, first at {at(found[0])}, "
                        f"{'is' if len(found) == 1 else 'are'} neither active nor dummy")

    # Fit the grid of sites
    x_origin, x_pitch, x_index = fit_lattice([d.x for d in devices], tolerance)
    y_origin, y_pitch, y_index = fit_lattice([d.y for d in devices], tolerance)
    sites = {}
    for number, (i, j) in enumerate(zip(x_index, y_index)):
        if i is None or j is None:
            problems.append(f"{roles[number] or 'device'} at {at(devices[number])} is off the grid")
            continue
        sites.setdefault((i, j), []).append(number)
    if not sites:
        results.append(Result("dummies", name, group["name"], False,
                              "; ".join(problems + ["no device sits on a grid"])))
        return
    i_first = min(i for i, _ in sites)
    j_first = min(j for _, j in sites)
    sites = {(i - i_first, j - j_first): placed for (i, j), placed in sites.items()}
    grid_x = max(i for i, _ in sites) + 1
    grid_y = max(j for _, j in sites) + 1

    def site_at(i, j):
        x = x_origin + (i + i_first) * (x_pitch or 0)
        y = y_origin + (j + j_first) * (y_pitch or 0)
        return f"({cell.um(x):.3f}, {cell.um(y):.3f})"

    for (i, j), placed in sorted(sites.items()):
        if len(placed) > 1:
            problems.append(f"{len(placed)} devices share the site at {site_at(i, j)}")

    # Count the rings around the block
    found_rings = None
    if (grid_x - columns) == (grid_y - rows) and (grid_x - columns) % 2 == 0 and grid_x >= columns:
        found_rings = (grid_x - columns) // 2
    if found_rings is None:
        problems.append(f"the {grid_x} x {grid_y} grid is not a {columns} x {rows} block "
                        f"with whole rings around it")
    elif found_rings != rings:
        problems.append(f"{plural(found_rings, 'ring')} found around the {columns} x {rows} block, "
                        f"{rings} declared")

    # Place the active block in the centre
    margin_x, margin_y = (grid_x - columns) // 2, (grid_y - rows) // 2
    block = {(i, j) for i in range(margin_x, margin_x + columns)
             for j in range(margin_y, margin_y + rows)}
    active = [n for n, role in enumerate(roles) if role == "active"]
    active_sites = {site for site, placed in sites.items() for n in placed if roles[n] == "active"}
    if len(active) != columns * rows:
        problems.append(f"{plural(len(active), 'active device')} found, the {columns} x {rows} block "
                        f"needs {columns * rows}")
    elif active_sites != block:
        problems.append(f"the active devices do not fill the centred {columns} x {rows} block")

    # Fill every other site with a dummy
    filled = 0
    empty = []
    for j in range(grid_y):
        for i in range(grid_x):
            if (i, j) in block:
                continue
            placed = sites.get((i, j), [])
            if any(roles[n] == "dummy" for n in placed):
                filled += 1
            elif not placed:
                empty.append(site_at(i, j))
    if empty:
        shown = ", ".join(empty[:4]) + (" and more" if len(empty) > 4 else "")
        problems.append(f"{plural(len(empty), 'site')} without a device at {shown}")

    # Match every device to the unit size most actives share
    def same_size(a, b):
        return (abs(a.width - b.width) <= tolerance and abs(a.height - b.height) <= tolerance
                and abs(a.area - b.area) <= tolerance * (a.width + a.height))

    if active:
        unit = max((devices[n] for n in active),
                   key=lambda u: sum(same_size(u, devices[n]) for n in active))
        for number, device in enumerate(devices):
            if roles[number] is not None and not same_size(unit, device):
                problems.append(f"{roles[number]} at {at(device)} is {size(device)}, "
                                f"the active unit is {size(unit)}")

    grid_sites = grid_x * grid_y - len(block)
    summary = f"{filled} of {grid_sites} sites hold dummies"
    if grid_sites != expected_sites:
        summary += f", {expected_sites} declared"
    if found_rings is not None:
        pitch = ""
        if x_pitch and y_pitch:
            pitch = f" at {cell.um(x_pitch):.3f} x {cell.um(y_pitch):.3f} um pitch"
        summary = f"{plural(found_rings, 'ring')} on a {grid_x} x {grid_y} grid{pitch}, " + summary
    results.append(Result("dummies", name, group["name"], not problems,
                          "; ".join(problems + [summary])))


# Guard rings

def holes_of(region):
    holes = db.Region()
    count = 0
    for polygon in region.each():
        for n in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(n))))
            count += 1
    return holes, count


def ring_on_net(cell, ring, region, fail):
    """Every piece of the ring must sit on the one net that carries its label."""
    net_name = ring["net"]
    owners = [net for net, labels in cell.nets if net_name in labels]
    if not owners:
        fail(f"carries no {net_name} label")
        return False
    tap = db.Region()
    for net in owners:
        tap += cell.l2n.shapes_of_net(net, cell.conductors["tap"], True)
    loose = region - tap
    if not loose.is_empty():
        box = loose.bbox()
        fail(f"has {plural(loose.count(), 'piece')} off net {net_name}, first near "
             f"({cell.um(box.center().x):.3f}, {cell.um(box.center().y):.3f})")
        return False
    return True


def check_ring(cell, ring, results):
    name = cell.cell.name
    expression = resolve_layer(ring["layer"])
    label = ring["layer"] if ring["layer"] in LAYERS else f"'{expression}'"
    if "encloses" in ring:
        width, height = ring["encloses"]
        what = f"the {width:.2f} x {height:.2f} um opening"
    else:
        what = " and ".join(ring["protects"])

    def fail(text):
        results.append(Result("ring", name, ring["name"], False, text))

    # Check the ring layer exists
    absent = cell.absent(required_layers(expression))
    if absent:
        layers = ", ".join(f"layer {gds_name(layer)} is absent" for layer in absent)
        fail(f"is not a closed loop around {what} ({layers})")
        return
    region = cell.derived(expression)
    if region.is_empty():
        fail(f"is not a closed loop around {what} (ring layer {label} = {expression} is empty)")
        return
    holes, hole_count = holes_of(region)
    if hole_count == 0:
        fail(f"is not a closed loop around {what} ({label} has no hole)")
        return
    if "net" in ring and not ring_on_net(cell, ring, region, fail):
        return

    # Place the declared opening on the centre of the ring
    if "encloses" in ring:
        box = region.bbox()
        half_w, half_h = cell.to_dbu(width) / 2, cell.to_dbu(height) / 2
        centre_x, centre_y = Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)
        opening = db.Box(math.floor(centre_x - half_w), math.floor(centre_y - half_h),
                         math.ceil(centre_x + half_w), math.ceil(centre_y + half_h))
        if db.Region(opening).inside(holes).is_empty():
            fail(f"is not a closed loop around {what} (the opening is not inside a hole of {label})")
        else:
            on_net = f" on net {ring['net']}" if "net" in ring else ""
            results.append(Result("ring", name, ring["name"], True,
                                  f"{label} is a closed loop{on_net} around {what}"))
        return

    # Find every protected shape inside a hole
    counts = []
    outside = []
    for layer in ring["protects"]:
        absent = cell.absent(required_layers(LAYERS[layer]))
        if absent:
            layers = ", ".join(f"layer {gds_name(missing)} is absent" for missing in absent)
            fail(f"found no {layer} shape to protect ({layers})")
            return
        shapes = cell.derived(LAYERS[layer])
        total = shapes.count()
        if total == 0:
            fail(f"found no {layer} shape to protect ({LAYERS[layer]} is empty)")
            return
        missed = shapes.not_inside(holes).count()
        counts.append(f"{total} {layer}")
        if missed:
            outside.append(f"{missed} of {total} {layer} shapes outside every hole")
    if outside:
        fail(f"is not a closed loop around {what} ({'; '.join(outside)})")
    else:
        on_net = f" on net {ring['net']}" if "net" in ring else ""
        results.append(Result("ring", name, ring["name"], True,
                              f"{label} is a closed loop{on_net} around {', '.join(counts)} shapes "
                              f"in {plural(hole_count, 'hole')}"))


# Cells and command line

def open_cell(gds_path, name):
    """Return (CellLayout, None) or (None, reason)."""
    path = Path(gds_path)
    if not path.is_file():
        return None, f"no GDS file at {path}"
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            return None, f"{path} is not a GDS stream (no HEADER record)"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, f"KLayout cannot read {path}: {str(error).splitlines()[0]}"
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        return None, f"{path} has no cell {name} (top cells: {tops})"
    # Drop the labels of sub-cells before flattening, so only the cell's own ports name nets
    for child in cell.called_cells():
        child_cell = layout.cell(child)
        for index in label_layers(layout):
            texts = list(child_cell.shapes(index).each(db.Shapes.STexts))
            for text in texts:
                child_cell.shapes(index).erase(text)
    cell.flatten(-1, True)
    return CellLayout(layout, cell), None


def check_cell(gds_path, cell_config):
    """Check one cell of the config against its GDS; return a list of Result."""
    validate_cell(cell_config)
    name = cell_config["name"]
    results = []
    cell, reason = open_cell(gds_path, name)
    if cell is None:
        results.append(Result("cell", name, None, False, reason))
        for group in cell_config.get("group", []):
            results.append(Result("group", name, group["name"], False,
                                  "not checked, because the cell could not be read"))
            if "dummy_net" in group:
                results.append(Result("dummies", name, group["name"], False,
                                      "not checked, because the cell could not be read"))
        for ring in cell_config.get("ring", []):
            results.append(Result("ring", name, ring["name"], False,
                                  "not checked, because the cell could not be read"))
        return results

    for group in cell_config.get("group", []):
        check_group(cell, group, results)
    for ring in cell_config.get("ring", []):
        check_ring(cell, ring, results)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m belcell.checks.layout",
        description="Check matched-group centroids, dummy rings and guard-ring closure in GDS.")
    parser.add_argument("--config", default=str(Path(__file__).with_name("layout.toml")))
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    args = parser.parse_args(argv)

    try:
        cells = load_config(args.config)
    except ConfigError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 2
    by_name = {cell["name"]: cell for cell in cells}
    unknown = [name for name in args.cells if name not in by_name]
    if unknown:
        print(f"layout check: cell {', '.join(unknown)} is not in {args.config}", file=sys.stderr)
        return 2

    passed = failed = 0
    for name in args.cells or list(by_name):
        try:
            results = check_cell(Path(args.gds_dir) / f"{name}.gds", by_name[name])
        except ConfigError as error:
            print(f"layout check: {error}", file=sys.stderr)
            return 2
        except Exception as error:
            traceback.print_exc()
            results = [Result("cell", name, None, False, f"check crashed: {error!r}")]
        for result in results:
            print(result.line(), flush=True)
            passed += result.passed
            failed += not result.passed
    print(f"layout check: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
