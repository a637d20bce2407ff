"""The sp bench's 290 K correction and stability factor on small networks, its off-tile models and its core."""

import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

from quadbias import catalogue
from quadbias.analysis.bipolar import Package
from quadbias.blocks import LnaCore
from quadbias.ngspice import figure, run

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/sp.sp"
CORRECTION_LABEL = "* noise figure referred to 290 K"
STABILITY_LABEL = "* Edwards-Sinsky factor over the specification's band and up to 60 GHz"

# A matched 50 ohm T pad of 3 dB, whose noise factor at its own temperature T is its loss
PAD_DB = 3.0
PAD_RATIO = 10 ** (PAD_DB / 20)
SERIES_OHM = 50 * (PAD_RATIO - 1) / (PAD_RATIO + 1)
SHUNT_OHM = 2 * 50 * PAD_RATIO / (PAD_RATIO ** 2 - 1)

# The same pad against a 290 K source, as design review R5 gives it
REFERRED = [(-40, 2.55), (27, 3.07), (125, 3.74)]

FREQUENCY_HZ = 1.575e9


def labelled_lines(bench: Path, label: str, end: str = "") -> list:
    """A bench's own lines from its label up to the next line `end`."""
    lines = bench.read_text().splitlines()
    start = lines.index(label)
    return lines[start:lines.index(end, start)]


def correction_lines() -> list:
    return labelled_lines(BENCH, CORRECTION_LABEL)


def run_deck(folder: Path, name: str, lines: list) -> str:
    return run(folder, name, "\n".join(lines) + "\n")


PORTS = ["Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50", "Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50"]
PAD = [
    f"Rinput port1 middle {SERIES_OHM:.6f}",
    f"Rshunt middle 0 {SHUNT_OHM:.6f}",
    f"Routput middle port2 {SERIES_OHM:.6f}",
]


def pad_deck(temperature) -> list:
    deck = ["matched 3 dB pad between the sp ports"] + PORTS + PAD
    if temperature is not None:
        deck.append(f".temp {temperature}")
    deck += [".control", f"sp lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g} 1",
             "let raw_nf_db = real(NF)", "print raw_nf_db"]
    return deck + correction_lines() + [".endc", ".end"]


def hand_referred_db(temperature: float) -> float:
    loss = 10 ** (PAD_DB / 10)
    return 10 * math.log10(1 + (loss - 1) * (temperature + 273.15) / 290)


@pytest.mark.parametrize("temperature, referred_db", REFERRED)
def test_pad_reads_its_loss_at_its_own_temperature_and_more_against_290_kelvin(tmp_path, temperature, referred_db):
    log = run_deck(tmp_path, "pad", pad_deck(temperature))

    # the premise of R5: ngspice's own figure is the loss at every temperature
    assert figure(log, "raw_nf_db") == pytest.approx(PAD_DB, abs=0.005)
    assert figure(log, "nf_db") == pytest.approx(referred_db, abs=0.01)
    assert figure(log, "nf_db") == pytest.approx(hand_referred_db(temperature), abs=0.002)


def test_run_without_temperature_prints_no_noise_figure(tmp_path):
    log = run_deck(tmp_path, "pad", pad_deck(None))
    with pytest.raises(ValueError):
        figure(log, "nf_db")


@pytest.mark.parametrize("log", [
    "nf_db = 1.2x\n",
    "nf_db = nan\n",
    "nf_db =\n",
    "s21_db = 18.5\n",
    "nf_db = 1.0\nnf_db = 1.0\n",
])
def test_figure_refuses_a_garbled_or_missing_line(log):
    with pytest.raises(ValueError):
        figure(log, "nf_db")


# The Edwards-Sinsky factor

# A two-port with S11 = S12 = 0 has mu = 1 / |S22|. Its port 2 sees 100 ohm and a series
# resonator at each dip, of 200 kohm reactance at its resonance, whose negative resistance brings
# mu there to the stated value. The dips sit on points of the bench's sweep, which runs in 10 MHz
# steps, and are so narrow that mu at the next points stays above 1.
LOAD_OHM = 100
DIP_REACTANCE_OHM = 200e3

# dips as {GHz: mu there}, and the frequency in GHz of the least mu in each window
DIPS = [
    ({1: 0.98, 10: 1.02}, 1, 1),
    ({1: 1.02, 10: 0.98}, 1, 10),
    ({1: 0.97, 3: 0.99}, 1, 1),
    ({1: 0.99, 3: 0.97}, 3, 3),
    ({1: 1.02, 10: 0.97, 30: 0.99}, 1, 10),
    ({1: 1.02, 10: 0.99, 30: 0.97}, 1, 30),
    ({0.1: 0.98}, 0.1, 0.1),
    ({6: 0.98}, 6, 6),
    ({6.01: 0.98}, 6, 6.01),
    ({1: 1.02, 60: 0.98}, 1, 60),
]
DIP_NAMES = ["least_at_1_ghz_under_10_ghz", "least_at_10_ghz_under_1_ghz", "least_at_1_ghz_under_3_ghz",
             "least_at_3_ghz_under_1_ghz", "least_at_10_ghz_under_30_ghz", "least_at_30_ghz_under_10_ghz",
             "least_at_the_first_point", "least_at_6_ghz", "least_just_over_6_ghz", "least_at_the_last_point"]

# an unmatched non-reciprocal two-port, on which every term of mu counts
# Its mu falls all the way from 0.1 to 60 GHz, so each window's least lies at the window's top.
UNEVEN = [
    "Rinput port1 input 30",
    "Linput input middle 3n",
    "Rshunt middle 0 200",
    "Cshunt middle 0 1p",
    "Routput middle port2 10",
    "Gforward port2 0 middle 0 20m",
]


def stability_deck(network: list, extra: list = (), ports: list = PORTS) -> list:
    deck = ["two-port between the sp ports"] + ports + network + [".control"]
    return deck + labelled_lines(BENCH, STABILITY_LABEL, ".endc") + list(extra) + [".endc", ".end"]


def dip(gigahertz: float, mu: float) -> tuple:
    omega = 2 * math.pi * gigahertz * 1e9
    conductance = (mu - 1) / (50 * (mu + 1)) - 1 / LOAD_OHM
    return 1 / conductance, DIP_REACTANCE_OHM / omega, 1 / (omega * DIP_REACTANCE_OHM)


def dipped_network(dips: dict) -> list:
    network = ["Rsource port1 0 50", "Gforward port2 0 port1 0 0.1", f"Rload port2 0 {LOAD_OHM}"]
    for number, (gigahertz, mu) in enumerate(dips.items()):
        resistance, inductance, capacitance = dip(gigahertz, mu)
        network += [f"Rdip{number} port2 dip{number}_r {resistance:.12g}",
                    f"Ldip{number} dip{number}_r dip{number}_l {inductance:.12g}",
                    f"Cdip{number} dip{number}_l 0 {capacitance:.12g}"]
    return network


def dipped_mu(gigahertz: float, dips: dict) -> float:
    omega = 2 * math.pi * gigahertz * 1e9
    admittance = 1 / LOAD_OHM
    for dip_gigahertz, mu in dips.items():
        resistance, inductance, capacitance = dip(dip_gigahertz, mu)
        admittance += 1 / (resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance))
    return abs((1 + 50 * admittance) / (1 - 50 * admittance))


@pytest.mark.parametrize("dips, band_gigahertz, wide_gigahertz", DIPS, ids=DIP_NAMES)
def test_each_window_reads_its_own_least_mu(tmp_path, dips, band_gigahertz, wide_gigahertz):
    log = run_deck(tmp_path, "dips", stability_deck(dipped_network(dips)))

    assert figure(log, "mu_min") == pytest.approx(dipped_mu(band_gigahertz, dips), rel=1e-4)
    assert figure(log, "mu_wide_min") == pytest.approx(dipped_mu(wide_gigahertz, dips), rel=1e-4)


def test_matched_pad_reads_the_inverse_of_its_power_gain(tmp_path):
    log = run_deck(tmp_path, "pad", stability_deck(PAD))

    for name in ("mu_min", "mu_wide_min"):
        assert figure(log, name) == pytest.approx(10 ** (PAD_DB / 10), rel=1e-4)


@pytest.mark.parametrize("name, gigahertz", [("mu_min", 6), ("mu_wide_min", 60)])
def test_bench_mu_agrees_with_mu_from_its_printed_s_parameters(tmp_path, name, gigahertz):
    pairs = [(row, column) for row in (1, 2) for column in (1, 2)]

    # S-parameters at the window's top from a spot sweep after the bench's own
    frequency = gigahertz * 1e9
    extra = [f"sp lin 1 {frequency:g} {frequency:g} 0"]
    for row, column in pairs:
        extra += [f"let s{row}{column}_real = real(S_{row}_{column})",
                  f"let s{row}{column}_imag = imag(S_{row}_{column})",
                  f"print s{row}{column}_real s{row}{column}_imag"]
    log = run_deck(tmp_path, "uneven", stability_deck(UNEVEN, extra))

    s = {pair: complex(figure(log, "s{}{}_real".format(*pair)), figure(log, "s{}{}_imag".format(*pair)))
         for pair in pairs}
    delta = s[1, 1] * s[2, 2] - s[1, 2] * s[2, 1]
    mu = (1 - abs(s[1, 1]) ** 2) / (abs(s[2, 2] - s[1, 1].conjugate() * delta) + abs(s[1, 2] * s[2, 1]))
    assert figure(log, name) == pytest.approx(mu, rel=1e-5)


def test_run_with_one_port_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(tmp_path, "one_port", stability_deck(PAD + ["Rtermination port2 0 50"], ports=PORTS[:1]))


# Ls's three bond wires, with lengths in cm as Grover's formulas take them
LS_WIRE_CM = 0.065
LS_WIRE_RADIUS_CM = 0.00125
LS_WIRE_PITCH_CM = 0.01

# each off-tile model driven on its own instance
OFFTILE = [
    "Vsource source 0 dc 0 ac 1",
    "Vheld rf_in 0 dc 0",
    "Xinput source rf_in emit 0 offtile_input",
    "Vbundle bundle 0 dc 0 ac 1",
    "Xbundle bundle_source 0 bundle 0 offtile_input",
    "Rbundle_source bundle_source 0 1g",
    "Voutput rf_out 0 dc 0 ac 1",
    "Vload load 0 dc 0",
    "Xoutput rf_out load 0 offtile_output",
    "Vsupply supply 0 dc 0 ac 1",
    "Vvdd vdd 0 dc 0",
    "Xrails supply vdd 0 offtile_rails",
]
# the input path's current, impedances, and the open emit pad's voltage over that current
OFFTILE_FIGURES = {
    "input_current": "-i(Vsource)",
    "block": "(v(source) - v(xinput.chip)) / input_current",
    "chip": "(v(xinput.chip) - v(xinput.wire)) / input_current",
    "input_wire": "v(xinput.wire) / input_current",
    "coupling": "v(emit) / input_current",
    "bundle": "-1 / i(Vbundle)",
    "output_wire": "1 / i(Vload)",
    "supply": "-1 / i(Vsupply)",
}
RETURNS = [
    "Vinput_pad input_pad 0 dc 0 ac 1",
    "Vinput_return input_return 0 dc 0",
    "Xinput_pad 0 input_pad input_pad_emit input_return offtile_input",
    "Voutput_pad output_pad 0 dc 0 ac 1",
    "Voutput_return output_return 0 dc 0",
    "Xoutput_pad output_pad 0 output_return offtile_output",
    "Vground ground 0 dc 0 ac 1",
    "Xground ground_supply 0 ground offtile_rails",
    "Vground_supply ground_supply 0 dc 0",
]
# the pads' admittances and the ground wire's
RETURN_FIGURES = {
    "input_pad": "i(Vinput_return)",
    "output_pad": "i(Voutput_return)",
    "ground": "-i(Vground)",
}


def offtile_figures(folder: Path, models: list, figures: dict) -> dict:
    """Complex figures of off-tile models at 1.575 GHz, from the committed includes."""
    shutil.copyfile(ROOT / "benches/lna_design.inc", folder / "lna_design.inc")
    shutil.copyfile(ROOT / "benches/offtile.inc", folder / "offtile.inc")
    deck = ["off-tile models", ".include lna_design.inc", ".include offtile.inc"] + models
    deck += [f".ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}", ".control", "run"]
    for name, expression in figures.items():
        deck += [f"let {name} = {expression}", f"let {name}_real = real({name})", f"let {name}_imag = imag({name})",
                 f"print {name}_real {name}_imag"]
    log = run_deck(folder, "offtile", deck + [".endc", ".end"])
    return {name: complex(figure(log, f"{name}_real"), figure(log, f"{name}_imag")) for name in figures}


def bond_wire(inductance: float, quality: float) -> complex:
    omega = 2 * math.pi * FREQUENCY_HZ
    return omega * inductance / quality + 1j * omega * inductance


def grover_self_nh(length: float, radius: float) -> float:
    return 2 * length * (math.log(2 * length / radius) - 0.75)


def grover_mutual_nh(length: float, distance: float) -> float:
    ratio = length / distance
    return 2 * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def ls_wires_nh(length: float = LS_WIRE_CM) -> numpy.ndarray:
    """Inductance matrix of the three Ls wires side by side."""
    own = grover_self_nh(length, LS_WIRE_RADIUS_CM)
    neighbour = grover_mutual_nh(length, LS_WIRE_PITCH_CM)
    far = grover_mutual_nh(length, 2 * LS_WIRE_PITCH_CM)
    return numpy.array([[own, neighbour, far], [neighbour, own, neighbour], [far, neighbour, own]])


def skin_ohm(length: float) -> float:
    """25 um gold at 1.575 GHz, with its current in one skin depth, for a length in cm."""
    depth = math.sqrt(2.44e-8 / (math.pi * FREQUENCY_HZ * 4e-7 * math.pi))
    return 2.44e-8 * length * 1e-2 / (math.pi * 2 * LS_WIRE_RADIUS_CM * 1e-2 * depth)


def in_parallel(matrix: numpy.ndarray) -> complex:
    return 1 / numpy.linalg.inv(matrix).sum()


def test_ls_wires_give_the_stated_inductance_by_grover():
    wires = ls_wires_nh()

    assert (wires[0, 0], wires[0, 1], wires[0, 2]) == pytest.approx((0.506, 0.223, 0.150), abs=5e-4)
    assert in_parallel(wires) == pytest.approx(0.2996, abs=5e-4)


def test_offtile_models_have_the_architecture_values(tmp_path):
    measured = offtile_figures(tmp_path, OFFTILE, OFFTILE_FIGURES)
    sizes = next(cell for cell in catalogue.schematics() if isinstance(cell, LnaCore)).sizes
    package = Package()
    omega = 2 * math.pi * FREQUENCY_HZ

    # Lg from the chip inductor and the rf_in wire
    assert (measured["chip"] + measured["input_wire"]).imag == pytest.approx(omega * sizes.lg_nh * 1e-9, rel=1e-4)
    assert measured["chip"] == pytest.approx(bond_wire((sizes.lg_nh - 1) * 1e-9, 30), rel=1e-4)
    assert measured["input_wire"] == pytest.approx(bond_wire(1e-9, package.signal_quality), rel=1e-4)
    assert measured["block"] == pytest.approx(0.2 - 1j / (omega * 100e-12), rel=1e-4)

    # Ls from Grover's wires of the chosen length, each with its skin-effect resistance
    length = sizes.ls_wire_mm / 10
    bundle = in_parallel(skin_ohm(length) * numpy.eye(3) + 1j * omega * ls_wires_nh(length) * 1e-9)
    assert measured["bundle"] == pytest.approx(bundle, rel=2e-4)
    assert measured["bundle"].imag / omega == pytest.approx(sizes.ls_nh * 1e-9, rel=1e-4)

    # A current from the source towards the rf_in pad lowers the open emit pad, as the coupling subtracts.
    assert measured["coupling"] == pytest.approx(-1j * omega * 0.02e-9, rel=1e-4)

    assert measured["output_wire"] == pytest.approx(bond_wire(1e-9, package.signal_quality), rel=1e-4)
    assert measured["supply"] == pytest.approx(bond_wire(1e-9, package.supply_quality), rel=1e-4)


def test_pads_and_ground_wire_return_through_the_tile_gnd(tmp_path):
    measured = offtile_figures(tmp_path, RETURNS, RETURN_FIGURES)
    omega = 2 * math.pi * FREQUENCY_HZ

    assert measured["input_pad"] == pytest.approx(1j * omega * 0.15e-12, rel=1e-4)
    assert measured["output_pad"] == pytest.approx(1j * omega * 0.15e-12, rel=1e-4)
    assert measured["ground"] == pytest.approx(1 / bond_wire(0.1e-9, Package().ground_quality), rel=1e-4)


def test_bench_instantiates_the_catalogue_core():
    [core] = [cell for cell in catalogue.schematics() if isinstance(cell, LnaCore)]
    instances = re.findall(r"^X\w+ .* (lna_core_\w+)$", BENCH.read_text(), re.MULTILINE)
    assert instances == [core.name]
