"""Guard-ring check on the built GDS against `constraints/<cell>.toml`.

The check reads only the layout file and the constraints file, never the
generator's descriptions, so a generator bug that drops a ring cannot also
drop the requirement for it. A ring passes when some merged tap polygon with
a hole holds the named devices, Metal1 closes a loop over it, its contacts
leave no stretch of the ring longer than the tolerance, and a label on its
Metal1 names the required net.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..tech import sg13g2 as tech

KINDS = ("ptap", "ntap")
TOP_KEYS = {"cell", "guard_ring", "pair", "mirror", "array", "string"}
# entries of the matching checks, which read them on their own
MATCHING_KEYS = ("pair", "mirror", "array", "string")
RING_KEYS = {"net", "kind", "encloses", "max_contact_gap_um"}


class InputError(ValueError):
    """A constraints file or GDS that is missing or cannot be taken as written."""


@dataclass(frozen=True)
class RingRequirement:
    net: str
    kind: str
    encloses: tuple
    max_contact_gap_um: float


@dataclass(frozen=True)
class Constraints:
    cell: str
    rings: tuple


@dataclass(frozen=True)
class Outcome:
    subject: str
    passed: bool
    detail: str

    def line(self) -> str:
        return f"{'pass' if self.passed else 'fail'} guard ring {self.subject}: {self.detail}"


# constraints file

def text_value(value, where: str) -> str:
    if not isinstance(value, str) or not value:
        raise InputError(f"{where}: {value!r} is not a non-empty string")
    return value


def table_entry(entry, keys: set, where: str) -> dict:
    """An entry that is a table holding exactly the given keys."""
    if not isinstance(entry, dict):
        raise InputError(f"{where}: is not a table")
    unknown = sorted(set(entry) - keys)
    if unknown:
        raise InputError(f"{where}: unknown keys {', '.join(unknown)}")
    missing = sorted(keys - set(entry))
    if missing:
        raise InputError(f"{where}: missing keys {', '.join(missing)}")
    return entry


def read_file(path: Path) -> tuple:
    """(table, cell) of a constraints file whose top keys are known and whose cell is the one its name gives."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot be read: {error}") from None

    unknown = sorted(set(data) - TOP_KEYS)
    if unknown:
        raise InputError(f"unknown keys {', '.join(unknown)}")
    if "cell" not in data:
        raise InputError("missing key cell")
    cell = text_value(data["cell"], "cell")
    if Path(path).stem != cell:
        raise InputError(f"cell: {cell!r} is not the cell that the file name gives")
    return data, cell


def _requirement(entry, where: str) -> RingRequirement:
    table_entry(entry, RING_KEYS, where)
    net = text_value(entry["net"], f"{where}.net")
    kind = entry["kind"]
    if kind not in KINDS:
        raise InputError(f"{where}.kind: {kind!r} is not one of {', '.join(KINDS)}")
    encloses = entry["encloses"]
    if not isinstance(encloses, list):
        raise InputError(f"{where}.encloses: {encloses!r} is not a list of cell names")
    names = tuple(text_value(name, f"{where}.encloses") for name in encloses)
    gap = entry["max_contact_gap_um"]
    if isinstance(gap, bool) or not isinstance(gap, (int, float)) or not math.isfinite(gap) or gap < tech.DBU_UM:
        raise InputError(f"{where}.max_contact_gap_um: {gap!r} is not a length in um of at least {tech.DBU_UM}")
    return RingRequirement(net, kind, names, float(gap))


def load_constraints(path: Path) -> Constraints:
    data, cell = read_file(path)
    entries = data.get("guard_ring")
    matching = any(isinstance(data.get(key), list) and data[key] for key in MATCHING_KEYS)
    if entries is None and matching:
        return Constraints(cell, ())
    if not isinstance(entries, list) or not entries:
        raise InputError("no [[guard_ring]] entry")
    rings = tuple(_requirement(entry, f"guard_ring[{index}]") for index, entry in enumerate(entries))
    return Constraints(cell, rings)


# layout

def _region(layout, cell, layer, trans=None) -> db.Region:
    index = layout.find_layer(layer.layer, layer.datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    return region.transformed(trans) if trans is not None else region


def _tap_region(layout, top, kind: str) -> db.Region:
    activ = _region(layout, top, tech.ACTIV)
    psd = _region(layout, top, tech.PSD)
    nwell = _region(layout, top, tech.NWELL)
    if kind == "ptap":
        return (activ & psd) - nwell
    return (activ & nwell) - psd


def _placements(layout, top, names) -> dict:
    """Every placement of each named cell below the top cell, with its transformation."""
    found = {name: [] for name in names}

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            for member in instance.cell_inst.each_cplx_trans():
                placed = trans * member
                if child.name in found:
                    found[child.name].append(placed)
                walk(child, placed)

    walk(top, db.ICplxTrans())
    return found


def _hull(polygon) -> db.Polygon:
    return db.Polygon(list(polygon.each_point_hull()))


def _hole(polygon, index: int) -> db.Polygon:
    return db.Polygon(list(polygon.each_point_hole(index)))


def _inside(shapes: db.Region, area: db.Polygon) -> bool:
    return (shapes - db.Region(area)).is_empty()


def _loops(region: db.Region, contents: db.Region, opening=None) -> list:
    """(polygon, hole) pairs of the merged region whose hole holds the contents.

    With no contents, a loop must go round the given opening instead: its hole
    overlaps the opening and its outline covers it.
    """
    loops = []
    for polygon in region.merged().each():
        for index in range(polygon.holes()):
            hole = _hole(polygon, index)
            if not contents.is_empty():
                holds = _inside(contents, hole)
            elif opening is None:
                holds = True
            else:
                overlaps = not (db.Region(hole) & db.Region(opening)).is_empty()
                holds = overlaps and _inside(db.Region(opening), _hull(polygon))
            if holds:
                loops.append((polygon, hole))
    return loops


def _um(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def _disc(radius: int, sides: int = 64) -> db.Polygon:
    """Regular polygon circumscribed about a circle, with flat edges facing the four axes."""
    def outward(value):
        # Round away from the centre, allowing for float noise so that the flat edges land on the radius.
        return math.ceil(value - 1e-6) if value > 0 else math.floor(value + 1e-6)

    corner = radius / math.cos(math.pi / sides)
    angles = [(index + 0.5) * 2 * math.pi / sides for index in range(sides)]
    return db.Polygon([db.Point(outward(corner * math.cos(angle)), outward(corner * math.sin(angle)))
                       for angle in angles])


def _spans(part, outline: db.Region, opening: db.Region) -> bool:
    """Whether a piece reaches from outside the ring's outline to the given part of its hole."""
    touching = db.Region(part).sized(1)
    return not (touching & opening).is_empty() and not (touching - outline).is_empty()


def _corner_pockets(hole: db.Polygon, leg: int, clearance: int) -> db.Region:
    """Triangles in the hole's convex corners, with legs of `leg` along the two edges.

    Each leg stops `clearance` short of the middle of its edge, so that the
    pockets of a narrow hole stay apart and clear of the opposite side.
    """
    points = list(hole.each_point_hull())
    area = sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1]))
    pockets = db.Region()
    for index, corner in enumerate(points):
        before, after = points[index - 1], points[(index + 1) % len(points)]
        turn = (corner.x - before.x) * (after.y - corner.y) - (corner.y - before.y) * (after.x - corner.x)
        if turn * area <= 0:
            continue
        ends = []
        for neighbour in (before, after):
            edge = corner.distance(neighbour)
            length = min(leg, edge / 2 - clearance)
            if length <= 0:
                break
            ends.append(db.Point(round(corner.x + (neighbour.x - corner.x) * length / edge),
                                 round(corner.y + (neighbour.y - corner.y) * length / edge)))
        if len(ends) == 2:
            pockets.insert(db.Polygon([corner] + ends))
    return pockets & db.Region(hole)


def _counterclockwise(outline) -> list:
    """(x, y) of a convex polygon's points counterclockwise from the lowest, leftmost one."""
    points = [(point.x, point.y) for point in outline]
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if area < 0:
        points.reverse()
    start = points.index(min(points, key=lambda point: (point[1], point[0])))
    return points[start:] + points[:start]


def _convex_sum(first: list, second: list) -> db.Polygon:
    """Minkowski sum of two convex polygons given counterclockwise from their lowest points.

    Walk both outlines at once, taking the edge that turns least at each step.
    """
    first_end, second_end = len(first), len(second)
    first, second = first + first[:2], second + second[:2]
    first_at = second_at = 0
    points = []
    while first_at < first_end or second_at < second_end:
        (x, y), (dx, dy) = first[first_at], second[second_at]
        points.append(db.Point(x + dx, y + dy))
        along = (first[first_at + 1][0] - x, first[first_at + 1][1] - y)
        beside = (second[second_at + 1][0] - dx, second[second_at + 1][1] - dy)
        turn = along[0] * beside[1] - along[1] * beside[0]
        if second_at == second_end or (first_at < first_end and turn > 0):
            first_at += 1
        elif first_at == first_end or turn < 0:
            second_at += 1
        else:
            first_at += 1
            second_at += 1
    return db.Polygon(points)


def _round_grown(region: db.Region, radius: int) -> db.Region:
    """The region grown by a disc.

    Sum each convex piece with the disc here, since klayout's own
    minkowski_sum took most of the check's run time.
    """
    disc = _counterclockwise(_disc(radius).each_point_hull())
    grown = region.dup()
    for polygon in region.each_merged():
        for piece in polygon.decompose_convex():
            grown.insert(_convex_sum(_counterclockwise(piece.each_point()), disc))
    return grown


def _grown(contacts: db.Region, band: db.Region, reach: int, limit: int) -> db.Region:
    """Contacts grown by `reach` with round corners, keeping to the band.

    A contact whose reach holds nothing of the band but one rectangle grows
    in one step, since a disc in a rectangle cannot leave it and come back.
    The others, beside a corner or a narrow hole, grow in steps under
    `limit`, each step clipped to the band.
    """
    straight, bent = db.Region(), db.Region()
    for contact in contacts.each_merged():
        window = band & db.Region(contact.bbox().enlarged(reach, reach))
        if window.count() == 1 and next(window.each()).is_box():
            straight.insert(contact)
        else:
            bent.insert(contact)

    count = reach // limit + 1
    for index in range(count):
        step = reach // count + (1 if index < reach % count else 0)
        bent = (_round_grown(bent, step) & band).merged()
    return ((_round_grown(straight, reach) & band) + bent).merged()


def _uncovered_stretch(ring, hole, contacts: db.Region, gap_um: float, dbu: float):
    """Centre in um of a gap in the ring's chain of contacts, else None.

    Each contact is grown by half the tolerance with round corners, keeping
    to the ring, so two contacts join only when they are within the
    tolerance of each other along the band. The chain is broken when some
    path clear of every grown contact leads from outside the ring into the
    hole.
    A triangular pocket in each corner of the hole lets the growth cut across
    the corner, so a gap round a corner is measured straight wherever that
    line stays within the pocket. Contacts beside a corner or a narrow hole
    grow in steps under half of Act.b, the narrowest hole allowed, and each
    pocket stops half of Act.b short of the middle of its edges, so no step
    reaches across a hole or from one pocket to the next. Round a right-angled
    bend the steps can shorten the way by up to 0.41 of a step, but never
    below the straight distance.
    Only the hole outside the pockets counts, since a chain that joins across
    a corner leaves the pocket's tip on its outer side.
    Work at twice the database resolution so that half of a tolerance with an
    odd number of nm is still a whole step; sizing by half a unit would round.
    """
    double = db.ICplxTrans(2.0)
    reach = round(gap_um / dbu)
    limit = round(tech.rule("Act.b") / dbu)
    outline = db.Region(_hull(ring)).transformed(double)
    ring_region = db.Region(ring).transformed(double)
    opening = db.Region(hole).transformed(double)
    pockets = _corner_pockets(hole.transformed(double), 2 * reach, limit)
    target = opening - pockets
    if target.is_empty():
        target = opening
    covered = _grown(contacts.transformed(double), ring_region + pockets, reach, limit)
    plane = db.Region(outline.bbox().enlarged(2 * reach + 2, 2 * reach + 2))
    for piece in (plane - covered).each():
        if _spans(piece, outline, target):
            crossings = [part for part in (db.Region(piece) & ring_region).each() if _spans(part, outline, opening)]
            centre = (crossings[0] if crossings else piece).bbox().center()
            return f"({_um(centre.x * dbu / 2)}, {_um(centre.y * dbu / 2)}) um"
    return None


def _labels(layout, top) -> list:
    """(text, position) of every label on the Metal1 pin and text layers of the top cell."""
    labels = []
    for layer in (tech.METAL1_PIN, tech.METAL1_TEXT):
        index = layout.find_layer(layer.layer, layer.datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text.string, shape.text.trans.disp))
    return labels


def _ring_fault(ring, hole, metal_loops, contacts, labels, requirement, dbu):
    """Why the tap ring falls short of the requirement, or None when it meets it."""
    metals = [metal for metal, _ in metal_loops if not (db.Region(metal) & db.Region(ring)).is_empty()]
    if not metals:
        return f"no closed Metal1 loop over the {requirement.kind} guard ring"

    # Count only contacts wholly on the tap and under the Metal1 loop.
    # A contact that only overlaps the tap may sit on Activ of the wrong implant,
    # and a loop beside the ring joined by a stub must fail.
    under_metal = contacts.inside(db.Region(ring)) & db.Region(metals)
    stretch = _uncovered_stretch(ring, hole, under_metal, requirement.max_contact_gap_um, dbu)
    if stretch is not None:
        return (f"the {requirement.kind} guard ring has a stretch longer than "
                f"{_um(requirement.max_contact_gap_um)} um with no contact near {stretch}")

    texts = sorted({text for text, point in labels if any(metal.inside(point) for metal in metals)})
    if texts == [requirement.net]:
        return None
    if not texts:
        return f"the {requirement.kind} guard ring's Metal1 carries no label"
    others = [text for text in texts if text != requirement.net]
    if requirement.net in texts:
        return f"the {requirement.kind} guard ring on {requirement.net} is shorted to {', '.join(others)}"
    return f"the {requirement.kind} guard ring is on the wrong net: its Metal1 is labelled {', '.join(texts)}"


def check_ring(layout, top, requirement: RingRequirement):
    """Why the top cell's layout fails the requirement, or None when it passes."""
    placements = _placements(layout, top, requirement.encloses)
    devices = {}
    for name in requirement.encloses:
        if not placements[name]:
            return f"the guard ring should enclose {name}, but the layout has no instance of it"
        child = layout.cell(name)
        devices[name] = db.Region()
        for trans in placements[name]:
            shapes = _region(layout, child, tech.ACTIV, trans) + _region(layout, child, tech.GATPOLY, trans)
            if shapes.is_empty():
                return f"the guard ring should enclose {name}, but it draws no Activ or GatPoly"
            devices[name] += shapes
    contents = db.Region()
    for shapes in devices.values():
        contents += shapes

    tap = _tap_region(layout, top, requirement.kind)
    rings = _loops(tap, contents)
    if not rings:
        holes = [_hole(polygon, index) for polygon in tap.merged().each() for index in range(polygon.holes())]
        if not holes:
            return f"no closed {requirement.kind} guard ring in Activ"
        outside = [name for name, shapes in devices.items() if not any(_inside(shapes, hole) for hole in holes)]
        if outside:
            return f"{', '.join(outside)} lies outside every closed {requirement.kind} guard ring"
        return f"no single closed {requirement.kind} guard ring holds all of {', '.join(devices)}"

    metal = _region(layout, top, tech.METAL1)
    contacts = _region(layout, top, tech.CONT)
    labels = _labels(layout, top)
    faults = []
    for ring, hole in rings:
        metal_loops = _loops(metal, contents, opening=hole)
        fault = _ring_fault(ring, hole, metal_loops, contacts, labels, requirement, layout.dbu)
        if fault is None:
            return None
        faults.append(fault)
    return "; ".join(dict.fromkeys(faults))


def _read_layout(path: Path, cell: str):
    if not path.is_file():
        raise InputError(f"no GDS {path} to check the guard ring in")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"GDS {path} cannot be read for the guard ring check: {error}") from None
    top = layout.cell(cell)
    if top is None or not top.is_top():
        raise InputError(f"GDS {path} has no top cell {cell} to check the guard ring in")
    return layout, top


def check_file(path: Path, gds_dir: Path) -> list:
    """One outcome for each [[guard_ring]] entry, or one failure when the inputs cannot be read."""
    try:
        constraints = load_constraints(path)
    except InputError as error:
        return [Outcome(str(path), False, str(error))]

    subjects = [f"{constraints.cell} net {ring.net}" for ring in constraints.rings]
    try:
        layout, top = _read_layout(Path(gds_dir) / f"{constraints.cell}.gds", constraints.cell)
    except InputError as error:
        return [Outcome(subject, False, str(error)) for subject in subjects]

    outcomes = []
    for subject, requirement in zip(subjects, constraints.rings):
        fault = check_ring(layout, top, requirement)
        if fault is None:
            detail = f"closed {requirement.kind} ring"
            if requirement.encloses:
                detail += f" round {', '.join(requirement.encloses)}"
            outcomes.append(Outcome(subject, True, detail))
        else:
            outcomes.append(Outcome(subject, False, fault))
    return outcomes
