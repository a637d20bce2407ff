"""The LNA core: the npn13G2 cascode with its on-tile load, capacitors and isolation resistor.

Every element is one of our primitives, sized from an `LnaSizes`, so a new sizing
gives a new core and a new name. The resistors and capacitors are chosen for their
values from the kit's typical model figures below. The core has no layout yet, so
its children are not placed, and only the netlist writers use it.
"""

import math
from dataclasses import dataclass

from ..analysis.bondwires import DownBonds
from ..analysis.sizing import CURRENT_FACTOR, Basis, LnaSizes
from ..cell import Cell, Instance
from ..geometry import name_text, on_nm
from ..primitives import MimCap, ResistorString
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import rule
from .hbt_array import HbtArray

# Typical figures of the kit's ngspice models at 27 C, which the value choices aim at.
# The rppd sheet resistance is rsh_rppd of the typical section of cornerRES.lib. Each end adds
# rzspec of the rppd subcircuit, in ohm um over the drawn width, and the subcircuit and its
# r3_cmc card widen the body by 6 nm each. The cap_cmim area density is cap_carea of the typical
# section of cornerCAP.lib, and the perimeter term is CJSW of the cmim_core card.
RPPD_SHEET_OHM = 260.0
RPPD_END_OHM_UM = 35.0
RPPD_WIDENING_UM = 0.012
MIM_AREA_FF_PER_UM2 = 1.5
MIM_PERIMETER_FF_PER_UM = 0.04

# Two 4 um segments in parallel carry the collector current, as in the catalogue's load string.
LOAD_WIDTH_UM = 4.0
LOAD_SEGMENTS = 2

# Riso carries only Q1's base current.
ISOLATION_WIDTH_UM = 1.0
ISOLATION_SEGMENTS = 4

# The supply decoupling's damping resistor is a few ohms, so wide parallel segments keep each
# segment long enough to draw.
DAMPING_WIDTH_UM = 10.0
DAMPING_SEGMENTS = 3

# The collector snubber's resistor carries no DC, and one segment of 2 um stays long enough to draw.
SNUBBER_WIDTH_UM = 2.0
SNUBBER_SEGMENTS = 1

PORTS = ("rf_in", "emit", "rf_out", "vdd", "gnd", "vbias", "vcas")

GENERATED_INCLUDE = "lna_design.inc"


def rppd_ohm(string: ResistorString) -> float:
    """Resistance of an rppd string from the typical figures."""
    squares = string.length / (string.width + RPPD_WIDENING_UM)
    segment = RPPD_SHEET_OHM * squares + 2 * RPPD_END_OHM_UM / string.width
    if string.connection == "series":
        return segment * string.segments
    return segment / string.segments


def rppd_string(target_ohm: float, width: float, segments: int, connection: str = "series") -> ResistorString:
    """The rppd string of the given segments whose length on the grid comes nearest the target."""
    segment_ohm = target_ohm / segments if connection == "series" else target_ohm * segments
    body_ohm = segment_ohm - 2 * RPPD_END_OHM_UM / width
    length = body_ohm / RPPD_SHEET_OHM * (width + RPPD_WIDENING_UM)
    grid = round(length / tech.GRID_UM) * tech.GRID_UM
    return ResistorString("rppd", width, on_nm(grid), segments, connection)


def mim_ff(cap: MimCap) -> float:
    """Capacitance of a MIM array from the typical figures."""
    unit = MIM_AREA_FF_PER_UM2 * cap.width * cap.length + MIM_PERIMETER_FF_PER_UM * 2 * (cap.width + cap.length)
    return cap.units * unit


def mim_cap(target_pf: float) -> MimCap:
    """Equal square cap_cmim units for the target, as few as the largest device area (MIM.g) allows.

    Several units stand in rows as near to a square as their count allows.
    """
    target_ff = 1000 * target_pf
    units = max(1, math.ceil(target_ff / (MIM_AREA_FF_PER_UM2 * rule("MIM.g"))))

    # side of a square unit from its area and perimeter terms
    perimeter = 4 * MIM_PERIMETER_FF_PER_UM
    root = math.sqrt(perimeter ** 2 + 4 * MIM_AREA_FF_PER_UM2 * target_ff / units)
    side = (root - perimeter) / (2 * MIM_AREA_FF_PER_UM2)
    side = on_nm(round(side / tech.GRID_UM) * tech.GRID_UM)

    rows = max(count for count in range(1, math.isqrt(units) + 1) if units % count == 0)
    return MimCap(side, side, units, rows)


@dataclass(frozen=True)
class LnaCore(Cell):
    sizes: LnaSizes

    def __post_init__(self):
        if not isinstance(self.sizes, LnaSizes):
            raise ValueError(f"sizes: {self.sizes!r} is not an LnaSizes")
        # Build every child once here, so that a sizing that no primitive can take is refused at once.
        self.instances()

    @property
    def name(self) -> str:
        sizes = self.sizes
        return (f"lna_core_q1_nx{sizes.q1_nx}_{sizes.q1_units}_q2_nx{sizes.q2_nx}_{sizes.q2_units}"
                f"_rl{name_text(sizes.rl_ohm)}_riso{name_text(sizes.riso_ohm)}_cbe{name_text(sizes.cbe_pf)}"
                f"_cout{name_text(sizes.c_out_pf)}_ccascode{name_text(sizes.c_cascode_pf)}"
                f"_cbias{name_text(sizes.c_bias_pf)}_csupply{name_text(sizes.c_supply_pf)}"
                f"_rsupply{name_text(sizes.r_supply_ohm)}_csnubber{name_text(sizes.c_snubber_pf)}"
                f"_rsnubber{name_text(sizes.r_snubber_ohm)}")

    @property
    def ports(self) -> tuple:
        return PORTS

    @property
    def input_device(self) -> HbtArray:
        return HbtArray("npn13G2", self.sizes.q1_nx, (self.sizes.q1_units,))

    @property
    def cascode_device(self) -> HbtArray:
        return HbtArray("npn13G2", self.sizes.q2_nx, (self.sizes.q2_units,))

    @property
    def load(self) -> ResistorString:
        return rppd_string(self.sizes.rl_ohm, LOAD_WIDTH_UM, LOAD_SEGMENTS, "parallel")

    @property
    def isolation(self) -> ResistorString:
        return rppd_string(self.sizes.riso_ohm, ISOLATION_WIDTH_UM, ISOLATION_SEGMENTS)

    @property
    def base_emitter(self) -> MimCap:
        return mim_cap(self.sizes.cbe_pf)

    @property
    def output_coupling(self) -> MimCap:
        return mim_cap(self.sizes.c_out_pf)

    @property
    def cascode_decoupling(self) -> MimCap:
        return mim_cap(self.sizes.c_cascode_pf)

    @property
    def bias_decoupling(self) -> MimCap:
        return mim_cap(self.sizes.c_bias_pf)

    @property
    def supply_decoupling(self) -> MimCap:
        return mim_cap(self.sizes.c_supply_pf)

    @property
    def supply_damping(self) -> ResistorString:
        return rppd_string(self.sizes.r_supply_ohm, DAMPING_WIDTH_UM, DAMPING_SEGMENTS, "parallel")

    @property
    def snubber_capacitor(self) -> MimCap:
        return mim_cap(self.sizes.c_snubber_pf)

    @property
    def snubber_resistor(self) -> ResistorString:
        return rppd_string(self.sizes.r_snubber_ohm, SNUBBER_WIDTH_UM, SNUBBER_SEGMENTS)

    def instances(self) -> list:
        # Every child sits at the origin until the core has a layout.
        # Each MIM's bottom plate goes to the quieter or lower-impedance node.
        children = [
            ("q1", self.input_device, {"c": "cascode", "b": "rf_in", "e": "emit", "sub": "gnd"}),
            ("q2", self.cascode_device, {"c": "collector", "b": "vcas", "e": "cascode", "sub": "gnd"}),
            ("rl", self.load, {"a": "vdd", "b": "collector", "rail": "gnd", "sub": "gnd"}),
            ("riso", self.isolation, {"a": "vbias", "b": "rf_in", "rail": "gnd", "sub": "gnd"}),
            ("cbe", self.base_emitter, {"top": "rf_in", "bottom": "emit"}),
            ("cout", self.output_coupling, {"top": "collector", "bottom": "rf_out"}),
            ("ccascode", self.cascode_decoupling, {"top": "vcas", "bottom": "gnd"}),
            ("cbias", self.bias_decoupling, {"top": "vbias", "bottom": "gnd"}),
            # The series resistor damps the decoupling against the supply bond wire (R16).
            ("csupply", self.supply_decoupling, {"top": "vdd", "bottom": "damping"}),
            ("rsupply", self.supply_damping, {"a": "damping", "b": "gnd", "rail": "gnd", "sub": "gnd"}),
            # The snubber loads the collector above the band, where the pads' return through the
            # paddle's down bonds would otherwise take the stability factor under 1 near 13 GHz.
            ("rsnubber", self.snubber_resistor, {"a": "collector", "b": "snubber", "rail": "gnd", "sub": "gnd"}),
            ("csnubber", self.snubber_capacitor, {"top": "snubber", "bottom": "gnd"}),
        ]
        return [Instance(name, cell, 0, 0, nets) for name, cell, nets in children]


def design_include(sizes: LnaSizes, generator: str, basis: Basis = Basis()) -> str:
    """The bench parameters that follow the sizes and the package's geometry.

    They are Lg, the collector current at each corner, the strap, and the bond wires: Ls of the
    three down bonds with each wire's share of it, their couplings and quality factor, and the
    quality factors of the other wires from their skin-effect loss. The emitter strap is the
    sizing's allowance until the strap of the drawn core replaces it.
    """
    bonds = DownBonds(sizes.ls_wire_mm)
    if bonds.count != 3:
        raise ValueError(f"the bench's Ls holds three wires, not {bonds.count}")
    matrix = bonds.matrix_nh()
    package = basis.package
    lines = [
        f"* {GENERATED_INCLUDE}",
        f"* Generated by {generator} from the LNA core's sizes and the package's geometry; edit those, not this file.",
        f"* {sizes!r}",
        "",
        f".param design_collector_current = {sizes.ic_ma:g}m",
        *[f".param {corner}_collector_current = {sizes.ic_ma * CURRENT_FACTOR[corner]:.6g}m"
          for corner in ("slow_hot", "fast_cold")],
        f".param lg_inductance = {sizes.lg_nh:g}n",
        f".param strap_inductance = {basis.strap_l_nh:g}n",
        f".param strap_resistance = {basis.strap_r_ohm:g}",
        "",
        f"* Ls, three down bonds of {sizes.ls_wire_mm:g} mm",
        f".param ls_inductance = {sizes.ls_nh:.6g}n",
        f".param ls_wire_ratio = {matrix[0, 0] / sizes.ls_nh:.6g}",
        f".param ls_neighbour_coupling = {matrix[0, 1] / matrix[0, 0]:.6g}",
        f".param ls_far_coupling = {matrix[0, 2] / matrix[0, 0]:.6g}",
        f".param ls_wire_quality = {bonds.wire_quality:.6g}",
        "",
        "* quality factors of the other bond wires at 1.575 GHz from their skin-effect loss",
        f".param signal_wire_quality = {package.signal_quality:.6g}",
        f".param supply_wire_quality = {package.supply_quality:.6g}",
        f".param ground_wire_quality = {package.ground_quality:.6g}",
    ]
    return "\n".join(lines) + "\n"
