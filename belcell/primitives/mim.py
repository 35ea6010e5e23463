# Unit-cap MIM array

from pathlib import Path

from belcell.geometry import Box, Layout, tap_ring
from belcell.primitives.base import Primitive, Size, microns
from belcell.templates import render

STUB_LENGTH = 1500
STUB_WIDTH = 2000
TIE_GAP = 300
TIE_VIA = 1000
CONTACT_INSET = 200
SHEET_EDGE = 1250
RING_GAP = 1000
TAP_WIDTH = 600
LABEL_HEIGHT = 600

# Drive each top plate in the middle of the capacitor window
BIAS = 1.0
FREQUENCY = 1e6


class MimArray(Primitive):
    """An active block of square cap_mim_m3_1 units centred in rings of dummy units.

    All units share one met3 sheet, which is the bottom plate B. Every unit has
    a met4 plate over a full mimcc array and the same met4 stub to its right.
    An active unit's stub carries its own port T0 .. T{n-1}, numbered row by row
    from the lower left of the active block. A dummy's stub drops by via3 onto
    the sheet, so its plates are shorted on B. A p-tap ring around the sheet is
    VSS.
    """

    def __init__(self, name, unit, pitch, active, dummy_rings=1):
        super().__init__(name)
        if active < 1:
            raise ValueError(f"{name}: the active block needs at least one unit")
        if dummy_rings < 1:
            raise ValueError(f"{name}: a matched array needs at least one dummy ring")
        if (pitch - unit) % 10:
            raise ValueError(f"{name}: pitch {pitch} less unit {unit} must split evenly on the 5 nm grid")
        self.unit = unit
        self.pitch = pitch
        self.active = active
        self.dummy_rings = dummy_rings
        self.size = active + 2 * dummy_rings
        self.ports = (*(f"T{index}" for index in range(active * active)), "B", "VSS")

    def role(self, column, row):
        """Return the top-plate net of one site: its T port, or B for a dummy."""
        first, last = self.dummy_rings, self.dummy_rings + self.active
        if first <= column < last and first <= row < last:
            return f"T{(row - first) * self.active + column - first}"
        return "B"

    def sites(self):
        return [(column, row, self.role(column, row))
                for row in range(self.size) for column in range(self.size)]

    def plate(self, column, row):
        """The mimcap box of one site."""
        offset = (self.pitch - self.unit) // 2
        x, y = column * self.pitch + offset, row * self.pitch + offset
        return Box(x, y, x + self.unit, y + self.unit)

    def check_rules(self, rules):
        gap = self.pitch - self.unit
        needs = [
            (self.unit >= rules.mim_width, f"unit {self.unit} under capm.1 ({rules.mim_width})"),
            (gap >= rules.mim_spacing, f"gap {gap} under capm.2a ({rules.mim_spacing})"),
            (gap >= STUB_LENGTH + rules.met4_wide_spacing,
             f"gap {gap} leaves the met4 stub closer than met4.5b ({rules.met4_wide_spacing})"),
            (gap // 2 + SHEET_EDGE >= STUB_LENGTH + rules.mim_met3_enclosure,
             "the outer stubs reach past the met3 sheet"),
            (TIE_GAP >= rules.mim_via3_spacing, "tie via3 too close to the mimcap"),
            (TIE_VIA >= rules.via3, "tie via3 under via3.1"),
            (CONTACT_INSET >= rules.mim_contact_enclosure, "mimcc too close to the mimcap edge"),
        ]
        broken = [reason for held, reason in needs if not held]
        if broken:
            raise ValueError(f"{self.name}: " + "; ".join(broken))

    def layout(self, kit):
        self.check_rules(kit.rules)
        cell = Layout(self.name, kit)
        span = self.size * self.pitch

        # Lay the shared bottom plate
        sheet = Box(-SHEET_EDGE, -SHEET_EDGE, span + SHEET_EDGE, span + SHEET_EDGE)
        cell.paint("met3", sheet)

        for column, row, net in self.sites():
            self._unit(cell, self.plate(column, row), net)

        # Close the p-tap ring around the sheet
        outer = sheet.shrunk(-(RING_GAP + TAP_WIDTH))
        tap_ring(cell, outer, TAP_WIDTH, "ptap", "ptap_contact", metals=("li", "met1"))

        cell.port("B", "met3", Box(sheet.x1, sheet.y1, sheet.x2, sheet.y1 + LABEL_HEIGHT))
        cell.port("VSS", "met1", Box(outer.x1, outer.y1, outer.x2, outer.y1 + TAP_WIDTH))
        cell.order_ports(self.ports)
        return cell

    def _unit(self, cell, plate, net):
        cell.paint("mim", plate)
        cell.paint("mim_contact", plate.shrunk(CONTACT_INSET))
        cell.paint("met4", plate)

        # Run the stub to the right of the plate, over the sheet
        middle = (plate.y1 + plate.y2) // 2
        stub = Box(plate.x2, middle - STUB_WIDTH // 2, plate.x2 + STUB_LENGTH, middle + STUB_WIDTH // 2)
        cell.paint("met4", stub)

        if net == "B":
            # Short the dummy's top plate onto the sheet
            x = plate.x2 + TIE_GAP
            cell.paint("via3", Box(x, middle - TIE_VIA // 2, x + TIE_VIA, middle + TIE_VIA // 2))
        else:
            cell.port(net, "met4", stub)

    def schematic(self, kit):
        devices = [(f"c_{column}_{row}", net) for column, row, net in self.sites()]
        return render("mim_array.spice.j2", cell=self.name, ports=self.ports,
                      model=kit.devices["mim"], width=microns(self.unit),
                      length=microns(self.unit), devices=devices)


BENCH = "mim"


def bench_deck(size, kit, netlist, corner="tt", temp=None, vdd=None, bias=BIAS,
               frequency=FREQUENCY):
    """The unit-capacitor testbench of one size; signoff swaps in its own models and corner."""
    cell = size.make()
    tops = [port for port in cell.ports if port.startswith("T")]
    return render("bench_mim.sp.j2", model_lib=kit.model_lib, corner=corner,
                  netlist=Path(netlist).resolve(), cell=size.name, ports=cell.ports,
                  tops=tops, bias=bias, frequency=frequency, temp=temp, vdd=vdd)


SIZES = (
    Size("mim_array_s", MimArray, dict(unit=10000, pitch=12500, active=2)),
    Size("mim_array_m", MimArray, dict(unit=17500, pitch=20000, active=4), signoff=True),
    Size("mim_array_l", MimArray, dict(unit=17500, pitch=20000, active=6)),
)
