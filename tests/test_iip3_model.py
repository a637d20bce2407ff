"""The Volterra IIP3 of the bipolar stage against hand cases of the exponential, its feedback and its refusals."""

import math
from dataclasses import replace

import pytest

from quadbias.analysis.bipolar import (BOLTZMANN, CHARGE, FREQUENCY_HZ, SYSTEM_OHM, Cascode, HybridPi, Package,
                                       Stage, iip3_dbm)


def thermal_voltage(temperature):
    return BOLTZMANN * temperature / CHARGE


def bare(temperature=290.0, current=1e-3, beta=1e12, cpi=0.0):
    """A device without parasitics whose gm is the exponential's at `current`."""
    return HybridPi(gm=current / thermal_voltage(temperature), rb=0.0, re=0.0, cpi=cpi, cmu=0.0, beta=beta,
                    ic=current, temperature_k=temperature)


def driven(device, ls=0.0, strap_r=0.0):
    """The device straight behind the DC block, without Lg, Cbe, bias node, cascode or package."""
    return Stage(q1=device, lg=0.0, ls=ls, cbe=0.0, strap_r=strap_r, bias=None)


def hand_iip3_dbm(temperature, loop=0.0):
    """Available power a tone at the intercept, for a base-emitter voltage equal to the EMF less the drop on R.

    Without feedback the intercept amplitude is sqrt(8) VT. An emitter resistance R with loop gain
    gm R feeds the second-order voltage back, which cancels part of the cubic, so the amplitude
    squared becomes 8 VT^2 (1 + gm R)^4 / |1 - 2 gm R| with a null of the product at gm R = 1/2.
    """
    amplitude_squared = 8 * thermal_voltage(temperature) ** 2 * (1 + loop) ** 4 / abs(1 - 2 * loop)
    return 10 * math.log10(amplitude_squared / (8 * SYSTEM_OHM) / 1e-3)


# Bare device with a base current
WITH_BASE_CURRENT = bare(beta=100.0, cpi=100e-15)

# Round values near what the reader gives for a 16-emitter array at 3 mA at tt
DEVICE = HybridPi(gm=0.1, rb=6.0, re=1.8, cpi=70e-15, cmu=30e-15, beta=500.0)
CASCODE = Cascode(q2=replace(DEVICE, gm=0.05), rl=300.0, c_supply=10e-12, r_supply=10.0)
PACKAGED = Stage(q1=DEVICE, lg=12e-9, ls=0.3e-9, cbe=0.3e-12, strap_l=0.05e-9, strap_r=0.2, cascode=CASCODE,
                 package=Package(), temperature_k=300.0)


# Hand cases

def test_hand_intercept_at_290_k_is_minus_19_dbm():
    assert hand_iip3_dbm(290.0) == pytest.approx(-19.03, abs=0.01)


@pytest.mark.parametrize("temperature", [250.0, 400.0])
def test_undegenerated_device_gives_the_exponentials_intercept(temperature):
    assert iip3_dbm(driven(bare(temperature))) == pytest.approx(hand_iip3_dbm(temperature), abs=0.05)


def test_intercept_rises_with_the_square_of_the_thermal_voltage():
    cold, hot = (iip3_dbm(driven(bare(temperature))) for temperature in (250.0, 400.0))

    assert hot - cold == pytest.approx(20 * math.log10(400.0 / 250.0), abs=0.05)


@pytest.mark.parametrize("loop", [0.04, 4.0, 40.0])
def test_emitter_resistance_gives_the_hand_intercept(loop):
    device = bare()
    stage = driven(device, strap_r=loop / device.gm)

    assert iip3_dbm(stage) == pytest.approx(hand_iip3_dbm(290.0, loop), abs=0.05)


# Feedback

def test_intercept_rises_with_each_step_of_ls():
    found = [iip3_dbm(driven(WITH_BASE_CURRENT, ls=ls)) for ls in (0.25e-9, 0.5e-9, 1e-9)]

    assert found[0] < found[1] < found[2]


def test_large_emitter_resistance_gives_a_higher_intercept_than_a_small_one():
    small, large = (iip3_dbm(driven(WITH_BASE_CURRENT, strap_r=loop / WITH_BASE_CURRENT.gm)) for loop in (0.04, 40.0))

    assert large > small


# Spacing

def test_intercept_barely_moves_between_5_and_20_mhz_spacing():
    assert iip3_dbm(PACKAGED, spacing=20e6) == pytest.approx(iip3_dbm(PACKAGED, spacing=5e6), abs=0.5)


@pytest.mark.parametrize("spacing", [1.0, FREQUENCY_HZ - 1e6])
def test_spacing_just_inside_its_limits_is_taken(spacing):
    assert math.isfinite(iip3_dbm(PACKAGED, spacing=spacing))


@pytest.mark.parametrize("spacing", [FREQUENCY_HZ, FREQUENCY_HZ * (1 + 1e-9)])
def test_spacing_reaching_the_frequency_is_refused(spacing):
    # The product at 2 f1 - f2 would fall at or below zero frequency.
    with pytest.raises(ValueError):
        iip3_dbm(PACKAGED, spacing=spacing)


# Scaling with the current

def test_doubled_currents_leave_the_undegenerated_intercept():
    single, double = (iip3_dbm(driven(bare(current=current))) for current in (1e-3, 2e-3))

    assert double == pytest.approx(single, abs=1e-6)


def test_doubled_currents_raise_the_degenerated_intercept():
    single, double = (iip3_dbm(driven(bare(current=current, beta=100.0, cpi=100e-15), ls=1e-9))
                      for current in (1e-3, 2e-3))

    assert double > single


# Refusals

@pytest.mark.parametrize("stage", [None, "stage", WITH_BASE_CURRENT])
def test_refuses_what_is_not_a_stage(stage):
    with pytest.raises(ValueError, match="stage"):
        iip3_dbm(stage)


@pytest.mark.parametrize("frequency", [0.0, -1e-12, -FREQUENCY_HZ, math.nan, math.inf, "1.575e9", True, None])
def test_refuses_a_garbled_frequency(frequency):
    with pytest.raises(ValueError, match="frequency"):
        iip3_dbm(PACKAGED, frequency)


@pytest.mark.parametrize("spacing", [0.0, -1e-12, -5e6, math.nan, math.inf, "5e6", True, None])
def test_refuses_a_garbled_spacing(spacing):
    with pytest.raises(ValueError, match="spacing"):
        iip3_dbm(PACKAGED, spacing=spacing)
