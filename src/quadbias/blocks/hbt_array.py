"""An array of kit npn units in rows, its terminal groups in common-centroid order, with end dummies in a ptap ring."""

from dataclasses import dataclass

from ..geometry import name_text, on_nm
from ..primitives import NpnUnit
from ..tech import sg13g2 as tech
from .matched import MatchedRows, Slot
from .mirror import interleave, one_row_order


@dataclass(frozen=True)
class HbtArray(MatchedRows):
    model: str = "npn13G2"
    nx: int = 1
    counts: tuple = (1,)
    rows: int = 1
    dummies: int = 1
    ring_width: float = 0.30

    def __post_init__(self):
        counts = self.counts
        if (not isinstance(counts, (tuple, list)) or not counts
                or any(not isinstance(count, int) or isinstance(count, bool) or count < 1 for count in counts)):
            raise ValueError(f"counts: {counts!r} is not a list of whole unit counts of 1 or more")
        object.__setattr__(self, "counts", tuple(counts))
        if not isinstance(self.rows, int) or isinstance(self.rows, bool) or self.rows < 1:
            raise ValueError(f"rows: {self.rows!r} is not a whole number of at least 1")
        uneven = [count for count in self.counts if count % self.rows]
        if uneven:
            raise ValueError(f"counts: {self.counts} do not share out evenly over {self.rows} rows")
        if self.rows % 2:
            per_row = [count // self.rows for count in self.counts]
            try:
                one_row_order(per_row)
            except ValueError as reason:
                shares = "" if self.rows == 1 else f" leave {tuple(per_row)} in each of {self.rows} rows, which"
                raise ValueError(f"counts: {self.counts}{shares} have no common centroid in one row, since {reason}; "
                                 f"use an even number of rows") from None
        object.__setattr__(self, "ring_width", on_nm(self.ring_width))
        self._validate_common()

    @property
    def unit(self) -> NpnUnit:
        return NpnUnit(self.model, self.nx)

    @property
    def name(self) -> str:
        counts = "x".join(str(count) for count in self.counts)
        return (f"hbt_{self.model.lower()}_nx{self.nx}_{counts}_rows{self.rows}_dummies{self.dummies}"
                f"_ring_w{name_text(self.ring_width)}")

    def _nets(self, group: int) -> dict:
        if len(self.counts) == 1:
            return {"c": "c", "b": "b", "e": "e", "sub": "sub"}
        return {"c": f"c{group + 1}", "b": "b", "e": f"e{group + 1}", "sub": "sub"}

    @property
    def ports(self) -> tuple:
        if len(self.counts) == 1:
            return ("c", "b", "e", "sub")
        groups = tuple(net for group in range(len(self.counts)) for net in (f"c{group + 1}", f"e{group + 1}"))
        return groups + ("b", "sub")

    def layout_rows(self) -> list:
        per_row = [count // self.rows for count in self.counts]
        odd = [count for count in per_row if count % 2]
        dummy = [Slot("dummy", dict.fromkeys(("c", "b", "e", "sub"), "sub"), "R0")] * self.dummies
        rows = []
        for row_index in range(self.rows):
            if len(odd) > 1 and self.rows % 2 == 0:
                # Rows in pairs, the second reading the first backwards, share each group's centroid.
                order = interleave(per_row)
                if row_index % 2:
                    order = list(reversed(order))
            else:
                order = one_row_order(per_row)
            rows.append(dummy + [Slot(f"group{group}", self._nets(group), "R0") for group in order] + dummy)
        return rows

    def strap_segments(self, net: str) -> list:
        """(layer name, length in um, width in um) of every wire that this block draws on the net."""
        segments = []
        for layer, box, wire_net in self._wires():
            if wire_net == net and layer in (tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4):
                length, width = max(box.width, box.height), min(box.width, box.height)
                segments.append((layer.name, length / 1000, width / 1000))
        return segments


def strap_resistance(segments: list) -> float:
    """Resistance in ohm of wire segments in series, from the metals' sheet resistance."""
    return sum(tech.SHEET_RESISTANCE[layer] * length / width for layer, length, width in segments)
