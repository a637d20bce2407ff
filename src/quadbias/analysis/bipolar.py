"""Noise, input impedance and gain of the npn13G2 input stage, the bipolar counterpart of the MOS noise equations.

Design Optimization of a CMOS Low-Noise Amplifier for GPS at 1.575 GHz (section 3.1) writes the
degenerated stage's noise with channel noise, induced gate noise and gate resistance. Here base
and collector shot noise and the base and emitter resistances take their places. Every figure
comes from one small nodal analysis of the hybrid-pi at one frequency, so the device, the stage
and the tests share a single model.
"""

import math
from dataclasses import dataclass
from numbers import Real

import numpy as np

from .bondwires import FREQUENCY_HZ, GROUND_BONDS, wire_quality

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
REFERENCE_K = 290.0
SYSTEM_OHM = 50.0

# Quality factor of the chip inductor Lg at 1.575 GHz, from the architecture's bench models
LG_QUALITY = 30.0
# A stage outside the package takes this Q for Ls, and the sizing gives the down bonds' own.
LS_QUALITY = 20.0

# Input DC block of every bench, from the architecture's bench models
DC_BLOCK_F = 100e-12
DC_BLOCK_OHM = 0.2


def _number(label, value, allow_zero=False):
    if not isinstance(value, Real) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{label}: {value!r} is not a finite number")
    if value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{label}: {value!r} must be {'zero or more' if allow_zero else 'above zero'}")


def _check(instance, positive=(), non_negative=()):
    owner = type(instance).__name__
    for name in positive:
        _number(f"{owner}.{name}", getattr(instance, name))
    for name in non_negative:
        _number(f"{owner}.{name}", getattr(instance, name), allow_zero=True)


@dataclass(frozen=True)
class HybridPi:
    """The transistor as SPICE's hybrid-pi, in SI units.

    rb sits in series with the base and re with the emitter. cpi and gpi = gm / beta join the
    internal base and emitter, cmu the internal base and the collector, and ccs the collector and
    ground. The noise is the thermal noise of rb and re at the device temperature and the shot
    noise 2 q Ib across cpi and 2 q Ic from collector to internal emitter, uncorrelated as in the
    kit's VBIC model. Without a stated ic the collector current is gm k T / q.

    rbp is VBIC's parasitic base resistance. ngspice 45 puts its thermal noise across re, because
    its VBIC noise routine names the emitter nodes for that source, and the sign-off benches count
    that noise. The ngspice reader therefore fills rbp in, so that these figures match the benches.
    Leave rbp at zero for the device alone.
    """

    gm: float
    rb: float
    re: float
    cpi: float
    cmu: float
    beta: float
    ic: float | None = None
    temperature_k: float = REFERENCE_K
    ccs: float = 0.0
    rbp: float = 0.0

    def __post_init__(self):
        _check(self, ("gm", "beta", "temperature_k"), ("rb", "re", "cpi", "cmu", "ccs", "rbp"))
        if self.ic is not None:
            _check(self, ("ic",))

    @property
    def collector_current(self) -> float:
        if self.ic is not None:
            return self.ic
        return self.gm * BOLTZMANN * self.temperature_k / CHARGE


@dataclass(frozen=True)
class NoiseParameters:
    """Fmin as a factor, the optimum source impedance Ropt + j Xopt and the noise resistance Rn, all at 290 K."""

    fmin: float
    ropt: float
    xopt: float
    rn: float

    @property
    def fmin_db(self) -> float:
        return 10 * math.log10(self.fmin)

    @property
    def zopt(self) -> complex:
        return complex(self.ropt, self.xopt)

    def factor(self, source: complex) -> float:
        """Noise factor with the source impedance `source`, F = Fmin + Rn |Ys - Yopt|^2 / Gs."""
        source = complex(source)
        if source.real <= 0:
            raise ValueError(f"source: {source} ohm has no positive real part")
        admittance = 1 / source
        return self.fmin + self.rn / admittance.real * abs(admittance - 1 / self.zopt) ** 2

    def figure_db(self, source: complex = SYSTEM_OHM) -> float:
        return 10 * math.log10(self.factor(source))


@dataclass(frozen=True)
class BiasNode:
    """The servo's feed to Q1's base, Riso from a node decoupled by c_bias.

    The amplifier behind the node is a source of `source_ohm` with a white noise voltage of
    `noise_v` per root hertz. The defaults (1 kohm and 30 nV) are an allowance, not a measured
    figure, until the servo amplifier's own noise run replaces them.
    """

    riso: float = 5000.0
    c_bias: float = 5e-12
    source_ohm: float = 1000.0
    noise_v: float = 30e-9

    def __post_init__(self):
        _check(self, ("riso", "source_ohm"), ("c_bias", "noise_v"))


@dataclass(frozen=True)
class Cascode:
    """Q2 on Q1's collector with RL to vdd and the output coupling c_out.

    Q2's base is decoupled by c_base and fed from a source of `source_ohm`, an allowance for the
    output resistance of the VBE stack that biases it. The supply decoupling on the tile is c_supply
    in series with its damping resistor r_supply from vdd to the tile's ground, and the snubber is
    c_snubber in series with r_snubber from Q2's collector to the tile's ground. Either is left out
    when its capacitor is zero.
    """

    q2: HybridPi
    rl: float
    c_out: float = 5e-12
    c_base: float = 5e-12
    source_ohm: float = 1000.0
    c_supply: float = 0.0
    r_supply: float = 0.0
    c_snubber: float = 0.0
    r_snubber: float = 0.0

    def __post_init__(self):
        if not isinstance(self.q2, HybridPi):
            raise ValueError(f"Cascode.q2: {self.q2!r} is not a HybridPi")
        _check(self, ("rl", "c_out", "c_base", "source_ohm"), ("c_supply", "r_supply", "c_snubber", "r_snubber"))


@dataclass(frozen=True)
class Package:
    """The bond wires, pads and ground of the core's package in SI units, as the architecture's off-tile table gives them.

    The rf_in wire is the last part of Lg, so Lg's chip inductor holds the rest of it, and the
    rf_out wire runs from the rf_out pad to the output port. The rf_in wire couples to Ls by the
    mutual inductance `coupling`, positive where it subtracts from Ls in the input loop, as the
    base current running into the chip beside the emitter current running out makes it. Both pads
    return to the tile's ground, which reaches the paddle through the `ground` wires, and the
    `supply` wire joins vdd to the board's bypass, an AC ground at the paddle. Each wire carries
    its skin-effect resistance at 1.575 GHz as w0 L over its quality factor, held fixed over
    frequency. The ground is GROUND_BONDS equal down bonds apart from each other. The paddle is
    the ground of the two ports.
    """

    signal_wire: float = 1e-9
    coupling: float = 0.02e-9
    pad: float = 0.15e-12
    ground: float = 0.1e-9
    supply: float = 1e-9
    signal_quality: float = wire_quality(1.0)
    ground_quality: float = wire_quality(GROUND_BONDS * 0.1)
    supply_quality: float = wire_quality(1.0)

    def __post_init__(self):
        _check(self, ("signal_quality", "ground_quality", "supply_quality"), ("signal_wire", "pad", "ground", "supply"))
        coupling = self.coupling
        if not isinstance(coupling, Real) or isinstance(coupling, bool) or not math.isfinite(coupling):
            raise ValueError(f"Package.coupling: {coupling!r} is not a finite number")

    @staticmethod
    def wire(inductance: float, quality: float, frequency: float) -> complex:
        """Impedance of a bond wire of `inductance` with its series resistance at 1.575 GHz."""
        return 2 * math.pi * (FREQUENCY_HZ / quality + 1j * frequency) * inductance


@dataclass(frozen=True)
class Stage:
    """The inductively degenerated stage in SI units, from the 50 ohm source to the output port.

    The source drives the DC block, Lg and the base pin. Cbe joins the base pin and Q1's own
    emitter, the emitter strap (strap_l, strap_r) runs from there to the emit pin, and Ls goes from
    the pin to ground. Lg's chip inductor and Ls carry the series resistance w0 L / Q of their
    quality factors at 1.575 GHz. Without a cascode Q1's collector drives the 50 ohm output port
    directly. Resistors are at `temperature_k`, the devices at their own temperature.

    With a package, Lg counts the rf_in wire, Ls returns to the paddle, and everything else that
    the core returns to ground (the pads, the decoupling, the bias sources and the devices'
    substrate) returns to the tile's ground. Without one, every ground and vdd is ideal.
    """

    q1: HybridPi
    lg: float
    ls: float
    cbe: float
    strap_l: float = 0.0
    strap_r: float = 0.0
    lg_quality: float = LG_QUALITY
    ls_quality: float = LS_QUALITY
    bias: BiasNode | None = BiasNode()
    cascode: Cascode | None = None
    package: Package | None = None
    temperature_k: float = REFERENCE_K

    def __post_init__(self):
        if not isinstance(self.q1, HybridPi):
            raise ValueError(f"Stage.q1: {self.q1!r} is not a HybridPi")
        if self.bias is not None and not isinstance(self.bias, BiasNode):
            raise ValueError(f"Stage.bias: {self.bias!r} is not a BiasNode")
        if self.cascode is not None and not isinstance(self.cascode, Cascode):
            raise ValueError(f"Stage.cascode: {self.cascode!r} is not a Cascode")
        if self.package is not None and not isinstance(self.package, Package):
            raise ValueError(f"Stage.package: {self.package!r} is not a Package")
        _check(self, ("lg_quality", "ls_quality", "temperature_k"), ("lg", "ls", "cbe", "strap_l", "strap_r"))
        if self.package is not None:
            # The sizing writes Lg in nH, so a rounding error of the wire's own value is not a shortfall.
            if self.lg < self.package.signal_wire * (1 - 1e-12):
                raise ValueError(f"Stage.lg: {self.lg!r} H is less than the package's rf_in wire of "
                                 f"{self.package.signal_wire!r} H, which Lg counts")
            if self.package.coupling and self.package.coupling ** 2 >= self.package.signal_wire * self.ls:
                raise ValueError(f"Stage.ls: {self.ls!r} H with the rf_in wire's {self.package.signal_wire!r} H "
                                 f"cannot carry a mutual inductance of {self.package.coupling!r} H")

    @property
    def chip_inductance(self) -> float:
        """Lg's chip inductor, the part of Lg that the package's rf_in wire leaves."""
        return max(self.lg - (self.package.signal_wire if self.package is not None else 0.0), 0.0)

    @property
    def lg_resistance(self) -> float:
        return 2 * math.pi * FREQUENCY_HZ * self.chip_inductance / self.lg_quality

    @property
    def ls_resistance(self) -> float:
        return 2 * math.pi * FREQUENCY_HZ * self.ls / self.ls_quality


class _Circuit:
    """Nodal admittance matrix and noise current sources at one frequency, with ground named 'gnd'."""

    def __init__(self, frequency):
        _number("frequency", frequency)
        self.omega = 2 * math.pi * frequency
        self.branches = []
        self.controlled = []
        self.noise = []
        self.merged = {}

    def _root(self, node):
        while node in self.merged:
            node = self.merged[node]
        return node

    def impedance(self, a, b, impedance, temperature=None):
        """A two-terminal impedance, noisy at `temperature` through its real part. Zero joins the two nodes."""
        if impedance == 0:
            a, b = self._root(a), self._root(b)
            if a != b:
                # Ground always stays the root of its group.
                keep, drop = (a, b) if a == "gnd" or b != "gnd" else (b, a)
                self.merged[drop] = keep
            return
        self.admittance(a, b, 1 / impedance, temperature)

    def admittance(self, a, b, admittance, temperature=None):
        self.branches.append((a, b, complex(admittance)))
        if temperature is not None and complex(admittance).real > 0:
            self.noise.append((a, b, 4 * BOLTZMANN * temperature * complex(admittance).real))

    def capacitor(self, a, b, capacitance):
        if capacitance:
            self.admittance(a, b, 1j * self.omega * capacitance)

    def coupled(self, first, second, mutual):
        """Two inductors, each an (a, b, inductance), with a mutual inductance positive for currents from a to b in both.

        The branch currents are the inverse of the inductance matrix over j w times the branch
        voltages, stamped as two self admittances and two transconductances.
        """
        (a, b, first_inductance), (c, d, second_inductance) = first, second
        determinant = first_inductance * second_inductance - mutual ** 2
        if first_inductance <= 0 or second_inductance <= 0 or determinant <= 0:
            raise ValueError(f"inductances {first_inductance!r} H and {second_inductance!r} H with a mutual "
                             f"inductance of {mutual!r} H are not a passive pair")
        scale = 1 / (1j * self.omega * determinant)
        self.admittance(a, b, second_inductance * scale)
        self.admittance(c, d, first_inductance * scale)
        self.transconductance(a, b, c, d, -mutual * scale)
        self.transconductance(c, d, a, b, -mutual * scale)

    def transconductance(self, out_plus, out_minus, control_plus, control_minus, gm):
        """Current gm (v(control_plus) - v(control_minus)) flowing from out_plus through the source to out_minus."""
        self.controlled.append((out_plus, out_minus, control_plus, control_minus, gm))

    def current_noise(self, a, b, density):
        self.noise.append((a, b, density))

    def hybrid_pi(self, device, base, collector, emitter, name, substrate="gnd"):
        """Stamp a HybridPi with its internal nodes named after `name`."""
        inner_base, inner_emitter = f"{name}_b", f"{name}_e"
        self.impedance(base, inner_base, device.rb, device.temperature_k)
        self.impedance(inner_emitter, emitter, device.re, device.temperature_k)
        self.capacitor(inner_base, inner_emitter, device.cpi)
        self.admittance(inner_base, inner_emitter, device.gm / device.beta)
        self.capacitor(inner_base, collector, device.cmu)
        self.capacitor(collector, substrate, device.ccs)
        self.transconductance(collector, inner_emitter, inner_base, inner_emitter, device.gm)
        current = device.collector_current
        self.current_noise(inner_base, inner_emitter, 2 * CHARGE * current / device.beta)
        self.current_noise(collector, inner_emitter, 2 * CHARGE * current)
        if device.rbp:
            self.current_noise(inner_emitter, emitter, 4 * BOLTZMANN * device.temperature_k / device.rbp)

    def solve(self, currents, fixed=None):
        """Node voltages for injected currents {node: array of columns}, with `fixed` nodes held at given voltages.

        Returns a function from node name to its row of voltages, one value per column.
        """
        fixed = {self._root(node): value for node, value in (fixed or {}).items()}
        names = set()
        for a, b, _ in self.branches:
            names |= {self._root(a), self._root(b)}
        for out_plus, out_minus, control_plus, control_minus, _ in self.controlled:
            names |= {self._root(node) for node in (out_plus, out_minus, control_plus, control_minus)}
        free = sorted(names - {"gnd"} - set(fixed))
        index = {node: position for position, node in enumerate(free)}
        columns = len(next(iter(currents.values())))
        matrix = np.zeros((len(free), len(free)), complex)
        rhs = np.zeros((len(free), columns), complex)
        held = {"gnd": 0.0, **fixed}

        def stamp(row_node, column_node, value):
            row, column = self._root(row_node), self._root(column_node)
            if row not in index:
                return
            if column in index:
                matrix[index[row], index[column]] += value
            else:
                rhs[index[row]] -= value * held[column]

        for a, b, admittance in self.branches:
            stamp(a, a, admittance)
            stamp(b, b, admittance)
            stamp(a, b, -admittance)
            stamp(b, a, -admittance)
        for out_plus, out_minus, control_plus, control_minus, gm in self.controlled:
            stamp(out_plus, control_plus, gm)
            stamp(out_plus, control_minus, -gm)
            stamp(out_minus, control_plus, -gm)
            stamp(out_minus, control_minus, gm)
        for node, column in currents.items():
            node = self._root(node)
            if node in index:
                rhs[index[node]] += np.asarray(column, complex)
        solution = np.linalg.solve(matrix, rhs)

        def voltage(node):
            node = self._root(node)
            if node in index:
                return solution[index[node]]
            return np.full(columns, held[node], complex)
        return voltage

    def noise_injections(self):
        """One column per noise source, as injected currents, with the sources' densities."""
        currents = {}
        for column, (a, b, _) in enumerate(self.noise):
            for node, sign in ((a, -1.0), (b, 1.0)):
                currents.setdefault(node, np.zeros(len(self.noise), complex))[column] += sign
        return currents, np.array([density for _, _, density in self.noise])


def _noise_parameters(circuit, input_node, output_node):
    """Noise parameters of the circuit as a two-port from input_node to output_node, by equivalent input sources.

    The output response to each noise source with the input shorted, divided by the response
    to a unit input voltage, is that source's part of the series noise voltage Vn. The response
    with the input open, divided by the response to a unit input current, is its part of the
    shunt noise current In. F = 1 + <|Vn + Zs In|^2> / (4 k T0 Rs) then gives Fmin, Zopt and Rn.
    """
    currents, density = circuit.noise_injections()
    shorted = circuit.solve(currents, fixed={input_node: 0.0})(output_node)
    opened = circuit.solve(currents)(output_node)
    unit = {input_node: np.ones(1)}
    by_voltage = circuit.solve({input_node: np.zeros(1)}, fixed={input_node: 1.0})(output_node)[0]
    by_current = circuit.solve(unit)(output_node)[0]
    voltage = shorted / by_voltage
    current = opened / by_current

    reference = 4 * BOLTZMANN * REFERENCE_K
    c11 = float(np.sum(density * abs(voltage) ** 2))
    c22 = float(np.sum(density * abs(current) ** 2))
    c12 = complex(np.sum(density * voltage * np.conj(current)))
    if c11 <= 0 or c22 <= 0:
        raise ValueError("the two-port has no noise voltage or no noise current at its input, so Zopt is undefined")
    xopt = -c12.imag / c22
    # Fully correlated sources leave a rounding error of either sign here.
    ropt = math.sqrt(max(c11 / c22 - xopt ** 2, 0.0))
    fmin = 1 + 2 * (ropt * c22 + c12.real) / reference
    return NoiseParameters(fmin=fmin, ropt=ropt, xopt=xopt, rn=c11 / reference)


def noise_parameters(device: HybridPi, frequency: float = FREQUENCY_HZ, *, emitter: complex = 0,
                     cbe: float = 0.0) -> NoiseParameters:
    """Noise parameters of the transistor at its base, with a series feedback impedance and a base-emitter capacitor.

    The transistor's noise referred to its input is a series voltage Vn and a shunt current In,
    made of the base shot noise 2 q Ib, the collector shot noise 2 q Ic and the thermal noise of
    rb and re. A source Zs = Rs + j Xs at 290 K then sees F = 1 + <|Vn + Zs In|^2> / (4 k T0 Rs).
    For an ideal device (rb = re = cmu = 0) at 290 K this is the textbook hybrid-pi result
    Rn = 1 / (2 gm), Yopt = gm sqrt(1/beta + 1/beta^2) - j w cpi and
    Fmin = 1 + 1/beta + sqrt(1/beta + 1/beta^2). `emitter` is a noiseless impedance from the
    emitter to ground and `cbe` a lossless capacitor from the base to the emitter.
    """
    if not isinstance(device, HybridPi):
        raise ValueError(f"device: {device!r} is not a HybridPi")
    _number("cbe", cbe, allow_zero=True)
    circuit = _Circuit(frequency)
    circuit.hybrid_pi(device, "base", "collector", "emitter", "q1")
    circuit.impedance("emitter", "gnd", complex(emitter))
    circuit.capacitor("base", "emitter", cbe)
    # A noiseless load gives the output a voltage. The noise parameters do not depend on it.
    circuit.admittance("collector", "gnd", 1 / SYSTEM_OHM)
    return _noise_parameters(circuit, "base", "collector")


def _stage_circuit(stage: Stage, frequency: float):
    if not isinstance(stage, Stage):
        raise ValueError(f"stage: {stage!r} is not a Stage")
    circuit = _Circuit(frequency)
    omega = circuit.omega
    temperature = stage.temperature_k
    package = stage.package
    tile = "gnd" if package is None else "tile"

    # Input network
    circuit.impedance("input", "block", DC_BLOCK_OHM + 1 / (1j * omega * DC_BLOCK_F), temperature)
    circuit.impedance("block", "wire", stage.lg_resistance + 1j * omega * stage.chip_inductance, temperature)
    circuit.capacitor("base", "emitter", stage.cbe)

    # Q1 with its emitter strap and Ls
    circuit.hybrid_pi(stage.q1, "base", "collector", "emitter", "q1", tile)
    circuit.impedance("emitter", "pin", stage.strap_r + 1j * omega * stage.strap_l, temperature)
    circuit.impedance("ls_end", "gnd", stage.ls_resistance, temperature)
    if package is None:
        circuit.impedance("wire", "base", 0)
        circuit.impedance("pin", "ls_end", 1j * omega * stage.ls)
    else:
        wire = package.wire(package.signal_wire, package.signal_quality, frequency)
        circuit.impedance("wire_end", "base", wire.real, temperature)
        if package.coupling:
            # Current runs towards the chip in the wire and from the pin to the paddle in Ls.
            circuit.coupled(("wire", "wire_end", package.signal_wire), ("pin", "ls_end", stage.ls), -package.coupling)
        else:
            circuit.impedance("wire", "wire_end", 1j * wire.imag)
            circuit.impedance("pin", "ls_end", 1j * omega * stage.ls)
        circuit.capacitor("base", tile, package.pad)
        circuit.impedance(tile, "gnd", package.wire(package.ground, package.ground_quality, frequency), temperature)

    # Bias node through Riso
    if stage.bias is not None:
        bias = stage.bias
        circuit.impedance("base", "bias", bias.riso, temperature)
        circuit.capacitor("bias", tile, bias.c_bias)
        circuit.admittance("bias", tile, 1 / bias.source_ohm)
        circuit.current_noise("bias", tile, (bias.noise_v / bias.source_ohm) ** 2)

    # Cascode, load, supply and output port
    if stage.cascode is None:
        circuit.admittance("collector", "gnd", 1 / SYSTEM_OHM)
        return circuit, "collector"
    cascode = stage.cascode
    circuit.hybrid_pi(cascode.q2, "cascode_base", "load", "collector", "q2", tile)
    circuit.capacitor("cascode_base", tile, cascode.c_base)
    circuit.impedance("cascode_base", tile, cascode.source_ohm, temperature)
    circuit.impedance("load", "vdd", cascode.rl, temperature)
    circuit.capacitor("load", "rf_out", cascode.c_out)
    if package is None:
        circuit.impedance("vdd", "gnd", 0)
        circuit.impedance("rf_out", "output", 0)
    else:
        circuit.impedance("vdd", "gnd", package.wire(package.supply, package.supply_quality, frequency), temperature)
        circuit.capacitor("rf_out", tile, package.pad)
        circuit.impedance("rf_out", "output", package.wire(package.signal_wire, package.signal_quality, frequency),
                          temperature)
    if cascode.c_supply:
        circuit.impedance("vdd", tile, cascode.r_supply + 1 / (1j * omega * cascode.c_supply), temperature)
    if cascode.c_snubber:
        circuit.impedance("load", tile, cascode.r_snubber + 1 / (1j * omega * cascode.c_snubber), temperature)
    circuit.admittance("output", "gnd", 1 / SYSTEM_OHM)
    return circuit, "output"


def input_impedance(stage: Stage, frequency: float = FREQUENCY_HZ) -> complex:
    """Zin at the source side of the DC block, with the output port terminated in 50 ohm."""
    circuit, _ = _stage_circuit(stage, frequency)
    return complex(circuit.solve({"input": np.ones(1)})("input")[0])


def stage_noise_parameters(stage: Stage, frequency: float = FREQUENCY_HZ) -> NoiseParameters:
    """Noise parameters of the whole stage as the source sees it, ahead of the DC block."""
    circuit, output = _stage_circuit(stage, frequency)
    return _noise_parameters(circuit, "input", output)


def noise_factor(stage: Stage, frequency: float = FREQUENCY_HZ, source_ohm: float = SYSTEM_OHM) -> float:
    """Noise factor of the stage from a resistive source at 290 K, by summing every source's output noise."""
    _number("source_ohm", source_ohm)
    circuit, output = _stage_circuit(stage, frequency)
    circuit.admittance("input", "gnd", 1 / source_ohm)
    currents, density = circuit.noise_injections()
    added = circuit.solve(currents)(output)
    from_source = circuit.solve({"input": np.ones(1)})(output)[0]
    source_density = 4 * BOLTZMANN * REFERENCE_K / source_ohm
    return 1 + float(np.sum(density * abs(added) ** 2)) / (source_density * abs(from_source) ** 2)


def noise_figure_db(stage: Stage, frequency: float = FREQUENCY_HZ, source_ohm: float = SYSTEM_OHM) -> float:
    return 10 * math.log10(noise_factor(stage, frequency, source_ohm))


def s_parameters(stage: Stage, frequency: float = FREQUENCY_HZ) -> tuple:
    """(S11, S21) as complex numbers in the 50 ohm system."""
    circuit, output = _stage_circuit(stage, frequency)
    zin = complex(circuit.solve({"input": np.ones(1)})("input")[0])
    circuit.admittance("input", "gnd", 1 / SYSTEM_OHM)
    # A source of 1 V behind 50 ohm injects 1 / 50 A, and S21 is twice the output voltage.
    out = complex(circuit.solve({"input": np.full(1, 1 / SYSTEM_OHM)})(output)[0])
    return (zin - SYSTEM_OHM) / (zin + SYSTEM_OHM), 2 * out


def _responses(stage: Stage, frequency: float, currents: dict) -> tuple:
    """Q1's inner base-emitter voltage and the output voltage for injected currents, with the 50 ohm source in place."""
    circuit, output = _stage_circuit(stage, frequency)
    circuit.admittance("input", "gnd", 1 / SYSTEM_OHM)
    voltage = circuit.solve({node: np.full(1, value, complex) for node, value in currents.items()})
    return complex(voltage("q1_b")[0] - voltage("q1_e")[0]), complex(voltage(output)[0])


def _nonlinear(current: complex, beta: float) -> dict:
    """Injections of a nonlinear collector current and its base current, which follows it by 1 / beta."""
    return {"collector": -current, "q1_b": -current / beta, "q1_e": current * (1 + 1 / beta)}


def iip3_dbm(stage: Stage, frequency: float = FREQUENCY_HZ, spacing: float = 5e6) -> float:
    """Input third-order intercept in dBm for two tones at `frequency` and `frequency + spacing`, by Volterra series.

    Q1's collector current is taken as exponential in its inner base-emitter voltage, so its
    second and third derivatives over 2 and 6 are gm^2 / 2 Ic and gm^3 / 6 Ic^2, and its base
    current follows it by 1 / beta.
    The linear stage gives the first-order voltages at both tones. Their square drives second-order
    currents at the spacing and at twice the lower tone, and the linear stage at those frequencies
    turns them into voltages that mix with the tones again. The product at 2 f1 - f2 therefore
    holds the cubic term and the second-order terms, each returned through the whole stage, with
    Ls, the bias node and the DC block as they load the emitter and the base at each frequency.
    The capacitances, Q2 and every other part are linear here. The intercept is the available
    power a tone from the 50 ohm source at which the product would equal the tone at the output.
    """
    if not isinstance(stage, Stage):
        raise ValueError(f"stage: {stage!r} is not a Stage")
    _number("frequency", frequency)
    _number("spacing", spacing)
    if spacing >= frequency:
        raise ValueError(f"spacing: {spacing!r} Hz is not under the frequency of {frequency!r} Hz")
    device = stage.q1
    current = device.collector_current
    second = device.gm ** 2 / (2 * current)
    third = device.gm ** 3 / (6 * current ** 2)
    low, high = frequency, frequency + spacing

    # first order, a 1 V EMF a tone behind the source's 50 ohm
    low_voltage, low_output = _responses(stage, low, {"input": 1 / SYSTEM_OHM})
    high_voltage, _ = _responses(stage, high, {"input": 1 / SYSTEM_OHM})

    # second order, at the spacing and at twice the lower tone
    difference, _ = _responses(stage, high - low, _nonlinear(second * high_voltage * low_voltage.conjugate(),
                                                             device.beta))
    double, _ = _responses(stage, 2 * low, _nonlinear(second * low_voltage ** 2 / 2, device.beta))

    # third order at 2 f1 - f2
    product = (0.75 * third * low_voltage ** 2 * high_voltage.conjugate()
               + second * (low_voltage * difference.conjugate() + high_voltage.conjugate() * double))
    _, product_output = _responses(stage, 2 * low - high, _nonlinear(product, device.beta))

    # For an EMF E a tone the product grows as E^3, so it meets the tone at E^2 = |tone / product|.
    emf_squared = abs(low_output / product_output)
    return 10 * math.log10(emf_squared / (8 * SYSTEM_OHM) / 1e-3)
