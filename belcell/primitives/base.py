# Primitive shape and size declarations

from abc import ABC, abstractmethod
from dataclasses import dataclass, field


def microns(nm):
    """A length in nm as SPICE writes it in um."""
    return f"{nm / 1000:g}"


class Primitive(ABC):
    """A drawn cell with its name, ports, layout and schematic."""

    ports = ()

    def __init__(self, name):
        self.name = name

    @abstractmethod
    def layout(self, kit):
        """Return the cell as a belcell.geometry.Layout."""

    @abstractmethod
    def schematic(self, kit):
        """Return the cell's SPICE subcircuit, written apart from the layout."""


@dataclass(frozen=True)
class Size:
    """One built size of a primitive, with the currents its bench drives it at."""

    name: str
    primitive: type
    params: dict = field(default_factory=dict)
    currents: tuple = ()
    signoff: bool = False

    def make(self):
        return self.primitive(self.name, **self.params)
