# Cascode current mirror

from dataclasses import dataclass
from pathlib import Path

from belcell.geometry import Box, GeometryError, Layout, tap_ring
from belcell.primitives.base import Primitive, Size, microns
from belcell.templates import render

TAP_WIDTH = 600
SOURCE_BAR = 1000
METAL_CLEARANCE = 200
STUB_WIDTH = 320
VIA_BOX = 320
RAIL_WIDTH = 400
RAIL_GAP = 200
POLY_CONTACT_CLEARANCE = 300
GATE_LI_MARGIN = 40
SIDE_MARGIN = 1200
STRAP_INSET = 400
STRAP_WIDTH = 400
LABEL_WIDTH = 1000

# Bench output held near the middle of the converter's capacitor window, in V
OUTPUT_VOLTAGE = "1.0"

POLARITIES = {
    "pfet": dict(device="pfet_5v", diff="mv_pdiff", contact="mv_pdiff_contact",
                 tap="mv_ntap", tap_contact="mv_ntap_contact", well="nwell",
                 tap_spacing="mv_diff_tap_spacing"),
    "nfet": dict(device="nfet_5v", diff="mv_ndiff", contact="mv_ndiff_contact",
                 tap="mv_ptap", tap_contact="mv_ptap_contact", well=None,
                 tap_spacing="mv_ndiff_ptap_spacing"),
}

# Drain, gate and source of each unit, by row and side
NETS = {
    ("bottom", "in"): ("XIN", "IN", "S"),
    ("bottom", "out"): ("XOUT", "IN", "S"),
    ("cascode", "in"): ("IN", "VB", "XIN"),
    ("cascode", "out"): ("OUT", "VB", "XOUT"),
    ("bottom", "dummy"): ("S", "S", "S"),
    ("cascode", "dummy"): ("S", "S", "S"),
}
DEVICES = {
    ("bottom", "in"): "M1", ("bottom", "out"): "M2",
    ("cascode", "in"): "M3", ("cascode", "out"): "M4",
    ("bottom", "dummy"): "DB", ("cascode", "dummy"): "DC",
}
ROLES = {"A": "in", "B": "out"}
ROWS = ("bottom", "cascode")

# Rails between the rows and above the cascodes, from the bottom up
RAILS = ("XIN", "XOUT", "OUT", "IN")


def interdigitation(units, ratio):
    """Return the order of input (A) and output (B) units in a row as a palindrome.

    Every unit has the same width and pitch, so each side's centroid falls on
    the middle of the row.
    """
    if units < 1 or ratio < 1:
        raise ValueError(f"need at least one input unit and a ratio of 1 or more, not {units} and {ratio}")
    half = "B" * (ratio // 2) + "A" + "B" * (ratio - ratio // 2)
    even = (half + half[::-1]) * (units // 2)
    if units % 2 == 0:
        return even
    if ratio % 2:
        raise ValueError(f"{units} input units at 1:{ratio} can't share one centroid in a row")
    centre = "B" * (ratio // 2) + "A" + "B" * (ratio // 2)
    middle = len(even) // 2
    return even[:middle] + centre + even[middle:]


@dataclass(frozen=True)
class Finger:
    name: str
    row: str
    column: int
    role: str
    drain: str
    gate: str
    source: str
    island: Box
    gate_box: Box
    source_x: int
    drain_x: int


@dataclass(frozen=True)
class Stub:
    net: str
    finger: str
    box: Box
    vias: int


class CascodeMirror(Primitive):
    """A wide-swing cascode mirror, bottom units in one row and cascodes in the row above.

    Each unit is its own island with the source contact on the left and the
    drain contact on the right. The bottom row's sources drop to the S bar and
    its drains rise to the XIN and XOUT rails between the rows, where the
    cascodes' sources drop too. The cascodes' drains rise to the OUT and IN
    rails at the top. Each active gate reaches its li rail through one poly
    contact row and a via stack to the IN or VB met2 bar, and a met2 strap at
    the left joins the IN bar to the IN rail. Dummies tie their gates to the
    tap ring in li and their sources and drains to the ring in met1.
    """

    ports = ("IN", "OUT", "VB", "S", "XIN", "XOUT")

    def __init__(self, name, polarity, width, length, units, ratio=1, dummies=1, bias_mv=None):
        super().__init__(name)
        if polarity not in POLARITIES:
            raise ValueError(f"{name}: unknown polarity {polarity!r}")
        if dummies < 1:
            raise ValueError(f"{name}: every row needs a dummy at each end")
        if bias_mv is None:
            raise ValueError(f"{name}: no cascode bias")
        self.polarity = polarity
        self.width = width
        self.length = length
        self.units = units
        self.ratio = ratio
        self.dummies = dummies
        self.bias_mv = bias_mv
        self.order = "D" * dummies + interdigitation(units, ratio) + "D" * dummies

    # Floorplan

    def _check(self, rules):
        for value in (self.width, self.length):
            if value % rules.grid:
                raise GeometryError(f"{self.name}: {value} nm is off the {rules.grid} nm grid")
        if self.width < rules.mv_diff_width:
            raise GeometryError(f"{self.name}: width {self.width} nm is under diff/tap.14")
        if self.length < rules.mv_gate_length:
            raise GeometryError(f"{self.name}: length {self.length} nm is under the thick-oxide minimum")
        if self.terminal(rules) < rules.diff_extension:
            raise GeometryError(f"{self.name}: source and drain are shorter than poly.7")
        if POLY_CONTACT_CLEARANCE < rules.poly_contact_diff_spacing:
            raise GeometryError(f"{self.name}: poly contacts sit closer to the diffusion than licon.9")

        # Check the clearances that the constants above set
        levels = self.levels(rules)
        tap_spacing = getattr(rules, POLARITIES[self.polarity]["tap_spacing"])
        if min(SIDE_MARGIN, levels["bottom"], levels["ring"] - levels["top"]) < tap_spacing:
            raise GeometryError(f"{self.name}: a unit sits closer to the tap ring than diff/tap rules allow")
        stub_gap = rules.mv_diff_spacing + 2 * (rules.diff_contact_enclosure + rules.licon // 2) - STUB_WIDTH
        if min(stub_gap, METAL_CLEARANCE) < rules.met1_spacing:
            raise GeometryError(f"{self.name}: met1 stubs or bars sit closer than met1.2")
        li_gap = POLY_CONTACT_CLEARANCE - GATE_LI_MARGIN - (rules.li_contact_enclosure - rules.diff_contact_side)
        if li_gap < rules.li_spacing:
            raise GeometryError(f"{self.name}: the gate li rails sit closer to the contacts than li.3")

    def terminal(self, rules):
        """Width of a source or drain, from the island's end to the gate."""
        return rules.diff_contact_enclosure + rules.licon + rules.licon_gate_spacing

    def pitch(self, rules):
        return 2 * self.terminal(rules) + self.length + rules.mv_diff_spacing

    def levels(self, rules):
        """Heights in nm above the inner edge of the ring's bottom side."""
        gate_offset = POLY_CONTACT_CLEARANCE + rules.licon // 2
        bottom = SOURCE_BAR + METAL_CLEARANCE + gate_offset + VIA_BOX // 2
        between = bottom + self.width
        rails = {}
        for net, k in (("XIN", 0), ("XOUT", 1)):
            low = between + RAIL_GAP + k * (RAIL_WIDTH + RAIL_GAP)
            rails[net] = (low, low + RAIL_WIDTH)
        cascode = between + 2 * RAIL_WIDTH + 3 * RAIL_GAP
        top = cascode + self.width
        vb = top + gate_offset
        low = vb + RAIL_WIDTH // 2 + RAIL_GAP
        for net, k in (("OUT", 0), ("IN", 1)):
            rails[net] = (low + k * (RAIL_WIDTH + RAIL_GAP), low + k * (RAIL_WIDTH + RAIL_GAP) + RAIL_WIDTH)
        ring = rails["IN"][1] + METAL_CLEARANCE
        return dict(bottom=bottom, cascode=cascode, top=top, gate_offset=gate_offset,
                    in_gate=bottom - gate_offset, vb_gate=vb, rails=rails, ring=ring)

    def inner_width(self, rules):
        island = 2 * self.terminal(rules) + self.length
        return 2 * SIDE_MARGIN + (len(self.order) - 1) * self.pitch(rules) + island

    def fingers(self, kit):
        rules = kit.rules
        self._check(rules)
        levels = self.levels(rules)
        terminal = self.terminal(rules)
        contact_offset = rules.diff_contact_enclosure + rules.licon // 2
        found = []
        for row in ROWS:
            y = levels[row]
            counts = {}
            for column, symbol in enumerate(self.order):
                role = ROLES.get(symbol, "dummy")
                x = SIDE_MARGIN + column * self.pitch(rules)
                island = Box(x, y, x + 2 * terminal + self.length, y + self.width)
                gate = Box(x + terminal, y, x + terminal + self.length, y + self.width)
                device = DEVICES[(row, role)]
                index = counts.get(device, 0)
                counts[device] = index + 1
                drain, gate_net, source = NETS[(row, role)]
                found.append(Finger(f"{device}_{index}", row, column, role, drain, gate_net, source,
                                    island, gate, x + contact_offset, island.x2 - contact_offset))
        return found

    def rail_span(self, kit):
        active = [f for f in self.fingers(kit) if f.role != "dummy"]
        return (min(f.source_x for f in active) - STUB_WIDTH // 2,
                max(f.drain_x for f in active) + STUB_WIDTH // 2)

    def stubs(self, kit):
        """The met1 run from each source and drain contact to its rail, bar or ring."""
        rules = kit.rules
        levels = self.levels(rules)
        rails = levels["rails"]
        side, end = rules.diff_contact_side, rules.mcon_met1_enclosure
        found = []

        # Run every stub across both rails of its pair, so the two sides carry equal metal
        def reach(net, upward):
            low, high = rails[net]
            return (low + high) // 2 + (VIA_BOX // 2 if upward else -VIA_BOX // 2)

        for finger in self.fingers(kit):
            low = finger.island.y1 + side - end
            high = finger.island.y2 - side + end
            for x, terminal in ((finger.source_x, "source"), (finger.drain_x, "drain")):
                net = finger.source if terminal == "source" else finger.drain
                if finger.role == "dummy" and finger.row == "bottom":
                    y1, y2, vias = -TAP_WIDTH, high, 0
                elif finger.role == "dummy":
                    y1, y2, vias = low, levels["ring"] + TAP_WIDTH, 0
                elif finger.row == "bottom" and terminal == "source":
                    y1, y2, vias = -TAP_WIDTH, high, 0
                elif finger.row == "bottom":
                    y1, y2, vias = low, reach("XOUT", True), 1
                elif terminal == "drain":
                    y1, y2, vias = low, reach("IN", True), 1
                else:
                    y1, y2, vias = reach("XIN", False), high, 1
                box = Box(x - STUB_WIDTH // 2, y1, x + STUB_WIDTH // 2, y2)
                found.append(Stub(net, finger.name, box, vias))
        return found

    # Drawing

    def layout(self, kit):
        rules = kit.rules
        layers = POLARITIES[self.polarity]
        levels = self.levels(rules)
        fingers = self.fingers(kit)
        right = self.inner_width(rules)
        outer = Box(-TAP_WIDTH, -TAP_WIDTH, right + TAP_WIDTH, levels["ring"] + TAP_WIDTH)
        cell = Layout(self.name, kit)

        # Lay the well under the ring
        if layers["well"]:
            cell.paint(layers["well"], outer.shrunk(-rules.mv_nwell_enclosure))

        for finger in fingers:
            self._unit(cell, finger, layers, levels)

        # Tie the ring to S and widen its bottom side into the source bar
        tap_ring(cell, outer, TAP_WIDTH, layers["tap"], layers["tap_contact"], metals=("li", "met1"))
        source_bar = Box(0, -TAP_WIDTH, right, SOURCE_BAR)
        cell.paint("met1", source_bar)

        for stub in self.stubs(kit):
            cell.paint("met1", stub.box)
            if stub.vias:
                x = (stub.box.x1 + stub.box.x2) // 2
                low, high = levels["rails"][stub.net]
                cell.paint("via1", Box.around(x, (low + high) // 2, VIA_BOX))

        self._gates(cell, fingers, levels)
        self._rails(cell, kit, levels, right, source_bar)
        cell.order_ports(self.ports)
        return cell

    def _unit(self, cell, finger, layers, levels):
        rules = cell.kit.rules
        island, gate = finger.island, finger.gate_box
        cell.paint(layers["diff"], island)

        # Run the gate out to its poly contacts, away from the other row
        contact_row = POLY_CONTACT_CLEARANCE + rules.licon + rules.poly_contact_side
        if finger.row == "bottom":
            poly = Box(gate.x1, gate.y1 - contact_row, gate.x2, gate.y2 + rules.gate_extension)
        else:
            poly = Box(gate.x1, gate.y1 - rules.gate_extension, gate.x2, gate.y2 + contact_row)
        cell.paint("poly", poly)

        # Contact the source and the drain along the whole width
        half = rules.licon // 2
        side, li_end = rules.diff_contact_side, rules.li_contact_enclosure
        for x in (finger.source_x, finger.drain_x):
            cut = Box(x - half, island.y1 + side, x + half, island.y2 - side)
            cell.paint(layers["contact"], cut)
            cell.paint("li", Box(cut.x1, cut.y1 - li_end, cut.x2, cut.y2 + li_end))
            cell.paint("mcon", cut)

    def _gates(self, cell, fingers, levels):
        rules = cell.kit.rules
        contact_end, half = rules.poly_contact_enclosure, rules.licon // 2
        for row, centre in (("bottom", levels["in_gate"]), ("cascode", levels["vb_gate"])):
            row_fingers = [f for f in fingers if f.row == row]
            active = [f for f in row_fingers if f.role != "dummy"]
            low, high = centre - half, centre + half
            for finger in row_fingers:
                gate = finger.gate_box
                cell.rect("poly_contact", gate.x1 + contact_end, low, gate.x2 - contact_end, high)
                if finger.role != "dummy":
                    # Drop each active gate to its met2 bar through one stack
                    x = (gate.x1 + gate.x2) // 2
                    cell.paint("mcon", Box.around(x, centre, rules.mcon))
                    cell.paint("via1", Box.around(x, centre, VIA_BOX))
                    continue

                # Tie a dummy gate to the ring in li
                x1 = gate.x1 + contact_end - GATE_LI_MARGIN
                x2 = gate.x2 - contact_end + GATE_LI_MARGIN
                if row == "bottom":
                    cell.rect("li", x1, -TAP_WIDTH // 2, x2, high + GATE_LI_MARGIN)
                else:
                    cell.rect("li", x1, low - GATE_LI_MARGIN, x2, levels["ring"] + TAP_WIDTH // 2)

            # Join the active poly contacts in li
            x1 = active[0].gate_box.x1 + contact_end - GATE_LI_MARGIN
            x2 = active[-1].gate_box.x2 - contact_end + GATE_LI_MARGIN
            cell.rect("li", x1, low - GATE_LI_MARGIN, x2, high + GATE_LI_MARGIN)

    def _rails(self, cell, kit, levels, right, source_bar):
        first, last = self.rail_span(kit)
        rails = levels["rails"]
        half = RAIL_WIDTH // 2
        strap = (STRAP_INSET, STRAP_INSET + STRAP_WIDTH)

        # Lay the rails, IN from the strap and OUT out to the mirrored place
        spans = {"XIN": (first, last), "XOUT": (first, last),
                 "IN": (strap[0], last), "OUT": (first, right - strap[0])}
        boxes = {net: cell.rect("met2", spans[net][0], rails[net][0], spans[net][1], rails[net][1])
                 for net in RAILS}
        in_bar = cell.rect("met2", strap[0], levels["in_gate"] - half, last, levels["in_gate"] + half)
        vb_bar = cell.rect("met2", first, levels["vb_gate"] - half, last, levels["vb_gate"] + half)

        # Strap the IN gate bar to the IN rail
        cell.rect("met2", strap[0], in_bar.y1, strap[1], boxes["IN"].y2)

        # Label the ports in the middle of the array
        middle = right // 2
        label = LABEL_WIDTH // 2
        for net, box in list(boxes.items()) + [("VB", vb_bar)]:
            cell.port(net, "met2", Box(middle - label, box.y1, middle + label, box.y2))
        cell.port("S", "met1", Box(middle - label, 0, middle + label, source_bar.y2))

    # Views

    def schematic(self, kit):
        model = kit.devices[POLARITIES[self.polarity]["device"]]
        return render("cascode_mirror.spice.j2", cell=self.name, ports=self.ports, model=model,
                      fingers=self.fingers(kit), body="S", width=microns(self.width),
                      length=microns(self.length))


BENCH = "mirror"


def bench_deck(size, kit, netlist, corner="tt", vdd=None, current=None, low_current=None):
    """The ratio testbench of one size; signoff swaps in its own models and corner."""
    cell = size.make()
    return render("bench_mirror.sp.j2", model_lib=kit.model_lib, corner=corner,
                  netlist=Path(netlist).resolve(), cell=size.name, polarity=cell.polarity,
                  ratio=cell.ratio, bias=f"{cell.bias_mv / 1000:g}", output_voltage=OUTPUT_VOLTAGE,
                  current=current or size.currents[0], low_current=low_current or size.currents[1],
                  vdd=vdd)


SIZES = (
    Size("cascode_mirror_s", CascodeMirror,
         dict(polarity="pfet", width=2000, length=3000, units=2, ratio=1, bias_mv=1800),
         currents=("2u", "200n")),
    Size("cascode_mirror_m", CascodeMirror,
         dict(polarity="pfet", width=4000, length=4000, units=4, ratio=1, bias_mv=1800),
         currents=("5u", "500n"), signoff=True),
    Size("cascode_mirror_l", CascodeMirror,
         dict(polarity="nfet", width=6000, length=4000, units=2, ratio=2, bias_mv=1300),
         currents=("2.5u", "250n")),
)
