"""The benches' decks on any sizing of the core, their moved parameters, and one run at every corner."""

import math
import re
from dataclasses import replace

import pytest

from quadbias.analysis import benches
from quadbias.analysis.sizing import SIZED
from quadbias.blocks import LnaCore
from quadbias.ngspice import figure


@pytest.fixture(scope="module")
def stability():
    return benches.figures("sp", SIZED, ("mu_min", "mu_wide_min"))


# Corners

def test_corners_are_the_locked_three_with_their_temperatures():
    table = benches.corners()

    assert {name: corner["temp"] for name, corner in table.items()} == {"tt": 27, "slow_hot": 125, "fast_cold": -40}


@pytest.mark.parametrize("corner", ["slow_cold", "TT", "", None], ids=repr)
def test_unknown_corner_is_refused(tmp_path, corner):
    with pytest.raises(ValueError):
        benches.deck("sp", SIZED, corner, tmp_path)


# Deck

def test_slow_hot_deck_writes_its_files_and_names_its_corner(tmp_path):
    text = benches.deck("sp", SIZED, "slow_hot", tmp_path)

    for name in ("cells.spice", "lna_design.inc", "lna_bench.inc", "offtile.inc"):
        assert (tmp_path / name).is_file()
    for section in ("res_wcs", "cap_wcs", "hbt_wcs"):
        assert re.search(rf"^\.lib \S+ {section}$", text, re.MULTILINE)
    assert re.findall(r"^\.temp .*$", text, re.MULTILINE) == [".temp 125"]


def test_deck_instantiates_the_sized_core_once(tmp_path):
    text = benches.deck("sp", SIZED, "slow_hot", tmp_path)

    assert len(re.findall(rf"^Xcore .* {LnaCore(SIZED).name}$", text, re.MULTILINE)) == 1


# The committed sp.sp already names SIZED's core, so another sizing shows the name being set.
def test_deck_instantiates_another_core_in_place_of_the_committed_one(tmp_path):
    sizes = replace(SIZED, rl_ohm=300.0)
    text = benches.deck("sp", sizes, "tt", tmp_path)

    assert LnaCore(sizes).name != LnaCore(SIZED).name
    assert len(re.findall(rf"^Xcore .* {LnaCore(sizes).name}$", text, re.MULTILINE)) == 1
    assert LnaCore(SIZED).name not in text


# Moved parameters

def test_moved_ground_inductance_stands_in_the_written_include(tmp_path):
    benches.deck("sp", SIZED, "tt", tmp_path, {"ground_inductance": "0.2n"})

    written = (tmp_path / "offtile.inc").read_text()
    assert re.findall(r"^\.param ground_inductance = .*$", written, re.MULTILINE) == [
        ".param ground_inductance = 0.2n"]


def test_parameter_that_stands_nowhere_is_refused(tmp_path):
    with pytest.raises(ValueError):
        benches.deck("sp", SIZED, "tt", tmp_path, {"nokit_inductance": "1n"})


def test_parameter_that_stands_in_two_includes_is_refused():
    texts = {"first.inc": ".param x = 1\n", "second.inc": "* other\n.param x = 1\n"}

    with pytest.raises(ValueError):
        benches._moved(texts, {"x": "2"})


def test_parameter_that_stands_twice_in_one_include_is_refused():
    with pytest.raises(ValueError):
        benches._moved({"first.inc": ".param x = 1\n.param x = 1\n"}, {"x": "2"})


# Runs in ngspice

def test_band_stability_is_a_finite_figure_at_every_corner(stability):
    assert set(stability) == {"tt", "slow_hot", "fast_cold"}
    for corner, found in stability.items():
        assert math.isfinite(found["mu_min"]), corner


# The fixture's runs use the committed paddle ground, so the test first checks that it is 0.1 nH.
def test_moved_paddle_ground_changes_the_wide_stability_at_fast_cold(stability):
    committed = (benches.BENCHES / "offtile.inc").read_text()
    assert ".param ground_inductance = 0.1n" in committed.splitlines()

    moved = figure(benches.run("sp", SIZED, "fast_cold", {"ground_inductance": "0.5n"}), "mu_wide_min")

    assert math.isfinite(moved)
    assert moved != pytest.approx(stability["fast_cold"]["mu_wide_min"], rel=1e-3)
