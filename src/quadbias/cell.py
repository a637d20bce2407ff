"""What every cell description offers the view writers.

A primitive lists its kit devices and its own shapes. A block lists child
instances, placed and connected, and the shapes of its own routing. The
writers in `quadbias.views` use nothing else, so a block's netlist and its
layout are built from the same list of children.
"""

from dataclasses import dataclass, field

from .geometry import Box
from .tech.sg13g2 import Layer


@dataclass(frozen=True)
class Device:
    """One kit device in a subcircuit."""

    name: str
    terminals: tuple
    model: str
    parameters: tuple = ()
    # read by the kit's LVS from the CDL view, and unknown to the SPICE model
    cdl_parameters: tuple = ()


@dataclass(frozen=True)
class Pin:
    port: str
    layer: Layer
    box: Box


# Orientations of a placed child: as drawn, mirrored about its y axis, or turned half round.
ORIENTATIONS = ("R0", "MY", "R180")


@dataclass(frozen=True)
class Instance:
    """A child cell placed at an offset, with its ports tied to nets of the parent.

    The child's own origin lands on (x, y), and its coordinates are first
    mirrored or turned about that origin as the orientation says.
    """

    name: str
    cell: object
    x: int
    y: int
    nets: dict = field(default_factory=dict)
    orientation: str = "R0"

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise ValueError(f"orientation: {self.orientation!r} is not one of {', '.join(ORIENTATIONS)}")

    def net_of(self, port: str) -> str:
        return self.nets.get(port, port)

    def place(self, box: Box) -> Box:
        """A box of the child in the parent's coordinates."""
        if self.orientation == "R0":
            return box.moved(self.x, self.y)
        if self.orientation == "MY":
            return Box(self.x - box.right, self.y + box.bottom, self.x - box.left, self.y + box.top)
        return Box(self.x - box.right, self.y - box.top, self.x - box.left, self.y - box.bottom)


class Cell:
    """Base of every description; subclasses are frozen dataclasses."""

    kit = "ihp-sg13g2"

    @property
    def name(self) -> str:
        raise NotImplementedError

    @property
    def ports(self) -> tuple:
        raise NotImplementedError

    def devices(self) -> list:
        return []

    def instances(self) -> list:
        return []

    def shapes(self) -> list:
        """(layer, box) pairs drawn in this cell itself, children excluded."""
        return []

    def pins(self) -> list:
        return []
