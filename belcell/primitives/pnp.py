# Common-centroid 1:8 PNP array

from pathlib import Path

from belcell.geometry import Box, Layout, contact_strip, ring, tap_ring, via_stack
from belcell.primitives.base import Primitive, Size
from belcell.templates import render

SPINE_WIDTH = 600
SPINE_GAP = 600
ARRAY_GAP = 1600
BAND_CUT = 300
VIA2_OVERHANG = 100
BASE_VIA = (400, 280)
DUMMY_TIE = 300
TIE_OVERLAP = 10
SPINE_VIA = 300
LABEL_WIDTH = 1000
TAP_CONTACT_END = 200

# Emitter via box, also the width of the met2 band through each row
EMITTER_VIA = {"3p40": 400, "0p68": 280}


def collector_grid(cell, unit, columns, rows):
    """Paint the p-tap collector grid of columns x rows sites, whose outer loop is the guard ring."""
    half, contact = unit.tap_half, unit.tap_contact_half
    end = TAP_CONTACT_END
    box = Box(-half, -half, columns * unit.pitch + half, rows * unit.pitch + half)
    xs = [line * unit.pitch for line in range(columns + 1)]
    ys = [line * unit.pitch for line in range(rows + 1)]

    def lines(layer, width, inset, xs, ys):
        for k in range(max(len(xs), len(ys))):
            if k < len(xs):
                cell.rect(layer, xs[k] - width, box.y1 + inset, xs[k] + width, box.y2 - inset)
            if k < len(ys):
                cell.rect(layer, box.x1 + inset, ys[k] - width, box.x2 - inset, ys[k] + width)

    # Grid the p-tap collector, its outer loop being the guard ring
    lines("ptap", half, 0, xs, ys)
    lines("ptap_contact", contact, end, xs, ys)
    lines("li", half, 0, xs, ys)

    # Cover the outer loop in met1 for the collector port
    ring(cell, "met1", box, 2 * half)
    lines("mcon", contact, end, (xs[0], xs[-1]), (ys[0], ys[-1]))
    cell.port("C", "met1", Box(box.x1, box.y1, box.x2, box.y1 + 2 * half))
    return box


class PnpArray(Primitive):
    """Q1 in the centre of a 3 x 3 block, eight Q2 units around it, dummy rings outside.

    Every active unit carries the same via1 in the middle of its emitter and
    lies under the same met2 band. E2 leaves on those bands to met3 spines at
    both sides, which a bar below the array joins. Q1's band is cut free of its
    neighbours and rises at both ends, over the collector lines beside it, on
    two met3 risers to a bar above the array. B and every dummy emitter share
    the base straps and their own spines and bar. C is the collector grid, whose
    outer loop is the guard ring.
    """

    ports = ("E1", "E2", "B", "C")

    def __init__(self, name, unit="3p40", dummy_rings=1):
        super().__init__(name)
        if unit not in EMITTER_VIA:
            raise ValueError(f"{name}: unknown PNP unit {unit!r}")
        if dummy_rings < 1:
            raise ValueError(f"{name}: a common-centroid array needs at least one dummy ring")
        self.unit_name = unit
        self.via = EMITTER_VIA[unit]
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
        unit = kit.pnp_units[self.unit_name]
        span = self.size * unit.pitch
        half = unit.tap_half
        cell = Layout(self.name, kit)

        # Lay the substrate under the whole array
        cell.rect("pwell", -half, -half, span + half, span + half)

        for column, row, role in self.sites():
            self._site(cell, unit, column * unit.pitch, row * unit.pitch, role)

        self._collector(cell, unit, span)
        self._straps(cell, unit, span)
        cell.order_ports(self.ports)
        return cell

    def _site(self, cell, unit, x, y, role):
        lo, hi = unit.base
        cell.rect("pnp_base", x + lo, y + lo, x + hi, y + hi)

        # Stack the emitter contacts
        for layer, (a, b) in (("pdiff", unit.emitter), ("pdiff_contact", unit.emitter_contact),
                              ("li", unit.emitter_li), ("mcon", unit.emitter_mcon),
                              ("met1", unit.emitter_met1)):
            cell.rect(layer, x + a, y + a, x + b, y + b)

        # Ring the base with its n-tap
        a, b = unit.base_ring
        outer = Box(x + a, y + a, x + b, y + b)
        bottom = tap_ring(cell, outer, unit.ring_width, "ntap", "ntap_contact", metals=("li",))[0]

        # Strap the base on the bottom side of the ring
        centre = unit.centre
        cell.rect("met1", x + a, y + unit.base_strap[0], x + b, y + unit.base_strap[1])
        contact_strip(cell, ("mcon",), bottom, unit.ring_width, cell.kit.rules.mcon)
        track = (unit.base_track[0] + unit.base_track[1]) // 2
        cell.paint("via1", Box.around(x + centre, y + track, *BASE_VIA))

        if role == "D":
            # Tie the dummy emitter to its base in met1
            cell.rect("met1", x + centre - DUMMY_TIE // 2, y + unit.base_strap[1] - TIE_OVERLAP,
                      x + centre + DUMMY_TIE // 2, y + unit.emitter_met1[0] + TIE_OVERLAP)
        else:
            via_stack(cell, x + centre, y + centre, self.via, ("via1",))

    def _collector(self, cell, unit, span):
        collector_grid(cell, unit, self.size, self.size)

    def spines(self, unit):
        """The met3 spines and bars of E2 and B, in the order they are painted."""
        lo, hi = -unit.tap_half, self.size * unit.pitch + unit.tap_half
        e2_bar = Box(lo - ARRAY_GAP - SPINE_WIDTH, lo - ARRAY_GAP - SPINE_WIDTH,
                     hi + ARRAY_GAP + SPINE_WIDTH, lo - ARRAY_GAP)
        b_bar = Box(e2_bar.x1 - SPINE_WIDTH - SPINE_GAP, e2_bar.y1 - SPINE_WIDTH - SPINE_GAP,
                    e2_bar.x2 + SPINE_WIDTH + SPINE_GAP, e2_bar.y1 - SPINE_GAP)
        return {"e2_bar": e2_bar, "b_bar": b_bar,
                "e2_left": Box(e2_bar.x1, e2_bar.y1, e2_bar.x1 + SPINE_WIDTH, hi),
                "e2_right": Box(e2_bar.x2 - SPINE_WIDTH, e2_bar.y1, e2_bar.x2, hi),
                "b_left": Box(b_bar.x1, b_bar.y1, b_bar.x1 + SPINE_WIDTH, hi),
                "b_right": Box(b_bar.x2 - SPINE_WIDTH, b_bar.y1, b_bar.x2, hi)}

    def _straps(self, cell, unit, span):
        pitch, half, via = unit.pitch, unit.tap_half, self.via
        centre = self.size // 2
        lo, hi = -half, span + half

        # Place the spines, E2 inside B, mirrored about the array and joined by bars below it
        spines = self.spines(unit)
        e2_bar, b_bar = spines["e2_bar"], spines["b_bar"]
        e2_left, e2_right = spines["e2_left"], spines["e2_right"]
        b_left, b_right = spines["b_left"], spines["b_right"]
        for shape in spines.values():
            cell.paint("met3", shape)

        def drop(spine, y1, y2):
            inset = (spine.width - SPINE_VIA) // 2
            cell.rect("via2", spine.x1 + inset, y1, spine.x2 - inset, y2)

        for row in range(self.size):
            y = row * pitch
            band = (y + unit.centre - via // 2, y + unit.centre + via // 2)

            # Run the base strap from spine to spine
            cell.rect("met2", b_left.x1, y + unit.base_track[0], b_right.x2, y + unit.base_track[1])
            for spine in (b_left, b_right):
                drop(spine, y + unit.base_track[0], y + unit.base_track[1])

            if abs(row - centre) > 1:
                # Lay a band on B over the dummy rows, alike the active rows
                cell.rect("met2", b_left.x1, band[0], b_right.x2, band[1])
                for spine in (b_left, b_right):
                    drop(spine, *band)
                continue

            for spine in (e2_left, e2_right):
                drop(spine, *band)
            if row != centre:
                cell.rect("met2", e2_left.x1, band[0], e2_right.x2, band[1])
                continue

            # Cut Q1's band free of the Q2 bands beside it
            left, right = centre * pitch, (centre + 1) * pitch
            cut = self._via2(cell) // 2 + VIA2_OVERHANG
            cell.rect("met2", e2_left.x1, band[0], left - cut - BAND_CUT, band[1])
            cell.rect("met2", left - cut, band[0], right + cut, band[1])
            cell.rect("met2", right + cut + BAND_CUT, band[0], e2_right.x2, band[1])

            # Raise Q1 at both ends of its band over the collector lines
            bar = hi + ARRAY_GAP
            for x in (left, right):
                via_stack(cell, x, y + unit.centre, self._via2(cell), ("via2",))
                cell.paint("met3", Box(x - SPINE_WIDTH // 2, lo, x + SPINE_WIDTH // 2,
                                       bar + SPINE_WIDTH))
            cell.paint("met3", Box(left - SPINE_WIDTH // 2, bar, right + SPINE_WIDTH // 2,
                                   bar + SPINE_WIDTH))
            cell.port("E1", "met3", Box(left - SPINE_WIDTH // 2, bar, right + SPINE_WIDTH // 2,
                                        bar + SPINE_WIDTH))

        middle = span // 2
        half_label = LABEL_WIDTH // 2
        cell.port("E2", "met3", Box(middle - half_label, e2_bar.y1, middle + half_label, e2_bar.y2))
        cell.port("B", "met3", Box(middle - half_label, b_bar.y1, middle + half_label, b_bar.y2))

    def _via2(self, cell):
        return max(self.via, cell.kit.rules.via2)

    def schematic(self, kit):
        devices = []
        for column, row, role in self.sites():
            emitter = {"Q1": "E1", "Q2": "E2", "D": "B"}[role]
            devices.append((f"{role.lower()}_{column}_{row}", emitter))
        model = kit.devices[kit.pnp_units[self.unit_name].device]
        return render("pnp_cc8.spice.j2", cell=self.name, ports=self.ports,
                      model=model, devices=devices)


BENCH = "pnp"


def bench_deck(size, kit, netlist, corner="tt", temp=None, vdd=None, current=None):
    """The 1:8 ratio testbench of one size; signoff swaps in its own models and corner."""
    return render("bench_pnp.sp.j2", model_lib=kit.model_lib, corner=corner,
                  netlist=Path(netlist).resolve(), cell=size.name,
                  current=current or size.currents[0], temp=temp, vdd=vdd)


SIZES = (
    Size("pnp_cc8_s", PnpArray, dict(unit="0p68", dummy_rings=1), currents=("2u", "80n")),
    Size("pnp_cc8_m", PnpArray, dict(unit="3p40", dummy_rings=1), currents=("2u",),
         signoff=True),
    Size("pnp_cc8_l", PnpArray, dict(unit="3p40", dummy_rings=2), currents=("2u",)),
)
