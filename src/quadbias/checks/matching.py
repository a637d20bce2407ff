"""Matching checks on the built GDS against the [[pair]], [[mirror]] and [[array]] entries of `constraints/<cell>.toml`.

Like the guard-ring check, these read only the layout file and the constraints
file. A device is a gate or a kit npn of the flattened layout, nets are traced
from diffusion, GatPoly and the npn's base and emitter windows through the
contacts and vias up to Metal4, and only the labels of the top cell name them,
so the port labels of a unit cell name nothing at the top level.
"""

import math
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..tech import sg13g2 as tech
from .guard_ring import InputError, read_file, table_entry, text_value

PAIR_KEYS = {"name", "devices", "rail", "margin_um"}
GROUP_KEYS = {"name", "groups", "rail", "tolerance_um"}

# kit layers from which the kit's LVS derives an npn13G2 or npn13G2V
ACTIV_MASK = tech.Layer("Activ.mask", 1, 20)
NSD_BLOCK = tech.Layer("nSD.block", 7, 21)
TRANS = tech.Layer("TRANS", 26, 0)

LABEL_LAYERS = {
    tech.METAL1: (tech.METAL1_TEXT, tech.METAL1_PIN),
    tech.METAL2: (tech.METAL2_TEXT, tech.METAL2_PIN),
    tech.METAL3: (tech.METAL3_TEXT, tech.METAL3_PIN),
    tech.METAL4: (tech.METAL4_TEXT, tech.METAL4_PIN),
}
LAYER_NAMES = {(value.layer, value.datatype): value.name
               for value in [*vars(tech).values(), ACTIV_MASK, NSD_BLOCK, TRANS]
               if isinstance(value, tech.Layer)}

# The control terminal first, then the terminals whose nets name a device in an entry.
TERMINALS = {"mos": ("gate", "diffusion"), "npn": ("base", "collector", "emitter")}
NAMING_TERMINALS = {"mos": ("diffusion",), "npn": ("collector", "emitter")}


@dataclass(frozen=True)
class PairRequirement:
    name: str
    devices: tuple
    rail: str
    margin_um: float


@dataclass(frozen=True)
class GroupRequirement:
    """A [[mirror]] or [[array]] entry."""
    name: str
    groups: tuple
    rail: str
    tolerance_um: float


@dataclass(frozen=True)
class Constraints:
    cell: str
    pairs: tuple
    mirrors: tuple
    arrays: tuple


@dataclass(frozen=True)
class Outcome:
    check: str
    subject: str
    passed: bool
    detail: str

    def line(self) -> str:
        return f"{'pass' if self.passed else 'fail'} {self.check} {self.subject}: {self.detail}"


class EntryError(ValueError):
    """A constraints entry that the layout cannot answer, such as a net that no device carries."""


# constraints file

def _length(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise InputError(f"{where}: {value!r} is not a positive length in um")
    return float(value)


def _nets(value, where: str, exactly=None) -> tuple:
    wanted = f"exactly {exactly}" if exactly else "at least 2"
    if not isinstance(value, list) or len(value) < 2 or (exactly and len(value) != exactly):
        raise InputError(f"{where}: {value!r} is not a list of {wanted} nets")
    nets = tuple(text_value(net, where) for net in value)
    if len(set(nets)) != len(nets):
        raise InputError(f"{where}: {value!r} names a net twice")
    return nets


def _rail(entry, nets: tuple, where: str) -> str:
    rail = text_value(entry["rail"], f"{where}.rail")
    if rail in nets:
        raise InputError(f"{where}.rail: {rail!r} is also one of the matched nets")
    return rail


def _pair(entry, where: str) -> PairRequirement:
    entry = table_entry(entry, PAIR_KEYS, where)
    devices = _nets(entry["devices"], f"{where}.devices", exactly=2)
    return PairRequirement(text_value(entry["name"], f"{where}.name"), devices, _rail(entry, devices, where),
                           _length(entry["margin_um"], f"{where}.margin_um"))


def _group_entry(entry, where: str) -> GroupRequirement:
    entry = table_entry(entry, GROUP_KEYS, where)
    groups = _nets(entry["groups"], f"{where}.groups")
    return GroupRequirement(text_value(entry["name"], f"{where}.name"), groups, _rail(entry, groups, where),
                            _length(entry["tolerance_um"], f"{where}.tolerance_um"))


def _entries(data: dict, key: str, parse) -> tuple:
    if key not in data:
        return ()
    entries = data[key]
    if not isinstance(entries, list):
        raise InputError(f"{key}: is not an array of [[{key}]] tables")
    parsed = tuple(parse(entry, f"{key}[{index}]") for index, entry in enumerate(entries))
    names = [each.name for each in parsed]
    for index, name in enumerate(names):
        if name in names[:index]:
            raise InputError(f"{key}[{index}].name: {name!r} is used by an earlier [[{key}]] entry")
    return parsed


def load_constraints(path: Path) -> Constraints:
    data, cell = read_file(path)

    pairs = _entries(data, "pair", _pair)
    mirrors = _entries(data, "mirror", _group_entry)
    arrays = _entries(data, "array", _group_entry)
    rings = data.get("guard_ring")
    if not pairs and not mirrors and not arrays and not (isinstance(rings, list) and rings):
        raise InputError("no [[guard_ring]], [[pair]] or [[mirror]] entry")
    return Constraints(cell, pairs, mirrors, arrays)


# layout

@dataclass(frozen=True, eq=False)
class Device:
    """One gate or one kit npn of the flattened layout, in database units.

    An npn is the kit's device marker (TRANS) with the emitter windows inside
    it, so that a unit of several emitters is one device. Its box, area and
    moments are those of its emitter windows, as a gate's are those of the
    gate. `size` holds the gate's width and length, or the width and length of
    each emitter window. `terminals` holds (terminal, net) in the order of
    TERMINALS, one entry for each distinct net of a terminal.

    `twice_area` and the moments are whole numbers, so that centroids come
    out exact: the centroid is (moment_x, moment_y) / (3 * twice_area).
    """
    kind: str
    box: db.Box
    twice_area: int
    moment_x: int
    moment_y: int
    size: tuple
    terminals: tuple

    @property
    def centre(self) -> tuple:
        return (Fraction(self.moment_x, 3 * self.twice_area), Fraction(self.moment_y, 3 * self.twice_area))

    def nets(self, terminal: str) -> tuple:
        return tuple(net for name, net in self.terminals if name == terminal)


@dataclass
class Extraction:
    layout: db.Layout
    top: db.Cell
    devices: list
    names: dict
    labels: set

    @property
    def unit(self) -> Fraction:
        """The database unit in um, exact."""
        return Fraction(str(self.layout.dbu))

    @property
    def kinds(self) -> set:
        return {device.kind for device in self.devices}

    def names_of(self, net) -> frozenset:
        return self.names.get(net, frozenset())

    def entry_names(self, device) -> frozenset:
        """Names on the nets by which an entry picks the device, its diffusions or its collector and emitter."""
        nets = [net for terminal in NAMING_TERMINALS[device.kind] for net in device.nets(terminal)]
        return frozenset().union(*(self.names_of(net) for net in nets))

    def dummy_fault(self, device, rail: str):
        """Why the device is not tied to the rail on every terminal, or None when it is a dummy."""
        for terminal in TERMINALS[device.kind]:
            nets = device.nets(terminal)
            if not nets:
                return f"it has no {terminal}"
            for net in nets:
                if rail not in self.names_of(net):
                    article = "a" if terminal == "diffusion" else "its"
                    return f"{article} {terminal} is on {_net_text(self, net)}"
        return None

    def is_dummy(self, device, rail: str) -> bool:
        return self.dummy_fault(device, rail) is None

    def is_tied(self, device, rail: str) -> bool:
        return any(rail in self.names_of(net) for _, net in device.terminals)


def _region(layout, top, layer) -> db.Region:
    index = layout.find_layer(layer.layer, layer.datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _inside_point(polygon) -> db.Point:
    """A point inside the polygon: the mean corner of its first trapezoid, which is convex."""
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


def _moments(points) -> tuple:
    """Twice the signed area and the first moments (times six) of one closed outline."""
    area = moment_x = moment_y = 0
    for here, there in zip(points, points[1:] + points[:1]):
        cross = here.x * there.y - there.x * here.y
        area += cross
        moment_x += (here.x + there.x) * cross
        moment_y += (here.y + there.y) * cross
    return area, moment_x, moment_y


def _polygon_moments(polygon) -> tuple:
    area, moment_x, moment_y = _moments(list(polygon.each_point_hull()))
    sign = 1 if area > 0 else -1
    area, moment_x, moment_y = sign * area, sign * moment_x, sign * moment_y
    for index in range(polygon.holes()):
        hole = _moments(list(polygon.each_point_hole(index)))
        hole_sign = 1 if hole[0] > 0 else -1
        area -= hole_sign * hole[0]
        moment_x -= hole_sign * hole[1]
        moment_y -= hole_sign * hole[2]
    return area, moment_x, moment_y


def _net(l2n, region, point):
    net = l2n.probe_net(region, point)
    return None if net is None else net.cluster_id


def _terminals(pairs) -> tuple:
    return tuple(dict.fromkeys(pairs))


def _mos_devices(l2n, gates, poly, diffusion) -> list:
    diffusion_edges = diffusion.edges()
    devices = []
    for gate in gates.each():
        sides = diffusion.interacting(db.Region(gate))
        nets = [("diffusion", _net(l2n, diffusion, _inside_point(side))) for side in sides.each()]
        twice_area, moment_x, moment_y = _polygon_moments(gate)
        width = Fraction(round((db.Region(gate).edges() & diffusion_edges).length()), 2)
        length = Fraction(twice_area, 2) / width if width else Fraction(0)
        terminals = _terminals([("gate", _net(l2n, poly, _inside_point(gate)))] + nets)
        devices.append(Device("mos", gate.bbox(), twice_area, moment_x, moment_y, ((width, length),), terminals))
    return devices


def _npn_devices(l2n, markers, sources) -> list:
    """One device for each marker that holds an emitter window.

    `sources` lists (terminal, conductor, polygons): each polygon inside a
    marker gives the terminal the net of the conductor at that polygon.
    """
    devices = []
    for marker in markers.each():
        inside = db.Region(marker)
        found = [(terminal, conductor, polygon) for terminal, conductor, polygons in sources
                 for polygon in polygons.interacting(inside).each()]
        windows = [polygon for terminal, _, polygon in found if terminal == "emitter"]
        if not windows:
            continue

        box = db.Box()
        twice_area = moment_x = moment_y = 0
        sizes = []
        for window in windows:
            area, x, y = _polygon_moments(window)
            twice_area, moment_x, moment_y = twice_area + area, moment_x + x, moment_y + y
            box += window.bbox()
            sizes.append(tuple(sorted((Fraction(window.bbox().width()), Fraction(window.bbox().height())))))

        order = TERMINALS["npn"]
        terminals = sorted(((terminal, _net(l2n, conductor, _inside_point(polygon))) for terminal, conductor, polygon
                            in found), key=lambda item: order.index(item[0]))
        devices.append(Device("npn", box, twice_area, moment_x, moment_y, tuple(sorted(sizes)),
                              _terminals(terminals)))
    return devices


def extract(layout, top) -> Extraction:
    regions = {layer.name: _region(layout, top, layer) for layer in
               (tech.ACTIV, tech.GATPOLY, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.VIA2, tech.METAL3,
                tech.VIA3, tech.METAL4)}
    poly = regions.pop(tech.GATPOLY.name)
    activ = regions.pop(tech.ACTIV.name)
    gates = activ & poly
    diffusion = activ - poly

    # npn parts, derived as the kit's LVS derives them
    # The base of an npn13G2 is nSD.block outside Activ.mask, that of an npn13G2V is Activ.mask outside Activ.
    markers = _region(layout, top, TRANS).merged()
    activ_mask, nsd_block = _region(layout, top, ACTIV_MASK), _region(layout, top, NSD_BLOCK)
    emitters = {layer.name: _region(layout, top, layer) & markers for layer in (tech.EMWIND, tech.EMWIHV)}
    windows = emitters[tech.EMWIND.name] | emitters[tech.EMWIHV.name]
    high_speed = markers.interacting(emitters[tech.EMWIND.name])
    high_voltage = markers.interacting(emitters[tech.EMWIHV.name])
    base = (((nsd_block - activ_mask) & high_speed) | ((activ_mask - activ - nsd_block) & high_voltage)) - windows
    collectors = (diffusion & markers).not_overlapping(windows | activ_mask | nsd_block)

    # connectivity
    # An EmWind emitter is contacted by the Metal1 over it, an EmWiHV emitter through the Activ under it.
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    conductors = {"diffusion": diffusion, "poly": poly, "base": base, **emitters, **regions}
    for name, region in conductors.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, upper in (("diffusion", tech.CONT.name), ("poly", tech.CONT.name), ("base", tech.CONT.name),
                         (tech.EMWIND.name, tech.METAL1.name), (tech.EMWIHV.name, "diffusion"),
                         (tech.CONT.name, tech.METAL1.name), (tech.METAL1.name, tech.VIA1.name),
                         (tech.VIA1.name, tech.METAL2.name), (tech.METAL2.name, tech.VIA2.name),
                         (tech.VIA2.name, tech.METAL3.name), (tech.METAL3.name, tech.VIA3.name),
                         (tech.VIA3.name, tech.METAL4.name)):
        l2n.connect(conductors[lower], conductors[upper])
    l2n.extract_netlist()

    # net names from the top cell's own labels
    names = {}
    labels = set()
    for metal, label_layers in LABEL_LAYERS.items():
        for label_layer in label_layers:
            index = layout.find_layer(label_layer.layer, label_layer.datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                labels.add(shape.text.string)
                net = _net(l2n, conductors[metal.name], shape.text.trans.disp)
                if net is not None:
                    names.setdefault(net, set()).add(shape.text.string)
    names = {net: frozenset(texts) for net, texts in names.items()}

    # devices
    sources = [("base", base, base), ("collector", diffusion, collectors)]
    sources += [("emitter", region, region) for region in emitters.values()]
    devices = _mos_devices(l2n, gates, poly, diffusion) + _npn_devices(l2n, markers, sources)
    devices.sort(key=lambda device: (device.centre[1], device.centre[0]))
    return Extraction(layout, top, devices, names, labels)


def read_layout(path: Path, cell: str):
    if not path.is_file():
        raise InputError(f"no GDS {path} to check matching in")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"GDS {path} cannot be read for the matching checks: {error}") from None
    top = layout.cell(cell)
    if top is None or not top.is_top():
        raise InputError(f"GDS {path} has no top cell {cell} to check matching in")
    return layout, top


# wording

def _um(value) -> str:
    return f"{float(value):.4f}".rstrip("0").rstrip(".")


def _at(extraction, device) -> str:
    x, y = device.centre
    return f"({_um(x * extraction.unit)}, {_um(y * extraction.unit)}) um"


def _net_text(extraction, net) -> str:
    names = sorted(extraction.names_of(net))
    if not names:
        return "an unnamed net"
    return " and ".join(names)


def _size_text(extraction, device) -> str:
    unit = extraction.unit
    if device.kind == "mos":
        (width, length), = device.size
        return f"width {_um(width * unit)} um and length {_um(length * unit)} um"
    windows = [f"{_um(width * unit)} by {_um(length * unit)} um" for width, length in device.size]
    if len(set(windows)) == 1:
        plural = "s" if len(windows) != 1 else ""
        return f"{len(windows)} emitter window{plural} of {windows[0]}"
    return f"emitter windows of {', '.join(windows)}"


def _carrying_text(extraction) -> str:
    """What a device carries its entry's net on, for the kinds of device in the layout."""
    if extraction.kinds == {"npn"}:
        return "no npn has a collector or emitter"
    if "npn" in extraction.kinds:
        return "no device has a diffusion, collector or emitter"
    return "no device has a diffusion"


# entries

def _groups(extraction, nets: tuple, rail: str) -> list:
    """The devices of each named net, in the order of the names; EntryError when the layout cannot answer."""
    watched = set(nets) | {rail}
    for net, texts in sorted(extraction.names.items(), key=lambda item: sorted(item[1])):
        shorted = sorted(texts & watched)
        if len(shorted) > 1:
            raise EntryError(f"{' and '.join(shorted)} are one net in the layout")

    groups = [[] for _ in nets]
    for device in extraction.devices:
        carried = [index for index, net in enumerate(nets) if net in extraction.entry_names(device)]
        if len(carried) > 1:
            both = " and ".join(nets[index] for index in carried)
            if device.kind == "npn":
                places = [f"its {terminal} on {nets[index]}" for terminal in NAMING_TERMINALS["npn"]
                          for index in carried
                          if any(nets[index] in extraction.names_of(net) for net in device.nets(terminal))]
                raise EntryError(f"the npn at {_at(extraction, device)} has {' and '.join(places)}, "
                                 f"so it belongs to both {both}")
            raise EntryError(f"the device at {_at(extraction, device)} has diffusions on both {both}")
        for index in carried:
            groups[index].append(device)

    for net, members in zip(nets, groups):
        if not members:
            unlabelled = "" if net in extraction.labels else ", and no label of the top cell names it"
            raise EntryError(f"{_carrying_text(extraction)} on net {net}{unlabelled}")
    return groups


def _overlap(bottom, top, box) -> bool:
    return box.bottom < top and bottom < box.top


def _rows(devices) -> list:
    """(bottom, top, devices) of each row, bottom first: devices joined by overlapping gate or emitter y ranges."""
    rows = []
    for device in sorted(devices, key=lambda each: each.box.bottom):
        if rows and device.box.bottom < rows[-1][1]:
            bottom, top, members = rows[-1]
            rows[-1] = (bottom, max(top, device.box.top), members + [device])
        else:
            rows.append((device.box.bottom, device.box.top, [device]))
    return rows


def _centroid(devices) -> tuple:
    twice_area = sum(device.twice_area for device in devices)
    return (Fraction(sum(device.moment_x for device in devices), 3 * twice_area),
            Fraction(sum(device.moment_y for device in devices), 3 * twice_area))


def _end_fault(extraction, device, neighbour, member_net, rail: str, kind: str) -> str:
    """Why the outermost device of a row is not a dummy beside the given group device, or None."""
    where = f"the outermost device at {_at(extraction, device)}"
    article = "an" if kind[0] in "aeiou" else "a"
    if device in member_net:
        return f"{where} is one of the {member_net[device]} devices, not {article} {kind} dummy"
    fault = extraction.dummy_fault(device, rail)
    if fault is not None:
        return f"{where} is no {kind} dummy, {fault}"
    if (device.kind, device.size) != (neighbour.kind, neighbour.size):
        preposition = "of" if device.kind == "mos" else "with"
        return (f"{where} is {article} {kind} dummy {preposition} {_size_text(extraction, device)}, but the "
                f"{member_net[neighbour]} device next to it has {_size_text(extraction, neighbour)}")
    return None


def check_dummies(extraction, nets: tuple, rail: str, kind: str):
    """(passed, detail) for the dummies on the rail at both ends of each row of the named devices."""
    groups = _groups(extraction, nets, rail)
    member_net = {device: net for net, members in zip(nets, groups) for device in members}
    rows = _rows(member_net)
    unit = extraction.unit
    faults = []
    for number, (bottom, top, members) in enumerate(rows, 1):
        tied = [device for device in extraction.devices if device not in member_net
                and _overlap(bottom, top, device.box) and extraction.is_tied(device, rail)]
        line = sorted(members + tied, key=lambda device: device.centre[0])
        ordered = sorted(members, key=lambda device: device.centre[0])
        for end, device, neighbour in (("left", line[0], ordered[0]), ("right", line[-1], ordered[-1])):
            fault = _end_fault(extraction, device, neighbour, member_net, rail, kind)
            if fault is not None:
                parts = "emitters" if all(member.kind == "npn" for member in members) else "gates"
                span = f"{parts} at y {_um(bottom * unit)} to {_um(top * unit)} um"
                faults.append(f"row {number} of {len(rows)} ({span}) has no {kind} dummy on {rail} "
                              f"at its {end} end: {fault}")
    if faults:
        return False, "; ".join(faults)
    plural = "s" if len(rows) != 1 else ""
    return True, f"dummies on {rail} at both ends of {len(rows)} row{plural} of matched devices"


def check_symmetry(extraction, requirement: PairRequirement):
    """(passed, detail) for the pair's mirror symmetry about the axis between its two devices."""
    first, second = _groups(extraction, requirement.devices, requirement.rail)
    layout, top = extraction.layout, extraction.top
    dbu = layout.dbu
    rows = _rows(first + second)
    dummies = [device for device in extraction.devices if device not in first and device not in second
               and extraction.is_dummy(device, requirement.rail)
               and any(_overlap(bottom, row_top, device.box) for bottom, row_top, _ in rows)]

    # Work at twice the database resolution so that an axis on half a unit is a whole coordinate.
    axis = round(_centroid(first)[0] + _centroid(second)[0])
    extent = db.Box()
    for device in first + second + dummies:
        extent += device.box
    margin = round(2 * requirement.margin_um / dbu)
    doubled = extent.transformed(db.ICplxTrans(2.0)).enlarged(margin, margin)
    left = min(doubled.left, 2 * axis - doubled.right)
    right = max(doubled.right, 2 * axis - doubled.left)
    window = db.Box(left, doubled.bottom, right, doubled.top)
    window_region = db.Region(window)
    near = db.Region(db.Box(left // 2 - 1, doubled.bottom // 2 - 1, right // 2 + 1, doubled.top // 2 + 1))
    mirror = db.Trans(db.Trans.M90, db.Vector(2 * axis, 0))

    # Drawing layers, and the two kit layers off datatype 0 that shape an npn's base and emitter
    axis_text = f"x = {_um(axis * dbu / 2)} um"
    compared = {(layer.layer, layer.datatype) for layer in (ACTIV_MASK, NSD_BLOCK)}
    layers = sorted((info.layer, info.datatype, index) for index, info in
                    ((index, layout.get_info(index)) for index in layout.layer_indexes())
                    if info.datatype == 0 or (info.layer, info.datatype) in compared)
    for number, datatype, index in layers:
        shapes = (db.Region(top.begin_shapes_rec(index)) & near).transformed(db.ICplxTrans(2.0)) & window_region
        difference = shapes ^ shapes.transformed(mirror)
        if not difference.is_empty():
            first_box = min((polygon.bbox() for polygon in difference.each()), key=lambda box: (box.left, box.bottom))
            centre = first_box.center()
            name = LAYER_NAMES.get((number, datatype), "layer")
            return False, (f"asymmetric pair about {axis_text}: {name} ({number}/{datatype}) differs from its "
                           f"mirror image near ({_um(centre.x * dbu / 2)}, {_um(centre.y * dbu / 2)}) um")
    corners = (f"({_um(left * dbu / 2)}, {_um(window.bottom * dbu / 2)}) "
               f"to ({_um(right * dbu / 2)}, {_um(window.top * dbu / 2)}) um")
    return True, (f"{requirement.devices[0]} and {requirement.devices[1]} mirror about {axis_text} "
                  f"on {len(layers)} layers from {corners}")


def check_centroid(extraction, requirement: GroupRequirement):
    """(passed, detail) for the distance of each group's gate or emitter centroid from the common one."""
    groups = _groups(extraction, requirement.groups, requirement.rail)
    common = _centroid([device for members in groups for device in members])
    squares = []
    for net, members in zip(requirement.groups, groups):
        x, y = _centroid(members)
        squares.append(((x - common[0]) ** 2 + (y - common[1]) ** 2, net))

    # Compare in exact fractions so that a distance equal to the tolerance passes.
    square, worst = max(squares, key=lambda item: item[0])
    tolerance = Fraction(str(requirement.tolerance_um)) / extraction.unit
    distance = _um(math.sqrt(square) * extraction.unit)
    tolerance_text = _um(requirement.tolerance_um)
    if square <= tolerance ** 2:
        return True, (f"every group's centroid within {tolerance_text} um of the common centroid, "
                      f"worst {worst} at {distance} um")
    return False, (f"the centroid of {worst} lies {distance} um from the common centroid of "
                   f"{', '.join(requirement.groups)}, over {tolerance_text} um")


def _outcome(check: str, subject: str, work, *arguments) -> Outcome:
    try:
        passed, detail = work(*arguments)
    except EntryError as error:
        return Outcome(check, subject, False, str(error))
    return Outcome(check, subject, passed, detail)


def check_file(path: Path, gds_dir: Path) -> list:
    """One outcome for each check of each [[pair]], [[mirror]] and [[array]] entry.

    A constraints file that cannot be read gives one failure of its own, and a
    GDS that cannot be read fails every check.
    """
    try:
        constraints = load_constraints(path)
    except InputError as error:
        return [Outcome("matching", str(path), False, str(error))]

    cell = constraints.cell
    work = []
    for pair in constraints.pairs:
        subject = f"{cell} pair {pair.name}"
        work.append(("symmetry", subject, check_symmetry, (pair,)))
        work.append(("dummies", subject, check_dummies, (pair.devices, pair.rail, "pair")))
    for kind, entries in (("mirror", constraints.mirrors), ("array", constraints.arrays)):
        for entry in entries:
            subject = f"{cell} {kind} {entry.name}"
            work.append(("dummies", subject, check_dummies, (entry.groups, entry.rail, kind)))
            work.append(("centroid", subject, check_centroid, (entry,)))
    if not work:
        return []

    try:
        layout, top = read_layout(Path(gds_dir) / f"{cell}.gds", cell)
    except InputError as error:
        return [Outcome(check, subject, False, str(error)) for check, subject, _, _ in work]
    extraction = extract(layout, top)
    return [_outcome(check, subject, each, extraction, *arguments) for check, subject, each, arguments in work]
