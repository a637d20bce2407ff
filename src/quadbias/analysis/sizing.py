"""The LNA core's sizes, from which the netlists and the benches are written, and the sizing that chooses them.

The sizing reads npn13G2 small-signal values from ngspice at the three corners and sizes the
stage in its package with the bipolar noise model. Q1's array and collector current are the least
current that meets the gain, noise and match targets, Cbe and Lg centre the input match over the
corners, the capacitor spread and the ends of the sensitivity table, and RL takes the drop that the
servo holds across it.
"""

import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np

from .bondwires import DownBonds
from .bipolar import (FREQUENCY_HZ, LG_QUALITY, SYSTEM_OHM, BiasNode, Cascode, Package, Stage, iip3_dbm,
                      input_impedance, noise_figure_db, s_parameters, stage_noise_parameters)
from .smallsignal import CORNERS, small_signals


@dataclass(frozen=True)
class LnaSizes:
    """One sizing of the LNA core. The design collector current is stated here and nowhere else."""

    q1_units: int = 4
    q1_nx: int = 4
    q2_units: int = 2
    q2_nx: int = 4
    ic_ma: float = 3.0
    cbe_pf: float = 0.6
    ls_wire_mm: float = 0.8
    lg_nh: float = 12.0
    rl_ohm: float = 250.0
    riso_ohm: float = 5000.0
    c_out_pf: float = 5.0
    c_cascode_pf: float = 5.0
    c_bias_pf: float = 5.0
    c_supply_pf: float = 10.0
    r_supply_ohm: float = 10.0
    c_snubber_pf: float = 0.2
    r_snubber_ohm: float = 100.0

    @property
    def ls_nh(self) -> float:
        """Ls of the down bonds of ls_wire_mm, from their geometry."""
        return _down_bonds(self.ls_wire_mm).imag / (2 * math.pi * FREQUENCY_HZ) * 1e9

    @property
    def ls_quality(self) -> float:
        bonds = _down_bonds(self.ls_wire_mm)
        return bonds.imag / bonds.real


@lru_cache(maxsize=None)
def _down_bonds(length_mm: float) -> complex:
    """The Ls wires' impedance at 1.575 GHz in ohm, kept for each length that the search tries."""
    return DownBonds(length_mm).impedance()


# The plan's preliminary point, before the sizing code settles it
PRELIMINARY = LnaSizes()

# What size_lna() returns, written out so that a build needs no ngspice run; test_sizing holds the two equal.
SIZED = LnaSizes(q1_units=4, q1_nx=4, q2_units=2, q2_nx=4, ic_ma=3.35, cbe_pf=0.55, ls_wire_mm=0.75, lg_nh=12.1,
                 rl_ohm=220.0, riso_ohm=5000.0, c_out_pf=5.0, c_cascode_pf=5.0, c_bias_pf=5.0, c_supply_pf=10.0,
                 r_supply_ohm=10.0, c_snubber_pf=0.2, r_snubber_ohm=100.0)

# Schematic targets of the architecture
S21_TARGET_DB = 17.0
S11_TARGET_DB = -12.0
NF_TARGET_DB = 1.8
# The core's own row on IIP3, at every corner (R20)
IIP3_TARGET_DBM = -12.0

# Corner conditions
# Ic is set by rppd ratios from a reference current that rppd also defines, so it moves inversely
# with rppd's sheet (286 and 234 against 260 ohm per square at wcs and bcs in cornerRES.lib), and
# the reference's drift adds to that, up to the 5 percent design target at the corners' edges and
# the specification's 10 percent in the sensitivity table (R26). RL follows the same sheet and the
# rppd card's tc1 of 170e-6 and tc2 of 0.4e-6 per kelvin from r3_cmc's default tnom of 27 C.
# cap_cmim's cap_carea is 0.9 and 1.1 times typical at bcs and wcs in cornerCAP.lib.
RPPD_SHEET_OHM = {"tt": 260.0, "slow_hot": 286.0, "fast_cold": 234.0}
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
DRIFT_TARGET = 0.05
DRIFT_LIMIT = 0.10
CAPACITOR_FACTOR = {"tt": 1.0, "slow_hot": 1.1, "fast_cold": 0.9}
CAPACITOR_SPREAD = (0.9, 1.0, 1.1)


def current_factor(corner: str, drift: float) -> float:
    """Ic at the corner over its design value, low at slow_hot and high at fast_cold by the sheet and the drift."""
    sheet = RPPD_SHEET_OHM["tt"] / RPPD_SHEET_OHM[corner]
    return sheet * {"tt": 1.0, "slow_hot": 1 - drift, "fast_cold": 1 + drift}[corner]


CURRENT_FACTOR = {corner: current_factor(corner, DRIFT_TARGET) for corner in RPPD_SHEET_OHM}

# Margins that the sizing keeps beyond each target and row, since its model reads S11 about 0.5 dB
# lower and S21 up to 0.07 dB higher than the benches on the kit's parts at slow_hot.
S11_MARGIN_DB = 0.75
S21_MARGIN_DB = 0.1
# The Volterra model read IIP3 0.1 to 0.4 dB over the iip3 bench on the core of 3.15 mA with
# 0.8 mm Ls wires, though 1.3 to 2.1 dB under it on the core that it chose.
IIP3_MARGIN_DB = 0.5

# Ends of the sensitivity table, at which S11 must still meet the specification's row at every
# corner. The Ls wires run 0.1 mm shorter and longer than the chosen ones, and the rf_in wire's
# coupling runs from none to 0.05 nH subtracting. Its sensitivity runs of plus and minus 0.15 nH are
# not among the ends, because the pad placement of R24 holds it near 0.015 nH.
SPECIFICATION_S11_DB = -10.0
LS_END_MM = 0.1
PAD_ENDS_PF = (0.1, 0.2)
GROUND_END_NH = 0.2
COUPLING_ENDS_NH = (0.0, 0.05)
LG_QUALITY_ENDS = (20.0, 60.0)

# The paddle grounds at which both stability rows must hold, the package's own and its end (R25)
STABILITY_GROUNDS_NH = (0.1, GROUND_END_NH)
STABILITY_LEAST = 1.0

# Lengths of the Ls wires that the sizing tries
LS_WIRE_MM = tuple(round(0.6 + 0.05 * step, 2) for step in range(9))

# Candidate Q1 arrays, even unit counts for a symmetric array
CANDIDATE_UNITS = (2, 4, 6, 8)
CANDIDATE_NX = (2, 4, 6, 8, 10)

# Search grids
# The currents are read from ngspice a few steps at a time, so that a low design current costs few runs.
LOWEST_CURRENT_MA = 1.0
CURRENT_STEP_MA = 0.05
STEPS_PER_READ = 5
CBE_LARGEST_PF = 3.0
CBE_COARSE_PF = 0.05
CBE_STEP_PF = 0.01
LG_LARGEST_NH = 40.0
LG_COARSE_NH = 0.5
LG_STEP_NH = 0.1
RL_STEP_OHM = 5.0
PREFILTER_SLACK_DB = 0.5


@dataclass(frozen=True)
class Basis:
    """What the sizing takes as given, in the units of LnaSizes, and the package as the stage model takes it.

    Ls is three bond wires in parallel to the exposed paddle, whose length the sizing chooses.
    Lg is a chip inductor of Q lg_quality followed by the rf_in wire. The package
    holds the rest of the architecture's off-tile table, and benches/offtile.inc states the same
    values. The emitter strap's 0.05 nH and 0.2 ohm are an allowance until the strap computed from
    the drawn core replaces them. The servo holds about 0.75 V across RL, where the architecture
    puts its sense inputs below vdd. The rest of the tile draws 0.45 mA (servo, Rref copy and
    cascode stack 0.3 mA, reference 0.15 mA) in the architecture's budget table. The bias node's
    source and noise are BiasNode's allowance, and Q2's base source is Cascode's.
    """

    strap_l_nh: float = 0.05
    strap_r_ohm: float = 0.2
    load_drop_v: float = 0.75
    total_target_ma: float = 4.5
    total_limit_ma: float = 5.0
    other_ma: float = 0.45
    bias_source_ohm: float = BiasNode.source_ohm
    bias_noise_v: float = BiasNode.noise_v
    cascode_source_ohm: float = Cascode.source_ohm
    lg_quality: float = LG_QUALITY
    package: Package = Package()

    def __post_init__(self):
        for name in ("strap_l_nh", "strap_r_ohm", "load_drop_v", "total_target_ma", "total_limit_ma",
                     "other_ma", "bias_source_ohm", "bias_noise_v", "cascode_source_ohm", "lg_quality"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
                raise ValueError(f"Basis.{name}: {value!r} is not a finite number of zero or more")
        for name in ("load_drop_v", "total_target_ma", "total_limit_ma", "bias_source_ohm",
                     "cascode_source_ohm", "lg_quality"):
            if getattr(self, name) == 0:
                raise ValueError(f"Basis.{name}: must be above zero")
        if not isinstance(self.package, Package):
            raise ValueError(f"Basis.package: {self.package!r} is not a Package")

    @property
    def signal_wire_nh(self) -> float:
        return self.package.signal_wire * 1e9

    @property
    def q1_budget_ma(self) -> float:
        """Q1's largest current, the tile's typical total within the target and its fast_cold one within the limit.

        Every current of the tile is resistor-defined, so all of it rises by fast_cold's factor (R23).
        """
        return min(self.total_target_ma - self.other_ma,
                   self.total_limit_ma / CURRENT_FACTOR["fast_cold"] - self.other_ma)


@dataclass(frozen=True)
class CornerFigures:
    """The sizing's own figures at one corner, at 1.575 GHz and referred to a 290 K source."""

    corner: str
    ic_ma: float
    ropt: float
    xopt: float
    fmin_db: float
    nf_db: float
    zin: complex
    s11_db: float
    s21_db: float


def load_factor(corner: str) -> float:
    """RL at the corner over its typical value."""
    rise = CORNERS[corner][1] - 27.0
    return RPPD_SHEET_OHM[corner] / RPPD_SHEET_OHM["tt"] * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise ** 2)


def _db(value: complex) -> float:
    return 20 * math.log10(abs(value))


def _devices(points, corner):
    """(Q1, Q2) SmallSignal pairs for points of (q1_nx, q1_units, q2_nx, q2_units, ic_ma), at the corner's current."""
    factor = CURRENT_FACTOR[corner]
    flat = []
    for q1_nx, q1_units, q2_nx, q2_units, ic_ma in points:
        flat += [(q1_nx, q1_units, ic_ma * factor), (q2_nx, q2_units, ic_ma * factor)]
    read = small_signals(flat, corner)
    return [(read[index], read[index + 1]) for index in range(0, len(read), 2)]


def _stage(sizes: LnaSizes, devices, corner: str, basis: Basis, capacitor: float | None = None) -> Stage:
    q1, q2 = devices
    capacitor = CAPACITOR_FACTOR[corner] if capacitor is None else capacitor
    load = load_factor(corner)
    return Stage(
        q1=q1.device, lg=sizes.lg_nh * 1e-9, ls=sizes.ls_nh * 1e-9, cbe=sizes.cbe_pf * 1e-12 * capacitor,
        strap_l=basis.strap_l_nh * 1e-9, strap_r=basis.strap_r_ohm,
        lg_quality=basis.lg_quality, ls_quality=sizes.ls_quality,
        bias=BiasNode(riso=sizes.riso_ohm, c_bias=sizes.c_bias_pf * 1e-12 * capacitor,
                      source_ohm=basis.bias_source_ohm, noise_v=basis.bias_noise_v),
        cascode=Cascode(q2.device, sizes.rl_ohm * load, sizes.c_out_pf * 1e-12 * capacitor,
                        sizes.c_cascode_pf * 1e-12 * capacitor, source_ohm=basis.cascode_source_ohm,
                        c_supply=sizes.c_supply_pf * 1e-12 * capacitor, r_supply=sizes.r_supply_ohm * load,
                        c_snubber=sizes.c_snubber_pf * 1e-12 * capacitor, r_snubber=sizes.r_snubber_ohm * load),
        package=basis.package,
        temperature_k=CORNERS[corner][1] + 273.15,
    )


def stage(sizes: LnaSizes, corner: str = "tt", basis: Basis = Basis(), capacitor: float | None = None) -> Stage:
    """The bipolar stage model of the sized core at a corner, with the corner's current, RL and capacitors."""
    if not isinstance(sizes, LnaSizes):
        raise ValueError(f"sizes: {sizes!r} is not an LnaSizes")
    if corner not in CORNERS:
        raise ValueError(f"corner: {corner!r} is not one of {', '.join(CORNERS)}")
    point = (sizes.q1_nx, sizes.q1_units, sizes.q2_nx, sizes.q2_units, sizes.ic_ma)
    return _stage(sizes, _devices([point], corner)[0], corner, basis, capacitor)


def moved(sizes: LnaSizes, basis: Basis, end: dict):
    """The sizes and the basis at one end of the sensitivity table, such as {"pad_pf": 0.2}."""
    if not isinstance(end, dict) or len(end) != 1:
        raise ValueError(f"end: {end!r} is not one change of the sensitivity table")
    [(name, value)] = end.items()
    package = basis.package
    if name == "ls_wire_mm":
        return replace(sizes, ls_wire_mm=value), basis
    if name == "lg_quality":
        return sizes, replace(basis, lg_quality=value)
    if name == "pad_pf":
        return sizes, replace(basis, package=replace(package, pad=value * 1e-12))
    if name == "ground_nh":
        return sizes, replace(basis, package=replace(package, ground=value * 1e-9))
    if name == "coupling_nh":
        return sizes, replace(basis, package=replace(package, coupling=value * 1e-9))
    raise ValueError(f"end: {name!r} is not a change that the sensitivity table makes")


def sensitivity_ends(sizes: LnaSizes) -> tuple:
    """The ends of the sensitivity table at which S11 must meet the specification's row, for these sizes."""
    return (
        {"ls_wire_mm": round(sizes.ls_wire_mm - LS_END_MM, 3)},
        {"ls_wire_mm": round(sizes.ls_wire_mm + LS_END_MM, 3)},
        *[{"pad_pf": pad} for pad in PAD_ENDS_PF],
        {"ground_nh": GROUND_END_NH},
        *[{"coupling_nh": coupling} for coupling in COUPLING_ENDS_NH],
        *[{"lg_quality": quality} for quality in LG_QUALITY_ENDS],
    )


def _limit(decibels: float) -> float:
    return 10 ** (decibels / 20)


def _cases(sizes: LnaSizes, basis: Basis, ends=None):
    """(corner, capacitor factor, sizes, basis, largest |S11|) for every case that the match must meet."""
    ends = sensitivity_ends(sizes) if ends is None else ends
    cases = [(corner, capacitor, sizes, basis, _limit(S11_TARGET_DB - S11_MARGIN_DB))
             for corner in CORNERS for capacitor in CAPACITOR_SPREAD]
    for end in ends:
        moved_sizes, moved_basis = moved(sizes, basis, end)
        cases += [(corner, CAPACITOR_FACTOR[corner], moved_sizes, moved_basis,
                   _limit(SPECIFICATION_S11_DB - S11_MARGIN_DB))
                  for corner in CORNERS]
    return cases


def _centred_match(sizes: LnaSizes, devices: dict, basis: Basis, ends=None, cases=None):
    """Cbe and Lg on their grids that keep |S11| furthest inside its limit over every case.

    The cases are the corners with the capacitors at each end of their spread, against the schematic
    target, and the corners at each end of the sensitivity table, against the specification's row.
    Each |S11| is taken over its own limit, and the largest of those ratios is made smallest.
    Zin is a bilinear function of any one branch admittance, so three solves per case give it
    at every Cbe, and Lg's chip inductor adds its own series impedance ahead of the rf_in wire.
    A coarse grid finds the region and a fine one the point. Returns (cbe_pf, lg_nh, the largest
    ratio), or None when the best match needs more Cbe or Lg than the search allows. Given `cases`,
    it centres the match on those alone.
    """
    omega = 2 * math.pi * FREQUENCY_HZ
    wire = basis.signal_wire_nh
    probes = (0.0, 0.5, 1.0)
    maps = []
    for corner, capacitor, case_sizes, case_basis, limit in (_cases(sizes, basis, ends) if cases is None else cases):
        zs = [input_impedance(_stage(replace(case_sizes, cbe_pf=probe, lg_nh=wire), devices[corner], corner,
                                     case_basis, capacitor)) for probe in probes]
        # Z(x) = (a + b x) / (1 + c x) through the three probes
        matrix = np.array([[1, x, -x * z] for x, z in zip(probes, zs)], complex)
        per_nanohenry = 1e-9 * (omega / case_basis.lg_quality + 1j * omega)
        maps.append((*np.linalg.solve(matrix, np.array(zs, complex)), per_nanohenry, limit))

    def worst(cbe, lg):
        ratios = []
        for a, b, c, per_nanohenry, limit in maps:
            z = (a + b * cbe[:, None]) / (1 + c * cbe[:, None]) + (lg[None, :] - wire) * per_nanohenry
            ratios.append(np.abs((z - SYSTEM_OHM) / (z + SYSTEM_OHM)) / limit)
        return np.max(ratios, axis=0)

    coarse_cbe = np.arange(0.0, CBE_LARGEST_PF + 1e-9, CBE_COARSE_PF)
    coarse_lg = np.arange(math.ceil(wire / LG_COARSE_NH - 1e-9) * LG_COARSE_NH, LG_LARGEST_NH + 1e-9, LG_COARSE_NH)
    coarse = worst(coarse_cbe, coarse_lg)
    row, column = np.unravel_index(np.argmin(coarse), coarse.shape)
    if row == len(coarse_cbe) - 1 or column == len(coarse_lg) - 1:
        return None
    fine_cbe = np.round(coarse_cbe[row] + np.arange(-CBE_COARSE_PF, CBE_COARSE_PF + 1e-9, CBE_STEP_PF), 2)
    fine_lg = np.round(coarse_lg[column] + np.arange(-LG_COARSE_NH, LG_COARSE_NH + 1e-9, LG_STEP_NH), 1)
    fine_cbe, fine_lg = fine_cbe[fine_cbe >= 0], fine_lg[fine_lg >= wire - 1e-9]
    fine = worst(fine_cbe, fine_lg)
    row, column = np.unravel_index(np.argmin(fine), fine.shape)
    return float(fine_cbe[row]), float(fine_lg[column]), float(fine[row, column])


def _drop_limited_rl(ic_ma: float, basis: Basis) -> float:
    """The largest RL on its step whose drop at the design current stays within the servo's."""
    return math.floor(basis.load_drop_v / (ic_ma * 1e-3) / RL_STEP_OHM + 1e-9) * RL_STEP_OHM


# Trials and stability verdicts for the life of the process, since a change of the budget alone leaves them as they are
_TRIALS: dict = {}
_STABLE: dict = {}


def _trial(q1_nx, q1_units, ic_ma, ls_wire_mm, devices, basis):
    key = (q1_nx, q1_units, round(float(ic_ma), 3), ls_wire_mm,
           replace(basis, total_target_ma=1.0, total_limit_ma=1.0, other_ma=0.0))
    if key not in _TRIALS:
        _TRIALS[key] = _untried(q1_nx, q1_units, ic_ma, ls_wire_mm, devices, basis)
    return _TRIALS[key]


def _untried(q1_nx, q1_units, ic_ma, ls_wire_mm, devices, basis):
    """Sizes with the drop-limited RL and the centred match for one Q1 array, current and Ls, and their slow_hot NF.

    Returns (sizes, NF at slow_hot), with None for the sizes when they miss a target or the match
    lies outside the search.
    """
    trial = replace(PRELIMINARY, q1_nx=q1_nx, q1_units=q1_units, ic_ma=round(float(ic_ma), 3), ls_wire_mm=ls_wire_mm,
                    rl_ohm=_drop_limited_rl(ic_ma, basis))

    # slow_hot alone first
    # The match centred on slow_hot alone gives about the most gain that any centring can, so a
    # trial that misses S21 or NF there by more than PREFILTER_SLACK_DB is not centred over every
    # case. That keeps the search over arrays, currents and Ls wires to minutes.
    quick = _centred_match(trial, devices, basis, cases=[("slow_hot", CAPACITOR_FACTOR["slow_hot"], trial, basis, 1.0)])
    if quick is None:
        return None, math.inf
    slow_hot = _stage(replace(trial, cbe_pf=quick[0], lg_nh=quick[1]), devices["slow_hot"], "slow_hot", basis)
    if (_db(s_parameters(slow_hot)[1]) < S21_TARGET_DB + S21_MARGIN_DB - PREFILTER_SLACK_DB
            or noise_figure_db(slow_hot) > NF_TARGET_DB + PREFILTER_SLACK_DB):
        return None, math.inf

    match = _centred_match(trial, devices, basis)
    if match is None:
        return None, math.inf
    trial = replace(trial, cbe_pf=match[0], lg_nh=match[1])
    slow_hot = _stage(trial, devices["slow_hot"], "slow_hot", basis)
    noise = noise_figure_db(slow_hot)
    meets = (match[2] <= 1 and _db(s_parameters(slow_hot)[1]) >= S21_TARGET_DB + S21_MARGIN_DB
             and noise <= NF_TARGET_DB
             and all(iip3_dbm(_stage(trial, devices[corner], corner, basis)) >= IIP3_TARGET_DBM + IIP3_MARGIN_DB
                     for corner in CORNERS))
    return (trial if meets else None), noise


def stability(sizes: LnaSizes, ground_nh: float) -> tuple:
    """The least Edwards-Sinsky factors to 6 and to 60 GHz over the corners, by the sp bench with that paddle ground."""
    from . import benches

    figures = benches.figures("sp", sizes, ("mu_min", "mu_wide_min"), {"ground_inductance": f"{ground_nh:g}n"})
    return (min(corner["mu_min"] for corner in figures.values()),
            min(corner["mu_wide_min"] for corner in figures.values()))


def stable(sizes: LnaSizes) -> bool:
    """Whether both stability rows hold with every paddle ground of STABILITY_GROUNDS_NH."""
    if sizes not in _STABLE:
        _STABLE[sizes] = all(min(stability(sizes, ground)) >= STABILITY_LEAST for ground in STABILITY_GROUNDS_NH)
    return _STABLE[sizes]


def _read(points):
    """Devices of each point at every corner, one ngspice run per corner."""
    by_corner = {corner: _devices(points, corner) for corner in CORNERS}
    return [{corner: by_corner[corner][index] for corner in CORNERS} for index in range(len(points))]


def size_lna(basis: Basis = Basis()) -> LnaSizes:
    """Size the LNA core at the corners, or raise ValueError when no Q1 array meets the targets within the budget.

    The sizes meet S21 of at least 17 dB and NF of at most 1.8 dB at slow_hot, where Ic runs at
    0.864 of its design value, S11 of at most -12 dB at every corner with the capacitors at each
    end of their spread, the specification's -10 dB at each end of the sensitivity table, and
    IIP3 of at least -12 dBm at every corner, at the least collector current, because the current
    is what the budget limits. S11 and S21 keep the
    margins for the model's error beyond their limits. Ropt need not lie at 50 ohm. Both stability
    rows must hold in the sp bench with the paddle ground at 0.1 and at 0.2 nH (R25). Cbe and Lg
    centre the match anew for every trial, since both move with the array, the current and Ls. RL is
    the drop-limited value, the largest on its step whose drop at the design current stays within
    the servo's, because Q2's headroom limits the drop and not RL, and a larger RL gives more gain.

    Every array and every length of the Ls wires is tried at each current on the grid from the
    lowest upwards, and the first current at which any of them meets the targets is the design
    current. The targets need not hold at every current above the least one, because the centred
    Cbe moves NF by tenths of a dB from one step to the next, so a coarser search could step over
    the least current. Between the trials that meet the targets at that current the lower NF at
    slow_hot wins, as long as it is stable, which the sp bench decides. The devices are read a few
    current steps at a time, in one ngspice run per corner.
    """
    if not isinstance(basis, Basis):
        raise ValueError(f"basis: {basis!r} is not a Basis")
    budget = basis.q1_budget_ma
    if budget < LOWEST_CURRENT_MA:
        raise ValueError(f"the budget leaves Q1 {budget:.2f} mA, under the {LOWEST_CURRENT_MA} mA "
                         "that the search starts from")
    q2 = (PRELIMINARY.q2_nx, PRELIMINARY.q2_units)
    arrays = [(nx, units) for units in CANDIDATE_UNITS for nx in CANDIDATE_NX]
    steps = math.floor((budget - LOWEST_CURRENT_MA) / CURRENT_STEP_MA + 1e-9)
    currents = [round(LOWEST_CURRENT_MA + step * CURRENT_STEP_MA, 3) for step in range(steps + 1)]

    for start in range(0, len(currents), STEPS_PER_READ):
        batch = currents[start:start + STEPS_PER_READ]
        points = [(nx, units, *q2, current) for current in batch for nx, units in arrays]
        devices = dict(zip(points, _read(points)))
        for current in batch:
            met = []
            for length in LS_WIRE_MM:
                for nx, units in arrays:
                    trial, noise = _trial(nx, units, current, length, devices[(nx, units, *q2, current)], basis)
                    if trial is not None:
                        met.append((noise, trial))
            for _, trial in sorted(met, key=lambda entry: entry[0]):
                if stable(trial):
                    return trial
    raise ValueError(f"no Q1 array from {CANDIDATE_UNITS[0]} to {CANDIDATE_UNITS[-1]} units of Nx "
                     f"{CANDIDATE_NX[0]} to {CANDIDATE_NX[-1]} with Ls wires of {LS_WIRE_MM[0]} to "
                     f"{LS_WIRE_MM[-1]} mm meets S21 of {S21_TARGET_DB} dB and NF of {NF_TARGET_DB} dB at "
                     f"slow_hot, S11 of {S11_TARGET_DB} dB and IIP3 of {IIP3_TARGET_DBM} dBm at every corner and "
                     f"both stability rows from {LOWEST_CURRENT_MA} mA up to Q1's budget of {budget:.2f} mA")


def corner_figures(sizes: LnaSizes, basis: Basis = Basis()) -> dict:
    """CornerFigures of the sized core at each corner, with the corner's current, RL and capacitors."""
    figures = {}
    for corner in CORNERS:
        model = stage(sizes, corner, basis)
        noise = stage_noise_parameters(model)
        s11, s21 = s_parameters(model)
        figures[corner] = CornerFigures(
            corner=corner, ic_ma=sizes.ic_ma * CURRENT_FACTOR[corner], ropt=noise.ropt, xopt=noise.xopt,
            fmin_db=noise.fmin_db, nf_db=noise_figure_db(model), zin=input_impedance(model),
            s11_db=_db(s11), s21_db=_db(s21))
    return figures


def worst_s11_db(sizes: LnaSizes, basis: Basis = Basis()) -> float:
    """The largest S11 over the corners with the capacitors at each end of their spread."""
    return max(_db(s_parameters(stage(sizes, corner, basis, capacitor))[0])
               for corner in CORNERS for capacitor in CAPACITOR_SPREAD)


def end_s11_db(sizes: LnaSizes, end: dict, basis: Basis = Basis()) -> float:
    """The largest S11 over the corners at one end of the sensitivity table."""
    moved_sizes, moved_basis = moved(sizes, basis, end)
    return max(_db(s_parameters(stage(moved_sizes, corner, moved_basis))[0]) for corner in CORNERS)


def match_ratio(sizes: LnaSizes, basis: Basis = Basis(), ends=None) -> float:
    """The largest |S11| over its own limit in every case of the centred match, 1 at a limit."""
    return max(abs(s_parameters(stage(case_sizes, corner, case_basis, capacitor))[0]) / limit
               for corner, capacitor, case_sizes, case_basis, limit in _cases(sizes, basis, ends))


def misses(figures: dict, ic_ma: float, basis: Basis = Basis()) -> list:
    """The targets that corner figures and a design current miss, one sentence each."""
    tt, slow_hot = figures["tt"], figures["slow_hot"]
    found = []
    if tt.zin.real >= SYSTEM_OHM:
        found.append(f"Re(Zin) at tt is {tt.zin.real:.1f} ohm, not under {SYSTEM_OHM:.0f} ohm")
    if slow_hot.s21_db < S21_TARGET_DB:
        found.append(f"S21 at slow_hot is {slow_hot.s21_db:.2f} dB, under the {S21_TARGET_DB:.0f} dB target")
    for corner in CORNERS:
        if figures[corner].s11_db > S11_TARGET_DB:
            found.append(f"S11 at {corner} is {figures[corner].s11_db:.2f} dB, over the {S11_TARGET_DB:.0f} dB target")
    if slow_hot.nf_db > NF_TARGET_DB:
        found.append(f"NF at slow_hot is {slow_hot.nf_db:.2f} dB, over the {NF_TARGET_DB} dB target")
    if ic_ma > basis.q1_budget_ma + 1e-9:
        found.append(f"Q1's {ic_ma} mA is over the budget's {basis.q1_budget_ma:.2f} mA")
    return found


def margins(sizes: LnaSizes, basis: Basis = Basis()) -> dict:
    """How far the sizes lie inside every target, by the sizing's model and the sp bench, positive where met.

    The figures are in dB or dBm, the stability factors as such and the supply in mA. The model's
    own margins kept beyond each target are not taken off.
    """
    figures = corner_figures(sizes, basis)
    found = {
        "S21 at slow_hot (dB)": figures["slow_hot"].s21_db - S21_TARGET_DB,
        "NF at slow_hot (dB)": NF_TARGET_DB - figures["slow_hot"].nf_db,
        "S11 over the corners and the capacitor spread (dB)": S11_TARGET_DB - worst_s11_db(sizes, basis),
    }
    for end in sensitivity_ends(sizes):
        [(name, value)] = end.items()
        found[f"S11 with {name} at {value:g} (dB)"] = SPECIFICATION_S11_DB - end_s11_db(sizes, end, basis)
    for corner in CORNERS:
        found[f"IIP3 at {corner} (dB)"] = iip3_dbm(stage(sizes, corner, basis)) - IIP3_TARGET_DBM
    found["supply at fast_cold (mA)"] = (basis.total_limit_ma
                                         - (sizes.ic_ma + basis.other_ma) * CURRENT_FACTOR["fast_cold"])
    for ground in STABILITY_GROUNDS_NH:
        band, wide = stability(sizes, ground)
        found[f"stability to 6 GHz with {ground:g} nH of ground"] = band - STABILITY_LEAST
        found[f"stability to 60 GHz with {ground:g} nH of ground"] = wide - STABILITY_LEAST
    return found
