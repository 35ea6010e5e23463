# Reference pair resistors

from dataclasses import dataclass

from belcell.blocks.refpair import RefPair, Sizing
from belcell.geometry import Box, GeometryError, Layout, tap_ring, via_stack
from belcell.primitives.ladder import paint_bar

NAME = "refpair_resistors"
CORE_BAR = "xhigh_5p73"
DIVIDER_BAR = "xhigh_0p69"
BODY = "VSS"

RING_WIDTH = 600
RING_CLEARANCE = 1000
RING_VIA = 500
PIN = 1200
PIN_VIA = 800
PIN_GAP = 2000
CENTROID_TOLERANCE = 10


@dataclass(frozen=True)
class Wiring:
    """Metal sizes of one row's links, in nm."""

    riser: int
    head_via: int
    track: int
    track_gap: int
    track_via: int


CORE_WIRING = Wiring(riser=1000, head_via=1000, track=1000, track_gap=800, track_via=800)
DIVIDER_WIRING = Wiring(riser=500, head_via=500, track=600, track_gap=600, track_via=500)
ROWS = {"core": (CORE_BAR, CORE_WIRING), "divider": (DIVIDER_BAR, DIVIDER_WIRING)}


@dataclass(frozen=True)
class String:
    """One resistor of the schematic as a series string of equal units."""

    name: str
    first: str
    last: str
    count: int
    bar: str
    length: int                # drawn body of a unit, nm


@dataclass(frozen=True)
class Bar:
    """One bar of a row, left to right, with the nets of its heads; a dummy has no string."""

    row: str
    index: int
    string: str
    unit: int
    length: int
    bottom: str
    top: str
    centre: int                # middle of the bar across the row, nm

    @property
    def dummy(self):
        return not self.string


def resistor_strings(kit, sizing=None):
    """The schematic's resistor strings, with their end nets as RefPair.groups writes them."""
    sizing = sizing or Sizing.load()
    units = sizing.strings(kit)
    devices = [device for _, members in RefPair(sizing).groups(kit) for device in members]
    bars = {bar.width: key for key, bar in kit.resistor_bars.items()}
    found = {}
    for name, (count, width, length) in units.items():
        chain = [device for device in devices if device["name"].startswith(f"{name}_")]
        if len(chain) != count:
            raise GeometryError(f"{name}: {len(chain)} units in the schematic, "
                                f"{count} in the sizing")
        width_nm = round(width * 1000)
        if width_nm not in bars:
            raise GeometryError(f"{name}: no resistor bar {width} um wide in kit {kit.name}")
        bar = kit.resistor_bars[bars[width_nm]]
        body = round((length * 1000 - bar.extracted_extra) / kit.grid_nm) * kit.grid_nm
        found[name] = String(name, chain[0]["nodes"].split()[0], chain[-1]["nodes"].split()[1],
                             count, bars[width_nm], body)
    return found


# Order the rows
def doublet_order(strings):
    """String of every doublet, left to right, mirrored about the row's middle.

    Each half takes its doublets in proportion, the largest string outermost.
    One string with an odd doublet count may sit in the middle.
    """
    for string in strings:
        if string.count < 2 or string.count % 2:
            raise GeometryError(f"{string.name}: a string of doublets needs an even count, "
                                f"not {string.count}")
    middle = [string.name for string in strings if string.count // 2 % 2]
    if len(middle) > 1:
        raise GeometryError(f"strings {', '.join(middle)} each need the middle doublet")
    halves = {string.name: string.count // 4 for string in strings}
    total = sum(halves.values())
    ranked = sorted(strings, key=lambda string: -string.count)
    placed = dict.fromkeys(halves, 0)
    half = []
    for step in range(1, total + 1):
        name = max(ranked, key=lambda string: step * halves[string.name] / total
                   - placed[string.name]).name
        placed[name] += 1
        half.append(name)
    return half + middle + half[::-1]


def row_bars(row, strings, kit):
    """Bars of one row: a dummy at each end and the strings' doublets between."""
    order = doublet_order(strings)
    by_name = {string.name: string for string in strings}
    bar = kit.resistor_bars[strings[0].bar]
    pitch = bar.width + kit.rules.res_spacing
    seen = dict.fromkeys(by_name, 0)
    bars = []

    def add(string, unit, length, bottom, top):
        index = len(bars)
        bars.append(Bar(row, index, string, unit, length, bottom, top,
                        index * pitch + bar.width // 2))

    add("", 0, by_name[order[0]].length, BODY, BODY)
    for name in order:
        string = by_name[name]
        nodes = [string.first] + [f"{name}_{index}" for index in range(1, string.count)] \
            + [string.last]
        left = 2 * seen[name]
        seen[name] += 1
        add(name, left + 1, string.length, nodes[left + 1], nodes[left])
        add(name, left + 2, string.length, nodes[left + 1], nodes[left + 2])
    add("", 0, by_name[order[-1]].length, BODY, BODY)
    return bars


def rows(kit, sizing=None):
    """Bars of the 5.73 um core row and the 0.69 um divider row."""
    strings = resistor_strings(kit, sizing)
    found = {}
    for row, (key, _) in ROWS.items():
        members = [string for string in strings.values() if string.bar == key]
        if not members:
            raise GeometryError(f"no string of bar {key} for the {row} row")
        found[row] = row_bars(row, members, kit)
    if set(strings) != {bar.string for bars in found.values() for bar in bars if not bar.dummy}:
        raise GeometryError(f"strings {sorted(strings)} are not all in the two rows")
    return found


def centroid_offsets(bars):
    """Distance in nm of each string's centroid from the middle of its row."""
    middle = (bars[0].centre + bars[-1].centre) / 2
    found = {}
    for name in {bar.string for bar in bars if not bar.dummy}:
        centres = [bar.centre for bar in bars if bar.string == name]
        found[name] = abs(sum(centres) / len(centres) - middle)
    return found


def links(bars):
    """Nets joining two top heads of one string, as (net, string, left, right)."""
    found = {}
    for bar in bars:
        if not bar.dummy:
            found.setdefault((bar.top, bar.string), []).append(bar.index)
    return [(net, string, *indices) for (net, string), indices in found.items()
            if len(indices) == 2]


def ends(bars):
    """Top heads that carry a string's end, as {net: [bar index, ...]}."""
    paired = {link[0] for link in links(bars)}
    found = {}
    for bar in bars:
        if not bar.dummy and bar.top not in paired:
            found.setdefault(bar.top, []).append(bar.index)
    return found


# Draw one row
class Row:
    """One row of bars in its own p-tap ring, bottom heads at y = 0, with tracks above the ring."""

    def __init__(self, kit, bars):
        key, self.wiring = ROWS[bars[0].row]
        self.bars = bars
        self.bar = kit.resistor_bars[key]
        self.head = kit.rules.res_head_length
        self.pitch = self.bar.width + kit.rules.res_spacing
        width = (len(bars) - 1) * self.pitch + self.bar.width
        height = 2 * self.head + max(bar.length for bar in bars)
        inner = Box(-RING_CLEARANCE, -RING_CLEARANCE, width + RING_CLEARANCE,
                    height + RING_CLEARANCE)
        self.outer = Box(inner.x1 - RING_WIDTH, inner.y1 - RING_WIDTH, inner.x2 + RING_WIDTH,
                         inner.y2 + RING_WIDTH)

    def x(self, index):
        return index * self.pitch

    def centre(self, index):
        return self.x(index) + self.bar.width // 2

    def top_head(self, index):
        return self.head + self.bars[index].length + self.head // 2

    def level(self, position):
        """Bottom of a track whose lower edge lies position nm above the ring."""
        return self.outer.y2 + position

    def draw(self, cell):
        cell.paint("pwell", self.outer)
        for bar in self.bars:
            self._bar(cell, bar)
        tap_ring(cell, self.outer, RING_WIDTH, "ptap", "ptap_contact", metals=("li", "met1"))

        # Bridge each doublet at its bottom heads
        for bar in self.bars:
            if not bar.dummy and bar.unit % 2:
                cell.rect("met1", self.x(bar.index), 0, self.x(bar.index + 1) + self.bar.width,
                          self.head)

        # Strap the dummies and the VSS ends to the ring
        for bar in self.bars:
            if bar.dummy:
                self._strap(cell, bar.index, 0)
                self._strap(cell, bar.index, self.head + bar.length)
            elif bar.top == BODY:
                neighbours = {bar.index - 1, bar.index + 1}
                if not any(self.bars[index].dummy for index in neighbours):
                    raise GeometryError(f"{bar.string}: its {BODY} end is not beside a dummy")
                self._strap(cell, bar.index, self.head + bar.length)

    def _bar(self, cell, bar):
        paint_bar(cell, self.bar, self.x(bar.index), self.head, bar.length)

    def _strap(self, cell, index, y):
        middle = (self.outer.x1 + self.outer.x2) // 2
        centre = self.centre(index)
        if centre < middle:
            x1, x2 = self.outer.x1 + RING_WIDTH // 2, centre
        else:
            x1, x2 = centre, self.outer.x2 - RING_WIDTH // 2
        cell.rect("met1", x1, y, x2, y + self.head)

    def riser(self, cell, index, y):
        """Rise on met2 from a top head to height y, with a via2 centred there."""
        wiring = self.wiring
        x = self.centre(index)
        head = self.top_head(index)
        via_stack(cell, x, head, wiring.head_via, ("via1",))
        cell.paint("met2", Box(x - wiring.riser // 2, head - wiring.riser // 2,
                               x + wiring.riser // 2, y + wiring.riser // 2))
        via_stack(cell, x, y, wiring.track_via, ("via2",))

    def track(self, cell, indices, bottom, right=None):
        """Join the top heads of some bars on a met3 track, out to x = right where given."""
        wiring = self.wiring
        centre = bottom + wiring.track // 2
        for index in indices:
            self.riser(cell, index, centre)
        x1 = min(self.centre(index) for index in indices) - wiring.riser // 2
        x2 = max(self.centre(index) for index in indices) + wiring.riser // 2
        return cell.rect("met3", x1, bottom, max(x2, right or x2), bottom + wiring.track)

    def link_tracks(self, cell):
        """Draw every series link, one track per string; give the tracks and the height used."""
        wiring = self.wiring
        strings = sorted({link[1] for link in links(self.bars)})
        tracks = []
        for level, string in enumerate(strings):
            bottom = self.level(wiring.track_gap + level * (wiring.track + wiring.track_gap))
            for _, owner, left, right in links(self.bars):
                if owner == string:
                    tracks.append(self.track(cell, (left, right), bottom))
        return tracks, len(strings) * (wiring.track + wiring.track_gap)


def transposed(layout):
    """The layout mirrored about the line x = y."""
    cell = Layout(layout.name, layout.kit)
    for layer, box in layout.shapes:
        cell.paint(layer, Box(box.y1, box.x1, box.y2, box.x2))
    return cell


def pin_box(x, top):
    return Box(x - PIN // 2, top - PIN, x + PIN // 2, top)


def check_pins(cell):
    pins = sorted(cell.pins, key=lambda pin: pin.box.x1)
    for pin in pins:
        if pin.box.width < 1000 or pin.box.height < 1000:
            raise GeometryError(f"{cell.name}: pin {pin.net} {pin.box} is under 1 x 1 um")
    for left, right in zip(pins, pins[1:]):
        if right.box.x1 - left.box.x2 < PIN_GAP:
            raise GeometryError(f"{cell.name}: pins {left.net} and {right.net} lie closer "
                                f"than {PIN_GAP} nm")


def resistors_layout(kit, sizing=None):
    """R1, Ra and Rb in one common-centroid row of 5.73 um bars, and the VBG2 divider beside it.

    The divider row is drawn upright and turned onto its side, so that its
    height matches the core row. Every pin is a met3 box on the top edge.
    """
    found = rows(kit, sizing)
    for bars in found.values():
        for name, offset in centroid_offsets(bars).items():
            if offset > CENTROID_TOLERANCE:
                raise GeometryError(f"{name}: centroid {offset:.1f} nm off the row's middle")
    core = Row(kit, found["core"])
    divider = Row(kit, found["divider"])
    core_ends, divider_ends = ends(core.bars), ends(divider.bars)
    shared = sorted(set(core_ends) & set(divider_ends))
    if len(shared) != 1:
        raise GeometryError(f"the two rows share nets {shared}, not one")
    joined = shared[0]
    if len(core_ends[joined]) != 1 or len(divider_ends[joined]) != 1:
        raise GeometryError(f"{joined} must end one string of each row")
    for net, indices in core_ends.items():
        if len(indices) != 1:
            raise GeometryError(f"{net} ends {len(indices)} strings of the core row, not one")
    cell = Layout(NAME, kit)

    # Lay out the core row's tracks and pin row
    core.draw(cell)
    _, used = core.link_tracks(cell)
    join_bottom = core.level(used + CORE_WIRING.track_gap)
    pin_top = join_bottom + CORE_WIRING.track + CORE_WIRING.track_gap + PIN

    # Draw the divider upright, to be turned beside the core with the two rings sharing a side
    dx = core.outer.x2 - RING_WIDTH - divider.outer.y1
    dy = core.outer.y1 - divider.outer.x1
    upright = Layout(NAME, kit)
    divider.draw(upright)
    tracks, used = divider.link_tracks(upright)
    reach = max(box.x2 for box in tracks) + dy
    if reach + kit.rules.met3_spacing > join_bottom:
        raise GeometryError(f"the divider's links reach {reach} nm, over the "
                            f"{joined} track at {join_bottom} nm")

    # Run the divider's open tracks out to the pin row
    wiring = DIVIDER_WIRING
    end = pin_top - dy
    ring_pin = divider.outer.y2 - RING_WIDTH // 2
    open_nets = [joined] + sorted(net for net in divider_ends if net not in (joined, BODY))
    centres = {}
    centre = ring_pin
    for net in open_nets:
        lowest = divider.level(used + wiring.track_gap) + wiring.track // 2
        centre = max(lowest, centre + PIN + PIN_GAP)
        centres[net] = centre
        divider.track(upright, divider_ends[net], centre - wiring.track // 2, right=end)
        upright.rect("met3", end - PIN, centre - PIN // 2, end, centre + PIN // 2)

    # Tie the divider's ring to its VSS pin
    corner = divider.outer.x2 - RING_WIDTH // 2
    via_stack(upright, corner, ring_pin, RING_VIA, ("via1",))
    upright.rect("met2", corner - RING_WIDTH // 2, ring_pin - RING_WIDTH // 2,
                 end - PIN // 2, ring_pin + RING_WIDTH // 2)
    via_stack(upright, end - PIN // 2, ring_pin, PIN_VIA, ("via2",))
    upright.rect("met3", end - PIN, ring_pin - PIN // 2, end, ring_pin + PIN // 2)

    # Turn the divider onto its side
    cell.place(transposed(upright), dx, dy)
    for net, centre in centres.items():
        cell.pin(net, "met3", pin_box(centre + dx, pin_top))
    cell.pin(BODY, "met3", pin_box(ring_pin + dx, pin_top))

    # Join the shared net from the core row over to the divider's track
    index = core_ends[joined][0]
    core.track(cell, (index,), join_bottom, right=centres[joined] + dx + wiring.track // 2)

    # Bring the core row's ends up to the pin row
    for net, (index,) in sorted(core_ends.items()):
        if net in (joined, BODY):
            continue
        core.riser(cell, index, pin_top - PIN // 2)
        cell.pin(net, "met3", cell.paint("met3", pin_box(core.centre(index), pin_top)))

    # Tie the core's ring to its VSS pin
    corner = core.outer.x1 + RING_WIDTH // 2
    top = core.outer.y2 - RING_WIDTH // 2
    via_stack(cell, corner, top, RING_VIA, ("via1",))
    cell.rect("met2", corner - RING_WIDTH // 2, top - RING_WIDTH // 2, corner + RING_WIDTH // 2,
              pin_top - PIN // 2)
    via_stack(cell, corner, pin_top - PIN // 2, PIN_VIA, ("via2",))
    cell.pin(BODY, "met3", cell.paint("met3", pin_box(corner, pin_top)))

    check_pins(cell)
    return cell
