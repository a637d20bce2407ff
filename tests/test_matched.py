"""Pair and Mirror descriptions: validation, order, netlist and placement."""

import re
from collections import Counter
from fractions import Fraction
from itertools import combinations

import klayout.db as db
import pytest

from quadbias.blocks import Mirror, Pair
from quadbias.blocks.mirror import (EVEN_ROW_RULE, MIDDLE_SLOT_RULE, centroid_order, interleave, one_row_order,
                                   shared_centroid)
from quadbias.checks import matching
from quadbias.cell import Instance
from quadbias.geometry import Box
from quadbias.primitives import Mos
from quadbias.tech import sg13g2 as tech
from quadbias.views import cdl, gds, spice

UNIT = Mos("nmos", 1.0, 1.0, 2)


def device_rows(cell):
    return [line.split() for line in spice.text(cell, "test").splitlines() if re.match(r"Xr\d+c\d+ ", line)]


@pytest.mark.parametrize("arrangement, per_device", [("side", 1), ("interdigitated", 2)])
def test_pair_netlist_holds_each_device_and_its_dummies(arrangement, per_device):
    pair = Pair(UNIT, arrangement, dummies=2)
    rows = device_rows(pair)
    drains = Counter(row[1] for row in rows)
    assert drains == {"d1": per_device, "d2": per_device, "b": 4}
    for row in rows:
        if row[1] == "b":
            assert row[1:5] == ["b", "b", "b", "b"]
    assert pair.ports == ("d1", "g1", "d2", "g2", "s", "b")


def test_pair_with_split_sources_has_two_source_ports():
    pair = Pair(UNIT, "interdigitated", common_source=False)
    assert pair.ports == ("d1", "g1", "d2", "g2", "s1", "s2", "b")
    sources = {row[1]: row[3] for row in device_rows(pair) if row[1] != "b"}
    assert sources == {"d1": "s1", "d2": "s2"}


@pytest.mark.parametrize("arrangement", ["side", "interdigitated"])
def test_pair_units_are_placed_mirror_symmetric(arrangement):
    pair = Pair(UNIT, arrangement, dummies=2)
    units = [instance for instance in pair.instances() if instance.name != "ring"]
    boxes = {(instance.nets["d"], instance.place(UNIT.activ)) for instance in units}
    axis_twice = min(box.left for _, box in boxes) + max(box.right for _, box in boxes)
    # Side by side the mirror image of one device is the other, interdigitated each device is its own.
    swapped = {"d1": "d2", "d2": "d1", "b": "b"} if arrangement == "side" else {"d1": "d1", "d2": "d2", "b": "b"}
    mirrored = {(swapped[net], Box(axis_twice - box.right, box.bottom, axis_twice - box.left, box.top))
                for net, box in boxes}
    assert mirrored == boxes
    orientations = [instance.orientation for instance in sorted(units, key=lambda each: each.x)]
    assert orientations == ["R0"] * (len(units) // 2) + ["MY"] * (len(units) // 2)


@pytest.mark.parametrize("field, value, words", [
    ("arrangement", "stacked", "arrangement: 'stacked'"),
    ("common_source", 1, "common_source: 1"),
    ("dummies", 0, "dummies: 0"),
    ("dummies", True, "dummies: True"),
])
def test_pair_refuses_bad_fields(field, value, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        Pair(UNIT, **{field: value})


def test_matched_units_take_no_tie_of_their_own():
    with pytest.raises(ValueError, match="no body tie"):
        Pair(Mos("nmos", 1.0, 1.0, 2, body_tie=True))
    with pytest.raises(ValueError, match="unit: 'nmos' is not a Mos"):
        Mirror("nmos", (1, 4))


@pytest.mark.parametrize("counts", [(1, 4), (1, 4, 2), (2, 3), (2, 2), (5, 2, 4), (3,) * 1 + (2, 6)])
def test_one_row_order_reads_the_same_from_both_ends(counts):
    order = centroid_order(list(counts))
    assert order == list(reversed(order))
    assert Counter(order) == dict(enumerate(counts))


def test_interleave_spreads_each_group_evenly():
    assert interleave([2, 2]) == [0, 1, 0, 1]
    assert centroid_order([1, 4]) == [1, 1, 0, 1, 1]
    assert centroid_order([1, 4, 2]) == [1, 2, 1, 0, 1, 2, 1]


@pytest.mark.parametrize("ratio, rule", [
    ((3, 5), EVEN_ROW_RULE),
    ((1, 3), EVEN_ROW_RULE),
    ((3, 3), EVEN_ROW_RULE),
    ((1, 1, 1), MIDDLE_SLOT_RULE),
    ((1, 1, 3), MIDDLE_SLOT_RULE),
    ((3, 3, 3, 3), EVEN_ROW_RULE),
])
def test_one_row_refuses_a_ratio_without_a_common_centroid(ratio, rule):
    with pytest.raises(ValueError) as refused:
        Mirror(UNIT, ratio)
    assert str(refused.value) == f"ratio: {ratio} has no common centroid in one row, since {rule}; use rows=2"


@pytest.mark.parametrize("ratio", [(1, 4), (2, 3), (1, 4, 2)])
def test_one_odd_group_is_accepted_in_one_row(ratio):
    assert Mirror(UNIT, ratio).rows == 1
    assert [slot.group for slot in Mirror(UNIT, ratio).layout_rows()[0][1:-1]] == [
        ("in", "out1", "out2")[group] for group in centroid_order(list(ratio))]


# Each pair differs from a refused ratio above by one unit or one group.
@pytest.mark.parametrize("ratio", [(3, 3, 3), (1, 3, 3), (3, 5, 1), (3, 3, 3, 3, 3), (1, 3, 3, 3, 3), (2, 3, 5, 7)])
def test_several_odd_groups_share_the_middle_in_one_row(ratio):
    order = one_row_order(list(ratio))
    assert Counter(order) == dict(enumerate(ratio))
    middle = Fraction(len(order) - 1, 2)
    for group, count in enumerate(ratio):
        assert Fraction(sum(slot for slot, each in enumerate(order) if each == group), count) == middle


def test_three_equal_groups_take_the_slots_of_the_issue():
    assert shared_centroid([3, 3, 3]) == [0, 1, 2, 2, 0, 1, 1, 2, 0]


def exhaustive(counts: list) -> bool:
    """Whether some split of the slots gives every group the middle as centroid, by trying every split."""
    total = sum(counts)

    def split(free, group):
        if group == len(counts):
            return True
        return any(split(free - set(chosen), group + 1) for chosen in combinations(sorted(free), counts[group])
                   if 2 * sum(chosen) == counts[group] * (total - 1))
    return split(set(range(total)), 0)


def small_ratios():
    for total in range(2, 15):
        for groups in range(2, 5):
            for cuts in combinations(range(1, total), groups - 1):
                yield [right - left for left, right in zip((0,) + cuts, cuts + (total,))]


def test_search_agrees_with_trying_every_split():
    # Every ratio of 2 to 4 groups and up to 14 units, in every order, with the search alone, rules aside
    decided = Counter()
    for counts in small_ratios():
        order = shared_centroid(counts)
        assert (order is not None) == exhaustive(counts), counts
        decided[order is not None] += 1
        if order is not None:
            assert Counter(order) == dict(enumerate(counts))
    assert decided[True] > 100 and decided[False] > 100


@pytest.mark.parametrize("counts", [[1, 3, 5, 7, 9, 11, 13], [1] + [3] * 10, [15, 17, 19], [5] * 9])
def test_search_places_realistic_sizes(counts):
    order = shared_centroid(counts)
    middle = Fraction(sum(counts) - 1, 2)
    for group, count in enumerate(counts):
        assert Fraction(sum(slot for slot, each in enumerate(order) if each == group), count) == middle


def test_search_refuses_an_even_row_with_odd_groups():
    assert shared_centroid([3, 5]) is None
    assert shared_centroid([1, 3]) is None
    assert shared_centroid([1, 1, 1]) is None


def test_three_equal_groups_share_the_centroid_in_the_built_layout():
    mirror = Mirror(UNIT, (3, 3, 3))
    extraction = matching.extract(*gds.draw(mirror))
    groups = {}
    for device in extraction.devices:
        names = extraction.entry_names(device)
        drains = sorted(names & {"in", "out1", "out2"})
        if drains:
            groups.setdefault(drains[0], []).append(device)
    # three units of two gates each
    assert {name: len(devices) for name, devices in groups.items()} == {"in": 6, "out1": 6, "out2": 6}
    centroids = set()
    for devices in groups.values():
        area = 3 * sum(device.twice_area for device in devices)
        centroids.add((Fraction(sum(device.moment_x for device in devices), area),
                       Fraction(sum(device.moment_y for device in devices), area)))
    assert len(centroids) == 1


@pytest.mark.parametrize("ratio", [(3, 5), (1, 1, 1), (1, 4)])
def test_two_rows_double_every_group(ratio):
    mirror = Mirror(UNIT, ratio, rows=2)
    drains = Counter(row[1] for row in device_rows(mirror))
    names = ["in"] + [f"out{index}" for index in range(1, len(ratio))]
    assert drains == {**{name: 2 * count for name, count in zip(names, ratio)}, "b": 4}
    first, second = mirror.layout_rows()
    assert [slot.group for slot in second] == [slot.group for slot in reversed(first)]
    assert {slot.orientation for slot in first} == {"R0"} and {slot.orientation for slot in second} == {"R180"}


def test_mirror_netlist_repeats_the_unit_and_ties_the_input_as_a_diode():
    mirror = Mirror(UNIT, (1, 4, 2))
    rows = device_rows(mirror)
    assert Counter(row[1] for row in rows) == {"in": 1, "out1": 4, "out2": 2, "b": 2}
    for row in rows:
        if row[1] != "b":
            assert row[2:5] == ["in", "s", "b"]
    assert mirror.ports == ("in", "out1", "out2", "s", "b")
    for writer in (spice, cdl):
        assert not re.search(r"\bm=", writer.text(mirror, "test"))


# A one-finger unit's gate strap ends left of its first drain strip, so only the bridge's Metal1 joins
# them, while wider units' straps run over the strip. The strip never starts left of the strap, and
# the pmos of 0.40 um ends its strap where the strip starts. The tracks join gate and drain as well,
# so the extracted nets stay whole when the bridge falls short.
@pytest.mark.parametrize("mirror", [
    Mirror(Mos("nmos", 0.30, 0.45, 1), (1, 2), dummies=2),
    Mirror(Mos("pmos", 1.0, 1.0, 1), (2, 1), rows=2),
    Mirror(Mos("nmos", 5.0, 2.0, 1), (1, 4)),
    Mirror(Mos("pmos", 0.30, 0.40, 1), (1, 2)),
    Mirror(Mos("nmos", 2.0, 2.0, 2), (1, 4)),
    Mirror(Mos("pmos", 0.335, 0.405, 3, gate_sides=2), (2, 1), rows=2),
    Mirror(UNIT, (3, 5), rows=2),
], ids=lambda mirror: mirror.name)
def test_diode_bridge_joins_each_input_gate_strap_to_its_drain_strip_in_metal1(mirror):
    layout, top = gds.draw(mirror)
    metal1 = db.Region(top.begin_shapes_rec(layout.find_layer(tech.METAL1.layer, tech.METAL1.datatype))).merged()
    own = gds.extent(mirror)

    def drawn(instance, box):
        placed = instance.place(box).moved(-own.left, -own.bottom)
        return db.Region(db.Box(placed.left, placed.bottom, placed.right, placed.top))

    inputs = [instance for instance in mirror.instances() if instance.nets.get("d") == "in"]
    assert len(inputs) == mirror.ratio[0] * mirror.rows
    for instance in inputs:
        strap = drawn(instance, mirror.unit._gate_heads()[0][1])
        strip = drawn(instance, mirror.unit._strip(1))
        assert (strip - metal1.interacting(strap)).is_empty()


@pytest.mark.parametrize("ratio", [(1,), (1, 0), (1, 2.0), "14", (True, 2)])
def test_mirror_refuses_a_garbled_ratio(ratio):
    with pytest.raises(ValueError, match="ratio"):
        Mirror(UNIT, ratio)


def test_mirror_refuses_more_than_two_rows():
    with pytest.raises(ValueError, match="rows: 3"):
        Mirror(UNIT, (1, 2), rows=3)


@pytest.mark.parametrize("make, widest, rule", [
    (lambda width: Mirror(Mos("nmos", width, 0.45, 8), (6, 6)), 35.71, "LU.b"),
    (lambda width: Pair(Mos("pmos", width, 0.4, 40), "interdigitated"), 35.11, "LU.a"),
])
def test_matched_block_within_latch_up_distance_of_its_ring(make, widest, rule):
    assert make(widest).unit.finger_width == widest
    with pytest.raises(ValueError, match=rf"20\.002 um from the guard ring, over 20\.0 um \({rule}\)"):
        make(round(widest + 0.005, 3))


def test_names_carry_every_field():
    names = {Pair(UNIT).name, Pair(UNIT, "interdigitated").name, Pair(UNIT, common_source=False).name,
             Pair(UNIT, dummies=2).name, Pair(UNIT, ring_width=0.305).name,
             Mirror(UNIT, (1, 4)).name, Mirror(UNIT, (4, 1)).name, Mirror(UNIT, (1, 4), rows=2).name,
             Mirror(UNIT, (1, 4), dummies=2).name, Mirror(UNIT, (1, 4), ring_width=0.9).name}
    assert len(names) == 10
    assert Mirror(UNIT, (1, 4, 2)).name == "mirror_nmos_w1_l1_nf2_top_1x4x2_rows1_dummies1_ring_w0p3"


@pytest.mark.parametrize("orientation", ["R0", "MY", "R180"])
def test_gds_places_a_turned_child_where_the_description_does(orientation):
    instance = Instance("unit", UNIT, 7000, 3000, {}, orientation)
    layout, top = gds.draw(Holder(instance))
    index = layout.find_layer(1, 0)
    drawn = sorted(shape.shape().bbox().transformed(shape.trans()) for shape in top.begin_shapes_rec(index).each())
    own = gds.extent(Holder(instance))
    expected = instance.place(UNIT.activ).moved(-own.left, -own.bottom)
    assert drawn == [db.Box(expected.left, expected.bottom, expected.right, expected.top)]


class Holder:
    """A test block that holds one placed child and nothing else."""

    def __init__(self, instance):
        self.instance = instance

    name = "holder"
    ports = ()

    def instances(self):
        return [self.instance]

    def shapes(self):
        return []

    def pins(self):
        return []

    def devices(self):
        return []

    def __eq__(self, other):
        return isinstance(other, Holder) and other.instance == self.instance
