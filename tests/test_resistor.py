"""Validation, naming, netlist and pins of the ResistorString description."""

import re
from pathlib import Path

import pytest

from quadbias.primitives import ResistorString
from quadbias.views import cdl, spice

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("kind, rule", [("rppd", "Rppd.a"), ("rsil", "Rsil.a")])
def test_width_at_the_limit_passes_and_just_under_fails(kind, rule):
    assert ResistorString(kind, 0.5, 1.0, 2).width == 0.5
    with pytest.raises(ValueError, match=rf"width: 0\.495 um is under 0\.5 um \({rule}\)"):
        ResistorString(kind, 0.495, 1.0, 2)


@pytest.mark.parametrize("kind, rule", [("rppd", "Rppd.e"), ("rsil", "Rsil.f")])
def test_length_at_the_limit_passes_and_just_under_fails(kind, rule):
    assert ResistorString(kind, 1.0, 0.5, 2).length == 0.5
    with pytest.raises(ValueError, match=rf"length: 0\.495 um is under 0\.5 um \({rule}\)"):
        ResistorString(kind, 1.0, 0.495, 2)


@pytest.mark.parametrize("field, arguments", [("width", (1.0025, 1.0)), ("length", (1.0, 4.602))])
def test_off_grid_sizes_fail(field, arguments):
    with pytest.raises(ValueError, match=rf"{field}: .* um is off the 0\.005 um manufacturing grid"):
        ResistorString("rppd", *arguments, 2)


def test_text_in_a_length_fails():
    with pytest.raises(ValueError, match="length: '5u' is not a number"):
        ResistorString("rppd", 1.0, "5u", 2)


@pytest.mark.parametrize("segments", [0, -1, 2.0, True, None])
def test_segments_must_be_a_whole_number_of_at_least_one(segments):
    with pytest.raises(ValueError, match=rf"segments: {re.escape(repr(segments))} is not a whole number"):
        ResistorString("rppd", 1.0, 1.0, segments)


@pytest.mark.parametrize("dummies", [-1, 1.5, True, "1"])
def test_dummies_must_be_a_whole_number_of_zero_or_more(dummies):
    with pytest.raises(ValueError, match=rf"dummies: {re.escape(repr(dummies))} is not a whole number"):
        ResistorString("rppd", 1.0, 1.0, 2, dummies=dummies)


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="kind: 'rhigh' is not one of rppd, rsil"):
        ResistorString("rhigh", 1.0, 1.0, 2)


def test_unknown_connection_fails():
    with pytest.raises(ValueError, match="connection: 'mixed' is not one of series, parallel"):
        ResistorString("rppd", 1.0, 1.0, 2, "mixed")


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="kit: 'nokit'"):
        ResistorString("rppd", 1.0, 1.0, 2, kit="nokit")


def test_every_field_changes_the_name():
    base = ResistorString("rppd", 1.0, 4.6, 4)
    assert base.name == "rppd_w1_l4p6_series4_dummies1"
    others = [ResistorString("rsil", 1.0, 4.6, 4), ResistorString("rppd", 1.005, 4.6, 4),
              ResistorString("rppd", 1.0, 4.605, 4), ResistorString("rppd", 1.0, 4.6, 5),
              ResistorString("rppd", 1.0, 4.6, 4, "parallel"), ResistorString("rppd", 1.0, 4.6, 4, dummies=2)]
    assert len({base.name} | {cell.name for cell in others}) == 7


def test_lengths_are_held_to_the_whole_nm():
    assert ResistorString("rppd", 0.1 * 6.2, 0.1 * 46, 2) == ResistorString("rppd", 0.62, 4.6, 2)


def test_series_segments_chain_from_a_to_b():
    devices = [device for device in ResistorString("rppd", 1.0, 4.6, 4).devices() if "dummy" not in device.name]
    nets = ["a"] + [device.terminals[1] for device in devices]
    assert [device.terminals[0] for device in devices] == nets[:-1]
    assert nets[-1] == "b" and len(set(nets)) == 5
    assert all(device.terminals[2] == "sub" for device in devices)


def test_parallel_segments_all_join_a_and_b():
    devices = ResistorString("rsil", 1.0, 10.0, 3, "parallel", dummies=0).devices()
    assert [device.terminals for device in devices] == [("a", "b", "sub")] * 3


@pytest.mark.parametrize("dummies", [1, 2, 3])
def test_dummies_are_shorted_to_the_rail_at_both_ends(dummies):
    cell = ResistorString("rppd", 1.0, 1.0, 2, dummies=dummies)
    shorted = [device for device in cell.devices() if device.terminals == ("rail", "rail", "sub")]
    assert len(shorted) == 2 * dummies and len(cell.devices()) == 2 + 2 * dummies


def test_every_segment_is_one_kit_device_of_the_drawn_size():
    for device in ResistorString("rsil", 0.755, 1.005, 3, dummies=2).devices():
        assert device.model == "rsil"
        assert device.parameters == (("w", "0.755u"), ("l", "1.005u"))


def test_without_dummies_there_is_no_rail():
    cell = ResistorString("rppd", 1.0, 1.0, 2, dummies=0)
    assert cell.ports == ("a", "b", "sub")
    assert "rail" not in {pin.port for pin in cell.pins()}


@pytest.mark.parametrize("cell", [ResistorString("rppd", 1.0, 4.6, 4), ResistorString("rsil", 0.5, 0.5, 1),
                                  ResistorString("rppd", 0.5, 2.005, 3, "parallel", dummies=2),
                                  ResistorString("rsil", 0.845, 3.335, 2, "parallel", dummies=0)])
def test_every_port_has_one_pin(cell):
    assert sorted(pin.port for pin in cell.pins()) == sorted(cell.ports)


@pytest.mark.parametrize("segments, end", [(1, 1), (2, 0), (3, 1), (4, 0)])
def test_series_end_b_lies_at_the_far_end_of_the_last_segment(segments, end):
    cell = ResistorString("rppd", 1.0, 2.0, segments)
    pins = {pin.port: pin.box for pin in cell.pins()}
    last = cell.dummies + segments - 1
    assert pins["a"] == cell.head_metal(cell.dummies, 0)
    assert pins["b"] == cell.head_metal(last, end)


@pytest.mark.parametrize("writer, suffix", [(spice, "spice"), (cdl, "cdl")])
def test_netlist_of_a_series_string_equals_the_expected_one(writer, suffix):
    cell = ResistorString("rppd", 1.0, 4.6, 4)
    expected = (CASES / f"{cell.name}.{suffix}").read_text()
    lines = [line for line in writer.text(cell, "test").splitlines() if line and not line.startswith("*")]
    assert lines == [line for line in expected.splitlines() if line and not line.startswith("*")]


@pytest.mark.parametrize("writer", [spice, cdl])
def test_netlists_name_no_multiplier(writer):
    assert not re.search(r"\bm=", writer.text(ResistorString("rppd", 4.0, 7.5, 2, "parallel"), "test"))
