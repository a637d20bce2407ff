"""SPICE, GDS and LEF writers on catalogue cells."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from quadbias import catalogue
from quadbias.blocks import RingedMos
from quadbias.primitives import Mos
from quadbias.views import gds, lef, spice

CASES = Path(__file__).parent / "cases"


def test_spice_of_a_ringed_nmos_equals_the_expected_netlist():
    cell = RingedMos(Mos("nmos", 1.0, 0.45, 4))
    written = spice.text(cell, "test")
    body = [line for line in written.splitlines() if line and not line.startswith("*")]
    expected = [line for line in (CASES / "nmos_w1p00_l0p45_nf4_top_ring.spice").read_text().splitlines()
                if line and not line.startswith("*")]
    assert body == expected


def test_spice_names_no_multiplier():
    for cell in (RingedMos(Mos("pmos", 5.0, 0.45, 4)), Mos("nmos", 1.0, 0.45, 4, 2, True)):
        assert not re.search(r"\bm=", spice.text(cell, "test"))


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
        metal = {"Metal1": (8, 2), "Metal2": (10, 2)}[layer_name]
        index = layout.find_layer(*metal)
        box = db.DBox(*map(float, rect))
        labels = [shape.text for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == port]
        assert labels, port
        assert any(box.contains(label.trans.disp.to_dtype(layout.dbu)) for label in labels), port
        assert any(shape.dbox == box for shape in top.shapes(index).each() if shape.is_box()), port


@pytest.mark.parametrize("cell", catalogue.cells(), ids=lambda cell: cell.name)
def test_every_coordinate_lies_on_the_grid(cell):
    layout, top = gds.draw(cell)
    for index in layout.layer_indexes():
        for shape in top.begin_shapes_rec(index).each():
            box = shape.shape().bbox().transformed(shape.trans())
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), cell.name
