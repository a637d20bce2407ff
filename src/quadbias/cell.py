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


@dataclass(frozen=True)
class Pin:
    port: str
    layer: Layer
    box: Box


@dataclass(frozen=True)
class Instance:
    """A child cell placed at an offset, with its ports tied to nets of the parent."""

    name: str
    cell: object
    x: int
    y: int
    nets: dict = field(default_factory=dict)

    def net_of(self, port: str) -> str:
        return self.nets.get(port, port)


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
