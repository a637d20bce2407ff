"""Guard-ring check on the built GDS against `constraints/<cell>.toml`.

The check reads only the layout file and the constraints file, never the
generator's descriptions, so a generator bug that drops a ring cannot also
drop the requirement for it. A ring passes when some merged tap polygon with
a hole holds the named devices, Metal1 closes a loop over it, its contacts
leave no stretch of the ring longer than the tolerance, and a label on its
Metal1 names the required net.
"""

import heapq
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


def _strip(start, end, normal, width: float) -> db.Region:
    """The rectangle of `width` on the side of the segment that `normal`, a unit vector, points to."""
    ends = [start, end, (end[0] + width * normal[0], end[1] + width * normal[1]),
            (start[0] + width * normal[0], start[1] + width * normal[1])]
    return db.Region(db.Polygon([db.Point(round(x), round(y)) for x, y in ends]))


def _edges_with_contacts(ring: db.Region, hole: db.Polygon, contacts: db.Region) -> set:
    """The hole's edges with a contact in the band straight out from them, as pairs of corners both ways round."""
    points = [(point.x, point.y) for point in hole.each_point_hull()]
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    depth = ring.bbox().width() + ring.bbox().height()
    found = set()
    for corner, after in zip(points, points[1:] + points[:1]):
        length = math.dist(corner, after)

        # away from the hole
        outward = (corner[1] - after[1]) / length, (after[0] - corner[0]) / length
        if area > 0:
            outward = -outward[0], -outward[1]

        beside = (_strip(corner, after, outward, depth) & ring).interacting(_strip(corner, after, outward, 1))
        if not (beside & contacts).is_empty():
            found |= {(corner, after), (after, corner)}
    return found


def _corner_pockets(hole: db.Polygon, leg: int, clearance: int, edges_with_contacts: set) -> db.Region:
    """Triangles in the hole's convex corners, with legs of `leg` along the two edges.

    A corner gets a pocket only when each of its edges has a contact beside
    it. With no contact beside an edge, a gap can run round both of its
    corners, and cutting both would read it shorter than its way along the
    band. Each leg stops `clearance` short of the middle of its edge, so that
    the pockets of a narrow hole stay apart and clear of the opposite side.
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
            if length <= 0 or ((corner.x, corner.y), (neighbour.x, neighbour.y)) not in edges_with_contacts:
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


# A point this close to a line, in units of the doubled grid, lies on it.
# Only a contact that is not a rectangle puts points off the grid.
ON_LINE = 1e-6


def _turn(first, second, third) -> float:
    """Twice the signed area of the triangle, positive when its corners run counterclockwise."""
    return (second[0] - first[0]) * (third[1] - first[1]) - (second[1] - first[1]) * (third[0] - first[0])


def _foot(start, end, point) -> tuple:
    """The point of the segment nearest to the given point."""
    along = (end[0] - start[0], end[1] - start[1])
    length = along[0] ** 2 + along[1] ** 2
    if length == 0:
        return start
    share = ((point[0] - start[0]) * along[0] + (point[1] - start[1]) * along[1]) / length
    share = min(1.0, max(0.0, share))
    return start[0] + share * along[0], start[1] + share * along[1]


def _closest(corners: list, point) -> tuple:
    """The point of a convex polygon nearest to the given point."""
    sides = list(zip(corners, corners[1:] + corners[:1]))
    turns = [_turn(start, end, point) for start, end in sides]
    if all(turn >= 0 for turn in turns) or all(turn <= 0 for turn in turns):
        return point
    feet = [_foot(start, end, point) for start, end in sides]
    return min(feet, key=lambda foot: math.dist(foot, point))


def _point_shadow(source, start, end, reach: int):
    """What the edge from start to end hides from the source out to `reach`, or None for an edge in line with it."""
    if _turn(source, start, end) == 0:
        return None
    far = 2 * (reach + max(math.dist(source, start), math.dist(source, end)))
    first = math.atan2(start[1] - source[1], start[0] - source[0])
    sweep = math.atan2(end[1] - source[1], end[0] - source[0]) - first
    sweep = (sweep + math.pi) % (2 * math.pi) - math.pi

    # Far points twice as far as anything in view and at most an eighth of a turn apart
    # keep the shadow's far side beyond the disc.
    steps = math.ceil(abs(sweep) / (math.pi / 4))
    arc = [(source[0] + far * math.cos(first + sweep * index / steps),
            source[1] + far * math.sin(first + sweep * index / steps)) for index in range(steps + 1)]
    return db.Polygon([db.Point(round(x), round(y)) for x, y in [start] + arc + [end]])


def _swept_shadow(start, end, origin, normal, reach: int):
    """What the edge from start to end hides from the line through `origin` looking along `normal`, or None."""
    heights = [(x - origin[0]) * normal[0] + (y - origin[1]) * normal[1] for x, y in (start, end)]
    if max(heights) <= 0 or min(heights) >= reach:
        return None

    # only the part of the edge in front of the line
    ends = []
    for (point, height), (other, other_height) in (((start, heights[0]), (end, heights[1])),
                                                  ((end, heights[1]), (start, heights[0]))):
        if height < 0:
            share = height / (height - other_height)
            point = (point[0] + share * (other[0] - point[0]), point[1] + share * (other[1] - point[1]))
        ends.append(point)
    (x0, y0), (x1, y1) = ends
    if abs((x1 - x0) * normal[1] - (y1 - y0) * normal[0]) <= ON_LINE:
        return None
    corners = [(x0, y0), (x1, y1), (x1 + reach * normal[0], y1 + reach * normal[1]),
               (x0 + reach * normal[0], y0 + reach * normal[1])]
    return db.Polygon([db.Point(round(x), round(y)) for x, y in corners])


class _Band:
    """The ring with its corner pockets, as the plane that paths between contacts keep to.

    A shortest path within the band bends only at the band's inner corners,
    those where the band turns by more than a half turn, and `links` holds
    the straight distance between each two of these bends that see each other.
    """

    def __init__(self, region: db.Region):
        self.region = region.merged()
        self.polygons = [db.DPolygon(polygon) for polygon in self.region.each()]
        self.edges = []
        self.bends = []
        for polygon in self.region.each():
            contours = [polygon.each_point_hull()]
            contours += [polygon.each_point_hole(index) for index in range(polygon.holes())]
            for number, contour in enumerate(contours):
                points = [(point.x, point.y) for point in contour]
                area = sum(_turn(points[0], a, b) for a, b in zip(points[1:], points[2:]))
                for index, corner in enumerate(points):
                    before, after = points[index - 1], points[(index + 1) % len(points)]
                    self.edges.append((corner, after))
                    # An outline corner that turns against its outline is an inner corner of the band,
                    # and so is every convex corner of a hole.
                    convex = _turn(before, corner, after) * area > 0
                    if convex == (number > 0):
                        self.bends.append(corner)

        self.discs = {}
        self.links = {bend: [] for bend in self.bends}
        for index, first in enumerate(self.bends):
            for second in self.bends[index + 1:]:
                if self.sees(first, second):
                    self.links[first].append((second, math.dist(first, second)))
                    self.links[second].append((first, math.dist(first, second)))

    def sees(self, start, end) -> bool:
        """Whether the straight line from start to end keeps to the band, along its edges or not."""
        span = math.dist(start, end)
        if span == 0:
            return True
        stops = [0.0, 1.0]
        for first, second in self.edges:
            sides = (_turn(start, end, first), _turn(start, end, second))
            if min(sides) < -ON_LINE * span and max(sides) > ON_LINE * span:
                length = math.dist(first, second)
                ends = (_turn(first, second, start), _turn(first, second, end))
                if min(ends) < -ON_LINE * length and max(ends) > ON_LINE * length:
                    return False
            for point, side in zip((first, second), sides):
                if abs(side) <= ON_LINE * span:
                    share = ((point[0] - start[0]) * (end[0] - start[0])
                             + (point[1] - start[1]) * (end[1] - start[1])) / span ** 2
                    if 0 < share < 1:
                        stops.append(share)

        # Between the band's corners on it, the line lies wholly inside or wholly outside.
        stops.sort()
        for low, high in zip(stops, stops[1:]):
            if high == low:
                continue
            middle = (low + high) / 2
            point = db.DPoint(start[0] + middle * (end[0] - start[0]), start[1] + middle * (end[1] - start[1]))
            if not any(polygon.inside(point) for polygon in self.polygons):
                return False
        return True

    def view(self, source, reach: int) -> db.Region:
        """The disc of `reach` round the source, less what the band's edges hide from it."""
        if reach not in self.discs:
            self.discs[reach] = _disc(reach)
        seen = db.Region(self.discs[reach].moved(*source))
        hidden = db.Region()
        for start, end in self.edges:
            # edges near enough to cross the disc, with room for its corners
            if math.dist(_foot(start, end, source), source) < 2 * reach:
                shadow = _point_shadow(source, start, end, reach)
                if shadow is not None:
                    hidden.insert(shadow)
        return seen - hidden

    def side_view(self, start, end, reach: int, clockwise: bool) -> db.Region:
        """What lies within `reach` straight out from one side of a contact, less what the band's edges hide."""
        length = math.dist(start, end)
        if length == 0:
            return db.Region()
        along = ((end[0] - start[0]) / length, (end[1] - start[1]) / length)
        normal = (-along[1], along[0]) if clockwise else (along[1], -along[0])
        hidden = db.Region()
        for first, second in self.edges:
            beside = [(x - start[0]) * along[0] + (y - start[1]) * along[1] for x, y in (first, second)]
            if max(beside) <= 0 or min(beside) >= length:
                continue
            shadow = _swept_shadow(first, second, start, normal, reach)
            if shadow is not None:
                hidden.insert(shadow)
        return _strip(start, end, normal, reach) - hidden

    def distances(self, corners: list, reach: int) -> dict:
        """Shortest way within the band from a convex polygon to each bend closer than `reach`."""
        found = {}
        for bend in self.bends:
            start = _closest(corners, bend)
            if math.dist(start, bend) < reach and self.sees(start, bend):
                found[bend] = math.dist(start, bend)

        queue = [(distance, bend) for bend, distance in found.items()]
        heapq.heapify(queue)
        settled = set()
        while queue:
            distance, bend = heapq.heappop(queue)
            if bend in settled:
                continue
            settled.add(bend)
            for other, step in self.links[bend]:
                if distance + step < min(reach, found.get(other, math.inf)):
                    found[other] = distance + step
                    heapq.heappush(queue, (distance + step, other))
        return found

    def ball(self, piece: db.SimplePolygon, reach: int) -> db.Region:
        """What lies within `reach` of a convex piece of contact by some path in the band.

        A straight path leaves the piece at the point nearest its end, which
        is a corner of the piece or a point from which it runs square to a
        side. A path that bends leaves its last bend in a straight line.
        """
        corners = [(point.x, point.y) for point in piece.each_point()]
        area = sum(_turn(corners[0], a, b) for a, b in zip(corners[1:], corners[2:]))

        # straight paths
        reached = db.Region(piece)
        for corner in corners:
            reached += self.view(corner, reach)
        for start, end in zip(corners, corners[1:] + corners[:1]):
            reached += self.side_view(start, end, reach, area < 0)

        # paths that bend
        for bend, distance in self.distances(corners, reach).items():
            rest = math.floor(reach - distance)
            if rest > 0:
                reached += self.view(bend, rest)
        return reached


def _grown(contacts: db.Region, band: _Band, reach: int) -> db.Region:
    """Contacts grown by `reach` with round corners, along paths that keep to the band.

    A contact whose reach holds nothing of the band but one rectangle grows
    in one step, since a disc in a rectangle cannot leave it and come back.
    The others, beside a corner or a narrow hole, grow along their shortest
    paths within the band.
    """
    straight, bent = db.Region(), db.Region()
    for contact in contacts.each_merged():
        window = band.region & db.Region(contact.bbox().enlarged(reach, reach))
        if window.count() == 1 and next(window.each()).is_box():
            straight.insert(contact)
        else:
            for piece in contact.decompose_convex():
                bent += band.ball(piece, reach)
    return ((_round_grown(straight, reach) + bent) & band.region).merged()


def _uncovered_stretch(ring, hole, contacts: db.Region, gap_um: float, dbu: float):
    """Centre in um of a gap in the ring's chain of contacts, else None.

    Each contact is grown by half the tolerance with round corners, along
    paths that keep to the ring, so two contacts join only when they are
    within the tolerance of each other along the band. The chain is broken
    when some path clear of every grown contact leads from outside the ring
    into the hole.
    A triangular pocket in each corner of the hole lets the growth cut across
    the corner, so a gap round a corner is measured straight wherever that
    line stays within the pocket. A corner beside an edge of the hole with no
    contact beside it gets no pocket, so a gap round the short end of a
    narrow hole is measured round both of its corners.
    Only the hole outside the pockets counts, since a chain that joins across
    a corner leaves the pocket's tip on its outer side.
    Work at twice the database resolution so that half of a tolerance with an
    odd number of nm is still a whole number.
    """
    double = db.ICplxTrans(2.0)
    reach = round(gap_um / dbu)
    clearance = round(tech.rule("Act.b") / dbu)
    outline = db.Region(_hull(ring)).transformed(double)
    ring_region = db.Region(ring).transformed(double)
    opening = db.Region(hole).transformed(double)
    contacts = contacts.transformed(double)
    edges_with_contacts = _edges_with_contacts(ring_region, hole.transformed(double), contacts)
    pockets = _corner_pockets(hole.transformed(double), 2 * reach, clearance, edges_with_contacts)
    target = opening - pockets
    if target.is_empty():
        target = opening
    covered = _grown(contacts, _Band(ring_region + pockets), reach)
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
