"""The LNA's bond wires from their geometry: inductance by Grover's formulas and the skin-effect loss of gold.

Every wire is a straight round filament of 25 um gold. The Ls wires are down bonds from the emit
pads to the exposed paddle, side by side at the pads' pitch. The rf_in wire leaves the neighbouring
die edge at right angles to them, so only the rising parts of the loops at the pads run parallel,
and those alone couple it to Ls.
"""

import math
from dataclasses import dataclass
from numbers import Integral, Real

import numpy as np

FREQUENCY_HZ = 1.575e9
MAGNETIC_CONSTANT = 4e-7 * math.pi
GOLD_RESISTIVITY_OHM_M = 2.44e-8
WIRE_DIAMETER_UM = 25.0

# The tile's gnd reaches the paddle through this many down bonds on different edges, too far apart to couple.
GROUND_BONDS = 4


def _length(name, value):
    if not isinstance(value, Real) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: {value!r} is not a positive finite length")
    return float(value)


def skin_depth_um(frequency: float = FREQUENCY_HZ, resistivity: float = GOLD_RESISTIVITY_OHM_M) -> float:
    frequency = _length("frequency", frequency)
    resistivity = _length("resistivity", resistivity)
    return 1e6 * math.sqrt(resistivity / (math.pi * frequency * MAGNETIC_CONSTANT))


def self_inductance_nh(length_mm: float, diameter_um: float = WIRE_DIAMETER_UM) -> float:
    """Grover's straight round wire, 2 l (ln(2 l / r) - 3/4) nH with l and r in cm.

    The 3/4 keeps the wire's internal inductance, as bond-wire figures usually do, though the skin
    effect takes most of it away at 1.575 GHz. That overstates each wire by about 6 percent.
    """
    length = _length("length_mm", length_mm) / 10
    radius = _length("diameter_um", diameter_um) / 2e4
    if length <= _shortest_cm(radius):
        raise ValueError(f"length_mm: {length_mm} mm is too short a wire for the formula, which needs "
                         f"{10 * _shortest_cm(radius):.4g} mm or more")
    return 2 * length * (math.log(2 * length / radius) - 0.75)


def _shortest_cm(radius_cm: float) -> float:
    """The length at which Grover's formula gives no inductance."""
    return radius_cm * math.exp(0.75) / 2


def mutual_inductance_nh(length_mm: float, distance_mm: float) -> float:
    """Grover's two parallel filaments of equal length side by side, exact for any length over distance."""
    length = _length("length_mm", length_mm) / 10
    distance = _length("distance_mm", distance_mm) / 10
    ratio = length / distance
    return 2 * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def skin_resistance_ohm(length_mm: float, diameter_um: float = WIRE_DIAMETER_UM,
                        frequency: float = FREQUENCY_HZ) -> float:
    """The wire's resistance with its current in one skin depth under the surface, rho l / (pi d delta)."""
    length = _length("length_mm", length_mm) * 1e-3
    diameter = _length("diameter_um", diameter_um) * 1e-6
    depth = skin_depth_um(frequency) * 1e-6
    if 2 * depth >= diameter:
        raise ValueError(f"diameter_um: {diameter_um} um is not larger than twice the skin depth")
    return GOLD_RESISTIVITY_OHM_M * length / (math.pi * diameter * depth)


def length_for_nh(inductance_nh: float, diameter_um: float = WIRE_DIAMETER_UM) -> float:
    """The length in mm of one wire of the given self inductance, by bisection."""
    target = _length("inductance_nh", inductance_nh)
    diameter_um = _length("diameter_um", diameter_um)
    low, high = 10 * _shortest_cm(diameter_um / 2e4), 100.0
    if self_inductance_nh(high, diameter_um) < target:
        raise ValueError(f"inductance_nh: {inductance_nh} nH needs a wire longer than {high} mm")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if self_inductance_nh(middle, diameter_um) < target else (low, middle)
    return (low + high) / 2


def wire_quality(inductance_nh: float, diameter_um: float = WIRE_DIAMETER_UM, frequency: float = FREQUENCY_HZ) -> float:
    """w L / R of one wire of that self inductance, with its skin-effect resistance."""
    frequency = _length("frequency", frequency)
    length = length_for_nh(inductance_nh, diameter_um)
    return 2 * math.pi * frequency * inductance_nh * 1e-9 / skin_resistance_ohm(length, diameter_um, frequency)


@dataclass(frozen=True)
class DownBonds:
    """Equal bond wires side by side at one pitch from neighbouring pads to the paddle, carrying one current."""

    length_mm: float
    count: int = 3
    pitch_mm: float = 0.1
    diameter_um: float = WIRE_DIAMETER_UM

    def __post_init__(self):
        _length("DownBonds.length_mm", self.length_mm)
        _length("DownBonds.pitch_mm", self.pitch_mm)
        _length("DownBonds.diameter_um", self.diameter_um)
        if not isinstance(self.count, Integral) or isinstance(self.count, bool) or self.count < 1:
            raise ValueError(f"DownBonds.count: {self.count!r} is not a whole number of wires")
        if self.pitch_mm * 1e3 <= self.diameter_um:
            raise ValueError(f"DownBonds.pitch_mm: {self.pitch_mm} mm leaves no space between "
                             f"{self.diameter_um} um wires")

    def matrix_nh(self) -> np.ndarray:
        """Self and mutual inductances of the wires in nH."""
        matrix = np.empty((self.count, self.count))
        for row in range(self.count):
            for column in range(self.count):
                apart = abs(row - column) * self.pitch_mm
                matrix[row, column] = (self_inductance_nh(self.length_mm, self.diameter_um) if apart == 0
                                       else mutual_inductance_nh(self.length_mm, apart))
        return matrix

    def impedance(self, frequency: float = FREQUENCY_HZ) -> complex:
        """The wires in parallel, each with its skin-effect resistance at 1.575 GHz held fixed over frequency."""
        resistance = skin_resistance_ohm(self.length_mm, self.diameter_um)
        branches = resistance * np.eye(self.count) + 2j * math.pi * frequency * self.matrix_nh() * 1e-9
        return complex(1 / np.linalg.inv(branches).sum())

    def shares(self) -> np.ndarray:
        """Each wire's part of the current at 1.575 GHz."""
        resistance = skin_resistance_ohm(self.length_mm, self.diameter_um)
        branches = resistance * np.eye(self.count) + 2j * math.pi * FREQUENCY_HZ * self.matrix_nh() * 1e-9
        currents = np.linalg.inv(branches).sum(axis=1)
        return currents / currents.sum()

    @property
    def inductance_nh(self) -> float:
        return self.impedance().imag / (2 * math.pi * FREQUENCY_HZ) * 1e9

    @property
    def resistance_ohm(self) -> float:
        return self.impedance().real

    @property
    def wire_quality(self) -> float:
        """w L / R of one wire on its own."""
        return (2 * math.pi * FREQUENCY_HZ * self_inductance_nh(self.length_mm, self.diameter_um) * 1e-9
                / skin_resistance_ohm(self.length_mm, self.diameter_um))


@dataclass(frozen=True)
class PadCorner:
    """The rf_in pad and the emit pads near the corner where their two die edges meet.

    The nearest emit pad sits emit_from_corner_mm from the corner along its edge, the others follow
    at the down bonds' pitch, and the rf_in pad sits rf_in_from_corner_mm from the corner along the
    neighbouring edge. Every wire rises loop_height_mm straight up from its pad before it turns away.
    """

    loop_height_mm: float = 0.2
    emit_from_corner_mm: float = 0.15
    rf_in_from_corner_mm: float = 0.15

    def __post_init__(self):
        for name in ("loop_height_mm", "emit_from_corner_mm", "rf_in_from_corner_mm"):
            _length(f"PadCorner.{name}", getattr(self, name))

    def distances_mm(self, bonds: DownBonds) -> list:
        return [math.hypot(self.rf_in_from_corner_mm, self.emit_from_corner_mm + index * bonds.pitch_mm)
                for index in range(bonds.count)]

    def coupling_nh(self, bonds: DownBonds) -> float:
        """Mutual inductance of the rf_in wire to the down bonds, weighted by each wire's share of the current.

        The rising parts are parallel filaments of the loop height. The base current runs down the
        rf_in wire's rising part into its pad while the emitter current runs up out of the emit
        pads, so this mutual inductance subtracts from Ls in the input loop. The wires' runs away
        from the pads are at right angles and add nothing, and their far ends lie far apart.
        """
        if not isinstance(bonds, DownBonds):
            raise ValueError(f"bonds: {bonds!r} is not DownBonds")
        mutual = [mutual_inductance_nh(self.loop_height_mm, distance) for distance in self.distances_mm(bonds)]
        return float(np.real(np.dot(bonds.shares(), mutual)))
