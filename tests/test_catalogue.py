"""The sign-off configuration lists exactly the catalogue cells."""

import tomllib
from pathlib import Path

from quadbias import catalogue
from quadbias.blocks import HbtArray, Mirror, Pair, RingedMos
from quadbias.checks import matching
from quadbias.primitives import GuardRing, ResistorString

ROOT = Path(__file__).parents[1]


def test_signoff_lists_every_catalogue_cell():
    config = tomllib.loads((ROOT / "signoff/gps_lna.toml").read_text())
    listed = config["library"]["cells"]
    listed += [entry["name"] for entry in config.get("cell", []) if entry["name"] not in listed]
    assert listed == [cell.name for cell in catalogue.cells() + catalogue.schematics()]


def test_catalogue_names_are_unique():
    names = [cell.name for cell in catalogue.cells()]
    assert len(names) == len(set(names))


def test_every_ringed_cell_has_its_constraints():
    kinds = (RingedMos, GuardRing, Pair, Mirror, HbtArray, ResistorString)
    ringed = {cell.name for cell in catalogue.cells() if isinstance(cell, kinds)}
    files = {path.stem for path in (ROOT / "constraints").glob("*.toml")}
    assert ringed == files


def test_every_cell_with_dummies_states_its_count():
    entry_kinds = {Pair: "pairs", Mirror: "mirrors", HbtArray: "arrays", ResistorString: "strings"}
    for cell in catalogue.cells():
        kind = entry_kinds.get(type(cell))
        if kind is None:
            continue
        constraints = matching.load_constraints(ROOT / "constraints" / f"{cell.name}.toml")
        entries = getattr(constraints, kind)
        assert entries, f"{cell.name} has no [[{kind[:-1]}]] entry"
        assert [entry.dummies for entry in entries] == [cell.dummies] * len(entries), cell.name
