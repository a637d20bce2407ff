"""The LNA core's sizes, from which the netlists and the benches are written, and the sizing that chooses them.

The sizing reads npn13G2 small-signal values from ngspice at the three corners and sizes the
stage with the bipolar noise model. Q1's array and collector current give a 50 ohm noise-optimal
source resistance at tt, Cbe and Lg centre the input match over the corners and the capacitor
spread, and RL is set for gain at slow_hot within the drop that the servo holds across it.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

from .bipolar import (FREQUENCY_HZ, LG_QUALITY, SYSTEM_OHM, BiasNode, Cascode, Stage, input_impedance,
                      noise_figure_db, s_parameters, stage_noise_parameters)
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
    ls_nh: float = 0.5
    lg_nh: float = 12.0
    rl_ohm: float = 250.0
    riso_ohm: float = 5000.0
    c_out_pf: float = 5.0
    c_cascode_pf: float = 5.0
    c_bias_pf: float = 5.0
    c_supply_pf: float = 10.0
    r_supply_ohm: float = 10.0


# The plan's preliminary point, before the sizing code settles it
PRELIMINARY = LnaSizes()

# What size_lna() returns, written out so that a build needs no ngspice run; test_sizing holds the two equal.
SIZED = LnaSizes(q1_units=2, q1_nx=8, q2_units=2, q2_nx=4, ic_ma=3.1, cbe_pf=1.02, ls_nh=0.5, lg_nh=8.4,
                 rl_ohm=240.0, riso_ohm=5000.0, c_out_pf=5.0, c_cascode_pf=5.0, c_bias_pf=5.0)

# Schematic targets of the architecture
ROPT_OHM = 50.0
ROPT_TOLERANCE = 0.05
S21_TARGET_DB = 17.0
S11_TARGET_DB = -12.0
NF_TARGET_DB = 1.8

# Corner conditions
# Ic is set by rppd ratios from a reference current that rppd also defines, so rppd's wcs sheet
# (286 against 260 ohm per square in cornerRES.lib) leaves Ic about 10 percent low at slow_hot and
# its bcs sheet (234) about 10 percent high at fast_cold. RL follows the same sheet and the rppd
# card's tc1 of 170e-6 and tc2 of 0.4e-6 per kelvin from r3_cmc's default tnom of 27 C.
# cap_cmim's cap_carea is 0.9 and 1.1 times typical at bcs and wcs in cornerCAP.lib.
CURRENT_FACTOR = {"tt": 1.0, "slow_hot": 0.9, "fast_cold": 1.1}
RPPD_SHEET_OHM = {"tt": 260.0, "slow_hot": 286.0, "fast_cold": 234.0}
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
CAPACITOR_FACTOR = {"tt": 1.0, "slow_hot": 1.1, "fast_cold": 0.9}
CAPACITOR_SPREAD = (0.9, 1.0, 1.1)

# Candidate Q1 arrays, even unit counts for a symmetric array
CANDIDATE_UNITS = (2, 4, 6, 8)
CANDIDATE_NX = (2, 4, 6, 8, 10)

# Search grids
COARSE_STEP_MA = 0.5
LOWEST_CURRENT_MA = 1.0
FINE_STEP_MA = 0.05
FINE_POINTS = 6
FINALISTS = 3
CBE_LARGEST_PF = 3.0
CBE_COARSE_PF = 0.05
CBE_STEP_PF = 0.01
LG_LARGEST_NH = 40.0
LG_COARSE_NH = 0.5
LG_STEP_NH = 0.1
RL_STEP_OHM = 5.0


@dataclass(frozen=True)
class Basis:
    """What the sizing takes as given, in the units of LnaSizes.

    Ls is the bond wire and package ground, about 0.5 nH. The emitter strap's 0.05 nH and 0.2 ohm
    are an allowance until the strap computed from the drawn core replaces them. The servo holds
    about 0.75 V across RL, where the architecture puts its sense inputs below vdd. The rest of the
    tile draws 0.45 mA (servo, Rref copy and cascode stack 0.3 mA, reference 0.15 mA) in the
    architecture's budget table. The bias node's source and noise are BiasNode's allowance.
    """

    ls_nh: float = 0.5
    strap_l_nh: float = 0.05
    strap_r_ohm: float = 0.2
    load_drop_v: float = 0.75
    total_target_ma: float = 4.5
    total_limit_ma: float = 5.0
    other_ma: float = 0.45
    bias_source_ohm: float = BiasNode.source_ohm
    bias_noise_v: float = BiasNode.noise_v

    def __post_init__(self):
        for name in ("ls_nh", "strap_l_nh", "strap_r_ohm", "load_drop_v", "total_target_ma", "total_limit_ma",
                     "other_ma", "bias_source_ohm", "bias_noise_v"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
                raise ValueError(f"Basis.{name}: {value!r} is not a finite number of zero or more")
        for name in ("ls_nh", "load_drop_v", "total_target_ma", "total_limit_ma", "bias_source_ohm"):
            if getattr(self, name) == 0:
                raise ValueError(f"Basis.{name}: must be above zero")

    @property
    def q1_budget_ma(self) -> float:
        """Q1's largest current, with the rest of the tile within the target and Ic 10 percent high within the limit."""
        return min(self.total_target_ma - self.other_ma,
                   (self.total_limit_ma - self.other_ma) / CURRENT_FACTOR["fast_cold"])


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
    return Stage(
        q1=q1.device, lg=sizes.lg_nh * 1e-9, ls=sizes.ls_nh * 1e-9, cbe=sizes.cbe_pf * 1e-12 * capacitor,
        strap_l=basis.strap_l_nh * 1e-9, strap_r=basis.strap_r_ohm,
        bias=BiasNode(riso=sizes.riso_ohm, c_bias=sizes.c_bias_pf * 1e-12 * capacitor,
                      source_ohm=basis.bias_source_ohm, noise_v=basis.bias_noise_v),
        cascode=Cascode(q2.device, sizes.rl_ohm * load_factor(corner), sizes.c_out_pf * 1e-12 * capacitor,
                        sizes.c_cascode_pf * 1e-12 * capacitor),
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


def _centred_match(sizes: LnaSizes, devices: dict, basis: Basis):
    """Cbe and Lg on their grids that make the largest |S11| over the corners and the capacitor spread smallest.

    Zin is a bilinear function of any one branch admittance, so three solves per case give it
    at every Cbe, and Lg adds its own series impedance. A coarse grid finds the region and a
    fine one the point. Returns (cbe_pf, lg_nh, worst |S11|), or None when the best match needs
    more Cbe or Lg than the search allows.
    """
    omega = 2 * math.pi * FREQUENCY_HZ
    per_nanohenry = 1e-9 * (omega / LG_QUALITY + 1j * omega)
    probes = (0.0, 0.5, 1.0)
    maps = []
    for corner in CORNERS:
        for capacitor in CAPACITOR_SPREAD:
            zs = [input_impedance(_stage(replace(sizes, cbe_pf=probe, lg_nh=0.0), devices[corner], corner, basis,
                                         capacitor)) for probe in probes]
            # Z(x) = (a + b x) / (1 + c x) through the three probes
            matrix = np.array([[1, x, -x * z] for x, z in zip(probes, zs)], complex)
            maps.append(np.linalg.solve(matrix, np.array(zs, complex)))

    def worst(cbe, lg):
        reflections = []
        for a, b, c in maps:
            z = (a + b * cbe[:, None]) / (1 + c * cbe[:, None]) + lg[None, :] * per_nanohenry
            reflections.append(np.abs((z - SYSTEM_OHM) / (z + SYSTEM_OHM)))
        return np.max(reflections, axis=0)

    coarse_cbe = np.arange(0.0, CBE_LARGEST_PF + 1e-9, CBE_COARSE_PF)
    coarse_lg = np.arange(0.0, LG_LARGEST_NH + 1e-9, LG_COARSE_NH)
    coarse = worst(coarse_cbe, coarse_lg)
    row, column = np.unravel_index(np.argmin(coarse), coarse.shape)
    if row == len(coarse_cbe) - 1 or column == len(coarse_lg) - 1:
        return None
    fine_cbe = np.round(coarse_cbe[row] + np.arange(-CBE_COARSE_PF, CBE_COARSE_PF + 1e-9, CBE_STEP_PF), 2)
    fine_lg = np.round(coarse_lg[column] + np.arange(-LG_COARSE_NH, LG_COARSE_NH + 1e-9, LG_STEP_NH), 1)
    fine_cbe, fine_lg = fine_cbe[fine_cbe >= 0], fine_lg[fine_lg >= 0]
    fine = worst(fine_cbe, fine_lg)
    row, column = np.unravel_index(np.argmin(fine), fine.shape)
    return float(fine_cbe[row]), float(fine_lg[column]), float(fine[row, column])


def _matched(q1_nx, q1_units, ic_ma, devices, basis):
    """Sizes with the drop-limited RL and the centred match for one Q1 array and current, and tt's Ropt.

    Without a match inside the search the sizes are None and Ropt is infinite.
    """
    rl = math.floor(basis.load_drop_v / (ic_ma * 1e-3) / RL_STEP_OHM) * RL_STEP_OHM
    trial = replace(PRELIMINARY, q1_nx=q1_nx, q1_units=q1_units, ic_ma=round(ic_ma, 3), ls_nh=basis.ls_nh, rl_ohm=rl)
    match = _centred_match(trial, devices, basis)
    if match is None:
        return None, math.inf
    trial = replace(trial, cbe_pf=match[0], lg_nh=match[1])
    return trial, stage_noise_parameters(_stage(trial, devices["tt"], "tt", basis)).ropt


def _slow_hot_nf(sizes, devices, basis):
    return noise_figure_db(_stage(sizes, devices["slow_hot"], "slow_hot", basis))


def _read(points):
    """Devices of each point at every corner, one ngspice run per corner."""
    by_corner = {corner: _devices(points, corner) for corner in CORNERS}
    return [{corner: by_corner[corner][index] for corner in CORNERS} for index in range(len(points))]


def _crossing(currents, ropts, level):
    """The current at which Ropt falls to `level`, interpolated in log-log, or None if it never does."""
    if ropts[0] <= level:
        return currents[0]
    for (low, high), (r_low, r_high) in zip(zip(currents, currents[1:]), zip(ropts, ropts[1:])):
        if r_high <= level:
            if math.isinf(r_low):
                return high
            slope = math.log(r_high / r_low) / math.log(high / low)
            return low * (level / r_low) ** (1 / slope)
    return None


def size_lna(basis: Basis = Basis()) -> LnaSizes:
    """Size the LNA core at the corners, or raise ValueError when no Q1 array reaches the noise match within the budget.

    Q1 is the array that brings Ropt at tt within 5 percent of 50 ohm, with NF at slow_hot
    within its target, at the least collector current, because the current is what the budget
    limits. Cbe and Lg are centred anew for every trial current, since Cbe moves Ropt as much
    as the current does. Ls stays at the practical bond wire, because
    more inductance only lowers the gain of the matched stage, and Cbe then sets the real part
    of Zin. RL is the smallest that gives the S21 target at slow_hot and no larger than the
    servo's drop allows, so where the target is out of reach RL sits at the drop and misses()
    names the shortfall. A coarse search ranks the arrays and a fine one settles the current,
    one ngspice run per corner each.
    """
    if not isinstance(basis, Basis):
        raise ValueError(f"basis: {basis!r} is not a Basis")
    budget = basis.q1_budget_ma
    if budget < LOWEST_CURRENT_MA:
        raise ValueError(f"the budget leaves Q1 {budget:.2f} mA, under the {LOWEST_CURRENT_MA} mA "
                         "that the search starts from")
    q2 = (PRELIMINARY.q2_nx, PRELIMINARY.q2_units)
    edge = ROPT_OHM * (1 + ROPT_TOLERANCE)

    # Coarse ranking of the arrays
    currents = [*np.arange(LOWEST_CURRENT_MA, budget - 1e-9, COARSE_STEP_MA).round(3), round(budget, 3)]
    arrays = [(nx, units) for units in CANDIDATE_UNITS for nx in CANDIDATE_NX]
    points = [(nx, units, *q2, current) for nx, units in arrays for current in currents]
    devices = dict(zip(points, _read(points)))
    crossings = {}
    for nx, units in arrays:
        trials = [_matched(nx, units, current, devices[(nx, units, *q2, current)], basis) for current in currents]
        crossing = _crossing(currents, [ropt for _, ropt in trials], edge)
        if crossing is None:
            continue
        # The noise figure at the first current past the crossing, which it rarely beats
        above = next(index for index, current in enumerate(currents) if current >= crossing - 1e-9)
        if _slow_hot_nf(trials[above][0], devices[(nx, units, *q2, currents[above])], basis) <= NF_TARGET_DB:
            crossings[(nx, units)] = crossing
    if not crossings:
        raise ValueError(f"no Q1 array from {CANDIDATE_UNITS[0]} to {CANDIDATE_UNITS[-1]} units of Nx "
                         f"{CANDIDATE_NX[0]} to {CANDIDATE_NX[-1]} reaches Ropt {ROPT_OHM:.0f} ohm at tt "
                         f"with NF at slow_hot within {NF_TARGET_DB} dB inside Q1's budget of {budget:.2f} mA")
    finalists = sorted(crossings, key=lambda array: (crossings[array], array[0] * array[1]))[:FINALISTS]

    # Fine search of the current for the finalists
    points = []
    for nx, units in finalists:
        low = max(LOWEST_CURRENT_MA, math.floor(crossings[(nx, units)] / FINE_STEP_MA) * FINE_STEP_MA - FINE_STEP_MA)
        for step in range(FINE_POINTS):
            current = round(low + step * FINE_STEP_MA, 3)
            if current <= budget + 1e-9:
                points.append((nx, units, *q2, current))
    qualified = []
    for point, read in zip(points, _read(points)):
        trial, ropt = _matched(*point[:2], point[-1], read, basis)
        if abs(ropt / ROPT_OHM - 1) > ROPT_TOLERANCE:
            continue
        noise = _slow_hot_nf(trial, read, basis)
        if noise <= NF_TARGET_DB:
            qualified.append((trial.ic_ma, noise, trial, read))
    if not qualified:
        raise ValueError(f"no finalist Q1 array brings Ropt within {ROPT_TOLERANCE:.0%} of {ROPT_OHM:.0f} ohm "
                         f"with NF at slow_hot within {NF_TARGET_DB} dB by Q1's budget of {budget:.2f} mA")
    _, _, sizes, devices = min(qualified, key=lambda entry: entry[:2])

    # RL for gain at slow_hot
    for rl in np.arange(RL_STEP_OHM, sizes.rl_ohm + 1e-9, RL_STEP_OHM):
        trial = replace(sizes, rl_ohm=float(rl))
        if _db(s_parameters(_stage(trial, devices["slow_hot"], "slow_hot", basis))[1]) >= S21_TARGET_DB:
            return trial
    return sizes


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


def misses(figures: dict, ic_ma: float, basis: Basis = Basis()) -> list:
    """The targets that corner figures and a design current miss, one sentence each."""
    tt, slow_hot, fast_cold = figures["tt"], figures["slow_hot"], figures["fast_cold"]
    found = []
    if abs(tt.ropt / ROPT_OHM - 1) > ROPT_TOLERANCE:
        found.append(f"Ropt at tt is {tt.ropt:.1f} ohm, more than {ROPT_TOLERANCE:.0%} from {ROPT_OHM:.0f} ohm")
    if tt.zin.real >= SYSTEM_OHM:
        found.append(f"Re(Zin) at tt is {tt.zin.real:.1f} ohm, not under {SYSTEM_OHM:.0f} ohm")
    if slow_hot.s21_db < S21_TARGET_DB:
        found.append(f"S21 at slow_hot is {slow_hot.s21_db:.2f} dB, under the {S21_TARGET_DB:.0f} dB target")
    if fast_cold.s11_db > S11_TARGET_DB:
        found.append(f"S11 at fast_cold is {fast_cold.s11_db:.2f} dB, over the {S11_TARGET_DB:.0f} dB target")
    if slow_hot.nf_db > NF_TARGET_DB:
        found.append(f"NF at slow_hot is {slow_hot.nf_db:.2f} dB, over the {NF_TARGET_DB} dB target")
    if ic_ma > basis.q1_budget_ma + 1e-9:
        found.append(f"Q1's {ic_ma} mA is over the budget's {basis.q1_budget_ma:.2f} mA")
    return found
