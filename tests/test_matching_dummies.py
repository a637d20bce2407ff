"""Dummy counts of the own matching checks on built mirrors, resistor strings and one-group npn arrays."""

import klayout.db as db
import pytest

from quadbias.blocks import HbtArray, Mirror
from quadbias.checks import guard_ring, matching
from quadbias.primitives import Mos, ResistorString
from test_matching_check import assert_fails, assert_passes, mirror_text, pair_text
from test_matching_npn import array_text, build, check, removed

# kit layers as numbers, not as the technology table has them
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1_TEXT = (8, 25)
RES = (24, 0)
POLYRES = (128, 0)

MIRROR = Mirror(Mos("nmos", 0.30, 0.45, 1), (1, 2), dummies=2)
SERIES = ResistorString("rsil", 0.755, 1.005, 2, dummies=2)
PARALLEL = ResistorString("rppd", 0.5, 2.005, 3, "parallel", dummies=2)
SINGLE = ResistorString("rppd", 1.0, 4.6, 4)
BARE = ResistorString("rppd", 1.0, 1.0, 2, dummies=0)
ONE_GROUP = HbtArray("npn13G2", 1, (2,))
ONE_GROUP_TWO_DUMMIES = HbtArray("npn13G2V", 1, (1,), dummies=2)


def string_text(cell: str, ends=("a", "b"), rail="rail", dummies="2", name="segments") -> str:
    names = ", ".join(f'"{each}"' for each in ends)
    rail_line = f'rail = "{rail}"\n' if rail is not None else ""
    return f'cell = "{cell}"\n\n[[string]]\nname = "{name}"\nends = [{names}]\n{rail_line}dummies = {dummies}\n'


def check_mirror(directory, edit=None, dummies="2") -> dict:
    text = mirror_text(MIRROR.name, groups=("in", "out1"), dummies=dummies)
    outcomes = check(directory, MIRROR, text, edit)
    assert set(outcomes) == {"dummies", "centroid"}
    return outcomes


def check_string(directory, string, edit=None, **options) -> matching.Outcome:
    outcomes = check(directory, string, string_text(string.name, **options), edit)
    assert set(outcomes) == {"dummies"}
    return outcomes["dummies"]


def check_array(directory, array, edit=None, dummies="1") -> dict:
    outcomes = check(directory, array, array_text(array.name, groups=("e",), dummies=dummies), edit)
    assert set(outcomes) == {"dummies", "centroid"}
    return outcomes


# editing the written layout

def units_of(top) -> list:
    """The top cell's transistor unit instances from the left."""
    placed = [instance for instance in top.each_inst() if instance.cell.name.startswith("nmos_")]
    return sorted(placed, key=lambda instance: instance.bbox().left)


def removed_unit(position: int):
    def edit(target, top):
        units_of(top)[position].delete()
    return edit


def without_gate_poly(position: int):
    """Swap the unit at the position for a copy of its cell with no GatPoly."""
    def edit(target, top):
        unit = units_of(top)[position]
        bare = target.cell(target.cell(unit.cell_index).dup().cell_index())
        bare.shapes(target.layer(*GATPOLY)).clear()
        unit.cell_index = bare.cell_index()
    return edit


def segment_columns(target, top) -> list:
    """(left, right) of each drawn segment, from its PolyRes, from the left."""
    return sorted((box.left, box.right) for box in
                  (shape.box for shape in top.shapes(target.layer(*POLYRES)).each()))


def erased(position: int, layers=(GATPOLY, POLYRES, RES, CONT), lower_only=False):
    """Erase the shapes of the segment at the position on the layers, only those below its body when lower_only."""
    def edit(target, top):
        left, right = segment_columns(target, top)[position]
        body = next(shape.box for shape in top.shapes(target.layer(*POLYRES)).each() if shape.box.left == left)
        for layer in layers:
            shapes = top.shapes(target.layer(*layer))
            doomed = [shape for shape in shapes.each() if left <= shape.box.left and shape.box.right <= right
                      and (not lower_only or shape.box.top <= body.bottom)]
            assert doomed or layer == RES
            for shape in doomed:
                shapes.erase(shape)
    return edit


# the mirror of two dummies at each end

def test_built_mirror_with_two_dummies_passes(tmp_path):
    outcomes = check_mirror(tmp_path)
    assert_passes(outcomes["dummies"])
    assert_passes(outcomes["centroid"])
    assert "2 dummies on b at both ends of 1 row of matched devices" in outcomes["dummies"].detail


@pytest.mark.parametrize("position, end", [(0, "left"), (-1, "right"), (-2, "right")],
                         ids=["left outer", "right outer", "right inner"])
def test_built_mirror_dummy_removed_fails(tmp_path, position, end):
    # The row reads dummy dummy out1 in out1 dummy dummy, so out1 stands where the second dummy was.
    outcome = check_mirror(tmp_path, removed_unit(position))["dummies"]
    assert_fails(outcome, f"has 1 of its 2 mirror dummies on b at its {end} end",
                 "the second device from that end", "is one of the out1 devices, not a mirror dummy")
    other = "right" if end == "left" else "left"
    assert f"at its {other} end" not in outcome.detail


def test_built_mirror_outer_dummy_gate_poly_removed_fails(tmp_path):
    outcome = check_mirror(tmp_path, without_gate_poly(0))["dummies"]
    assert_fails(outcome, "has 1 of its 2 mirror dummies on b at its left end",
                 "is one of the out1 devices, not a mirror dummy")


@pytest.mark.parametrize("stated, words", [
    ("1", "has more than its 1 dummy on b at its left end: the second device from that end"),
    ("3", "has 2 of its 3 mirror dummies on b at its left end: the third device from that end"),
])
def test_built_mirror_stated_count_other_than_drawn_fails(tmp_path, stated, words):
    outcome = check_mirror(tmp_path, dummies=stated)["dummies"]
    assert_fails(outcome, words)
    assert "at its right end" in outcome.detail


def test_two_finger_dummy_counts_as_one(tmp_path):
    mirror = Mirror(Mos("nmos", 1.0, 1.0, 2), (1, 4, 2))
    outcomes = check(tmp_path, mirror, mirror_text(mirror.name, groups=("in", "out1", "out2")))
    assert_passes(outcomes["dummies"])
    assert "1 dummy on b at both ends" in outcomes["dummies"].detail


def test_two_finger_dummy_with_one_gate_poly_left_fails(tmp_path):
    # Only the first finger keeps its gate, so the dummy has one gate where the out1 device beside it has two.
    mirror = Mirror(Mos("nmos", 1.0, 1.0, 2), (1, 4, 2))

    def edit(target, top):
        unit = units_of(top)[-1]
        thinner = target.cell(target.cell(unit.cell_index).dup().cell_index())
        fingers = sorted(thinner.shapes(target.layer(*GATPOLY)).each(), key=lambda shape: shape.box.left)
        thinner.shapes(target.layer(*GATPOLY)).erase(fingers[-1])
        unit.cell_index = thinner.cell_index()

    outcome = check(tmp_path, mirror, mirror_text(mirror.name, groups=("in", "out1", "out2")), edit)["dummies"]
    assert_fails(outcome, "has no mirror dummy on b at its right end", "is a mirror dummy of width 1 um",
                 "has 2 gates of width 1 um and length 1 um")


# resistor strings

@pytest.mark.parametrize("string", [SERIES, PARALLEL, SINGLE])
def test_built_string_passes(tmp_path, string):
    outcome = check_string(tmp_path, string, dummies=str(string.dummies))
    assert_passes(outcome)
    assert outcome.line().startswith(f"pass dummies {string.name} string segments: ")
    assert f"{string.dummies} dumm" in outcome.detail


def test_built_string_without_dummies_passes(tmp_path):
    outcome = check_string(tmp_path, BARE, rail=None, dummies="0")
    assert_passes(outcome)
    assert "with no dummy as the entry states" in outcome.detail


@pytest.mark.parametrize("string", [SERIES, PARALLEL])
@pytest.mark.parametrize("position, end", [(0, "left"), (-1, "right"), (-2, "right")],
                         ids=["left outer", "right outer", "right inner"])
def test_built_string_dummy_removed_fails(tmp_path, string, position, end):
    outcome = check_string(tmp_path, string, erased(position))
    assert_fails(outcome, f"has 1 of its 2 string dummies on rail at its {end} end",
                 "the second device from that end", "is one of the segments from a to b, not a string dummy")


@pytest.mark.parametrize("string", [SERIES, PARALLEL])
def test_built_string_outer_dummy_marker_removed_fails(tmp_path, string):
    # Without PolyRes (and RES for rsil) the outer dummy's GatPoly is a plain wire and no resistor.
    outcome = check_string(tmp_path, string, erased(0, (POLYRES, RES)))
    assert_fails(outcome, "has 1 of its 2 string dummies on rail at its left end")


@pytest.mark.parametrize("string", [SERIES, PARALLEL])
def test_built_string_outer_dummy_under_nsd_fails(tmp_path, string):
    # The kit's LVS takes no rppd or rsil body where nSD covers it.
    def edit(target, top):
        left, right = segment_columns(target, top)[-1]
        top.shapes(target.layer(*NSD)).insert(db.Box(left, -5000, right, 50000))

    outcome = check_string(tmp_path, string, edit)
    assert_fails(outcome, "has 1 of its 2 string dummies on rail at its right end")


def test_built_string_dummy_cut_from_the_rail_fails(tmp_path):
    outcome = check_string(tmp_path, SERIES, erased(-1, (CONT,), lower_only=True))
    assert_fails(outcome, "has no", "at its right end",
                 "the outermost device", "is no string dummy, an end is on an unnamed net")


@pytest.mark.parametrize("string, stated, words", [
    (SERIES, "1", "has more than its 1 dummy on rail at its left end: the second device from that end"),
    (SERIES, "3", "has 2 of its 3 string dummies on rail at its left end: the third device from that end"),
    (SINGLE, "2", "has 1 of its 2 string dummies on rail at its left end"),
])
def test_built_string_stated_count_other_than_drawn_fails(tmp_path, string, stated, words):
    outcome = check_string(tmp_path, string, dummies=stated)
    assert_fails(outcome, words, "at its right end")


def test_built_string_with_dummies_stated_as_none_fails(tmp_path):
    outcome = check_string(tmp_path, SINGLE, rail=None, dummies="0")
    assert_fails(outcome, "has no matched device outermost at its left end",
                 "the outermost device", "is none of the matched devices")


def test_built_string_without_dummies_stated_as_one_fails(tmp_path):
    build(tmp_path, BARE)
    path = tmp_path / f"{BARE.name}.toml"
    path.write_text(string_text(BARE.name, dummies="1"))
    [outcome] = matching.check_file(path, tmp_path)
    assert_fails(outcome, "has no string dummy on rail at its left end",
                 "is one of the segments from a to b, not a string dummy")


@pytest.mark.parametrize("ends, words", [
    (("a", "x"), "no rppd or rsil body has an end on net x, and no label of the top cell names it"),
    (("a", "sub"), "no rppd or rsil body has an end on net sub"),
])
def test_string_ends_that_no_body_joins_fail(tmp_path, ends, words):
    outcome = check_string(tmp_path, SINGLE, ends=ends, dummies="1")
    assert_fails(outcome, words)


def test_string_broken_in_the_middle_fails(tmp_path):
    # The columns read dummy R1 R2 R3 R4 dummy, so erasing R2 leaves a on R1 and b on R4 with no chain between.
    outcome = check_string(tmp_path, SINGLE, erased(2), dummies="1")
    assert_fails(outcome, "no chain of rppd or rsil bodies through unnamed nets joins a to b")


def test_string_end_shorted_to_the_rail_fails(tmp_path):
    def edit(target, top):
        labels = top.shapes(target.layer(*METAL1_TEXT))
        rail = next(shape for shape in labels.each() if shape.text.string == "rail")
        labels.insert(db.Text("a", rail.text.trans))

    outcome = check_string(tmp_path, SINGLE, edit, dummies="1")
    assert_fails(outcome, "a and rail are one net")


# one-group npn arrays

@pytest.mark.parametrize("array", [ONE_GROUP, ONE_GROUP_TWO_DUMMIES])
def test_built_one_group_array_passes(tmp_path, array):
    outcomes = check_array(tmp_path, array, dummies=str(array.dummies))
    assert_passes(outcomes["dummies"])
    assert_passes(outcomes["centroid"])
    assert "e is the only group, so its centroid is the common centroid" in outcomes["centroid"].detail
    assert "no other group is compared with it" in outcomes["centroid"].detail


@pytest.mark.parametrize("position, end", [(0, "left"), (-1, "right")])
def test_built_one_group_array_end_dummy_removed_fails(tmp_path, position, end):
    outcome = check_array(tmp_path, ONE_GROUP, removed(lambda placed: placed[position]))["dummies"]
    assert_fails(outcome, f"has no array dummy on sub at its {end} end", "is one of the e devices, not an array dummy")


def test_built_one_group_array_inner_dummy_removed_fails(tmp_path):
    outcome = check_array(tmp_path, ONE_GROUP_TWO_DUMMIES, removed(lambda placed: placed[1]), dummies="2")["dummies"]
    assert_fails(outcome, "has 1 of its 2 array dummies on sub at its left end", "is one of the e devices")


@pytest.mark.parametrize("stated, words", [
    ("0", "has no matched device outermost at its left end"),
    ("2", "has 1 of its 2 array dummies on sub at its left end"),
])
def test_built_one_group_array_stated_count_other_than_drawn_fails(tmp_path, stated, words):
    outcome = check_array(tmp_path, ONE_GROUP, dummies=stated)["dummies"]
    assert_fails(outcome, words, "at its right end")


def test_one_group_array_on_a_missing_net_fails(tmp_path):
    outcomes = check(tmp_path, ONE_GROUP, array_text(ONE_GROUP.name, groups=("e9",)))
    for outcome in outcomes.values():
        assert_fails(outcome, "no npn has a collector or emitter on net e9")


# loading the count and the string entry

MIRROR_ENTRY = mirror_text("dummy_example", groups=("in", "out1"))
ARRAY_ENTRY = array_text("dummy_example", groups=("e",))
STRING_ENTRY = string_text("dummy_example")


@pytest.mark.parametrize("text, words", [
    (pair_text("dummy_example").replace("dummies = 1\n", ""), "pair[0]: missing keys dummies"),
    (MIRROR_ENTRY.replace("dummies = 1\n", ""), "mirror[0]: missing keys dummies"),
    (ARRAY_ENTRY.replace("dummies = 1\n", ""), "array[0]: missing keys dummies"),
    (STRING_ENTRY.replace("dummies = 2\n", ""), "string[0]: missing keys dummies"),
    (mirror_text("dummy_example", dummies='"2"'), "mirror[0].dummies: '2' is not a whole number of dummies"),
    (mirror_text("dummy_example", dummies="2.0"), "mirror[0].dummies: 2.0 is not a whole number"),
    (mirror_text("dummy_example", dummies="1.5"), "mirror[0].dummies: 1.5 is not a whole number"),
    (mirror_text("dummy_example", dummies="-1"), "mirror[0].dummies: -1 is not a whole number of dummies of 0 or more"),
    (mirror_text("dummy_example", dummies="true"), "mirror[0].dummies: True is not a whole number"),
    (mirror_text("dummy_example", dummies="[2]"), "mirror[0].dummies: [2] is not a whole number"),
    (pair_text("dummy_example", dummies="0.5"), "pair[0].dummies: 0.5 is not a whole number"),
    (pair_text("dummy_example", dummies="-1"), "pair[0].dummies: -1"),
    (array_text("dummy_example", dummies="-2"), "array[0].dummies: -2"),
    (array_text("dummy_example", dummies='"1"'), "array[0].dummies: '1'"),
    (string_text("dummy_example", dummies='"two"'), "string[0].dummies: 'two'"),
    (string_text("dummy_example", dummies="-1"), "string[0].dummies: -1"),
    (string_text("dummy_example", rail=None), "string[0]: missing keys rail"),
    (string_text("dummy_example", dummies="0"), "string[0].rail: a string with no dummies has no rail"),
    (string_text("dummy_example", ends=("a",)), "string[0].ends: ['a'] is not a list of exactly 2 nets"),
    (string_text("dummy_example", ends=("a", "b", "c")), "string[0].ends"),
    (string_text("dummy_example", ends=("a", "a")), "string[0].ends: ['a', 'a'] names a net twice"),
    (string_text("dummy_example", rail="b"), "string[0].rail: 'b' is also one of the matched nets"),
    (STRING_ENTRY + "margin_um = 1.0\n", "string[0]: unknown keys margin_um"),
    (STRING_ENTRY + STRING_ENTRY.split("\n\n", 1)[1], "used by an earlier [[string]] entry"),
    ('cell = "dummy_example"\nstring = 3\n', "string: is not an array of [[string]] tables"),
    ('cell = "dummy_example"\nstring = [3]\n', "string[0]: is not a table"),
    (array_text("dummy_example", groups=()), "array[0].groups: [] is not a list of at least 1 net"),
])
def test_garbled_or_missing_counts_fail(tmp_path, text, words):
    path = tmp_path / "dummy_example.toml"
    path.write_text(text)
    [outcome] = matching.check_file(path, tmp_path)
    assert_fails(outcome, words)
    assert outcome.line().startswith(f"fail matching {path}: ")


def test_one_group_array_entry_loads(tmp_path):
    path = tmp_path / "dummy_example.toml"
    path.write_text(ARRAY_ENTRY)
    [entry] = matching.load_constraints(path).arrays
    assert (entry.groups, entry.rail, entry.dummies) == (("e",), "sub", 1)


def test_string_entry_loads_with_and_without_a_rail(tmp_path):
    path = tmp_path / "dummy_example.toml"
    path.write_text(STRING_ENTRY)
    assert matching.load_constraints(path).strings == (matching.StringRequirement("segments", ("a", "b"), "rail", 2),)
    path.write_text(string_text("dummy_example", rail=None, dummies="0"))
    assert matching.load_constraints(path).strings == (matching.StringRequirement("segments", ("a", "b"), None, 0),)


def test_guard_ring_check_accepts_a_file_of_string_entries_only(tmp_path):
    path = tmp_path / "dummy_example.toml"
    path.write_text(STRING_ENTRY)
    assert guard_ring.check_file(path, tmp_path) == []
