"""Noise factor of the inductively degenerated common-source stage.

The equations of sections 3.1 and 3.2 of "Design Optimization of a CMOS Low-Noise Amplifier for GPS at
1.575 GHz", which follow Shaeffer and Lee's analysis with channel noise, induced gate noise, their
correlation, the gate resistance and the gate inductor's series resistance. Every form holds at the
operating frequency with the input matched to the source, as the thesis derives it. Frequencies are in
hertz, noise densities in A^2/Hz, and noise factors are power ratios.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0

# equations 2.88 and 3.22
CORRELATION = 0.395j


def _positive(name, value):
    if not np.all(np.asarray(value) > 0):
        raise ValueError(f"{name} must be positive, not {value}")


def _not_negative(name, value):
    if not np.all(np.asarray(value) >= 0):
        raise ValueError(f"{name} must be zero or positive, not {value}")


def _below_transit(frequency, transit_frequency):
    _positive("frequency", frequency)
    _positive("transit_frequency", transit_frequency)

    # Refuse a frequency at or above fT. The thesis's input model, a plain Cgs, holds only well below it.
    if not np.all(np.asarray(frequency) < np.asarray(transit_frequency)):
        raise ValueError(f"frequency {frequency} Hz is not below transit_frequency {transit_frequency} Hz")


def _correlation_magnitude(correlation):
    magnitude = abs(correlation)
    if not magnitude <= 1:
        raise ValueError(f"correlation must have a magnitude of at most 1, not {correlation}")
    return magnitude


def _excess(transconductance, source_resistance, frequency, transit_frequency, quality_factor,
            channel_noise_coefficient, gate_noise_coefficient, correlation):
    _positive("transconductance", transconductance)
    _positive("source_resistance", source_resistance)
    _below_transit(frequency, transit_frequency)
    _positive("quality_factor", quality_factor)
    _not_negative("channel_noise_coefficient", channel_noise_coefficient)
    _not_negative("gate_noise_coefficient", gate_noise_coefficient)
    magnitude = _correlation_magnitude(correlation)

    gamma = np.asarray(channel_noise_coefficient, dtype=float)
    delta = np.asarray(gate_noise_coefficient, dtype=float)
    bracket = (gamma + 2 * magnitude * np.sqrt(delta * gamma / 5)
               + delta / 5 * (1 + np.asarray(quality_factor, dtype=float) ** 2))
    ratio = np.asarray(frequency, dtype=float) / np.asarray(transit_frequency, dtype=float)
    return bracket * transconductance * source_resistance * ratio ** 2


def _at_temperature(factor, circuit_temperature, source_temperature):
    _positive("circuit temperature", circuit_temperature)
    _positive("source temperature", source_temperature)
    if not np.all(np.asarray(factor) >= 1):
        raise ValueError(f"noise factor must be at least 1, not {factor}")
    return 1 + (np.asarray(factor, dtype=float) - 1) * circuit_temperature / source_temperature


# equation 2.85
def drain_noise_density(transconductance, channel_noise_coefficient, temperature):
    """Channel noise 4 k T gamma g_d0 in A^2/Hz, with g_d0 taken equal to g_m as equation 3.24 does."""
    _positive("transconductance", transconductance)
    _not_negative("channel_noise_coefficient", channel_noise_coefficient)
    _positive("temperature", temperature)
    return 4 * BOLTZMANN * temperature * channel_noise_coefficient * transconductance


# equations 2.86 and 2.87
def gate_noise_density(transconductance, frequency, transit_frequency, gate_noise_coefficient, temperature):
    """Induced gate noise 4 k T delta g_g in A^2/Hz, g_g = (omega Cgs)^2 / (5 g_d0) with Cgs = g_m / omega_T."""
    _positive("transconductance", transconductance)
    _below_transit(frequency, transit_frequency)
    _not_negative("gate_noise_coefficient", gate_noise_coefficient)
    _positive("temperature", temperature)

    conductance = (frequency / transit_frequency) ** 2 * transconductance / 5
    return 4 * BOLTZMANN * temperature * gate_noise_coefficient * conductance


# equation 3.19
def gate_output_noise(gate_noise, quality_factor, frequency, transit_frequency):
    """Output noise current density from the induced gate noise, (omega_T / 2 omega)^2 (1 + Q_L^2) i_g^2."""
    _not_negative("gate_noise", gate_noise)
    _positive("quality_factor", quality_factor)
    _below_transit(frequency, transit_frequency)
    return gate_noise * (transit_frequency / (2 * frequency)) ** 2 * (1 + quality_factor ** 2)


# equation 3.20
def drain_output_noise(drain_noise):
    """Output noise current density from the channel noise, i_d^2 / 4.

    With omega_T Ls equal to the source resistance, half the channel noise current returns through the
    input loop, so a quarter of its power reaches the output.
    """
    _not_negative("drain_noise", drain_noise)
    return drain_noise / 4


# equation 3.21
def source_output_noise(source_resistance, frequency, transit_frequency, temperature):
    """Output noise current density from the source, 4 k T Rs Gm^2 with Gm = omega_T / (2 omega Rs)."""
    _positive("source_resistance", source_resistance)
    _below_transit(frequency, transit_frequency)
    _positive("temperature", temperature)

    effective_transconductance = transit_frequency / (2 * frequency * source_resistance)
    return 4 * BOLTZMANN * temperature * source_resistance * effective_transconductance ** 2


# equation 3.23
def correlated_output_noise(gate_noise, drain_noise, frequency, transit_frequency, correlation=CORRELATION):
    """Output noise density from the correlation of gate and channel noise, |c| (omega_T / 2 omega) i_g i_d.

    The term adds, as in equation 3.24. Its sign depends on the directions taken for the two noise
    currents, which the thesis fixes in its figure 3.7.
    """
    _not_negative("gate_noise", gate_noise)
    _not_negative("drain_noise", drain_noise)
    _below_transit(frequency, transit_frequency)
    magnitude = _correlation_magnitude(correlation)
    return magnitude * transit_frequency / (2 * frequency) * np.sqrt(gate_noise * drain_noise)


# equations 3.17 and 3.18
def noise_factor_from_output_noise(source, drain, gate=0.0, correlated=0.0):
    """Noise factor from the output noise densities of the source, the channel, the gate and their correlation.

    Leaving out the gate and correlated terms gives the thesis's channel-only curve NF_id, and leaving out
    only the correlated term its NF_id_ig.
    """
    _positive("source output noise", source)
    _not_negative("drain output noise", drain)
    _not_negative("gate output noise", gate)

    # Refuse a cross term beyond 2 sqrt(gate drain), which no pair of real noise sources can produce.
    bound = 2 * np.sqrt(np.asarray(gate, dtype=float) * np.asarray(drain, dtype=float))
    if not np.all(np.abs(correlated) <= bound * (1 + 1e-12)):
        raise ValueError(f"correlated output noise {correlated} exceeds 2 sqrt(gate drain) = {bound}")

    return 1 + (gate + drain + correlated) / source


# equation 3.25
def input_quality_factor(gate_source_capacitance, source_resistance, frequency):
    """Input quality factor at resonance, Q_L = 1 / (omega Cgs Rs) = omega (Lg + Ls) / Rs."""
    _positive("gate_source_capacitance", gate_source_capacitance)
    _positive("source_resistance", source_resistance)
    _positive("frequency", frequency)
    return 1 / (2 * math.pi * frequency * gate_source_capacitance * source_resistance)


# equation 3.26
def input_quality_factor_from_transconductance(transconductance, source_resistance, frequency, transit_frequency):
    """Input quality factor with numerator and denominator multiplied by g_m, Q_L = omega_T / (omega g_m Rs)."""
    _positive("transconductance", transconductance)
    _positive("source_resistance", source_resistance)
    _below_transit(frequency, transit_frequency)
    return transit_frequency / (frequency * transconductance * source_resistance)


# equation 3.24
def matched_noise_factor(transconductance, source_resistance, frequency, transit_frequency, quality_factor, *,
                         channel_noise_coefficient, gate_noise_coefficient, correlation=CORRELATION):
    """Noise factor with channel noise (gamma), gate noise (delta) and their correlation c.

    F = 1 + [gamma + 2 |c| sqrt(delta gamma / 5) + delta / 5 (1 + Q_L^2)] g_m Rs (omega / omega_T)^2
    """
    return 1 + _excess(transconductance, source_resistance, frequency, transit_frequency, quality_factor,
                       channel_noise_coefficient, gate_noise_coefficient, correlation)


# equation 3.27
def noise_factor(transconductance, source_resistance, frequency, transit_frequency, *,
                 channel_noise_coefficient, gate_noise_coefficient, correlation=CORRELATION):
    """Noise factor from the technology's gamma, delta, g_m and omega_T and the operating frequency alone.

    Equation 3.24 with Q_L from equation 3.26. It has a term in g_m and a term in 1 / g_m, so it grows
    without bound at both ends when delta is above zero.
    """
    _positive("transconductance", transconductance)
    _positive("source_resistance", source_resistance)
    _below_transit(frequency, transit_frequency)
    quality_factor = input_quality_factor_from_transconductance(
        transconductance, source_resistance, frequency, transit_frequency)
    return matched_noise_factor(transconductance, source_resistance, frequency, transit_frequency, quality_factor,
                                channel_noise_coefficient=channel_noise_coefficient,
                                gate_noise_coefficient=gate_noise_coefficient, correlation=correlation)


# equation 3.28
def noise_factor_with_gate_resistances(transconductance, source_resistance, frequency, transit_frequency, *,
                                       channel_noise_coefficient, gate_noise_coefficient, gate_resistance,
                                       inductor_resistance, correlation=CORRELATION):
    """Equation 3.27 with the gate electrode resistance Rg and the gate inductor's series resistance R_Lg.

    Both sit in series with the source in the input loop and add (Rg + R_Lg) / Rs.
    """
    _not_negative("gate_resistance", gate_resistance)
    _not_negative("inductor_resistance", inductor_resistance)
    device = noise_factor(transconductance, source_resistance, frequency, transit_frequency,
                          channel_noise_coefficient=channel_noise_coefficient,
                          gate_noise_coefficient=gate_noise_coefficient, correlation=correlation)
    return device + (gate_resistance + inductor_resistance) / source_resistance


# equation 3.30
def noise_factor_at_temperature(transconductance, source_resistance, frequency, transit_frequency, *,
                                channel_noise_coefficient, gate_noise_coefficient, gate_resistance,
                                inductor_resistance, source_temperature, channel_temperature,
                                correlation=CORRELATION):
    """Equation 3.28 with the source (antenna) at source_temperature and the chip at channel_temperature.

    Every noise source other than the antenna sits on the chip, so the excess noise scales by
    channel_temperature / source_temperature. Pass gamma, delta, g_m and omega_T as they stand at the
    channel temperature. Resistances are taken as independent of temperature, as the thesis does.
    """
    matched = noise_factor_with_gate_resistances(
        transconductance, source_resistance, frequency, transit_frequency,
        channel_noise_coefficient=channel_noise_coefficient, gate_noise_coefficient=gate_noise_coefficient,
        gate_resistance=gate_resistance, inductor_resistance=inductor_resistance, correlation=correlation)
    return _at_temperature(matched, channel_temperature, source_temperature)


def noise_figure(factor):
    """Noise figure in dB from the noise factor."""
    if not np.all(np.asarray(factor) >= 1):
        raise ValueError(f"noise factor must be at least 1, not {factor}")
    return 10 * np.log10(factor)


def referred_noise_figure(factor, temperature):
    """Noise figure in dB referred to a 290 K source, from the noise factor with the source at the circuit temperature.

    ngspice holds the source at the circuit temperature, so its noise factor F_T scales to
    1 + (F_T - 1) T / 290 K, the same scaling as equation 3.30.
    """
    return noise_figure(_at_temperature(factor, temperature, REFERENCE_TEMPERATURE))
