# Reference pair layout

from dataclasses import dataclass

from belcell.geometry import Box, GeometryError, Layout, tap_ring
from belcell.blocks import refpair
from belcell.blocks.base import Block

# Compensation capacitor
MIM_SHEET_EDGE = 1250
MIM_SHEET_FOOT = 5000
MIM_CONTACT_INSET = 200
MIM_RING_GAP = 1000
MIM_TAP_WIDTH = 600
MIM_PIN = 2000

# Routing on met4 (drops from the pins) and met5 (channel tracks)
DROP_WIDTH = 600
PAD_VIA3 = 400
VIA4 = 1180
PAD_MET5 = 1600
TRACK_WIDTH = 1600
WIDE_TRACK = 3200
TRACK_GAP = 1600
CHANNEL_MARGIN = 3000
PART_GAP = 6000
WIDE_NETS = ("VDD", "VSS")
PORT_LENGTH = 4000

# Spacing by layer for the own conflict check, in nm
SPACING = {"met4": 300, "met5": 1600, "via3": 200, "via4": 800}


class RouteError(GeometryError):
    pass


def mim_layout(kit, width_um=None, length_um=None):
    """CC as one cap_mim_m3_1 over a VSS met3 sheet; the met4 plate is O1."""
    rules = kit.rules
    size = refpair.COMPENSATION
    width = int(round((width_um or size["w"]) * 1000))
    length = int(round((length_um or size["l"]) * 1000))
    cell = Layout("refpair_cc", kit)

    # Lay the bottom plate and the capacitor
    plate = Box(0, 0, width, length)
    edge = MIM_SHEET_EDGE
    sheet = Box(-edge, -MIM_SHEET_FOOT, width + edge, length + edge)
    cell.paint("met3", sheet)
    cell.paint("mim", plate)
    cell.paint("mim_contact", plate.shrunk(MIM_CONTACT_INSET))
    cell.paint("met4", plate)
    if MIM_CONTACT_INSET < rules.mim_contact_enclosure:
        raise GeometryError("mimcc sits closer to the capm edge than capm.4 allows")

    # Ring the sheet with a p-tap on VSS
    outer = sheet.shrunk(-(MIM_RING_GAP + MIM_TAP_WIDTH))
    tap_ring(cell, outer, MIM_TAP_WIDTH, "ptap", "ptap_contact", metals=("li", "met1"))

    # Pin the plate on its bottom edge and the sheet on its foot, clear of the plate
    middle = width // 2
    cell.pin("O1", "met4", Box(middle - MIM_PIN // 2, 0, middle + MIM_PIN // 2, MIM_PIN))
    foot = (sheet.y1 + 500, sheet.y1 + 500 + MIM_PIN)
    for x in (0, width - MIM_PIN):
        cell.pin("VSS", "met3", Box(x, foot[0], x + MIM_PIN, foot[1]))
    return cell


@dataclass(frozen=True)
class Drop:
    """A met4 run from one pin to its net's track."""

    net: str
    x: int
    pin: Box
    layer: str


def pin_centre(box):
    return (box.x1 + box.x2) // 2 // 5 * 5, (box.y1 + box.y2) // 2 // 5 * 5


def track_widths(nets):
    return {net: WIDE_TRACK if net in WIDE_NETS else TRACK_WIDTH for net in nets}


def plan_tracks(nets, bottom):
    """Stack one met5 track for each net from y = bottom up, in the order given."""
    widths = track_widths(nets)
    tracks = {}
    y = bottom
    for net in nets:
        tracks[net] = Box(0, y, 1, y + widths[net])
        y += widths[net] + TRACK_GAP
    return tracks, y - TRACK_GAP


def route_channel(cell, pins, tracks, left, right):
    """Join every pin to its net's met5 track with a met4 drop, via3 onto the pin and via4 onto the track.

    pins maps a net to its pins (Pin objects); tracks maps a net to a box whose
    y span is the track. Returns the drawn shapes by net for the conflict check.
    """
    drawn = {}
    for net, net_pins in pins.items():
        if net not in tracks:
            raise RouteError(f"net {net} has pins but no track")
        track = tracks[net]
        xs = []
        for pin in net_pins:
            x, y = pin_centre(pin.box)
            xs.append(x)
            shapes = drawn.setdefault(net, [])
            middle = (track.y1 + track.y2) // 2
            low, high = sorted((y, middle))
            shapes.append(("met4", Box(x - DROP_WIDTH // 2, low - VIA4 // 2, x + DROP_WIDTH // 2,
                                       high + VIA4 // 2)))
            if pin.layer == "met3":
                shapes.append(("via3", Box.around(x, y, PAD_VIA3)))
                shapes.append(("met4", Box.around(x, y, VIA4)))
            elif pin.layer != "met4":
                raise RouteError(f"pin of {net} on {pin.layer}; the channel takes met3 or met4 pins")
            shapes.append(("via4", Box.around(x, middle, VIA4)))
            shapes.append(("met5", Box.around(x, middle, max(PAD_MET5, track.height))))
        x1 = min(min(xs) - PAD_MET5, left)
        x2 = max(xs) + PAD_MET5
        if net in WIDE_NETS and right is not None:
            x2 = max(x2, right)
        drawn[net].append(("met5", Box(x1, track.y1, x2, track.y2)))
    for net, shapes in drawn.items():
        for layer, box in shapes:
            cell.paint(layer, box)
    return drawn


def conflicts(drawn):
    """Pairs of shapes of different nets on one layer closer than that layer's spacing."""
    found = []
    items = [(net, layer, box) for net, shapes in drawn.items() for layer, box in shapes]
    for i, (net, layer, box) in enumerate(items):
        gap = SPACING.get(layer)
        if gap is None:
            continue
        grown = box.shrunk(-gap)
        for other_net, other_layer, other in items[i + 1:]:
            if other_net == net or other_layer != layer:
                continue
            if grown.x1 < other.x2 and other.x1 < grown.x2 and grown.y1 < other.y2 and other.y1 < grown.y2:
                found.append((net, other_net, layer, box, other))
    return found


def pins_on_top(part):
    """True when the part's pins sit in the upper half of its box."""
    box = part.bbox()
    ys = [(pin.box.y1 + pin.box.y2) / 2 for pin in part.pins]
    if not ys:
        raise RouteError(f"{part.name} has no pins")
    return sum(ys) / len(ys) > (box.y1 + box.y2) / 2


def snap(value, grid=5):
    return int(value) // grid * grid


def assemble(kit, below, above, nets_order, name=refpair.NAME, shift=None):
    """Place the parts below and above a met5 channel and route every pin into it.

    below and above are lists of Layouts, left to right, whose pins face the
    channel (a part with its pins on the far side is flipped). shift moves the
    upper tier in x; None picks the first shift from 0 in 500 nm steps that
    leaves no conflict.
    """
    cell = Layout(name, kit)
    tracks, placed_below = None, []

    # Lay the lower tier on y = 0, pins up
    x = 0
    top = 0
    for part in below:
        flip = not pins_on_top(part)
        box = part.bbox().flipped() if flip else part.bbox()
        dx, dy = snap(x - box.x1), snap(-box.y1)
        placed_below.append((part, dx, dy, flip))
        x += box.width + PART_GAP
        top = max(top, box.height)
    width_below = x - PART_GAP

    # Stack the tracks over the lower tier
    used = [net for net in nets_order
            if any(pin.net == net for part in below + above for pin in part.pins)]
    unknown = sorted({pin.net for part in below + above for pin in part.pins} - set(nets_order))
    if unknown:
        raise RouteError(f"pins of nets with no place in the channel: {unknown}")
    tracks, channel_top = plan_tracks(used, snap(top + CHANNEL_MARGIN))
    base = snap(channel_top + CHANNEL_MARGIN)

    def upper(offset):
        placements, x = [], offset
        for part in above:
            flip = pins_on_top(part)
            box = part.bbox().flipped() if flip else part.bbox()
            placements.append((part, snap(x - box.x1), snap(base - box.y1), flip))
            x += box.width + PART_GAP
        return placements, x - PART_GAP

    def pins_of(placements):
        found = {}
        for part, dx, dy, flip in placements:
            for pin in part.pins:
                box = (pin.box.flipped() if flip else pin.box).moved(dx, dy)
                found.setdefault(pin.net, []).append(type(pin)(pin.net, pin.layer, box))
        return found

    def trial(offset):
        placements, right = upper(offset)
        pins = pins_of(placed_below + placements)
        scratch = Layout(name, kit)
        drawn = route_channel(scratch, pins, tracks, 0, max(right, width_below))
        return placements, pins, right, conflicts(drawn)

    offsets = [shift] if shift is not None else range(0, 40001, 500)
    for offset in offsets:
        placements, pins, right, found = trial(offset)
        if not found:
            break
    else:
        first = found[0]
        raise RouteError(f"{len(found)} routing conflicts at every shift tried, first {first[:3]}")

    for part, dx, dy, flip in placed_below + placements:
        cell.place(part, dx, dy, flip=flip)
    cell.pins = []
    route_channel(cell, pins, tracks, 0, max(right, width_below))
    return cell, tracks


# Channel order from the bottom: the lower tier's nets first, supplies at the edges
NETS = ("VSS", "E2", "EA", "EB", "VBG2", "Y", "N2", "E1", "VBG1", "O1", "T", "K", "pcas",
        "pbias", "VDD")


def refpair_layout(kit, sizing=None, shift=None):
    """The whole reference pair: PNPs and resistors below the channel, MOS parts and CC above."""
    from belcell.blocks.refpair_mos import amplifier_layout, bank_layout
    from belcell.blocks.refpair_pnp import pnp_layout
    from belcell.blocks.refpair_resistors import resistors_layout

    sizing = sizing or refpair.Sizing.load()
    below = [resistors_layout(kit, sizing), pnp_layout(kit, sizing)]
    above = [amplifier_layout(kit), mim_layout(kit), bank_layout(kit)]
    cell, tracks = assemble(kit, below, above, NETS, shift=shift)

    # Label the ports on their tracks at the left end
    for net in refpair.PORTS:
        track = tracks[net]
        cell.port(net, "met5", Box(0, track.y1, PORT_LENGTH, track.y2))
    cell.order_ports(refpair.PORTS)
    return cell


# The reference pair is declared here, where its layout joins its schematic and benches
BLOCK = Block(name=refpair.NAME, ports=refpair.PORTS, schematic=refpair.schematic,
              layout=refpair_layout, benches=refpair.BENCHES)
