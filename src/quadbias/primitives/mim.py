"""MIM capacitor cap_cmim, alone or as an array of equal units in parallel.

Every unit is a MIM plate on one Metal5 bottom plate that all units share, and
a TopVia1 array joins each unit's top plate to one TopMetal1 sheet over the
whole array. The bottom plate reaches below the array as a Metal5 band, clear
of the MIM, where a block lands its wire or its vias.
"""

from dataclasses import dataclass

from ..cell import Cell, Device, Pin
from ..geometry import Box, name_text, on_grid, on_nm, snap_down, snap_up, spread, to_nm, um_text
from ..tech import kit as kit_table
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import rule

MODEL = "cap_cmim"

# chosen height of the bottom port's band
LANDING = 1000


def area_text(area_nm2: int) -> str:
    return f"{area_nm2 / 1e6:g}"


def positions(first: int, last: int, pitch: int) -> list:
    """Cut positions from first to last at least pitch apart, or one in the middle where two do not fit."""
    if last - first < pitch:
        return [first + snap_down((last - first) // 2)]
    return spread(first, last, pitch)


def validate_side(field: str, value: float, table):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{field}: {value!r} is not a number")
    if value < table.rule("MIM.a") - 1e-9:
        raise ValueError(f"{field}: {value} um is under {table.rule('MIM.a')} um (MIM.a)")
    if not on_grid(value, table.GRID_UM):
        raise ValueError(f"{field}: {value} um is off the {table.GRID_UM} um manufacturing grid")


def validate_count(field: str, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ValueError(f"{field}: {value!r} is not a whole number of at least 1")


@dataclass(frozen=True)
class MimCap(Cell):
    width: float
    length: float
    units: int = 1
    rows: int = 1
    kit: str = tech.NAME

    def __post_init__(self):
        table = kit_table(self.kit)
        validate_side("width", self.width, table)
        validate_side("length", self.length, table)
        validate_count("units", self.units)
        validate_count("rows", self.rows)
        if self.units % self.rows:
            raise ValueError(f"rows: {self.rows} rows cannot hold {self.units} units in equal rows")
        object.__setattr__(self, "width", on_nm(self.width))
        object.__setattr__(self, "length", on_nm(self.length))

        area = to_nm(self.width) * to_nm(self.length)
        size = f"{self.width} by {self.length} um"
        smallest, largest = round(table.rule("MIM.f") * 1e6), round(table.rule("MIM.g") * 1e6)
        if area < smallest:
            raise ValueError(f"width, length: {size} gives {area_text(area)} um2 of MIM, "
                             f"under {table.rule('MIM.f')} um2 (MIM.f)")
        if area > largest:
            raise ValueError(f"width, length: {size} gives {area_text(area)} um2 of MIM, "
                             f"over {table.rule('MIM.g')} um2 (MIM.g)")
        total = self.units * area
        if total > round(table.rule("MIM.gR") * 1e6):
            raise ValueError(f"units: {self.units} units of {size} give {area_text(total)} um2 of MIM, "
                             f"over {table.rule('MIM.gR')} um2 (MIM.gR)")

    @property
    def name(self) -> str:
        return f"mim_w{name_text(self.width)}_l{name_text(self.length)}_units{self.units}_rows{self.rows}"

    @property
    def ports(self) -> tuple:
        return ("top", "bottom")

    @property
    def columns(self) -> int:
        return self.units // self.rows

    def devices(self) -> list:
        parameters = (("w", um_text(to_nm(self.width)) + "u"), ("l", um_text(to_nm(self.length)) + "u"))
        return [Device(f"C{index}", ("top", "bottom"), MODEL, parameters) for index in range(1, self.units + 1)]

    # geometry in nm, the first unit's MIM from (0, 0)

    def plates(self) -> list:
        """The MIM of every unit, row by row from the bottom left, MIM.b apart."""
        width, length = to_nm(self.width), to_nm(self.length)
        gap = to_nm(rule("MIM.b"))
        return [Box(column * (width + gap), row * (length + gap),
                    column * (width + gap) + width, row * (length + gap) + length)
                for row in range(self.rows) for column in range(self.columns)]

    @property
    def array(self) -> Box:
        plates = self.plates()
        return Box(plates[0].left, plates[0].bottom, plates[-1].right, plates[-1].top)

    def vias(self, plate: Box) -> list:
        """TopVia1 cuts over one unit, MIM.d inside its edges and TV1.b apart."""
        size, inset = to_nm(rule("TV1.a")), to_nm(rule("MIM.d"))
        pitch = size + to_nm(rule("TV1.b"))
        columns = positions(plate.left + inset, plate.right - inset - size, pitch)
        rows = positions(plate.bottom + inset, plate.top - inset - size, pitch)
        return [Box(x, y, x + size, y + size) for y in rows for x in columns]

    def bottom_plate(self) -> Box:
        plate = self.array.grown(to_nm(rule("MIM.c")))
        return Box(plate.left, plate.bottom - LANDING, plate.right, plate.top)

    def landing(self) -> Box:
        plate = self.bottom_plate()
        return Box(plate.left, plate.bottom, plate.right, plate.bottom + LANDING)

    def top_sheet(self) -> Box:
        """TopMetal1 over the array, TV1.d around the outermost cuts and at least TM1.a wide."""
        sheet = self.array.grown(to_nm(rule("TV1.d") - rule("MIM.d")))
        narrowest = to_nm(rule("TM1.a"))
        grow_x = snap_up(-(-max(0, narrowest - sheet.width) // 2))
        grow_y = snap_up(-(-max(0, narrowest - sheet.height) // 2))
        return Box(sheet.left - grow_x, sheet.bottom - grow_y, sheet.right + grow_x, sheet.top + grow_y)

    def shapes(self) -> list:
        shapes = [(tech.METAL5, self.bottom_plate())]
        for plate in self.plates():
            shapes.append((tech.MIM, plate))
            shapes.extend((tech.TOPVIA1, via) for via in self.vias(plate))
        shapes.append((tech.TOPMETAL1, self.top_sheet()))
        return shapes

    def pins(self) -> list:
        return [Pin("top", tech.TOPMETAL1, self.top_sheet()), Pin("bottom", tech.METAL5, self.landing())]
