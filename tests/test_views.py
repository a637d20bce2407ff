"""SPICE, CDL, GDS and LEF writers on catalogue cells and small test blocks."""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from quadbias import catalogue
from quadbias.blocks import RingedMos
from quadbias.cell import Cell, Instance
from quadbias.primitives import Mos
from quadbias.views import cdl, gds, lef, spice, walk

CASES = Path(__file__).parent / "cases"


def netlist_lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


@pytest.mark.parametrize("writer, suffix", [(spice, "spice"), (cdl, "cdl")])
def test_netlist_of_a_ringed_nmos_equals_the_expected_one(writer, suffix):
    cell = RingedMos(Mos("nmos", 1.0, 0.45, 4))
    expected = (CASES / f"{cell.name}.{suffix}").read_text()
    assert netlist_lines(writer.text(cell, "test")) == netlist_lines(expected)


@pytest.mark.parametrize("writer", [spice, cdl])
def test_netlists_name_no_multiplier(writer):
    for cell in (RingedMos(Mos("pmos", 5.0, 0.45, 4)), Mos("nmos", 1.0, 0.45, 4, 2, True)):
        assert not re.search(r"\bm=", writer.text(cell, "test"))


@dataclass(frozen=True)
class TwoDevices(Cell):
    """A test block of two devices side by side with their own ports."""

    first: Mos
    second: Mos

    @property
    def name(self):
        return "two_devices"

    @property
    def ports(self):
        return ("d1", "d2", "g", "s", "b")

    def instances(self):
        nets = [{"d": "d1"}, {"d": "d2"}]
        return [Instance(f"device{index}", device, index * 20_000, 0, nets[index])
                for index, device in enumerate((self.first, self.second))]


def test_names_keep_every_nm_of_finger_width_and_ring_width():
    assert Mos("pmos", 0.62, 0.45, 2).name != Mos("pmos", 0.625, 0.45, 2).name
    assert Mos("pmos", 3.995, 1.01, 7).name == "pmos_w3p995_l1p01_nf7_top"
    device = Mos("nmos", 1.0, 0.45, 4)
    assert RingedMos(device, 0.30).name != RingedMos(device, 0.90).name


def test_one_description_under_two_instances_is_written_once():
    # 0.1 * 6.2 is 0.6200000000000001 in floating point, the same length on the grid.
    device = Mos("pmos", 0.62, 0.45, 2)
    block = TwoDevices(device, Mos("pmos", 0.1 * 6.2, 0.45, 2))
    assert [cell.name for cell in walk(block)] == [device.name, "two_devices"]
    layout, top = gds.draw(block)
    assert layout.cells() == 2


def test_two_sizes_in_one_block_give_two_cells_in_every_view():
    block = TwoDevices(Mos("pmos", 0.62, 0.45, 2), Mos("pmos", 0.625, 0.45, 2))
    for writer in (spice, cdl):
        text = writer.text(block, "test")
        assert "w=1.24u" in text and "w=1.25u" in text
    layout, top = gds.draw(block)
    assert sorted(cell.name for cell in layout.each_cell()) == sorted(
        ["two_devices", "pmos_w0p62_l0p45_nf2_top", "pmos_w0p625_l0p45_nf2_top"])


@dataclass(frozen=True)
class Misnamed(Mos):
    """A test description that drops the finger width from its name, as names did before."""

    @property
    def name(self):
        return f"{self.kind}_nf{self.fingers}"


@pytest.mark.parametrize("first, second", [(0.62, 0.625), (0.625, 0.62)])
def test_writers_refuse_two_descriptions_under_one_name(first, second):
    block = TwoDevices(Misnamed("pmos", first, 0.45, 2), Misnamed("pmos", second, 0.45, 2))
    for write in (lambda: spice.text(block, "test"), lambda: cdl.text(block, "test"), lambda: gds.draw(block)):
        with pytest.raises(ValueError, match=rf"pmos_nf2: two different descriptions share the name: "
                                             rf"Misnamed\(.*finger_width={first}.*\) and Misnamed\(.*finger_width={second}"):
            write()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    cell = RingedMos(Mos("pmos", 1.0, 0.45, 4))
    path = tmp_path_factory.mktemp("gds") / f"{cell.name}.gds"
    layout, top = gds.write(cell, path)
    return cell, path, lef.text(cell, layout, top, "test")


def _reread(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_lef_size_equals_the_gds_bounding_box(built):
    cell, path, text = built
    layout, top = _reread(path)
    box = top.dbbox()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert (float(size[1]), float(size[2])) == pytest.approx((box.width(), box.height()), abs=1e-6)
    assert (box.left, box.bottom) == (0, 0)


def test_lef_pins_lie_on_the_labelled_pin_shapes(built):
    cell, path, text = built
    layout, top = _reread(path)
    pins = dict(re.findall(r"PIN (\w+)\n(.*?)END \1", text, re.S))
    assert sorted(pins) == sorted(cell.ports)
    for port, body in pins.items():
        layer_name, *rect = re.search(r"LAYER (\w+) ;\s+RECT (\S+) (\S+) (\S+) (\S+) ;", body).groups()
        pin_layer, text_layer = {"Metal1": ((8, 2), (8, 25)), "Metal2": ((10, 2), (10, 25))}[layer_name]
        pin_index, text_index = layout.find_layer(*pin_layer), layout.find_layer(*text_layer)
        box = db.DBox(*map(float, rect))
        labels = [shape.text for shape in top.shapes(text_index).each()
                  if shape.is_text() and shape.text.string == port]
        assert labels, port
        assert any(box.contains(label.trans.disp.to_dtype(layout.dbu)) for label in labels), port
        assert any(shape.dbox == box for shape in top.shapes(pin_index).each() if shape.is_box()), port
        assert not any(shape.is_text() for shape in top.shapes(pin_index).each()), port


@pytest.mark.parametrize("move", [(5, 0), (0, 5), (-5, -5)])
def test_lef_refuses_a_layout_off_the_origin(move):
    cell = RingedMos(Mos("pmos", 1.0, 0.45, 4))
    layout, top = gds.draw(cell)
    top.transform(db.Trans(*move))

    with pytest.raises(ValueError, match=rf"{cell.name}: the layout starts at \({move[0]}, {move[1]}\) nm"):
        lef.text(cell, layout, top, "test")


@pytest.mark.parametrize("cell", catalogue.cells(), ids=lambda cell: cell.name)
def test_every_coordinate_lies_on_the_grid(cell):
    layout, top = gds.draw(cell)
    for index in layout.layer_indexes():
        for shape in top.begin_shapes_rec(index).each():
            box = shape.shape().bbox().transformed(shape.trans())
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), cell.name
