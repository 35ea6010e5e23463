# Resistor ladder with dummy ends

from dataclasses import dataclass
from pathlib import Path

from belcell.geometry import Box, GeometryError, Layout, ring_sides, tap_ring, via_stack
from belcell.primitives.base import Primitive, Size
from belcell.templates import render

RING_WIDTH = 600
RING_CLEARANCE = 1000
HEAD_VIA = 1000
RISER_WIDTH = 1000
TRACK_WIDTH = 1000
TRACK_GAP = 800
TRACK_VIA = 800
PORT_LENGTH = 1000

# signoff refuses a deck that ignores the corner supply, so the bench drives the
# strings from it. That is harsher than the converter's 2.0 V full scale, since
# every voltage term of the resistor grows with the drive.
SUPPLY = "{vdd}"
FULL_SCALE = 2.0


@dataclass(frozen=True)
class Bar:
    """One bar of the row, left to right, with the nets of its bottom and top heads."""

    index: int
    group: int
    unit: int
    bottom: str
    top: str

    @property
    def dummy(self):
        return self.group == 0


@dataclass(frozen=True)
class Jumper:
    """A series link of one string, from head to head of two bars on one side of the row."""

    net: str
    side: str
    left: int
    right: int
    track: int = 0


def paint_bar(cell, bar, x, head, length):
    """One bar from y = 0: a body of the given length between two contacted heads in met1."""
    top = head + length
    cell.rect("res_xhigh", x, head, x + bar.width, top)
    for y in (0, top):
        box = Box(x, y, x + bar.width, y + head)
        cell.paint("res_head", box)
        cell.paint("mcon", box.shrunk(bar.head_inset))
        cell.paint("met1", box)


def port_name(group, junction):
    return f"R{group}_{junction}"


class ResistorLadder(Primitive):
    """G strings of U equal res_xhigh_po bars each, in one common-centroid row with a dummy at each end.

    The groups run A B C C B A and repeat, so every string has its centroid on
    the middle of the row. Each string goes up one bar and down the next, so
    its series links alternate between the top and the bottom heads. A link
    rises on met2 from both heads to a met3 track beyond the guard ring, and
    the track carries the junction's port. The two ends of a string sit on its
    bottom heads and leave on met2 risers below the bottom tracks. The dummies
    have both heads strapped in met1 to the p-tap ring, which is VSS and the
    resistor body.
    """

    def __init__(self, name, groups, units, length, bar="xhigh_5p73", dummies=1):
        super().__init__(name)
        if groups < 1:
            raise ValueError(f"{name}: a ladder needs at least one string")
        if units < 2 or units % 2:
            raise ValueError(f"{name}: a common-centroid string needs an even number of units, "
                             f"not {units}")
        if dummies < 1:
            raise ValueError(f"{name}: a ladder needs at least one dummy at each end")
        self.groups = groups
        self.units = units
        self.length = length
        self.bar = bar
        self.dummies = dummies
        self.ports = tuple(port_name(group, junction) for group in range(1, groups + 1)
                           for junction in range(units + 1)) + ("VSS",)

    # Order the row
    def order(self):
        """Group of every active bar, left to right, counted from 1."""
        block = list(range(1, self.groups + 1))
        return (block + block[::-1]) * (self.units // 2)

    def bars(self):
        row = [0] * self.dummies + self.order() + [0] * self.dummies
        counts = {}
        bars = []
        for index, group in enumerate(row):
            if group == 0:
                bars.append(Bar(index, 0, 0, "VSS", "VSS"))
                continue
            unit = counts[group] = counts.get(group, 0) + 1
            low, high = port_name(group, unit - 1), port_name(group, unit)
            if unit % 2:
                bars.append(Bar(index, group, unit, low, high))
            else:
                bars.append(Bar(index, group, unit, high, low))
        return bars

    def jumpers(self):
        """Series links with their tracks, innermost track 0; a link never crosses a track of another."""
        bars = {(bar.group, bar.unit): bar.index for bar in self.bars() if not bar.dummy}
        links = []
        for group in range(1, self.groups + 1):
            for junction in range(1, self.units):
                a, b = bars[(group, junction)], bars[(group, junction + 1)]
                side = "top" if junction % 2 else "bottom"
                links.append(Jumper(port_name(group, junction), side, min(a, b), max(a, b)))
        placed = []
        for link in links:
            inside = sum(1 for other in links if other.side == link.side and other is not link
                         and link.left < other.left and other.right < link.right)
            placed.append(Jumper(link.net, link.side, link.left, link.right, inside))
        for link in placed:
            for other in placed:
                if (other is not link and other.side == link.side and other.track == link.track
                        and other.left <= link.right and link.left <= other.right):
                    raise GeometryError(f"{self.name}: links {link.net} and {other.net} "
                                        f"share a track")
        return placed

    def ends(self):
        """Bar of each string end; every end is a bottom head, since a string has an even count."""
        found = {}
        for bar in self.bars():
            if bar.dummy:
                continue
            if bar.unit == 1:
                found[port_name(bar.group, 0)] = bar.index
            if bar.unit == self.units:
                found[port_name(bar.group, self.units)] = bar.index
        return found

    # Draw the cell
    def layout(self, kit):
        bar = kit.resistor_bars[self.bar]
        rules = kit.rules
        if bar.width - rules.res_spacing <= RISER_WIDTH:
            raise GeometryError(f"{self.name}: a {bar.width} nm bar leaves no room between the "
                                f"{RISER_WIDTH} nm met2 risers of neighbouring bars")
        head = rules.res_head_length
        pitch = bar.width + rules.res_spacing
        bars = self.bars()
        row_width = (len(bars) - 1) * pitch + bar.width
        row_height = 2 * head + self.length
        cell = Layout(self.name, kit)

        # Lay the substrate under the ring
        inner = Box(-RING_CLEARANCE, -RING_CLEARANCE, row_width + RING_CLEARANCE,
                    row_height + RING_CLEARANCE)
        outer = Box(inner.x1 - RING_WIDTH, inner.y1 - RING_WIDTH, inner.x2 + RING_WIDTH,
                    inner.y2 + RING_WIDTH)
        cell.paint("pwell", outer)

        for item in bars:
            self._bar(cell, bar, item.index * pitch, head)

        # Close the p-tap ring around the row
        tap_ring(cell, outer, RING_WIDTH, "ptap", "ptap_contact", metals=("li", "met1"))
        left_side = ring_sides(outer, RING_WIDTH)[2]

        # Strap the dummy heads to the ring
        for item in bars:
            if not item.dummy:
                continue
            x = item.index * pitch
            if x + bar.width // 2 < row_width // 2:
                x1, x2 = outer.x1 + RING_WIDTH // 2, x + bar.width // 2
            else:
                x1, x2 = x + bar.width // 2, outer.x2 - RING_WIDTH // 2
            for y in (0, head + self.length):
                cell.rect("met1", x1, y, x2, y + head)

        # Link the strings over their tracks
        track_pitch = TRACK_WIDTH + TRACK_GAP
        lowest = outer.y1
        for link in self.jumpers():
            if link.side == "top":
                y1 = outer.y2 + TRACK_GAP + link.track * track_pitch
                head_centre = head + self.length + head // 2
            else:
                y1 = outer.y1 - TRACK_GAP - link.track * track_pitch - TRACK_WIDTH
                head_centre = head // 2
                lowest = min(lowest, y1)
            centres = [index * pitch + bar.width // 2 for index in (link.left, link.right)]
            for x in centres:
                self._riser(cell, x, head_centre, y1)
            segment = Box(centres[0] - RISER_WIDTH // 2, y1, centres[1] + RISER_WIDTH // 2,
                          y1 + TRACK_WIDTH)
            cell.paint("met3", segment)
            cell.port(link.net, "met3", segment)

        # Bring the string ends out below the tracks
        bottom = lowest - TRACK_GAP - PORT_LENGTH
        for net, index in self.ends().items():
            x = index * pitch + bar.width // 2
            via_stack(cell, x, head // 2, HEAD_VIA, ("via1",))
            riser = Box(x - RISER_WIDTH // 2, bottom, x + RISER_WIDTH // 2,
                        head // 2 + RISER_WIDTH // 2)
            cell.paint("met2", riser)
            cell.port(net, "met2", Box(riser.x1, bottom, riser.x2, bottom + PORT_LENGTH))

        cell.port("VSS", "met1", left_side)
        cell.order_ports(self.ports)
        return cell

    def _bar(self, cell, bar, x, head):
        paint_bar(cell, bar, x, head, self.length)

    def _riser(self, cell, x, head_centre, track):
        """Rise on met2 from a head to the track that starts at y = track."""
        via_stack(cell, x, head_centre, HEAD_VIA, ("via1",))
        if track > head_centre:
            riser = Box(x - RISER_WIDTH // 2, head_centre - RISER_WIDTH // 2,
                        x + RISER_WIDTH // 2, track + TRACK_WIDTH)
        else:
            riser = Box(x - RISER_WIDTH // 2, track, x + RISER_WIDTH // 2,
                        head_centre + RISER_WIDTH // 2)
        cell.paint("met2", riser)
        via_stack(cell, x, track + TRACK_WIDTH // 2, TRACK_VIA, ("via2",))

    # Write the schematic
    def extracted_length(self, kit):
        """Device l in um, as Magic extracts it from the drawn body."""
        bar = kit.resistor_bars[self.bar]
        return (self.length + bar.extracted_extra) / 1000

    def schematic(self, kit):
        bar = kit.resistor_bars[self.bar]
        devices = []
        dummy = 0
        for item in self.bars():
            if item.dummy:
                dummy += 1
                name = f"dummy{dummy}"
            else:
                name = f"unit{item.group}_{item.unit}"
            devices.append((name, item.top, item.bottom))
        return render("res_ladder.spice.j2", cell=self.name, ports=self.ports,
                      model=kit.devices[bar.device], length=f"{self.extracted_length(kit):g}",
                      devices=devices)

    # Name the bench nodes
    def bench_nodes(self):
        """Node of every port with the strings joined in series; t0 is ground, tN the drive."""
        total = self.groups * self.units
        nodes = {}
        for group in range(1, self.groups + 1):
            for junction in range(self.units + 1):
                below = (self.groups - group) * self.units + self.units - junction
                nodes[port_name(group, junction)] = f"t{below}"
        nodes["VSS"] = "0"
        return nodes, total


BENCH = "ladder"


def bench_deck(size, kit, netlist, corner="tt", vdd=None, drive=SUPPLY):
    """The tap ratio testbench of one size; signoff swaps in its own models, corner and supply."""
    cell = size.make()
    nodes, total = cell.bench_nodes()
    taps = []
    for port in cell.ports:
        node = nodes[port]
        if node in ("0", "t0", f"t{total}") or any(tap[1] == node for tap in taps):
            continue
        taps.append((port.lower(), node, int(node[1:])))
    strings = [(group, nodes[port_name(group, 0)], nodes[port_name(group, cell.units)])
               for group in range(1, cell.groups + 1)]
    return render("bench_ladder.sp.j2", model_lib=kit.model_lib, corner=corner,
                  netlist=Path(netlist).resolve(), cell=size.name, vdd=vdd, drive=drive,
                  ports=[nodes[port] for port in cell.ports], top=f"t{total}", total=total,
                  taps=taps, strings=strings)


SIZES = (
    Size("res_ladder_s", ResistorLadder, dict(groups=2, units=2, length=28000)),
    Size("res_ladder_m", ResistorLadder, dict(groups=3, units=4, length=141600), signoff=True),
    Size("res_ladder_l", ResistorLadder, dict(groups=3, units=8, length=141600)),
)
