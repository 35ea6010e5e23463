# Guard ring primitives

from belcell.geometry import Box, Layout, ring, tap_ring
from belcell.primitives.base import Primitive, Size
from belcell.templates import render

TAP_WIDTH = 600
WELL_WIDTH = 1500


class GuardRing(Primitive):
    """A closed tap ring around a square opening.

    kind "ptap" is a p+ substrate ring (port VSS). kind "nwell" is an n-well
    ring carrying an n+ tap ring (port VDD).
    """

    kinds = {"ptap": "VSS", "nwell": "VDD"}

    def __init__(self, name, kind, opening):
        super().__init__(name)
        if kind not in self.kinds:
            raise ValueError(f"{name}: unknown guard ring kind {kind!r}")
        self.kind = kind
        self.opening = opening
        self.ports = (self.kinds[kind],)

    def layout(self, kit):
        cell = Layout(self.name, kit)
        if self.kind == "ptap":
            outer = Box(0, 0, self.opening + 2 * TAP_WIDTH, self.opening + 2 * TAP_WIDTH)
            tap_ring(cell, outer, TAP_WIDTH, "ptap", "ptap_contact", metals=("li", "met1"))
        else:
            size = self.opening + 2 * WELL_WIDTH
            margin = (WELL_WIDTH - TAP_WIDTH) // 2
            ring(cell, "nwell", Box(0, 0, size, size), WELL_WIDTH)
            outer = Box(margin, margin, size - margin, size - margin)
            tap_ring(cell, outer, TAP_WIDTH, "ntap", "ntap_contact", metals=("li", "met1"))
        cell.port(self.ports[0], "met1", Box(outer.x1, outer.y1, outer.x2, outer.y1 + TAP_WIDTH))
        return cell

    def schematic(self, kit):
        return render("guard_ring.spice.j2", cell=self.name, kind=self.kind, port=self.ports[0])


SIZES = (
    Size("guard_ptap_s", GuardRing, dict(kind="ptap", opening=10000)),
    Size("guard_ptap_m", GuardRing, dict(kind="ptap", opening=20000)),
    Size("guard_ptap_l", GuardRing, dict(kind="ptap", opening=40000)),
    Size("guard_nwell_s", GuardRing, dict(kind="nwell", opening=10000)),
    Size("guard_nwell_m", GuardRing, dict(kind="nwell", opening=20000)),
    Size("guard_nwell_l", GuardRing, dict(kind="nwell", opening=40000)),
)
