# Synthetic GDS for the layout check tests

import klayout.db as db

DBU = 0.001
PITCH = 6.7
EMITTER = 3.4

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "licon": (66, 44), "li": (67, 20), "li_label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1_pin": (68, 16), "via1": (68, 44), "met2": (69, 20),
    "met2_label": (69, 5), "via2": (69, 44), "met3": (70, 20), "marker": (82, 44),
}


class Drawing:
    def __init__(self, top, omit=()):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(top)
        self.omit = set(omit)

    def box(self, cell, layer, x1, y1, x2, y2):
        if layer in self.omit:
            return
        index = self.layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, cell, layer, x, y, half):
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def frame(self, cell, layer, x, y, inner, outer):
        """Draw a square ring of half-widths inner and outer as four sides."""
        self.box(cell, layer, x - outer, y - outer, x + outer, y - inner)
        self.box(cell, layer, x - outer, y + inner, x + outer, y + outer)
        self.box(cell, layer, x - outer, y - inner, x - inner, y + inner)
        self.box(cell, layer, x + inner, y - inner, x + outer, y + inner)

    def label(self, layer, text, x, y):
        if layer in self.omit:
            return
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    def cut(self, layer, x1, y1, x2, y2):
        """Open a slot through a layer of the flattened top cell."""
        self.top.flatten(-1, True)
        index = self.layout.layer(*LAYERS[layer])
        region = db.Region(self.top.shapes(index)) - db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU))
        self.top.shapes(index).clear()
        self.top.shapes(index).insert(region)

    def write(self, path):
        self.layout.write(str(path))
        return path


def pnp_array(path, top, rings=1, shift=(), shift_net=None, drop=(), resize=(), extra=(),
              omit=(), omit_labels=(), float_labels=(), unit_label=None, short_e1=False, collector_gap=0.0):
    """Draw a 1:8 common-centroid PNP array with dummy rings, a unit cell placed at every site."""
    drawing = Drawing(top, omit)
    layout = drawing.layout
    size = 3 + 2 * rings
    span = size * PITCH
    centre = span / 2

    # Draw the unit cell around its origin
    unit = layout.create_cell("unit")
    drawing.square(unit, "nwell", 0, 0, 2.65)
    drawing.square(unit, "psdm", 0, 0, 1.9)
    drawing.frame(unit, "nsdm", 0, 0, 2.05, 2.55)
    drawing.frame(unit, "tap", 0, 0, 2.15, 2.45)
    drawing.frame(unit, "li", 0, 0, 2.15, 2.45)
    drawing.frame(unit, "psdm", 0, 0, 2.8, 3.35)
    drawing.frame(unit, "tap", 0, 0, 2.9, 3.35)
    drawing.frame(unit, "li", 0, 0, 2.9, 3.35)
    for x, y in [(0, 2.3), (0, -2.3), (2.3, 0), (-2.3, 0), (0, 3.1), (0, -3.1), (3.1, 0), (-3.1, 0)]:
        drawing.square(unit, "licon", x, y, 0.085)
    drawing.square(unit, "licon", 0, 0, 0.085)
    drawing.square(unit, "li", 0, 0, 1.0)
    drawing.square(unit, "mcon", 0, 0, 0.085)
    drawing.square(unit, "met1", 0, 0, 0.5)
    if unit_label:
        unit.shapes(layout.layer(*LAYERS["met1_pin"])).insert(db.DText(unit_label, db.DTrans(0, 0)))

    # Place units and emitters, and route each site to its net
    shifts = {tuple(item["site"]): item["by"] for item in shift}
    sizes = {tuple(item["site"]): item["size"] for item in resize}
    dropped = {tuple(site) for site in drop}
    lo, hi = rings, rings + 2
    for i in range(size):
        for j in range(size):
            x, y = (i + 0.5) * PITCH, (j + 0.5) * PITCH
            drawing.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            if lo <= i <= hi and lo <= j <= hi:
                net = "E1" if (i, j) == (rings + 1, rings + 1) else "E2"
            else:
                net = "B"
            dx, dy = shifts.get((i, j), (shift_net or {}).get(net, (0, 0)))
            width, height = sizes.get((i, j), (EMITTER, EMITTER))
            if (i, j) not in dropped:
                drawing.box(drawing.top, "diff", x + dx - width / 2, y + dy - height / 2,
                            x + dx + width / 2, y + dy + height / 2)
            if net == "E2" or (net == "E1" and short_e1):
                drawing.square(drawing.top, "via1", x, y, 0.1)
            elif net == "B":
                drawing.square(drawing.top, "via1", x, y, 0.1)
                drawing.square(drawing.top, "met2", x, y, 0.5)
                drawing.square(drawing.top, "via2", x, y, 0.1)

    # Add devices off the grid, each routed to the dummy net
    for x, y in extra:
        drawing.square(drawing.top, "nwell", x, y, 2.65)
        drawing.square(drawing.top, "psdm", x, y, 1.9)
        drawing.square(drawing.top, "diff", x, y, EMITTER / 2)
        for layer, half in [("licon", 0.085), ("li", 1.0), ("mcon", 0.085), ("met1", 0.5),
                            ("via1", 0.1), ("met2", 0.5), ("via2", 0.1)]:
            drawing.square(drawing.top, layer, x, y, half)

    # Draw the marker, the net plates and the labels
    drawing.box(drawing.top, "marker", -10, -10, span + 10, span + 10)
    drawing.square(drawing.top, "met2", centre, centre, PITCH + 1.0)
    drawing.box(drawing.top, "met3", -10, -10, span + 10, span + 10)
    labels = {
        "E1": ("met1_pin", centre, centre),
        "E2": ("met2_label", centre + PITCH, centre),
        "B": ("met3", -5, -5),
        "C": ("li_label", 0.2, PITCH / 2),
    }
    for text, (layer, x, y) in labels.items():
        if text in omit_labels:
            continue
        if text in float_labels:
            x, y = span + 50, span + 50
        drawing.label(layer, text, x, y)

    # Open the outer collector wall below the third column
    if collector_gap:
        x = 2.5 * PITCH
        drawing.cut("tap", x, -1.0, x + collector_gap, 0.5)
    return drawing.write(path)


def guard_ring(path, top, ring, opening, gap=0.0, gap_layer=None, omit=(), licon=True,
               label=None):
    """Draw a guard ring around a square opening, as a ring cell placed off the origin."""
    drawing = Drawing(top, omit)
    body = drawing.layout.create_cell("ring_body")
    inner = opening / 2
    if ring == "ptap":
        drawing.frame(body, "tap", 0, 0, inner, inner + 0.5)
        drawing.frame(body, "psdm", 0, 0, inner - 0.125, inner + 0.625)
        drawing.frame(body, "li", 0, 0, inner, inner + 0.5)
        if licon:
            drawing.frame(body, "licon", 0, 0, inner + 0.165, inner + 0.335)
        side = "tap"
    else:
        drawing.frame(body, "nwell", 0, 0, inner, inner + 1.5)
        drawing.frame(body, "tap", 0, 0, inner + 0.5, inner + 0.8)
        drawing.frame(body, "nsdm", 0, 0, inner + 0.375, inner + 0.925)
        drawing.frame(body, "li", 0, 0, inner + 0.5, inner + 0.8)
        if licon:
            drawing.frame(body, "licon", 0, 0, inner + 0.565, inner + 0.735)
        side = "nwell"
    origin = inner + 5.0
    drawing.top.insert(db.DCellInstArray(body.cell_index(), db.DTrans(origin, origin)))
    if ring == "ptap":
        drawing.label("li_label", label or "VSS", origin, origin - inner - 0.25)
    else:
        drawing.label("li_label", label or "VDD", origin, origin - inner - 0.65)

    # Open a slot through the bottom side
    if gap:
        drawing.cut(gap_layer or side, origin, 0.0, origin + gap, origin)
    return drawing.write(path)
