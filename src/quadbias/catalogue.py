"""The signed-off example cells, built by `python -m quadbias build`."""

from .blocks import RingedMos
from .primitives import GuardRing, Mos


def cells() -> list:
    ringed = [RingedMos(Mos(kind, width, 0.45, 4)) for kind in ("nmos", "pmos") for width in (1.0, 5.0)]
    ringed += [RingedMos(Mos("nmos", 0.30, 0.45, 1, gate_sides=2)), RingedMos(Mos("pmos", 0.35, 0.50, 7, gate_sides=2))]
    alone = [Mos("nmos", 1.0, 0.45, 4, gate_sides=2, body_tie=True), Mos("pmos", 0.30, 0.40, 1, body_tie=True)]
    return ringed + alone + [GuardRing(4.0, 3.0, "ptap")]
