"""Current mirror of equal sg13_hv units in common-centroid order, with end dummies, in a guard ring."""

from dataclasses import dataclass

from ..geometry import Box, name_text, on_nm
from ..primitives import Mos
from ..tech import sg13g2 as tech
from .matched import MatchedRows, Slot

# Two groups of odd count cannot share a centroid in one row.
CENTROID_RULE = "common centroid in one row allows at most one group of odd count"


def interleave(counts: list) -> list:
    """Group indices spread evenly along a line, each group at its own even spacing."""
    places = [((index + 0.5) / count, group) for group, count in enumerate(counts) for index in range(count)]
    return [group for _, group in sorted(places)]


def centroid_order(counts: list) -> list:
    """A row that reads the same from both ends, the odd group (if any) in the middle."""
    odd = [group for group, count in enumerate(counts) if count % 2]
    half = interleave([count // 2 for count in counts])
    return half + odd + list(reversed(half))


@dataclass(frozen=True)
class Mirror(MatchedRows):
    unit: Mos
    ratio: tuple
    rows: int = 1
    dummies: int = 1
    ring_width: float = 0.30

    def __post_init__(self):
        ratio = self.ratio
        if (not isinstance(ratio, (tuple, list)) or len(ratio) < 2
                or any(not isinstance(count, int) or isinstance(count, bool) or count < 1 for count in ratio)):
            raise ValueError(f"ratio: {ratio!r} is not a list of at least two whole unit counts of 1 or more")
        object.__setattr__(self, "ratio", tuple(ratio))
        if self.rows not in (1, 2):
            raise ValueError(f"rows: {self.rows!r} is neither 1 nor 2")
        odd = [count for count in self.ratio if count % 2]
        if self.rows == 1 and len(odd) > 1:
            raise ValueError(f"ratio: {self.ratio} has {len(odd)} groups of odd count, and a {CENTROID_RULE}; "
                             f"use rows=2")
        if not isinstance(self.unit, Mos):
            raise ValueError(f"unit: {self.unit!r} is not a Mos")
        object.__setattr__(self, "ring_width", on_nm(self.ring_width))
        self._validate_common()

    @property
    def name(self) -> str:
        ratio = "x".join(str(count) for count in self.ratio)
        return (f"mirror_{self.unit.name}_{ratio}_rows{self.rows}_dummies{self.dummies}"
                f"_ring_w{name_text(self.ring_width)}")

    @property
    def outputs(self) -> tuple:
        return tuple(f"out{index}" for index in range(1, len(self.ratio)))

    @property
    def ports(self) -> tuple:
        return ("in",) + self.outputs + ("s", "b")

    def _slot(self, group: int, orientation: str) -> Slot:
        drain = "in" if group == 0 else self.outputs[group - 1]
        return Slot(drain, {"d": drain, "g": "in", "s": "s", "b": "b"}, orientation)

    def layout_rows(self) -> list:
        if self.rows == 1:
            order = centroid_order(list(self.ratio))
        else:
            order = interleave(list(self.ratio))
        rows = []
        for row_index in range(self.rows):
            orientation = ("R0", "R180")[row_index]
            dummy = [Slot("dummy", dict.fromkeys("dgsb", "b"), orientation)] * self.dummies
            # The second row is the point image of the first, so its order reads backwards.
            groups = order if row_index == 0 else list(reversed(order))
            rows.append(dummy + [self._slot(group, orientation) for group in groups] + dummy)
        return rows

    def _extra_shapes(self) -> list:
        return self._diode_bridges()

    def _diode_bridges(self) -> list:
        """Metal1 from the gate strap of every input unit down to its first drain strip."""
        unit = self.unit
        strap = unit._gate_heads()[0][1]
        strip = unit._strip(1)
        bridge = [Box(strip.left, strip.top - 5, strip.right, strap.top),
                  Box(min(strap.left, strip.left), strap.bottom, max(strap.right, strip.right), strap.top)]
        shapes = []
        for _, slot, instance in self._plan["instances"]:
            if slot.group == "in":
                shapes += [(tech.METAL1, instance.place(box)) for box in bridge]
        return shapes
