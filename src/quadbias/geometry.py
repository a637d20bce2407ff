"""Integer geometry on the manufacturing grid, in nanometres."""

from dataclasses import dataclass

from .tech.sg13g2 import GRID_UM

NM_PER_UM = 1000


def to_nm(value_um: float) -> int:
    return round(value_um * NM_PER_UM)


GRID_NM = to_nm(GRID_UM)


def snap_down(value_nm: int) -> int:
    return value_nm - value_nm % GRID_NM


def snap_up(value_nm: int) -> int:
    return value_nm + (-value_nm) % GRID_NM


def on_grid(value_um: float, grid_um: float) -> bool:
    steps = value_um / grid_um
    return abs(steps - round(steps)) < 1e-6


def um_text(value_nm: int) -> str:
    """A length as SPICE and LEF write it, in um without trailing zeros."""
    text = f"{value_nm / NM_PER_UM:.3f}".rstrip("0").rstrip(".")
    return text or "0"


def name_text(value_um: float) -> str:
    """A length in um as a cell name carries it, exact to the nm: 0.625 gives 0p625."""
    return um_text(to_nm(value_um)).replace(".", "p")


def on_nm(value_um: float) -> float:
    """The length in um that the nearest whole nm gives, so that equal lengths compare equal."""
    return to_nm(value_um) / NM_PER_UM


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.right < self.left or self.top < self.bottom:
            raise ValueError(f"box: corners {self} are out of order")

    @property
    def width(self) -> int:
        return self.right - self.left

    @property
    def height(self) -> int:
        return self.top - self.bottom

    def grown(self, by: int) -> "Box":
        return Box(self.left - by, self.bottom - by, self.right + by, self.top + by)

    def moved(self, dx: int, dy: int) -> "Box":
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))


def bounding(boxes) -> Box:
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def spread(first: int, last: int, pitch: int) -> list:
    """Grid positions from first to last, both included, no closer than pitch, mirror-symmetric about the middle.

    A middle position lies on the grid only when half the span does. Otherwise
    an even number of gaps loses one, unless that would leave a single gap,
    and then the middle position rounds down by half a grid step.
    """
    if last < first:
        return []
    if last == first:
        return [first]
    span = last - first
    gaps = max(1, span // pitch)
    odd_span = (span // GRID_NM) % 2 == 1
    if gaps % 2 == 0 and odd_span and gaps > 2:
        gaps -= 1
    offsets = [snap_down(index * span // gaps) for index in range(gaps // 2 + 1)]
    outer = offsets[:-1] if gaps % 2 == 0 else offsets
    mirrored = [span - offset for offset in reversed(outer)]
    return [first + offset for offset in offsets] + [first + offset for offset in mirrored]
