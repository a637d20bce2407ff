"""Noise equations against the stated results of the GPS LNA thesis, sections 3.1 and 3.2."""

import math

import numpy as np
import pytest

from quadbias.analysis import noise

# Operating point of the model comparison in section 3.1 (figure 3.11) of "Design Optimization of a
# CMOS Low-Noise Amplifier for GPS at 1.575 GHz". The input is matched to 50 ohm at 1.575 GHz, with
# gm 100 mS, omega_T 2 pi 15.75 GHz, and the long-channel gamma 2/3 and delta 4/3 of its figure 3.9.
TRANSCONDUCTANCE = 0.1
SOURCE_RESISTANCE = 50.0
FREQUENCY = 1.575e9
TRANSIT_FREQUENCY = 15.75e9
LONG_CHANNEL = {"channel_noise_coefficient": 2 / 3, "gate_noise_coefficient": 4 / 3}
ROOM = 298.15


def device_factor(transconductance=TRANSCONDUCTANCE, **coefficients):
    return noise.noise_factor(transconductance, SOURCE_RESISTANCE, FREQUENCY, TRANSIT_FREQUENCY,
                              **(coefficients or LONG_CHANNEL))


def with_resistances(gate_resistance, inductor_resistance):
    return noise.noise_factor_with_gate_resistances(
        TRANSCONDUCTANCE, SOURCE_RESISTANCE, FREQUENCY, TRANSIT_FREQUENCY, **LONG_CHANNEL,
        gate_resistance=gate_resistance, inductor_resistance=inductor_resistance)


def at_temperature(channel_temperature, gate_resistance, inductor_resistance, source_temperature=ROOM):
    return noise.noise_factor_at_temperature(
        TRANSCONDUCTANCE, SOURCE_RESISTANCE, FREQUENCY, TRANSIT_FREQUENCY, **LONG_CHANNEL,
        gate_resistance=gate_resistance, inductor_resistance=inductor_resistance,
        source_temperature=source_temperature, channel_temperature=channel_temperature)


def gate_inductor_resistance():
    """Series resistance of the thesis's example gate inductor, 10 nH at a Q of 10, omega L / Q = 9.9 ohm."""
    return 2 * math.pi * FREQUENCY * 10e-9 / 10


# Output noise terms against the closed forms

def test_output_noise_terms_add_up_to_equation_3_24():
    temperature = 290.0
    capacitance = TRANSCONDUCTANCE / (2 * math.pi * TRANSIT_FREQUENCY)
    quality_factor = noise.input_quality_factor(capacitance, SOURCE_RESISTANCE, FREQUENCY)
    drain = noise.drain_noise_density(TRANSCONDUCTANCE, 2 / 3, temperature)
    gate = noise.gate_noise_density(TRANSCONDUCTANCE, FREQUENCY, TRANSIT_FREQUENCY, 4 / 3, temperature)

    factor = noise.noise_factor_from_output_noise(
        noise.source_output_noise(SOURCE_RESISTANCE, FREQUENCY, TRANSIT_FREQUENCY, temperature),
        noise.drain_output_noise(drain),
        noise.gate_output_noise(gate, quality_factor, FREQUENCY, TRANSIT_FREQUENCY),
        noise.correlated_output_noise(gate, drain, FREQUENCY, TRANSIT_FREQUENCY))

    closed = noise.matched_noise_factor(TRANSCONDUCTANCE, SOURCE_RESISTANCE, FREQUENCY, TRANSIT_FREQUENCY,
                                        quality_factor, **LONG_CHANNEL)
    assert factor == pytest.approx(closed, rel=1e-12)
    assert closed == pytest.approx(device_factor(), rel=1e-12)


def test_quality_factor_forms_agree():
    """Both give omega_T / (omega gm Rs) = 10 / (0.1 * 50) = 2."""
    capacitance = TRANSCONDUCTANCE / (2 * math.pi * TRANSIT_FREQUENCY)
    direct = noise.input_quality_factor(capacitance, SOURCE_RESISTANCE, FREQUENCY)
    scaled = noise.input_quality_factor_from_transconductance(
        TRANSCONDUCTANCE, SOURCE_RESISTANCE, FREQUENCY, TRANSIT_FREQUENCY)

    assert direct == pytest.approx(2.0, rel=1e-12)
    assert scaled == pytest.approx(direct, rel=1e-12)


def test_device_noise_at_the_model_comparison_point():
    """gamma + 2 |c| sqrt(delta gamma / 5) + delta / 5 (1 + Q_L^2) is 2/3 + 0.3331 + 4/15 * 5 = 2.333.

    Times gm Rs (omega / omega_T)^2 = 0.05 it gives F = 1.1167, or 0.479 dB.
    """
    assert noise.noise_figure(device_factor()) == pytest.approx(0.479, abs=0.001)


# Section 3.1, the 0.8 dB of a 10 ohm gate inductor resistance

def test_example_inductor_is_about_ten_ohm():
    assert gate_inductor_resistance() == pytest.approx(10, rel=0.02)


def test_inductor_resistance_adds_0_8_db_as_the_thesis_counts_it():
    """The thesis counts the term alone, 10 log10(1 + 10 / 50). With 9.9 ohm it is 0.78 dB."""
    added = with_resistances(0, gate_inductor_resistance()) - with_resistances(0, 0)
    assert noise.noise_figure(1 + added) == pytest.approx(0.8, abs=0.05)


def test_inductor_resistance_raises_the_figure_by_about_0_8_db():
    """At the model comparison point the figure rises from 0.48 to 1.19 dB, by 0.71 dB.

    Half or twice the term would give 0.37 or 1.32 dB.
    """
    rise = (noise.noise_figure(with_resistances(0, gate_inductor_resistance()))
            - noise.noise_figure(with_resistances(0, 0)))
    assert rise == pytest.approx(0.8, abs=0.15)


# Section 3.1, the limits in transconductance

def test_with_gate_noise_the_figure_grows_without_bound_at_both_ends():
    """Far from the optimum the excess noise goes as 1 / gm below it and as gm above it."""
    low = device_factor(np.array([1e-6, 1e-5])) - 1
    high = device_factor(np.array([1e3, 1e4])) - 1
    assert low[0] / low[1] == pytest.approx(10, rel=0.01)
    assert high[1] / high[0] == pytest.approx(10, rel=0.01)
    assert low[0] > 1e3 and high[1] > 1e3


def test_with_gate_noise_the_minimum_sits_at_0_092_siemens():
    """The minimum of equation 3.27 is at 0.092 S.

    That is (omega_T / omega) sqrt((delta / 5) / (gamma + 2 |c| sqrt(delta gamma / 5) + delta / 5)) / Rs.
    The thesis's figure 3.9 does not state its omega_T, so this takes figure 3.11's.
    """
    transconductances = np.geomspace(1e-3, 10, 100001)
    factors = device_factor(transconductances)
    best = transconductances[np.argmin(factors)]
    bracket = 2 / 3 + 2 * 0.395 * math.sqrt(4 / 3 * 2 / 3 / 5) + 4 / 15
    closed = TRANSIT_FREQUENCY / FREQUENCY * math.sqrt(4 / 15 / bracket) / SOURCE_RESISTANCE

    # The grid finds the minimum within one of its steps of 0.0092 percent.
    assert closed == pytest.approx(0.092, abs=0.0005)
    assert best == pytest.approx(closed, rel=1e-4)
    assert np.all(np.diff(factors[transconductances < best]) < 0)
    assert np.all(np.diff(factors[transconductances > best]) > 0)


def test_channel_noise_alone_falls_towards_zero_transconductance():
    channel_only = {"channel_noise_coefficient": 2 / 3, "gate_noise_coefficient": 0.0}
    transconductances = np.geomspace(1e-6, 10, 1001)
    factors = device_factor(transconductances, **channel_only)
    assert np.all(np.diff(factors) > 0)
    assert factors[0] - 1 == pytest.approx(2 / 3 * 1e-6 * SOURCE_RESISTANCE * 0.01, rel=1e-9)


def test_channel_only_curve_from_the_output_noise_terms():
    """NF_id of figure 3.11 is equation 3.18 with the channel's output noise alone."""
    temperature = 290.0
    drain = noise.drain_noise_density(TRANSCONDUCTANCE, 2 / 3, temperature)
    factor = noise.noise_factor_from_output_noise(
        noise.source_output_noise(SOURCE_RESISTANCE, FREQUENCY, TRANSIT_FREQUENCY, temperature),
        noise.drain_output_noise(drain))
    expected = device_factor(channel_noise_coefficient=2 / 3, gate_noise_coefficient=0.0)
    assert factor == pytest.approx(expected, rel=1e-12)


# Section 3.2, 1.76 dB at room temperature rising to 3 dB

def room_gate_resistance():
    """Gate resistance that brings the model comparison point with the 9.9 ohm inductor to F = 1.5.

    The thesis states 1.76 dB (F = 1.5) without its device values, so this solves equation 3.28 for Rg,
    9.3 ohm.
    """
    return SOURCE_RESISTANCE * (1.5 - with_resistances(0, gate_inductor_resistance()))


def test_room_temperature_point_reads_1_76_db():
    factor = at_temperature(ROOM, room_gate_resistance(), gate_inductor_resistance())
    assert noise.noise_figure(factor) == pytest.approx(1.76, abs=0.01)


def test_doubled_channel_temperature_reads_3_db():
    """Twice 25 C read in kelvin is 596.3 K and gives 3.01 dB. Read in Celsius, 50 C would give 1.88 dB."""
    factor = at_temperature(2 * ROOM, room_gate_resistance(), gate_inductor_resistance())
    assert noise.noise_figure(factor) == pytest.approx(3.0, abs=0.1)


def test_equal_temperatures_give_equation_3_28():
    factor = at_temperature(400.0, 5.0, 3.0, source_temperature=400.0)
    assert factor == pytest.approx(with_resistances(5.0, 3.0), rel=1e-12)


# Noise figure referred to a 290 K source

@pytest.mark.parametrize("celsius, expected", [(-40, 2.55), (27, 3.07), (125, 3.74)])
def test_matched_pad_referred_to_290_kelvin(celsius, expected):
    """ngspice holds the source at the pad's temperature, so a matched pad reads its loss as F_T at any temperature.

    The loss here is 3.00 dB. A loss of exactly 2 (3.01 dB) reads about 0.01 dB higher.
    """
    pad = 10 ** (3 / 10)
    assert noise.referred_noise_figure(pad, celsius + 273.15) == pytest.approx(expected, abs=0.01)


def test_referred_figure_is_unchanged_at_290_kelvin():
    assert noise.referred_noise_figure(2.0, 290.0) == pytest.approx(noise.noise_figure(2.0), rel=1e-12)


def test_noiseless_circuit_reads_0_db_at_any_temperature():
    assert noise.referred_noise_figure(1.0, 398.15) == 0.0


# Limits and boundaries

def test_frequency_just_below_transit_is_accepted():
    factor = noise.noise_factor(TRANSCONDUCTANCE, SOURCE_RESISTANCE, 0.999 * TRANSIT_FREQUENCY, TRANSIT_FREQUENCY,
                                **LONG_CHANNEL)
    assert factor > 1


def test_frequency_at_transit_is_refused():
    with pytest.raises(ValueError, match="transit_frequency"):
        noise.noise_factor(TRANSCONDUCTANCE, SOURCE_RESISTANCE, TRANSIT_FREQUENCY, TRANSIT_FREQUENCY,
                           **LONG_CHANNEL)


def test_full_correlation_is_accepted():
    factor = noise.noise_factor(TRANSCONDUCTANCE, SOURCE_RESISTANCE, FREQUENCY, TRANSIT_FREQUENCY,
                                **LONG_CHANNEL, correlation=1j)
    assert factor > device_factor()


def test_correlation_beyond_one_is_refused():
    with pytest.raises(ValueError, match="correlation"):
        noise.noise_factor(TRANSCONDUCTANCE, SOURCE_RESISTANCE, FREQUENCY, TRANSIT_FREQUENCY,
                           **LONG_CHANNEL, correlation=1.001j)


def test_correlated_output_noise_at_its_bound_is_accepted():
    assert noise.noise_factor_from_output_noise(1.0, 4.0, 1.0, -4.0) == pytest.approx(2.0)


def test_correlated_output_noise_past_its_bound_is_refused():
    with pytest.raises(ValueError, match="exceeds"):
        noise.noise_factor_from_output_noise(1.0, 4.0, 1.0, -4.01)


def test_zero_resistances_are_accepted():
    assert with_resistances(0.0, 0.0) == pytest.approx(device_factor(), rel=1e-12)


def test_noise_factor_of_one_reads_0_db():
    assert noise.noise_figure(1.0) == 0.0


def test_noise_factor_below_one_is_refused():
    with pytest.raises(ValueError, match="at least 1"):
        noise.noise_figure(0.999)


@pytest.mark.parametrize("argument, value", [
    ("transconductance", 0.0),
    ("transconductance", -0.1),
    ("source_resistance", 0.0),
    ("frequency", -1.575e9),
    ("transit_frequency", 0.0),
    ("channel_noise_coefficient", -1e-9),
    ("gate_noise_coefficient", -1e-9),
    ("gate_resistance", -1e-3),
    ("inductor_resistance", -1e-3),
    ("transconductance", float("nan")),
])
def test_garbled_device_inputs_are_refused(argument, value):
    arguments = {"transconductance": TRANSCONDUCTANCE, "source_resistance": SOURCE_RESISTANCE,
                 "frequency": FREQUENCY, "transit_frequency": TRANSIT_FREQUENCY, **LONG_CHANNEL,
                 "gate_resistance": 0.0, "inductor_resistance": 0.0}
    arguments[argument] = value
    with pytest.raises(ValueError, match=argument):
        noise.noise_factor_with_gate_resistances(**arguments)


@pytest.mark.parametrize("source_temperature, channel_temperature", [(0.0, ROOM), (ROOM, 0.0), (ROOM, -ROOM)])
def test_temperatures_at_or_below_zero_kelvin_are_refused(source_temperature, channel_temperature):
    with pytest.raises(ValueError, match="temperature"):
        at_temperature(channel_temperature, 0.0, 0.0, source_temperature=source_temperature)


def test_referred_figure_refuses_zero_kelvin():
    with pytest.raises(ValueError, match="temperature"):
        noise.referred_noise_figure(2.0, 0.0)


def test_zero_quality_factor_is_refused():
    with pytest.raises(ValueError, match="quality_factor"):
        noise.matched_noise_factor(TRANSCONDUCTANCE, SOURCE_RESISTANCE, FREQUENCY, TRANSIT_FREQUENCY, 0.0,
                                   **LONG_CHANNEL)


def test_zero_gate_source_capacitance_is_refused():
    with pytest.raises(ValueError, match="gate_source_capacitance"):
        noise.input_quality_factor(0.0, SOURCE_RESISTANCE, FREQUENCY)
