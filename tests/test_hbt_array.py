"""NpnUnit and HbtArray descriptions: validation, order, netlist and the emitter strap."""

import re
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from quadbias.blocks import HbtArray, Pair
from quadbias.blocks.hbt_array import strap_resistance
from quadbias.blocks.mirror import EVEN_ROW_RULE, MIDDLE_SLOT_RULE, one_row_order
from quadbias.geometry import to_nm
from quadbias.primitives import NpnUnit, npn
from quadbias.tech import sg13g2 as tech
from quadbias.tech.sg13g2 import rule
from quadbias.views import cdl, gds, spice

# The emitter window layer of each model in the kit's layer table
WINDOW_LAYERS = {"npn13G2": (33, 0), "npn13G2V": (156, 0)}
KIT_MODELS = {"npn13G2": "npn13G2", "npn13G2V": "npn13G2v"}


def unit_rows(cell):
    return [line.split() for line in spice.text(cell, "test").splitlines() if re.match(r"Xr\d+c\d+ ", line)]


@pytest.mark.parametrize("model, largest", [("npn13G2", 10), ("npn13G2V", 4)])
def test_emitter_count_within_the_model_range(model, largest):
    assert NpnUnit(model, 1).nx == 1
    assert NpnUnit(model, largest).nx == largest
    for nx in (0, largest + 1):
        with pytest.raises(ValueError, match=rf"nx: {nx} is outside the {model} model's range of 1 to {largest}"):
            NpnUnit(model, nx)


@pytest.mark.parametrize("fields, words", [
    ({"model": "npn13G2L"}, "model: 'npn13G2L'"),
    ({"nx": 2.0}, "nx: 2.0"),
    ({"nx": True}, "nx: True"),
    ({"kit": "nokit"}, "kit: 'nokit'"),
])
def test_npn_unit_refuses_bad_fields(fields, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        NpnUnit(**fields)


def test_npn_unit_netlist_names_the_kit_device():
    assert "XQ1 c b e sub npn13G2 Nx=4" in spice.text(NpnUnit("npn13G2", 4), "test")
    assert "Q1 c b e sub npn13G2v Nx=2 El=1.0" in cdl.text(NpnUnit("npn13G2V", 2), "test")


def device_line(text):
    [line] = [line for line in text.splitlines() if re.match(r"X?Q1 ", line)]
    return line


def kit_windows(model, nx):
    """The x and y extents in um of every emitter window of the kit's PCell."""
    layout, cell = npn.kit_layout(model, nx)
    shapes = cell.shapes(layout.find_layer(*WINDOW_LAYERS[model])).each()
    return [(shape.bbox().width() * layout.dbu, shape.bbox().height() * layout.dbu) for shape in shapes]


@pytest.mark.parametrize("model, nx", [("npn13G2", nx) for nx in range(1, 11)]
                         + [("npn13G2V", nx) for nx in range(1, 5)])
def test_cdl_line_carries_the_emitter_window_of_the_pcell(model, nx):
    windows = kit_windows(model, nx)
    assert len(windows) == nx and len(set(windows)) == 1
    width, length = windows[0]
    length_parameter = " El=1.0" if model == "npn13G2V" else ""

    unit = NpnUnit(model, nx)
    line = device_line(cdl.text(unit, "test"))
    head, we, le = re.fullmatch(r"(.*) we=(\S+)u le=(\S+)u", line).groups()
    assert head == f"Q1 c b e sub {KIT_MODELS[model]} Nx={nx}{length_parameter}"
    assert (float(we), float(le)) == pytest.approx((width, length), abs=1e-9)
    assert device_line(spice.text(unit, "test")) == f"XQ1 c b e sub {KIT_MODELS[model]} Nx={nx}{length_parameter}"


def test_pcell_emitter_windows_are_the_sizes_that_the_kit_lvs_derives():
    assert kit_windows("npn13G2", 1) == [pytest.approx((0.07, 0.9))]
    assert kit_windows("npn13G2V", 1) == [pytest.approx((0.12, 1.0))]


def garble_second_window(region):
    second = sorted(region.each(), key=lambda polygon: polygon.bbox().left)[1].bbox()
    notch = db.Box(second.left, second.top - 20, second.left + 20, second.top)
    return {
        "missing": db.Region(),
        "one removed": region - db.Region(second),
        "one 5 nm longer": region + db.Region(db.Box(second.left, second.bottom, second.right, second.top + 5)),
        "one notched": region - db.Region(notch),
    }


@pytest.mark.parametrize("model", ["npn13G2", "npn13G2V"])
@pytest.mark.parametrize("change", ["missing", "one removed", "one 5 nm longer", "one notched"])
def test_garbled_or_missing_emitter_window_of_the_pcell_raises(monkeypatch, model, change):
    layout, cell = npn.kit_layout(model, 2)
    copy = layout.dup()
    index = copy.find_layer(*WINDOW_LAYERS[model])
    windows = copy.cell(cell.cell_index()).shapes(index)
    changed = garble_second_window(db.Region(windows))[change]
    windows.clear()
    windows.insert(changed)
    monkeypatch.setattr(npn, "kit_layout", lambda *fields: (copy, copy.cell(cell.cell_index())))

    layer_name = {"npn13G2": "EmWind", "npn13G2V": "EmWiHV"}[model]
    with pytest.raises(RuntimeError, match=rf"q_{model.lower()}_nx2: the kit's {model} should draw 2 equal "
                                           rf"rectangular {layer_name} windows, and draws "):
        cdl.text(NpnUnit(model, 2), "test")


def test_npn_unit_pins_are_the_kit_terminals_in_order_from_the_top():
    pins = {pin.port: pin for pin in NpnUnit("npn13G2", 1).pins()}
    assert pins["c"].box.bottom > pins["e"].box.top and pins["e"].box.bottom > pins["b"].box.top
    assert (pins["c"].layer.name, pins["b"].layer.name, pins["e"].layer.name) == ("Metal1", "Metal1", "Metal2")


@pytest.mark.parametrize("counts, words", [
    ((0,), "counts: (0,)"),
    ((), "counts: ()"),
    ((1, 2.0), "counts: (1, 2.0)"),
    ((1, 3), "share out evenly over 2 rows"),
])
def test_array_refuses_bad_counts(counts, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        HbtArray("npn13G2", 1, counts, rows=2 if counts == (1, 3) else 1)


def test_two_odd_groups_need_an_even_number_of_rows():
    with pytest.raises(ValueError) as refused:
        HbtArray("npn13G2", 1, (1, 3))
    assert str(refused.value) == (f"counts: (1, 3) have no common centroid in one row, since {EVEN_ROW_RULE}; "
                                  f"use an even number of rows")
    with pytest.raises(ValueError) as refused:
        HbtArray("npn13G2", 1, (3, 3, 3), rows=3)
    assert str(refused.value) == (f"counts: (3, 3, 3) leave (1, 1, 1) in each of 3 rows, which have no common "
                                  f"centroid in one row, since {MIDDLE_SLOT_RULE}; use an even number of rows")
    assert HbtArray("npn13G2", 1, (2, 6), rows=2).rows == 2


@pytest.mark.parametrize("counts, rows", [((3, 3, 3), 1), ((9, 9, 9), 3), ((3, 9, 15), 3)])
def test_odd_rows_take_the_one_row_order_when_the_groups_share_its_middle(counts, rows):
    array = HbtArray("npn13G2", 1, counts, rows=rows)
    per_row = [count // rows for count in counts]
    expected = [f"group{group}" for group in one_row_order(per_row)]
    for row in array.layout_rows():
        assert [slot.group for slot in row[1:-1]] == expected


@pytest.mark.parametrize("counts, rows", [((1, 8), 1), ((8, 64), 4), ((2, 6), 2), ((4,), 1), ((3, 3, 3), 1),
                                          ((9, 9, 9), 3), ((3, 9, 15), 3)])
def test_every_group_shares_the_array_centroid(counts, rows):
    array = HbtArray("npn13G2", 1, counts, rows=rows)
    places = defaultdict(list)
    for instance in array.instances():
        if instance.name != "ring":
            box = instance.place(array.unit.outline())
            places[instance.nets["e"]].append(((box.left + box.right) / 2, (box.bottom + box.top) / 2))
    dummies = places.pop("sub")
    assert len(dummies) == 2 * rows
    centre = [sum(axis) / len(axis) for axis in zip(*(point for group in places.values() for point in group))]
    for group in places.values():
        assert [sum(axis) / len(axis) for axis in zip(*group)] == pytest.approx(centre, abs=1e-9)
    assert sorted(len(group) for group in places.values()) == sorted(counts)


def test_array_netlist_repeats_the_unit():
    array = HbtArray("npn13G2", 1, (8, 64), rows=4)
    rows = unit_rows(array)
    assert Counter(row[1] for row in rows) == {"c1": 8, "c2": 64, "sub": 8}
    assert all(row[2] == ("sub" if row[1] == "sub" else "b") for row in rows)
    assert array.ports == ("c1", "e1", "c2", "e2", "b", "sub")
    assert not re.search(r"\bm=", spice.text(array, "test"))
    assert HbtArray("npn13G2", 4, (4,)).ports == ("c", "b", "e", "sub")


def test_npn_pair_ports_name_collector_base_and_emitter():
    assert Pair(NpnUnit("npn13G2", 2)).ports == ("c1", "b1", "c2", "b2", "e", "sub")
    assert Pair(NpnUnit("npn13G2", 2), common_source=False).ports == ("c1", "b1", "c2", "b2", "e1", "e2", "sub")


def test_emitter_strap_resistance_equals_the_squares_of_the_drawn_wires(tmp_path):
    # One unit: a Metal2 riser from the emitter pad and a Metal3 track, counted on the written GDS.
    array = HbtArray("npn13G2", 1, (1,))
    layout, top = gds.write(array, Path(tmp_path) / f"{array.name}.gds")
    label = next(shape.text for shape in top.shapes(layout.find_layer(30, 25)).each() if shape.text.string == "e")
    track = next(shape.box for shape in top.shapes(layout.find_layer(30, 0)).each()
                 if shape.box.contains(label.trans.disp))
    risers = [shape.box for shape in top.shapes(layout.find_layer(10, 0)).each()
              if shape.box.bottom <= track.top and shape.box.width() < 300 and shape.box.top > track.top]
    assert len(risers) == 1
    squares = {"Metal2": risers[0].height() / risers[0].width(), "Metal3": track.width() / track.height()}
    # Typical sheet resistance of Metal2 and Metal3 in the kit's Magic extraction rules, 88 milliohm per square
    hand = 0.088 * squares["Metal2"] + 0.088 * squares["Metal3"]
    assert strap_resistance(array.strap_segments("e")) == pytest.approx(hand, rel=0.01)
    assert hand > 0.05


def test_ring_width_off_the_grid_is_refused():
    with pytest.raises(ValueError, match=r"width: 0\.302 um is off the 0\.005 um manufacturing grid"):
        HbtArray("npn13G2", 1, (1,), ring_width=0.302)


# pSD between rows

PSD_SPACE = to_nm(rule("pSD.b"))
UNITS = [("npn13G2", nx) for nx in range(1, 11)] + [("npn13G2V", nx) for nx in range(1, 5)]
# Units per row of each group. Groups of odd count share a row's middle only where the one-row order allows.
EVEN_ROWS = [(1,), (2,), (1, 1), (1, 2), (2, 2), (1, 1, 1), (1, 2, 2), (2, 2, 2)]
ODD_ROWS = [(1,), (2,), (1, 2), (2, 2), (1, 2, 2), (2, 2, 2), (3, 3, 3)]
ARRANGEMENTS = [(per_row, rows) for rows in (1, 2, 3, 4) for per_row in (EVEN_ROWS if rows % 2 == 0 else ODD_ROWS)]


def drawn_psd(cell) -> db.Region:
    """The merged pSD of the flattened layout."""
    layout, top = gds.draw(cell)
    top.flatten(True)
    return db.Region(top.shapes(layout.find_layer(tech.PSD.layer, tech.PSD.datatype))).merged()


def row_boxes(psd: db.Region) -> list:
    """Bounding boxes of the pSD inside the ring's pSD, from the bottom."""
    polygons = sorted(psd.each(), key=lambda polygon: polygon.bbox().area())
    ring, rows = polygons[-1], sorted((polygon.bbox() for polygon in polygons[:-1]), key=lambda box: box.bottom)
    assert all(ring.bbox().contains(box.p1) and ring.bbox().contains(box.p2) for box in rows)
    return rows


def row_gaps(psd: db.Region) -> list:
    """Spaces in nm between the pSD of neighbouring rows, from the bottom."""
    rows = row_boxes(psd)
    return [upper.bottom - lower.top for lower, upper in zip(rows, rows[1:])]


@pytest.mark.parametrize("per_row, rows", ARRANGEMENTS, ids=lambda value: str(value))
@pytest.mark.parametrize("model, nx", UNITS)
def test_rows_merge_their_psd_or_clear_psd_b(model, nx, per_row, rows):
    array = HbtArray(model, nx, tuple(count * rows for count in per_row), rows=rows)
    psd = drawn_psd(array)
    gaps = row_gaps(psd)
    assert len(gaps) < rows or rows == 1
    assert all(gap >= PSD_SPACE for gap in gaps)
    assert psd.space_check(PSD_SPACE).is_empty()


@pytest.mark.parametrize("array", [
    HbtArray("npn13G2", 2, (2, 2, 2), rows=2),
    HbtArray("npn13G2", 10, (2, 2, 2), rows=2),
    HbtArray("npn13G2", 2, (4, 4, 4), rows=4, ring_width=0.365),
    HbtArray("npn13G2", 8, (4, 4, 4), rows=4, ring_width=0.495),
], ids=lambda array: array.name)
def test_rows_of_three_groups_clear_psd_b(array):
    psd = drawn_psd(array)
    assert row_gaps(psd) == [PSD_SPACE] * (array.rows - 1)
    assert psd.space_check(PSD_SPACE).is_empty()


def test_row_gap_measurement_sees_a_narrow_gap():
    # Grow the lower row's pSD up to 0.11 um below the upper row.
    psd = drawn_psd(HbtArray("npn13G2", 2, (2, 2, 2), rows=2))
    lower = row_boxes(psd)[0]
    gap, = row_gaps(psd)
    grown = (psd + db.Region(db.Box(lower.left, lower.top, lower.right, lower.top + gap - 110))).merged()
    assert row_gaps(grown) == [110]
    assert not grown.space_check(PSD_SPACE).is_empty()
