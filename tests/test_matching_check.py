"""The own matching checks (symmetry, dummies, centroid) on drawn pairs and mirrors."""

import math
import re
import shutil
from dataclasses import dataclass, field, replace
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from quadbias.checks import guard_ring, layout, matching

# layers as the constraints format states them, not as the technology table has them
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

# unit transistor, drawn in its own cell with Activ from (0, 0)
UNIT_LENGTH = 1000
GATE_LEFT = 350
GATE_LENGTH = 200
WIDTH = 1000
PITCH = 1400
AXIS = 4000
ROW_PITCH = 16000
LEVEL_PITCH = 600
BUS = 300
BLOCK = db.Trans(db.Trans.R180, 30000, 30000)


def unit_shapes(width: int) -> list:
    """Activ with one gate finger, contacts, Metal1 and Via1 on source, drain and gate."""
    return [
        (ACTIV, db.Box(0, 0, UNIT_LENGTH, width)),
        (GATPOLY, db.Box(GATE_LEFT, -180, GATE_LEFT + GATE_LENGTH, width + 180)),
        (GATPOLY, db.Box(310, width + 180, 590, width + 440)),
        (CONT, db.Box(95, width // 2 - 80, 255, width // 2 + 80)),
        (CONT, db.Box(695, width // 2 - 80, 855, width // 2 + 80)),
        (CONT, db.Box(370, width + 230, 530, width + 390)),
        (METAL1, db.Box(75, 100, 275, width - 100)),
        (METAL1, db.Box(675, 100, 875, width - 100)),
        (METAL1, db.Box(330, width + 210, 570, width + 410)),
        (VIA1, db.Box(80, width // 2 - 95, 270, width // 2 + 95)),
        (VIA1, db.Box(680, width // 2 - 95, 870, width // 2 + 95)),
        (VIA1, db.Box(355, width + 215, 545, width + 405)),
    ]


def terminals(width: int) -> dict:
    return {"source": db.Point(175, width // 2), "drain": db.Point(775, width // 2),
            "gate": db.Point(450, width + 310)}


@dataclass
class Unit:
    x: int
    y: int = 0
    orientation: str = "R0"
    gate: str = "b"
    source: str = "b"
    drain: str = "b"
    width: int = WIDTH

    def trans(self) -> db.Trans:
        if self.orientation == "M90":
            return db.Trans(db.Trans.M90, self.x + UNIT_LENGTH, self.y)
        if self.orientation == "R180":
            return db.Trans(db.Trans.R180, self.x + UNIT_LENGTH, self.y + self.width)
        return db.Trans(self.x, self.y)

    def gate_centre(self) -> tuple:
        box = db.Box(GATE_LEFT, 0, GATE_LEFT + GATE_LENGTH, self.width).transformed(self.trans())
        return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def device(x, gate, source, drain, **options) -> Unit:
    return Unit(x, gate=gate, source=source, drain=drain, **options)


def dummy(x, **options) -> Unit:
    return Unit(x, **options)


def mirrored(unit: Unit) -> Unit:
    """The unit's mirror image about the vertical line at AXIS."""
    return replace(unit, x=2 * AXIS - unit.x - UNIT_LENGTH, orientation="M90" if unit.orientation == "R0" else "R0")


@dataclass
class Drawing:
    units: list
    shapes: list = field(default_factory=list)
    label_layers: dict = field(default_factory=lambda: {"b": METAL1_TEXT})
    unit_labels: tuple = ("s", "d", "g")
    block: bool = False


def pair_units() -> list:
    """Dummy, A, B on the left and their mirror images on the right: A B B A between two dummies."""
    half = [dummy(0), device(PITCH, "ga", "tail", "d1"), device(2 * PITCH, "gb", "tail", "d2")]
    return half + [mirrored(unit) for unit in reversed(half)]


def mirror_units(rotated_top_row=False) -> list:
    """Two rows of three groups of two units each, placed so that every group's centroid is the middle."""
    orientation = "R180" if rotated_top_row else "R0"
    bottom = ["in", "out1", "out2"]
    units = [dummy(0), dummy(4 * PITCH)]
    units += [device((index + 1) * PITCH, "in", "b", net) for index, net in enumerate(bottom)]
    units += [dummy(0, y=ROW_PITCH, orientation=orientation), dummy(4 * PITCH, y=ROW_PITCH, orientation=orientation)]
    units += [device((index + 1) * PITCH, "in", "b", net, y=ROW_PITCH, orientation=orientation)
              for index, net in enumerate(reversed(bottom))]
    return units


def wiring(units: list, label_layers: dict) -> tuple:
    """Metal2 stubs from every terminal to one Metal3 bus for each net, and the top-cell labels.

    The bottom row reaches a band of buses above it and the top row a band
    below itself, so that no stub crosses another. A Metal2 riser at the
    right joins the two buses of a net that both rows use.
    """
    nets = sorted({getattr(unit, terminal) for unit in units for terminal in ("gate", "source", "drain")} - {None})
    level = {net: index for index, net in enumerate(nets)}
    shapes, texts, stubs = [], [], {}
    for unit in units:
        row = 0 if unit.y < ROW_PITCH // 2 else 1
        for terminal, point in terminals(unit.width).items():
            net = getattr(unit, terminal)
            if net is None:
                continue
            centre = unit.trans() * point
            if row == 0:
                bus = 2200 + LEVEL_PITCH * level[net]
                shapes.append((METAL2, db.Box(centre.x - 100, centre.y - 100, centre.x + 100, bus + BUS)))
            else:
                bus = ROW_PITCH - 1800 - BUS - LEVEL_PITCH * level[net]
                shapes.append((METAL2, db.Box(centre.x - 100, bus, centre.x + 100, centre.y + 100)))
            shapes.append((VIA2, db.Box(centre.x - 95, bus + 55, centre.x + 95, bus + 245)))
            stubs.setdefault((net, row), []).append((centre.x, bus))
            if not any(text == net for _, text, _, _ in texts):
                layer = label_layers.get(net, METAL2_TEXT)
                y = bus + BUS // 2 if layer[0] == METAL3[0] else centre.y
                texts.append((layer, net, centre.x, y))

    right = max(x for places in stubs.values() for x, _ in places) + 800
    for net in nets:
        ends = {}
        for row in (0, 1):
            places = stubs.get((net, row))
            if places:
                xs = [x for x, _ in places]
                ends[row] = [min(xs) - 150, max(xs) + 150, places[0][1]]
        if len(ends) == 2:
            riser = right + 500 * level[net]
            for row in ends:
                ends[row][1] = riser + 150
                bus = ends[row][2]
                shapes.append((VIA2, db.Box(riser - 95, bus + 55, riser + 95, bus + 245)))
            shapes.append((METAL2, db.Box(riser - 100, ends[0][2], riser + 100, ends[1][2] + BUS)))
        for left, end, bus in ends.values():
            shapes.append((METAL3, db.Box(left, bus, end, bus + BUS)))
    return shapes, texts


def write_gds(directory: Path, drawing: Drawing, cell: str) -> Path:
    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell(cell)
    parent = top
    if drawing.block:
        parent = target.create_cell("block")
        top.insert(db.CellInstArray(parent.cell_index(), BLOCK))
    cells = {}
    for unit in drawing.units:
        if unit.width not in cells:
            child = target.create_cell(f"unit_w{unit.width}")
            for layer, box in unit_shapes(unit.width):
                child.shapes(target.layer(*layer)).insert(box)
            for text, point in zip(drawing.unit_labels, terminals(unit.width).values()):
                child.shapes(target.layer(*METAL1_TEXT)).insert(db.Text(text, db.Trans(point.to_v())))
            cells[unit.width] = child
        trans = unit.trans()
        if drawing.block:
            trans = BLOCK.inverted() * trans
        parent.insert(db.CellInstArray(cells[unit.width].cell_index(), trans))

    shapes, texts = wiring(drawing.units, drawing.label_layers)
    for layer, box in shapes + drawing.shapes:
        top.shapes(target.layer(*layer)).insert(box)
    for layer, text, x, y in texts:
        top.shapes(target.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))
    path = directory / f"{cell}.gds"
    target.write(str(path))
    return path


def pair_text(cell="pair_example", devices=("d1", "d2"), rail="b", margin="0.5", name="input",
              dummies="1") -> str:
    names = ", ".join(f'"{each}"' for each in devices)
    return (f'cell = "{cell}"\n\n[[pair]]\nname = "{name}"\ndevices = [{names}]\n'
            f'rail = "{rail}"\ndummies = {dummies}\nmargin_um = {margin}\n')


def mirror_text(cell="mirror_example", groups=("in", "out1", "out2"), rail="b", tolerance="0.005",
                name="mirror", dummies="1") -> str:
    names = ", ".join(f'"{each}"' for each in groups)
    return (f'cell = "{cell}"\n\n[[mirror]]\nname = "{name}"\ngroups = [{names}]\n'
            f'rail = "{rail}"\ndummies = {dummies}\ntolerance_um = {tolerance}\n')


def check(directory: Path, drawing: Drawing, text: str) -> dict:
    cell = re.search(r'cell = "([^"]*)"', text).group(1)
    write_gds(directory, drawing, cell)
    path = directory / f"{cell}.toml"
    path.write_text(text)
    outcomes = matching.check_file(path, directory)
    found = {outcome.check: outcome for outcome in outcomes}
    assert len(found) == len(outcomes), [outcome.line() for outcome in outcomes]
    return found


def check_pair(directory: Path, drawing: Drawing, **options) -> dict:
    outcomes = check(directory, drawing, pair_text(**options))
    assert set(outcomes) == {"symmetry", "dummies"}
    return outcomes


def check_mirror(directory: Path, drawing: Drawing, **options) -> dict:
    outcomes = check(directory, drawing, mirror_text(**options))
    assert set(outcomes) == {"dummies", "centroid"}
    return outcomes


def assert_passes(outcome):
    assert outcome.passed, outcome.line()
    assert outcome.line().startswith(f"pass {outcome.check} ")


def assert_fails(outcome, *words):
    assert not outcome.passed, outcome.line()
    assert outcome.line().startswith(f"fail {outcome.check} ")
    for word in words:
        assert word in outcome.line(), outcome.line()


def reported_distance(outcome) -> float:
    return float(re.search(r"(?:lies|at) ([0-9.]+) um", outcome.detail).group(1))


def expected_worst(units: list, groups: tuple) -> tuple:
    """(group, distance in um) of the group farthest from the common centroid, from the drawn unit places."""
    centres = {group: [unit.gate_centre() for unit in units if group in (unit.source, unit.drain)]
               for group in groups}
    every = [centre for group in groups for centre in centres[group]]
    common = (sum(x for x, _ in every) / len(every), sum(y for _, y in every) / len(every))
    distances = {}
    for group in groups:
        x = sum(x for x, _ in centres[group]) / len(centres[group])
        y = sum(y for _, y in centres[group]) / len(centres[group])
        distances[group] = math.hypot(x - common[0], y - common[1]) / 1000
    worst = max(groups, key=lambda group: distances[group])
    return worst, distances[worst]


def moved(units: list, index: int, dx: int = 0, dy: int = 0) -> list:
    units = list(units)
    units[index] = replace(units[index], x=units[index].x + dx, y=units[index].y + dy)
    return units


def find(units: list, **nets) -> int:
    """Index of the first unit whose nets match."""
    return next(index for index, unit in enumerate(units)
                if all(getattr(unit, terminal) == net for terminal, net in nets.items()))


# symmetry

def test_drawn_symmetric_pair_passes(tmp_path):
    outcomes = check_pair(tmp_path, Drawing(pair_units()))
    assert_passes(outcomes["symmetry"])
    assert_passes(outcomes["dummies"])
    assert outcomes["symmetry"].line().startswith("pass symmetry pair_example pair input: ")
    assert "x = 4 um" in outcomes["symmetry"].detail


def test_pair_side_by_side_passes(tmp_path):
    units = [dummy(0), device(PITCH, "ga", "tail", "d1")]
    units += [replace(mirrored(unit), drain="d2" if unit.drain == "d1" else unit.drain) for unit in reversed(units)]
    outcomes = check_pair(tmp_path, Drawing(units))
    assert_passes(outcomes["symmetry"])
    assert_passes(outcomes["dummies"])


def test_symmetric_pair_with_its_buses_in_the_region_passes(tmp_path):
    outcomes = check_pair(tmp_path, Drawing(pair_units()), margin="6.0")
    assert_passes(outcomes["symmetry"])


@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5)])
def test_pair_device_moved_by_one_grid_step_fails(tmp_path, dx, dy):
    units = pair_units()
    units = moved(units, len(units) - 2, dx, dy)
    outcome = check_pair(tmp_path, Drawing(units))["symmetry"]
    assert_fails(outcome, "asymmetric pair", "Activ (1/0)")


def test_pair_dummy_moved_by_one_grid_step_fails(tmp_path):
    outcome = check_pair(tmp_path, Drawing(moved(pair_units(), 0, 5)))["symmetry"]
    assert_fails(outcome, "asymmetric pair", "Activ (1/0)", "near (0.0025, 0.5) um")


@pytest.mark.parametrize("layer, name", [
    (METAL3, "Metal3 (30/0)"),
    (METAL1, "Metal1 (8/0)"),
    ((63, 0), "layer (63/0)"),
])
def test_wire_over_one_side_of_the_pair_fails(tmp_path, layer, name):
    drawing = Drawing(pair_units())
    drawing.shapes.append((layer, db.Box(1300, -400, 2500, -200)))
    outcome = check_pair(tmp_path, drawing)["symmetry"]
    assert_fails(outcome, "asymmetric pair", name, "near (1.9, -0.3) um")


def test_wire_over_both_sides_of_the_pair_passes(tmp_path):
    drawing = Drawing(pair_units())
    drawing.shapes += [(METAL3, db.Box(1300, -400, 2500, -200)), (METAL3, db.Box(5500, -400, 6700, -200))]
    assert_passes(check_pair(tmp_path, drawing)["symmetry"])


@pytest.mark.parametrize("margin, passes", [("0.5", True), ("0.55", False)])
def test_wire_outside_the_region_is_not_compared(tmp_path, margin, passes):
    # The gates end at y 0, so a wire up to y -0.52 um lies outside a 0.5 um margin and inside a 0.55 um one.
    drawing = Drawing(pair_units())
    drawing.shapes.append((METAL3, db.Box(1300, -900, 2500, -520)))
    outcome = check_pair(tmp_path, drawing, margin=margin)["symmetry"]
    if passes:
        assert_passes(outcome)
    else:
        assert_fails(outcome, "asymmetric pair", "Metal3")


def test_region_reaches_past_the_dummies(tmp_path):
    # Drawn 0.3 um beyond the outer edge of the left dummy's gate, so only a margin wider than that sees it.
    drawing = Drawing(pair_units())
    drawing.shapes.append((METAL3, db.Box(-300, 200, 0, 800)))
    assert_fails(check_pair(tmp_path, drawing, margin="0.7")["symmetry"], "asymmetric pair", "Metal3")
    assert_passes(check_pair(tmp_path, drawing, margin="0.2")["symmetry"])


def test_axis_on_half_a_unit_is_exact(tmp_path):
    # Moving both right-hand units by 5 nm puts the axis on 4.0025 um, a half nm step, and keeps A and B mirrored.
    units = [dummy(0), device(PITCH, "ga", "tail", "d1")]
    units += [replace(mirrored(unit), x=mirrored(unit).x + 5, drain="d2" if unit.drain == "d1" else unit.drain)
              for unit in reversed(units)]
    outcome = check_pair(tmp_path, Drawing(units))["symmetry"]
    assert_passes(outcome)
    assert "x = 4.0025 um" in outcome.detail


def test_pair_with_a_missing_device_fails(tmp_path):
    units = [unit for unit in pair_units() if unit.drain != "d2"]
    outcomes = check_pair(tmp_path, Drawing(units))
    for outcome in outcomes.values():
        assert_fails(outcome, "no device has a diffusion on net d2, and no label of the top cell names it")


def test_pair_net_labelled_without_a_device_fails(tmp_path):
    drawing = Drawing(pair_units())
    drawing.shapes.append((METAL1, db.Box(9000, 0, 9200, 200)))
    path = write_gds(tmp_path, drawing, "pair_example")
    target = db.Layout()
    target.read(str(path))
    target.cell("pair_example").shapes(target.layer(*METAL1_TEXT)).insert(db.Text("d3", db.Trans(9100, 100)))
    target.write(str(path))
    constraints = tmp_path / "pair_example.toml"
    constraints.write_text(pair_text(devices=("d1", "d3")))
    for outcome in matching.check_file(constraints, tmp_path):
        assert_fails(outcome, "no device has a diffusion on net d3")
        assert "no label" not in outcome.detail


# dummies

@pytest.mark.parametrize("end, index", [("left", 0), ("right", -1)])
def test_pair_end_dummy_removed_fails(tmp_path, end, index):
    units = pair_units()
    del units[index]
    outcome = check_pair(tmp_path, Drawing(units))["dummies"]
    assert_fails(outcome, "pair dummy", f"at its {end} end", "row 1 of 1", "is one of the d1 devices")


@pytest.mark.parametrize("end, index", [("left", 0), ("right", 1)])
def test_mirror_end_dummy_removed_fails(tmp_path, end, index):
    units = mirror_units()
    del units[index]
    outcome = check_mirror(tmp_path, Drawing(units))["dummies"]
    assert_fails(outcome, "mirror dummy", f"at its {end} end", "row 1 of 2")
    assert "row 2" not in outcome.detail


def test_mirror_top_row_dummy_removed_fails(tmp_path):
    units = mirror_units()
    del units[find(units, y=ROW_PITCH, drain="b")]
    outcome = check_mirror(tmp_path, Drawing(units))["dummies"]
    assert_fails(outcome, "mirror dummy", "row 2 of 2", "at its left end")


@pytest.mark.parametrize("gate, words", [("x", "its gate is on x"), (None, "its gate is on an unnamed net")])
def test_dummy_gate_not_on_the_rail_fails(tmp_path, gate, words):
    units = pair_units()
    units[0] = replace(units[0], gate=gate)
    outcome = check_pair(tmp_path, Drawing(units))["dummies"]
    assert_fails(outcome, "pair dummy", "at its left end", words)


def test_dummy_diffusion_not_on_the_rail_fails(tmp_path):
    units = mirror_units()
    units[1] = replace(units[1], drain="x")
    outcome = check_mirror(tmp_path, Drawing(units))["dummies"]
    assert_fails(outcome, "mirror dummy", "at its right end", "a diffusion is on x")


def test_dummy_of_another_size_fails(tmp_path):
    units = pair_units()
    units[-1] = replace(units[-1], width=800)
    outcome = check_pair(tmp_path, Drawing(units))["dummies"]
    assert_fails(outcome, "pair dummy", "at its right end", "width 0.8 um", "has width 1 um")


@pytest.mark.parametrize("width", [800, 1200])
def test_dummy_message_gives_the_drawn_gate_length(tmp_path, width):
    units = pair_units()
    units[-1] = replace(units[-1], width=width)
    outcome = check_pair(tmp_path, Drawing(units))["dummies"]
    assert_fails(outcome, "pair dummy")
    widths = [float(value) for value in re.findall(r"width (-?[0-9.]+) um", outcome.detail)]
    lengths = [float(value) for value in re.findall(r"length (-?[0-9.]+) um", outcome.detail)]
    assert widths == [width / 1000, WIDTH / 1000]
    assert lengths == [GATE_LENGTH / 1000, GATE_LENGTH / 1000]


def test_dummy_floating_is_no_dummy(tmp_path):
    units = pair_units()
    units[0] = replace(units[0], gate=None, source=None, drain=None)
    outcome = check_pair(tmp_path, Drawing(units))["dummies"]
    assert_fails(outcome, "pair dummy", "at its left end", "is one of the d1 devices")


def test_dummy_in_another_row_does_not_count(tmp_path):
    units = pair_units()
    units[0] = replace(units[0], y=3 * WIDTH)
    outcome = check_pair(tmp_path, Drawing(units))["dummies"]
    assert_fails(outcome, "pair dummy", "at its left end")


@pytest.mark.xfail(strict=True, reason="listed miss: a rail-tied dummy of another structure further along "
                                       "the row stands in for the pair's missing end dummy")
def test_distant_dummy_does_not_stand_in_for_a_missing_end_dummy(tmp_path):
    units = pair_units()
    units[-1] = replace(units[-1], x=units[-1].x + 10 * PITCH)
    outcome = check_pair(tmp_path, Drawing(units))["dummies"]
    assert_fails(outcome, "pair dummy", "at its right end")


# polygon moments

class Outline:
    """A polygon that gives its points in the order written; klayout's own polygons always run clockwise."""

    def __init__(self, hull, holes=()):
        self.hull = [db.Point(*point) for point in hull]
        self.openings = [[db.Point(*point) for point in hole] for hole in holes]

    def each_point_hull(self):
        return iter(self.hull)

    def holes(self):
        return len(self.openings)

    def each_point_hole(self, index):
        return iter(self.openings[index])


L_SHAPE = [(0, 0), (300, 0), (300, 100), (100, 100), (100, 200), (0, 200)]
SQUARE_HOLE = [(20, 20), (60, 20), (60, 60), (20, 60)]


@pytest.mark.parametrize("holes", [(), (SQUARE_HOLE,)], ids=["solid", "holed"])
@pytest.mark.parametrize("hull_order, hole_order", [(1, 1), (1, -1), (-1, 1), (-1, -1)],
                         ids=["both anticlockwise", "hole clockwise", "hull clockwise", "both clockwise"])
def test_polygon_moments_do_not_depend_on_the_orientation(holes, hull_order, hole_order):
    # The L of a 300 by 100 and a 100 by 100 rectangle, less a 40 by 40 hole centred on (40, 40).
    outline = Outline(L_SHAPE[::hull_order], [hole[::hole_order] for hole in holes])
    twice_area, moment_x, moment_y = matching._polygon_moments(outline)
    parts = [(30000, 150, 50), (10000, 50, 150)] + [(-1600, 40, 40)] * len(holes)
    area = sum(part for part, _, _ in parts)
    assert twice_area == 2 * area > 0
    assert Fraction(moment_x, 3 * twice_area) == Fraction(sum(part * x for part, x, _ in parts), area)
    assert Fraction(moment_y, 3 * twice_area) == Fraction(sum(part * y for part, _, y in parts), area)

    polygon = db.Polygon([db.Point(*point) for point in L_SHAPE])
    for hole in holes:
        polygon.insert_hole([db.Point(*point) for point in hole])
    assert matching._polygon_moments(polygon) == (twice_area, moment_x, moment_y)


# centroid

@pytest.mark.parametrize("rotated", [False, True])
def test_drawn_common_centroid_mirror_passes(tmp_path, rotated):
    outcomes = check_mirror(tmp_path, Drawing(mirror_units(rotated_top_row=rotated)))
    assert_passes(outcomes["dummies"])
    assert_passes(outcomes["centroid"])
    assert outcomes["centroid"].line().startswith("pass centroid mirror_example mirror mirror: ")
    assert "both ends of 2 rows" in outcomes["dummies"].detail


def test_two_units_of_different_groups_swapped_fail(tmp_path):
    units = mirror_units()
    first, second = find(units, drain="in"), find(units, drain="out1")
    units[first], units[second] = replace(units[first], x=units[second].x), replace(units[second], x=units[first].x)
    outcome = check_mirror(tmp_path, Drawing(units))["centroid"]
    assert_fails(outcome, "centroid")
    group, distance = expected_worst(units, ("in", "out1", "out2"))
    assert f"the centroid of {group} lies" in outcome.detail
    assert reported_distance(outcome) == pytest.approx(distance, abs=1e-4)


@pytest.mark.parametrize("dx, tolerance, passes", [
    (15, "0.005", True),
    (18, "0.005", False),
    (15, "0.0049", False),
    (15, "0.0051", True),
])
def test_centroid_offset_against_tolerance(tmp_path, dx, tolerance, passes):
    # Moving one of the six units by dx moves its group off the common centroid by dx / 3.
    units = moved(mirror_units(), find(mirror_units(), drain="out1"), dx)
    outcome = check_mirror(tmp_path, Drawing(units), tolerance=tolerance)["centroid"]
    if passes:
        assert_passes(outcome)
    else:
        assert_fails(outcome, "centroid", "the centroid of out1")
    assert reported_distance(outcome) == pytest.approx(dx / 3000, abs=1e-4)


@pytest.mark.parametrize("moves, worst", [
    ({"in": (30, 0), "out1": (-60, 0)}, "out1"),
    ({"in": (-60, 0), "out1": (30, 0)}, "in"),
    ({"in": (0, 30), "out1": (40, 0)}, "out1"),
    ({"in": (40, 0), "out1": (0, 30)}, "in"),
])
def test_worse_of_two_groups_off_the_centroid_is_reported(tmp_path, moves, worst):
    units = mirror_units()
    for group, (dx, dy) in moves.items():
        units = moved(units, find(units, drain=group), dx, dy)
    outcome = check_mirror(tmp_path, Drawing(units))["centroid"]
    group, distance = expected_worst(units, ("in", "out1", "out2"))
    assert group == worst
    assert_fails(outcome, "centroid", f"the centroid of {worst} lies")
    assert reported_distance(outcome) == pytest.approx(distance, abs=1e-4)


def test_device_on_two_group_nets_fails(tmp_path):
    units = mirror_units()
    index = find(units, drain="out1")
    units[index] = replace(units[index], source="in")
    outcomes = check_mirror(tmp_path, Drawing(units))
    for outcome in outcomes.values():
        assert_fails(outcome, "has diffusions on both in and out1")


def test_group_shorted_to_the_rail_fails(tmp_path):
    drawing = Drawing(mirror_units())
    path = write_gds(tmp_path, drawing, "mirror_example")
    target = db.Layout()
    target.read(str(path))
    units = drawing.units
    point = units[find(units, drain="out2")].trans() * terminals(WIDTH)["drain"]
    target.cell("mirror_example").shapes(target.layer(*METAL2_TEXT)).insert(db.Text("b", db.Trans(point.to_v())))
    target.write(str(path))
    constraints = tmp_path / "mirror_example.toml"
    constraints.write_text(mirror_text())
    for outcome in matching.check_file(constraints, tmp_path):
        assert_fails(outcome, "b and out2 are one net")


# hierarchy and labels

@pytest.mark.parametrize("orientation, passes", [("R180", True), ("R0", False)])
def test_mirrored_and_rotated_units_are_placed_as_their_instances_say(tmp_path, orientation, passes):
    # The gate sits 0.1 um off the middle of the unit, so the mirrored and the rotated unit of in balance
    # the two plain units of out only when both instances are taken as placed.
    units = [dummy(0), dummy(5 * PITCH, orientation="R180"),
             device(PITCH, "in", "b", "in", orientation="M90"), device(2 * PITCH, "in", "b", "out"),
             device(2 * PITCH + 1600, "in", "b", "out"), device(4 * PITCH, "in", "b", "in", orientation=orientation)]
    outcomes = check_mirror(tmp_path, Drawing(units), groups=("in", "out"), tolerance="0.001")
    assert_passes(outcomes["dummies"])
    group, distance = expected_worst(units, ("in", "out"))
    if passes:
        assert distance == 0
        assert_passes(outcomes["centroid"])
    else:
        assert_fails(outcomes["centroid"], "centroid", f"the centroid of {group}")
    assert reported_distance(outcomes["centroid"]) == pytest.approx(distance, abs=1e-4)


@pytest.mark.parametrize("units", [pair_units, mirror_units])
def test_units_inside_a_rotated_block_pass(tmp_path, units):
    drawing = Drawing(units(), block=True)
    if units is pair_units:
        outcomes = check_pair(tmp_path, drawing)
    else:
        outcomes = check_mirror(tmp_path, drawing)
    for outcome in outcomes.values():
        assert_passes(outcome)


def test_rotated_block_moved_by_one_grid_step_fails(tmp_path):
    units = pair_units()
    outcome = check_pair(tmp_path, Drawing(moved(units, 1, 5), block=True))["symmetry"]
    assert_fails(outcome, "asymmetric pair")


def test_labels_inside_unit_cells_name_no_top_net(tmp_path):
    # Were the unit's own labels taken, every unit's drain would carry d2 and the pair would fail.
    drawing = Drawing(pair_units(), unit_labels=("b", "d2", "ga"))
    outcomes = check_pair(tmp_path, drawing)
    for outcome in outcomes.values():
        assert_passes(outcome)


@pytest.mark.parametrize("layer", [METAL1_TEXT, METAL2_TEXT, METAL3_TEXT, METAL1_PIN, METAL2_PIN, METAL3_PIN])
def test_labels_on_every_label_layer_name_nets(tmp_path, layer):
    drawing = Drawing(pair_units(), label_layers={"b": layer, "d1": layer, "d2": layer})
    for outcome in check_pair(tmp_path, drawing).values():
        assert_passes(outcome)


def test_label_on_another_purpose_names_nothing(tmp_path):
    drawing = Drawing(pair_units(), label_layers={"d2": (10, 0)})
    for outcome in check_pair(tmp_path, drawing).values():
        assert_fails(outcome, "no device has a diffusion on net d2")


# inputs

def test_missing_gds_fails(tmp_path):
    path = tmp_path / "pair_example.toml"
    path.write_text(pair_text())
    outcomes = matching.check_file(path, tmp_path)
    assert [outcome.check for outcome in outcomes] == ["symmetry", "dummies"]
    for outcome in outcomes:
        assert_fails(outcome, "no GDS")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "mirror_example.gds").write_bytes(b"not a layout")
    path = tmp_path / "mirror_example.toml"
    path.write_text(mirror_text())
    outcomes = matching.check_file(path, tmp_path)
    assert [outcome.check for outcome in outcomes] == ["dummies", "centroid"]
    for outcome in outcomes:
        assert_fails(outcome, "cannot be read")


def test_cell_not_in_gds_fails(tmp_path):
    write_gds(tmp_path, Drawing(pair_units()), "pair_example")
    shutil.copyfile(tmp_path / "pair_example.gds", tmp_path / "other.gds")
    path = tmp_path / "other.toml"
    path.write_text(pair_text(cell="other"))
    for outcome in matching.check_file(path, tmp_path):
        assert_fails(outcome, "no top cell other")


PAIR = pair_text()
MIRROR = mirror_text(cell="pair_example")


@pytest.mark.parametrize("text, words", [
    ('cell = "pair_example\n', "cannot be read"),
    (PAIR + 'colour = "red"\n', "unknown keys colour"),
    (PAIR + "side = 1\n", "pair[0]: unknown keys side"),
    (MIRROR + "rows = 2\n", "mirror[0]: unknown keys rows"),
    (PAIR.replace("margin_um = 0.5\n", ""), "pair[0]: missing keys margin_um"),
    (MIRROR.replace('rail = "b"\n', ""), "mirror[0]: missing keys rail"),
    (PAIR.replace('cell = "pair_example"\n', ""), "missing key cell"),
    (pair_text(cell="other"), "file name"),
    (pair_text(devices=("d1",)), "devices"),
    (pair_text(devices=("d1", "d1")), "names a net twice"),
    (pair_text(devices=("d1", "d2", "d3")), "exactly 2"),
    (pair_text(devices=("d1", "")), "devices"),
    (PAIR.replace('devices = ["d1", "d2"]', 'devices = "d1"'), "devices"),
    (mirror_text(cell="pair_example", groups=("in",)), "groups"),
    (mirror_text(cell="pair_example", groups=("in", "in")), "names a net twice"),
    (PAIR.replace('"d2"', "2"), "devices"),
    (pair_text(margin="0"), "margin_um"),
    (pair_text(margin="-1.0"), "margin_um"),
    (pair_text(margin='"0.5"'), "margin_um"),
    (pair_text(margin="true"), "margin_um"),
    (pair_text(margin="nan"), "margin_um"),
    (pair_text(margin="inf"), "margin_um"),
    (mirror_text(cell="pair_example", tolerance="0"), "tolerance_um"),
    (mirror_text(cell="pair_example", tolerance="-0.005"), "tolerance_um"),
    (pair_text(rail=""), "rail"),
    (pair_text(rail="d1"), "rail: 'd1' is also one of the matched nets"),
    (PAIR.replace('name = "input"', "name = 3"), "name"),
    (PAIR + PAIR.split("\n\n", 1)[1], "used by an earlier [[pair]] entry"),
    ('cell = "pair_example"\npair = 3\n', "pair: is not an array"),
    ('cell = "pair_example"\npair = [3]\n', "pair[0]: is not a table"),
    ('cell = "pair_example"\n', "no [[guard_ring]], [[pair]] or [[mirror]] entry"),
    ('cell = "pair_example"\npair = []\n', "no [[guard_ring]], [[pair]] or [[mirror]] entry"),
])
def test_garbled_constraints_fail(tmp_path, text, words):
    write_gds(tmp_path, Drawing(pair_units()), "pair_example")
    path = tmp_path / "pair_example.toml"
    path.write_text(text)
    [outcome] = matching.check_file(path, tmp_path)
    assert_fails(outcome, words)
    assert outcome.line().startswith(f"fail matching {path}: ")


def test_constraints_not_text_fail(tmp_path):
    path = tmp_path / "pair_example.toml"
    path.write_bytes(b"\xff\xfe\x00cell")
    [outcome] = matching.check_file(path, tmp_path)
    assert_fails(outcome, "cannot be read")


def test_constraints_without_matching_entries_give_no_outcome(tmp_path):
    path = tmp_path / "ringed.toml"
    path.write_text('cell = "ringed"\n\n[[guard_ring]]\nnet = "b"\nkind = "ptap"\nencloses = []\n'
                    "max_contact_gap_um = 0.5\n")
    assert matching.check_file(path, tmp_path) == []


# guard ring loader and command

def test_guard_ring_check_accepts_a_file_of_matching_entries_only(tmp_path):
    path = tmp_path / "pair_example.toml"
    path.write_text(pair_text() + mirror_text(cell="pair_example").split("\n\n", 1)[1])
    assert guard_ring.check_file(path, tmp_path) == []


@pytest.mark.parametrize("text", ['cell = "pair_example"\n', 'cell = "pair_example"\npair = []\n',
                                  'cell = "pair_example"\npair = 3\n'])
def test_guard_ring_check_still_wants_some_entry(tmp_path, text):
    path = tmp_path / "pair_example.toml"
    path.write_text(text)
    [outcome] = guard_ring.check_file(path, tmp_path)
    assert not outcome.passed
    assert "no [[guard_ring]] entry" in outcome.detail


def test_guard_ring_entry_beside_a_pair_is_still_checked(tmp_path):
    write_gds(tmp_path, Drawing(pair_units()), "pair_example")
    path = tmp_path / "pair_example.toml"
    path.write_text(pair_text() + '\n[[guard_ring]]\nnet = "b"\nkind = "ptap"\nencloses = []\n'
                    "max_contact_gap_um = 0.5\n")
    [outcome] = guard_ring.check_file(path, tmp_path)
    assert not outcome.passed
    assert "no closed ptap guard ring" in outcome.detail


def test_check_layout_prints_the_matching_outcomes(tmp_path, capsys):
    write_gds(tmp_path, Drawing(pair_units()), "pair_example")
    write_gds(tmp_path, Drawing(mirror_units()), "mirror_example")
    (tmp_path / "pair_example.toml").write_text(pair_text())
    (tmp_path / "mirror_example.toml").write_text(mirror_text())
    assert layout.run(tmp_path, tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [
        "pass dummies mirror_example mirror mirror",
        "pass centroid mirror_example mirror mirror",
        "pass symmetry pair_example pair input",
        "pass dummies pair_example pair input",
    ]


def test_check_layout_fails_on_a_matching_failure(tmp_path, capsys):
    units = pair_units()
    del units[0]
    write_gds(tmp_path, Drawing(units), "pair_example")
    (tmp_path / "pair_example.toml").write_text(pair_text())
    assert layout.run(tmp_path, tmp_path) == 1
    lines = capsys.readouterr().out.splitlines()
    assert not any("guard ring" in line for line in lines)
    assert any(line.startswith("fail dummies pair_example pair input: ") and "pair dummy" in line for line in lines)


def test_check_layout_prints_guard_ring_outcomes_first(tmp_path, capsys):
    write_gds(tmp_path, Drawing(pair_units()), "pair_example")
    (tmp_path / "pair_example.toml").write_text(pair_text() + '\n[[guard_ring]]\nnet = "b"\nkind = "ptap"\n'
                                                 "encloses = []\nmax_contact_gap_um = 0.5\n")
    assert layout.run(tmp_path, tmp_path) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" pair_example")[0] for line in lines] == ["fail guard ring", "pass symmetry", "pass dummies"]
