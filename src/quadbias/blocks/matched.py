"""Rows of equal units with end dummies, routed on Metal3 tracks inside one guard ring.

A matched block lists its rows of slots, each slot a unit (an sg13_hv Mos or a
kit npn) with its nets and orientation. This module places the rows, brings
every terminal to a horizontal Metal3 track in the channel beside its row,
joins a net's tracks in different channels with a Metal4 run at the side, ties
the dummies to the ring and draws the ring round it all, so that Pair, Mirror
and HbtArray differ only in their rows.
"""

from dataclasses import dataclass
from functools import cached_property

from ..cell import Cell, Instance, Pin
from ..geometry import Box, bounding, snap_down, to_nm, um_text
from ..primitives import GuardRing, Mos, NpnUnit
from ..primitives.mos import LATCH_UP_RULE, grid_half, shortest_for_area
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import rule
from .ringed_mos import RING_KIND, _deepest

# chosen spacings
MOS_GAP = 300
TRACK_WIDTH = 300
TRACK_SPACE = 300
TRACK_PITCH = TRACK_WIDTH + TRACK_SPACE
FIRST_TRACK = 450
ROW_GAP = 450

# Via1, Via2 and Via3 with the metals round them (V1.c, V1.c1, Vn.c1, M2.d)
VIA = to_nm(rule("V1.a"))
RISER_WIDTH = to_nm(rule("V1.a") + 2 * rule("V1.c"))
ENDCAP = to_nm(rule("V1.c1"))
PAD = Box(-245, -150, 245, 150)

# Drains of two facing rows leave each unit this far right of its middle, so
# that the drops of the two rows, which share the tracks between them, pass clear.
DROP_OFFSET = 250

# The body net that the ring ties, by kind of unit
BODY = {"mos": "b", "npn": "sub"}


def unit_kind(unit) -> str:
    if isinstance(unit, Mos):
        return "mos"
    if isinstance(unit, NpnUnit):
        return "npn"
    raise ValueError(f"unit: {unit!r} is neither a Mos nor an NpnUnit")


@dataclass(frozen=True)
class Slot:
    """One unit in a row, or a dummy when every net is the rail."""

    group: str
    nets: dict
    orientation: str

    @property
    def dummy(self) -> bool:
        return self.group == "dummy"


@dataclass(frozen=True)
class Terminal:
    """Where a unit's terminal leaves for its track, in the unit's coordinates.

    A Metal1 riser ends in a stack of Via1, a Metal2 pad and Via2, a Metal2
    riser in Via2 alone. The outer side of an upright unit faces up. Tracks of
    a lower order lie nearer the unit, so that a riser of a higher order may
    pass them on Metal1 while no Metal2 riser reaches its pad.
    """

    kind: str
    x: int
    anchor: Box
    layer: object
    side: str
    order: int


@dataclass(frozen=True)
class Track:
    """A Metal3 track, reaching right to the Metal4 run that joins it to the net's other tracks, if any."""

    net: str
    channel: int
    kind: str
    vias: tuple
    join: int = None

    @property
    def span(self) -> tuple:
        reach = VIA // 2 + 2 * ENDCAP
        left, right = min(self.vias) - reach, max(self.vias) + reach
        if self.join is not None:
            right = max(right, self.join + TRACK_WIDTH // 2)
        short = shortest_for_area("M3.d", TRACK_WIDTH) - (right - left)
        if short > 0:
            left, right = left - grid_half(short), right + grid_half(short)
        return left, right


def pack(tracks: list) -> list:
    """Levels for the tracks, shortest first, so that tracks on one level keep the Metal3 spacing."""
    levels = {}
    taken = []
    for track in sorted(tracks, key=lambda each: (each.span[1] - each.span[0], each.span, each.net)):
        left, right = track.span
        level = 0
        while any(other_level == level and left < other_right + TRACK_SPACE and other_left < right + TRACK_SPACE
                  for other_level, other_left, other_right in taken):
            level += 1
        levels[track] = level
        taken.append((level, left, right))
    return [levels[track] for track in tracks]


def mos_terminals(unit: Mos, facing_rows: bool) -> list:
    strap = unit._gate_heads()[0][1]
    middle = snap_down(unit.activ.width // 2)
    drop = middle + (DROP_OFFSET if facing_rows else 0)
    return [Terminal("s", unit.column_centre(0), unit.source_bus(), tech.METAL2, "outer", 0),
            Terminal("g", middle, strap, tech.METAL1, "outer", 1),
            Terminal("d", drop, unit.drain_bus(), tech.METAL2, "inner", 0)]


def npn_terminals(unit: NpnUnit, facing_rows: bool) -> list:
    if facing_rows:
        raise ValueError("an npn unit is not turned to face another row")
    collector, base, emitter = unit.terminal("c"), unit.terminal("b"), unit.terminal("e")
    return [Terminal("c", snap_down((collector.left + collector.right) // 2), collector, tech.METAL1, "outer", 0),
            Terminal("e", snap_down((emitter.left + emitter.right) // 2), emitter, tech.METAL2, "inner", 0),
            Terminal("b", base.left + ENDCAP + RISER_WIDTH // 2, base, tech.METAL1, "inner", 1)]


class MatchedRows(Cell):
    """Base of the matched blocks; a subclass gives `unit`, `dummies`, `ring_width` and `layout_rows()`."""

    def _validate_common(self):
        kind = unit_kind(self.unit)
        if kind == "mos" and self.unit.body_tie:
            raise ValueError("unit: a matched unit has no body tie of its own, since the block's ring ties it")
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) or self.dummies < 1:
            raise ValueError(f"dummies: {self.dummies!r} is not a whole number of at least 1 per row end")
        self.ring()
        # Each kit npn carries its own p+ substrate ring, which keeps its N+ within LU.b.
        if kind == "mos":
            rule_name = LATCH_UP_RULE[self.unit.kind]
            activ = bounding([instance.place(self.unit.activ) for instance in self._unit_instances()])
            opening = self.opening
            farthest = min(_deepest(activ.left, activ.right, opening.left, opening.right),
                           _deepest(activ.bottom, activ.top, opening.bottom, opening.top))
            if farthest > to_nm(rule(rule_name)):
                raise ValueError(f"the middle of the units' Activ lies {um_text(farthest)} um from the guard ring, "
                                 f"over {rule(rule_name)} um ({rule_name})")

    def layout_rows(self) -> list:
        """Rows of slots, the first at the top. A turned row (R180) faces the row above it."""
        raise NotImplementedError

    @property
    def body_net(self) -> str:
        return BODY[unit_kind(self.unit)]

    # placement

    @property
    def _reference(self) -> Box:
        """The box of a unit that the columns line up."""
        return self.unit.activ if unit_kind(self.unit) == "mos" else self.unit.outline()

    @property
    def _pitch(self) -> int:
        # Kit npn units abut, their own substrate rings side by side.
        gap = MOS_GAP if unit_kind(self.unit) == "mos" else 0
        return self._reference.width + gap

    def _origin_x(self, column: int, orientation: str) -> int:
        left = column * self._pitch
        if orientation == "R0":
            return left - self._reference.left
        return left + self._reference.right

    @cached_property
    def _plan(self) -> dict:
        rows = self.layout_rows()
        turned = [row[0].orientation == "R180" for row in rows]
        facing = any(turned)
        terminals = (mos_terminals(self.unit, facing) if unit_kind(self.unit) == "mos"
                     else npn_terminals(self.unit, facing))

        def channel_of(row_index, terminal):
            # Channel k lies above row k. An upright row's outer side faces up.
            up = (terminal.side == "outer") != turned[row_index]
            return row_index if up else row_index + 1

        # tracks, keyed by channel, kind and net
        positions = {}
        for row_index, row in enumerate(rows):
            for column, slot in enumerate(row):
                if slot.dummy:
                    continue
                probe = Instance("probe", self.unit, self._origin_x(column, slot.orientation), 0, {}, slot.orientation)
                for terminal in terminals:
                    x = probe.place(Box(terminal.x, 0, terminal.x, 0)).left
                    key = (channel_of(row_index, terminal), terminal.kind, slot.nets[terminal.kind])
                    positions.setdefault(key, []).append(x)
        # A net with tracks in more than one channel gets a Metal4 run beyond the right end of the rows.
        right = max(Instance("probe", self.unit, self._origin_x(column, slot.orientation), 0, {}, slot.orientation)
                    .place(self._unit_box()).right for row in rows for column, slot in enumerate(row))
        channels = {}
        for channel, _, net in positions:
            channels.setdefault(net, set()).add(channel)
        shared = sorted(net for net, found in channels.items() if len(found) > 1)
        joins = {net: right + FIRST_TRACK + index * TRACK_PITCH + TRACK_WIDTH // 2 for index, net in enumerate(shared)}
        tracks = [Track(net, channel, kind, tuple(sorted(xs)), joins.get(net))
                  for (channel, kind, net), xs in positions.items()]

        # Levels: in each channel, the kinds of the row above nearest it first, then those of the row below.
        order = {terminal.kind: terminal.order for terminal in terminals}
        levels, channel_levels = {}, {}
        for channel in range(len(rows) + 1):
            above = [terminal.kind for terminal in sorted(terminals, key=lambda each: each.order)
                     if channel > 0 and channel_of(channel - 1, terminal) == channel]
            below = [terminal.kind for terminal in sorted(terminals, key=lambda each: -each.order)
                     if channel < len(rows) and channel_of(channel, terminal) == channel and terminal.kind not in above]
            base = 0
            for kind in above + below:
                chosen = [track for track in tracks if track.channel == channel and track.kind == kind]
                packed = pack(chosen)
                for track, level in zip(chosen, packed):
                    levels[track] = base + level
                base += max(packed, default=-1) + 1
            channel_levels[channel] = base

        # Rows from the top: the first with its unit coordinates as the block's, each next one below its channel.
        def edges(row_index):
            """Up-facing and down-facing metal edges of a row's units, from the row's origin."""
            up = [terminal.anchor for terminal in terminals if channel_of(row_index, terminal) == row_index]
            down = [terminal.anchor for terminal in terminals if channel_of(row_index, terminal) == row_index + 1]
            if turned[row_index]:
                return -min(box.bottom for box in up), -max(box.top for box in down)
            return max(box.top for box in up), min(box.bottom for box in down)

        def vertical(row_index, box):
            """Top and bottom of a unit box in a row, from the row's origin."""
            if turned[row_index]:
                return -box.bottom, -box.top
            return box.top, box.bottom

        # A row sits below its channel's tracks and never overlaps the units of the row above.
        # Its pSD either merges with that of the row above or clears it by pSD.b.
        unit_box, psd = self._unit_box(), self._unit_psd()
        psd_space = to_nm(rule("pSD.b"))
        origins = [0]
        for row_index in range(1, len(rows)):
            count = channel_levels[row_index]
            top = origins[-1] + edges(row_index - 1)[1]
            room = 2 * FIRST_TRACK + (count - 1) * TRACK_PITCH if count else ROW_GAP
            below_tracks = top - room - edges(row_index)[0]
            below_units = origins[-1] + vertical(row_index - 1, unit_box)[1] - vertical(row_index, unit_box)[0]
            origin = min(below_tracks, below_units)
            if psd is not None:
                gap = origins[-1] + vertical(row_index - 1, psd)[1] - origin - vertical(row_index, psd)[0]
                if 0 < gap < psd_space:
                    origin -= psd_space - gap
            origins.append(origin)

        def track_y(track):
            level = levels[track]
            if track.channel == 0:
                bottom = origins[0] + edges(0)[0]
                return bottom + FIRST_TRACK + (channel_levels[0] - 1 - level) * TRACK_PITCH
            top = origins[track.channel - 1] + edges(track.channel - 1)[1]
            return top - FIRST_TRACK - level * TRACK_PITCH

        instances = []
        for row_index, row in enumerate(rows):
            for column, slot in enumerate(row):
                instance = Instance(f"r{row_index}c{column}", self.unit, self._origin_x(column, slot.orientation),
                                    origins[row_index], slot.nets, slot.orientation)
                instances.append((row_index, slot, instance))

        # tracks and the risers that reach them
        track_boxes = {}
        for track in tracks:
            y = track_y(track)
            left, right = track.span
            track_boxes[track] = Box(left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)
        wires = [(tech.METAL3, box, track.net) for track, box in track_boxes.items()]
        for row_index, slot, instance in instances:
            if slot.dummy:
                continue
            for terminal in terminals:
                net = slot.nets[terminal.kind]
                key = next(track for track in tracks if track.channel == channel_of(row_index, terminal)
                           and track.kind == terminal.kind and track.net == net)
                x = instance.place(Box(terminal.x, 0, terminal.x, 0)).left
                drawn = self._connection(terminal.layer, x, instance.place(terminal.anchor), track_boxes[key])
                wires += [(layer, box, net) for layer, box in drawn]

        return {"instances": instances, "tracks": track_boxes, "wires": wires}

    def _connection(self, layer, x: int, terminal: Box, track: Box) -> list:
        """Riser from a terminal's middle to a via stack on its track."""
        centre = (track.bottom + track.top) // 2
        start = snap_down((terminal.bottom + terminal.top) // 2)
        reach = VIA // 2 + ENDCAP
        low, high = min(start, centre - reach), max(start, centre + reach)
        half = RISER_WIDTH // 2
        via = Box(x - VIA // 2, centre - VIA // 2, x + VIA // 2, centre + VIA // 2)
        shapes = [(tech.VIA2, via), (layer, Box(x - half, low, x + half, high))]
        if layer == tech.METAL1:
            shapes += [(tech.VIA1, via), (tech.METAL2, PAD.moved(x, centre))]
        return shapes

    def _unit_instances(self) -> list:
        return [instance for _, _, instance in self._plan["instances"]]

    @cached_property
    def _joins(self) -> list:
        """Metal4 runs that join a net's tracks in different channels, with a Via3 on each track's end."""
        by_net = {}
        for track, box in self._plan["tracks"].items():
            if track.join is not None:
                by_net.setdefault((track.net, track.join), []).append(box)
        wires = []
        for (net, x), boxes in sorted(by_net.items()):
            for box in boxes:
                middle = (box.bottom + box.top) // 2
                wires.append((tech.VIA3, Box(x - VIA // 2, middle - VIA // 2, x + VIA // 2, middle + VIA // 2), net))
            low = min(box.bottom for box in boxes)
            high = max(box.top for box in boxes)
            wires.append((tech.METAL4, Box(x - TRACK_WIDTH // 2, low, x + TRACK_WIDTH // 2, high), net))
        return wires

    def _wires(self) -> list:
        """(layer, box, net) of everything this block draws between its units and their tracks."""
        return self._plan["wires"] + self._joins

    def _unit_box(self) -> Box:
        return self.unit.keep_out() if unit_kind(self.unit) == "mos" else self.unit.outline()

    def _unit_psd(self):
        """The bounding box of the unit's drawn pSD, or None for a unit without pSD."""
        if unit_kind(self.unit) == "npn":
            return self.unit.layer_box(tech.PSD)
        boxes = [box for layer, box in self.unit.shapes() if layer == tech.PSD]
        return bounding(boxes) if boxes else None

    # ring

    @property
    def opening(self) -> Box:
        clearance = max(to_nm(rule("TGO.b")), to_nm(rule("M1.b")), to_nm(rule("Gat.d")))
        boxes = [box for _, box, _ in self._wires()] + [box for _, box in self._extra_shapes()]
        if unit_kind(self.unit) == "mos":
            # Each unit keeps its own rules to the ring, which may be wider than 0.3 um (M1.e).
            keep_out = self.unit.tap_keep_out(to_nm(rule("M1.e")))
            units = [instance.place(keep_out) for instance in self._unit_instances()]
        else:
            # The kit npn's outline is its pSD, which the ring's own pSD must clear by pSD.b.
            clearance = max(clearance, to_nm(rule("pSD.b") + rule("pSD.c1")))
            units = [instance.place(self.unit.outline()).grown(clearance) for instance in self._unit_instances()]
        return bounding(units + [box.grown(clearance) for box in boxes])

    def ring(self) -> GuardRing:
        box = self.opening
        kind = RING_KIND[self.unit.kind] if unit_kind(self.unit) == "mos" else "ptap"
        return GuardRing(float(um_text(box.width)), float(um_text(box.height)), kind, self.ring_width, self.unit.kit)

    def _extra_shapes(self) -> list:
        """Block-specific wiring inside the ring, drawn before the ring is sized."""
        return []

    def _dummy_ties(self) -> list:
        """Every terminal of each end dummy carried out on Metal2 to vias on the ring's Metal1.

        No Metal1 of ours touches the ring, so the ring's Metal1 stays a clean
        loop round the devices.
        """
        opening = self.opening
        offset = snap_down(to_nm(self.ring_width) // 2)
        shapes = []
        for _, slot, instance in self._plan["instances"]:
            if not slot.dummy:
                continue
            reference = instance.place(self._reference)
            outward_left = reference.left < (opening.left + opening.right) // 2
            ring_x = opening.left - offset if outward_left else opening.right + offset
            edge = ring_x - VIA // 2 - ENDCAP if outward_left else ring_x + VIA // 2 + ENDCAP
            if unit_kind(self.unit) == "mos":
                lines = self._mos_dummy(instance, outward_left, edge)
            else:
                lines = self._npn_dummy(instance, outward_left, edge)
            for layer, box in lines:
                shapes.append((layer, box))
                if layer == tech.METAL2 and box.left <= ring_x <= box.right:
                    middle = snap_down((box.bottom + box.top) // 2)
                    shapes.append((tech.VIA1, Box(ring_x - VIA // 2, middle - VIA // 2,
                                                  ring_x + VIA // 2, middle + VIA // 2)))
        return shapes

    def _strap_via(self, box: Box, outward_left: bool, upward: bool) -> tuple:
        """A Metal1 pad with a Via1 at the outer end of a horizontal Metal1 strip."""
        pad_width = VIA + 2 * ENDCAP
        pad_height = VIA + 2 * to_nm(rule("V1.c"))
        x = box.left + pad_width // 2 if outward_left else box.right - pad_width // 2
        bottom = box.bottom if upward else box.top - pad_height
        pad = Box(x - pad_width // 2, bottom, x + pad_width // 2, bottom + pad_height)
        middle = (pad.bottom + pad.top) // 2
        via = Box(x - VIA // 2, middle - VIA // 2, x + VIA // 2, middle + VIA // 2)
        return pad, via

    def _mos_dummy(self, instance, outward_left: bool, edge: int) -> list:
        """Gate up through a via at the strap's end into Metal2 over the source bus, and the drain bus, to the ring."""
        unit = self.unit
        strap = instance.place(unit._gate_heads()[0][1])
        source, drain = instance.place(unit.source_bus()), instance.place(unit.drain_bus())
        pad, via = self._strap_via(strap, outward_left, source.bottom > strap.top)
        low, high = min(pad.bottom, source.bottom), max(pad.top, source.top)
        inner = source.right if outward_left else source.left
        return [(tech.METAL1, pad), (tech.VIA1, via),
                (tech.METAL2, Box(min(edge, inner), low, max(edge, inner), high)),
                (tech.METAL2, Box(min(edge, drain.left), drain.bottom, max(edge, drain.right), drain.top))]

    def _npn_dummy(self, instance, outward_left: bool, edge: int) -> list:
        """Collector and base up through vias at their outer ends into Metal2 over the emitter, out to the ring."""
        unit = self.unit
        collector, base = instance.place(unit.terminal("c")), instance.place(unit.terminal("b"))
        emitter = instance.place(unit.terminal("e"))
        shapes = []
        xs = []
        for strip in (collector, base):
            pad, via = self._strap_via(strip, outward_left, True)
            pad = Box(pad.left, strip.bottom, pad.right, strip.top)
            shapes += [(tech.METAL1, pad), (tech.VIA1, via)]
            xs += [pad.left, pad.right]
        low = min(collector.bottom, base.bottom, emitter.bottom)
        high = max(collector.top, base.top, emitter.top)
        shapes.append((tech.METAL2, Box(min(xs), low, max(xs), high)))
        inner = emitter.right if outward_left else emitter.left
        shapes.append((tech.METAL2, Box(min(edge, inner), emitter.bottom, max(edge, inner), emitter.top)))
        return shapes

    # views

    def _ring_instance(self) -> Instance:
        box = self.opening
        return Instance("ring", self.ring(), box.left, box.bottom, {"tap": self.body_net})

    def instances(self) -> list:
        return self._unit_instances() + [self._ring_instance()]

    def shapes(self) -> list:
        return [(layer, box) for layer, box, _ in self._wires()] + self._extra_shapes() + self._dummy_ties()

    def pins(self) -> list:
        """One pin per port on its track nearest the first row's inner side, and the body on the ring."""
        pins = []
        labelled = set()
        for track, box in sorted(self._plan["tracks"].items(), key=lambda item: (-item[0].channel, item[0].kind)):
            if track.net in self.ports and track.net not in labelled:
                pins.append(Pin(track.net, tech.METAL3, box))
                labelled.add(track.net)
        ring = self._ring_instance()
        for pin in ring.cell.pins():
            pins.append(Pin(self.body_net, pin.layer, ring.place(pin.box)))
        return pins
