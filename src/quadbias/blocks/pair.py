"""Two equal sg13_hv devices mirror-symmetric about one vertical axis, with end dummies, in a guard ring."""

from dataclasses import dataclass

from ..geometry import name_text, on_nm
from ..primitives import Mos
from .matched import MatchedRows, Slot

ARRANGEMENTS = ("side", "interdigitated")


@dataclass(frozen=True)
class Pair(MatchedRows):
    unit: Mos
    arrangement: str = "side"
    common_source: bool = True
    dummies: int = 1
    ring_width: float = 0.30

    def __post_init__(self):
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
        sources = ("s",) if self.common_source else ("s1", "s2")
        return ("d1", "g1", "d2", "g2") + sources + ("b",)

    def _device(self, index: int, orientation: str) -> Slot:
        source = "s" if self.common_source else f"s{index}"
        nets = {"d": f"d{index}", "g": f"g{index}", "s": source, "b": "b"}
        return Slot(f"device{index}", nets, orientation)

    def layout_rows(self) -> list:
        left = [Slot("dummy", dict.fromkeys("dgsb", "b"), "R0")] * self.dummies
        right = [Slot("dummy", dict.fromkeys("dgsb", "b"), "MY")] * self.dummies
        if self.arrangement == "side":
            middle = [self._device(1, "R0"), self._device(2, "MY")]
        else:
            middle = [self._device(1, "R0"), self._device(2, "R0"), self._device(2, "MY"), self._device(1, "MY")]
        return [left + middle + right]
