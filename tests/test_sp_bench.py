"""The sp bench's 290 K correction on a matched pad, its off-tile models and its core, in plain ngspice."""

import math
import re
import shutil
from pathlib import Path

import pytest

from quadbias import catalogue
from quadbias.blocks import LnaCore
from quadbias.ngspice import figure, run

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/sp.sp"
CORRECTION_LABEL = "* noise figure referred to 290 K"

# A matched 50 ohm T pad of 3 dB, whose noise factor at its own temperature T is its loss
PAD_DB = 3.0
PAD_RATIO = 10 ** (PAD_DB / 20)
SERIES_OHM = 50 * (PAD_RATIO - 1) / (PAD_RATIO + 1)
SHUNT_OHM = 2 * 50 * PAD_RATIO / (PAD_RATIO ** 2 - 1)

# The same pad against a 290 K source, as design review R5 gives it
REFERRED = [(-40, 2.55), (27, 3.07), (125, 3.74)]

FREQUENCY_HZ = 1.575e9


def correction_lines() -> list:
    """The bench's own lines from its label to the next blank line."""
    lines = BENCH.read_text().splitlines()
    start = lines.index(CORRECTION_LABEL)
    end = lines.index("", start)
    return lines[start:end]


def run_deck(folder: Path, name: str, lines: list) -> str:
    return run(folder, name, "\n".join(lines) + "\n")


def pad_deck(temperature) -> list:
    deck = [
        "matched 3 dB pad between the sp ports",
        "Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50",
        "Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50",
        f"Rinput port1 middle {SERIES_OHM:.6f}",
        f"Rshunt middle 0 {SHUNT_OHM:.6f}",
        f"Routput middle port2 {SERIES_OHM:.6f}",
    ]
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


def test_offtile_models_have_the_architecture_values(tmp_path):
    """Impedance of each off-tile model at 1.575 GHz, from the committed generated include."""
    shutil.copyfile(ROOT / "benches/lna_design.inc", tmp_path / "lna_design.inc")
    shutil.copyfile(ROOT / "benches/offtile.inc", tmp_path / "offtile.inc")
    models = ["offtile_lg", "offtile_ls", "offtile_dc_block"]
    deck = ["off-tile models", ".include lna_design.inc", ".include offtile.inc"]
    for model in models:
        deck += [f"V{model} {model} 0 dc 0 ac 1", f"X{model} {model} 0 {model}"]
    deck += [f".ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}", ".control", "run"]
    for model in models:
        deck += [f"let {model}_real = real(-1 / i(V{model}))", f"let {model}_imag = imag(-1 / i(V{model}))",
                 f"print {model}_real {model}_imag"]
    log = run_deck(tmp_path, "offtile", deck + [".endc", ".end"])

    sizes = next(cell for cell in catalogue.schematics() if isinstance(cell, LnaCore)).sizes
    omega = 2 * math.pi * FREQUENCY_HZ
    assert figure(log, "offtile_lg_imag") == pytest.approx(omega * sizes.lg_nh * 1e-9, rel=1e-4)
    assert figure(log, "offtile_lg_real") == pytest.approx(omega * sizes.lg_nh * 1e-9 / 30, rel=1e-4)
    assert figure(log, "offtile_ls_imag") == pytest.approx(omega * sizes.ls_nh * 1e-9, rel=1e-4)
    assert figure(log, "offtile_ls_real") == pytest.approx(omega * sizes.ls_nh * 1e-9 / 20, rel=1e-4)
    assert figure(log, "offtile_dc_block_imag") == pytest.approx(-1 / (omega * 100e-12), rel=1e-4)
    assert figure(log, "offtile_dc_block_real") == pytest.approx(0.2, rel=1e-4)


def test_bench_instantiates_the_catalogue_core():
    [core] = [cell for cell in catalogue.schematics() if isinstance(cell, LnaCore)]
    instances = re.findall(r"^X\w+ .* (lna_core_\w+)$", BENCH.read_text(), re.MULTILINE)
    assert instances == [core.name]
