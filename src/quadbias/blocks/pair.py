"""Two equal devices mirror-symmetric about one vertical axis, with end dummies, in a guard ring."""

from dataclasses import dataclass

from ..geometry import name_text, on_nm
from .matched import MatchedRows, Slot, unit_kind

ARRANGEMENTS = ("side", "interdigitated")

# The unit's drain, gate and source, or collector, base and emitter
TERMINALS = {"mos": ("d", "g", "s"), "npn": ("c", "b", "e")}


@dataclass(frozen=True)
class Pair(MatchedRows):
    unit: object
    arrangement: str = "side"
    common_source: bool = True
    dummies: int = 1
    ring_width: float = 0.30

    def __post_init__(self):
        unit_kind(self.unit)
        if self.arrangement not in ARRANGEMENTS:
            raise ValueError(f"arrangement: {self.arrangement!r} is not one of {', '.join(ARRANGEMENTS)}")
        if not isinstance(self.common_source, bool):
            raise ValueError(f"common_source: {self.common_source!r} is neither True nor False")
        object.__setattr__(self, "ring_width", on_nm(self.ring_width))
        self._validate_common()

    @property
    def name(self) -> str:
        sources = "common" if self.common_source else "split"
        return (f"pair_{self.unit.name}_{self.arrangement}_{sources}_dummies{self.dummies}"
                f"_ring_w{name_text(self.ring_width)}")

    @property
    def ports(self) -> tuple:
        drain, gate, source = TERMINALS[unit_kind(self.unit)]
        sources = (source,) if self.common_source else (f"{source}1", f"{source}2")
        return (f"{drain}1", f"{gate}1", f"{drain}2", f"{gate}2") + sources + (self.body_net,)

    def _device(self, index: int, orientation: str) -> Slot:
        drain, gate, source = TERMINALS[unit_kind(self.unit)]
        nets = {drain: f"{drain}{index}", gate: f"{gate}{index}",
                source: source if self.common_source else f"{source}{index}", self.body_net: self.body_net}
        return Slot(f"device{index}", nets, orientation)

    def _dummy(self, orientation: str) -> Slot:
        return Slot("dummy", dict.fromkeys(self.unit.ports, self.body_net), orientation)

    def layout_rows(self) -> list:
        left = [self._dummy("R0")] * self.dummies
        right = [self._dummy("MY")] * self.dummies
        if self.arrangement == "side":
            middle = [self._device(1, "R0"), self._device(2, "MY")]
        else:
            middle = [self._device(1, "R0"), self._device(2, "R0"), self._device(2, "MY"), self._device(1, "MY")]
        return [left + middle + right]
