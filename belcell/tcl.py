# Magic Tcl writer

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

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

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
    direction: str = "inout"


@dataclass
class Layout:
    """A flat cell in nanometres, painted by kit layer names."""

    name: str
    kit: object
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)

    def rect(self, layer, x1, y1, x2, y2):
        box = Box(int(x1), int(y1), int(x2), int(y2))
        if layer not in self.kit.magic_layers:
            raise GeometryError(f"{self.name}: no layer {layer!r} in kit {self.kit.name}")
        for value in (box.x1, box.y1, box.x2, box.y2):
            if not self.kit.on_grid(value):
                raise GeometryError(f"{self.name}: {layer} {box} is off the {self.kit.grid_nm} nm grid")
        self.shapes.append((layer, box))
        return box

    def ring(self, layer, outer, width):
        """Paint a closed rectangular ring of the given width inside an outer box."""
        x1, y1, x2, y2 = outer.x1, outer.y1, outer.x2, outer.y2
        return [
            self.rect(layer, x1, y1, x2, y1 + width),
            self.rect(layer, x1, y2 - width, x2, y2),
            self.rect(layer, x1, y1, x1 + width, y2),
            self.rect(layer, x2 - width, y1, x2, y2),
        ]

    def port(self, name, layer, box, direction="inout"):
        if any(port.name == name for port in self.ports):
            raise GeometryError(f"{self.name}: port {name} given twice")
        self.ports.append(Port(name, layer, box, len(self.ports) + 1, direction))

    def order_ports(self, names):
        """Number the ports in the order that the schematic gives them."""
        if sorted(names) != sorted(port.name for port in self.ports):
            raise GeometryError(f"{self.name}: ports {names} differ from the drawn ones")
        self.ports.sort(key=lambda port: names.index(port.name))
        for index, port in enumerate(self.ports, start=1):
            port.index = index

    def bbox(self):
        if not self.shapes:
            raise GeometryError(f"{self.name}: nothing drawn")
        boxes = [box for _, box in self.shapes]
        return Box(min(b.x1 for b in boxes), min(b.y1 for b in boxes),
                   max(b.x2 for b in boxes), max(b.y2 for b in boxes))

    def tcl(self, gds_path, mag_dir, lef_path=None):
        """Return a Magic script that paints the cell and writes its views."""
        grid = self.kit.grid_nm
        magic = self.kit.magic_layers

        def values(box):
            return f"{box.x1 // grid} {box.y1 // grid} {box.x2 // grid} {box.y2 // grid}"

        lines = [
            f"# {self.name}, written by belcell",
            "drc off",
            "snap internal",
            f"cellname rename (UNNAMED) {self.name}",
            f"load {self.name}",
            "select top cell",
            "edit",
        ]

        # paint in the order drawn so that later wells replace earlier ones
        for layer, box in self.shapes:
            lines.append(f"box values {values(box)}")
            lines.append(f"paint {magic[layer]}")

        # label ports on metal
        for port in self.ports:
            lines.append(f"box values {values(port.box)}")
            lines.append(f"label {port.name} c {magic[port.layer]}")
            lines.append(f"port make {port.index}")
            lines.append(f"port {port.name} class {port.direction}")
            lines.append(f"port {port.name} use signal")

        lines += [
            "select top cell",
            f"cd {mag_dir}",
            f"save {self.name}",
            f"gds write {gds_path}",
        ]
        if lef_path:
            lines.append(f"lef write {lef_path}")
        return "\n".join(lines) + "\n"
