"""Validation and contacts of the GuardRing description."""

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


def test_enclosed_psd_area_at_the_limit_passes_and_just_under_fails():
    assert GuardRing(0.56, 0.56, "ptap").inner_width == 0.56
    with pytest.raises(ValueError, match=r"under 0\.25 um2 \(pSD\.l\)"):
        GuardRing(0.56, 0.555, "ptap")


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
