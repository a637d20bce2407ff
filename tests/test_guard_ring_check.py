"""The own guard-ring check on drawn rings and on the catalogue build."""

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from quadbias.__main__ import build, main
from quadbias.checks import guard_ring
from quadbias.primitives import GuardRing
from quadbias.views import gds

ROOT = Path(__file__).resolve().parents[1]

# layers as the constraints format states them, not as the technology table has them
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA1 = (19, 0)
PSD = (14, 0)
NWELL = (31, 0)

CONTACT = 160
WIDTH = 300
INSET = (WIDTH - CONTACT) // 2
DEVICE = [(ACTIV, db.Box(0, 0, 600, 400)), (GATPOLY, db.Box(200, -100, 400, 500))]
OUTSIDE = (-1500, 0)
WRAPPER_OFFSET = (3000, 2000)


@dataclass
class Drawing:
    outer: db.Box
    shapes: list
    texts: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    wrapped: bool = False

    def left_side(self) -> tuple:
        return self.outer.left + WIDTH // 2, self.outer.center().y

    def right_side(self) -> tuple:
        return self.outer.right - WIDTH // 2, self.outer.center().y

    def centre(self) -> tuple:
        return self.outer.center().x, self.outer.center().y

    def inside(self) -> tuple:
        """Where the device sits in the middle of the ring."""
        x, y = self.centre()
        return x - x % 5 - 300, y - y % 5 - 200


def ring_boxes(outer: db.Box, width: int) -> list:
    inner = outer.enlarged(-width, -width)
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top)]


def ring(along: int = 400, across: int = 400, kind: str = "ptap") -> Drawing:
    """Closed tap ring with Metal1 over it, labelled b on its left side.

    Contacts sit on the centre line, `along` apart on the bottom and top sides
    and `across` apart on the left and right sides, edge to edge.
    """
    columns = [INSET + i * (CONTACT + along) for i in range(9)]
    rows = [INSET + j * (CONTACT + across) for j in range(7)]
    outer = db.Box(0, 0, columns[-1] + CONTACT + INSET, rows[-1] + CONTACT + INSET)

    shapes = [(ACTIV, box) for box in ring_boxes(outer, WIDTH)]
    shapes += [(METAL1, box) for box in ring_boxes(outer, WIDTH)]
    places = {(x, y) for x in columns for y in (rows[0], rows[-1])}
    places |= {(x, y) for x in (columns[0], columns[-1]) for y in rows}
    shapes += [(CONT, db.Box(x, y, x + CONTACT, y + CONTACT)) for x, y in sorted(places)]
    if kind == "ptap":
        shapes += [(PSD, box) for box in ring_boxes(outer.enlarged(30, 30), WIDTH + 60)]
    else:
        shapes.append((NWELL, outer.enlarged(240, 240)))
    drawing = Drawing(outer, shapes)
    drawing.texts = [(METAL1_PIN, "b", *drawing.left_side())]
    drawing.devices = [drawing.inside()]
    return drawing


def write_gds(directory: Path, drawing: Drawing, cell: str = "ringed") -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    device = layout.create_cell("device")
    for layer, box in DEVICE:
        device.shapes(layout.layer(*layer)).insert(box)
    parent, offset = top, (0, 0)
    if drawing.wrapped:
        parent, offset = layout.create_cell("wrapper"), WRAPPER_OFFSET
        top.insert(db.CellInstArray(parent.cell_index(), db.Trans(*offset)))
    for x, y in drawing.devices:
        parent.insert(db.CellInstArray(device.cell_index(), db.Trans(x - offset[0], y - offset[1])))
    for layer, box in drawing.shapes:
        top.shapes(layout.layer(*layer)).insert(box)
    for layer, text, x, y in drawing.texts:
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))
    path = directory / f"{cell}.gds"
    layout.write(str(path))
    return path


def constraints(cell="ringed", net="b", kind="ptap", encloses=("device",), gap="0.5") -> str:
    names = ", ".join(f'"{name}"' for name in encloses)
    return (f'cell = "{cell}"\n\n[[guard_ring]]\nnet = "{net}"\nkind = "{kind}"\n'
            f"encloses = [{names}]\nmax_contact_gap_um = {gap}\n")


def check(directory: Path, drawing: Drawing, text: str = None, cell: str = "ringed"):
    write_gds(directory, drawing, cell)
    path = directory / f"{cell}.toml"
    path.write_text(text if text is not None else constraints(cell))
    outcomes = guard_ring.check_file(path, directory)
    assert len(outcomes) == 1
    return outcomes[0]


def assert_fails(outcome, words: str):
    assert not outcome.passed, outcome.line()
    assert outcome.line().startswith("fail guard ring")
    assert words in outcome.detail, outcome.line()


def replace_layer(drawing: Drawing, old, new) -> Drawing:
    drawing.shapes = [(new if layer == old else layer, box) for layer, box in drawing.shapes]
    return drawing


def shifted(drawing: Drawing, dx: int, dy: int) -> Drawing:
    move = db.Trans(dx, dy)
    return Drawing(drawing.outer.transformed(move),
                   [(layer, box.transformed(move)) for layer, box in drawing.shapes],
                   [(layer, text, x + dx, y + dy) for layer, text, x, y in drawing.texts],
                   [(x + dx, y + dy) for x, y in drawing.devices])


def cut_bottom(drawing: Drawing, layer) -> Drawing:
    """Split the bottom side of the ring on one layer by a single 5 nm grid step."""
    index = next(i for i, (each, _) in enumerate(drawing.shapes) if each == layer)
    box = drawing.shapes[index][1]
    middle = box.center().x
    drawing.shapes[index:index + 1] = [(layer, db.Box(box.left, box.bottom, middle, box.top)),
                                       (layer, db.Box(middle + 5, box.bottom, box.right, box.top))]
    return drawing


@pytest.fixture(scope="module")
def catalogue_gds(tmp_path_factory) -> Path:
    root = tmp_path_factory.mktemp("catalogue")
    build(root, views=False)
    return root / "build/gds"


def test_catalogue_ring_passes(catalogue_gds):
    path = ROOT / "constraints/nmos_w1_l0p45_nf4_top_ring_w0p3.toml"
    [outcome] = guard_ring.check_file(path, catalogue_gds)
    assert outcome.passed, outcome.line()


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_drawn_ring_passes(tmp_path, kind):
    outcome = check(tmp_path, ring(kind=kind), constraints(kind=kind))
    assert outcome.passed, outcome.line()
    assert outcome.line().startswith("pass guard ring ringed net b")


def test_ring_enclosing_nothing_passes(tmp_path):
    drawing = ring()
    drawing.devices = []
    outcome = check(tmp_path, drawing, constraints(encloses=()))
    assert outcome.passed, outcome.line()


@pytest.mark.parametrize("gap", ["0.1", "0.5", "0.505"])
@pytest.mark.parametrize("side", ["along", "across"])
@pytest.mark.parametrize("extra", [0, 5])
def test_contact_gap_against_tolerance(tmp_path, gap, side, extra):
    tolerance = round(float(gap) * 1000)
    drawing = ring(**{"along": tolerance - 50, "across": tolerance - 50, side: tolerance + extra})
    outcome = check(tmp_path, drawing, constraints(gap=gap))
    if extra:
        assert_fails(outcome, "no contact")
    else:
        assert outcome.passed, outcome.line()


def test_contact_gap_is_reported_where_it_lies(tmp_path):
    drawing = ring()
    place = db.Point(INSET + 4 * (CONTACT + 400), INSET)
    drawing.shapes = [(layer, box) for layer, box in drawing.shapes if layer != CONT or box.p1 != place]
    outcome = check(tmp_path, drawing)
    assert_fails(outcome, "no contact near (2.39, 0.15) um")


def without_corner_contact(drawing: Drawing, corner: str) -> Drawing:
    """Leave out the contact in the bottom right or top left corner of the ring."""
    outer = drawing.outer
    if corner == "bottom right":
        place = db.Point(outer.right - INSET - CONTACT, outer.bottom + INSET)
    else:
        place = db.Point(outer.left + INSET, outer.top - INSET - CONTACT)
    kept = [(layer, box) for layer, box in drawing.shapes if layer != CONT or box.p1 != place]
    assert len(kept) == len(drawing.shapes) - 1
    drawing.shapes = kept
    return drawing


@pytest.mark.parametrize("corner", ["bottom right", "top left"])
@pytest.mark.parametrize("across, passes", [(795, True), (805, False)])
def test_contact_gap_round_a_corner_is_measured_straight(tmp_path, corner, across, passes):
    # Gaps of 600 and 795 nm leave the neighbours round the corner 996 nm apart, 600 and 805 nm leave 1004 nm.
    drawing = without_corner_contact(ring(along=600, across=across), corner)
    outcome = check(tmp_path, drawing, constraints(gap="1.0"))
    if passes:
        assert outcome.passed, outcome.line()
    else:
        assert_fails(outcome, "no contact")


def changed_contacts(source: Path, cell: str, directory: Path, change) -> Path:
    """Write the built cell to `directory` after `change` has worked on its contact shapes."""
    layout = db.Layout()
    layout.read(str(source / f"{cell}.gds"))
    change(layout.cell(cell).shapes(layout.find_layer(*CONT)))
    path = directory / f"{cell}.gds"
    layout.write(str(path))
    return path


def contact_at(shapes, box: db.Box):
    [shape] = [shape for shape in shapes.each() if shape.box == box]
    return shape


def without(shapes, boxes: list):
    for box in boxes:
        shapes.erase(contact_at(shapes, box))


def built_ring(directory: Path, ring: GuardRing) -> Path:
    """GDS and constraints of a ring described in the test, with the catalogue's 1 um tolerance."""
    gds.write(ring, directory / f"{ring.name}.gds")
    path = directory / f"{ring.name}.toml"
    path.write_text(constraints(cell=ring.name, net="tap", kind=ring.kind, encloses=(), gap="1.0"))
    return path


def place(outcome) -> tuple:
    x, y = re.search(r"no contact near \(([-0-9.]+), ([-0-9.]+)\) um", outcome.detail).groups()
    return float(x), float(y)


def test_gap_beside_a_narrow_hole_is_measured_along_the_band(catalogue_gds, tmp_path):
    # Without these four contacts the left side has none from y 0.26 to 1.635 um, 1.75 um along the band,
    # while the contacts of the right side lie 0.505 um away across the 0.365 um hole.
    name = "ring_ptap_0p365x2_w0p3"
    deleted = [db.Box(100, y, 260, y + 160) for y in (100, 480, 865, 1250)]
    changed_contacts(catalogue_gds, name, tmp_path, lambda shapes: without(shapes, deleted))
    [outcome] = guard_ring.check_file(ROOT / f"constraints/{name}.toml", tmp_path)
    assert_fails(outcome, "no contact near")
    x, y = place(outcome)
    assert 0.03 <= x <= 0.33 and 0.26 <= y <= 1.635, outcome.line()


def opened_side(shapes, side: str, gap: int):
    """Leave out the third and fourth contacts of the left column or bottom row and move the fifth to `gap` nm."""
    axis = 1 if side == "left" else 0
    first = min(shape.box.left if side == "left" else shape.box.bottom for shape in shapes.each())
    row = sorted((shape.box for shape in shapes.each()
                  if (shape.box.left if side == "left" else shape.box.bottom) == first),
                 key=lambda box: box.p1.y if axis else box.p1.x)
    without(shapes, row[2:4])
    shift = row[1].p2.y + gap - row[4].p1.y if axis else row[1].p2.x + gap - row[4].p1.x
    assert 0 < shift <= 10
    contact_at(shapes, row[4]).box = row[4].moved(0, shift) if axis else row[4].moved(shift, 0)


@pytest.mark.parametrize("width, height, kind, side", [(0.365, 2.0, "ptap", "left"), (2.0, 0.21, "ntap", "bottom")])
@pytest.mark.parametrize("extra", [0, 5])
def test_gap_beside_a_narrow_hole_against_tolerance(tmp_path, width, height, kind, side, extra):
    ring = GuardRing(width, height, kind)
    source = tmp_path / "built"
    source.mkdir()
    path = built_ring(source, ring)
    changed_contacts(source, ring.name, tmp_path, lambda shapes: opened_side(shapes, side, 1000 + extra))
    [outcome] = guard_ring.check_file(path, tmp_path)
    if extra:
        assert_fails(outcome, "no contact")
    else:
        assert outcome.passed, outcome.line()


@pytest.mark.parametrize("shift, passes", [(0, False), (200, True)])
def test_gap_round_a_corner_of_a_narrow_hole(catalogue_gds, tmp_path, shift, passes):
    # Without the middle and right contacts of the bottom side, the bottom left contact is 0.924 um from the
    # top right one straight across the 0.21 um hole but 1.077 um along the band round the hole's end.
    # Moved 0.2 um to the right it is 0.878 um from it along the band.
    name = "ring_ntap_0p715x0p21_w0p3"
    corner = db.Box(310, 310, 470, 470)

    def change(shapes):
        without(shapes, [db.Box(815, 310, 975, 470), db.Box(1325, 310, 1485, 470)])
        contact_at(shapes, corner).box = corner.moved(shift, 0)

    changed_contacts(catalogue_gds, name, tmp_path, change)
    [outcome] = guard_ring.check_file(ROOT / f"constraints/{name}.toml", tmp_path)
    if passes:
        assert outcome.passed, outcome.line()
    else:
        assert_fails(outcome, "no contact")


def contact_box(x: int, y: int) -> db.Box:
    return db.Box(x, y, x + CONTACT, y + CONTACT)


def test_gap_round_the_short_end_of_a_narrow_hole_is_named(catalogue_gds, tmp_path):
    # Without these three contacts the left contact at y 0.865 um and the right one at y 0.48 um are 1.07 um
    # apart along the band round the bottom of the 0.365 um hole, but only 0.553 um apart straight across it.
    name = "ring_ptap_0p365x2_w0p3"
    deleted = [contact_box(x, y) for x, y in ((100, 480), (100, 100), (765, 100))]
    changed_contacts(catalogue_gds, name, tmp_path, lambda shapes: without(shapes, deleted))
    [outcome] = guard_ring.check_file(ROOT / f"constraints/{name}.toml", tmp_path)
    assert_fails(outcome, "has a stretch longer than 1 um with no contact near")
    x, y = place(outcome)
    assert 0.03 <= x <= 0.995 and 0.03 <= y <= (0.48 if x >= 0.695 else 0.865), outcome.line()


# Each deletion leaves 1.07 um along the band round one end of the 0.365 um hole, or 1.075 um round the
# 0.37 um hole, from the third contact of one side round both corners to the second contact of the other.
@pytest.mark.parametrize("name, end, deleted", [
    ("ring_ptap_0p365x2_w0p3", "bottom", [(100, 480), (100, 100), (765, 100)]),
    ("ring_ptap_0p365x2_w0p3", "bottom", [(765, 480), (765, 100), (100, 100)]),
    ("ring_ptap_0p365x2_w0p3", "top", [(100, 2020), (100, 2400), (765, 2400)]),
    ("ring_ptap_0p365x2_w0p3", "top", [(765, 2020), (765, 2400), (100, 2400)]),
    ("ring_ptap_0p37x2_w0p3", "bottom", [(100, 480), (100, 100), (770, 100)]),
    ("ring_ptap_0p37x2_w0p3", "bottom", [(770, 480), (770, 100), (100, 100)]),
    ("ring_ptap_0p37x2_w0p3", "top", [(100, 2020), (100, 2400), (770, 2400)]),
    ("ring_ptap_0p37x2_w0p3", "top", [(770, 2020), (770, 2400), (100, 2400)]),
])
def test_gap_round_the_short_end_of_a_narrow_hole_fails(catalogue_gds, tmp_path, name, end, deleted):
    boxes = [contact_box(*at) for at in deleted]
    changed_contacts(catalogue_gds, name, tmp_path, lambda shapes: without(shapes, boxes))
    [outcome] = guard_ring.check_file(ROOT / f"constraints/{name}.toml", tmp_path)
    assert_fails(outcome, "no contact near")
    x, y = place(outcome)
    assert (y < 0.865) if end == "bottom" else (y > 1.795), outcome.line()


@pytest.mark.parametrize("name, deleted, moved, shift, passes", [
    # Moving the third contact of the long side down leaves the gap round both corners of the hole's end at
    # 0.996 um for the larger shift of each cell and 1.006 um for the smaller.
    ("ring_ptap_0p365x2_w0p3", [(100, 480), (100, 100), (765, 100)], (100, 865), -75, True),
    ("ring_ptap_0p365x2_w0p3", [(100, 480), (100, 100), (765, 100)], (100, 865), -65, False),
    ("ring_ptap_0p365x2_w0p3", [(765, 480), (765, 100), (100, 100)], (765, 865), -75, True),
    ("ring_ptap_0p365x2_w0p3", [(765, 480), (765, 100), (100, 100)], (765, 865), -65, False),
    ("ring_ptap_0p37x2_w0p3", [(100, 480), (100, 100), (770, 100)], (100, 865), -80, True),
    ("ring_ptap_0p37x2_w0p3", [(100, 480), (100, 100), (770, 100)], (100, 865), -70, False),
    ("ring_ptap_0p37x2_w0p3", [(770, 480), (770, 100), (100, 100)], (770, 865), -80, True),
    ("ring_ptap_0p37x2_w0p3", [(770, 480), (770, 100), (100, 100)], (770, 865), -70, False),
    # With the corner contact of one side of the hole's end kept, the gap from it round the other corner to
    # the third contact of the other side, moved up, is 0.995 um for the smaller shift of each cell and
    # 1.005 um for the larger. Straight across the hole's corner it is some 0.2 um shorter.
    ("ring_ptap_0p365x2_w0p3", [(765, 100), (765, 480)], (765, 865), 15, True),
    ("ring_ptap_0p365x2_w0p3", [(765, 100), (765, 480)], (765, 865), 25, False),
    ("ring_ptap_0p365x2_w0p3", [(100, 100), (100, 480)], (100, 865), 15, True),
    ("ring_ptap_0p365x2_w0p3", [(100, 100), (100, 480)], (100, 865), 25, False),
    ("ring_ptap_0p37x2_w0p3", [(770, 100), (770, 480)], (770, 865), 10, True),
    ("ring_ptap_0p37x2_w0p3", [(770, 100), (770, 480)], (770, 865), 20, False),
    ("ring_ptap_0p37x2_w0p3", [(100, 100), (100, 480)], (100, 865), 10, True),
    ("ring_ptap_0p37x2_w0p3", [(100, 100), (100, 480)], (100, 865), 20, False),
])
def test_gap_round_the_short_end_against_tolerance(catalogue_gds, tmp_path, name, deleted, moved, shift, passes):
    def change(shapes):
        without(shapes, [contact_box(*at) for at in deleted])
        contact_at(shapes, contact_box(*moved)).box = contact_box(*moved).moved(0, shift)

    changed_contacts(catalogue_gds, name, tmp_path, change)
    [outcome] = guard_ring.check_file(ROOT / f"constraints/{name}.toml", tmp_path)
    if passes:
        assert outcome.passed, outcome.line()
    else:
        assert_fails(outcome, "no contact near")


@pytest.mark.parametrize("right, pockets", [(300, 2), (305, 4)])
def test_corner_pocket_needs_a_contact_beside_each_edge(right, pockets):
    # The hole's bottom edge runs from x 300 to 2300, so the contact in the bottom left corner of the ring
    # lies beside it only once it reaches past x 300.
    hole = db.Polygon(db.Box(300, 300, 2300, 2300))
    ring = db.Region(db.Box(0, 0, 2600, 2600)) - db.Region(hole)
    contacts = db.Region()
    for box in (db.Box(1220, 2370, 1380, 2530), db.Box(70, 1220, 230, 1380), db.Box(2370, 1220, 2530, 1380),
                db.Box(right - CONTACT, 70, right, 230)):
        contacts.insert(box)
    beside = guard_ring._edges_with_contacts(ring, hole, contacts)
    assert guard_ring._corner_pockets(hole, 1000, 210, beside).count() == pockets


@pytest.mark.parametrize("shape", [
    db.Region(db.Box(0, 0, 160, 160)),
    db.Region(db.Box(0, 0, 1000, 300)) + db.Region(db.Box(0, 0, 300, 900)),
    db.Region(db.Box(0, 0, 1000, 800)) - db.Region(db.Box(300, 300, 700, 500)),
])
@pytest.mark.parametrize("radius", [100, 333])
def test_round_growth_matches_klayout_on_rectilinear_shapes(shape, radius):
    grown = guard_ring._round_grown(shape, radius)
    assert (grown ^ shape.minkowski_sum(guard_ring._disc(radius))).is_empty()


def test_round_growth_of_a_slanted_shape_is_the_hull_of_its_vertex_sums():
    corners = [db.Point(0, 0), db.Point(700, 0), db.Point(0, 1900)]
    disc = list(guard_ring._disc(100).each_point_hull())
    sums = {(corner.x + point.x, corner.y + point.y) for corner in corners for point in disc}
    [grown] = guard_ring._round_grown(db.Region(db.Polygon(corners)), 100).merged().each()
    assert grown.is_convex()
    assert all((point.x, point.y) in sums for point in grown.each_point_hull())
    assert all(grown.inside(db.Point(x, y)) for x, y in sums)


def test_ring_without_contacts_fails(tmp_path):
    drawing = ring()
    drawing.shapes = [(layer, box) for layer, box in drawing.shapes if layer != CONT]
    assert_fails(check(tmp_path, drawing), "no contact")


def narrow_left_implant(drawing: Drawing, kind: str, covered: int) -> Drawing:
    """Let the implant of the tap cover only `covered` nm of the Activ width on the left side.

    pSD keeps to the outer edge of the side and NWell to the inner edge, so at
    75 nm the contacts on the centre line overlap the tap by 5 nm.
    """
    outer = drawing.outer
    drawing.shapes = [(layer, box) for layer, box in drawing.shapes if layer not in (PSD, NWELL)]
    if kind == "ptap":
        boxes = ring_boxes(outer.enlarged(30, 30), WIDTH + 60)
        left = boxes[2]
        boxes[2] = db.Box(left.left, left.bottom, outer.left + covered, left.top)
        drawing.shapes += [(PSD, box) for box in boxes]
    else:
        well = outer.enlarged(240, 240)
        drawing.shapes.append((NWELL, db.Box(outer.left + WIDTH - covered, well.bottom, well.right, well.top)))
    return drawing


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("covered, passes", [(75, False), (WIDTH, True)])
def test_contact_only_overlapping_the_tap_does_not_count(tmp_path, kind, covered, passes):
    drawing = narrow_left_implant(ring(kind=kind), kind, covered)
    outcome = check(tmp_path, drawing, constraints(kind=kind))
    if passes:
        assert outcome.passed, outcome.line()
    else:
        assert_fails(outcome, "no contact")


@pytest.mark.parametrize("layer, words", [(ACTIV, "no closed ptap guard ring"), (METAL1, "no closed Metal1 loop")])
def test_ring_cut_open_by_one_grid_step_fails(tmp_path, layer, words):
    assert_fails(check(tmp_path, cut_bottom(ring(), layer)), words)


@pytest.mark.parametrize("change, words", [
    (lambda drawing: replace_layer(drawing, METAL1, METAL2), "no closed Metal1 loop"),
    (lambda drawing: replace_layer(drawing, PSD, (15, 0)), "no closed ptap guard ring"),
    (lambda drawing: replace_layer(drawing, CONT, VIA1), "no contact"),
    (lambda drawing: drawing.shapes.append((NWELL, drawing.outer.enlarged(500, 500))), "no closed ptap guard ring"),
])
def test_ring_on_wrong_layer_fails(tmp_path, change, words):
    drawing = ring()
    change(drawing)
    assert_fails(check(tmp_path, drawing), words)


@pytest.mark.parametrize("encloses", [("device",), ()])
def test_metal_loop_not_following_the_ring_fails(tmp_path, encloses):
    outer = ring().outer
    for loop in (ring_boxes(outer.enlarged(600, 600), WIDTH), ring_boxes(db.Box(1000, -200, 1600, 500), 100)):
        drawing = ring()
        drawing.shapes = [(layer, box) for layer, box in drawing.shapes if layer != METAL1]
        drawing.shapes += [(METAL1, box) for box in loop]
        assert_fails(check(tmp_path, drawing, constraints(encloses=encloses)), "no closed Metal1 loop")


def test_metal_loop_touching_the_ring_through_one_stub_fails(tmp_path):
    drawing = ring()
    outer = drawing.outer
    stub = db.Box(outer.left - 600, outer.center().y - 150, outer.left + WIDTH, outer.center().y + 150)
    drawing.shapes = [(layer, box) for layer, box in drawing.shapes if layer != METAL1]
    drawing.shapes += [(METAL1, box) for box in ring_boxes(outer.enlarged(900, 900), WIDTH) + [stub]]
    assert_fails(check(tmp_path, drawing), "with no contact")


def test_ptap_ring_checked_as_ntap_fails(tmp_path):
    assert_fails(check(tmp_path, ring(), constraints(kind="ntap")), "no closed ntap guard ring")


@pytest.mark.parametrize("labels, words", [
    ([("x", METAL1_PIN, "left_side")], "wrong net"),
    ([], "no label"),
    ([("b", METAL1_PIN, "centre")], "no label"),
    ([("b", METAL2_PIN, "left_side")], "no label"),
])
def test_ring_label_not_naming_the_net_fails(tmp_path, labels, words):
    drawing = ring()
    drawing.texts = [(layer, text, *getattr(drawing, place)()) for text, layer, place in labels]
    assert_fails(check(tmp_path, drawing), words)


@pytest.mark.parametrize("labels", [
    [("b", METAL1_TEXT, "left_side")],
    [("b", METAL1_PIN, "left_side"), ("b", METAL1_PIN, "right_side")],
])
def test_ring_label_naming_the_net_passes(tmp_path, labels):
    drawing = ring()
    drawing.texts = [(layer, text, *getattr(drawing, place)()) for text, layer, place in labels]
    outcome = check(tmp_path, drawing)
    assert outcome.passed, outcome.line()


@pytest.mark.parametrize("labels", [
    [("x", METAL1_PIN, "left_side"), ("b", METAL1_PIN, "right_side")],
    [("b", METAL1_PIN, "left_side"), ("x", METAL1_PIN, "right_side")],
])
def test_ring_labelled_with_the_net_and_another_fails(tmp_path, labels):
    drawing = ring()
    drawing.texts = [(layer, text, *getattr(drawing, place)()) for text, layer, place in labels]
    assert_fails(check(tmp_path, drawing), "shorted to x")


@pytest.mark.parametrize("places", [["outside"], ["inside", "outside"], ["outside", "inside"], ["straddling"]])
def test_enclosed_device_outside_the_ring_fails(tmp_path, places):
    drawing = ring()
    straddling = (drawing.outer.left + WIDTH // 2, drawing.inside()[1])
    where = {"inside": drawing.inside(), "outside": OUTSIDE, "straddling": straddling}
    drawing.devices = [where[place] for place in places]
    assert_fails(check(tmp_path, drawing), "device lies outside every closed ptap guard ring")


@pytest.mark.parametrize("places, passes", [(["inside"], True), (["inside", "outside"], False)])
def test_device_placed_below_another_cell_is_found(tmp_path, places, passes):
    drawing = ring()
    drawing.wrapped = True
    drawing.devices = [drawing.inside() if place == "inside" else OUTSIDE for place in places]
    outcome = check(tmp_path, drawing)
    assert outcome.passed == passes, outcome.line()


def test_named_cell_without_activ_or_gatpoly_fails(tmp_path):
    drawing = ring()
    path = write_gds(tmp_path, drawing)
    layout = db.Layout()
    layout.read(str(path))
    marker = layout.create_cell("marker")
    marker.shapes(layout.layer(*METAL2)).insert(db.Box(0, 0, 200, 200))
    layout.cell("ringed").insert(db.CellInstArray(marker.cell_index(), db.Trans(*drawing.inside())))
    layout.write(str(path))

    constraints_path = tmp_path / "ringed.toml"
    constraints_path.write_text(constraints(encloses=("device", "marker")))
    [outcome] = guard_ring.check_file(constraints_path, tmp_path)
    assert_fails(outcome, "draws no Activ or GatPoly")


def test_named_device_missing_from_layout_fails(tmp_path):
    assert_fails(check(tmp_path, ring(), constraints(encloses=("device", "other"))), "no instance of it")


def nested_rings(broken: tuple) -> Drawing:
    """A ring inside a wider one, with the contacts of the rings named in `broken` left out."""
    inner = ring()
    wide = ring(along=800, across=800)
    wide = shifted(wide, inner.centre()[0] - wide.centre()[0], inner.centre()[1] - wide.centre()[1])
    shapes = []
    for name, each in (("inner", inner), ("outer", wide)):
        shapes += [(layer, box) for layer, box in each.shapes if layer != CONT or name not in broken]
    return Drawing(wide.outer, shapes, inner.texts + wide.texts, inner.devices)


@pytest.mark.parametrize("broken", ["inner", "outer"])
def test_one_good_ring_of_two_nested_passes(tmp_path, broken):
    outcome = check(tmp_path, nested_rings((broken,)), constraints(gap="1.0"))
    assert outcome.passed, outcome.line()


def test_two_nested_rings_without_contacts_fail(tmp_path):
    assert_fails(check(tmp_path, nested_rings(("inner", "outer")), constraints(gap="1.0")), "no contact")


def test_missing_gds_fails(tmp_path):
    path = tmp_path / "ringed.toml"
    path.write_text(constraints())
    [outcome] = guard_ring.check_file(path, tmp_path)
    assert_fails(outcome, "no GDS")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "ringed.gds").write_bytes(b"not a layout")
    path = tmp_path / "ringed.toml"
    path.write_text(constraints())
    [outcome] = guard_ring.check_file(path, tmp_path)
    assert_fails(outcome, "cannot be read")


def test_cell_not_in_gds_fails(tmp_path):
    write_gds(tmp_path, ring(), "ringed")
    shutil.copyfile(tmp_path / "ringed.gds", tmp_path / "other.gds")
    path = tmp_path / "other.toml"
    path.write_text(constraints(cell="other"))
    [outcome] = guard_ring.check_file(path, tmp_path)
    assert_fails(outcome, "no top cell other")


@pytest.mark.parametrize("text, words", [
    ('cell = "ringed\n', "cannot be read"),
    (constraints().replace("max_contact_gap_um = 0.5\n", ""), "missing keys max_contact_gap_um"),
    (constraints().replace('cell = "ringed"\n', ""), "missing key cell"),
    (constraints() + 'colour = "red"\n', "unknown keys colour"),
    ('layer = "Metal1"\n' + constraints(), "unknown keys layer"),
    (constraints(gap='"0.5"'), "max_contact_gap_um"),
    (constraints(gap="true"), "max_contact_gap_um"),
    (constraints(gap="0"), "max_contact_gap_um"),
    (constraints(gap="0.0004"), "max_contact_gap_um"),
    (constraints().replace('encloses = ["device"]', 'encloses = "device"'), "encloses"),
    (constraints().replace('net = "b"', "net = 3"), "net"),
    (constraints(kind="pwell"), "kind"),
    ('cell = "ringed"\n', "no [[guard_ring]] entry"),
    (constraints(cell="other"), "file name"),
])
def test_garbled_constraints_fail(tmp_path, text, words):
    assert_fails(check(tmp_path, ring(), text), words)


def test_constraints_not_text_fail(tmp_path):
    write_gds(tmp_path, ring())
    path = tmp_path / "ringed.toml"
    path.write_bytes(b"\xff\xfe\x00cell")
    [outcome] = guard_ring.check_file(path, tmp_path)
    assert_fails(outcome, "cannot be read")


def test_main_passes_the_catalogue(catalogue_gds, capsys):
    assert main(["check-layout", "--gds-dir", str(catalogue_gds), "--constraints-dir", str(ROOT / "constraints")]) == 0
    lines = capsys.readouterr().out.splitlines()
    rings = [line for line in lines if line.startswith("pass guard ring")]
    assert len(rings) == len(list((ROOT / "constraints").glob("*.toml")))
    assert all(line.startswith("pass ") for line in lines)


def test_main_fails_a_relabelled_ring(catalogue_gds, tmp_path, capsys):
    gds = tmp_path / "gds"
    shutil.copytree(catalogue_gds, gds)
    name = "pmos_w1_l0p45_nf4_top_ring_w0p3"
    layout = db.Layout()
    layout.read(str(gds / f"{name}.gds"))
    top = layout.cell(name)
    texts = top.shapes(layout.find_layer(*METAL1_TEXT))
    [label] = [shape for shape in texts.each() if shape.is_text() and shape.text.string == "b"]
    label.text = db.Text("x", label.text.trans)
    layout.write(str(gds / f"{name}.gds"))

    assert main(["check-layout", "--gds-dir", str(gds), "--constraints-dir", str(ROOT / "constraints")]) == 1
    failures = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("pass")]
    assert len(failures) == 1
    assert failures[0].startswith(f"fail guard ring {name} net b: ")
    assert "wrong net" in failures[0]


def test_main_fails_without_constraints(tmp_path, capsys):
    assert main(["check-layout", "--gds-dir", str(tmp_path), "--constraints-dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("fail guard ring")
