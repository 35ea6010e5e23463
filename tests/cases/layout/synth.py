# Synthetic GDS for the layout check tests

import klayout.db as db

DBU = 0.001
PITCH = 6.7
EMITTER = 3.4

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "poly_res": (66, 13), "urpm": (79, 20),
    "licon": (66, 44), "li": (67, 20), "li_label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1_pin": (68, 16), "via1": (68, 44), "met2": (69, 20),
    "met2_label": (69, 5), "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5),
    "via3": (70, 44), "capm": (89, 44), "met4": (71, 20), "met4_label": (71, 5), "met4_pin": (71, 16),
    "marker": (82, 44),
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


# Rows of MOS fingers, resistor bars and MIM units

FINGER_PITCH = 2.0
GATE_LENGTH = 0.5
FINGER_WIDTH = 2.0
ISLAND_HALF = 0.85
PIECE_OFFSET = 0.55
ROW_PITCH = 14.0
BUS_STEP = 0.8
STRAP_STEP = 0.8
RING_MARGIN = 1.5
RING_WIDTH = 0.5

BAR_PITCH = 2.0
BAR_WIDTH = 1.0
BODY_LENGTH = 4.0
HEAD_LENGTH = 0.6

MIM_PITCH = 6.0
MIM_UNIT = 4.0

# Gate, left and right nets of each finger letter
LEGENDS = {
    "pair": {
        "D": ("S", "S", "S"),
        "A": ("INP", "D1", "S"), "a": ("INP", "S", "D1"),
        "B": ("INN", "S", "D2"), "b": ("INN", "D2", "S"),
        "X": ("INP", "D2", "S"),
    },
    "mirror": {
        "D": ("S", "S", "S"),
        "A": ("IN", "S", "XIN"), "B": ("IN", "XOUT", "S"),
        "C": ("VB", "XIN", "IN"), "E": ("VB", "OUT", "XOUT"),
        "X": ("IN", "XIN", "OUT"),
    },
}


class Buses:
    """Route met1 strips to met2 buses in bands, and join each net's buses by a met3 strap."""

    def __init__(self, drawing, x_start, x_end):
        self.drawing = drawing
        self.x_start = x_start
        self.x_end = x_end
        self.segments = {}

    def band(self, nets, y_first, step):
        ys = {}
        for k, net in enumerate(dict.fromkeys(nets)):
            ys[net] = y_first + k * step
            self.segments.setdefault(net, []).append(ys[net])
        return ys

    def land(self, x, y_from, y_bus):
        """Run a met1 strip from a met1 patch to a bus and land on it with a via1."""
        top = self.drawing.top
        self.drawing.box(top, "met1", x - 0.1, y_from, x + 0.1, y_bus)
        self.drawing.square(top, "via1", x, y_bus, 0.1)

    def strap_x(self, net):
        return self.x_end + 1.0 + list(self.segments).index(net) * STRAP_STEP

    def finish(self, omit_labels=(), float_labels=(), tie=None):
        """Draw the buses and straps, label each net on its first bus, and tie one net to the ring."""
        drawing, top = self.drawing, self.drawing.top
        for net, ys in self.segments.items():
            x = self.strap_x(net)
            for y in ys:
                drawing.box(top, "met2", self.x_start, y - 0.15, x + 0.2, y + 0.15)
                drawing.square(top, "via2", x, y, 0.1)
            low, high = min(ys), max(ys)
            if tie and tie[0] == net:
                low = min(low, tie[1])
                for layer, half in [("via2", 0.1), ("met2", 0.2), ("via1", 0.1), ("met1", 0.2), ("mcon", 0.085)]:
                    drawing.square(top, layer, x, tie[1], half)
            drawing.box(top, "met3", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
            if net in omit_labels:
                continue
            if net in float_labels:
                drawing.label("met2_label", net, self.x_start - 50, ys[0] - 50)
            else:
                drawing.label("met2_label", net, self.x_start + 0.1, ys[0])

    def right(self):
        return self.x_end + 1.0 + len(self.segments) * STRAP_STEP


def tap_ring(drawing, kind, box, gap=0.0, gap_layer=None):
    """Draw a contacted tap ring around a box and return the y of its bottom side's centre line."""
    x1, y1, x2, y2 = box
    top = drawing.top
    implant = "psdm" if kind == "ptap" else "nsdm"

    def frame(layer, inner, outer):
        drawing.box(top, layer, x1 - outer, y1 - outer, x2 + outer, y1 - inner)
        drawing.box(top, layer, x1 - outer, y2 + inner, x2 + outer, y2 + outer)
        drawing.box(top, layer, x1 - outer, y1 - inner, x1 - inner, y2 + inner)
        drawing.box(top, layer, x2 + inner, y1 - inner, x2 + outer, y2 + inner)

    frame("tap", 0, RING_WIDTH)
    frame(implant, -0.125, RING_WIDTH + 0.125)
    frame("li", 0, RING_WIDTH)
    frame("licon", 0.165, RING_WIDTH - 0.165)
    if kind == "ntap":
        drawing.box(top, "nwell", x1 - RING_WIDTH - 1.0, y1 - RING_WIDTH - 1.0,
                    x2 + RING_WIDTH + 1.0, y2 + RING_WIDTH + 1.0)
    if gap:
        drawing.cut(gap_layer or "tap", (x1 + x2) / 2, y1 - RING_WIDTH - 1.0, (x1 + x2) / 2 + gap, y1)
    return y1 - RING_WIDTH / 2


def mos_rows(path, top, rows, legend, polarity="p", shift=(), shift_letters=None, lengths=(),
             omit=(), omit_labels=(), float_labels=(), ring_gap=0.0, tie_ring=True):
    """Draw rows of MOS fingers, each on its own diffusion island, routed to labelled buses.

    rows is a list of letter strings and legend names the gate, left and right nets of each
    letter. shift moves one finger's gate by [dx, dy] ({finger = [row, index], by = [dx, dy]}),
    shift_letters every finger of a letter, and lengths gives one finger another gate length.
    """
    drawing = Drawing(top, omit)
    nets = LEGENDS[legend]
    implant = "psdm" if polarity == "p" else "nsdm"
    shifts = {tuple(item["finger"]): item["by"] for item in shift}
    gate_lengths = {tuple(item["finger"]): item["length"] for item in lengths}
    width = max(len(row) for row in rows) * FINGER_PITCH
    buses = Buses(drawing, -1.0, width + 1.0)

    for r, row in enumerate(rows):
        y0 = r * ROW_PITCH
        below = buses.band([nets[letter][0] for letter in row], y0 - 1.6, -BUS_STEP)
        above = buses.band([net for letter in row for net in nets[letter][1:]], y0 + FINGER_WIDTH + 1.0, BUS_STEP)
        for i, letter in enumerate(row):
            gate, left, right = nets[letter]
            x = (i + 0.5) * FINGER_PITCH
            dx, dy = shifts.get((r, i), (shift_letters or {}).get(letter.upper(), (0, 0)))
            half = gate_lengths.get((r, i), GATE_LENGTH) / 2

            # Draw the island and its gate
            drawing.box(drawing.top, "diff", x - ISLAND_HALF, y0, x + ISLAND_HALF, y0 + FINGER_WIDTH)
            drawing.box(drawing.top, implant, x - ISLAND_HALF - 0.125, y0 - 0.125,
                        x + ISLAND_HALF + 0.125, y0 + FINGER_WIDTH + 0.125)
            gx, gy = x + dx, y0 + dy
            drawing.box(drawing.top, "poly", gx - half, gy - 0.5, gx + half, gy + FINGER_WIDTH + 0.3)
            drawing.box(drawing.top, "poly", gx - 0.3, gy - 1.1, gx + 0.3, gy - 0.5)

            # Contact the gate head and both pieces
            for layer, half_size in [("licon", 0.085), ("li", 0.2), ("mcon", 0.085), ("met1", 0.2)]:
                drawing.square(drawing.top, layer, gx, gy - 0.8, half_size)
            buses.land(gx, gy - 0.8, below[gate])
            for side, net in [(-1, left), (1, right)]:
                px, py = x + side * PIECE_OFFSET, y0 + FINGER_WIDTH / 2
                for layer, half_size in [("licon", 0.085), ("li", 0.15), ("mcon", 0.085), ("met1", 0.15)]:
                    drawing.square(drawing.top, layer, px, py, half_size)
                buses.land(px, py, above[net])

    # Close the ring around rows, buses and straps
    low = min(min(ys) for ys in buses.segments.values()) - RING_MARGIN
    high = max(max(ys) for ys in buses.segments.values()) + RING_MARGIN
    ring = "ntap" if polarity == "p" else "ptap"
    if polarity == "p":
        drawing.box(drawing.top, "nwell", -2.0, low, buses.right() + 1.0, high)
    tie = tap_ring(drawing, ring, (-2.0, low, buses.right() + 1.0, high), gap=ring_gap)
    buses.finish(omit_labels, float_labels, ("S", tie) if tie_ring else None)
    return drawing.write(path)


def resistor_row(path, top, order, shift=(), shift_letters=None, lengths=(), heads=None,
                 omit=(), omit_labels=(), float_labels=(), ring_gap=0.0):
    """Draw poly resistor bars side by side, string g of letter A, B, C... and dummies D on VSS.

    The k-th bar of string g runs from R{g}_{k} to R{g}_{k+1}; heads overrides the bottom and
    top nets of a bar by its index.
    """
    drawing = Drawing(top, omit)
    shifts = {item["bar"]: item["by"] for item in shift}
    body_lengths = {item["bar"]: item["length"] for item in lengths}
    count = {}
    bars = []
    for i, letter in enumerate(order):
        if letter == "D":
            bars.append(("VSS", "VSS"))
            continue
        g = ord(letter) - ord("A") + 1
        k = count.get(letter, 0)
        count[letter] = k + 1
        ends = (f"R{g}_{k}", f"R{g}_{k + 1}")
        bars.append(ends if k % 2 == 0 else ends[::-1])
    for index, nets in (heads or {}).items():
        bars[int(index)] = tuple(nets)

    width = len(order) * BAR_PITCH
    buses = Buses(drawing, -1.0, width + 1.0)
    longest = max([BODY_LENGTH, *body_lengths.values()])
    below = buses.band([bottom for bottom, _ in bars], -HEAD_LENGTH - 1.2, -BUS_STEP)
    above = buses.band([top_net for _, top_net in bars], longest + HEAD_LENGTH + 1.2, BUS_STEP)
    for i, (bottom, top_net) in enumerate(bars):
        dx, dy = shifts.get(i, (shift_letters or {}).get(order[i], (0, 0)))
        x = (i + 0.5) * BAR_PITCH + dx
        body = body_lengths.get(i, BODY_LENGTH)
        y = dy
        half = BAR_WIDTH / 2
        drawing.box(drawing.top, "poly", x - half, y - HEAD_LENGTH, x + half, y + body + HEAD_LENGTH)
        drawing.box(drawing.top, "poly_res", x - half, y, x + half, y + body)
        drawing.box(drawing.top, "urpm", x - half - 0.2, y - HEAD_LENGTH - 0.2,
                    x + half + 0.2, y + body + HEAD_LENGTH + 0.2)
        drawing.box(drawing.top, "psdm", x - half - 0.2, y - HEAD_LENGTH - 0.2,
                    x + half + 0.2, y + body + HEAD_LENGTH + 0.2)
        for net, head_y, bus in [(bottom, y - HEAD_LENGTH / 2, below), (top_net, y + body + HEAD_LENGTH / 2, above)]:
            for layer, half_size in [("licon", 0.085), ("li", 0.25), ("mcon", 0.085), ("met1", 0.25)]:
                drawing.square(drawing.top, layer, x, head_y, half_size)
            buses.land(x, head_y, bus[net])

    # Close the p-tap ring around bars, buses and straps
    low = min(min(ys) for ys in buses.segments.values()) - RING_MARGIN
    high = max(max(ys) for ys in buses.segments.values()) + RING_MARGIN
    tie = tap_ring(drawing, "ptap", (-2.0, low, buses.right() + 1.0, high), gap=ring_gap)
    buses.finish(omit_labels, float_labels, ("VSS", tie))
    return drawing.write(path)


def mim_array(path, top, columns=2, rows=2, rings=1, shift=(), drop=(), resize=(), short=(), untied=(),
              omit=(), omit_labels=(), float_labels=(), ring_gap=0.0):
    """Draw MIM units on one metal3 plate B, actives T0.. row by row, dummies' top plates on B."""
    drawing = Drawing(top, omit)
    across, up = columns + 2 * rings, rows + 2 * rings
    shifts = {tuple(item["site"]): item["by"] for item in shift}
    sizes = {tuple(item["site"]): item["size"] for item in resize}
    dropped = {tuple(site) for site in drop}
    shorted = {tuple(site) for site in short}
    loose = {tuple(site) for site in untied}
    span_x, span_y = across * MIM_PITCH, up * MIM_PITCH
    drawing.box(drawing.top, "met3", -1.0, -1.0, span_x + 1.0, span_y + 1.0)

    number = 0
    for j in range(up):
        for i in range(across):
            active = rings <= i < rings + columns and rings <= j < rings + rows
            if (i, j) in dropped:
                number += active
                continue
            dx, dy = shifts.get((i, j), (0, 0))
            x, y = (i + 0.5) * MIM_PITCH + dx, (j + 0.5) * MIM_PITCH + dy
            w, h = sizes.get((i, j), (MIM_UNIT, MIM_UNIT))
            drawing.box(drawing.top, "capm", x - w / 2, y - h / 2, x + w / 2, y + h / 2)
            drawing.square(drawing.top, "via3", x, y, 0.2)
            drawing.square(drawing.top, "met4", x, y, 1.5)

            # Tie a dummy's top plate to the bottom plate beside it
            if (not active and (i, j) not in loose) or (i, j) in shorted:
                drawing.box(drawing.top, "met4", x, y - 0.3, x + MIM_UNIT / 2 + 0.7, y + 0.3)
                drawing.square(drawing.top, "via3", x + MIM_UNIT / 2 + 0.4, y, 0.2)
            if active:
                text = f"T{number}"
                number += 1
                if text in omit_labels:
                    continue
                lx, ly = (x, y) if text not in float_labels else (span_x + 50, span_y + 50)
                drawing.label("met4_label", text, lx, ly)

    if "B" not in omit_labels:
        drawing.label("met3_label", "B", -0.5, -0.5)
    tap_ring(drawing, "ptap", (-3.0, -3.0, span_x + 3.0, span_y + 3.0), gap=ring_gap)
    if "VSS" not in omit_labels:
        drawing.label("li_label", "VSS", -3.0 - RING_WIDTH / 2, span_y / 2)
    return drawing.write(path)


def shared_diffusion(path, top):
    """Draw three gates across one diffusion, its four pieces and the gate heads labelled on li."""
    drawing = Drawing(top)
    drawing.box(drawing.top, "diff", 0.0, 0.0, 8.0, 2.0)
    drawing.box(drawing.top, "psdm", -0.125, -0.125, 8.125, 2.125)
    for k, x in enumerate([2.0, 4.0, 6.0]):
        drawing.box(drawing.top, "poly", x - 0.25, -1.2, x + 0.25, 2.3)
        for layer, half in [("licon", 0.085), ("li", 0.2)]:
            drawing.square(drawing.top, layer, x, -0.8, half)
        drawing.label("li_label", f"G{k + 1}", x, -0.8)
    for net, x in zip(["S", "D1", "S2", "D2"], [1.0, 3.0, 5.0, 7.0]):
        for layer, half in [("licon", 0.085), ("li", 0.2)]:
            drawing.square(drawing.top, layer, x, 1.0, half)
        drawing.label("li_label", net, x, 1.0)
    return drawing.write(path)
