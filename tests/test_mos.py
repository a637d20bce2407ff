"""Validation and naming of the Mos description."""

from dataclasses import replace

import pytest

from quadbias import catalogue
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
    # 0.1 * 6.2 and 3 * 0.15 are 0.6200000000000001 and 0.44999999999999996 in floating point,
    # the same lengths at the nm.
    computed, typed = Mos("pmos", 0.1 * 6.2, 3 * 0.15, 4), Mos("pmos", 0.62, 0.45, 4)
    assert computed == typed and hash(computed) == hash(typed) and computed.name == typed.name
    names = {Mos("pmos", 5.0, 0.45, 4).name, Mos("nmos", 5.0, 0.45, 4).name, Mos("pmos", 1.0, 0.45, 4).name,
             Mos("pmos", 5.0, 0.50, 4).name, Mos("pmos", 5.0, 0.45, 2).name, Mos("pmos", 5.0, 0.45, 4, 2).name,
             Mos("pmos", 5.0, 0.45, 4, body_tie=True).name}
    assert len(names) == 7


def metal1_gaps(device):
    """Vertical gaps in nm between each gate strap and each source or drain strip below or above it."""
    straps = [strap for _, strap in device._gate_heads()]
    strips = [device._strip(column) for column in range(device.fingers + 1)]
    return [max(strap.bottom - strip.top, strip.bottom - strap.top) for strap in straps for strip in strips]


def test_both_gate_heads_keep_metal1_spacing_at_every_width():
    # Odd multiples of 5 nm once put the lower head 175 nm from the strips, under M1.b.
    for steps in range(60, 2001):
        device = Mos("nmos", steps * 0.005, 0.45, 2, gate_sides=2)
        assert min(metal1_gaps(device)) >= 180, device.name


@pytest.mark.parametrize("width", [0.455, 1.345, 4.055])
def test_lower_gate_head_is_placed_from_the_strips_it_clears(width):
    device = Mos("nmos", width, 0.45, 3, gate_sides=2)
    lower = device._gate_heads()[1][1]
    assert lower.top == min(-140, device._strip(0).bottom - 180)


@pytest.mark.parametrize("kind, length, sides, widest, rule", [
    ("nmos", 0.45, 1, 19.39, "LU.b"),
    ("nmos", 0.45, 2, 19.39, "LU.b"),
    ("pmos", 0.40, 1, 19.39, "LU.a"),
    ("pmos", 0.40, 2, 19.39, "LU.a"),
])
def test_body_tie_within_latch_up_distance(kind, length, sides, widest, rule):
    assert Mos(kind, widest, length, 2, sides, True).finger_width == widest
    with pytest.raises(ValueError, match=rf"20\.005 um from its body tie, over 20\.0 um \({rule}\)"):
        Mos(kind, round(widest + 0.005, 3), length, 2, sides, True)


def test_widest_tied_devices_of_the_sweep_sit_at_the_latch_up_edge():
    widest = [cell for cell in catalogue.size_sweep() if isinstance(cell, Mos) and cell.finger_width > 19]
    assert sorted((cell.kind, cell.gate_sides) for cell in widest) == [("nmos", 1), ("nmos", 2), ("pmos", 1)]
    for device in widest:
        with pytest.raises(ValueError, match=r"20\.005 um from its body tie"):
            replace(device, finger_width=round(device.finger_width + 0.005, 3))


def test_wide_device_without_tie_is_accepted():
    assert Mos("pmos", 25.0, 0.4, 2).finger_width == 25.0
    with pytest.raises(ValueError, match=r"\(LU\.a\)"):
        Mos("pmos", 25.0, 0.4, 2, body_tie=True)


def test_lengths_are_held_to_the_whole_nm():
    assert Mos("nmos", 0.1 * 6.2, 0.45, 1) == Mos("nmos", 0.62, 0.45, 1)


@pytest.mark.parametrize("width, name", [(3.995, "pmos_w3p995_l1p01_nf7_top"), (4.0, "pmos_w4_l1p01_nf7_top"),
                                         (0.625, "pmos_w0p625_l1p01_nf7_top")])
def test_names_carry_the_exact_size(width, name):
    assert Mos("pmos", width, 1.01, 7).name == name
