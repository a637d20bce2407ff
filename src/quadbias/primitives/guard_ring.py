"""Closed tap ring with contacts and Metal1 all round and one labelled port."""

from dataclasses import dataclass

from ..cell import Cell, Pin
from ..geometry import Box, name_text, on_grid, on_nm, snap_down, spread, to_nm
from ..tech import kit as kit_table
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import rule

KINDS = ("ptap", "ntap")


def ring_boxes(inner: Box, width: int) -> list:
    outer = inner.grown(width)
    return [Box(outer.left, outer.bottom, outer.right, inner.bottom),
            Box(outer.left, inner.top, outer.right, outer.top),
            Box(outer.left, inner.bottom, inner.left, inner.top),
            Box(inner.right, inner.bottom, outer.right, inner.top)]


@dataclass(frozen=True)
class GuardRing(Cell):
    inner_width: float
    inner_height: float
    kind: str = "ptap"
    width: float = 0.30
    kit: str = tech.NAME

    def __post_init__(self):
        table = kit_table(self.kit)
        if self.kind not in KINDS:
            raise ValueError(f"kind: {self.kind!r} is not one of {', '.join(KINDS)}")
        smallest = table.rule("Cnt.a") + 2 * table.rule("Cnt.c")
        for field, value, minimum, why in (
                ("width", self.width, smallest, "Cnt.a with Cnt.c on both sides"),
                ("inner_width", self.inner_width, table.rule("Act.b"), "Act.b"),
                ("inner_height", self.inner_height, table.rule("Act.b"), "Act.b")):
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ValueError(f"{field}: {value!r} is not a number")
            if value < minimum - 1e-9:
                raise ValueError(f"{field}: {value} um is under {minimum:.2f} um ({why})")
            if not on_grid(value, table.GRID_UM):
                raise ValueError(f"{field}: {value} um is off the {table.GRID_UM} um manufacturing grid")
        hole = self.inner_width * self.inner_height
        if hole < table.rule("Act.e") - 1e-9:
            raise ValueError(f"inner_width, inner_height: {self.inner_width} by {self.inner_height} um encloses "
                             f"{hole:.4f} um2 of Activ, under {table.rule('Act.e')} um2 (Act.e)")
        for field in ("inner_width", "inner_height", "width"):
            object.__setattr__(self, field, on_nm(getattr(self, field)))

    @property
    def name(self) -> str:
        size = f"{name_text(self.inner_width)}x{name_text(self.inner_height)}"
        return f"ring_{self.kind}_{size}_w{name_text(self.width)}"

    @property
    def ports(self) -> tuple:
        return ("tap",)

    @property
    def inner(self) -> Box:
        return Box(0, 0, to_nm(self.inner_width), to_nm(self.inner_height))

    @property
    def outer(self) -> Box:
        return self.inner.grown(to_nm(self.width))

    def contacts(self) -> list:
        contact = to_nm(rule("Cnt.a"))
        pitch = contact + to_nm(rule("Cnt.b"))
        ring = to_nm(self.width)
        offset = snap_down((ring - contact) // 2)
        outer = self.outer
        left, right = outer.left + offset, outer.right - offset - contact
        bottom, top = outer.bottom + offset, outer.top - offset - contact
        boxes = []
        for x in spread(left, right, pitch):
            boxes.append(Box(x, bottom, x + contact, bottom + contact))
            boxes.append(Box(x, top, x + contact, top + contact))
        for y in spread(bottom, top, pitch)[1:-1]:
            boxes.append(Box(left, y, left + contact, y + contact))
            boxes.append(Box(right, y, right + contact, y + contact))
        return boxes

    def shapes(self) -> list:
        ring = to_nm(self.width)
        shapes = [(tech.ACTIV, box) for box in ring_boxes(self.inner, ring)]
        shapes += [(tech.METAL1, box) for box in ring_boxes(self.inner, ring)]
        shapes += [(tech.CONT, box) for box in self.contacts()]
        if self.kind == "ptap":
            shapes += self._implant()
        else:
            shapes.append((tech.NWELL, self.outer.grown(to_nm(rule("NW.e")))))
        return shapes

    def implant_hole(self) -> Box:
        return self.inner.grown(-to_nm(rule("pSD.c1")))

    def hole_filled(self) -> bool:
        """Whether the hole in the pSD ring is too narrow (pSD.b) or too small (pSD.l) to be drawn."""
        hole = self.implant_hole()
        narrowest = min(hole.width, hole.height)
        return narrowest < to_nm(rule("pSD.b")) or hole.width * hole.height < round(rule("pSD.l") * 1e6)

    def _implant(self) -> list:
        enclosure = to_nm(rule("pSD.c1"))
        if self.hole_filled():
            return [(tech.PSD, self.outer.grown(enclosure))]
        return [(tech.PSD, box) for box in ring_boxes(self.implant_hole(), to_nm(self.width) + 2 * enclosure)]

    def pins(self) -> list:
        bottom = ring_boxes(self.inner, to_nm(self.width))[0]
        return [Pin("tap", tech.METAL1, bottom)]
