"""Capacitance of each catalogue MIM by hand against ngspice on its extracted netlist."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from quadbias import catalogue
from quadbias.ngspice import figure, kit, run
from quadbias.primitives import MimCap
from quadbias.views import gds

ROOT = Path(__file__).parents[1]
CONFIG = "signoff/gps_lna.toml"
FREQUENCY_HZ = 1e6

# The kit's ngspice cap_cmim subcircuit hands w and l to its cmim_core capacitor divided by its scale
# factor sf of 1e-6, so the core's coefficients act per um2 and per um of plate.
# area term, CJ of the cmim_core card, which the typical capacitor corner (cap_typ) sets to 1.5e-15 as cap_carea
AREA_FF_PER_UM2 = 1.5
# perimeter term, CJSW of the cmim_core card, 40e-18
PERIMETER_FF_PER_UM = 0.04


def hand_ff(cell: MimCap) -> float:
    unit = AREA_FF_PER_UM2 * cell.width * cell.length + PERIMETER_FF_PER_UM * 2 * (cell.width + cell.length)
    return cell.units * unit


def mims(cells) -> list:
    return [cell for cell in cells if isinstance(cell, MimCap)]


def extract(cell) -> Path:
    """The cell's netlist as sign-off extracts it, from a layout drawn afresh where the configuration reads it."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    library = tomllib.loads((ROOT / CONFIG).read_text())["library"]
    assert cell.name in library["cells"], f"{cell.name} is not listed in {CONFIG}"
    gds.write(cell, ROOT / library["layout"].format(cell=cell.name))

    result = subprocess.run([signoff, "extract", CONFIG, cell.name], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    netlist = ROOT / "build/extracted" / f"{cell.name}.spice"
    assert netlist.is_file(), result.stdout
    return netlist


def simulate(cell, netlist, folder):
    """Capacitance in fF into each port with the other port and the substrate grounded."""
    # one instance driven at its top plate, the other at its bottom plate
    deck = [
        f"* {cell.name} capacitance",
        f".lib {kit()}/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
        f".include {netlist}",
        f"Xfrom_top top 0 {cell.name}",
        "Vtop top 0 dc 0 ac 1",
        f"Xfrom_bottom 0 bottom {cell.name}",
        "Vbottom bottom 0 dc 0 ac 1",
        ".temp 27",
        f".ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        ".control",
        "run",
        f"let c_top_ff = -imag(i(vtop)) / (2 * pi * {FREQUENCY_HZ:g}) * 1e15",
        f"let c_bottom_ff = -imag(i(vbottom)) / (2 * pi * {FREQUENCY_HZ:g}) * 1e15",
        "print c_top_ff",
        "print c_bottom_ff",
        ".endc",
        ".end",
    ]
    log = run(folder, "mim", "\n".join(deck) + "\n")
    return figure(log, "c_top_ff"), figure(log, "c_bottom_ff")


def test_the_catalogue_holds_mim_cells():
    assert mims(catalogue.examples()), "the catalogue's examples hold no MimCap"
    assert mims(catalogue.size_sweep()), "the catalogue's size sweep holds no MimCap"


@pytest.mark.parametrize("cell", mims(catalogue.examples()), ids=lambda cell: cell.name)
def test_extracted_capacitance_equals_the_hand_value(cell, tmp_path):
    top, bottom = simulate(cell, extract(cell), tmp_path)

    assert top == pytest.approx(hand_ff(cell), rel=0.05)

    # Metal5 lies nearer the substrate than the top plate and its sheet, so the bottom port sees more.
    assert bottom > top


@pytest.mark.parametrize("cell", mims(catalogue.size_sweep()), ids=lambda cell: cell.name)
def test_sweep_capacitance_lies_a_little_over_the_hand_value(cell, tmp_path):
    top, bottom = simulate(cell, extract(cell), tmp_path)

    # Wiring adds up to a fifth at the smallest plates, where TM1.a widens the TopMetal1 sheet beyond the MIM.
    assert hand_ff(cell) < top < 1.25 * hand_ff(cell)
    assert bottom > top


@pytest.mark.parametrize("cell, hand", [(MimCap(20.0, 20.0), 603.2), (MimCap(28.8, 28.8, 4, 2), 4995.072),
                                        (MimCap(1.14, 1.145), 1.95795 + 0.1828)])
def test_hand_value_counts_area_perimeter_and_units(cell, hand):
    assert hand_ff(cell) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("log", [
    "c_top_ff = 603.2x\n",
    "c_top_ff = nan\n",
    "c_top_ff =\n",
    "c_bottom_ff = 603.2\n",
    "c_top_ff = 603.2\nc_top_ff = 603.2\n",
])
def test_figure_refuses_a_garbled_or_missing_line(log):
    with pytest.raises(ValueError):
        figure(log, "c_top_ff")
