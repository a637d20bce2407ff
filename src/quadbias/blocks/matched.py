"""Rows of equal Mos units with end dummies, routed on Metal3 tracks inside one guard ring.

A matched block lists its rows of slots, each slot a unit with its nets and
orientation. This module places the slots, brings every gate, source and
drain to a horizontal Metal3 track, ties the dummies to the ring and draws
the ring round it all, so that Pair and Mirror differ only in their rows.
"""

from dataclasses import dataclass
from functools import cached_property

from ..cell import Cell, Instance, Pin
from ..geometry import Box, bounding, snap_down, to_nm, um_text
from ..primitives import GuardRing, Mos
from ..primitives.mos import LATCH_UP_RULE, grid_half, shortest_for_area
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import rule
from .ringed_mos import RING_KIND, _deepest

# chosen spacings
UNIT_GAP = 300
TRACK_WIDTH = 300
TRACK_SPACE = 300
TRACK_PITCH = TRACK_WIDTH + TRACK_SPACE
FIRST_TRACK = 450
ROW_GAP = 450

# Via1 and Via2 with the Metal1, Metal2 and Metal3 around them (V1.c, V1.c1, V2.c1, M2.d)
VIA = to_nm(rule("V1.a"))
RISER_WIDTH = to_nm(rule("V1.a") + 2 * rule("V1.c"))
ENDCAP = to_nm(rule("V1.c1"))
PAD = Box(-245, -150, 245, 150)

# Drains of a two-row block leave each unit this far right of its middle, so
# that the drops of the two rows, which share the tracks between them, pass clear.
DROP_OFFSET = 250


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
class Track:
    net: str
    side: str
    vias: tuple

    @property
    def span(self) -> tuple:
        reach = VIA // 2 + 2 * ENDCAP
        left, right = min(self.vias) - reach, max(self.vias) + reach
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


class MatchedRows(Cell):
    """Base of the matched blocks; a subclass gives `unit`, `dummies`, `ring_width` and `layout_rows()`."""

    def _validate_common(self):
        if not isinstance(self.unit, Mos):
            raise ValueError(f"unit: {self.unit!r} is not a Mos")
        if self.unit.body_tie:
            raise ValueError("unit: a matched unit has no body tie of its own, since the block's ring ties it")
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) or self.dummies < 1:
            raise ValueError(f"dummies: {self.dummies!r} is not a whole number of at least 1 per row end")
        self.ring()
        rule_name = LATCH_UP_RULE[self.unit.kind]
        activ = bounding([instance.place(self.unit.activ) for instance in self._unit_instances()])
        opening = self.opening
        farthest = min(_deepest(activ.left, activ.right, opening.left, opening.right),
                       _deepest(activ.bottom, activ.top, opening.bottom, opening.top))
        if farthest > to_nm(rule(rule_name)):
            raise ValueError(f"the middle of the units' Activ lies {um_text(farthest)} um from the guard ring, "
                             f"over {rule(rule_name)} um ({rule_name})")

    def layout_rows(self) -> list:
        """Rows of slots, the first at the top. A second row is turned half round."""
        raise NotImplementedError

    # placement

    @property
    def _pitch(self) -> int:
        return self.unit.activ.width + UNIT_GAP

    def _slot_instance(self, name: str, slot: Slot, column: int) -> Instance:
        """The unit of a slot with its Activ in the column's place, the row's Activ starting at y = 0."""
        width, height = self.unit.activ.width, self.unit.activ.height
        x = column * self._pitch
        if slot.orientation == "R0":
            return Instance(name, self.unit, x, 0, slot.nets, slot.orientation)
        if slot.orientation == "MY":
            return Instance(name, self.unit, x + width, 0, slot.nets, slot.orientation)
        return Instance(name, self.unit, x + width, height, slot.nets, slot.orientation)

    def _point(self, instance: Instance, x: int, y: int) -> tuple:
        box = instance.place(Box(x, y, x, y))
        return box.left, box.bottom

    @cached_property
    def _plan(self) -> dict:
        rows = self.layout_rows()
        unit = self.unit
        strap = unit._gate_heads()[0][1]
        source_bus, drain_bus = unit.source_bus(), unit.drain_bus()
        middle = snap_down(unit.activ.width // 2)
        drop_x = middle + (DROP_OFFSET if len(rows) == 2 else 0)
        anchors = {"g": (middle, strap), "s": (unit.column_centre(0), source_bus), "d": (drop_x, drain_bus)}

        # Tracks: sources then gates on the outer side of each row, drains on the inner side,
        # which two rows share between them.
        placed, tracks = [], {}
        for row_index, row in enumerate(rows):
            side = ("above", "below")[row_index]
            for column, slot in enumerate(row):
                instance = self._slot_instance(f"r{row_index}c{column}", slot, column)
                placed.append((row_index, slot, instance))
                if slot.dummy:
                    continue
                for kind in ("s", "g", "d"):
                    where = "middle" if kind == "d" else side
                    key = (kind, where, slot.nets[kind])
                    x, _ = self._point(instance, anchors[kind][0], 0)
                    tracks.setdefault(key, []).append(x)
        track_list = [Track(net, f"{where}:{kind}", tuple(sorted(xs))) for (kind, where, net), xs in tracks.items()]
        levels = {}
        for where in ("above", "below", "middle"):
            base = 0
            for kind in ("s", "g", "d"):
                chosen = [track for track in track_list if track.side == f"{where}:{kind}"]
                packed = pack(chosen)
                for track, level in zip(chosen, packed):
                    levels[track] = base + level
                base += max(packed, default=-1) + 1
        counts = {where: 1 + max((level for track, level in levels.items() if track.side.startswith(where)),
                                 default=-1) for where in ("above", "below", "middle")}

        # Rows: the first with its Activ from y = 0, the second turned half round below the drain tracks.
        height = unit.activ.height
        row_bottoms = [0]
        if len(rows) == 2:
            drain_room = 2 * FIRST_TRACK + (counts["middle"] - 1) * TRACK_PITCH
            row_bottoms.append(2 * drain_bus.bottom - height - drain_room)
        instances = []
        for row_index, slot, instance in placed:
            moved = Instance(instance.name, instance.cell, instance.x, instance.y + row_bottoms[row_index],
                             instance.nets, instance.orientation)
            instances.append((row_index, slot, moved))

        def track_y(track, level):
            where = track.side.split(":")[0]
            if where == "above":
                return source_bus.top + FIRST_TRACK + level * TRACK_PITCH
            if where == "below":
                return row_bottoms[1] + height - source_bus.top - FIRST_TRACK - level * TRACK_PITCH
            return drain_bus.bottom - FIRST_TRACK - level * TRACK_PITCH

        # Wires from every terminal to its track
        shapes = []
        track_boxes = {}
        for track in track_list:
            y = track_y(track, levels[track])
            left, right = track.span
            track_boxes[track] = Box(left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)
        for row_index, slot, instance in instances:
            if slot.dummy:
                continue
            where_far = ("above", "below")[row_index]
            for kind in ("s", "g", "d"):
                where = "middle" if kind == "d" else where_far
                net = slot.nets[kind]
                track = next(each for each in track_list if each.side == f"{where}:{kind}" and each.net == net)
                x_local, anchor = anchors[kind]
                terminal = instance.place(anchor)
                x, _ = self._point(instance, x_local, 0)
                shapes += self._connection(kind, x, terminal, track_boxes[track])

        return {"instances": instances, "tracks": track_boxes, "shapes": shapes}

    def _connection(self, kind: str, x: int, terminal: Box, track: Box) -> list:
        """Riser from a terminal's middle to a via stack on its track."""
        centre = (track.bottom + track.top) // 2
        start = (terminal.bottom + terminal.top) // 2
        reach = VIA // 2 + ENDCAP
        low, high = min(start, centre - reach), max(start, centre + reach)
        half = RISER_WIDTH // 2
        via = Box(x - VIA // 2, centre - VIA // 2, x + VIA // 2, centre + VIA // 2)
        shapes = [(tech.VIA2, via)]
        if kind == "g":
            shapes += [(tech.METAL1, Box(x - half, low, x + half, high)), (tech.VIA1, via),
                       (tech.METAL2, PAD.moved(x, centre))]
        else:
            shapes.append((tech.METAL2, Box(x - half, low, x + half, high)))
        return shapes

    def _unit_instances(self) -> list:
        return [instance for _, _, instance in self._plan["instances"]]

    # ring

    @property
    def opening(self) -> Box:
        clearance = max(to_nm(rule("TGO.b")), to_nm(rule("M1.b")), to_nm(rule("Gat.d")))
        boxes = [instance.place(self.unit.keep_out()) for instance in self._unit_instances()]
        boxes += list(self._plan["tracks"].values())
        boxes += [box for _, box in self._plan["shapes"]]
        boxes += [box for _, box in self._extra_shapes()]
        return bounding(boxes).grown(clearance)

    def ring(self) -> GuardRing:
        box = self.opening
        return GuardRing(float(um_text(box.width)), float(um_text(box.height)),
                         RING_KIND[self.unit.kind], self.ring_width, self.unit.kit)

    def _extra_shapes(self) -> list:
        """Block-specific wiring inside the ring, drawn before the ring is sized."""
        return []

    def _dummy_ties(self) -> list:
        """Gate, source and drain of each end dummy carried out on Metal2 to vias on the ring's Metal1.

        The gate rises through a via at the outer end of its strap and joins the
        source bus, so that no Metal1 of ours touches the ring and the ring's
        Metal1 stays a clean loop round the devices.
        """
        opening = self.opening
        offset = snap_down(to_nm(self.ring_width) // 2)
        pad_width = VIA + 2 * ENDCAP
        pad_height = VIA + 2 * to_nm(rule("V1.c"))
        shapes = []
        for _, slot, instance in self._plan["instances"]:
            if not slot.dummy:
                continue
            activ = instance.place(self.unit.activ)
            outward_left = activ.left < (opening.left + opening.right) // 2
            ring_x = opening.left - offset if outward_left else opening.right + offset
            edge = ring_x - VIA // 2 - ENDCAP if outward_left else ring_x + VIA // 2 + ENDCAP
            strap = instance.place(self.unit._gate_heads()[0][1])
            source, drain = instance.place(self.unit.source_bus()), instance.place(self.unit.drain_bus())

            # gate pad and via at the strap's outer end
            x = strap.left + pad_width // 2 if outward_left else strap.right - pad_width // 2
            upward = source.bottom > strap.top
            bottom = strap.bottom if upward else strap.top - pad_height
            pad = Box(x - pad_width // 2, bottom, x + pad_width // 2, bottom + pad_height)
            middle = (pad.bottom + pad.top) // 2
            shapes += [(tech.METAL1, pad), (tech.VIA1, Box(x - VIA // 2, middle - VIA // 2, x + VIA // 2, middle + VIA // 2))]

            # Metal2 over the whole dummy from its strap to its source bus, and its drain bus, out to the ring
            low, high = min(pad.bottom, source.bottom), max(pad.top, source.top)
            inner = source.right if outward_left else source.left
            for box in (Box(min(edge, inner), low, max(edge, inner), high),
                        Box(min(edge, drain.left), drain.bottom, max(edge, drain.right), drain.top)):
                shapes.append((tech.METAL2, box))
            for bus in (source, drain):
                middle = (bus.bottom + bus.top) // 2
                shapes.append((tech.VIA1, Box(ring_x - VIA // 2, middle - VIA // 2, ring_x + VIA // 2, middle + VIA // 2)))
        return shapes

    # views

    def instances(self) -> list:
        box = self.opening
        ring = Instance("ring", self.ring(), box.left, box.bottom, {"tap": "b"})
        return self._unit_instances() + [ring]

    def shapes(self) -> list:
        shapes = list(self._plan["shapes"]) + self._extra_shapes() + self._dummy_ties()
        shapes += [(tech.METAL3, box) for box in self._plan["tracks"].values()]
        return shapes

    def pins(self) -> list:
        pins = []
        labelled = set()
        preference = {"d": 0, "s": 1, "g": 2}
        tracks = sorted(self._plan["tracks"].items(), key=lambda item: preference[item[0].side.split(":")[1]])
        for track, box in tracks:
            if track.net in self.ports and track.net not in labelled:
                pins.append(Pin(track.net, tech.METAL3, box))
                labelled.add(track.net)
        box = self.opening
        ring = Instance("ring", self.ring(), box.left, box.bottom, {"tap": "b"})
        for pin in ring.cell.pins():
            pins.append(Pin("b", pin.layer, ring.place(pin.box)))
        return pins
