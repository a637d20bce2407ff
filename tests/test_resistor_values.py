"""Hand resistance of every catalogue resistor string against ngspice on its extracted netlist."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from quadbias import catalogue
from quadbias.ngspice import figure, kit, run
from quadbias.primitives.resistor import ResistorString
from quadbias.views import gds

ROOT = Path(__file__).parents[1]
CONFIG = "signoff/gps_lna.toml"
STRINGS = [cell for cell in catalogue.cells() if isinstance(cell, ResistorString)]

# Sheet resistance in ohm per square at the typical corner, from the kit's ngspice
# resistor corner library (rsh_rppd and rsh_rsil of its typical section).
SHEET_OHM = {"rppd": 260.0, "rsil": 7.0}

# Resistance of one end in ohm um, to be divided by the drawn width, is rzspec in the
# kit's ngspice rppd and rsil subcircuits.
END_OHM_UM = {"rppd": 35.0, "rsil": 4.5}

# Width in um that the model adds to the drawn width. The kit's rppd subcircuit
# passes weff = w + 6 nm and its r3_cmc model card adds xw = 6 nm more. The rsil
# subcircuit and model card add 10 nm each.
WIDENING_UM = {"rppd": 0.012, "rsil": 0.020}

# Volts across each string, small enough that the model's voltage dependence stays negligible
DRIVE_V = 0.1


def hand_resistance(string: ResistorString) -> float:
    squares = string.length / (string.width + WIDENING_UM[string.kind])
    segment = squares * SHEET_OHM[string.kind] + 2 * END_OHM_UM[string.kind] / string.width
    if string.connection == "series":
        return segment * string.segments
    return segment / string.segments


def subcircuit_ports(netlist: str, name: str) -> list:
    found = re.search(rf"^\.subckt {re.escape(name)} ([^\n]+)$", netlist, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ValueError(f"{name}: the extracted netlist holds no subcircuit of that name")
    return found[1].split()


def extract(strings: list) -> dict:
    """Each string's netlist as sign-off extracts it, from layouts drawn afresh where the configuration reads them."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    library = tomllib.loads((ROOT / CONFIG).read_text())["library"]
    for string in strings:
        assert string.name in library["cells"], f"{string.name} is not listed in {CONFIG}"
        gds.write(string, ROOT / library["layout"].format(cell=string.name))

    names = [string.name for string in strings]
    result = subprocess.run([signoff, "extract", CONFIG, *names], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    netlists = {name: ROOT / "build/extracted" / f"{name}.spice" for name in names}
    assert all(netlist.is_file() for netlist in netlists.values()), result.stdout
    return {name: netlist.read_text() for name, netlist in netlists.items()}


def simulate(folder: Path, netlists: dict) -> str:
    # one source per string, driving a against b, with rail and sub at ground
    deck = ["resistor strings at their operating point",
            f".lib {kit()}/libs.tech/ngspice/models/cornerRES.lib res_typ",
            ".temp 27"]
    control = [".control", "op"]
    for index, (name, netlist) in enumerate(netlists.items()):
        (folder / f"{name}.spice").write_text(netlist)
        nets = [f"drive{index}" if port == "a" else "0" for port in subcircuit_ports(netlist, name)]
        deck += [f".include {name}.spice",
                 f"vdrive{index} drive{index} 0 dc {DRIVE_V}",
                 f"xstring{index} {' '.join(nets)} {name}"]
        control += [f"let r{index} = -{DRIVE_V} / i(vdrive{index})", f"print r{index}"]
    return run(folder, "strings", "\n".join(deck + control + [".endc", ".end"]) + "\n")


def test_catalogue_holds_an_rppd_and_an_rsil_string():
    assert {string.kind for string in STRINGS} == {"rppd", "rsil"}


def test_every_catalogue_string_matches_its_hand_value(tmp_path):
    assert STRINGS, "the catalogue holds no resistor string"
    log = simulate(tmp_path, extract(STRINGS))

    table = []
    for index, string in enumerate(STRINGS):
        simulated, hand = figure(log, f"r{index}"), hand_resistance(string)
        table.append((string.name, hand, simulated, simulated / hand - 1))
    report = "\n".join(f"{name}: hand {hand:.1f} ohm, ngspice {simulated:.1f} ohm, {100 * error:+.2f} %"
                       for name, hand, simulated, error in table)
    assert all(abs(error) <= 0.05 for *_, error in table), report


@pytest.mark.parametrize("string, ohms", [
    (ResistorString("rppd", 1.0, 10.0, 1), 260 * 10 / 1.012 + 70),
    (ResistorString("rppd", 1.0, 10.0, 4, "parallel"), (260 * 10 / 1.012 + 70) / 4),
    (ResistorString("rsil", 0.5, 0.5, 3), 3 * (7 * 0.5 / 0.52 + 18)),
])
def test_hand_value_counts_squares_ends_and_segments(string, ohms):
    assert hand_resistance(string) == pytest.approx(ohms, rel=1e-12)


@pytest.mark.parametrize("log", [
    "r0 = 5.0e3x\n",
    "r0 = nan\n",
    "r0 =\n",
    "r1 = 5000\n",
    "r0 = 5000\nr0 = 5000\n",
])
def test_figure_refuses_a_garbled_or_missing_line(log):
    with pytest.raises(ValueError):
        figure(log, "r0")
