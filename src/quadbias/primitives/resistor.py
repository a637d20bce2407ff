"""Strings of the kit's rppd or rsil poly resistor segments, drawn from the technology table.

Equal straight segments stand side by side at one pitch and Metal1 joins them in
series or in parallel, so a ratio of two strings is a ratio of unit counts. Dummy
segments at both ends give the outer segments the same neighbours as the inner ones.
A ptap guard ring ties the substrate under the string, which every kit resistor
takes as its body terminal.
"""

from dataclasses import dataclass

from ..cell import Cell, Device, Instance, Pin
from ..geometry import Box, bounding, name_text, on_nm, snap_down, to_nm, um_text
from ..tech import kit as kit_table
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import rule
from .guard_ring import GuardRing
from .mos import validate_length

CONNECTIONS = ("series", "parallel")

# Segments stand as close as GatPoly (Gat.b) and the Metal1 of their heads (M1.b) allow.
SEGMENT_GAP = to_nm(max(rule("Gat.b"), rule("M1.b")))

# chosen rail width, not wider than the line that M1.e applies to
RAIL_WIDTH = 300

# Space from the contact row to the resistor body, exact for rppd and smallest for rsil
CONTACT_GAP_RULE = {"rppd": "Rppd.c", "rsil": "Rsil.b"}


def whole(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


@dataclass(frozen=True)
class ResistorString(Cell):
    kind: str
    width: float
    length: float
    segments: int
    connection: str = "series"
    dummies: int = 1
    kit: str = tech.NAME

    def __post_init__(self):
        table = kit_table(self.kit)
        if self.kind not in table.RESISTOR_MODELS:
            raise ValueError(f"kind: {self.kind!r} is not one of {', '.join(table.RESISTOR_MODELS)}")
        width_rule = table.RESISTOR_MIN_WIDTH_RULE[self.kind]
        validate_length("width", self.width, table.rule(width_rule), width_rule, table.GRID_UM)
        length_rule = table.RESISTOR_MIN_LENGTH_RULE[self.kind]
        validate_length("length", self.length, table.rule(length_rule), length_rule, table.GRID_UM)
        if not whole(self.segments) or self.segments < 1:
            raise ValueError(f"segments: {self.segments!r} is not a whole number of at least 1")
        if self.connection not in CONNECTIONS:
            raise ValueError(f"connection: {self.connection!r} is not one of {', '.join(CONNECTIONS)}")
        if not whole(self.dummies) or self.dummies < 0:
            raise ValueError(f"dummies: {self.dummies!r} is not a whole number of 0 or more")
        object.__setattr__(self, "width", on_nm(self.width))
        object.__setattr__(self, "length", on_nm(self.length))

    @property
    def name(self) -> str:
        return (f"{self.kind}_w{name_text(self.width)}_l{name_text(self.length)}"
                f"_{self.connection}{self.segments}_dummies{self.dummies}")

    @property
    def ports(self) -> tuple:
        # sub is the body terminal bn of every segment, as the kit's model and LVS take it.
        if self.dummies:
            return ("a", "b", "rail", "sub")
        return ("a", "b", "sub")

    def devices(self) -> list:
        parameters = (("w", um_text(self._w) + "u"), ("l", um_text(self._l) + "u"))
        model = tech.RESISTOR_MODELS[self.kind]
        if self.connection == "series":
            nets = ["a"] + [f"n{index}" for index in range(1, self.segments)] + ["b"]
            ends = [(nets[index], nets[index + 1]) for index in range(self.segments)]
        else:
            ends = [("a", "b")] * self.segments
        devices = [Device(f"R{index + 1}", (*pair, "sub"), model, parameters) for index, pair in enumerate(ends)]
        devices += [Device(f"Rdummy{index + 1}", ("rail", "rail", "sub"), model, parameters)
                    for index in range(2 * self.dummies)]
        return devices

    # geometry in nm, the body of the leftmost segment from (0, 0)

    @property
    def _w(self) -> int:
        return to_nm(self.width)

    @property
    def _l(self) -> int:
        return to_nm(self.length)

    @property
    def _columns(self) -> int:
        return self.segments + 2 * self.dummies

    @property
    def _active(self) -> range:
        return range(self.dummies, self.dummies + self.segments)

    @property
    def _contact_gap(self) -> int:
        return to_nm(rule(CONTACT_GAP_RULE[self.kind]))

    @property
    def _head(self) -> int:
        """GatPoly beyond the body: the contact gap, the contact and its GatPoly enclosure (Cnt.d)."""
        return self._contact_gap + to_nm(rule("Cnt.a") + rule("Cnt.d"))

    def _left(self, column: int) -> int:
        return column * (self._w + SEGMENT_GAP)

    def _body(self, column: int) -> Box:
        left = self._left(column)
        return Box(left, 0, left + self._w, self._l)

    def _poly(self, column: int) -> Box:
        left = self._left(column)
        return Box(left, -self._head, left + self._w, self._l + self._head)

    def _contact_row(self, end: int) -> tuple:
        """(bottom, top) of the contact row at the lower (0) or upper (1) end."""
        contact = to_nm(rule("Cnt.a"))
        if end == 0:
            return -self._contact_gap - contact, -self._contact_gap
        return self._l + self._contact_gap, self._l + self._contact_gap + contact

    def _contacts(self, column: int) -> list:
        contact = to_nm(rule("Cnt.a"))
        pitch = contact + to_nm(rule("Cnt.b"))
        count = (self._w - 2 * to_nm(rule("Cnt.d")) - contact) // pitch + 1
        first = self._left(column) + snap_down((self._w - (count - 1) * pitch - contact) // 2)
        boxes = []
        for end in (0, 1):
            bottom, top = self._contact_row(end)
            boxes += [Box(first + index * pitch, bottom, first + index * pitch + contact, top) for index in range(count)]
        return boxes

    def head_metal(self, column: int, end: int) -> Box:
        """Metal1 over one contact row, with the endcap enclosure (M1.c1) above and below it."""
        bottom, top = self._contact_row(end)
        endcap = to_nm(rule("M1.c1"))
        left = self._left(column)
        return Box(left, bottom - endcap, left + self._w, top + endcap)

    def _joined(self, first: int, last: int, end: int) -> Box:
        return self.head_metal(first, end).union(self.head_metal(last, end))

    def _straps(self) -> list:
        """Metal1 that joins the active segments, at alternate ends in series and at both ends in parallel."""
        first, last = self._active[0], self._active[-1]
        if self.connection == "parallel":
            return [self._joined(first, last, 0), self._joined(first, last, 1)]
        return [self._joined(column, column + 1, 1 - (column - first) % 2) for column in range(first, last)]

    def rail(self) -> Box:
        """Metal1 under the string that ties the dummies, clear of the lower heads by the wide-line space (M1.e)."""
        top = self.head_metal(0, 0).bottom - to_nm(rule("M1.e"))
        return Box(0, top - RAIL_WIDTH, self._left(self._columns - 1) + self._w, top)

    def _dummy_metal(self) -> list:
        """Each dummy group's heads joined at both ends, and a strip down its outer edge to the rail."""
        if not self.dummies:
            return []
        rail = self.rail()
        right = self._columns - 1
        groups = [(0, self.dummies - 1), (right - self.dummies + 1, right)]
        shapes = [self._joined(first, last, end) for first, last in groups for end in (0, 1)]
        top = self.head_metal(0, 1).top
        shapes.append(Box(rail.left, rail.bottom, rail.left + RAIL_WIDTH, top))
        shapes.append(Box(rail.right - RAIL_WIDTH, rail.bottom, rail.right, top))
        shapes.append(rail)
        return shapes

    def _metal(self) -> list:
        heads = [self.head_metal(column, end) for column in range(self._columns) for end in (0, 1)]
        return heads + self._straps() + self._dummy_metal()

    @property
    def _poly_extent(self) -> Box:
        return self._poly(0).union(self._poly(self._columns - 1))

    def block(self) -> Box:
        """EXTBlock over every segment, and for rppd the pSD too.

        The rppd box reaches past the SalBlock at the sides (Sal.c) and past the
        GatPoly by the pSD and EXTBlock enclosures (Rppd.b, Rppd.d). The rsil box
        encloses the GatPoly by Rsil.e.
        """
        poly = self._poly_extent
        if self.kind == "rsil":
            return poly.grown(to_nm(rule("Rsil.e")))
        end = to_nm(max(rule("Rppd.b"), rule("Rppd.d")))
        side = max(end, to_nm(rule("Sal.c")))
        return Box(poly.left - side, poly.bottom - end, poly.right + side, poly.top + end)

    def salblock(self) -> Box:
        """SalBlock over the bodies only, so that it ends exactly Rppd.c from each contact row."""
        extension = to_nm(rule("Sal.c"))
        return Box(-extension, 0, self._left(self._columns - 1) + self._w + extension, self._l)

    def shapes(self) -> list:
        shapes = []
        for column in range(self._columns):
            shapes.append((tech.GATPOLY, self._poly(column)))
            shapes.append((tech.POLYRES, self._body(column)))
            if self.kind == "rsil":
                shapes.append((tech.RES, self._body(column)))
            shapes += [(tech.CONT, box) for box in self._contacts(column)]
        shapes += [(tech.METAL1, box) for box in self._metal()]
        shapes.append((tech.EXTBLOCK, self.block()))
        if self.kind == "rppd":
            shapes.append((tech.PSD, self.block()))
            shapes.append((tech.SALBLOCK, self.salblock()))
        return shapes

    @property
    def opening(self) -> Box:
        """The box inside the guard ring.

        The ring's pSD reaches pSD.c1 into the box and keeps EXTB.c from the
        EXTBlock and pSD.b from the rppd's pSD. Its Metal1 keeps the wide-line
        space (M1.e) from the rail.
        """
        implant = to_nm(max(rule("EXTB.c"), rule("pSD.b")) + rule("pSD.c1"))
        metal = bounding(self._metal()).grown(to_nm(rule("M1.e")))
        return self.block().grown(implant).union(metal)

    def ring(self) -> GuardRing:
        box = self.opening
        return GuardRing(float(um_text(box.width)), float(um_text(box.height)), "ptap", kit=self.kit)

    def instances(self) -> list:
        box = self.opening
        return [Instance("ring", self.ring(), box.left, box.bottom, {"tap": "sub"})]

    def pins(self) -> list:
        first, last = self._active[0], self._active[-1]
        if self.connection == "parallel":
            a, b = self._joined(first, last, 0), self._joined(first, last, 1)
        else:
            a, b = self.head_metal(first, 0), self.head_metal(last, self.segments % 2)
        pins = [Pin("a", tech.METAL1, a), Pin("b", tech.METAL1, b)]
        if self.dummies:
            pins.append(Pin("rail", tech.METAL1, self.rail()))
        ring = self.instances()[0]
        pins += [Pin(ring.net_of(pin.port), pin.layer, ring.place(pin.box)) for pin in ring.cell.pins()]
        return pins
