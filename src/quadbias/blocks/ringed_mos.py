"""One sg13_hv MOS inside the guard ring that ties its body."""

from dataclasses import dataclass

from ..cell import Cell, Instance, Pin
from ..geometry import Box, name_text, on_nm, to_nm, um_text
from ..primitives import GuardRing, Mos
from ..primitives.mos import LATCH_UP_RULE
from ..tech.sg13g2 import rule

RING_KIND = {"nmos": "ptap", "pmos": "ntap"}


def _deepest(low: int, high: int, wall_low: int, wall_high: int) -> int:
    """Greatest distance to the nearer wall of any point from low to high, in one axis."""
    middle = (wall_low + wall_high) // 2
    point = min(max(middle, low), high)
    return min(point - wall_low, wall_high - point)


@dataclass(frozen=True)
class RingedMos(Cell):
    device: Mos
    ring_width: float = 0.30

    def __post_init__(self):
        if not isinstance(self.device, Mos):
            raise ValueError(f"device: {self.device!r} is not a Mos")
        self.ring()
        object.__setattr__(self, "ring_width", on_nm(self.ring_width))
        self._validate_tie_distance()

    def _validate_tie_distance(self):
        """Refuse a device whose Activ reaches further from the ring than the latch-up distance."""
        rule_name = LATCH_UP_RULE[self.device.kind]
        activ, opening = self.device.activ, self.opening
        farthest = min(_deepest(activ.left, activ.right, opening.left, opening.right),
                       _deepest(activ.bottom, activ.top, opening.bottom, opening.top))
        if farthest > to_nm(rule(rule_name)):
            raise ValueError(f"device: the middle of {self.device.name}'s Activ lies {um_text(farthest)} um from "
                             f"the guard ring, over {rule(rule_name)} um ({rule_name})")

    @property
    def name(self) -> str:
        return f"{self.device.name}_ring_w{name_text(self.ring_width)}"

    @property
    def ports(self) -> tuple:
        return ("d", "g", "s", "b")

    @property
    def opening(self) -> Box:
        """The box inside the ring, with M1.e from the device's Metal1, since a ring may be wider than 0.3 um."""
        return self.device.tap_keep_out(to_nm(rule("M1.e")))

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
