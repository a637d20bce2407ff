"""The signed-off example cells, built by `python -m quadbias build`."""

from .blocks import Mirror, Pair, RingedMos
from .primitives import GuardRing, Mos


def examples() -> list:
    ringed = [RingedMos(Mos(kind, width, 0.45, 4)) for kind in ("nmos", "pmos") for width in (1.0, 5.0)]
    ringed += [RingedMos(Mos("nmos", 0.30, 0.45, 1, gate_sides=2)), RingedMos(Mos("pmos", 0.35, 0.50, 7, gate_sides=2))]
    alone = [Mos("nmos", 1.0, 0.45, 4, gate_sides=2, body_tie=True), Mos("pmos", 0.30, 0.40, 1, body_tie=True)]
    return ringed + alone + [GuardRing(4.0, 3.0, "ptap")]


def matched() -> list:
    """Pairs and mirrors for the servo's input pair and the bias tree, each in its ring."""
    pair_unit = Mos("nmos", 2.0, 1.0, 2)
    mirror_unit = Mos("nmos", 1.0, 1.0, 2)
    return [
        Pair(pair_unit),
        Pair(pair_unit, "interdigitated"),
        Pair(pair_unit, "interdigitated", common_source=False),
        Pair(Mos("pmos", 2.0, 1.0, 2)),
        Mirror(Mos("nmos", 2.0, 2.0, 2), (1, 4)),
        Mirror(mirror_unit, (1, 4, 2)),
        Mirror(mirror_unit, (2, 3)),
        Mirror(mirror_unit, (3, 5), rows=2),
        Mirror(Mos("pmos", 1.0, 1.0, 2), (1, 1, 1), rows=2),
    ]


def size_sweep() -> list:
    """Fixed variants at the edges of the legal sizes, so that sign-off sees more than the examples.

    Odd multiples of 5 nm test grid rounding, the widest tied fingers sit
    5 nm inside the latch-up distance, and the rings run from the smallest
    hole that Act.b and Act.e allow to a 2 um wide ring.
    """
    tied = [
        Mos("nmos", 0.30, 0.45, 1, body_tie=True),
        Mos("pmos", 0.30, 0.40, 1, gate_sides=2, body_tie=True),
        Mos("nmos", 0.455, 1.18, 3, gate_sides=2, body_tie=True),
        Mos("nmos", 1.345, 0.64, 5, gate_sides=2, body_tie=True),
        Mos("pmos", 0.305, 0.405, 3, gate_sides=2, body_tie=True),
        Mos("pmos", 2.345, 0.455, 2, body_tie=True),
        Mos("nmos", 0.62, 0.62, 4, body_tie=True),
        Mos("nmos", 0.625, 0.62, 4, body_tie=True),
        Mos("pmos", 3.995, 1.01, 7, body_tie=True),
        Mos("nmos", 19.39, 0.45, 2, body_tie=True),
        Mos("nmos", 19.34, 0.45, 1, gate_sides=2, body_tie=True),
        Mos("pmos", 19.11, 0.40, 2, body_tie=True),
    ]
    ringed = [
        RingedMos(Mos("nmos", 4.055, 1.745, 6, gate_sides=2), 0.765),
        RingedMos(Mos("pmos", 0.325, 0.9, 8, gate_sides=2), 0.49),
        RingedMos(Mos("nmos", 0.30, 0.45, 1)),
        RingedMos(Mos("pmos", 0.30, 0.40, 1)),
        RingedMos(Mos("pmos", 0.30, 0.40, 1, gate_sides=2), 0.305),
        RingedMos(Mos("nmos", 0.315, 0.455, 2, gate_sides=2)),
        RingedMos(Mos("nmos", 2.345, 0.455, 3)),
        RingedMos(Mos("pmos", 7.005, 0.5, 3, gate_sides=2)),
        RingedMos(Mos("nmos", 1.0, 0.45, 4), 0.90),
        RingedMos(Mos("pmos", 1.0, 0.45, 4), 2.0),
        RingedMos(Mos("pmos", 25.0, 0.40, 2)),
        RingedMos(Mos("nmos", 38.745, 0.45, 50)),
    ]
    rings = [
        GuardRing(0.5, 0.5, "ptap"),
        GuardRing(0.5, 0.5, "ntap"),
        GuardRing(0.21, 0.715, "ptap"),
        GuardRing(0.21, 0.715, "ntap"),
        GuardRing(0.715, 0.21, "ntap"),
        GuardRing(0.56, 0.56, "ptap"),
        GuardRing(0.56, 0.555, "ptap"),
        GuardRing(0.37, 2.0, "ptap"),
        GuardRing(0.365, 2.0, "ptap"),
        GuardRing(2.005, 1.335, "ptap", 0.305),
        GuardRing(4.0, 3.0, "ntap", 2.0),
    ]
    matched_edges = [
        Pair(Mos("pmos", 0.30, 0.40, 1), common_source=False, dummies=2),
        Pair(Mos("nmos", 0.305, 0.455, 3, gate_sides=2), "interdigitated", ring_width=0.305),
        Mirror(Mos("nmos", 0.30, 0.45, 1), (1, 2), dummies=2),
        Mirror(Mos("pmos", 0.335, 0.405, 3, gate_sides=2), (2, 1), rows=2),
    ]
    return tied + ringed + rings + matched_edges


def cells() -> list:
    return examples() + matched() + size_sweep()
