# Common-centroid 1:8 PNP array

from dataclasses import dataclass

from belcell.tcl import Box, Layout
from belcell.templates import render


@dataclass(frozen=True)
class PnpUnit:
    """Geometry of one vertical PNP site in nm, from the site's lower left corner.

    The site repeats at its pitch. Its p-tap collector strip is shared with the
    neighbours, so each grid line carries one strip of 2 x tap_half wide.
    """

    device: str
    pitch: int
    base: tuple          # n-well base (Magic nbase), square, lo and hi
    emitter: tuple       # p+ emitter
    emitter_contact: tuple
    emitter_li: tuple
    emitter_mcon: tuple
    emitter_met1: tuple
    base_ring: tuple     # outer lo and hi of the n-tap base contact ring
    ring_width: int
    e2_track: tuple      # y band of the E2 strap over the emitter
    q1_via: tuple        # y band of Q1's via stack over the emitter

    tap_half = 635       # collector strip half width about the grid line
    tap_contact_half = 85


# the kit's W3p40L3p40 site is 6.70 um, emitter 3.40 um square
UNIT_3P40 = PnpUnit(
    device="pnp_3p40",
    pitch=6700,
    base=(765, 5935),
    emitter=(1650, 5050),
    emitter_contact=(1920, 4780),
    emitter_li=(1615, 5085),
    emitter_mcon=(1980, 4720),
    emitter_met1=(1825, 4875),
    base_ring=(945, 5755),
    ring_width=360,
    e2_track=(3150, 3550),
    q1_via=(4250, 4650),
)

# the kit's W0p68L0p68 site is 3.98 um, emitter 0.68 um square
UNIT_0P68 = PnpUnit(
    device="pnp_0p68",
    pitch=3980,
    base=(765, 3215),
    emitter=(1650, 2330),
    emitter_contact=(1735, 2245),
    emitter_li=(1615, 2365),
    emitter_mcon=(1735, 2245),
    emitter_met1=(1575, 2405),
    base_ring=(945, 3035),
    ring_width=360,
    e2_track=(1595, 1875),
    q1_via=(2060, 2340),
)

UNITS = {"3p40": UNIT_3P40, "0p68": UNIT_0P68}

# base strap over the bottom side of the n-tap ring
BASE_MET1 = (905, 1385)
BASE_TRACK = (975, 1295)
SPINE_WIDTH = 600


class PnpArray:
    """Q1 in the centre of a 3 x 3 block, eight Q2 units around it, dummy rings outside.

    Ports E1 (Q1 emitter), E2 (Q2 emitters), B (every base and every dummy
    emitter) and C (the collector grid and outer p-tap guard ring, which is the
    substrate tie).
    """

    ports = ("E1", "E2", "B", "C")

    def __init__(self, name, unit="3p40", dummy_rings=1):
        if unit not in UNITS:
            raise ValueError(f"{name}: unknown PNP unit {unit!r}")
        if dummy_rings < 1:
            raise ValueError(f"{name}: a common-centroid array needs at least one dummy ring")
        self.name = name
        self.unit = UNITS[unit]
        self.dummy_rings = dummy_rings
        self.size = 3 + 2 * dummy_rings

    def role(self, column, row):
        centre = self.size // 2
        if (column, row) == (centre, centre):
            return "Q1"
        if abs(column - centre) <= 1 and abs(row - centre) <= 1:
            return "Q2"
        return "D"

    def sites(self):
        return [(column, row, self.role(column, row))
                for row in range(self.size) for column in range(self.size)]

    def layout(self, kit):
        unit = self.unit
        pitch = unit.pitch
        span = self.size * pitch
        half = unit.tap_half
        cell = Layout(self.name, kit)

        # substrate under the whole array
        cell.rect("pwell", -half, -half, span + half, span + half)

        for column, row, role in self.sites():
            self._site(cell, column * pitch, row * pitch, role)

        self._collector(cell, span)
        self._straps(cell, span)
        cell.order_ports(list(self.ports))
        return cell

    def _site(self, cell, x, y, role):
        unit = self.unit
        lo, hi = unit.base
        cell.rect("pnp_base", x + lo, y + lo, x + hi, y + hi)

        # emitter and its contact stack
        for layer, (a, b) in (("pdiff", unit.emitter), ("pdiff_contact", unit.emitter_contact),
                              ("li", unit.emitter_li), ("mcon", unit.emitter_mcon),
                              ("met1", unit.emitter_met1)):
            cell.rect(layer, x + a, y + a, x + b, y + b)

        # n-tap base ring with contacts on each side
        a, b = unit.base_ring
        width = unit.ring_width
        outer = (x + a, y + a, x + b, y + b)
        cell.ring("ntap", Box(*outer), width)
        cell.ring("li", Box(*outer), width)
        inset = 95
        start, stop = a + width + 95, b - width - 95
        for c1, c2 in ((a + inset, a + inset + 170), (b - inset - 170, b - inset)):
            cell.rect("ntap_contact", x + c1, y + start, x + c2, y + stop)
            cell.rect("ntap_contact", x + start, y + c1, x + stop, y + c2)

        # base strap on the bottom side of the ring
        cell.rect("met1", x + a, y + BASE_MET1[0], x + b, y + BASE_MET1[1])
        cell.rect("mcon", x + start, y + a + inset, x + stop, y + a + inset + 170)
        centre = (a + b) // 2
        cell.rect("via1", x + centre - 200, y + BASE_TRACK[0] + 20,
                  x + centre + 200, y + BASE_TRACK[1] - 20)

        emitter_lo, emitter_hi = unit.emitter_met1
        if role == "D":
            # tie the dummy emitter to its base in metal1
            cell.rect("met1", x + centre - 150, y + BASE_MET1[1] - 10,
                      x + centre + 150, y + emitter_lo + 10)
        elif role == "Q2":
            t1, t2 = unit.e2_track
            cell.rect("via1", x + centre - 200, y + t1, x + centre + 200, y + t2)
        else:
            v1, v2 = unit.q1_via
            cell.rect("met2", x + centre - 250, y + v1 - 45, x + centre + 250, y + v2 + 45)
            cell.rect("via1", x + centre - 200, y + v1, x + centre + 200, y + v2)
            cell.rect("via2", x + centre - 200, y + v1, x + centre + 200, y + v2)

    def _collector(self, cell, span):
        unit = self.unit
        half, contact = unit.tap_half, unit.tap_contact_half
        lo, hi = -half, span + half

        # shared p-tap grid, the outer loop being the guard ring
        for line in range(self.size + 1):
            k = line * unit.pitch
            cell.rect("ptap", k - half, lo, k + half, hi)
            cell.rect("ptap", lo, k - half, hi, k + half)
        for line in range(self.size + 1):
            k = line * unit.pitch
            cell.rect("ptap_contact", k - contact, lo + 200, k + contact, hi - 200)
            cell.rect("ptap_contact", lo + 200, k - contact, hi - 200, k + contact)
        for line in range(self.size + 1):
            k = line * unit.pitch
            cell.rect("li", k - half, lo, k + half, hi)
            cell.rect("li", lo, k - half, hi, k + half)

        # metal1 over the outer loop for the collector port
        cell.ring("met1", Box(lo, lo, hi, hi), 2 * half)
        for k in (0, self.size * unit.pitch):
            cell.rect("mcon", k - contact, lo + 200, k + contact, hi - 200)
            cell.rect("mcon", lo + 200, k - contact, hi - 200, k + contact)
        cell.port("C", "met1", Box(lo, lo, hi, lo + 2 * half))

    def _straps(self, cell, span):
        unit = self.unit
        pitch = unit.pitch
        half = unit.tap_half
        centre = self.size // 2
        left = -half - 3 * SPINE_WIDTH - 2 * 600 - 400
        spine_b = (left, left + SPINE_WIDTH)
        spine_e2 = (spine_b[1] + 600, spine_b[1] + 600 + SPINE_WIDTH)
        bottom, top = -half, span + half

        # one base strap and, where Q2 sits, one E2 strap per row
        for row in range(self.size):
            y = row * pitch
            cell.rect("met2", spine_b[0], y + BASE_TRACK[0], span - half, y + BASE_TRACK[1])
            cell.rect("via2", spine_b[0] + 150, y + BASE_TRACK[0], spine_b[1] - 150, y + BASE_TRACK[1])
            if abs(row - centre) <= 1:
                t1, t2 = unit.e2_track
                cell.rect("met2", spine_e2[0], y + t1, (centre + 2) * pitch - half - 400, y + t2)
                cell.rect("via2", spine_e2[0] + 150, y + t1, spine_e2[1] - 150, y + t2)

        # spines on metal3 at the left, Q1 riser on metal3 up the centre column
        cell.rect("met3", spine_b[0], bottom, spine_b[1], top)
        cell.rect("met3", spine_e2[0], bottom, spine_e2[1], top)
        cell.port("B", "met3", Box(spine_b[0], bottom, spine_b[1], bottom + 1000))
        cell.port("E2", "met3", Box(spine_e2[0], bottom, spine_e2[1], bottom + 1000))

        x = centre * pitch + (unit.base_ring[0] + unit.base_ring[1]) // 2
        riser_top = top + 1500
        cell.rect("met3", x - SPINE_WIDTH // 2, centre * pitch + unit.q1_via[0] - 25,
                  x + SPINE_WIDTH // 2, riser_top)
        cell.port("E1", "met3", Box(x - SPINE_WIDTH // 2, riser_top - 1000,
                                    x + SPINE_WIDTH // 2, riser_top))

    def schematic(self, kit):
        devices = []
        for column, row, role in self.sites():
            emitter = {"Q1": "E1", "Q2": "E2", "D": "B"}[role]
            devices.append((f"{role.lower()}_{column}_{row}", emitter))
        return render("pnp_cc8.spice.j2", cell=self.name, ports=self.ports,
                      model=kit.devices[self.unit.device], devices=devices)
