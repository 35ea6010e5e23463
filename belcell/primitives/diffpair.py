# Interdigitated PMOS differential pair

from dataclasses import dataclass
from pathlib import Path

from belcell.geometry import Box, Layout, tap_ring
from belcell.primitives.base import Primitive, Size, microns
from belcell.templates import render

BUS_WIDTH = 600
BUS_GAP = 200
BUS_SPACE = 300
RING_GAP = 600
RING_WIDTH = 600
LABEL_WIDTH = 1000

# Bench operating point
COMMON_MODE = "1.0"
DRAIN = "0.5"
STEP = "2m"

# Two fingers of a side share one drain, so the ABBA order is laid in pairs of fingers
ORDER = "AABBBBAA"
FINGERS_PER_ORDER = ORDER.count("A")

# Gate and drain of each side, and the net every dummy terminal sits on
SIDES = {"A": ("INP", "D1"), "B": ("INN", "D2")}
DUMMY = "D"
SOURCE = "S"


@dataclass(frozen=True)
class Finger:
    index: int
    role: str
    gate: str
    left: str
    right: str
    x: int


@dataclass(frozen=True)
class Frame:
    """Distances of one size in nm, x from the left end of the diffusion, y from its bottom edge."""

    width: int
    length: int
    count: int
    rules: object

    @property
    def gap(self):
        return max(self.rules.licon_gate_spacing, self.rules.diff_contact_enclosure)

    @property
    def region(self):
        return self.rules.licon + 2 * self.gap

    @property
    def pitch(self):
        return self.length + self.region

    @property
    def row(self):
        return self.count * self.pitch + self.region

    @property
    def head(self):
        rules = self.rules
        return rules.poly_contact_diff_spacing + rules.licon + rules.poly_contact_enclosure

    def region_centre(self, k):
        return k * self.pitch + self.region // 2

    def gate_centre(self, i):
        return i * self.pitch + self.region + self.length // 2

    def gate(self, i):
        return Box(i * self.pitch + self.region, 0, (i + 1) * self.pitch, self.width)

    def mirror(self, box, top):
        return Box(box.x1, self.width - box.y2, box.x2, self.width - box.y1) if top else box

    def bus(self, outer, top):
        inner = Box(self.pitch, -(self.head + BUS_GAP + BUS_WIDTH),
                    (self.count - 1) * self.pitch + self.region, -(self.head + BUS_GAP))
        box = inner.moved(0, -(BUS_WIDTH + BUS_SPACE)) if outer else inner
        return self.mirror(box, top)

    def ring(self):
        bottom = self.bus(outer=True, top=False).y1 - RING_GAP - RING_WIDTH
        top = self.bus(outer=True, top=True).y2 + RING_GAP + RING_WIDTH
        side = RING_GAP + RING_WIDTH
        return Box(-side, bottom, self.row + side, top)

    def contact(self):
        """The poly contact of a gate end below the diffusion, centred on x = 0."""
        rules = self.rules
        return Box(-(rules.licon // 2), -(rules.poly_contact_diff_spacing + rules.licon),
                   rules.licon // 2, -rules.poly_contact_diff_spacing)


class DiffPair(Primitive):
    """PMOS input pair in one row, in ABBA order between a dummy finger at each end.

    A is the INP side draining to D1 and B the INN side draining to D2. The
    fingers of a side pair up around a shared drain, sources lie between the
    pairs and at both ends, and the dummies sit with gate, source and drain on
    S. A gates are contacted below the row and B gates above it, and each
    drain leaves on its own side, so the wiring of B is that of A mirrored
    about the middle of the row. The n-well is tied to S by the n-tap ring
    around the pair, which is also its guard ring.
    """

    ports = ("INP", "INN", "D1", "D2", "S")

    def __init__(self, name, width, length, fingers):
        super().__init__(name)
        if fingers <= 0 or fingers % FINGERS_PER_ORDER:
            raise ValueError(f"{name}: {fingers} fingers a side, need a multiple of "
                             f"{FINGERS_PER_ORDER} for the ABBA order in drain-sharing pairs")
        self.width = width
        self.length = length
        self.fingers_per_side = fingers

    def roles(self):
        return [DUMMY, *(ORDER * (self.fingers_per_side // FINGERS_PER_ORDER)), DUMMY]

    def region_nets(self):
        """The net of each diffusion region from left to right, one more than the gates."""
        roles = self.roles()
        nets = []
        for k in range(len(roles) + 1):
            if k % 2 or k in (0, len(roles)):
                nets.append(SOURCE)
            else:
                nets.append(SIDES[roles[k - 1]][1])
        return nets

    def frame(self, kit):
        rules = kit.rules
        frame = Frame(self.width, self.length, len(self.roles()), rules)
        if self.length < rules.mv_gate_length:
            raise ValueError(f"{self.name}: L = {self.length} nm is below {rules.mv_gate_length} nm")
        if self.width < max(rules.mv_diff_width, rules.licon + 2 * rules.diff_contact_enclosure):
            raise ValueError(f"{self.name}: W = {self.width} nm leaves no room for a contact")
        if frame.region < rules.diff_extension:
            raise ValueError(f"{self.name}: end regions shorter than {rules.diff_extension} nm")
        return frame

    def fingers(self, kit):
        frame = self.frame(kit)
        nets = self.region_nets()
        found = []
        for i, role in enumerate(self.roles()):
            gate = SOURCE if role == DUMMY else SIDES[role][0]
            found.append(Finger(i, role, gate, nets[i], nets[i + 1], frame.gate_centre(i)))
        return found

    def layout(self, kit):
        frame = self.frame(kit)
        rules = kit.rules
        cell = Layout(self.name, kit)
        ring = frame.ring()

        # Lay the n-well and the diffusion row
        well = rules.mv_nwell_enclosure
        cell.paint("nwell", Box(ring.x1 - well, ring.y1 - well, ring.x2 + well, ring.y2 + well))
        cell.rect("mv_pdiff", 0, 0, frame.row, frame.width)

        for finger in self.fingers(kit):
            self._gate(cell, frame, finger)
        for k, net in enumerate(self.region_nets()):
            self._region(cell, frame, k, net)

        # Run the buses across the active fingers
        for outer in (False, True):
            for top in (False, True):
                cell.paint("met2", frame.bus(outer, top))

        # Ring the well with its n-tap, which is S
        tap_ring(cell, ring, RING_WIDTH, "mv_ntap", "mv_ntap_contact", metals=("li", "met1"))

        self._labels(cell, frame, ring)
        cell.order_ports(self.ports)
        return cell

    def _gate(self, cell, frame, finger):
        rules = cell.kit.rules
        gate = frame.gate(finger.index)
        x = frame.gate_centre(finger.index)

        # Choose the contacted ends, A below the row, B above it, a dummy at both
        ends = {"A": (False,), "B": (True,), DUMMY: (False, True)}[finger.role]
        y1 = -frame.head if False in ends else -rules.gate_extension
        y2 = frame.width + (frame.head if True in ends else rules.gate_extension)
        cell.paint("poly", Box(gate.x1, y1, gate.x2, y2))

        # Draw each end below the row and mirror it for the top
        for top in ends:
            contact = frame.contact().moved(x, 0)
            pad = contact.shrunk(-rules.mcon_met1_enclosure)
            shapes = [("poly_contact", contact),
                      ("li", contact.shrunk(-rules.li_contact_enclosure)),
                      ("mcon", contact)]
            if finger.role == DUMMY:
                # Bridge the dummy gate to the S strips on both sides
                left = frame.region_centre(finger.index) - pad.width // 2
                right = frame.region_centre(finger.index + 1) + pad.width // 2
                shapes.append(("met1", Box(left, pad.y1, right, pad.y2)))
            else:
                # Drop the gate to its bus
                bus = frame.bus(outer=False, top=False)
                shapes.append(("met1", Box(pad.x1, bus.y1, pad.x2, pad.y2)))
                shapes.append(("via1", Box.around(x, (bus.y1 + bus.y2) // 2, rules.via1)))
            for layer, box in shapes:
                cell.paint(layer, frame.mirror(box, top))

    def _region(self, cell, frame, k, net):
        rules = cell.kit.rules
        x = frame.region_centre(k)
        inset = rules.diff_contact_enclosure

        # Contact the region along its whole width
        contact = Box(x - rules.licon // 2, inset, x + rules.licon // 2, frame.width - inset)
        cell.paint("mv_pdiff_contact", contact)
        cell.paint("li", Box(contact.x1 - rules.li_contact_enclosure, contact.y1,
                             contact.x2 + rules.li_contact_enclosure, contact.y2))
        cell.paint("mcon", contact)
        half = rules.licon // 2 + rules.mcon_met1_enclosure

        if net == SOURCE:
            # Join the source to the ring above and below the row
            ring = frame.ring()
            cell.paint("met1", Box(x - half, ring.y1, x + half, ring.y2))
            return

        # Take the drain out on its own side, D1 above and D2 below
        top = net == SIDES["A"][1]
        bus = frame.bus(outer=True, top=False)
        for layer, box in (("met1", Box(x - half, bus.y1, x + half, frame.width)),
                           ("via1", Box.around(x, (bus.y1 + bus.y2) // 2, rules.via1))):
            cell.paint(layer, frame.mirror(box, top))

    def _labels(self, cell, frame, ring):
        middle = frame.row // 2
        half = LABEL_WIDTH // 2
        for port, outer, top in (("INP", False, False), ("INN", False, True),
                                 ("D1", True, True), ("D2", True, False)):
            bus = frame.bus(outer, top)
            cell.port(port, "met2", Box(middle - half, bus.y1, middle + half, bus.y2))
        cell.port(SOURCE, "met1", Box(middle - half, ring.y1, middle + half, ring.y1 + RING_WIDTH))

    def schematic(self, kit):
        devices = []
        for finger in self.fingers(kit):
            drain, source = finger.left, finger.right
            if drain == SOURCE:
                drain, source = source, drain
            devices.append((f"{finger.role}{finger.index}", drain, finger.gate, source))
        return render("diffpair.spice.j2", cell=self.name, ports=self.ports,
                      model=kit.devices["pfet_5v"], devices=devices,
                      w=microns(self.width), l=microns(self.length))


BENCH = "pair"


def bench_deck(size, kit, netlist, corner="tt", vdd=None, temp=None, current=None,
               common_mode=COMMON_MODE, drain=DRAIN, step=STEP):
    """The systematic offset testbench of one size, whose models and corner signoff replaces."""
    return render("bench_pair.sp.j2", model_lib=kit.model_lib, corner=corner,
                  netlist=Path(netlist).resolve(), cell=size.name,
                  current=current or size.currents[0], common_mode=common_mode, drain=drain,
                  step=step, temp=temp, vdd=vdd)


SIZES = (
    Size("diffpair_s", DiffPair, dict(width=2000, length=1000, fingers=4), currents=("10u",)),
    Size("diffpair_m", DiffPair, dict(width=4000, length=2000, fingers=4), currents=("4u",),
         signoff=True),
    Size("diffpair_l", DiffPair, dict(width=9000, length=4000, fingers=8), currents=("4u",)),
)
