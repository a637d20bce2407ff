"""The bond wires' inductance and loss against hand calculations, their couplings and their refusals."""

import math

import pytest

from quadbias.analysis.bondwires import (DownBonds, PadCorner, length_for_nh, mutual_inductance_nh,
                                         self_inductance_nh, skin_depth_um, skin_resistance_ohm, wire_quality)

FREQUENCY_HZ = 1.575e9
OMEGA = 2 * math.pi * FREQUENCY_HZ
GOLD_OHM_M = 2.44e-8
MAGNETIC_CONSTANT = 4e-7 * math.pi
DIAMETER_UM = 25.0

BAD_DIMENSIONS = [None, -1.0, 0.0, math.nan, "1"]


def grover_mutual_nh(length_cm, distance_cm):
    ratio = length_cm / distance_cm
    return 2 * length_cm * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


# Hand calculation at the present Ls wires

def test_one_wire_matches_the_plan_by_hand():
    length_cm = 0.065
    radius_cm = DIAMETER_UM / 2 * 1e-4
    self_nh = 2 * length_cm * (math.log(2 * length_cm / radius_cm) - 0.75)

    assert self_nh == pytest.approx(0.506, abs=1e-3)
    assert self_inductance_nh(0.65) == pytest.approx(self_nh, rel=1e-9)


def test_neighbour_coupling_matches_the_plan_by_hand():
    mutual_nh = grover_mutual_nh(0.065, 0.01)

    assert mutual_nh == pytest.approx(0.223, abs=2e-3)
    assert mutual_inductance_nh(0.65, 0.1) == pytest.approx(mutual_nh, rel=1e-9)


def test_three_wires_in_parallel_match_the_plan_by_hand():
    length_cm = 0.065
    radius_cm = DIAMETER_UM / 2 * 1e-4
    own = 2 * length_cm * (math.log(2 * length_cm / radius_cm) - 0.75)
    near = grover_mutual_nh(length_cm, 0.01)
    far = grover_mutual_nh(length_cm, 0.02)

    # outer and middle currents, resistance left out
    determinant = (own + far) * own - 2 * near ** 2
    outer = (own - near) / determinant
    middle = (own + far - 2 * near) / determinant
    parallel_nh = 1 / (2 * outer + middle)

    assert parallel_nh == pytest.approx(0.301, abs=2e-3)
    assert DownBonds(0.65).inductance_nh == pytest.approx(parallel_nh, rel=1e-3)


def test_skin_depth_and_resistance_match_the_plan_by_hand():
    depth_m = math.sqrt(GOLD_OHM_M / (math.pi * FREQUENCY_HZ * MAGNETIC_CONSTANT))
    resistance = GOLD_OHM_M * 0.65e-3 / (math.pi * DIAMETER_UM * 1e-6 * depth_m)

    assert depth_m * 1e6 == pytest.approx(1.98, abs=0.01)
    assert resistance == pytest.approx(0.102, abs=1e-3)
    assert skin_depth_um() == pytest.approx(depth_m * 1e6, rel=1e-9)
    assert skin_resistance_ohm(0.65) == pytest.approx(resistance, rel=1e-9)


# Quality factors

def test_bundle_of_three_long_wires_has_the_reviewed_resistance_and_quality():
    bonds = DownBonds(0.89)

    assert bonds.count == 3
    assert bonds.resistance_ohm == pytest.approx(0.047, abs=1e-3)
    assert OMEGA * bonds.inductance_nh * 1e-9 / bonds.resistance_ohm == pytest.approx(96, abs=1)


def test_length_for_one_nanohenry_gives_one_nanohenry():
    assert self_inductance_nh(length_for_nh(1.0)) == pytest.approx(1.0, rel=1e-9)


def test_quality_of_a_one_nanohenry_wire_is_its_reactance_over_its_skin_resistance():
    length_mm = length_for_nh(1.0)

    assert wire_quality(1.0) == pytest.approx(OMEGA * 1e-9 / skin_resistance_ohm(length_mm), rel=1e-9)


# Current shares

def test_outer_wires_carry_more_than_the_middle_one_and_equal_shares():
    shares = DownBonds(0.65).shares()

    assert len(shares) == 3
    assert abs(shares[0]) > abs(shares[1])
    assert abs(shares[2]) > abs(shares[1])
    assert shares[0] == pytest.approx(shares[2], abs=1e-12)
    assert complex(shares.sum()) == pytest.approx(1, abs=1e-12)


# Coupling of rf_in to Ls

def test_one_pair_of_rising_parts_matches_grover_by_hand():
    mutual_nh = grover_mutual_nh(0.02, 0.03)

    assert mutual_nh == pytest.approx(0.0129, abs=1e-4)
    assert mutual_inductance_nh(0.2, 0.3) == pytest.approx(mutual_nh, rel=1e-9)


def test_coupling_lies_near_its_estimate_and_under_the_plan():
    coupling = PadCorner().coupling_nh(DownBonds(0.8))

    assert coupling == pytest.approx(0.014, abs=1e-3)
    assert coupling < 0.02


@pytest.mark.parametrize("moved", [{"emit_from_corner_mm": 0.3}, {"rf_in_from_corner_mm": 0.3}])
def test_coupling_falls_as_the_pads_leave_the_corner(moved):
    bonds = DownBonds(0.8)

    assert PadCorner(**moved).coupling_nh(bonds) < PadCorner().coupling_nh(bonds)


def test_coupling_barely_depends_on_the_ls_wires_length():
    corner = PadCorner()

    assert corner.coupling_nh(DownBonds(0.6)) == pytest.approx(corner.coupling_nh(DownBonds(1.0)), rel=0.01)


# Refusals

DIMENSIONS = {
    "self_inductance_nh length": lambda value: self_inductance_nh(value),
    "self_inductance_nh diameter": lambda value: self_inductance_nh(0.65, value),
    "mutual_inductance_nh length": lambda value: mutual_inductance_nh(value, 0.1),
    "mutual_inductance_nh distance": lambda value: mutual_inductance_nh(0.65, value),
    "skin_resistance_ohm length": lambda value: skin_resistance_ohm(value),
    "skin_resistance_ohm diameter": lambda value: skin_resistance_ohm(0.65, value),
    "DownBonds length": lambda value: DownBonds(length_mm=value),
    "DownBonds pitch": lambda value: DownBonds(0.65, pitch_mm=value),
    "PadCorner loop height": lambda value: PadCorner(loop_height_mm=value),
    "length_for_nh inductance": lambda value: length_for_nh(value),
}


@pytest.mark.parametrize("value", BAD_DIMENSIONS, ids=repr)
@pytest.mark.parametrize("name", DIMENSIONS)
def test_missing_or_garbled_dimension_is_refused(name, value):
    with pytest.raises(ValueError):
        DIMENSIONS[name](value)


@pytest.mark.parametrize("count", [None, -1, 0, math.nan, "3", 1.5, True], ids=repr)
def test_count_that_is_not_a_whole_number_of_wires_is_refused(count):
    with pytest.raises(ValueError):
        DownBonds(0.65, count=count)


def test_single_wire_is_accepted():
    assert DownBonds(0.65, count=1).inductance_nh == pytest.approx(self_inductance_nh(0.65), rel=1e-3)


@pytest.mark.parametrize("call", [lambda: length_for_nh(1.0, None), lambda: wire_quality(1.0, frequency=None)],
                         ids=["length_for_nh diameter", "wire_quality frequency"])
def test_missing_diameter_or_frequency_is_refused(call):
    with pytest.raises(ValueError):
        call()


def test_coupling_to_something_that_is_not_down_bonds_is_refused():
    for bonds in (0.8, None, [DownBonds(0.8)]):
        with pytest.raises(ValueError):
            PadCorner().coupling_nh(bonds)


# Limits

def test_pitch_of_one_wire_diameter_is_refused_and_just_over_it_accepted():
    with pytest.raises(ValueError):
        DownBonds(0.65, pitch_mm=0.025)

    assert DownBonds(0.65, pitch_mm=0.026).inductance_nh > 0


def test_diameter_of_two_skin_depths_is_refused_and_just_over_it_accepted():
    with pytest.raises(ValueError):
        skin_resistance_ohm(0.65, 2 * skin_depth_um())

    assert skin_resistance_ohm(0.65, 2.01 * skin_depth_um()) > 0


def test_wire_as_long_as_its_radius_is_refused():
    with pytest.raises(ValueError):
        self_inductance_nh(DIAMETER_UM / 2e3)


def test_wire_too_short_for_the_formula_is_refused_and_just_longer_has_a_positive_inductance():
    # Grover's formula reaches zero at a length of r exp(3/4) / 2, about 1.06 radii.
    shortest_mm = DIAMETER_UM / 2e3 * math.exp(0.75) / 2

    with pytest.raises(ValueError):
        self_inductance_nh(1.01 * DIAMETER_UM / 2e3)
    with pytest.raises(ValueError):
        self_inductance_nh(0.999 * shortest_mm)
    assert self_inductance_nh(1.001 * shortest_mm) > 0


def test_inductance_beyond_the_longest_wire_is_refused_and_just_under_it_found():
    longest_nh = self_inductance_nh(100.0)

    with pytest.raises(ValueError):
        length_for_nh(1.01 * longest_nh)

    assert self_inductance_nh(length_for_nh(0.99 * longest_nh)) == pytest.approx(0.99 * longest_nh, rel=1e-9)


def test_inductance_below_that_of_a_wire_one_diameter_long_is_found_shorter():
    diameter_nh = self_inductance_nh(DIAMETER_UM / 1e3)
    length = length_for_nh(0.5 * diameter_nh)

    assert length < DIAMETER_UM / 1e3
    assert self_inductance_nh(length) == pytest.approx(0.5 * diameter_nh, rel=1e-9)
