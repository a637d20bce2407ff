"""Multi-finger sg13_hv MOS transistor drawn from the technology table.

Gates run vertically over one Activ stripe. Every source and drain column
carries a Metal1 strip with a Via1, sources rise on Metal2 to a bus above the
device and drains fall to a bus below it. Gate contacts sit at the top, or at
both ends, joined by a Metal1 strap. A device that stands alone needs a body
tie within the kit's latch-up distance (LU.a, LU.b), so `body_tie` adds a tap
stripe under the device; a device inside a guard ring goes without.
"""

from dataclasses import dataclass

from ..cell import Cell, Device, Pin
from ..geometry import Box, bounding, name_text, on_grid, on_nm, snap_down, snap_up, spread, to_nm, um_text
from ..tech import kit as kit_table
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import rule

# Source and drain strips are as wide as a Via1 with its Metal1 enclosure (V1.a, V1.c).
SD_STRIP_WIDTH = to_nm(rule("V1.a") + 2 * rule("V1.c"))

# chosen bus sizes
BUS_WIDTH = 300
BUS_CLEARANCE = 100

# Latch-up rule on the device's own diffusion: N+ in PWell for nmos, P+ in NWell for pmos.
LATCH_UP_RULE = {"nmos": "LU.b", "pmos": "LU.a"}


def shortest_for_area(rule_name: str, width: int) -> int:
    """Length in nm that gives a shape of this width the rule's minimum area."""
    return snap_up(-(-round(rule(rule_name) * 1e6) // width))


def grid_half(length: int) -> int:
    """Half a length, rounded up to the grid."""
    return snap_up(-(-length // 2))


def validate_length(field: str, value: float, minimum: float, rule_name: str, grid: float):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{field}: {value!r} is not a number")
    if value < minimum - 1e-9:
        raise ValueError(f"{field}: {value} um is under {minimum} um ({rule_name})")
    if not on_grid(value, grid):
        raise ValueError(f"{field}: {value} um is off the {grid} um manufacturing grid")


@dataclass(frozen=True)
class Mos(Cell):
    kind: str
    finger_width: float
    length: float
    fingers: int
    gate_sides: int = 1
    body_tie: bool = False
    kit: str = tech.NAME

    def __post_init__(self):
        table = kit_table(self.kit)
        if self.kind not in table.MOS_MODELS:
            raise ValueError(f"kind: {self.kind!r} is not one of {', '.join(table.MOS_MODELS)}")
        validate_length("finger_width", self.finger_width, table.MOS_MIN_FINGER_WIDTH_UM,
                     "the kit's smallest sg13_hv finger", table.GRID_UM)
        length_rule = table.MOS_MIN_LENGTH_RULE[self.kind]
        validate_length("length", self.length, table.rule(length_rule), length_rule, table.GRID_UM)
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 1:
            raise ValueError(f"fingers: {self.fingers!r} is not a whole number of at least 1")
        if self.gate_sides not in (1, 2):
            raise ValueError(f"gate_sides: {self.gate_sides!r} is neither 1 (top) nor 2 (top and bottom)")
        if not isinstance(self.body_tie, bool):
            raise ValueError(f"body_tie: {self.body_tie!r} is neither True nor False")
        object.__setattr__(self, "finger_width", on_nm(self.finger_width))
        object.__setattr__(self, "length", on_nm(self.length))
        if self.body_tie:
            self._validate_tie_distance()

    def _validate_tie_distance(self):
        """Refuse a lone device whose far Activ edge lies beyond the latch-up distance from its tie."""
        rule_name = LATCH_UP_RULE[self.kind]
        farthest = self.activ.top - self.tie().top
        if farthest > to_nm(rule(rule_name)):
            raise ValueError(f"finger_width: {self.finger_width} um puts the far edge of the {self.kind}'s Activ "
                             f"{um_text(farthest)} um from its body tie, over {rule(rule_name)} um ({rule_name}); "
                             f"draw it inside a guard ring instead")

    @property
    def name(self) -> str:
        sides = "top" if self.gate_sides == 1 else "both"
        tie = "_tie" if self.body_tie else ""
        return f"{self.kind}_w{name_text(self.finger_width)}_l{name_text(self.length)}_nf{self.fingers}_{sides}{tie}"

    @property
    def ports(self) -> tuple:
        return ("d", "g", "s", "b")

    def devices(self) -> list:
        width = to_nm(self.finger_width) * self.fingers
        parameters = (("w", um_text(width) + "u"), ("l", um_text(to_nm(self.length)) + "u"),
                      ("ng", str(self.fingers)))
        return [Device("M1", ("d", "g", "s", "b"), tech.MOS_MODELS[self.kind], parameters)]

    # geometry in nm, Activ from (0, 0)

    @property
    def _w(self) -> int:
        return to_nm(self.finger_width)

    @property
    def _l(self) -> int:
        return to_nm(self.length)

    @property
    def _inner_column(self) -> int:
        return to_nm(rule("Cnt.f") * 2 + rule("Cnt.a"))

    @property
    def _end_column(self) -> int:
        return to_nm(rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f"))

    def gate_left(self, finger: int) -> int:
        return self._end_column + finger * (self._l + self._inner_column)

    def column_centre(self, column: int) -> int:
        contact = to_nm(rule("Cnt.a"))
        if column == 0:
            return to_nm(rule("Cnt.c")) + contact // 2
        return self.gate_left(column - 1) + self._l + to_nm(rule("Cnt.f")) + contact // 2

    @property
    def activ(self) -> Box:
        right = 2 * self._end_column + self.fingers * self._l + (self.fingers - 1) * self._inner_column
        return Box(0, 0, right, self._w)

    def _contact_rows(self) -> list:
        contact = to_nm(rule("Cnt.a"))
        pitch = contact + to_nm(rule("Cnt.b"))
        room = self._w - 2 * to_nm(rule("Cnt.c")) - contact
        count = room // pitch + 1
        first = snap_down((self._w - (count - 1) * pitch - contact) // 2)
        return [first + i * pitch for i in range(count)]

    @property
    def _middle(self) -> int:
        return snap_down(self._w // 2)

    def _strip(self, column: int) -> Box:
        rows = self._contact_rows()
        endcap = to_nm(rule("M1.c1"))
        via = to_nm(rule("V1.a"))
        centre = self.column_centre(column)
        middle = self._middle
        bottom = min(rows[0] - endcap, middle - via // 2 - endcap)
        top = max(rows[-1] + to_nm(rule("Cnt.a")) + endcap, middle - via // 2 + via + endcap)
        short = shortest_for_area("M1.d", SD_STRIP_WIDTH) - (top - bottom)
        if short > 0:
            bottom -= grid_half(short)
            top += grid_half(short)
        return Box(centre - SD_STRIP_WIDTH // 2, bottom, centre + SD_STRIP_WIDTH // 2, top)

    def _via(self, column: int) -> Box:
        via = to_nm(rule("V1.a"))
        left = self.column_centre(column) - via // 2
        bottom = self._middle - via // 2
        return Box(left, bottom, left + via, bottom + via)

    def _gate_contact_bottom(self) -> int:
        strip_top = self._strip(0).top
        return max(self._w + to_nm(rule("Cnt.e")), strip_top + to_nm(rule("M1.b")))

    def _lower_gate_contact_top(self) -> int:
        strip_bottom = self._strip(0).bottom
        return min(-to_nm(rule("Cnt.e")), strip_bottom - to_nm(rule("M1.b")))

    def _gate_heads(self) -> list:
        """(contacts, strap box) for each side that has gate contacts, top first."""
        contact = to_nm(rule("Cnt.a"))
        endcap = to_nm(rule("M1.c1"))
        sides = [self._gate_contact_bottom()]
        if self.gate_sides == 2:
            sides.append(self._lower_gate_contact_top() - contact)
        heads = []
        for bottom in sides:
            contacts = []
            for finger in range(self.fingers):
                centre = self.gate_left(finger) + self._l // 2
                left = snap_down(centre - contact // 2)
                contacts.append(Box(left, bottom, left + contact, bottom + contact))
            strap = Box(contacts[0].left - endcap, bottom, contacts[-1].right + endcap, bottom + contact)
            short = shortest_for_area("M1.d", contact) - strap.width
            if short > 0:
                strap = Box(strap.left - grid_half(short), strap.bottom, strap.right + grid_half(short), strap.top)
            heads.append((contacts, strap))
        return heads

    def _poly(self, finger: int) -> Box:
        left = self.gate_left(finger)
        enclosure = to_nm(rule("Cnt.d"))
        contact = to_nm(rule("Cnt.a"))
        top = self._gate_contact_bottom() + contact + enclosure
        if self.gate_sides == 2:
            bottom = self._lower_gate_contact_top() - contact - enclosure
        else:
            bottom = -to_nm(rule("Gat.c"))
        return Box(left, bottom, left + self._l, top)

    def _poly_top(self) -> int:
        return self._poly(0).top

    def _poly_bottom(self) -> int:
        return self._poly(0).bottom

    def source_bus(self) -> Box:
        bottom = self._poly_top() + BUS_CLEARANCE
        return Box(self.column_centre(0) - SD_STRIP_WIDTH // 2, bottom,
                   self.column_centre(self.fingers) + SD_STRIP_WIDTH // 2, bottom + BUS_WIDTH)

    def drain_bus(self) -> Box:
        top = self._poly_bottom() - BUS_CLEARANCE
        return Box(self.column_centre(0) - SD_STRIP_WIDTH // 2, top - BUS_WIDTH,
                   self.column_centre(self.fingers) + SD_STRIP_WIDTH // 2, top)

    def _stub(self, column: int) -> Box:
        via = self._via(column)
        half = to_nm(rule("M2.a")) // 2
        centre = self.column_centre(column)
        endcap = to_nm(rule("M2.c1"))
        if column % 2 == 0:
            return Box(centre - half, via.bottom - endcap, centre + half, self.source_bus().bottom)
        return Box(centre - half, self.drain_bus().top, centre + half, via.top + endcap)

    def shapes(self) -> list:
        shapes = [(tech.ACTIV, self.activ)]
        contact = to_nm(rule("Cnt.a"))
        for column in range(self.fingers + 1):
            centre = self.column_centre(column)
            for row in self._contact_rows():
                shapes.append((tech.CONT, Box(centre - contact // 2, row, centre + contact // 2, row + contact)))
            shapes.append((tech.METAL1, self._strip(column)))
            shapes.append((tech.VIA1, self._via(column)))
            shapes.append((tech.METAL2, self._stub(column)))
        for finger in range(self.fingers):
            shapes.append((tech.GATPOLY, self._poly(finger)))
        for contacts, strap in self._gate_heads():
            shapes.extend((tech.CONT, box) for box in contacts)
            shapes.append((tech.METAL1, strap))
        shapes.append((tech.METAL2, self.source_bus()))
        shapes.append((tech.METAL2, self.drain_bus()))
        shapes.append((tech.THICKGATEOX, self.thick_oxide()))
        if self.kind == "pmos":
            shapes.append((tech.PSD, self.implant()))
            shapes.append((tech.NWELL, self.activ.grown(to_nm(rule("NW.c1")))))
        if self.body_tie:
            shapes += self._tie_shapes()
        return shapes

    def pins(self) -> list:
        strap = self._gate_heads()[0][1]
        pins = [Pin("d", tech.METAL2, self.drain_bus()),
                Pin("g", tech.METAL1, strap),
                Pin("s", tech.METAL2, self.source_bus())]
        if self.body_tie:
            pins.append(Pin("b", tech.METAL1, self.tie()))
        return pins

    def tie(self) -> Box:
        """Tap stripe under the device, as near as `tap_keep_out` lets it come."""
        height = to_nm(rule("Cnt.a") + 2 * rule("Cnt.c"))
        # The stripe is no wider than the 0.3 um beyond which M1.e would apply.
        top = self.tap_keep_out(to_nm(rule("M1.b"))).bottom
        return Box(self.activ.left, top - height, self.activ.right, top)

    def _tie_shapes(self) -> list:
        stripe = self.tie()
        contact = to_nm(rule("Cnt.a"))
        inset = to_nm(rule("Cnt.c"))
        pitch = contact + to_nm(rule("Cnt.b"))
        shapes = [(tech.ACTIV, stripe), (tech.METAL1, stripe)]
        for x in spread(stripe.left + inset, stripe.right - inset - contact, pitch):
            shapes.append((tech.CONT, Box(x, stripe.bottom + inset, x + contact, stripe.bottom + inset + contact)))
        if self.kind == "nmos":
            shapes.append((tech.PSD, stripe.grown(to_nm(rule("pSD.c1")))))
        else:
            well = self.activ.grown(to_nm(rule("NW.c1"))).union(stripe.grown(to_nm(rule("NW.e"))))
            shapes.append((tech.NWELL, well))
        return shapes

    def thick_oxide(self) -> Box:
        """ThickGateOx by TGO.c beyond the gates where they cross the Activ, and by TGO.a at the Activ ends.

        The gates' sides lie an end column inside the Activ ends, so TGO.c
        reaches past those ends only by what the column leaves of it.
        """
        ends = max(to_nm(rule("TGO.a")), to_nm(rule("TGO.c")) - self._end_column)
        sides = to_nm(rule("TGO.c"))
        activ = self.activ
        return Box(activ.left - ends, activ.bottom - sides, activ.right + ends, activ.top + sides)

    def implant(self) -> Box:
        """The pmos's pSD, enclosing its gates by pSD.i1."""
        return self.activ.grown(to_nm(rule("pSD.i1")))

    def gates(self) -> Box:
        """The box of the gates over the Activ."""
        return Box(self.gate_left(0), 0, self.gate_left(self.fingers - 1) + self._l, self._w)

    def keep_out(self) -> Box:
        """Everything drawn but Metal2, which may cross a ring, and the pmos's pSD and NWell.

        A tap clears the pSD by its own rule in `tap_keep_out`, and its NWell joins the pmos's.
        """
        box = self.thick_oxide()
        for finger in range(self.fingers):
            box = box.union(self._poly(finger))
        for _, strap in self._gate_heads():
            box = box.union(strap)
        return box

    def tap_keep_out(self, metal1_space: int) -> Box:
        """The box that a tap's Activ and Metal1 stay out of, each of the device's layers at its own rule.

        The tap's Metal1 keeps metal1_space (M1.b, or M1.e for a tap wider
        than 0.3 um) from the device's. A pmos's NWell is left out, since the
        ntap's own NWell joins it. A ptap's pSD reaches pSD.c1 past its Activ,
        so it is spaced by that much more from the nmos's N+ Activ and gates.
        """
        boxes = [self.thick_oxide().grown(to_nm(rule("TGO.b"))), self.activ.grown(to_nm(rule("Act.b")))]
        boxes += [self._poly(finger).grown(to_nm(rule("Gat.d"))) for finger in range(self.fingers)]
        boxes += [self._strip(column).grown(metal1_space) for column in range(self.fingers + 1)]
        for contacts, strap in self._gate_heads():
            boxes.append(strap.grown(metal1_space))
            boxes += [contact.grown(to_nm(rule("Cnt.e"))) for contact in contacts]
        if self.kind == "pmos":
            boxes.append(self.implant().grown(to_nm(rule("pSD.d1"))))
        else:
            reach = to_nm(rule("pSD.c1"))
            boxes.append(self.activ.grown(to_nm(rule("pSD.d")) + reach))
            boxes.append(self.gates().grown(to_nm(rule("pSD.j1")) + reach))
        return bounding(boxes)
