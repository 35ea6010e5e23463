# Guard ring primitives

from belcell.tcl import Box, Layout
from belcell.templates import render

TAP_WIDTH = 600
CONTACT = 170
WELL_WIDTH = 1500


class GuardRing:
    """A closed tap ring around a square opening.

    kind "ptap" is a p+ substrate ring (port VSS). kind "nwell" is an n-well
    ring carrying an n+ tap ring (port VDD).
    """

    kinds = {"ptap": "VSS", "nwell": "VDD"}

    def __init__(self, name, kind, opening_um):
        if kind not in self.kinds:
            raise ValueError(f"{name}: unknown guard ring kind {kind!r}")
        self.name = name
        self.kind = kind
        self.opening = int(round(opening_um * 1000))
        self.port = self.kinds[kind]

    def sides(self, outer, width):
        """Bottom and top run the full width, left and right fit between them."""
        return [
            Box(outer.x1, outer.y1, outer.x2, outer.y1 + width),
            Box(outer.x1, outer.y2 - width, outer.x2, outer.y2),
            Box(outer.x1, outer.y1 + width, outer.x1 + width, outer.y2 - width),
            Box(outer.x2 - width, outer.y1 + width, outer.x2, outer.y2 - width),
        ]

    def layout(self, kit):
        cell = Layout(self.name, kit)
        if self.kind == "ptap":
            self._tap_ring(cell, 0, self.opening + 2 * TAP_WIDTH, "ptap", "ptap_contact")
        else:
            size = self.opening + 2 * WELL_WIDTH
            margin = (WELL_WIDTH - TAP_WIDTH) // 2
            cell.ring("nwell", Box(0, 0, size, size), WELL_WIDTH)
            self._tap_ring(cell, margin, size - 2 * margin, "ntap", "ntap_contact")
        return cell

    def _tap_ring(self, cell, offset, size, tap, contact):
        outer = Box(offset, offset, offset + size, offset + size)
        inset = (TAP_WIDTH - CONTACT) // 2
        for side in self.sides(outer, TAP_WIDTH):
            for layer in (tap, "li", "met1"):
                cell.rect(layer, side.x1, side.y1, side.x2, side.y2)

            # contact strip down the middle of the side
            strip = (side.x1 + inset, side.y1 + inset, side.x2 - inset, side.y2 - inset)
            cell.rect(contact, *strip)
            cell.rect("mcon", *strip)

        cell.port(self.port, "met1", Box(offset, offset, offset + size, offset + TAP_WIDTH))

    def schematic(self, kit):
        return render("guard_ring.spice.j2", cell=self.name, kind=self.kind, port=self.port)
