"""Validation and naming of the Mos description."""

import pytest

from quadbias.primitives import Mos


def test_finger_width_at_the_limit_passes():
    assert Mos("nmos", 0.300, 0.45, 4).finger_width == 0.300


def test_finger_width_just_under_the_limit_fails():
    with pytest.raises(ValueError, match=r"finger_width: 0\.295 um is under 0\.3 um"):
        Mos("nmos", 0.295, 0.45, 4)


def test_off_grid_width_fails():
    with pytest.raises(ValueError, match=r"finger_width: 1\.0025 um is off the 0\.005 um manufacturing grid"):
        Mos("nmos", 1.0025, 0.45, 4)


def test_off_grid_length_fails():
    with pytest.raises(ValueError, match=r"length: 0\.452 um is off"):
        Mos("nmos", 1.0, 0.452, 4)


@pytest.mark.parametrize("kind, shortest", [("nmos", 0.45), ("pmos", 0.40)])
def test_length_limit_per_kind(kind, shortest):
    assert Mos(kind, 1.0, shortest, 1).length == shortest
    rule = "Gat.a3" if kind == "nmos" else "Gat.a4"
    with pytest.raises(ValueError, match=rf"length: {shortest - 0.005:.3f} um is under .*\({rule}\)"):
        Mos(kind, 1.0, round(shortest - 0.005, 3), 1)


@pytest.mark.parametrize("fingers", [0, -1, 2.0, True])
def test_fingers_must_be_a_whole_number_of_at_least_one(fingers):
    with pytest.raises(ValueError, match="fingers"):
        Mos("nmos", 1.0, 0.45, fingers)


def test_gate_sides_other_than_one_or_two_fail():
    with pytest.raises(ValueError, match="gate_sides: 3"):
        Mos("nmos", 1.0, 0.45, 4, gate_sides=3)


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="kind: 'cmos'"):
        Mos("cmos", 1.0, 0.45, 4)


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="kit: 'nokit'"):
        Mos("nmos", 1.0, 0.45, 4, kit="nokit")


def test_text_in_a_length_fails():
    with pytest.raises(ValueError, match="finger_width: '1u' is not a number"):
        Mos("nmos", "1u", 0.45, 4)


def test_equal_descriptions_give_equal_cells():
    assert Mos("pmos", 5.0, 0.45, 4).name == Mos("pmos", 5.0, 0.45, 4).name
    names = {Mos("pmos", 5.0, 0.45, 4).name, Mos("nmos", 5.0, 0.45, 4).name, Mos("pmos", 1.0, 0.45, 4).name,
             Mos("pmos", 5.0, 0.50, 4).name, Mos("pmos", 5.0, 0.45, 2).name, Mos("pmos", 5.0, 0.45, 4, 2).name,
             Mos("pmos", 5.0, 0.45, 4, body_tie=True).name}
    assert len(names) == 7
