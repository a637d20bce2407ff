"""Matching checks on the built GDS against the matching entries of `constraints/<cell>.toml`.

The entries are [[pair]], [[mirror]], [[array]] and [[string]]. Like the
guard-ring check, these read only the layout file and the constraints file.
A device is a gate, a kit npn or a kit poly resistor body of the flattened
layout, nets are traced from diffusion, GatPoly and the npn's base and emitter
windows through the contacts and vias up to Metal4, and only the labels of the
top cell name them, so the port labels of a unit cell name nothing at the top
level.
"""

import math
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..tech import sg13g2 as tech
from .guard_ring import InputError, read_file, table_entry, text_value

PAIR_KEYS = {"name", "devices", "rail", "dummies", "margin_um"}
GROUP_KEYS = {"name", "groups", "rail", "dummies", "tolerance_um"}
# A string without dummies has no rail, so its entry names none.
STRING_KEYS = {"name", "ends", "dummies"}

# kit layers from which the kit's LVS derives an npn13G2 or npn13G2V
ACTIV_MASK = tech.Layer("Activ.mask", 1, 20)
NSD_BLOCK = tech.Layer("nSD.block", 7, 21)
TRANS = tech.Layer("TRANS", 26, 0)

# further kit layers from which the kit's LVS derives an rppd or rsil body, or which exclude one
NSD = tech.Layer("nSD", 7, 0)
IND = tech.Layer("IND", 27, 0)
IND_PIN = tech.Layer("IND.pin", 27, 2)
NBULAY = tech.Layer("nBuLay", 32, 0)
SUBSTRATE = tech.Layer("Substrate", 40, 0)
PWELL_BLOCK = tech.Layer("PWell.block", 46, 21)
RECOG_ESD = tech.Layer("Recog.esd", 99, 30)
RECOG_DIODE = tech.Layer("Recog.diode", 99, 31)
RESISTOR_EXCLUDED = (tech.ACTIV, PWELL_BLOCK, NSD_BLOCK, NBULAY, tech.THICKGATEOX, TRANS, tech.EMWIND, tech.EMWIHV,
                     ACTIV_MASK, RECOG_DIODE, RECOG_ESD, IND, IND_PIN, SUBSTRATE)
RESISTOR_KINDS = ("rppd", "rsil")

LABEL_LAYERS = {
    tech.METAL1: (tech.METAL1_TEXT, tech.METAL1_PIN),
    tech.METAL2: (tech.METAL2_TEXT, tech.METAL2_PIN),
    tech.METAL3: (tech.METAL3_TEXT, tech.METAL3_PIN),
    tech.METAL4: (tech.METAL4_TEXT, tech.METAL4_PIN),
}
LAYER_NAMES = {(value.layer, value.datatype): value.name
               for value in [*vars(tech).values(), ACTIV_MASK, NSD_BLOCK, TRANS, *RESISTOR_EXCLUDED]
               if isinstance(value, tech.Layer)}

# The control terminal first, then the terminals whose nets name a device in an entry.
TERMINALS = {"mos": ("gate", "diffusion"), "npn": ("base", "collector", "emitter"),
             "rppd": ("end",), "rsil": ("end",)}
NAMING_TERMINALS = {"mos": ("diffusion",), "npn": ("collector", "emitter"), "rppd": ("end",), "rsil": ("end",)}
PARTS = {"mos": "gates", "npn": "emitters", "rppd": "bodies", "rsil": "bodies"}
ORDINALS = ("outermost", "second", "third", "fourth", "fifth", "sixth", "seventh", "eighth", "ninth", "tenth")


@dataclass(frozen=True)
class PairRequirement:
    name: str
    devices: tuple
    rail: str
    dummies: int
    margin_um: float


@dataclass(frozen=True)
class GroupRequirement:
    """A [[mirror]] or [[array]] entry."""
    name: str
    groups: tuple
    rail: str
    dummies: int
    tolerance_um: float


@dataclass(frozen=True)
class StringRequirement:
    """A [[string]] entry, the resistor bodies joined from one end net to the other, `rail` None without dummies."""
    name: str
    ends: tuple
    rail: str
    dummies: int


@dataclass(frozen=True)
class Constraints:
    cell: str
    pairs: tuple
    mirrors: tuple
    arrays: tuple
    strings: tuple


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


def _count(value, where: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise InputError(f"{where}: {value!r} is not a whole number of dummies of 0 or more")
    return value


def _nets(value, where: str, exactly=None, least=2) -> tuple:
    wanted = f"exactly {exactly}" if exactly else f"at least {least}"
    noun = "net" if (exactly or least) == 1 else "nets"
    if not isinstance(value, list) or len(value) < least or (exactly and len(value) != exactly):
        raise InputError(f"{where}: {value!r} is not a list of {wanted} {noun}")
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
                           _count(entry["dummies"], f"{where}.dummies"),
                           _length(entry["margin_um"], f"{where}.margin_um"))


def _group_entry(entry, where: str, least: int) -> GroupRequirement:
    entry = table_entry(entry, GROUP_KEYS, where)
    groups = _nets(entry["groups"], f"{where}.groups", least=least)
    return GroupRequirement(text_value(entry["name"], f"{where}.name"), groups, _rail(entry, groups, where),
                            _count(entry["dummies"], f"{where}.dummies"),
                            _length(entry["tolerance_um"], f"{where}.tolerance_um"))


def _mirror(entry, where: str) -> GroupRequirement:
    return _group_entry(entry, where, least=2)


def _array(entry, where: str) -> GroupRequirement:
    # An array of one group, such as the LNA's input device, still has its end dummies checked.
    return _group_entry(entry, where, least=1)


def _string(entry, where: str) -> StringRequirement:
    stated = entry.get("dummies") if isinstance(entry, dict) else None
    no_dummies = isinstance(stated, int) and not isinstance(stated, bool) and stated == 0
    if no_dummies and "rail" in entry:
        raise InputError(f"{where}.rail: a string with no dummies has no rail")
    entry = table_entry(entry, STRING_KEYS if no_dummies else STRING_KEYS | {"rail"}, where)
    ends = _nets(entry["ends"], f"{where}.ends", exactly=2)
    dummies = _count(entry["dummies"], f"{where}.dummies")
    rail = None if no_dummies else _rail(entry, ends, where)
    return StringRequirement(text_value(entry["name"], f"{where}.name"), ends, rail, dummies)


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
    mirrors = _entries(data, "mirror", _mirror)
    arrays = _entries(data, "array", _array)
    strings = _entries(data, "string", _string)
    rings = data.get("guard_ring")
    if not pairs and not mirrors and not arrays and not strings and not (isinstance(rings, list) and rings):
        raise InputError("no [[guard_ring]], [[pair]] or [[mirror]] entry")
    return Constraints(cell, pairs, mirrors, arrays, strings)


# layout

@dataclass(frozen=True, eq=False)
class Device:
    """One gate, one kit npn or one kit poly resistor body of the flattened layout, in database units.

    An npn is the kit's device marker (TRANS) with the emitter windows inside
    it, so that a unit of several emitters is one device. Its box, area and
    moments are those of its emitter windows, as a gate's are those of the
    gate and a resistor's those of its body. `kind` is mos, npn or the
    resistor's model. `size` holds the gate's or the body's width and length,
    or the width and length of each emitter window. `terminals` holds
    (terminal, net) in the order of TERMINALS, one entry for each distinct net
    of a terminal. Devices of one kind with the same `unit` are one drawn unit:
    the gates on one Activ island, or an npn or resistor on its own.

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
    unit: int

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
                    article = {"diffusion": "a", "end": "an"}.get(terminal, "its")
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


def _mos_devices(l2n, activ, gates, poly, diffusion) -> list:
    diffusion_edges = diffusion.edges()
    devices = []
    for island, outline in enumerate(activ.merged().each()):
        for gate in gates.interacting(db.Region(outline)).each():
            sides = diffusion.interacting(db.Region(gate))
            nets = [("diffusion", _net(l2n, diffusion, _inside_point(side))) for side in sides.each()]
            twice_area, moment_x, moment_y = _polygon_moments(gate)
            width = Fraction(round((db.Region(gate).edges() & diffusion_edges).length()), 2)
            length = Fraction(twice_area, 2) / width if width else Fraction(0)
            terminals = _terminals([("gate", _net(l2n, poly, _inside_point(gate)))] + nets)
            devices.append(Device("mos", gate.bbox(), twice_area, moment_x, moment_y, ((width, length),), terminals,
                                  island))
    return devices


def _npn_devices(l2n, markers, sources) -> list:
    """One device for each marker that holds an emitter window.

    `sources` lists (terminal, conductor, polygons): each polygon inside a
    marker gives the terminal the net of the conductor at that polygon.
    """
    devices = []
    for index, marker in enumerate(markers.each()):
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
                              _terminals(terminals), index))
    return devices


def _resistor_devices(l2n, bodies: dict, poly) -> list:
    """One device for each rppd or rsil body; its width is half the edge that it shares with its GatPoly heads."""
    devices = []
    for kind, region in bodies.items():
        for body in region.each():
            heads = poly.interacting(db.Region(body))
            terminals = _terminals([("end", _net(l2n, poly, _inside_point(head))) for head in heads.each()])
            twice_area, moment_x, moment_y = _polygon_moments(body)
            width = Fraction(round((db.Region(body).edges() & heads.edges()).length()), 2)
            length = Fraction(twice_area, 2) / width if width else Fraction(0)
            devices.append(Device(kind, body.bbox(), twice_area, moment_x, moment_y, ((width, length),), terminals,
                                  len(devices)))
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

    # poly resistor bodies, derived as the kit's LVS derives them
    # GatPoly under the resistor markers conducts nothing, so a body's two heads stay apart.
    polyres, res, psd, salblock, nsd = (_region(layout, top, layer)
                                        for layer in (tech.POLYRES, tech.RES, tech.PSD, tech.SALBLOCK, NSD))
    excluded = db.Region()
    for layer in RESISTOR_EXCLUDED:
        excluded += _region(layout, top, layer)
    marked = (polyres & _region(layout, top, tech.EXTBLOCK)).interacting(poly) - excluded
    bodies = {"rppd": (marked & psd & salblock) - nsd - nsd_block,
              "rsil": (marked & res) - (psd | salblock | nsd | nsd_block)}
    poly_conductor = poly - (polyres | res)

    # connectivity
    # An EmWind emitter is contacted by the Metal1 over it, an EmWiHV emitter through the Activ under it.
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    conductors = {"diffusion": diffusion, "poly": poly_conductor, "base": base, **emitters, **regions}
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
    devices = (_mos_devices(l2n, activ, gates, poly_conductor, diffusion) + _npn_devices(l2n, markers, sources)
               + _resistor_devices(l2n, bodies, poly_conductor))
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
    if device.kind != "npn":
        (width, length), = device.size
        model = f" in {device.kind}" if device.kind in RESISTOR_KINDS else ""
        return f"width {_um(width * unit)} um and length {_um(length * unit)} um{model}"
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


@dataclass(frozen=True, eq=False)
class Unit:
    """The devices of one drawn unit in a row: the gates on one Activ island, or one npn or resistor body."""
    devices: tuple

    @property
    def kind(self) -> str:
        return self.devices[0].kind

    @property
    def centre(self) -> tuple:
        return _centroid(self.devices)

    @property
    def signature(self) -> tuple:
        return self.kind, tuple(sorted(device.size for device in self.devices))


def _units(devices) -> list:
    """The units of the devices, from the left."""
    found = {}
    for device in devices:
        found.setdefault((device.kind, device.unit), []).append(device)
    return sorted((Unit(tuple(members)) for members in found.values()), key=lambda unit: unit.centre[0])


def _unit_size(extraction, unit) -> tuple:
    """(preposition, text) of the unit's size, as in 'a dummy of width ...' and 'it has width ...'."""
    if len(unit.devices) == 1:
        [device] = unit.devices
        return "with" if device.kind == "npn" else "of", _size_text(extraction, device)
    sizes = list(dict.fromkeys(_size_text(extraction, device) for device in unit.devices))
    if len(sizes) == 1:
        return "with", f"{len(unit.devices)} gates of {sizes[0]}"
    return "with", f"gates of {', '.join(sizes)}"


def _place_text(extraction, unit, position: int) -> str:
    """The unit by its place from the row end, the outermost first."""
    if position == 0:
        return f"the outermost device at {_at(extraction, unit)}"
    ordinal = ORDINALS[position] if position < len(ORDINALS) else f"number {position + 1}"
    return f"the {ordinal} device from that end at {_at(extraction, unit)}"


def _dummies_text(count: int) -> str:
    return f"{count} dummy" if count == 1 else f"{count} dummies"


def _dummy_fault(extraction, where: str, unit, neighbour, labels: dict, rail: str, kind: str, beside: bool):
    """Why the unit is not a dummy of the neighbouring matched unit's kind and size, or None."""
    article = "an" if kind[0] in "aeiou" else "a"
    if unit in labels:
        return f"{where} is one of the {labels[unit][0]}, not {article} {kind} dummy"
    for device in unit.devices:
        fault = extraction.dummy_fault(device, rail)
        if fault is not None:
            return f"{where} is no {kind} dummy, {fault}"
    if unit.signature != neighbour.signature:
        preposition, size = _unit_size(extraction, unit)
        nearness = "next to it" if beside else "nearest to it"
        return (f"{where} is {article} {kind} dummy {preposition} {size}, but the {labels[neighbour][1]} "
                f"{nearness} has {_unit_size(extraction, neighbour)[1]}")
    return None


def _end_fault(extraction, sequence: list, labels: dict, rail, kind: str, dummies: int):
    """(shortfall, reason) when one end of a row, read from the outside in, does not hold the stated dummies
    and then a matched unit, else None."""
    neighbour = next(unit for unit in sequence if unit in labels)
    for position, unit in enumerate(sequence[:dummies]):
        where = _place_text(extraction, unit, position)
        fault = _dummy_fault(extraction, where, unit, neighbour, labels, rail, kind, position == dummies - 1)
        if fault is not None:
            if dummies == 1:
                return f"has no {kind} dummy on {rail}", fault
            found = "none" if position == 0 else str(position)
            return f"has {found} of its {dummies} {kind} dummies on {rail}", fault

    unit = sequence[dummies]
    if unit in labels:
        return None
    where = _place_text(extraction, unit, dummies)
    shortfall = "has no matched device outermost"
    if dummies:
        shortfall = f"has more than its {_dummies_text(dummies)} on {rail}"
    if rail is not None and all(extraction.is_dummy(device, rail) for device in unit.devices):
        article = "an" if kind[0] in "aeiou" else "a"
        return shortfall, f"{where} is {article} {kind} dummy as well, where the matched devices should begin"
    return shortfall, f"{where} is none of the matched devices"


def _row_faults(extraction, labels: dict, in_row, rail, kind: str, dummies: int) -> tuple:
    """(faults, rows) for the stated dummies at both ends of each row of the labelled devices.

    `in_row(bottom, top)` gives the other devices that stand in a row beside
    the matched ones. The count is of units, so that a dummy of two gate
    fingers is one dummy.
    """
    rows = _rows(labels)
    unit = extraction.unit
    faults = []
    for number, (bottom, top, members) in enumerate(rows, 1):
        line = _units(members + in_row(bottom, top))
        unit_labels = {each: labels[device] for each in line for device in each.devices if device in labels}
        for end, sequence in (("left", line), ("right", line[::-1])):
            fault = _end_fault(extraction, sequence, unit_labels, rail, kind, dummies)
            if fault is not None:
                kinds = {member.kind for member in members}
                parts = PARTS[kinds.pop()] if len(kinds) == 1 else "devices"
                span = f"{parts} at y {_um(bottom * unit)} to {_um(top * unit)} um"
                shortfall, reason = fault
                faults.append(f"row {number} of {len(rows)} ({span}) {shortfall} at its {end} end: {reason}")
    return faults, rows


def _dummy_outcome(faults: list, rows: list, rail, dummies: int) -> tuple:
    if faults:
        return False, "; ".join(faults)
    plural = "s" if len(rows) != 1 else ""
    if dummies == 0:
        return True, f"a matched device at both ends of {len(rows)} row{plural}, with no dummy as the entry states"
    return True, (f"{_dummies_text(dummies)} on {rail} at both ends of {len(rows)} row{plural} "
                  f"of matched devices")


def check_dummies(extraction, nets: tuple, rail: str, kind: str, dummies: int):
    """(passed, detail) for the stated number of dummies on the rail at both ends of each row of the named devices.

    The row holds the named devices and every other device tied to the rail,
    so that a device with no terminal on the rail belongs to some other structure.
    """
    groups = _groups(extraction, nets, rail)
    labels = {device: (f"{net} devices", f"{net} device") for net, members in zip(nets, groups) for device in members}

    def in_row(bottom, top):
        return [device for device in extraction.devices if device not in labels
                and _overlap(bottom, top, device.box) and extraction.is_tied(device, rail)]

    faults, rows = _row_faults(extraction, labels, in_row, rail, kind, dummies)
    return _dummy_outcome(faults, rows, rail, dummies)


def _string_members(extraction, requirement: StringRequirement) -> list:
    """The resistor bodies that join the entry's first end to its second through nets that no label names."""
    first, last = requirement.ends
    watched = {first, last} | ({requirement.rail} if requirement.rail else set())
    for texts in sorted(extraction.names.values(), key=sorted):
        shorted = sorted(texts & watched)
        if len(shorted) > 1:
            raise EntryError(f"{' and '.join(shorted)} are one net in the layout")

    bodies = [device for device in extraction.devices if device.kind in RESISTOR_KINDS]
    reached = {net for net, texts in extraction.names.items() if first in texts}
    members = []
    grown = True
    while grown:
        grown = False
        for body in bodies:
            ends = body.nets("end")
            if body not in members and any(net in reached for net in ends):
                members.append(body)
                reached |= {net for net in ends if not extraction.names_of(net)}
                grown = True

    for net in (first, last):
        if not any(net in extraction.names_of(end) for body in bodies for end in body.nets("end")):
            unlabelled = "" if net in extraction.labels else ", and no label of the top cell names it"
            raise EntryError(f"no rppd or rsil body has an end on net {net}{unlabelled}")
    if not any(last in extraction.names_of(end) for body in members for end in body.nets("end")):
        raise EntryError(f"no chain of rppd or rsil bodies through unnamed nets joins {first} to {last}")
    return members


def check_string_dummies(extraction, requirement: StringRequirement):
    """(passed, detail) for the stated number of dummies on the rail at both ends of the string's row.

    A string's row holds only its own bodies, so every rppd or rsil body in the
    row counts, tied to the rail or not, and a string with no dummies still
    fails when some body stands beyond its segments.
    """
    first, last = requirement.ends
    labels = {body: (f"segments from {first} to {last}", f"segment from {first} to {last}")
              for body in _string_members(extraction, requirement)}

    def in_row(bottom, top):
        return [device for device in extraction.devices if device not in labels
                and device.kind in RESISTOR_KINDS and _overlap(bottom, top, device.box)]

    faults, rows = _row_faults(extraction, labels, in_row, requirement.rail, "string", requirement.dummies)
    return _dummy_outcome(faults, rows, requirement.rail, requirement.dummies)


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
    """(passed, detail) for the distance of each group's gate or emitter centroid from the common one.

    A group that stands alone is its own common centroid, so the outcome says
    that nothing was compared rather than giving a distance of 0.
    """
    groups = _groups(extraction, requirement.groups, requirement.rail)
    if len(groups) == 1:
        return True, (f"{requirement.groups[0]} is the only group, so its centroid is the common centroid "
                      f"and no other group is compared with it")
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
    """One outcome for each check of each [[pair]], [[mirror]], [[array]] and [[string]] entry.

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
        work.append(("dummies", subject, check_dummies, (pair.devices, pair.rail, "pair", pair.dummies)))
    for kind, entries in (("mirror", constraints.mirrors), ("array", constraints.arrays)):
        for entry in entries:
            subject = f"{cell} {kind} {entry.name}"
            work.append(("dummies", subject, check_dummies, (entry.groups, entry.rail, kind, entry.dummies)))
            work.append(("centroid", subject, check_centroid, (entry,)))
    for string in constraints.strings:
        work.append(("dummies", f"{cell} string {string.name}", check_string_dummies, (string,)))
    if not work:
        return []

    try:
        layout, top = read_layout(Path(gds_dir) / f"{cell}.gds", cell)
    except InputError as error:
        return [Outcome(check, subject, False, str(error)) for check, subject, _, _ in work]
    extraction = extract(layout, top)
    return [_outcome(check, subject, each, extraction, *arguments) for check, subject, each, arguments in work]
