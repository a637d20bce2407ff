"""One sg13_hv MOS inside the guard ring that ties its body."""

from dataclasses import dataclass

from ..cell import Cell, Instance, Pin
from ..geometry import Box, to_nm, um_text
from ..primitives import GuardRing, Mos
from ..tech.sg13g2 import rule

RING_KIND = {"nmos": "ptap", "pmos": "ntap"}


@dataclass(frozen=True)
class RingedMos(Cell):
    device: Mos
    ring_width: float = 0.30

    def __post_init__(self):
        if not isinstance(self.device, Mos):
            raise ValueError(f"device: {self.device!r} is not a Mos")
        self.ring()

    @property
    def name(self) -> str:
        return f"{self.device.name}_ring"

    @property
    def ports(self) -> tuple:
        return ("d", "g", "s", "b")

    @property
    def opening(self) -> Box:
        """The box inside the ring, clear of the device's ThickGateOx (TGO.b), Metal1 (M1.b) and GatPoly (Gat.d)."""
        clearance = max(to_nm(rule("TGO.b")), to_nm(rule("M1.b")), to_nm(rule("Gat.d")))
        return self.device.keep_out().grown(clearance)

    def ring(self) -> GuardRing:
        box = self.opening
        return GuardRing(float(um_text(box.width)), float(um_text(box.height)),
                         RING_KIND[self.device.kind], self.ring_width, self.device.kit)

    def instances(self) -> list:
        box = self.opening
        return [Instance("device", self.device, 0, 0),
                Instance("ring", self.ring(), box.left, box.bottom, {"tap": "b"})]

    def pins(self) -> list:
        pins = []
        for instance in self.instances():
            for pin in instance.cell.pins():
                pins.append(Pin(instance.net_of(pin.port), pin.layer, pin.box.moved(instance.x, instance.y)))
        return pins
