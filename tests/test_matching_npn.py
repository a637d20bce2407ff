"""The own matching checks on pairs and arrays of kit npn units, built with the project's own GDS writer."""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from quadbias.blocks import HbtArray, Pair
from quadbias.checks import layout, matching
from quadbias.primitives import NpnUnit
from quadbias.views import gds
from test_matching_check import assert_fails, assert_passes, reported_distance

# kit layers as numbers, not as the technology table has them
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
METAL3 = (30, 0)
NSD_BLOCK = (7, 21)
EMWIND = (33, 0)
KIT_TEXT = (63, 0)

SIDE = Pair(NpnUnit("npn13G2", 2))
INTERDIGITATED = Pair(NpnUnit("npn13G2", 1), "interdigitated", common_source=False)
HIGH_VOLTAGE = Pair(NpnUnit("npn13G2V", 1), common_source=False)
TWO_ROWS = HbtArray("npn13G2", 1, (2, 6), rows=2)
ONE_ROW = HbtArray("npn13G2", 1, (1, 8))


@dataclass(frozen=True)
class SwappedArray(HbtArray):
    """An array with two units of one row traded, `swap` giving the row and the two columns, dummies counted."""

    swap: tuple = (0, 1, 2)

    def layout_rows(self) -> list:
        rows = super().layout_rows()
        row, first, second = self.swap
        rows[row][first], rows[row][second] = rows[row][second], rows[row][first]
        return rows


def pair_text(cell: str, devices=("c1", "c2"), rail="sub", margin="4.0", name="input", dummies="1") -> str:
    names = ", ".join(f'"{each}"' for each in devices)
    return (f'cell = "{cell}"\n\n[[pair]]\nname = "{name}"\ndevices = [{names}]\n'
            f'rail = "{rail}"\ndummies = {dummies}\nmargin_um = {margin}\n')


def array_text(cell: str, groups=("e1", "e2"), rail="sub", tolerance="0.005", name="ratio", dummies="1") -> str:
    names = ", ".join(f'"{each}"' for each in groups)
    return (f'cell = "{cell}"\n\n[[array]]\nname = "{name}"\ngroups = [{names}]\n'
            f'rail = "{rail}"\ndummies = {dummies}\ntolerance_um = {tolerance}\n')


def build(directory: Path, cell, edit=None) -> Path:
    """The cell's GDS as the project writes it, changed by edit(layout, top) when given."""
    path = directory / f"{cell.name}.gds"
    gds.write(cell, path)
    if edit is not None:
        target = db.Layout()
        target.read(str(path))
        edit(target, target.cell(cell.name))
        target.write(str(path))
    return path


def check(directory: Path, cell, text: str, edit=None) -> dict:
    build(directory, cell, edit)
    path = directory / f"{cell.name}.toml"
    path.write_text(text)
    outcomes = matching.check_file(path, directory)
    found = {outcome.check: outcome for outcome in outcomes}
    assert len(found) == len(outcomes), [outcome.line() for outcome in outcomes]
    return found


def check_pair(directory: Path, cell, edit=None, **options) -> dict:
    outcomes = check(directory, cell, pair_text(cell.name, **options), edit)
    assert set(outcomes) == {"symmetry", "dummies"}
    return outcomes


def check_array(directory: Path, cell, edit=None, **options) -> dict:
    outcomes = check(directory, cell, array_text(cell.name, **options), edit)
    assert set(outcomes) == {"dummies", "centroid"}
    return outcomes


# editing the written layout

def units(top) -> list:
    """The top cell's npn unit instances, bottom row first, each row from the left."""
    placed = [instance for instance in top.each_inst() if instance.cell.name.startswith("q_")]
    return sorted(placed, key=lambda instance: (instance.bbox().bottom, instance.bbox().left))


def terminal_point(instance, port: str) -> db.Point:
    """Where the unit cell's own label of the port sits, in the top cell."""
    target = instance.cell.layout()
    for layer in (METAL1_TEXT, METAL2_TEXT):
        for shape in instance.cell.shapes(target.layer(*layer)).each():
            if shape.is_text() and shape.text.string == port:
                return instance.trans * shape.text.trans.disp.to_p()
    raise AssertionError(f"the unit cell has no label {port}")


def moved(dx: int, dy: int, position: int = 1):
    def edit(target, top):
        instance = units(top)[position]
        instance.trans = db.Trans(db.Vector(dx, dy)) * instance.trans
    return edit


def removed(choose):
    def edit(target, top):
        choose(units(top)).delete()
    return edit


def top_row(placed: list) -> list:
    highest = max(instance.bbox().bottom for instance in placed)
    return [instance for instance in placed if instance.bbox().bottom == highest]


def labelled(layer: tuple, text: str, position: int, port: str):
    def edit(target, top):
        point = terminal_point(units(top)[position], port)
        top.shapes(target.layer(*layer)).insert(db.Text(text, db.Trans(point.to_v())))
    return edit


def near_first_device(top) -> db.Box:
    """A box below the emitters of the first device, inside its unit and outside the kit's device marker."""
    box = units(top)[1].bbox()
    return db.Box(box.left + 1000, box.bottom + 300, box.left + 2000, box.bottom + 500)


def expected_worst(array, groups: tuple) -> tuple:
    """(group, distance in um) of the group farthest from the common centroid, from the described unit places.

    Every unit of an array stands upright, so its emitters sit at one offset
    from the middle of its outline, and the offsets cancel.
    """
    centres = {group: [] for group in groups}
    for instance in array.instances():
        if instance.nets.get("e") in centres:
            box = instance.place(array.unit.outline())
            centres[instance.nets["e"]].append(((box.left + box.right) / 2, (box.bottom + box.top) / 2))
    every = [centre for group in groups for centre in centres[group]]
    common = [sum(axis) / len(every) for axis in zip(*every)]
    distances = {}
    for group in groups:
        middle = [sum(axis) / len(centres[group]) for axis in zip(*centres[group])]
        distances[group] = ((middle[0] - common[0]) ** 2 + (middle[1] - common[1]) ** 2) ** 0.5 / 1000
    worst = max(groups, key=lambda group: distances[group])
    return worst, distances[worst]


# pairs

@pytest.mark.parametrize("pair, devices", [(SIDE, ("c1", "c2")), (SIDE, ("c2", "c1")),
                                           (INTERDIGITATED, ("e1", "e2")), (INTERDIGITATED, ("c1", "c2")),
                                           (HIGH_VOLTAGE, ("e1", "e2"))])
def test_npn_pair_passes(tmp_path, pair, devices):
    outcomes = check_pair(tmp_path, pair, devices=devices)
    assert_passes(outcomes["symmetry"])
    assert_passes(outcomes["dummies"])
    assert outcomes["symmetry"].line().startswith(f"pass symmetry {pair.name} pair input: ")
    assert f"{devices[0]} and {devices[1]} mirror about x = " in outcomes["symmetry"].detail
    assert "both ends of 1 row of" in outcomes["dummies"].detail


def test_npn_pair_region_of_4_um_covers_the_whole_units(tmp_path):
    # The margin counts from the emitters, which lie some 3.3 um inside the unit's outline.
    outcome = check_pair(tmp_path, SIDE)["symmetry"]
    left, bottom, right, top = (float(value) for value in re.findall(r"-?[0-9.]+", outcome.detail.split(" from ")[1]))
    _, cell = matching.read_layout(tmp_path / f"{SIDE.name}.gds", SIDE.name)
    placed = units(cell)
    assert left * 1000 <= placed[0].bbox().left and right * 1000 >= placed[-1].bbox().right
    assert bottom * 1000 <= placed[0].bbox().bottom and top * 1000 >= placed[0].bbox().top


@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5)])
def test_npn_pair_device_moved_by_one_grid_step_fails(tmp_path, dx, dy):
    outcomes = check_pair(tmp_path, SIDE, moved(dx, dy))
    assert_fails(outcomes["symmetry"], "asymmetric pair", "(1/0)")
    assert_passes(outcomes["dummies"])


def test_npn_pair_dummy_moved_by_one_grid_step_fails(tmp_path):
    outcome = check_pair(tmp_path, INTERDIGITATED, moved(0, 5, position=0), devices=("e1", "e2"))["symmetry"]
    assert_fails(outcome, "asymmetric pair")


@pytest.mark.parametrize("layer, name", [(METAL3, "Metal3 (30/0)"), (METAL1, "Metal1 (8/0)"),
                                         (NSD_BLOCK, "nSD.block (7/21)"), (KIT_TEXT, "layer (63/0)")])
def test_wire_over_one_side_of_the_npn_pair_fails(tmp_path, layer, name):
    boxes = []

    def edit(target, top):
        boxes.append(near_first_device(top))
        top.shapes(target.layer(*layer)).insert(boxes[0])

    outcome = check_pair(tmp_path, SIDE, edit)["symmetry"]
    centre = boxes[0].center()
    assert_fails(outcome, "asymmetric pair", name, f"near ({centre.x / 1000:g}, {centre.y / 1000:g}) um")


def test_wire_over_both_sides_of_the_npn_pair_passes(tmp_path):
    def edit(target, top):
        placed = units(top)
        axis = (placed[0].bbox().left + placed[-1].bbox().right) // 2
        box = near_first_device(top)
        for each in (box, box.transformed(db.Trans(db.Trans.M90, 2 * axis, 0))):
            top.shapes(target.layer(*METAL3)).insert(each)
    assert_passes(check_pair(tmp_path, SIDE, edit)["symmetry"])


@pytest.mark.parametrize("end, position, net", [("left", 0, "c1"), ("right", -1, "c2")])
def test_npn_pair_end_dummy_removed_fails(tmp_path, end, position, net):
    outcome = check_pair(tmp_path, SIDE, removed(lambda placed: placed[position]))["dummies"]
    assert_fails(outcome, "pair dummy", f"at its {end} end", "row 1 of 1", f"is one of the {net} devices")


def test_npn_dummy_base_cut_from_the_ring_fails(tmp_path):
    def edit(target, top):
        dummy = units(top)[0]
        point = terminal_point(dummy, "b")
        label = db.Region(db.Box(point, point).enlarged(1, 1))
        strips = db.Region(top.begin_shapes_rec(target.layer(*METAL1))).interacting(label)
        vias = top.shapes(target.layer(*VIA1))
        cut = [shape for shape in vias.each() if strips.interacting(db.Region(shape.box)).count()]
        assert len(cut) == 1
        vias.erase(cut[0])
    outcome = check_pair(tmp_path, SIDE, edit)["dummies"]
    assert_fails(outcome, "pair dummy", "at its left end", "is no pair dummy, its base is on an unnamed net")
    assert "right end" not in outcome.detail


def test_npn_dummy_with_fewer_emitters_fails(tmp_path):
    def edit(target, top):
        dummy = units(top)[-1]
        thinner = target.cell(target.cell(dummy.cell_index).dup().cell_index())
        windows = thinner.shapes(target.layer(*EMWIND))
        windows.erase(next(iter(windows.each())))
        dummy.cell_index = thinner.cell_index()
    outcome = check_pair(tmp_path, SIDE, edit)["dummies"]
    assert_fails(outcome, "pair dummy", "at its right end", "with 1 emitter window of 0.07 by 0.9 um",
                 "the c2 device next to it has 2 emitter windows of 0.07 by 0.9 um")


def test_npn_pair_named_by_its_bases_fails(tmp_path):
    outcomes = check_pair(tmp_path, SIDE, devices=("b1", "b2"))
    for outcome in outcomes.values():
        assert_fails(outcome, "no npn has a collector or emitter on net b1")


@pytest.mark.parametrize("layer, passes", [(KIT_TEXT, True), (METAL1_TEXT, False)])
def test_only_metal_labels_of_the_top_cell_name_pair_nets(tmp_path, layer, passes):
    # The label c2 lands on the collector of the c1 device, where a metal label shorts the two.
    outcomes = check_pair(tmp_path, SIDE, labelled(layer, "c2", 1, "c"))
    for outcome in outcomes.values():
        if passes:
            assert_passes(outcome)
        else:
            assert_fails(outcome, "c1 and c2 are one net")


# arrays

@pytest.mark.parametrize("array, groups, rows", [(TWO_ROWS, ("e1", "e2"), 2), (TWO_ROWS, ("c2", "c1"), 2),
                                                 (ONE_ROW, ("e1", "e2"), 1),
                                                 (HbtArray("npn13G2V", 1, (1, 2)), ("c1", "c2"), 1),
                                                 (HbtArray("npn13G2", 1, (3, 3, 3)), ("e1", "e2", "e3"), 1),
                                                 (HbtArray("npn13G2", 1, (9, 9, 9), rows=3), ("e1", "e2", "e3"), 3)])
def test_npn_array_passes(tmp_path, array, groups, rows):
    outcomes = check_array(tmp_path, array, groups=groups)
    assert_passes(outcomes["dummies"])
    assert_passes(outcomes["centroid"])
    assert outcomes["centroid"].line().startswith(f"pass centroid {array.name} array ratio: ")
    assert reported_distance(outcomes["centroid"]) == 0
    plural = "s" if rows > 1 else ""
    assert f"both ends of {rows} row{plural} of matched devices" in outcomes["dummies"].detail


# Some trades in the (2, 6) array short e1 to e2 in the block's own routing, so the trades here keep clear of those.
@pytest.mark.parametrize("counts, rows, swap", [((2, 6), 2, (0, 2, 3)), ((2, 6), 2, (1, 2, 3)), ((1, 8), 1, (0, 5, 6))])
def test_npn_array_units_of_different_groups_swapped_fail(tmp_path, counts, rows, swap):
    array = SwappedArray("npn13G2", 1, counts, rows=rows, swap=swap)
    assert {array.layout_rows()[swap[0]][column].group for column in swap[1:]} == {"group0", "group1"}
    outcome = check_array(tmp_path, array)["centroid"]
    group, distance = expected_worst(array, ("e1", "e2"))
    assert distance > 0.005
    assert_fails(outcome, "centroid", f"the centroid of {group} lies", "from the common centroid of e1, e2")
    assert reported_distance(outcome) == pytest.approx(distance, abs=1e-4)


def test_npn_array_centroid_against_tolerance(tmp_path):
    # Trading the single e1 unit with its neighbour moves that group by one unit pitch.
    array = SwappedArray("npn13G2", 1, (1, 8), swap=(0, 5, 6))
    pitch = NpnUnit("npn13G2", 1).outline().width / 1000
    assert expected_worst(array, ("e1", "e2")) == ("e1", pytest.approx(pitch))
    assert_passes(check_array(tmp_path, array, tolerance=f"{pitch:.4f}")["centroid"])
    assert_fails(check_array(tmp_path, array, tolerance=f"{pitch - 0.001:.4f}")["centroid"], "centroid")


@pytest.mark.parametrize("end, position", [("left", 0), ("right", -1)])
def test_npn_array_end_dummy_removed_fails(tmp_path, end, position):
    # The top row reads e2 e1 e2 e2 between its dummies.
    outcome = check_array(tmp_path, TWO_ROWS, removed(lambda placed: top_row(placed)[position]))["dummies"]
    assert_fails(outcome, "array dummy", "row 2 of 2", f"at its {end} end",
                 "is one of the e2 devices, not an array dummy")
    assert "row 1 of 2" not in outcome.detail


def test_npn_array_groups_named_by_one_unit_fail(tmp_path):
    array = HbtArray("npn13G2", 4, (4,))
    for outcome in check_array(tmp_path, array, groups=("c", "e")).values():
        assert_fails(outcome, "has its collector on c and its emitter on e, so it belongs to both c and e")


@pytest.mark.parametrize("layer, passes", [(KIT_TEXT, True), (METAL2_TEXT, False)])
def test_only_metal_labels_of_the_top_cell_name_array_nets(tmp_path, layer, passes):
    # The row reads e2 e2 e2 e2 e1 e2 e2 e2 e2 between its dummies, so the label lands on an e2 emitter.
    outcomes = check_array(tmp_path, ONE_ROW, labelled(layer, "e1", 1, "e"))
    for outcome in outcomes.values():
        if passes:
            assert_passes(outcome)
        else:
            assert_fails(outcome, "e1 and e2 are one net")


def test_array_groups_in_several_channels_are_joined_on_metal4(tmp_path):
    # One label names each net, so the units of the rows whose tracks lack it reach it only through Metal4.
    array = HbtArray("npn13G2", 1, (8, 64), rows=4)
    extraction = matching.extract(*matching.read_layout(build(tmp_path, array), array.name))
    named = [sorted(extraction.entry_names(device)) for device in extraction.devices]
    assert sorted(map(tuple, named)) == sorted([("c1", "e1")] * 8 + [("c2", "e2")] * 64 + [("sub",)] * 8)


# inputs

@pytest.mark.parametrize("text, checks", [(pair_text(SIDE.name), ["symmetry", "dummies"]),
                                          (array_text(SIDE.name), ["dummies", "centroid"])])
def test_missing_gds_fails(tmp_path, text, checks):
    path = tmp_path / f"{SIDE.name}.toml"
    path.write_text(text)
    outcomes = matching.check_file(path, tmp_path)
    assert [outcome.check for outcome in outcomes] == checks
    for outcome in outcomes:
        assert_fails(outcome, "no GDS")


def test_garbled_array_gds_fails(tmp_path):
    (tmp_path / f"{ONE_ROW.name}.gds").write_bytes(b"not a layout")
    path = tmp_path / f"{ONE_ROW.name}.toml"
    path.write_text(array_text(ONE_ROW.name))
    outcomes = matching.check_file(path, tmp_path)
    assert [outcome.check for outcome in outcomes] == ["dummies", "centroid"]
    for outcome in outcomes:
        assert_fails(outcome, "cannot be read")


ARRAY = array_text("hbt_example")


@pytest.mark.parametrize("text, words", [
    ('cell = "hbt_example"\n[[array]\n', "cannot be read"),
    (ARRAY + "rows = 2\n", "array[0]: unknown keys rows"),
    (ARRAY.replace("tolerance_um = 0.005\n", ""), "array[0]: missing keys tolerance_um"),
    (ARRAY.replace('name = "ratio"\n', ""), "array[0]: missing keys name"),
    (array_text("hbt_example", groups=()), "array[0].groups"),
    (array_text("hbt_example", groups=("e1", "e1")), "names a net twice"),
    (array_text("hbt_example", groups=("e1", "")), "array[0].groups"),
    (ARRAY.replace('groups = ["e1", "e2"]', 'groups = "e1"'), "array[0].groups"),
    (array_text("hbt_example", rail="e2"), "array[0].rail: 'e2' is also one of the matched nets"),
    (array_text("hbt_example", rail=""), "array[0].rail"),
    (array_text("hbt_example", tolerance="0"), "array[0].tolerance_um"),
    (array_text("hbt_example", tolerance='"0.005"'), "array[0].tolerance_um"),
    (array_text("hbt_example", tolerance="nan"), "array[0].tolerance_um"),
    (ARRAY + ARRAY.split("\n\n", 1)[1], "used by an earlier [[array]] entry"),
    ('cell = "hbt_example"\narray = 3\n', "array: is not an array of [[array]] tables"),
    ('cell = "hbt_example"\narray = [3]\n', "array[0]: is not a table"),
    ('cell = "hbt_example"\narray = []\n', "no [[guard_ring]], [[pair]] or [[mirror]] entry"),
    (array_text("other"), "file name"),
])
def test_garbled_array_constraints_fail(tmp_path, text, words):
    path = tmp_path / "hbt_example.toml"
    path.write_text(text)
    [outcome] = matching.check_file(path, tmp_path)
    assert_fails(outcome, words)
    assert outcome.line().startswith(f"fail matching {path}: ")


# command

def test_check_layout_prints_the_npn_pair_outcomes(tmp_path, capsys):
    build(tmp_path, SIDE)
    (tmp_path / f"{SIDE.name}.toml").write_text(pair_text(SIDE.name))
    assert layout.run(tmp_path, tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [f"pass symmetry {SIDE.name} pair input",
                                                      f"pass dummies {SIDE.name} pair input"]


def test_check_layout_takes_an_array_entry(tmp_path, capsys):
    build(tmp_path, ONE_ROW)
    (tmp_path / f"{ONE_ROW.name}.toml").write_text(array_text(ONE_ROW.name))
    status = layout.run(tmp_path, tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [f"pass dummies {ONE_ROW.name} array ratio",
                                                      f"pass centroid {ONE_ROW.name} array ratio"]
    assert status == 0
