"""The signed-off example cells, built by `python -m quadbias build`."""

from .blocks import RingedMos
from .primitives import GuardRing, Mos


def cells() -> list:
    ringed = [RingedMos(Mos(kind, width, 0.45, 4)) for kind in ("nmos", "pmos") for width in (1.0, 5.0)]
    return ringed + [Mos("nmos", 1.0, 0.45, 4, gate_sides=2, body_tie=True), GuardRing(4.0, 3.0, "ptap")]
