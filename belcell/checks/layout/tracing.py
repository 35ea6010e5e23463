# Net tracing of one GDS cell

from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from belcell.kit import SKY130_GDS

GDS_HEADER = b"\x00\x06\x00\x02"

# Derive device layers from kit layers
LAYERS = {
    "pnp_emitter": "diff and psdm and pnp_marker",
    "pnp_base": "nwell and pnp_marker",
    "ptap": "tap and psdm",
    "ntap": "tap and nsdm",
    "nwell": "nwell not pnp_marker",
    "mos_gate": "poly and diff",
    "resistor_body": "poly and poly_res",
    "mim_top": "capm",
}


@dataclass(frozen=True)
class Terminal:
    name: str
    conductor: str
    touching: bool


@dataclass(frozen=True)
class DeviceKind:
    layer: str
    terminal: str
    terminals: tuple = ()

    def terminal_names(self):
        return [terminal.name for terminal in self.terminals]


# Name the matched device kinds
DEVICE_KINDS = {
    "pnp_emitter": DeviceKind(layer="pnp_emitter", terminal="diff",
                              terminals=(Terminal("emitter", "diff", False),)),
    "mos_gate": DeviceKind(layer="mos_gate", terminal="poly",
                           terminals=(Terminal("gate", "poly", False),
                                      Terminal("source_drain", "diff", True))),
    "resistor_body": DeviceKind(layer="resistor_body", terminal="poly",
                                terminals=(Terminal("heads", "poly", True),)),
    "mim_top": DeviceKind(layer="mim_top", terminal="capm",
                          terminals=(Terminal("top", "capm", False), Terminal("bottom", "met3", False))),
}

# Derive conductors from kit layers
# The gate splits diffusion into separate source and drain pieces, and a resistor body is no
# conductor, so its heads stay apart.
CONDUCTORS = {
    "diff": "diff not poly",
    "tap": "tap",
    "poly": "poly not poly_res",
    "li": "li",
    "met1": "met1",
    "met2": "met2",
    "met3": "met3",
    "capm": "capm",
    "met4": "met4",
}

# Connect conductors through contacts
# A via3 over capm lands on the top plate, never on the metal3 bottom plate under it.
VIAS = {
    "licon": "licon",
    "mcon": "mcon",
    "via1": "via1",
    "via2": "via2",
    "via3": "via3 not capm",
    "capm_via3": "via3 and capm",
}
CONTACTS = [
    ("diff", "licon", "li"),
    ("tap", "licon", "li"),
    ("poly", "licon", "li"),
    ("li", "mcon", "met1"),
    ("met1", "via1", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3", "met4"),
    ("capm", "capm_via3", "met4"),
]

# Apply every label and pin datatype of the kit to each labelled conductor, so text on an
# li pin layer counts even though the kit lists none.
LABELLED = ["poly", "li", "met1", "met2", "met3", "met4"]
LABEL_DATATYPES = sorted({datatype for name, (_, datatype) in SKY130_GDS.items()
                          if name.endswith(("_label", "_pin"))})


class ConfigError(ValueError):
    pass


@dataclass
class Device:
    nets: frozenset
    x: Fraction
    y: Fraction
    width: int
    height: int
    area: Fraction
    box: tuple = None
    terminals: dict = None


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
        layer, drawing = SKY130_GDS[conductor]
        for datatype in [drawing, *LABEL_DATATYPES]:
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
        self._net_shapes = {}
        self._units = {}
        self._extract()

    def um(self, value):
        return float(value * self.dbu)

    def to_dbu(self, value_um):
        return Fraction(str(value_um)) / self.dbu

    def at(self, x, y):
        return f"({self.um(x):.3f}, {self.um(y):.3f})"

    def raw(self, name):
        if name not in self._regions:
            layer, datatype = SKY130_GDS[name]
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
            self._regions[name] = region
        return self._regions[name]

    def absent(self, expression):
        """Name each kit layer of an expression that the cell lacks; empty when all are drawn."""
        names = [name for name in required_layers(expression) if self.raw(name).is_empty()]
        return ", ".join(f"layer {gds_name(name)} is absent" for name in names)

    def derived(self, expression):
        terms = parse_expression(expression)
        region = self.raw(terms[0][1]).dup()
        for op, name in terms[1:]:
            region = region & self.raw(name) if op == "and" else region - self.raw(name)
        return region.merged()

    def _extract(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        raw = {}

        def evaluate(expression):
            terms = parse_expression(expression)
            for _, name in terms:
                if name not in raw:
                    layer, datatype = SKY130_GDS[name]
                    raw[name] = l2n.make_polygon_layer(self.layout.layer(layer, datatype), f"kit_{name}")
            region = raw[terms[0][1]]
            for op, name in terms[1:]:
                region = region & raw[name] if op == "and" else region - raw[name]
            return region

        # Register conductors and vias, derived ones by name
        layers = {}
        for name, expression in {**CONDUCTORS, **VIAS}.items():
            layers[name] = evaluate(expression)
            if expression != name:
                l2n.register(layers[name], name)
        for name in layers:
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

        # Name each net by its labels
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

    def net_shapes(self, conductor):
        """Each net's shapes on one conductor, as (labels, region, bounding box)."""
        if conductor not in self._net_shapes:
            found = []
            for net, labels in self.nets:
                shapes = self.l2n.shapes_of_net(net, self.conductors[conductor], True)
                if not shapes.is_empty():
                    found.append((labels, shapes, shapes.bbox()))
            self._net_shapes[conductor] = found
        return self._net_shapes[conductor]

    def units(self, kind):
        """Every device of a kind, one per polygon of its layer, with the nets of each terminal."""
        if kind.layer in self._units:
            return self._units[kind.layer]
        devices = []
        for polygon in self.derived(LAYERS[kind.layer]).each():
            single = db.Region(polygon)
            box = polygon.bbox()
            terminals = {}
            for terminal in kind.terminals:
                nets = []
                for labels, shapes, extent in self.net_shapes(terminal.conductor):
                    if not extent.touches(box):
                        continue
                    if terminal.touching:
                        hit = shapes.interacting(single)
                    else:
                        hit = shapes.overlapping(single)
                    if not hit.is_empty():
                        nets.append(labels)
                terminals[terminal.name] = tuple(nets)
            x, y = centroid([polygon])
            area2 = polygon_moments(polygon)[0]
            nets = frozenset().union(*(labels for found in terminals.values() for labels in found))
            devices.append(Device(nets, x, y, box.width(), box.height(), Fraction(area2, 2),
                                  (box.left, box.bottom, box.right, box.top), terminals))
        self._units[kind.layer] = devices
        return devices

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
