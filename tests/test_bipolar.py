"""The bipolar noise model against hand cases and the feedback thesis, and the npn13G2 reader against ngspice."""

import math
from dataclasses import replace

import numpy as np
import pytest

from quadbias.analysis import smallsignal
from quadbias.analysis.bipolar import (BOLTZMANN, CHARGE, DC_BLOCK_F, DC_BLOCK_OHM, FREQUENCY_HZ, BiasNode, Cascode,
                                       HybridPi, NoiseParameters, Package, Stage, _Circuit, input_impedance,
                                       noise_factor, noise_figure_db, noise_parameters, s_parameters,
                                       stage_noise_parameters)
from quadbias.analysis.sizing import SIZED

OMEGA = 2 * math.pi * FREQUENCY_HZ

# Round values near what the reader gives for a 16-emitter array at 3 mA at tt
DEVICE = HybridPi(gm=0.1, rb=6.0, re=1.8, cpi=70e-15, cmu=30e-15, beta=500.0)
IDEAL = HybridPi(gm=0.1, rb=0.0, re=0.0, cpi=70e-15, cmu=0.0, beta=500.0)


def hand_ideal(device, frequency):
    """Textbook noise parameters of an ideal hybrid-pi (rb = re = cmu = 0) at 290 K."""
    conductance = device.gm * math.sqrt(1 / device.beta + 1 / device.beta ** 2)
    susceptance = 2 * math.pi * frequency * device.cpi
    magnitude = conductance ** 2 + susceptance ** 2
    return {
        "fmin": 1 + 1 / device.beta + math.sqrt(1 / device.beta + 1 / device.beta ** 2),
        "ropt": conductance / magnitude,
        "xopt": susceptance / magnitude,
        "rn": 1 / (2 * device.gm),
    }


# Noise parameters of the device

@pytest.mark.parametrize("beta, frequency", [(500.0, FREQUENCY_HZ), (100.0, 5e9), (2000.0, 0.5e9)])
def test_ideal_device_gives_the_hand_noise_parameters(beta, frequency):
    device = replace(IDEAL, beta=beta)
    noise = noise_parameters(device, frequency)
    hand = hand_ideal(device, frequency)

    assert noise.fmin == pytest.approx(hand["fmin"], rel=1e-6)
    assert noise.ropt == pytest.approx(hand["ropt"], rel=1e-6)
    assert noise.xopt == pytest.approx(hand["xopt"], rel=1e-6)
    assert noise.rn == pytest.approx(hand["rn"], rel=1e-6)


def test_fmin_falls_towards_one_as_the_resistances_vanish_at_low_frequency():
    excess = []
    for resistance in (10.0, 1.0, 0.1, 0.0):
        device = replace(DEVICE, rb=resistance, re=resistance, cmu=0.0, beta=1e6)
        excess.append(noise_parameters(device, 1e6).fmin - 1)

    assert all(high > low for high, low in zip(excess, excess[1:]))
    # The ideal device keeps 1/beta + sqrt(1/beta + 1/beta^2), 0.1 percent at this beta.
    assert excess[-1] == pytest.approx(1e-6 + math.sqrt(1e-6 + 1e-12), rel=1e-6)
    assert excess[0] > 2 * excess[-1]


def test_fmin_grows_with_frequency():
    fmins = [noise_parameters(DEVICE, frequency).fmin for frequency in (0.2e9, 1.575e9, 5e9, 15e9)]

    assert all(low < high for low, high in zip(fmins, fmins[1:]))


def test_noise_parameters_give_fmin_at_zopt_and_more_elsewhere():
    noise = noise_parameters(DEVICE)

    assert noise.factor(noise.zopt) == pytest.approx(noise.fmin, rel=1e-12)
    assert noise.factor(noise.zopt + 10) > noise.fmin
    assert noise.factor(noise.zopt + 10j) > noise.fmin


# Feedback thesis

# Performance Characterization of a Low-Noise Amplifier Transistor with Series Inductive or Parallel
# Capacitive Feedback, section 3.4, ends by stating that a feedback two-port of a reactive element
# only has the noise parameters R^n = 0, Y^c = 0, G^u = 0 and F^min = 1, so that the noise factor of
# the series-fed two-port, equation (3.63), reduces to equation (3.66). That holds only the main
# two-port's Fmin, Rn and Yopt, with the source admittance carried through A1 and B1 (3.64, 3.55).
# A lossless Ls therefore adds no noise and leaves Fmin where it was. It moves the equivalent input
# noise voltage by j w Ls In, so the optimum source impedance moves by -j w Ls.

@pytest.mark.parametrize("inductance", [0.5e-9, 2e-9])
def test_lossless_series_inductance_keeps_fmin_and_shifts_zopt_by_its_reactance(inductance):
    without = noise_parameters(DEVICE)
    with_feedback = noise_parameters(DEVICE, emitter=1j * OMEGA * inductance)

    # cmu feeds a little of the output back around Ls, which the thesis's ideal two-port lacks.
    assert with_feedback.fmin - 1 == pytest.approx(without.fmin - 1, rel=0.01)
    assert with_feedback.xopt - without.xopt == pytest.approx(-OMEGA * inductance, rel=0.03)
    assert with_feedback.ropt == pytest.approx(without.ropt, rel=0.01)


def test_lossless_series_inductance_on_a_device_without_cmu_is_exact():
    without = noise_parameters(IDEAL)
    with_feedback = noise_parameters(IDEAL, emitter=1j * OMEGA * 1e-9)

    assert with_feedback.fmin == pytest.approx(without.fmin, rel=1e-12)
    assert with_feedback.xopt - without.xopt == pytest.approx(-OMEGA * 1e-9, rel=1e-9)


def test_lossy_series_feedback_raises_fmin():
    # The same 0.5 nH with a Q of 20, its loss made a real emitter resistance
    lossy = replace(DEVICE, re=DEVICE.re + OMEGA * 0.5e-9 / 20)

    assert noise_parameters(lossy, emitter=1j * OMEGA * 0.5e-9).fmin > noise_parameters(DEVICE).fmin


def test_base_emitter_capacitor_keeps_fmin_of_an_ideal_device_and_lowers_ropt():
    added = 0.6e-12
    plain = noise_parameters(IDEAL)
    loaded = noise_parameters(IDEAL, cbe=added)
    hand = hand_ideal(replace(IDEAL, cpi=IDEAL.cpi + added), FREQUENCY_HZ)

    assert loaded.fmin == pytest.approx(plain.fmin, rel=1e-9)
    assert loaded.ropt < plain.ropt / 2
    assert loaded.ropt == pytest.approx(hand["ropt"], rel=1e-6)


# Degenerated stage

def test_stage_noise_factor_equals_its_noise_parameters_at_the_source():
    stage = Stage(q1=DEVICE, lg=8e-9, ls=0.5e-9, cbe=1e-12, strap_l=0.05e-9, strap_r=0.2, temperature_k=300.0)
    noise = stage_noise_parameters(stage)

    for source in (50.0, 30.0, 80.0):
        assert noise_factor(stage, source_ohm=source) == pytest.approx(noise.factor(source), rel=1e-9)


def test_input_impedance_real_part_is_gm_ls_over_ctot():
    device = replace(IDEAL, beta=1e7)
    cbe, ls = 0.9e-12, 0.5e-9
    # A huge Q leaves Ls lossless, and Lg is left out.
    stage = Stage(q1=device, lg=0.0, ls=ls, cbe=cbe, ls_quality=1e12, bias=None)
    ctot = device.cpi + cbe
    hand = DC_BLOCK_OHM + device.gm * ls / ctot + 1j * (OMEGA * ls - 1 / (OMEGA * ctot) - 1 / (OMEGA * DC_BLOCK_F))

    assert input_impedance(stage) == pytest.approx(hand, rel=1e-3)


def test_series_input_loss_adds_r_t_over_rs_t0_to_the_noise_factor():
    # A device without shot noise or resistances leaves the DC block and Lg as the only noise.
    silent = replace(IDEAL, ic=1e-30, beta=1e30)
    lg = 10e-9
    for temperature in (233.15, 290.0, 398.15):
        stage = Stage(q1=silent, lg=lg, ls=0.5e-9, cbe=1e-12, ls_quality=1e12, bias=None, temperature_k=temperature)
        series = OMEGA * lg / stage.lg_quality + DC_BLOCK_OHM

        assert noise_factor(stage) - 1 == pytest.approx(series / 50 * temperature / 290, rel=1e-6)


def test_decoupled_bias_node_keeps_its_noise_out_of_the_base():
    stage = Stage(q1=DEVICE, lg=8e-9, ls=0.5e-9, cbe=1e-12, temperature_k=300.0)
    quiet = replace(stage, bias=replace(stage.bias, noise_v=0.0))
    undecoupled = replace(stage, bias=replace(stage.bias, c_bias=0.0))

    assert noise_figure_db(stage) - noise_figure_db(quiet) < 0.01
    assert noise_figure_db(undecoupled) - noise_figure_db(stage) > 0.3


def test_bias_node_defaults_are_the_plans_riso_and_decoupling():
    # The plan's Riso is an rppd of at least 5 kohm, and R4 decouples the node with 5 pF.
    node = BiasNode()

    assert (node.riso, node.c_bias, node.source_ohm, node.noise_v) == (5000.0, 5e-12, 1000.0, 30e-9)
    assert SIZED.riso_ohm == node.riso
    assert SIZED.c_bias_pf * 1e-12 == pytest.approx(node.c_bias, rel=1e-12)


# Coupled inductors

@pytest.mark.parametrize("mutual", [0.4e-9, -0.4e-9])
def test_coupled_inductors_in_series_add_twice_their_mutual_inductance(mutual):
    aiding = _Circuit(FREQUENCY_HZ)
    aiding.coupled(("a", "b", 1e-9), ("b", "gnd", 2e-9), mutual)
    # The second inductor turned round carries its current the other way through the coupling.
    opposing = _Circuit(FREQUENCY_HZ)
    opposing.coupled(("a", "b", 1e-9), ("gnd", "b", 2e-9), mutual)

    for circuit, sign in ((aiding, 1), (opposing, -1)):
        impedance = complex(circuit.solve({"a": np.ones(1)})("a")[0])
        assert impedance == pytest.approx(1j * OMEGA * (3e-9 + sign * 2 * mutual), rel=1e-12)


@pytest.mark.parametrize("mutual", [0.3e-9, -0.3e-9])
def test_coupled_inductor_with_a_loaded_partner_gives_the_transformer_impedances(mutual):
    first, second, load = 1e-9, 0.5e-9, 20.0
    circuit = _Circuit(FREQUENCY_HZ)
    circuit.coupled(("a", "gnd", first), ("b", "gnd", second), mutual)
    circuit.admittance("b", "gnd", 1 / load)
    voltage = circuit.solve({"a": np.ones(1)})
    secondary = load + 1j * OMEGA * second

    assert complex(voltage("a")[0]) == pytest.approx(1j * OMEGA * first + (OMEGA * mutual) ** 2 / secondary,
                                                     rel=1e-12)
    assert complex(voltage("b")[0]) == pytest.approx(1j * OMEGA * mutual * load / secondary, rel=1e-12)


@pytest.mark.parametrize("first, second, mutual", [
    (1e-9, 4e-9, 2e-9 * (1 + 1e-9)),
    (1e-9, 4e-9, -2e-9 * (1 + 1e-9)),
    (0.0, 1e-9, 0.0),
    (1e-9, -1e-9, 0.0),
])
def test_coupled_inductors_refuse_a_pair_that_is_not_passive(first, second, mutual):
    with pytest.raises(ValueError, match="not a passive pair"):
        _Circuit(FREQUENCY_HZ).coupled(("a", "b", first), ("c", "d", second), mutual)


def test_coupled_inductors_take_a_coupling_just_under_one():
    circuit = _Circuit(FREQUENCY_HZ)
    circuit.coupled(("a", "gnd", 1e-9), ("b", "gnd", 4e-9), 2e-9 * (1 - 1e-9))
    circuit.admittance("b", "gnd", 1 / 50)

    assert math.isfinite(abs(circuit.solve({"a": np.ones(1)})("a")[0]))


# Package

def packaged(package, lg=12e-9):
    """The stage with Q2, the bias node and the supply decoupling, in the package."""
    cascode = Cascode(q2=replace(DEVICE, gm=0.05), rl=300.0, c_supply=10e-12, r_supply=10.0)
    return Stage(q1=DEVICE, lg=lg, ls=0.3e-9, cbe=0.3e-12, strap_l=0.05e-9, strap_r=0.2, cascode=cascode,
                 package=package, temperature_k=300.0)


def test_a_package_of_nothing_is_the_stage_without_one():
    empty = Package(signal_wire=0.0, coupling=0.0, pad=0.0, ground=0.0, supply=0.0)
    with_empty, without = packaged(empty), packaged(None)

    assert input_impedance(with_empty) == pytest.approx(input_impedance(without), rel=1e-12)
    assert s_parameters(with_empty)[1] == pytest.approx(s_parameters(without)[1], rel=1e-12)
    assert noise_figure_db(with_empty) == pytest.approx(noise_figure_db(without), rel=1e-12)
    assert input_impedance(packaged(Package())) != pytest.approx(input_impedance(without), rel=1e-3)


@pytest.mark.parametrize("mutual", [0.05e-9, -0.15e-9])
def test_rf_in_wire_coupling_subtracts_twice_its_reactance_from_the_input_loop(mutual):
    # A device without gain passes the input current from base to emitter through its capacitance,
    # so the rf_in wire and Ls carry one loop current in the directions the package names.
    passive = replace(IDEAL, gm=1e-12, cpi=1e-12)
    bare = Package(coupling=0.0, pad=0.0, ground=0.0)
    coupled = replace(bare, coupling=mutual)

    def zin(package):
        return input_impedance(Stage(q1=passive, lg=5e-9, ls=0.3e-9, cbe=0.0, bias=None, package=package))

    assert zin(coupled) - zin(bare) == pytest.approx(-2j * OMEGA * mutual, rel=1e-9)


def test_stage_takes_lg_equal_to_the_rf_in_wire():
    stage = packaged(Package(), lg=1e-9)

    assert stage.chip_inductance == 0.0 and stage.lg_resistance == 0.0


@pytest.mark.parametrize("fields", [
    {"gm": 0.0}, {"gm": -0.1}, {"gm": math.nan}, {"gm": "0.1"}, {"gm": True},
    {"rb": -1e-12}, {"re": -1.0}, {"cpi": math.inf}, {"beta": 0.0}, {"ic": 0.0}, {"temperature_k": -1.0},
])
def test_hybrid_pi_refuses_garbled_values(fields):
    with pytest.raises(ValueError, match="HybridPi"):
        replace(DEVICE, **fields)


def test_hybrid_pi_takes_values_just_inside_its_limits():
    edge = replace(DEVICE, gm=1e-12, rb=0.0, re=0.0, cpi=0.0, cmu=0.0, ccs=0.0, ic=1e-15)

    assert edge.collector_current == 1e-15


@pytest.mark.parametrize("build, words", [
    (lambda: Stage(q1="Q1", lg=1e-9, ls=1e-9, cbe=1e-12), "Stage.q1"),
    (lambda: Stage(q1=DEVICE, lg=-1e-9, ls=1e-9, cbe=1e-12), "Stage.lg"),
    (lambda: Stage(q1=DEVICE, lg=1e-9, ls=1e-9, cbe=1e-12, lg_quality=0.0), "Stage.lg_quality"),
    (lambda: Stage(q1=DEVICE, lg=1e-9, ls=1e-9, cbe=1e-12, bias=5000.0), "Stage.bias"),
    (lambda: BiasNode(riso=0.0), "BiasNode.riso"),
    (lambda: Stage(q1=DEVICE, lg=1e-9, ls=1e-9, cbe=1e-12, package="QFN"), "Stage.package"),
    (lambda: packaged(Package(), lg=1e-9 * (1 - 1e-9)), "Stage.lg"),
    (lambda: packaged(Package(coupling=math.sqrt(1e-9 * 0.3e-9))), "Stage.ls"),
    (lambda: packaged(Package(coupling=-math.sqrt(1e-9 * 0.3e-9))), "Stage.ls"),
    (lambda: Package(coupling=math.nan), "Package.coupling"),
    (lambda: Package(coupling=True), "Package.coupling"),
    (lambda: Package(signal_quality=0.0), "Package.signal_quality"),
    (lambda: Package(ground_quality=-20.0), "Package.ground_quality"),
    (lambda: Package(supply_quality=math.nan), "Package.supply_quality"),
    (lambda: Package(pad=-1e-15), "Package.pad"),
    (lambda: Package(ground="0.1n"), "Package.ground"),
    (lambda: Cascode(q2=DEVICE, rl=300.0, source_ohm=0.0), "Cascode.source_ohm"),
    (lambda: Cascode(q2=DEVICE, rl=300.0, c_supply=-1e-12), "Cascode.c_supply"),
    (lambda: Cascode(q2=DEVICE, rl=300.0, r_supply=math.inf), "Cascode.r_supply"),
    (lambda: noise_parameters(DEVICE, 0.0), "frequency"),
    (lambda: noise_parameters(DEVICE, math.nan), "frequency"),
    (lambda: noise_parameters(DEVICE, cbe=-1e-15), "cbe"),
    (lambda: noise_parameters("Q1"), "device"),
    (lambda: NoiseParameters(1.2, 50.0, 0.0, 5.0).factor(0.0), "source"),
    (lambda: NoiseParameters(1.2, 50.0, 0.0, 5.0).factor(-50 + 10j), "source"),
])
def test_stage_and_parameters_refuse_garbled_inputs(build, words):
    with pytest.raises(ValueError, match=words):
        build()


def test_source_just_inside_a_positive_real_part_is_taken():
    assert NoiseParameters(1.2, 50.0, 0.0, 5.0).factor(1e-9 + 50j) > 1.2


# npn13G2 reader

READ_POINTS = [(10, 1, 0.03), (10, 1, 0.3), (4, 4, 3.0), (4, 1, 0.75), (1, 1, 2.9)]


@pytest.fixture(scope="module")
def read():
    return dict(zip(READ_POINTS, smallsignal.small_signals(READ_POINTS, "tt")))


def test_gm_is_ic_over_the_thermal_voltage_at_low_current(read):
    point = read[(10, 1, 0.03)]
    thermal_voltage = BOLTZMANN * point.temperature_k / CHARGE

    # The card's emission coefficient of 1.018 alone keeps gm 1.8 percent under Ic / VT.
    assert point.gm == pytest.approx(point.ic / thermal_voltage, rel=0.04)


def test_base_voltage_rises_by_a_decade_of_current_as_the_card_says(read):
    low, high = read[(10, 1, 0.03)], read[(10, 1, 0.3)]
    thermal_voltage = BOLTZMANN * high.temperature_k / CHARGE
    # nf VT ln 10, and the emitter drop of the added current
    hand = 1.018 * thermal_voltage * math.log(10) + (high.ic - low.ic) * high.re

    assert high.vbe - low.vbe == pytest.approx(hand, rel=0.03)


def test_array_values_scale_with_the_unit_count(read):
    array, unit = read[(4, 4, 3.0)], read[(4, 1, 0.75)]

    assert array.gm == pytest.approx(4 * unit.gm, rel=1e-12)
    assert array.rb == pytest.approx(unit.rb / 4, rel=1e-12)
    assert array.cpi == pytest.approx(4 * unit.cpi, rel=1e-12)
    assert (array.beta, array.ft_hz, array.vbe) == (unit.beta, unit.ft_hz, unit.vbe)


def test_base_resistance_lies_between_the_cards_rbx_and_rbx_plus_rbi(read):
    point = read[(10, 1, 0.03)]
    # rbx of 6.93 ohm and rbi of 22 ohm at Nx = 4, scaled by (4 / Nx) ** 0.95 in the card
    scale = (4 / 10) ** 0.95

    assert 6.93 * scale < point.rb < (6.93 + 22.0) * scale


def test_ft_from_the_current_gain_agrees_with_the_hybrid_pi(read):
    point = read[(4, 4, 3.0)]
    hybrid = point.gm / (2 * math.pi * (point.cpi + point.cmu))

    # The current gain also carries the delay of re and the collector resistance charging cmu, which
    # the hybrid-pi leaves out, so fT lies under the hybrid-pi's figure, by 13.5 percent here.
    assert 0.85 * hybrid < point.ft_hz < hybrid


def test_device_temperature_rises_by_the_cards_thermal_resistance_times_the_power(read):
    point = read[(1, 1, 2.9)]
    # rth of 3.26e3 K/W at Nx = 4, scaled by (4 / Nx) ** 0.9 in the card
    rise = 3.26e3 * 4 ** 0.9 * (point.ic * point.vce + point.ib * point.vbe)

    assert point.temperature_k - (27 + 273.15) == pytest.approx(rise, rel=1e-3)


def test_reader_takes_the_cards_largest_current_per_emitter(read):
    point = read[(1, 1, 2.9)]

    assert point.ic == pytest.approx(2.9e-3) and point.gm > 0


def printed_log(points):
    """A log as ngspice prints it for the points, with plausible values."""
    lines = []
    for index in range(len(points)):
        lines += [f"{expression.format(i=index)} = 1.000000e-03" for expression in smallsignal.DEVICE_VALUES.values()]
        lines.append(f"{smallsignal.AC_CURRENT.format(i=index)} = -1.000000e+00,5.000000e+01")
    lines += [f"{expression.format(i=0)} = 2.000000e+00" for expression in smallsignal.MODEL_VALUES.values()]
    return "\n".join(lines) + "\n"


def test_parse_reads_a_clean_log():
    values = smallsignal.parse(printed_log([(10, 3e-4)]), [(10, 3e-4)])

    assert values[0]["gm"] == 1e-3 and values[0]["collector_ac"] == complex(-1, 50)


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("@q.x0.qnpn13g2[gm] = 1.000000e-03\n", ""),
    lambda log: log + "@q.x0.qnpn13g2[gm] = 1.000000e-03\n",
    lambda log: log.replace("@q.x0.qnpn13g2[gm] = 1.000000e-03", "@q.x0.qnpn13g2[gm] = nan"),
    lambda log: log.replace("@q.x0.qnpn13g2[gm] = 1.000000e-03", "@q.x0.qnpn13g2[gm] = 1.0e-03x"),
    lambda log: log.replace("@q.x0.qnpn13g2[gm] = 1.000000e-03", "@q.x0.qnpn13g2[gm] = 1e-03,2e-03"),
    lambda log: log.replace("i(vce0) = -1.000000e+00,5.000000e+01", "i(vce0) = -1.000000e+00"),
])
def test_parse_refuses_a_garbled_log(garble):
    with pytest.raises(ValueError):
        smallsignal.parse(garble(printed_log([(10, 3e-4)])), [(10, 3e-4)])


def test_device_values_take_the_temperature_with_the_self_heating_rise():
    log = printed_log([(10, 1e-3)]).replace("v(x0.t) = 1.000000e-03", "v(x0.t) = 1.250000e+01")
    values = smallsignal._device_values("slow_hot", 10, 1e-3, 0.9, smallsignal.parse(log, [(10, 1e-3)])[0])
    temperature = 125 + 273.15 + 12.5

    assert values["temperature_k"] == pytest.approx(temperature, rel=1e-12)
    # re of 2 ohm at a tnom of 2 C, with an xre of 2
    assert values["re"] == pytest.approx(2 * (temperature / (2 + 273.15)) ** 2, rel=1e-12)


def device_values_with_collector_ac(text):
    log = printed_log([(10, 1e-3)])
    assert log.count("-1.000000e+00,5.000000e+01") == 1
    log = log.replace("-1.000000e+00,5.000000e+01", text)
    return smallsignal._device_values("tt", 10, 1e-3, 0.9, smallsignal.parse(log, [(10, 1e-3)])[0])


@pytest.mark.parametrize("collector_ac", ["-5.000000e+01,0.000000e+00", "-5.000000e+01,-1.000000e-09"])
def test_device_values_refuse_a_current_gain_that_does_not_lag(collector_ac):
    with pytest.raises(RuntimeError, match="does not lag"):
        device_values_with_collector_ac(collector_ac)


def test_device_values_take_a_current_gain_lagging_just_past_zero():
    # -1 / (-50 + 1e-9 j) has an imaginary part of 1e-9 / 2500.
    values = device_values_with_collector_ac("-5.000000e+01,1.000000e-09")

    assert values["ft_hz"] == pytest.approx(FREQUENCY_HZ * 2500 / 1e-9, rel=1e-9)


def test_parse_refuses_a_log_that_reports_a_failed_operating_point():
    log = printed_log([(10, 3e-4)]) + "Error: The operating point could not be simulated successfully.\n"

    with pytest.raises(RuntimeError, match="ngspice reported an error"):
        smallsignal.parse(log, [(10, 3e-4)])


def test_a_failed_run_raises():
    with pytest.raises(RuntimeError, match="ngspice exited"):
        smallsignal.run("broken deck\nX1 a b c d no_such_model\n.control\nop\n.endc\n.end\n")


def test_reader_gives_up_after_its_count_of_starts(monkeypatch):
    decks = []

    def failing(deck_text):
        decks.append(deck_text)
        raise RuntimeError("ngspice exited with 1")

    monkeypatch.setattr(smallsignal, "run", failing)
    with pytest.raises(RuntimeError, match=f"no operating point after {len(smallsignal.START_CHANGES_V)} starts"):
        smallsignal.small_signals([(3, 1, 0.123)], "fast_cold")
    assert len(decks) == len(smallsignal.START_CHANGES_V)
    assert sum(".nodeset" not in deck_text for deck_text in decks) == 1


@pytest.mark.parametrize("points, corner, vce, words", [
    ([(0, 1, 1.0)], "tt", 0.9, "nx: 0"),
    ([(11, 1, 1.0)], "tt", 0.9, "nx: 11"),
    ([(4.0, 1, 1.0)], "tt", 0.9, "nx: 4.0"),
    ([(4, 0, 1.0)], "tt", 0.9, "units: 0"),
    ([(4, True, 1.0)], "tt", 0.9, "units: True"),
    ([(4, 1, 0.0)], "tt", 0.9, "ic_ma: 0.0"),
    ([(4, 1, math.nan)], "tt", 0.9, "ic_ma: nan"),
    ([(4, 1, "1.0")], "tt", 0.9, "ic_ma: '1.0'"),
    ([(1, 1, 3.0)], "tt", 0.9, "at or past the model card's 3 mA"),
    ([(4, 1)], "tt", 0.9, "is not \\(nx, units, ic_ma\\)"),
    ([], "tt", 0.9, "no \\(nx, units, ic_ma\\)"),
    ([(4, 1, 1.0)], "typical", 0.9, "corner: 'typical'"),
    ([(4, 1, 1.0)], "tt", 1.61, "vce: 1.61 V"),
    ([(4, 1, 1.0)], "tt", 0.39, "vce: 0.39 V"),
])
def test_reader_refuses_garbled_points_before_running(points, corner, vce, words):
    with pytest.raises(ValueError, match=words):
        smallsignal.small_signals(points, corner, vce)
