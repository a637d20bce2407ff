"""Validation and contacts of the GuardRing description."""

from dataclasses import replace

import pytest

from quadbias.primitives import GuardRing


def test_width_at_the_limit_passes():
    assert GuardRing(4.0, 3.0, "ptap", 0.30).width == 0.30


def test_width_just_under_the_limit_fails():
    with pytest.raises(ValueError, match=r"width: 0\.295 um is under 0\.30 um \(Cnt\.a with Cnt\.c on both sides\)"):
        GuardRing(4.0, 3.0, "ptap", 0.295)


def test_off_grid_box_fails():
    with pytest.raises(ValueError, match="inner_width: 4.002 um is off"):
        GuardRing(4.002, 3.0)


def test_unknown_ring_kind_fails():
    with pytest.raises(ValueError, match="kind: 'pwell'"):
        GuardRing(4.0, 3.0, "pwell")


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="kit: 'nokit'"):
        GuardRing(4.0, 3.0, kit="nokit")


def test_enclosed_activ_area_at_the_limit_passes_and_just_under_fails():
    assert GuardRing(0.3, 0.5, "ntap").inner_height == 0.5
    with pytest.raises(ValueError, match=r"under 0\.15 um2 \(Act\.e\)"):
        GuardRing(0.3, 0.495, "ntap")


def implant(ring):
    return [box for layer, box in ring.shapes() if layer.name == "pSD"]


@pytest.mark.parametrize("width, height, filled", [
    (0.56, 0.56, False), (0.56, 0.555, True), (0.555, 0.56, True),
    (0.37, 7.0, False), (0.365, 7.0, True), (7.0, 0.365, True),
])
def test_psd_hole_is_filled_just_under_its_area_and_notch(width, height, filled):
    # The pSD hole is the inner box less 30 nm each side: 0.5 by 0.5 um meets pSD.l, 0.31 um meets pSD.b.
    ring = GuardRing(width, height, "ptap")
    boxes = implant(ring)
    assert ring.hole_filled() is filled
    if filled:
        assert boxes == [ring.outer.grown(30)]
    else:
        assert len(boxes) == 4
        hole = ring.implant_hole()
        assert min(hole.width, hole.height) >= 310 and hole.width * hole.height >= 250_000


def test_smallest_ptap_ring_is_drawn():
    ring = GuardRing(0.5, 0.5, "ptap")
    assert ring.hole_filled() and implant(ring) == [ring.outer.grown(30)]


@pytest.mark.parametrize("first, second", [((0.62, 3.0), (0.625, 3.0)), ((3.0, 0.62), (3.0, 0.625))])
def test_names_keep_every_nm(first, second):
    assert GuardRing(*first).name != GuardRing(*second).name
    assert GuardRing(0.625, 3.0).name == "ring_ptap_0p625x3_w0p3"
    assert GuardRing(4.0, 3.0, width=0.305).name == "ring_ptap_4x3_w0p305"


@pytest.mark.parametrize("width, height", [(4.0, 3.0), (3.0, 4.0), (0.25, 7.5)])
def test_contacts_stay_on_the_ring_and_apart(width, height):
    ring = GuardRing(width, height)
    inner, outer = ring.inner, ring.outer
    contacts = ring.contacts()
    for box in contacts:
        assert outer.left <= box.left and box.right <= outer.right
        assert outer.bottom <= box.bottom and box.top <= outer.top
        assert not (inner.left < box.right and box.left < inner.right and inner.bottom < box.top and box.bottom < inner.top)
    for index, one in enumerate(contacts):
        for other in contacts[index + 1:]:
            gap = max(other.left - one.right, one.left - other.right, other.bottom - one.top, one.bottom - other.top)
            assert gap >= 180


def test_ringed_mos_validates_its_ring_on_construction():
    from quadbias.blocks import RingedMos
    from quadbias.primitives import Mos

    assert RingedMos(Mos("nmos", 1.0, 0.45, 4), 0.30).ring().width == 0.30
    with pytest.raises(ValueError, match=r"width: 0\.295 um is under"):
        RingedMos(Mos("nmos", 1.0, 0.45, 4), 0.295)
    with pytest.raises(ValueError, match="device: 'nmos' is not a Mos"):
        RingedMos("nmos")


@pytest.mark.parametrize("kind, length, sides, widest, rule", [
    ("nmos", 0.45, 1, 38.78, "LU.b"),
    ("nmos", 0.45, 2, 38.78, "LU.b"),
    ("pmos", 0.40, 1, 38.78, "LU.a"),
])
def test_ringed_device_within_latch_up_distance_of_its_ring(kind, length, sides, widest, rule):
    from quadbias.blocks import RingedMos
    from quadbias.primitives import Mos

    assert RingedMos(Mos(kind, widest, length, 200, sides)).device.finger_width == widest
    with pytest.raises(ValueError, match=rf"from the guard ring, over 20\.0 um \({rule}\)"):
        RingedMos(Mos(kind, round(widest + 0.005, 3), length, 200, sides))


def test_widest_ringed_device_of_the_sweep_sits_at_the_latch_up_edge():
    from quadbias import catalogue
    from quadbias.blocks import RingedMos

    widest = [cell for cell in catalogue.size_sweep() if isinstance(cell, RingedMos) and cell.device.finger_width > 38]
    assert len(widest) == 1
    device = widest[0].device
    with pytest.raises(ValueError, match=r"from the guard ring, over 20\.0 um \(LU\.b\)"):
        RingedMos(replace(device, finger_width=round(device.finger_width + 0.005, 3)), widest[0].ring_width)


def test_ringed_names_carry_the_ring_width():
    from quadbias.blocks import RingedMos
    from quadbias.primitives import Mos

    device = Mos("nmos", 1.0, 0.45, 4)
    assert RingedMos(device, 0.30).name == "nmos_w1_l0p45_nf4_top_ring_w0p3"
    assert RingedMos(device, 0.90).name == "nmos_w1_l0p45_nf4_top_ring_w0p9"
    assert RingedMos(device, 0.305).name == "nmos_w1_l0p45_nf4_top_ring_w0p305"
