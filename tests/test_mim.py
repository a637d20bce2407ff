"""Validation, naming and views of the MimCap description."""

import re
from pathlib import Path

import pytest

from quadbias.primitives import MimCap
from quadbias.primitives.mim import positions
from quadbias.views import cdl, gds, lef, spice

CASES = Path(__file__).parent / "cases"


def netlist_lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


@pytest.mark.parametrize("field", ["width", "length"])
def test_side_at_the_limit_passes(field):
    sides = {"width": 1.145, "length": 1.145, field: 1.14}
    assert getattr(MimCap(**sides), field) == 1.14


@pytest.mark.parametrize("field", ["width", "length"])
def test_side_just_under_the_limit_fails(field):
    sides = {"width": 5.0, "length": 5.0, field: 1.135}
    with pytest.raises(ValueError, match=rf"{field}: 1\.135 um is under 1\.14 um \(MIM\.a\)"):
        MimCap(**sides)


def test_smallest_square_fails_on_area():
    with pytest.raises(ValueError, match=r"width, length: 1\.14 by 1\.14 um gives 1\.2996 um2 of MIM, under 1\.3 um2 "
                                         r"\(MIM\.f\)"):
        MimCap(1.14, 1.14)


def test_largest_plate_passes_and_one_step_more_fails():
    assert MimCap(75.0, 75.0).width == 75.0
    with pytest.raises(ValueError, match=r"width, length: 75\.0 by 75\.005 um gives 5625\.38 um2 of MIM, "
                                         r"over 5625\.0 um2 \(MIM\.g\)"):
        MimCap(75.0, 75.005)


def test_long_narrow_plate_is_held_by_area_alone():
    assert MimCap(1.14, 4934.21).length == 4934.21
    with pytest.raises(ValueError, match=r"\(MIM\.g\)"):
        MimCap(1.14, 4934.215)


def test_total_area_over_the_recommended_chip_total_fails():
    assert MimCap(75.0, 75.0, 31).units == 31
    with pytest.raises(ValueError, match=r"units: 32 units of 75\.0 by 75\.0 um give 180000 um2 of MIM, "
                                         r"over 174800\.0 um2 \(MIM\.gR\)"):
        MimCap(75.0, 75.0, 32, 4)


@pytest.mark.parametrize("field, value", [("width", 20.002), ("length", 1.1425)])
def test_off_grid_side_fails(field, value):
    sides = {"width": 20.0, "length": 20.0, field: value}
    with pytest.raises(ValueError, match=rf"{field}: {value} um is off the 0\.005 um manufacturing grid"):
        MimCap(**sides)


def test_text_in_a_side_fails():
    with pytest.raises(ValueError, match="width: '20u' is not a number"):
        MimCap("20u", 20.0)


@pytest.mark.parametrize("units", [0, -1, 2.0, True])
def test_units_must_be_a_whole_number_of_at_least_one(units):
    with pytest.raises(ValueError, match=rf"units: {units!r} is not a whole number of at least 1"):
        MimCap(5.0, 5.0, units)


@pytest.mark.parametrize("rows", [0, 1.0, False])
def test_rows_must_be_a_whole_number_of_at_least_one(rows):
    with pytest.raises(ValueError, match=rf"rows: {rows!r} is not a whole number of at least 1"):
        MimCap(5.0, 5.0, 4, rows)


@pytest.mark.parametrize("units, rows", [(4, 3), (2, 4)])
def test_rows_must_divide_the_units(units, rows):
    with pytest.raises(ValueError, match=rf"rows: {rows} rows cannot hold {units} units in equal rows"):
        MimCap(5.0, 5.0, units, rows)


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="kit: 'nokit'"):
        MimCap(5.0, 5.0, kit="nokit")


@pytest.mark.parametrize("cell, name", [
    (MimCap(20.0, 20.0), "mim_w20_l20_units1_rows1"),
    (MimCap(3.335, 7.005), "mim_w3p335_l7p005_units1_rows1"),
    (MimCap(28.8, 28.8, 4, 2), "mim_w28p8_l28p8_units4_rows2"),
])
def test_names_carry_the_exact_size_and_arrangement(cell, name):
    assert cell.name == name


def test_equal_descriptions_give_equal_cells():
    assert MimCap(0.1 * 200, 20.0) == MimCap(20.0, 20.0)
    names = {MimCap(5.0, 5.0).name, MimCap(5.005, 5.0).name, MimCap(5.0, 5.005).name, MimCap(5.0, 5.0, 2).name,
             MimCap(5.0, 5.0, 2, 2).name, MimCap(5.0, 5.0, 4, 2).name, MimCap(5.0, 5.0, 4, 4).name}
    assert len(names) == 7


@pytest.mark.parametrize("writer, suffix", [(spice, "spice"), (cdl, "cdl")])
def test_netlist_lists_every_unit_top_plate_first(writer, suffix):
    cell = MimCap(28.8, 28.8, 4, 2)
    expected = (CASES / f"{cell.name}.{suffix}").read_text()
    text = writer.text(cell, "test")
    assert netlist_lines(text) == netlist_lines(expected)
    assert not re.search(r"\bm=", text)


def test_units_fill_rows_and_columns():
    plates = MimCap(2.005, 1.14, 6, 3).plates()
    assert len({plate.left for plate in plates}) == 2
    assert len({plate.bottom for plate in plates}) == 3


@pytest.mark.parametrize("first, last, expected", [(360, 360, [360]), (360, 365, [360]), (360, 1195, [775]),
                                                   (360, 1200, [360, 1200])])
def test_one_cut_sits_in_the_middle_where_two_do_not_fit(first, last, expected):
    assert positions(first, last, 840) == expected


def test_lef_puts_the_top_on_topmetal1_and_the_bottom_on_metal5():
    cell = MimCap(5.0, 5.0, 3)
    layout, top = gds.draw(cell)
    text = lef.text(cell, layout, top, "test")
    assert re.search(r"PIN top\n(?:.*\n){3}\s+LAYER TopMetal1 ;", text)
    assert re.search(r"PIN bottom\n(?:.*\n){3}\s+LAYER Metal5 ;", text)
