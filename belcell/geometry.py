# Cell geometry in nm

from dataclasses import dataclass, field


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise GeometryError(f"empty box {self}")

    @classmethod
    def around(cls, x, y, width, height=None):
        height = width if height is None else height
        return cls(x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def flipped(self):
        """Mirrored about the x axis."""
        return Box(self.x1, -self.y2, self.x2, -self.y1)

    def shrunk(self, inset):
        return Box(self.x1 + inset, self.y1 + inset, self.x2 - inset, self.y2 - inset)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def centre(self):
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)


@dataclass
class Port:
    name: str
    layer: str
    box: Box
    index: int


@dataclass(frozen=True)
class Pin:
    """A place where a block's net can be reached from the level above."""

    net: str
    layer: str
    box: Box


@dataclass
class Layout:
    """A flat cell in nm, painted by kit layer names.

    Ports are labelled in the written cell. Pins are not drawn; they tell the
    level that places this layout where each net can be joined.
    """

    name: str
    kit: object
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    def rect(self, layer, x1, y1, x2, y2):
        box = Box(int(x1), int(y1), int(x2), int(y2))
        return self.paint(layer, box)

    def paint(self, layer, box):
        if layer not in self.kit.magic_layers:
            raise GeometryError(f"{self.name}: no layer {layer!r} in kit {self.kit.name}")
        for value in (box.x1, box.y1, box.x2, box.y2):
            if not self.kit.on_grid(value):
                raise GeometryError(f"{self.name}: {layer} {box} is off the {self.kit.grid_nm} nm grid")
        self.shapes.append((layer, box))
        return box

    def port(self, name, layer, box):
        if any(port.name == name for port in self.ports):
            raise GeometryError(f"{self.name}: port {name} given twice")
        self.ports.append(Port(name, layer, box, len(self.ports) + 1))

    def pin(self, net, layer, box):
        if layer not in self.kit.magic_layers:
            raise GeometryError(f"{self.name}: no layer {layer!r} for pin {net}")
        self.pins.append(Pin(net, layer, box))
        return box

    def pins_of(self, net):
        return [pin for pin in self.pins if pin.net == net]

    def place(self, other, dx=0, dy=0, nets=None, flip=False):
        """Copy another layout's shapes moved by (dx, dy), and keep its ports and pins as pins.

        nets renames the other layout's port and pin names to nets of this one.
        flip mirrors the other layout about the x axis before the move.
        """
        nets = nets or {}
        for value in (dx, dy):
            if not self.kit.on_grid(value):
                raise GeometryError(f"{self.name}: {other.name} moved off the grid by {value} nm")

        def moved(box):
            return (box.flipped() if flip else box).moved(dx, dy)

        for layer, box in other.shapes:
            self.shapes.append((layer, moved(box)))
        placed = [Pin(nets.get(port.name, port.name), port.layer, moved(port.box))
                  for port in other.ports]
        placed += [Pin(nets.get(pin.net, pin.net), pin.layer, moved(pin.box))
                   for pin in other.pins]
        self.pins.extend(placed)
        return placed

    def order_ports(self, names):
        """Number the ports in the order that the schematic gives them."""
        if sorted(names) != sorted(port.name for port in self.ports):
            raise GeometryError(f"{self.name}: ports {list(names)} differ from the drawn ones")
        self.ports.sort(key=lambda port: list(names).index(port.name))
        for index, port in enumerate(self.ports, start=1):
            port.index = index

    def bbox(self):
        if not self.shapes:
            raise GeometryError(f"{self.name}: nothing drawn")
        boxes = [box for _, box in self.shapes]
        return Box(min(b.x1 for b in boxes), min(b.y1 for b in boxes),
                   max(b.x2 for b in boxes), max(b.y2 for b in boxes))


def ring_sides(outer, width):
    """Split a closed ring into four boxes: bottom and top run the full width, the sides fit between."""
    return [
        Box(outer.x1, outer.y1, outer.x2, outer.y1 + width),
        Box(outer.x1, outer.y2 - width, outer.x2, outer.y2),
        Box(outer.x1, outer.y1 + width, outer.x1 + width, outer.y2 - width),
        Box(outer.x2 - width, outer.y1 + width, outer.x2, outer.y2 - width),
    ]


def ring(cell, layer, outer, width):
    return [cell.paint(layer, side) for side in ring_sides(outer, width)]


def contact_strip(cell, layers, side, width, contact):
    """Centre a strip of contacts along one side of a ring, stopping short of the corners."""
    inset = (width - contact) // 2
    strip = side.shrunk(inset)
    if side.width > side.height:
        strip = Box(strip.x1 + width, strip.y1, strip.x2 - width, strip.y2)
    for layer in layers:
        cell.paint(layer, strip)
    return strip


def tap_ring(cell, outer, width, tap, contact, metals):
    """Paint a contacted tap ring with its metals; mcon joins li to met1 where met1 is drawn."""
    contacts = (contact, "mcon") if "met1" in metals else (contact,)
    sides = ring_sides(outer, width)
    for side in sides:
        for layer in (tap, *metals):
            cell.paint(layer, side)
        contact_strip(cell, contacts, side, width, cell.kit.rules.licon)
    return sides


def via_stack(cell, x, y, size, vias):
    """Paint one square via box of each layer centred on (x, y)."""
    box = Box.around(x, y, size)
    for via in vias:
        cell.paint(via, box)
    return box
