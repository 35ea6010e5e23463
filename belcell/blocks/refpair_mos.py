# Reference pair MOS parts

from collections import Counter
from dataclasses import dataclass

from belcell.blocks import refpair
from belcell.geometry import Box, GeometryError, Layout, tap_ring
from belcell.primitives.diffpair import DiffPair

TAP_WIDTH = 600
SIDE_MARGIN = 1200
ROW_MARGIN = 600
COLUMN_GAP = 900
RAIL_WIDTH = 400
RAIL_GAP = 200
BAR_WIDTH = 600
STUB_WIDTH = 320
VIA_BOX = 320
TIE_WIDTH = 600
GATE_CONTACT_LENGTH = 2000
GATE_CONTACT_REACH = 320
END_CONTACT_REACH = 300
SMALL_ROW_MARGIN = 600
SMALL_ROW_TOP = 1100
TRUNK_WIDTH = 1000
PIN_HEIGHT = 1000
PIN_SPACING = 2000
JOG_HEIGHT = 400
RING_HALF = 300
PLACE_STEP = 100
LINK_WIDTH = 600
POLY_SPACING = 210         # poly.2

DUMMY = "dummy"


@dataclass(frozen=True)
class Device:
    """One transistor of the refpair schematic, sizes in nm."""

    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: int
    length: int

    @property
    def family(self):
        return self.name.rsplit("_", 1)[0] if "_" in self.name else self.name


@dataclass(frozen=True)
class Unit:
    """One drawn transistor, its gate running along x so that units stack at the pitch of their width."""

    name: str
    family: str
    row: str
    column: int
    drain: str
    gate: str
    source: str
    island: Box
    gate_box: Box

    @property
    def dummy(self):
        return self.family == DUMMY


def schematic_devices(kit):
    """Every MOS of RefPair().groups(kit) by name."""
    models = {kit.devices["pfet_5v"], kit.devices["nfet_5v"]}
    found = {}
    for _, devices in refpair.RefPair().groups(kit):
        for entry in devices:
            if entry["model"] not in models:
                continue
            drain, gate, source, body = entry["nodes"].split()
            params = dict(item.split("=") for item in entry["params"].split())
            found[entry["name"]] = Device(entry["name"], drain, gate, source, body, entry["model"],
                                          round(float(params["w"]) * 1000),
                                          round(float(params["l"]) * 1000))
    return found


def family(devices, name):
    members = [device for device in devices.values() if device.family == name]
    if not members:
        raise GeometryError(f"refpair has no device {name}")
    return members


def terminal(rules):
    """Length of a source or drain, from the island's end to the gate."""
    return rules.diff_contact_enclosure + rules.licon + rules.licon_gate_spacing


def on_grid(value, grid=5):
    return value // grid * grid


# Mirror bank

def bank_order(kit):
    """The families of each bottom row from left to right, without the end dummies.

    The tail and the masters lie in mirrored runs, so each family's centroid
    falls on the middle of every row. The sense device takes the middle of the
    first row and a dummy the middle of the second.
    """
    devices = schematic_devices(kit)
    matched = ["MT"] + sorted({d.family for d in devices.values() if d.family.startswith("MP")})
    counts = {name: len(family(devices, name)) for name in matched}
    units = counts["MT"]
    if any(count != units for count in counts.values()) or units % 4:
        raise GeometryError(f"bank families need equal counts that are a multiple of 4, not {counts}")
    if len(family(devices, "MK")) != 1:
        raise GeometryError("the bank holds one sense unit in the middle of its first row")
    run = (matched + matched[::-1]) * (units // 4)
    middle = len(run) // 2
    return [run[:middle] + [middle_family] + run[middle:] for middle_family in ("MK", DUMMY)]


class Bank:
    """Floorplan of the PMOS mirror bank, in nm from the inner corner of its n-tap ring."""

    def __init__(self, kit):
        self.kit = kit
        self.rules = kit.rules
        self.devices = schematic_devices(kit)
        self.orders = bank_order(kit)
        tail = family(self.devices, "MT")[0]
        self.unit_width = tail.width
        self.unit_length = tail.length
        self.terminal = terminal(self.rules)
        self.columns = len(self.orders[0]) + 2
        self.pitch = self.unit_width + COLUMN_GAP
        self._check()
        self.units = self._units()

    def _check(self):
        rules = self.rules
        contact_gap = 2 * rules.poly_contact_diff_spacing + rules.licon
        dummy_gap = (rules.poly_contact_diff_spacing + rules.licon + rules.poly_contact_enclosure
                     + POLY_SPACING + rules.gate_extension)
        if COLUMN_GAP < max(contact_gap, dummy_gap, 2 * GATE_CONTACT_REACH):
            raise GeometryError(f"a {COLUMN_GAP} nm column gap holds no gate contact")
        if min(ROW_MARGIN, SIDE_MARGIN) < rules.mv_diff_tap_spacing:
            raise GeometryError("bank units sit closer than the diff/tap rules allow")

    def cascode_of(self, bottom):
        """The cascode family whose source is a bottom family's drain, or None."""
        drain = family(self.devices, bottom)[0].drain
        for name in sorted({d.family for d in self.devices.values()}):
            members = family(self.devices, name)
            if members[0].source == drain and members[0].gate == "pcas" and members[0].body == "VDD":
                return name
        return None

    def _units(self):
        pool = {name: list(family(self.devices, name)) for name in
                {d.family for d in self.devices.values()}}
        units = []
        base = ROW_MARGIN
        self.rows = []
        self.gaps = []
        self.taps = []
        for pair, order in enumerate(self.orders):
            bottom_families = [DUMMY] + order + [DUMMY]
            cascode_families = []
            for column, name in enumerate(bottom_families):
                if name == DUMMY and 0 < column < self.columns - 1:
                    cascode_families.append("MD")
                elif name == DUMMY:
                    cascode_families.append(DUMMY)
                else:
                    cascode_families.append(self.cascode_of(name) or DUMMY)
            for kind, families in (("bottom", bottom_families), ("cascode", cascode_families)):
                row = f"{kind}{pair}"
                height = 0
                for column, name in enumerate(families):
                    if name == DUMMY:
                        device = None
                        width, length = self.unit_width, self.unit_length
                    else:
                        device = pool[name].pop(0)
                        width, length = device.width, device.length
                    x = SIDE_MARGIN + column * self.pitch + on_grid((self.unit_width - width) // 2)
                    island = Box(x, base, x + width, base + length + 2 * self.terminal)
                    gate = Box(x, base + self.terminal, x + width, base + self.terminal + length)
                    if device is None:
                        units.append(Unit(f"{row}_dummy{column}", DUMMY, row, column,
                                          "VDD", "VDD", "VDD", island, gate))
                    else:
                        units.append(Unit(device.name, name, row, column, device.drain, device.gate,
                                          device.source, island, gate))
                    height = max(height, island.height)
                self.rows.append((row, base, base + height))
                base += height
                if kind == "bottom":
                    # Leave room for the gap rails
                    nets = self.gap_nets(units, row)
                    low = base + RAIL_GAP
                    self.gaps.append([(net, (low + k * (RAIL_WIDTH + RAIL_GAP),
                                             low + k * (RAIL_WIDTH + RAIL_GAP) + RAIL_WIDTH))
                                      for k, net in enumerate(nets)])
                    gap = max(RAIL_GAP + len(nets) * (RAIL_WIDTH + RAIL_GAP),
                              2 * ROW_MARGIN + TAP_WIDTH)
                    self.taps.append(on_grid(base + (gap - TAP_WIDTH) // 2))
                    base += gap
                    continue
                base += RAIL_GAP + len(self.rail_nets(units, row)) * (RAIL_WIDTH + RAIL_GAP)
                if pair < len(self.orders) - 1:
                    self.taps.append(base + RAIL_GAP)
                    base += RAIL_GAP + TAP_WIDTH + ROW_MARGIN
        leftover = [name for name, members in pool.items() if members and name != "MS"
                    and members[0].body == "VDD"]
        if leftover:
            raise GeometryError(f"bank left out {leftover}")
        self.small_base = base + SMALL_ROW_MARGIN
        return units

    def gap_nets(self, units, row):
        """Drains of a bottom row that more than one unit shares, which get a rail in the gap above."""
        drains = [unit.drain for unit in units if unit.row == row and not unit.dummy]
        nets = []
        for net in drains:
            if drains.count(net) > 1 and net not in nets:
                nets.append(net)
        return nets

    def rail_nets(self, units, row):
        nets = []
        for unit in units:
            if unit.row == row and not unit.dummy and unit.drain != unit.gate and unit.drain not in nets:
                nets.append(unit.drain)
        return nets

    def row_units(self, row):
        return [unit for unit in self.units if unit.row == row]

    def row_span(self, row):
        return dict((name, (low, high)) for name, low, high in self.rows)[row]

    def span(self):
        """x range of the active columns, where rails and bars run."""
        x1 = SIDE_MARGIN + self.pitch
        return x1, SIDE_MARGIN + (self.columns - 2) * self.pitch + self.unit_width

    def rails(self, row):
        """met2 rails above a cascode row: net and its y range."""
        low = self.row_span(row)[1] + RAIL_GAP
        return [(net, (low + k * (RAIL_WIDTH + RAIL_GAP), low + k * (RAIL_WIDTH + RAIL_GAP) + RAIL_WIDTH))
                for k, net in enumerate(self.rail_nets(self.units, row))]

    def bar_y(self, row):
        return _bar_y(self.row_units(row))

    def kick(self):
        return family(self.devices, "MS")[0]


def _bar_y(units):
    """Height of a row's gate bar: the middle of the gate that most of its units share."""
    spans = Counter((unit.gate_box.y1, unit.gate_box.y2) for unit in units if not unit.dummy)
    low, high = spans.most_common(1)[0][0]
    return on_grid((low + high) // 2)


def centroids(units):
    """Centroid x of each family's units in each row, in nm."""
    found = {}
    for unit in units:
        if unit.dummy:
            continue
        found.setdefault(unit.row, {}).setdefault(unit.family, []).append(unit.gate_box.centre[0])
    if not found:
        raise GeometryError("no active units to take centroids of")
    return {row: {name: sum(xs) / len(xs) for name, xs in families.items()}
            for row, families in found.items()}


def _strip_cuts(rules, island, vertical=False):
    """The source and drain contact cuts: (first, second), bottom and top or left and right."""
    side, end, cut = rules.diff_contact_side, rules.diff_contact_enclosure, rules.licon
    if vertical:
        return (Box(island.x1 + end, island.y1 + side, island.x1 + end + cut, island.y2 - side),
                Box(island.x2 - end - cut, island.y1 + side, island.x2 - end, island.y2 - side))
    return (Box(island.x1 + side, island.y1 + end, island.x2 - side, island.y1 + end + cut),
            Box(island.x1 + side, island.y2 - end - cut, island.x2 - side, island.y2 - end))


def _strip_li(rules, cut, vertical=False):
    end = rules.li_contact_enclosure
    if vertical:
        return Box(cut.x1, cut.y1 - end, cut.x2, cut.y2 + end)
    return Box(cut.x1 - end, cut.y1, cut.x2 + end, cut.y2)


def _strip_met1(rules, cut):
    end = rules.mcon_met1_enclosure
    return cut.shrunk(-end)


def _draw_units(cell, units, diff, contact):
    """Paint each island with its contacted source and drain strips."""
    rules = cell.kit.rules
    for unit in units:
        cell.paint(diff, unit.island)
        for cut in _strip_cuts(rules, unit.island):
            cell.paint(contact, cut)
            cell.paint("li", _strip_li(rules, cut))


def _gate_runs(units):
    """Split a row into runs of neighbouring units on one gate net."""
    runs = []
    for unit in sorted(units, key=lambda u: u.column):
        if runs and runs[-1][-1].gate == unit.gate and runs[-1][-1].dummy == unit.dummy:
            runs[-1].append(unit)
        else:
            runs.append([unit])
    return runs


def _draw_gates(cell, units, bar_y, ring_x, columns, inner_ties=True):
    """Paint the poly of each run of a row, its contacts in the gaps, and the dummy contacts.

    Returns the centres of the active gate contacts. Dummies at a row end reach
    the ring in li where ring_x gives that side's ring; other dummies are
    contacted in their left gap and tied to their own sources in met1.
    """
    rules = cell.kit.rules
    extension = rules.gate_extension
    half = rules.licon // 2
    contacts = []
    for run in _gate_runs(units):
        for unit in run:
            gate = unit.gate_box
            cell.rect("poly", gate.x1 - extension, gate.y1, gate.x2 + extension, gate.y2)

        # Fill and contact the gaps
        for left, right in zip(run, run[1:]):
            y1 = max(left.gate_box.y1, right.gate_box.y1)
            y2 = min(left.gate_box.y2, right.gate_box.y2)
            cell.rect("poly", left.island.x2, y1, right.island.x1, y2)
            low = bar_y - GATE_CONTACT_LENGTH // 2
            high = bar_y + GATE_CONTACT_LENGTH // 2
            if left.dummy or low - rules.poly_contact_enclosure < y1 \
                    or high + rules.poly_contact_enclosure > y2:
                continue
            x = on_grid((left.island.x2 + right.island.x1) // 2)
            box = Box(x - half, low, x + half, high)
            _gate_contact(cell, box)
            contacts.append(x)

        if not run[0].dummy:
            continue
        first, last = run[0], run[-1]
        reach = rules.poly_contact_diff_spacing + rules.licon + rules.poly_contact_enclosure
        if (first.column == 0 and ring_x[0] is not None) or \
                (last.column == columns - 1 and ring_x[1] is not None):
            # Reach the ring in li
            outward = first.column == 0
            edge = first.island.x1 if outward else last.island.x2
            gate = first.gate_box
            step = -1 if outward else 1
            inner = edge + step * END_CONTACT_REACH
            outer = inner + step * rules.licon
            poly_end = outer + step * rules.poly_contact_enclosure
            cell.rect("poly", min(edge, poly_end), gate.y1, max(edge, poly_end), gate.y2)
            y1, y2 = gate.y1 + rules.poly_contact_enclosure, gate.y2 - rules.poly_contact_enclosure
            cell.rect("poly_contact", min(inner, outer), y1, max(inner, outer), y2)
            ring_edge = ring_x[0] if outward else ring_x[1]
            cell.rect("li", min(inner, outer, ring_edge), gate.y1, max(inner, outer, ring_edge), gate.y2)
            continue

        # Contact an inner dummy
        if not inner_ties:
            raise GeometryError(f"{cell.name}: dummy {first.name} has no place to tie its gate")
        gate = first.gate_box
        edge = first.island.x1
        cell.rect("poly", edge - reach, gate.y1, edge, gate.y2)
        x2 = edge - rules.poly_contact_diff_spacing
        box = Box(x2 - rules.licon, bar_y - GATE_CONTACT_LENGTH // 2, x2,
                  bar_y + GATE_CONTACT_LENGTH // 2)
        _gate_contact(cell, box, via=False)
        _tie_dummies(cell, box, run)
    return contacts


def _tie_dummies(cell, box, run):
    """Join each dummy's drain to its source bar in met1, and its gate contact to them."""
    xs = [on_grid((unit.island.x1 + unit.island.x2) // 2) for unit in run]
    for unit, x in zip(run, xs):
        cell.rect("met1", x - TIE_WIDTH // 2, unit.island.y1, x + TIE_WIDTH // 2, unit.island.y2)
    y = (box.y1 + box.y2) // 2
    cell.rect("met1", box.x1 - cell.kit.rules.mcon_met1_enclosure, y - TIE_WIDTH // 2,
              xs[-1], y + TIE_WIDTH // 2)


def _gate_contact(cell, box, via=True):
    """A poly contact column with li, mcon and met1, and a via1 at its middle when asked."""
    rules = cell.kit.rules
    cell.paint("poly_contact", box)
    cell.paint("li", Box(box.x1, box.y1 - rules.li_contact_enclosure,
                         box.x2, box.y2 + rules.li_contact_enclosure))
    cell.paint("mcon", box)
    x = (box.x1 + box.x2) // 2
    cell.paint("met1", Box(x - STUB_WIDTH // 2, box.y1 - rules.mcon_met1_enclosure,
                           x + STUB_WIDTH // 2, box.y2 + rules.mcon_met1_enclosure))
    if via:
        cell.paint("via1", Box.around(x, (box.y1 + box.y2) // 2, VIA_BOX))


@dataclass(frozen=True)
class Lone:
    """A lone transistor as drawn: its island, source and drain cuts, and its gate contact's centre."""

    island: Box
    source: Box
    drain: Box
    gate_x: int
    gate_y: int


def _lone_device(cell, x1, y1, device, diff, contact):
    """A lone transistor with its channel along x, source left, drain right, gate contacted above."""
    rules = cell.kit.rules
    end = terminal(rules)
    island = Box(x1, y1, x1 + device.length + 2 * end, y1 + device.width)
    gate = Box(x1 + end, y1, x1 + end + device.length, island.y2)
    cell.paint(diff, island)
    source, drain = _strip_cuts(rules, island, vertical=True)
    for cut in (source, drain):
        cell.paint(contact, cut)
        cell.paint("li", _strip_li(rules, cut, vertical=True))
        cell.paint("mcon", cut)

    # Run the poly to its contact
    low = island.y2 + GATE_CONTACT_REACH
    high = low + rules.licon
    cell.rect("poly", gate.x1, gate.y1 - rules.gate_extension, gate.x2, high + rules.poly_contact_enclosure)
    cut = Box(gate.x1 + rules.poly_contact_enclosure, low, gate.x2 - rules.poly_contact_enclosure, high)
    cell.paint("poly_contact", cut)
    cell.paint("li", Box(cut.x1 - rules.li_contact_enclosure, cut.y1,
                         cut.x2 + rules.li_contact_enclosure, cut.y2))
    x, y = on_grid((gate.x1 + gate.x2) // 2), (low + high) // 2
    cell.paint("mcon", Box.around(x, y, rules.mcon))
    cell.paint("met1", Box.around(x, y, VIA_BOX))
    return Lone(island, source, drain, x, y)


def _via_stack(cell, x, y, upto="met3"):
    """via1 and via2 on a met1 point, with the met2 between."""
    cell.paint("via1", Box.around(x, y, VIA_BOX))
    cell.paint("met2", Box.around(x, y, VIA_BOX + 80))
    if upto == "met3":
        cell.paint("via2", Box.around(x, y, VIA_BOX))


def _trunks(cell, nets, x1, x2):
    """Spread the trunk centres of the nets evenly over x1..x2."""
    step = (x2 - x1 - TRUNK_WIDTH) / (len(nets) - 1)
    if step < TRUNK_WIDTH + PIN_SPACING:
        raise GeometryError(f"{cell.name}: {len(nets)} pins don't fit {x2 - x1} nm at the "
                            f"{PIN_SPACING} nm pin spacing")
    return {net: on_grid(round(x1 + TRUNK_WIDTH // 2 + k * step)) for k, net in enumerate(nets)}


def _land(cell, trunks, landings, top):
    """Draw each net's met3 trunk from its lowest landing up to the top, with a via2 at each landing.

    landings are (net, x1, x2, y) of met2 shapes; the pin is the top of the trunk. With
    no top, each net gets a link between its landings and no pin.
    """
    lowest, highest = {}, {}
    for net, x1, x2, y in landings:
        x = trunks[net]
        if not x1 + VIA_BOX // 2 <= x <= x2 - VIA_BOX // 2:
            raise GeometryError(f"{cell.name}: the {net} trunk misses its met2 at y = {y}")
        cell.paint("via2", Box.around(x, y, VIA_BOX))
        lowest[net] = min(lowest.get(net, y), y)
        highest[net] = max(highest.get(net, y), y)
    for net, x in trunks.items():
        if net not in lowest:
            raise GeometryError(f"{cell.name}: the {net} trunk lands nowhere")
        if top is None:
            cell.rect("met3", x - LINK_WIDTH // 2, lowest[net] - VIA_BOX, x + LINK_WIDTH // 2,
                      highest[net] + VIA_BOX)
            continue
        half = TRUNK_WIDTH // 2
        cell.rect("met3", x - half, lowest[net] - VIA_BOX, x + half, top)
        cell.pin(net, "met3", Box(x - half, top - PIN_HEIGHT, x + half, top))


BANK_PINS = ("pbias", "pcas", "T", "E1", "N2", "VBG1", "Y", "K", "O1")


def bank_layout(kit):
    """The PMOS mirror bank with the other VDD-bodied PMOS, in one n-well inside an n-tap ring.

    Two pairs of rows stand one above the other, each a bottom row on pbias
    with its cascode row on pcas above it. A unit's gate runs along x, so the
    units stand side by side at the pitch of their width. Each bottom drain
    rises through a gap rail to the cascode source above it, and each cascode
    drain to a rail above its row. The diode MD stands in the middle of the
    second cascode row and the kick device MS in a row of its own at the top.
    Every net leaves on a met3 trunk to its pin on the top edge.
    """
    rules = kit.rules
    bank = Bank(kit)
    cell = Layout("refpair_bank", kit)
    units = bank.units
    span = bank.span()
    right = SIDE_MARGIN * 2 + (bank.columns - 1) * bank.pitch + bank.unit_width

    # Place the kick device
    trunks = _trunks(cell, list(BANK_PINS), span[0], span[1])
    kick = bank.kick()
    gate_x = trunks["K"]
    kick_x1 = on_grid(gate_x - bank.terminal - kick.length // 2)
    top_inner = bank.small_base + kick.width + SMALL_ROW_TOP
    outer = Box(-TAP_WIDTH, -TAP_WIDTH, right + TAP_WIDTH, top_inner + TAP_WIDTH)
    well = outer.shrunk(-rules.mv_nwell_enclosure)
    cell.paint("nwell", well)
    tap_ring(cell, outer, TAP_WIDTH, "mv_ntap", "mv_ntap_contact", metals=("li", "met1"))

    _draw_units(cell, units, "mv_pdiff", "mv_pdiff_contact")
    landings = []

    # Cover the strips in met1
    by_place = {(u.row, u.column): u for u in units}
    for unit in units:
        for cut in _strip_cuts(rules, unit.island):
            cell.paint("mcon", cut)
            cell.paint("met1", _strip_met1(rules, cut))

    # Lay the n-tap strips
    # Without them the inner rows lie farther than LU.3's 15 um from an n-tap.
    for y in bank.taps:
        cell.rect("mv_ntap", -TAP_WIDTH, y, right + TAP_WIDTH, y + TAP_WIDTH)
        low = y + (TAP_WIDTH - rules.licon) // 2
        cell.rect("mv_ntap_contact", 0, low, right, low + rules.licon)
        cell.rect("li", -TAP_WIDTH // 2, low, right + TAP_WIDTH // 2, low + rules.licon)

    for pair in range(len(bank.orders)):
        bottom, cascode = f"bottom{pair}", f"cascode{pair}"
        bottom_units = bank.row_units(bottom)
        first = _strip_cuts(rules, bottom_units[0].island)[0]

        # Lay the VDD bar
        y1 = -TAP_WIDTH if pair == 0 else first.y1 - rules.mcon_met1_enclosure
        cell.rect("met1", -TAP_WIDTH, y1, right + TAP_WIDTH, first.y2 + rules.mcon_met1_enclosure)

        # Band end dummies to the ring
        for row in (bottom, cascode):
            row_units = bank.row_units(row)
            for run, outward in ((_gate_runs(row_units)[0], True), (_gate_runs(row_units)[-1], False)):
                if not run[0].dummy:
                    continue
                for k in (0, 1):
                    cuts = [_strip_cuts(rules, u.island)[k] for u in run]
                    met1 = [_strip_met1(rules, cut) for cut in cuts]
                    x1 = -TAP_WIDTH if outward else min(b.x1 for b in met1)
                    x2 = max(b.x2 for b in met1) if outward else right + TAP_WIDTH
                    cell.rect("met1", x1, met1[0].y1, x2, met1[0].y2)

        for row in (bottom, cascode):
            y = bank.bar_y(row)
            contacts = _draw_gates(cell, bank.row_units(row), y, (-TAP_WIDTH // 2, right + TAP_WIDTH // 2),
                                   bank.columns, inner_ties=row == bottom)
            if not contacts:
                raise GeometryError(f"{cell.name}: row {row} has no gate contact")
            net = "pcas" if row.startswith("cascode") else "pbias"
            cell.rect("met2", span[0], y - BAR_WIDTH // 2, span[1], y + BAR_WIDTH // 2)
            landings.append((net, span[0], span[1], y))

        # Join drains, sources and gap rails
        gap = dict(bank.gaps[pair])
        for net, (low, high) in gap.items():
            cell.rect("met2", span[0], low, span[1], high)
            if net in BANK_PINS:
                landings.append((net, span[0], span[1], (low + high) // 2))
        for column in range(bank.columns):
            low, high = by_place[(bottom, column)], by_place[(cascode, column)]
            x = on_grid((low.island.x1 + low.island.x2) // 2)
            drain = _strip_met1(rules, _strip_cuts(rules, low.island)[1])
            source = _strip_met1(rules, _strip_cuts(rules, high.island)[0])
            rail = gap.get(low.drain)
            if low.drain == high.source:
                top = source.y2
            elif rail:
                top = (rail[0] + rail[1]) // 2 + VIA_BOX // 2
            else:
                raise GeometryError(f"{cell.name}: the drain of {low.name} leads nowhere")
            cell.rect("met1", x - STUB_WIDTH // 2, drain.y1, x + STUB_WIDTH // 2, top)
            if rail:
                cell.paint("via1", Box.around(x, (rail[0] + rail[1]) // 2, VIA_BOX))

        # Raise the cascode drains
        rails = dict(bank.rails(cascode))
        for net, (low, high) in rails.items():
            cell.rect("met2", span[0], low, span[1], high)
            landings.append((net, span[0], span[1], (low + high) // 2))
        for unit in bank.row_units(cascode):
            if unit.dummy:
                continue
            strip = _strip_met1(rules, _strip_cuts(rules, unit.island)[1])
            x = on_grid((unit.island.x1 + unit.island.x2) // 2)
            if unit.drain == unit.gate:
                # Drop the diode's drain
                y = bank.bar_y(cascode)
                cell.rect("met1", x - STUB_WIDTH // 2, y - VIA_BOX // 2, x + STUB_WIDTH // 2, strip.y2)
                cell.paint("via1", Box.around(x, y, VIA_BOX))
                continue
            low, high = rails[unit.drain]
            y = (low + high) // 2
            cell.rect("met1", x - STUB_WIDTH // 2, strip.y1, x + STUB_WIDTH // 2, y + VIA_BOX // 2)
            cell.paint("via1", Box.around(x, y, VIA_BOX))

    # Draw the kick device
    kick_device = _lone_device(cell, kick_x1, bank.small_base, kick, "mv_pdiff", "mv_pdiff_contact")
    end = rules.mcon_met1_enclosure
    source, drain = kick_device.source, kick_device.drain
    cell.rect("met1", source.x1 - end, source.y1 - end, source.x2 + end, top_inner + TAP_WIDTH // 2)
    _via_stack(cell, gate_x, kick_device.gate_y, upto="met2")
    landings.append(("K", gate_x - VIA_BOX, gate_x + VIA_BOX, kick_device.gate_y))

    # Jog the kick drain to O1
    drain_x = (drain.x1 + drain.x2) // 2
    jog_y = kick_device.gate_y
    cell.rect("met1", drain.x1 - end, drain.y1 - end, drain.x2 + end, jog_y + VIA_BOX // 2)
    cell.paint("via1", Box.around(drain_x, jog_y, VIA_BOX))
    cell.rect("met2", drain_x - VIA_BOX // 2, jog_y - JOG_HEIGHT // 2, trunks["O1"] + VIA_BOX,
              jog_y + JOG_HEIGHT // 2)
    landings.append(("O1", drain_x, trunks["O1"] + VIA_BOX, jog_y))

    _land(cell, trunks, landings, well.y2)

    # Link the internal nets
    # Each S net has a rail in both gaps, which met3 between the trunks joins.
    internal = [net for net, _ in bank.gaps[0]
                if net not in BANK_PINS and any(net == other for other, _ in bank.gaps[-1])]
    places = sorted(trunks.values())
    middles = [on_grid((a + b) // 2) for a, b in zip(places, places[1:])]
    if len(internal) > len(middles):
        raise GeometryError(f"{cell.name}: no room between the trunks for {internal}")
    for net, x in zip(internal, middles):
        ys = [(dict(gaps)[net][0] + dict(gaps)[net][1]) // 2 for gaps in (bank.gaps[0], bank.gaps[-1])]
        for y in ys:
            cell.paint("via2", Box.around(x, y, VIA_BOX))
        cell.rect("met3", x - LINK_WIDTH // 2, ys[0] - VIA_BOX, x + LINK_WIDTH // 2, ys[1] + VIA_BOX)

    # Lift VDD to its pins
    ring_y = top_inner + TAP_WIDTH // 2
    for x in (SIDE_MARGIN // 2, right - SIDE_MARGIN // 2):
        _via_stack(cell, x, ring_y)
        cell.rect("met3", x - TRUNK_WIDTH // 2, ring_y - VIA_BOX, x + TRUNK_WIDTH // 2, well.y2)
        cell.pin("VDD", "met3", Box(x - TRUNK_WIDTH // 2, well.y2 - PIN_HEIGHT,
                                    x + TRUNK_WIDTH // 2, well.y2))
    _check_pins(cell)
    return cell


# Amplifier

AMPLIFIER_PINS = ("E1", "N2", "T", "O1", "pbias", "pcas", "K", "VBG1")
PAIR_NETS = {"INP": "E1", "INN": "N2", "D1": "D1", "D2": "O1", "S": "T"}
WELL_CLEARANCE = 1200
LONE_GAP = 1500
LONE_JOGS = (2400, 3400)
TRUNK_PITCH = 5000


def interleave(first, second, count):
    """ABBA order of two families of count units each, so both centroids fall on the middle."""
    if count < 2 or count % 2:
        raise GeometryError(f"{count} units a side can't share one centroid in ABBA order")
    return [first, second, second, first] * (count // 2)


def amplifier_order(kit):
    """The families of the NMOS row from left to right, with every dummy."""
    devices = schematic_devices(kit)
    load, copy = len(family(devices, "ML1")), len(family(devices, "ML2"))
    bias, cascode = len(family(devices, "MN2")), len(family(devices, "MN3"))
    if load != copy or bias != cascode:
        raise GeometryError(f"NMOS pairs need equal counts, not {load}/{copy} and {bias}/{cascode}")
    return ([DUMMY] + interleave("ML1", "ML2", load) + [DUMMY, DUMMY]
            + interleave("MN2", "MN3", bias) + [DUMMY])


class Amplifier:
    """Floorplan of A1 and the start-up pull-down, in nm from the inner corner of its p-tap ring."""

    def __init__(self, kit):
        self.kit = kit
        self.rules = kit.rules
        self.devices = schematic_devices(kit)
        self.order = amplifier_order(kit)
        load = family(self.devices, "ML1")[0]
        self.slot = max(d.width for d in self.devices.values() if d.model == kit.devices["nfet_5v"]
                        and d.family != "MW")
        self.terminal = terminal(self.rules)
        self.pitch = self.slot + COLUMN_GAP
        self.columns = len(self.order)
        self.dummy_size = (load.width, load.length)
        self.units = self._units()
        self.pair = self._pair()

    def _units(self):
        pool = {name: list(family(self.devices, name)) for name in set(self.order) - {DUMMY}}
        units = []
        for column, name in enumerate(self.order):
            if name == DUMMY:
                width, length = self.dummy_size
                device = None
            else:
                device = pool[name].pop(0)
                width, length = device.width, device.length
            x = SIDE_MARGIN + column * self.pitch + on_grid((self.slot - width) // 2)
            island = Box(x, ROW_MARGIN, x + width, ROW_MARGIN + length + 2 * self.terminal)
            gate = Box(x, ROW_MARGIN + self.terminal, x + width, ROW_MARGIN + self.terminal + length)
            if device is None:
                units.append(Unit(f"load_dummy{column}", DUMMY, "load", column, "VSS", "VSS", "VSS",
                                  island, gate))
            else:
                units.append(Unit(device.name, name, "load", column, device.drain, device.gate,
                                  device.source, island, gate))
        return units

    def _pair(self):
        sides = family(self.devices, "MA"), family(self.devices, "MB")
        if len(sides[0]) != len(sides[1]):
            raise GeometryError("the input pair needs as many MB as MA fingers")
        first = sides[0][0]
        return DiffPair("refpair_a1_pair", width=first.width, length=first.length,
                        fingers=len(sides[0]))

    def row_top(self):
        return max(unit.island.y2 for unit in self.units)

    def rail_nets(self):
        nets = []
        for unit in self.units:
            if not unit.dummy and unit.drain not in nets:
                nets.append(unit.drain)
        return nets

    def rails(self):
        low = self.row_top() + RAIL_GAP
        return [(net, (low + k * (RAIL_WIDTH + RAIL_GAP), low + k * (RAIL_WIDTH + RAIL_GAP) + RAIL_WIDTH))
                for k, net in enumerate(self.rail_nets())]

    def bar_y(self):
        return _bar_y(self.units)

    def runs(self):
        return [run for run in _gate_runs(self.units) if not run[0].dummy]

    def row_end(self):
        return max(unit.island.x2 for unit in self.units)


def amplifier_layout(kit):
    """A1 with its own n-well input pair on the tail T, its NMOS row and MW, inside one p-tap ring (VSS).

    The NMOS load and second stage lie in one row under the pair, their
    drains on rails above the row and their gates on two bars, and MW stands
    beside the row. The pair is the DiffPair primitive, placed with its ports
    renamed. Every net but D1 leaves on a met3 trunk to its pin on the top
    edge; D1 joins its bar, rail and the pair's bus by met3 inside the part.
    """
    rules = kit.rules
    amplifier = Amplifier(kit)
    cell = Layout("refpair_amplifier", kit)
    units = amplifier.units
    landings = []
    end = rules.mcon_met1_enclosure

    # Place the pair
    frame = amplifier.pair.frame(kit)
    pair_ring = frame.ring()
    well = rules.mv_nwell_enclosure
    rails = dict(amplifier.rails())
    rails_top = max(high for _, high in rails.values())
    dx = WELL_CLEARANCE - (pair_ring.x1 - well)
    dy = rails_top + WELL_CLEARANCE - (pair_ring.y1 - well)
    placed = cell.place(amplifier.pair.layout(kit), dx, dy, nets=PAIR_NETS)
    cell.pins = [pin for pin in cell.pins if pin not in placed]
    pair_well = pair_ring.shrunk(-well).moved(dx, dy)

    # Put MW beside the row
    mw = family(amplifier.devices, "MW")[0]
    lone_x1 = amplifier.row_end() + LONE_GAP
    lone = _lone_device(cell, lone_x1, ROW_MARGIN, mw, "mv_ndiff", "mv_ndiff_contact")

    # Pick the trunks
    runs = {run[0].gate: run for run in amplifier.runs()}
    spans = {net: (run[0].island.x1, run[-1].island.x2) for net, run in runs.items()}
    bias_span = spans["O1"]
    third = (bias_span[1] - bias_span[0]) // 3
    trunks = {net: on_grid(bias_span[0] + third // 2 + k * third)
              for k, net in enumerate(("O1", "pbias", "pcas"))}
    trunks["VBG1"] = on_grid(lone.island.x2 + TRUNK_PITCH // 2)
    trunks["K"] = trunks["VBG1"] + TRUNK_PITCH
    link_x = on_grid((spans["D1"][0] + spans["D1"][1]) // 2)
    buses = frame.bus(outer=False, top=False).moved(dx, dy)
    places = _free_places(3, [*trunks.values(), link_x], buses.x1 + TRUNK_WIDTH, buses.x2 - TRUNK_WIDTH)
    trunks.update(zip(("E1", "N2", "T"), places))
    right = max(pair_well.x2 + WELL_CLEARANCE, max(trunks.values()) + TRUNK_PITCH)
    top_inner = pair_well.y2 + WELL_CLEARANCE
    outer = Box(-TAP_WIDTH, -TAP_WIDTH, right + TAP_WIDTH, top_inner + TAP_WIDTH)
    tap_ring(cell, outer, TAP_WIDTH, "mv_ptap", "mv_ptap_contact", metals=("li", "met1"))

    # Draw the NMOS row
    _draw_units(cell, units, "mv_ndiff", "mv_ndiff_contact")

    # Tap the top of the row from the left ring side
    # Long gates put the drain ends farther than LU.2's 15 um from the ring below the row.
    low = amplifier.row_top() + rules.mv_ndiff_ptap_spacing
    strip = Box(-TAP_WIDTH, low, amplifier.row_end(), low + TAP_WIDTH)
    cell.paint("mv_ptap", strip)
    inset = (TAP_WIDTH - rules.licon) // 2
    cut = Box(SIDE_MARGIN // 2, strip.y1 + inset, strip.x2 - inset, strip.y2 - inset)
    cell.paint("mv_ptap_contact", cut)
    cell.paint("li", Box(strip.x1, cut.y1, cut.x2 + rules.li_contact_enclosure, cut.y2))
    for unit in units:
        for cut in _strip_cuts(rules, unit.island):
            cell.paint("mcon", cut)
            cell.paint("met1", _strip_met1(rules, cut))
    first = _strip_met1(rules, _strip_cuts(rules, units[0].island)[0])
    cell.rect("met1", -TAP_WIDTH, -TAP_WIDTH, amplifier.row_end() + end, first.y2)

    # Band the left dummy
    # The other dummies tie to their own sources, since MW stands between the row and the ring.
    left = _gate_runs(units)[0]
    top_strip = _strip_met1(rules, _strip_cuts(rules, left[-1].island)[1])
    cell.rect("met1", -TAP_WIDTH, top_strip.y1, top_strip.x2, top_strip.y2)
    bar_y = amplifier.bar_y()
    _draw_gates(cell, units, bar_y, (-TAP_WIDTH // 2, None), amplifier.columns)
    for net, (x1, x2) in spans.items():
        cell.rect("met2", x1, bar_y - BAR_WIDTH // 2, x2, bar_y + BAR_WIDTH // 2)
        landings.append((net, x1, x2, bar_y))

    # Raise the drains
    row_span = (units[1].island.x1, units[-2].island.x2)
    for net, (low, high) in rails.items():
        x2 = lone.gate_x + VIA_BOX if net == mw.gate else row_span[1]
        cell.rect("met2", row_span[0], low, x2, high)
        landings.append((net, row_span[0], x2, (low + high) // 2))
    for unit in units:
        if unit.dummy:
            continue
        strip = _strip_met1(rules, _strip_cuts(rules, unit.island)[1])
        x = on_grid((unit.island.x1 + unit.island.x2) // 2)
        low, high = rails[unit.drain]
        y = (low + high) // 2
        cell.rect("met1", x - STUB_WIDTH // 2, strip.y1, x + STUB_WIDTH // 2, y + VIA_BOX // 2)
        cell.paint("via1", Box.around(x, y, VIA_BOX))

    # Wire MW
    low, high = rails[mw.gate]
    y = (low + high) // 2
    cell.rect("met1", lone.gate_x - STUB_WIDTH // 2, lone.gate_y,
              lone.gate_x + STUB_WIDTH // 2, y + VIA_BOX // 2)
    cell.paint("via1", Box.around(lone.gate_x, y, VIA_BOX))
    for cut, net, jog in ((lone.source, mw.source, LONE_JOGS[0]), (lone.drain, mw.drain, LONE_JOGS[1])):
        x = (cut.x1 + cut.x2) // 2
        cell.rect("met1", cut.x1 - end, cut.y1 - end, cut.x2 + end, jog + VIA_BOX // 2)
        cell.paint("via1", Box.around(x, jog, VIA_BOX))
        cell.rect("met2", x - VIA_BOX // 2, jog - JOG_HEIGHT // 2,
                  trunks[net] + VIA_BOX, jog + JOG_HEIGHT // 2)
        landings.append((net, x - VIA_BOX // 2, trunks[net] + VIA_BOX, jog))

    # Land on the pair
    for port, outer_bus, top in (("INP", False, False), ("INN", False, True),
                                 ("D1", True, True), ("D2", True, False)):
        bus = frame.bus(outer_bus, top).moved(dx, dy)
        landings.append((PAIR_NETS[port], bus.x1, bus.x2, (bus.y1 + bus.y2) // 2))
    ring_y = pair_ring.y2 + dy - RING_HALF
    _via_stack(cell, trunks["T"], ring_y, upto="met2")
    landings.append(("T", trunks["T"] - VIA_BOX, trunks["T"] + VIA_BOX, ring_y))

    # Link D1 inside the part
    link = [landing for landing in landings if landing[0] == "D1"]
    pins = [landing for landing in landings if landing[0] != "D1"]
    _land(cell, {"D1": link_x}, link, None)
    _land(cell, trunks, pins, outer.y2)

    # Lift VSS to its pins
    ring_top = top_inner + TAP_WIDTH // 2
    for x in (SIDE_MARGIN // 2, right - SIDE_MARGIN // 2):
        _via_stack(cell, x, ring_top)
        cell.rect("met3", x - TRUNK_WIDTH // 2, ring_top - VIA_BOX, x + TRUNK_WIDTH // 2, outer.y2)
        cell.pin("VSS", "met3", Box(x - TRUNK_WIDTH // 2, outer.y2 - PIN_HEIGHT,
                                    x + TRUNK_WIDTH // 2, outer.y2))
    _check_pins(cell)
    return cell


def _free_places(count, taken, x1, x2):
    """The first count places from x1 up to x2 that keep a trunk pitch from the taken ones and each other."""
    places = []
    x = on_grid(x1)
    while len(places) < count:
        if x > x2:
            raise GeometryError(f"no room for {count} more trunks between {x1} and {x2} nm")
        if all(abs(x - other) >= TRUNK_PITCH for other in taken + places):
            places.append(x)
        x += PLACE_STEP
    return places


def _check_pins(cell):
    """Every pin is a 1 um met3 box at least PIN_SPACING from the next along the edge."""
    boxes = sorted((pin.box for pin in cell.pins), key=lambda box: box.x1)
    for box in boxes:
        if min(box.width, box.height) < PIN_HEIGHT:
            raise GeometryError(f"{cell.name}: pin {box} is under {PIN_HEIGHT} nm")
    for a, b in zip(boxes, boxes[1:]):
        if b.x1 - a.x2 < PIN_SPACING:
            raise GeometryError(f"{cell.name}: pins {a} and {b} are closer than {PIN_SPACING} nm")
