"""The drawn ThickGateOx and tap margins of a Mos against their rules, and its area against the kit's PCell."""

import contextlib
import io

import klayout.db as db
import pytest

from quadbias.blocks import RingedMos
from quadbias.geometry import to_nm, um_text
from quadbias.primitives import Mos
from quadbias.primitives.npn import _kit_library
from quadbias.tech import sg13g2 as tech
from quadbias.tech.sg13g2 import rule
from quadbias.views import gds

DEVICES = [
    Mos("nmos", 0.30, 0.45, 1),
    Mos("nmos", 1.0, 0.45, 4, gate_sides=2),
    Mos("nmos", 4.055, 1.745, 6, gate_sides=2),
    Mos("pmos", 0.30, 0.40, 1),
    Mos("pmos", 0.305, 0.405, 3, gate_sides=2),
    Mos("pmos", 2.345, 0.455, 2),
]

TIED = [Mos(device.kind, device.finger_width, device.length, device.fingers, device.gate_sides, True)
        for device in DEVICES]

KIT_PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}


def region(layout, top, layer) -> db.Region:
    return db.Region(top.begin_shapes_rec(layout.layer(layer.layer, layer.datatype))).merged()


def drawn(cell) -> dict:
    """The merged regions of the layers that the margins read, from the cell's layout."""
    layout, top = gds.draw(cell)
    layers = {"activ": tech.ACTIV, "poly": tech.GATPOLY, "oxide": tech.THICKGATEOX, "implant": tech.PSD,
              "well": tech.NWELL}
    found = {name: region(layout, top, layer) for name, layer in layers.items()}
    found["device"] = found["activ"].interacting(found["poly"])
    found["taps"] = found["activ"].not_interacting(found["poly"])
    found["gates"] = found["activ"] & found["poly"]
    return found


@pytest.mark.parametrize("device", DEVICES + TIED, ids=lambda device: device.name)
def test_thick_oxide_extends_by_tgo_a_at_the_activ_ends_and_by_tgo_c_beyond_the_gates(device):
    found = drawn(device)
    assert found["oxide"].count() == 1
    oxide, activ, gates = found["oxide"].bbox(), found["device"].bbox(), found["gates"].bbox()

    # Activ ends, where no gate crosses the Activ edge
    assert activ.left - oxide.left == to_nm(rule("TGO.a"))
    assert oxide.right - activ.right == to_nm(rule("TGO.a"))
    assert gates.left - oxide.left >= to_nm(rule("TGO.c"))
    assert oxide.right - gates.right >= to_nm(rule("TGO.c"))

    # gate heads, where each gate leaves the Activ
    assert (gates.bottom, gates.top) == (activ.bottom, activ.top)
    assert gates.bottom - oxide.bottom == to_nm(rule("TGO.c"))
    assert oxide.top - gates.top == to_nm(rule("TGO.c"))


@pytest.mark.parametrize("device", TIED, ids=lambda device: device.name)
def test_tie_lies_tgo_b_from_the_thick_oxide(device):
    found = drawn(device)
    assert found["taps"].count() == 1
    tie, oxide = found["taps"].bbox(), found["oxide"].bbox()
    assert oxide.bottom - tie.top == to_nm(rule("TGO.b"))


@pytest.mark.parametrize("device", [device for device in TIED if device.kind == "pmos"], ids=lambda device: device.name)
def test_pmos_tie_shares_the_device_nwell_and_clears_its_psd(device):
    found = drawn(device)
    tie, implant = found["taps"].bbox(), found["implant"].bbox()
    assert found["well"].count() == 1
    assert implant.bottom - tie.top >= to_nm(rule("pSD.d1"))
    assert (found["taps"] - found["well"].sized(-to_nm(rule("NW.e")))).is_empty()
    assert (found["device"] - found["well"].sized(-to_nm(rule("NW.c1")))).is_empty()


@pytest.mark.parametrize("device", DEVICES, ids=lambda device: device.name)
def test_ring_lies_tgo_b_from_the_thick_oxide_at_the_activ_ends(device):
    found = drawn(RingedMos(device))
    assert found["taps"].count() == 1
    ring = next(found["taps"].each())
    assert ring.holes() == 1
    opening, oxide = db.Polygon(list(ring.each_point_hole(0))).bbox(), found["oxide"].bbox()
    assert oxide.left - opening.left == to_nm(rule("TGO.b"))
    assert opening.right - oxide.right == to_nm(rule("TGO.b"))


def kit_box(device: Mos) -> db.Box:
    """Bounding box of the kit's PCell of the device's kind, finger width, length and finger count."""
    _kit_library()
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    parameters = {"w": um_text(to_nm(device.finger_width) * device.fingers) + "u",
                  "l": um_text(to_nm(device.length)) + "u", "ng": device.fingers}
    with contextlib.redirect_stdout(io.StringIO()):
        variant = layout.create_cell(KIT_PCELLS[device.kind], "SG13_dev", parameters)
    return variant.bbox()


# The kit PCell's bounding-box area over our tied cell's, whose tie and Metal2 buses the PCell lacks.
# Before the ThickGateOx ends came to TGO.a and the pmos tie to TGO.b, the same ratios were 0.585, 0.715,
# 0.917, 0.591, 0.786 and 0.845.
@pytest.mark.parametrize("device, ratio", [
    (Mos("nmos", 0.30, 0.45, 1, body_tie=True), 0.634),
    (Mos("nmos", 1.0, 0.45, 4, gate_sides=2, body_tie=True), 0.750),
    (Mos("nmos", 19.39, 0.45, 2, body_tie=True), 0.968),
    (Mos("pmos", 0.30, 0.40, 1, body_tie=True), 0.662),
    (Mos("pmos", 2.345, 0.455, 2, body_tie=True), 0.838),
    (Mos("pmos", 3.995, 1.01, 7, body_tie=True), 0.885),
], ids=lambda value: value.name if isinstance(value, Mos) else str(value))
def test_tied_cell_area_against_the_kit_pcell(device, ratio):
    layout, top = gds.draw(device)
    ours, kit = top.bbox(), kit_box(device)
    assert ours.width() == kit.width()
    assert kit.area() / ours.area() == pytest.approx(ratio, abs=0.001)
