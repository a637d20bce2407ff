"""The signed-off example cells, built by `python -m quadbias build`."""

from .analysis.sizing import SIZED
from .blocks import HbtArray, LnaCore, Mirror, Pair, RingedMos
from .primitives import GuardRing, MimCap, Mos, NpnUnit, ResistorString


def examples() -> list:
    ringed = [RingedMos(Mos(kind, width, 0.45, 4)) for kind in ("nmos", "pmos") for width in (1.0, 5.0)]
    ringed += [RingedMos(Mos("nmos", 0.30, 0.45, 1, gate_sides=2)), RingedMos(Mos("pmos", 0.35, 0.50, 7, gate_sides=2))]
    alone = [Mos("nmos", 1.0, 0.45, 4, gate_sides=2, body_tie=True), Mos("pmos", 0.30, 0.40, 1, body_tie=True)]
    # Cbe of about 0.6 pF, the 5 pF decoupling and DC-block capacitor, and a small unit
    capacitors = [MimCap(20.0, 20.0), MimCap(28.8, 28.8, 4, 2), MimCap(5.0, 5.0)]
    # The 250 ohm load is two segments in parallel for its 3 mA.
    resistors = [ResistorString("rppd", 4.0, 7.5, 2, "parallel"), ResistorString("rppd", 1.0, 4.6, 4),
                 ResistorString("rppd", 1.0, 24.0, 8), ResistorString("rsil", 1.0, 10.0, 4)]
    return ringed + alone + [GuardRing(4.0, 3.0, "ptap")] + capacitors + resistors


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


def bipolar() -> list:
    """npn13G2 arrays for the LNA's input device and the reference's PTAT core, and a matched HBT pair."""
    return [
        HbtArray("npn13G2", 1, (1,)),
        HbtArray("npn13G2", 4, (4,)),
        HbtArray("npn13G2", 4, (2,)),
        HbtArray("npn13G2", 1, (8, 64), rows=4),
        HbtArray("npn13G2V", 2, (2,)),
        Pair(NpnUnit("npn13G2", 2), "interdigitated"),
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
        Mos("nmos", 19.39, 0.45, 1, gate_sides=2, body_tie=True),
        Mos("pmos", 19.39, 0.40, 2, body_tie=True),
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
        RingedMos(Mos("nmos", 38.78, 0.45, 50)),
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
        Mirror(Mos("nmos", 1.0, 1.0, 2), (3, 3, 3)),
    ]
    bipolar_edges = [
        HbtArray("npn13G2", 10, (1,)),
        HbtArray("npn13G2V", 4, (1,), dummies=2),
        HbtArray("npn13G2", 1, (2, 6), rows=2),
        HbtArray("npn13G2", 1, (2, 2, 2), rows=2),
        HbtArray("npn13G2", 10, (2, 2, 2), rows=2),
        HbtArray("npn13G2", 2, (4, 4, 4), rows=4, ring_width=0.365),
        Pair(NpnUnit("npn13G2", 1), common_source=False, ring_width=0.45),
    ]
    capacitors = [MimCap(1.14, 1.145), MimCap(1.145, 1.145), MimCap(3.335, 7.005), MimCap(1.14, 40.005),
                  MimCap(2.005, 1.14, 6, 3), MimCap(5.0, 5.0, 3), MimCap(5.0, 5.0, 3, 3), MimCap(75.0, 75.0)]
    resistors = [ResistorString("rppd", 0.5, 0.5, 1), ResistorString("rsil", 0.5, 0.5, 1),
                 ResistorString("rppd", 0.505, 0.995, 3), ResistorString("rsil", 0.755, 1.005, 2, dummies=2),
                 ResistorString("rppd", 0.5, 2.005, 3, "parallel", dummies=2), ResistorString("rppd", 1.0, 1.0, 2, dummies=0),
                 ResistorString("rppd", 10.005, 0.5, 2), ResistorString("rsil", 0.845, 3.335, 2, "parallel", dummies=0)]
    return tied + ringed + rings + matched_edges + bipolar_edges + capacitors + resistors


def cells() -> list:
    return examples() + matched() + bipolar() + size_sweep()


def schematics() -> list:
    """Cells with a netlist but no layout yet, built as SPICE and CDL only."""
    return [LnaCore(SIZED)]
