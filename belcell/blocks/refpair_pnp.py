# Reference pair PNP devices

from belcell.blocks.refpair import Sizing
from belcell.geometry import Box, Layout, tap_ring, via_stack
from belcell.primitives.pnp import (ARRAY_GAP, BASE_VIA, SPINE_WIDTH, VIA2_OVERHANG, PnpArray,
                                    collector_grid)

NAME = "refpair_pnp"
UNIT = "3p40"
CORE_DUMMY_RINGS = 1

LEG_GAP = 1000
RING_WIDTH = 600
RING_GAP = 800
PAD = 1200
PIN_SPACING = 2000
BRIDGE_WIDTH = 600
TIE_VIA = 300
TIE_TRACK = 500
TRACK_OVERHANG = 100


class LegArray:
    """QA and QB in the middle column of a three-column block of dummies.

    The rows from the bottom are a dummy row, QA, a dummy row, one row for each
    QB unit and a dummy row. Each site is drawn as PnpArray draws its own.
    QA's met2 band rises on a met3 riser over the left collector line of the
    middle column, QB's bands on one over the right line, so neither riser
    crosses a band of the other emitter. Every base strap ends on the
    collector's outer loop, which joins B to C inside the block.
    """

    ports = ("EA", "EB", "C")
    columns = 3

    def __init__(self, name, qb_units, unit=UNIT):
        if not isinstance(qb_units, int) or isinstance(qb_units, bool) or qb_units < 1:
            raise ValueError(f"{name}: qb_units must be a whole count of at least 1, "
                             f"not {qb_units!r}")
        self.name = name
        self.array = PnpArray(name, unit=unit)
        self.unit_name = unit
        self.qb_units = qb_units
        self.rows = 4 + qb_units

    def role(self, column, row):
        if column != 1:
            return "D"
        if row == 1:
            return "QA"
        if 3 <= row < 3 + self.qb_units:
            return "QB"
        return "D"

    def sites(self):
        return [(column, row, self.role(column, row))
                for row in range(self.rows) for column in range(self.columns)]

    def extent(self, kit):
        """The collector grid's outer box."""
        unit = kit.pnp_units[self.unit_name]
        half = unit.tap_half
        return Box(-half, -half, self.columns * unit.pitch + half, self.rows * unit.pitch + half)

    def layout(self, kit):
        unit = kit.pnp_units[self.unit_name]
        outer = self.extent(kit)
        cell = Layout(self.name, kit)

        # Lay the substrate under the whole block
        cell.paint("pwell", outer)

        for column, row, role in self.sites():
            self.array._site(cell, unit, column * unit.pitch, row * unit.pitch, role)

        collector_grid(cell, unit, self.columns, self.rows)
        self._ties(cell, unit)
        self._emitters(cell, unit, outer)
        cell.order_ports(self.ports)
        return cell

    def _ties(self, cell, unit):
        width = self.columns * unit.pitch
        reach = BASE_VIA[0] // 2 + TRACK_OVERHANG
        track = (unit.base_track[0] + unit.base_track[1]) // 2

        # Tie the bases to the loop
        for row in range(self.rows):
            y = row * unit.pitch
            cell.rect("met2", -reach, y + unit.base_track[0], width + reach, y + unit.base_track[1])
            for x in (0, width):
                cell.paint("via1", Box.around(x, y + track, *BASE_VIA))

    def _emitters(self, cell, unit, outer):
        pitch, via = unit.pitch, self.array.via
        via2 = self.array._via2(cell)
        cut = via2 // 2 + VIA2_OVERHANG
        top = outer.y2 + ARRAY_GAP + SPINE_WIDTH
        risers = {"QA": pitch, "QB": 2 * pitch}
        lowest = {}

        # Drop each emitter band
        for column, row, role in self.sites():
            if role == "D":
                continue
            y = row * pitch + unit.centre
            cell.rect("met2", pitch - cut, y - via // 2, 2 * pitch + cut, y + via // 2)
            via_stack(cell, risers[role], y, via2, ("via2",))
            lowest[role] = min(lowest.get(role, y), y)

        # Raise the emitter risers
        for role, net in (("QA", "EA"), ("QB", "EB")):
            x = risers[role]
            cell.paint("met3", Box(x - SPINE_WIDTH // 2, lowest[role] - SPINE_WIDTH // 2,
                                   x + SPINE_WIDTH // 2, top))
            cell.port(net, "met3", Box(x - SPINE_WIDTH // 2, top - SPINE_WIDTH,
                                       x + SPINE_WIDTH // 2, top))


def arrays(sizing=None):
    """The core array and the legs' block that the part is drawn from."""
    sizing = sizing or Sizing.load()
    core = PnpArray(f"{NAME}_core", unit=UNIT, dummy_rings=CORE_DUMMY_RINGS)
    return core, LegArray(f"{NAME}_legs", sizing.qb_units)


def pnp_layout(kit, sizing=None):
    """Q1 and Q2 in the landed 1:8 array, QA and QB beside it, all in one VSS guard ring.

    Pins lie in one row along the top edge: VSS, E2, E1, VSS, EA, EB, VSS from
    left to right. The array's B spines and C loop, the legs' collector loop
    and the guard ring are joined in met1 and met2.
    """
    core_array, leg_array = arrays(sizing)
    unit = kit.pnp_units[UNIT]
    pitch, half = unit.pitch, unit.tap_half
    core = core_array.layout(kit)
    legs = leg_array.layout(kit)

    # Find the array's spines
    span = core_array.size * pitch
    grid = Box(-half, -half, span + half, span + half)
    spines = core_array.spines(unit)
    e2_left, b_left = spines["e2_left"].x1, spines["b_left"].x1
    b_right = spines["b_right"].x1
    core_box = core.bbox()
    e1_bar = next(port.box for port in core.ports if port.name == "E1")

    # Set the legs beside it
    leg_dx = core_box.x2 + LEG_GAP + half
    leg_grid = leg_array.extent(kit).moved(leg_dx, 0)

    # Set the pin row and ring
    pad_bottom = max(grid.y2, leg_grid.y2) + ARRAY_GAP
    pad_top = pad_bottom + PAD
    left = min(core_box.x1 - RING_GAP - RING_WIDTH, e2_left - PIN_SPACING - PAD)
    outer = Box(left, core_box.y1 - RING_GAP - RING_WIDTH,
                leg_grid.x2 + RING_GAP + RING_WIDTH, pad_top)

    cell = Layout(NAME, kit)
    cell.paint("pwell", outer)
    for part, dx in ((core, 0), (legs, leg_dx)):
        for pin in cell.place(part, dx, 0):
            cell.pins.remove(pin)
    tap_ring(cell, outer, RING_WIDTH, "ptap", "ptap_contact", metals=("li", "met1"))

    # Join the collector loops
    inner = outer.shrunk(RING_WIDTH // 2)
    core_loop = grid.shrunk(half)
    leg_loop = leg_grid.shrunk(half)
    _bridges(cell, core_loop, pitch, left=inner.x1, right=leg_loop.x1,
             bottom=inner.y1, top=inner.y2)
    _bridges(cell, leg_loop, pitch, right=inner.x2, bottom=inner.y1, top=inner.y2)

    # Strap B to the loops
    strap = grid.y2 - PAD
    _strap(cell, strap, inner.x1, b_left + SPINE_WIDTH // 2)
    _strap(cell, strap, leg_loop.x1, b_right + SPINE_WIDTH // 2)

    # Raise the emitters to pins
    def pad(net, x1, x2, riser):
        cell.paint("met3", riser)
        cell.paint("met3", Box(x1, pad_bottom, x2, pad_top))
        cell.pin(net, "met3", Box(x1, pad_bottom, x2, pad_top))

    pad("E2", e2_left, e2_left + PAD,
        Box(e2_left, grid.y2 - SPINE_WIDTH, e2_left + SPINE_WIDTH, pad_top))
    pad("E1", e1_bar.x1, e1_bar.x2, Box(e1_bar.x1, e1_bar.y1, e1_bar.x2, pad_top))
    for port in legs.ports:
        if port.layer != "met3":
            continue
        box = port.box.moved(leg_dx, 0)
        x = int(box.centre[0])
        pad(port.name, x - PAD // 2, x + PAD // 2, Box(box.x1, box.y1, box.x2, pad_top))

    # Tie VSS pins to the ring
    middle = (core_box.x2 + leg_grid.x1) // 2
    for x1 in (outer.x1, middle - PAD // 2, outer.x2 - PAD):
        _tie(cell, Box(x1, pad_bottom, x1 + PAD, pad_top), pad_top - RING_WIDTH // 2)
    return cell


def _bridges(cell, loop, pitch, left=None, right=None, bottom=None, top=None):
    """Run met1 from a collector loop's grid lines out to the given x or y."""
    half = BRIDGE_WIDTH // 2
    for y in range(loop.y1 + pitch, loop.y2, pitch):
        if left is not None:
            cell.rect("met1", left, y - half, loop.x1, y + half)
        if right is not None:
            cell.rect("met1", loop.x2, y - half, right, y + half)
    for x in range(loop.x1 + pitch, loop.x2, pitch):
        if bottom is not None:
            cell.rect("met1", x - half, bottom, x + half, loop.y1)
        if top is not None:
            cell.rect("met1", x - half, loop.y2, x + half, top)


def _strap(cell, y, via1_x, via2_x):
    """Join a met1 line to a met3 spine by a met2 strap."""
    reach = TIE_VIA // 2 + TRACK_OVERHANG
    cell.rect("met2", min(via1_x, via2_x) - reach, y - TIE_TRACK // 2,
              max(via1_x, via2_x) + reach, y + TIE_TRACK // 2)
    cell.paint("via1", Box.around(via1_x, y, TIE_VIA))
    cell.paint("via2", Box.around(via2_x, y, TIE_VIA))


def _tie(cell, box, y):
    """Pin VSS on a met3 pad and drop it to the ring's met1 below."""
    x = int(box.centre[0])
    cell.paint("met3", box)
    cell.pin("VSS", "met3", box)
    _strap(cell, y, x - TIE_VIA, x + TIE_VIA)
