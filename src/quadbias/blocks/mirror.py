"""Current mirror of equal sg13_hv units in common-centroid order, with end dummies, in a guard ring."""

from dataclasses import dataclass
from itertools import accumulate

from ..geometry import Box, name_text, on_nm
from ..primitives import Mos
from ..tech import sg13g2 as tech
from .matched import MatchedRows, Slot

# Why a row holds no order in which every group's centroid is the row's middle
EVEN_ROW_RULE = "a group of odd count has no centroid on the middle of an even number of slots"
MIDDLE_SLOT_RULE = "a group of one unit must take the middle slot, and only one group can"
NO_SPLIT_RULE = "no split of the row's slots into groups of these counts puts every group's centroid on the middle"


def interleave(counts: list) -> list:
    """Group indices spread evenly along a line, each group at its own even spacing."""
    places = [((index + 0.5) / count, group) for group, count in enumerate(counts) for index in range(count)]
    return [group for _, group in sorted(places)]


def centroid_order(counts: list) -> list:
    """A row that reads the same from both ends, the odd group (if any) in the middle."""
    odd = [group for group, count in enumerate(counts) if count % 2]
    half = interleave([count // 2 for count in counts])
    return half + odd + list(reversed(half))


def shared_centroid(counts: list):
    """Group indices for a row in which every group's centroid is the row's middle, or None when no row has one.

    With the slots at twice their distance from the middle, each group's
    slots must sum to zero. We give the slots to groups from the outermost
    in, and drop a choice as soon as some group can no longer reach its sum
    with the slots still free. The search ends because each step gives one
    more slot, and a state of the groups that failed at a step is never
    tried again, so it either finds an order or tries every state.
    """
    total = sum(counts)
    values = [value for distance in range(total - 1, 0, -2) for value in (-distance, distance)]
    values += [0] * (total % 2)

    # sums of the fewest and the most that the slots still free can give
    lowest, highest = [], []
    for step in range(total + 1):
        free = sorted(values[step:])
        lowest.append(list(accumulate(free, initial=0)))
        highest.append(list(accumulate(reversed(free), initial=0)))
    step_of = {value: step for step, value in enumerate(values)}

    def reachable(step, state):
        # every sum within reach and of the parity of its slots, and a distinct free slot for each group short of one
        last = [wanted for needed, wanted in state if needed == 1]
        return (all(lowest[step][needed] <= wanted <= highest[step][needed]
                    and (wanted - needed * (total - 1)) % 2 == 0 for needed, wanted in state)
                and len(set(last)) == len(last) and all(step_of.get(wanted, -1) >= step for wanted in last))

    chosen = [None] * total
    failed = set()

    def place(step, state):
        if step == total:
            return True
        key = (step, tuple(sorted(state)))
        if key in failed:
            return False
        value = values[step]
        # The group that this slot brings nearest its sum first, so that mirrored pairs come first.
        candidates = sorted((group for group, (needed, _) in enumerate(state) if needed),
                            key=lambda group: (abs(state[group][1] - value), -state[group][0], group))
        tried = set()
        for group in candidates:
            if state[group] in tried:
                continue
            tried.add(state[group])
            needed, wanted = state[group]
            after = state[:group] + [(needed - 1, wanted - value)] + state[group + 1:]
            if reachable(step + 1, after):
                chosen[step] = group
                if place(step + 1, after):
                    return True
        failed.add(key)
        return False

    if not place(0, [(count, 0) for count in counts]):
        return None
    order = [None] * total
    for value, group in zip(values, chosen):
        order[(value + total - 1) // 2] = group
    return order


def one_row_order(counts: list) -> list:
    """A row in which every group shares the middle as centroid; ValueError naming the rule when none exists.

    Counts with at most one odd group keep the order that reads the same from both ends.
    """
    if sum(count % 2 for count in counts) <= 1:
        return centroid_order(counts)
    if sum(counts) % 2 == 0:
        raise ValueError(EVEN_ROW_RULE)
    if counts.count(1) > 1:
        raise ValueError(MIDDLE_SLOT_RULE)
    order = shared_centroid(counts)
    if order is None:
        raise ValueError(NO_SPLIT_RULE)
    return order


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
        if self.rows == 1:
            try:
                one_row_order(list(self.ratio))
            except ValueError as reason:
                raise ValueError(f"ratio: {self.ratio} has no common centroid in one row, since {reason}; "
                                 f"use rows=2") from None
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
            order = one_row_order(list(self.ratio))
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
