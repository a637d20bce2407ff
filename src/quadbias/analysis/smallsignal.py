"""Small-signal values of an npn13G2 array, read from ngspice operating points of the kit's model.

The kit's VBIC card is the only source of device values in the analysis. Each run biases
independent copies of one device at a fixed collector current and collector-emitter voltage,
prints the model's own operating-point values and measures fT from the short-circuit current
gain. A unit array is the same device repeated, so its values are one device's scaled by the
unit count.
"""

import cmath
import math
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

from ..ngspice import kit, prepare
from .bipolar import FREQUENCY_HZ, HybridPi

MODEL = "npn13G2"
LARGEST_NX = 10

# The valid range in the model card's header, below 3 mA per emitter and from 0.4 V to its vce_max of 1.6 V
CURRENT_PER_EMITTER_LIMIT_A = 3e-3
VCE_RANGE_V = (0.4, 1.6)

# Two VBE of cascode base bias leave Q1 about one VBE across collector and emitter.
Q1_VCE_V = 0.9

# Corner table of the specification, with the HBT section of cornerHBT.lib, the temperature in C and
# a starting VBE near what this reader prints at about 1 mA per device there
CORNERS = {
    "tt": ("hbt_typ", 27.0, 0.80),
    "slow_hot": ("hbt_wcs", 125.0, 0.73),
    "fast_cold": ("hbt_bcs", -40.0, 0.86),
}

# Starting VBE of each attempt at an operating point, as a change from the corner's, or None for
# ngspice's own start. Newton's start decides whether many self-heating devices converge at once,
# and no single start has converged for every set of devices.
START_CHANGES_V = (0.0, None, 0.05, -0.05)

_FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|operating point failed", re.IGNORECASE | re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ZERO_CELSIUS_K = 273.15

# Printed for each device at the operating point, as ngspice expressions of its index
DEVICE_VALUES = {
    "ic": "-i(vce{i})",
    "ib": "-i(vb{i})",
    "vbe": "-v(e{i})",
    "rise": "v(x{i}.t)",
    **{name: f"@q.x{{i}}.qnpn13g2[{name}]" for name in ("gm", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")},
}
# Printed once for each Nx, from the model card that the subcircuit instantiates
MODEL_VALUES = {name: f"@x{{i}}:npn13g2_nx_vbic[{name}]"
                for name in ("rbx", "xrbx", "re", "xre", "rbp", "xrbp", "cbeo", "cbco", "tnom")}
# The collector current in the AC run, from which fT follows
AC_CURRENT = "i(vce{i})"


@dataclass(frozen=True)
class SmallSignal:
    """Small-signal values of `units` npn13G2 devices of `nx` emitters in parallel, in SI units."""

    corner: str
    nx: int
    units: int
    ic: float
    vce: float
    temperature_k: float
    gm: float
    rb: float
    re: float
    cpi: float
    cmu: float
    ccs: float
    rbp: float
    beta: float
    ft_hz: float
    vbe: float

    @property
    def ib(self) -> float:
        return self.ic / self.beta

    @property
    def device(self) -> HybridPi:
        return HybridPi(gm=self.gm, rb=self.rb, re=self.re, cpi=self.cpi, cmu=self.cmu, beta=self.beta,
                        ic=self.ic, temperature_k=self.temperature_k, ccs=self.ccs, rbp=self.rbp)


# One device's values per (corner, nx, current per device, vce), for the life of the process
_CACHE: dict = {}


def _whole(name, value, low, high):
    if not isinstance(value, Integral) or isinstance(value, bool) or not low <= value <= high:
        span = f"from {low} to {high}" if high < math.inf else f"of at least {low}"
        raise ValueError(f"{name}: {value!r} is not a whole number {span}")
    return int(value)


def _finite(name, value):
    if not isinstance(value, Real) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not a finite number")
    return float(value)


def _checked_point(point):
    if not isinstance(point, (tuple, list)) or len(point) != 3:
        raise ValueError(f"point: {point!r} is not (nx, units, ic_ma)")
    nx, units, ic_ma = point
    nx = _whole("nx", nx, 1, LARGEST_NX)
    units = _whole("units", units, 1, math.inf)
    ic = _finite("ic_ma", ic_ma) / 1e3
    if ic <= 0:
        raise ValueError(f"ic_ma: {ic_ma!r} is not a positive collector current")
    per_device = ic / units
    if per_device >= CURRENT_PER_EMITTER_LIMIT_A * nx:
        raise ValueError(f"ic_ma: {ic_ma} mA over {units} units is {per_device * 1e3:.3g} mA per device, "
                         f"at or past the model card's {CURRENT_PER_EMITTER_LIMIT_A * nx * 1e3:.3g} mA for Nx = {nx}")
    return nx, units, ic


def _key(corner, nx, per_device, vce):
    return corner, nx, round(per_device, 12), round(vce, 6)


def _first_of_each_nx(points):
    first = {}
    for index, (nx, _) in enumerate(points):
        first.setdefault(nx, index)
    return first


def deck(corner: str, points: list, vce: float, start_vbe: float | None = None) -> str:
    """The ngspice deck for devices of (nx, collector current in A) at one corner and vce.

    With a start_vbe each emitter starts that far below ground.
    """
    library, celsius, _ = CORNERS[corner]
    lines = [
        "npn13G2 operating points",
        f".lib {kit()}/libs.tech/ngspice/models/cornerHBT.lib {library}",
        f".temp {celsius}",
    ]

    # Bias of each copy
    # The emitter current source carries the set collector current plus the measured base current,
    # so Ic is exact without a high-gain loop, which fails to converge from a cold start. The 1 H
    # choke and the 1 F emitter capacitor take the bias out of the AC measurement.
    for index, (nx, current) in enumerate(points):
        lines += [
            f"Vb{index} bb{index} 0 0",
            f"L{index} bb{index} b{index} 1",
            f"Iac{index} 0 b{index} dc 0 ac 1",
            f"Be{index} e{index} 0 I = {current:.9g} - i(Vb{index})",
            f"Ce{index} e{index} 0 1",
            f"Ef{index} f{index} 0 e{index} 0 1",
            f"Vce{index} c{index} f{index} {vce:.6g}",
            f"X{index} c{index} b{index} e{index} e{index} {MODEL} Nx={nx}",
        ]
        if start_vbe is not None:
            lines.append(f".nodeset v(e{index})={-start_vbe:.6g}")

    # Operating point, then the short-circuit current gain
    # One print per expression keeps ngspice's run time linear in the device count, where named
    # vectors made by let grow it with the square.
    lines += [".control", "op"]
    for index in range(len(points)):
        lines += [f"print {expression.format(i=index)}" for expression in DEVICE_VALUES.values()]
    for index in _first_of_each_nx(points).values():
        lines += [f"print {expression.format(i=index)}" for expression in MODEL_VALUES.values()]
    lines.append(f"ac lin 1 {FREQUENCY_HZ:.6g} {FREQUENCY_HZ:.6g}")
    lines += [f"print {AC_CURRENT.format(i=index)}" for index in range(len(points))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(log: str, points: list) -> list:
    """Each device's printed values as a dict. A missing, repeated or non-finite value raises ValueError."""
    if _FAILED.search(log):
        raise RuntimeError("ngspice reported an error:\n" + log[-3000:])
    printed = {}
    for line in log.splitlines():
        found = re.fullmatch(rf"(\S+) = ({NUMBER})(?:,({NUMBER}))?[ \t]*", line)
        if found:
            name, real, imaginary = found.groups()
            value = complex(float(real), float(imaginary)) if imaginary is not None else float(real)
            printed.setdefault(name, []).append(value)

    def value(expression, index, kind=float):
        name = expression.format(i=index)
        found = printed.get(name, [])
        if len(found) != 1 or not isinstance(found[0], kind) or not cmath.isfinite(found[0]):
            raise ValueError(f"{name} is printed {len(found)} times as {found!r}, not once as a finite number")
        return found[0]

    first = _first_of_each_nx(points)
    values = []
    for index, (nx, _) in enumerate(points):
        device = {name: value(expression, index) for name, expression in DEVICE_VALUES.items()}
        device.update({name: value(expression, first[nx]) for name, expression in MODEL_VALUES.items()})
        device["collector_ac"] = value(AC_CURRENT, index, complex)
        values.append(device)
    return values


def run(deck_text: str) -> str:
    """Run one deck in a folder of its own and return the log."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RuntimeError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="quadbias_npn_") as folder:
        environment = prepare(Path(folder))
        Path(folder, "points.sp").write_text(deck_text)
        # Warnings go to stderr and would split the printed values if the two streams were merged.
        result = subprocess.run([ngspice, "-b", "points.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0 or _FAILED.search(result.stderr):
        raise RuntimeError(f"ngspice exited with {result.returncode}:\n" + result.stderr[-3000:])
    return result.stdout


def _converged_run(corner, points, vce):
    """The log of the first start in START_CHANGES_V that converges, or the last failure raised."""
    failures = []
    for change in START_CHANGES_V:
        start = None if change is None else CORNERS[corner][2] + change
        try:
            return run(deck(corner, points, vce, start))
        except RuntimeError as failure:
            failures.append(failure)
    raise RuntimeError(f"no operating point after {len(failures)} starts at {corner}") from failures[-1]


def _device_values(corner, nx, current, vce, printed):
    """One device's hybrid-pi values from the printed operating point."""
    if abs(printed["ic"] / current - 1) > 1e-3:
        raise RuntimeError(f"Nx = {nx} at {current * 1e3:.4g} mA: ngspice settled at {printed['ic'] * 1e3:.4g} mA")
    if printed["ib"] <= 0 or printed["gm"] <= 0 or printed["gx"] <= 0:
        raise RuntimeError(f"Nx = {nx} at {current * 1e3:.4g} mA: the operating point is not forward active "
                           f"(ib {printed['ib']:.3g} A, gm {printed['gm']:.3g} S)")

    # fT is f / Im(1 / h21), which a single-pole current gain makes exact at any frequency.
    inverse_gain = -1 / printed["collector_ac"]
    if inverse_gain.imag <= 0:
        raise RuntimeError(f"Nx = {nx} at {current * 1e3:.4g} mA: the current gain {-printed['collector_ac']:.4g} "
                           "does not lag as a transistor's does")

    # The card's rbx and re are at tnom, and VBIC scales them with its xrbx and xre exponents at the
    # device temperature, which self-heating lifts by the thermal node's voltage. gx is rbi's
    # conductance with the base charge modulation applied.
    temperature = CORNERS[corner][1] + ZERO_CELSIUS_K + printed["rise"]
    ratio = temperature / (printed["tnom"] + ZERO_CELSIUS_K)
    return {
        "temperature_k": temperature,
        "gm": printed["gm"],
        "rb": printed["rbx"] * ratio ** printed["xrbx"] + 1 / printed["gx"],
        "re": printed["re"] * ratio ** printed["xre"],
        "rbp": printed["rbp"] * ratio ** printed["xrbp"],
        "cpi": printed["cbe"] + printed["cbex"] + printed["cbeo"],
        "cmu": printed["cbc"] + printed["cbcx"] + printed["cbep"] + printed["cbco"],
        "ccs": printed["cbcp"],
        "beta": printed["ic"] / printed["ib"],
        "ft_hz": FREQUENCY_HZ / inverse_gain.imag,
        "vbe": printed["vbe"],
    }


def small_signals(points, corner: str = "tt", vce: float = Q1_VCE_V) -> list:
    """SmallSignal for each (nx, units, ic_ma) at one corner, from one ngspice run for the points not yet cached."""
    if not isinstance(corner, str) or corner not in CORNERS:
        raise ValueError(f"corner: {corner!r} is not one of {', '.join(CORNERS)}")
    vce = _finite("vce", vce)
    if not VCE_RANGE_V[0] <= vce <= VCE_RANGE_V[1]:
        raise ValueError(f"vce: {vce} V is outside {VCE_RANGE_V[0]} to {VCE_RANGE_V[1]} V, "
                         "the model card's fitted range up to its vce_max")
    checked = [_checked_point(point) for point in points]
    if not checked:
        raise ValueError("points: no (nx, units, ic_ma) to read")

    # One run for the missing devices
    missing = []
    for nx, units, ic in checked:
        if _key(corner, nx, ic / units, vce) not in _CACHE and (nx, ic / units) not in missing:
            missing.append((nx, ic / units))
    if missing:
        printed = parse(_converged_run(corner, missing, vce), missing)
        for (nx, current), values in zip(missing, printed):
            _CACHE[_key(corner, nx, current, vce)] = _device_values(corner, nx, current, vce, values)

    # Array values from one device's
    results = []
    for nx, units, ic in checked:
        device = _CACHE[_key(corner, nx, ic / units, vce)]
        results.append(SmallSignal(
            corner=corner, nx=nx, units=units, ic=ic, vce=vce,
            temperature_k=device["temperature_k"],
            gm=device["gm"] * units,
            rb=device["rb"] / units,
            re=device["re"] / units,
            rbp=device["rbp"] / units,
            cpi=device["cpi"] * units,
            cmu=device["cmu"] * units,
            ccs=device["ccs"] * units,
            beta=device["beta"],
            ft_hz=device["ft_hz"],
            vbe=device["vbe"],
        ))
    return results


def small_signal(nx: int, units: int, ic_ma: float, corner: str = "tt", vce: float = Q1_VCE_V) -> SmallSignal:
    """SmallSignal of one array at one corner."""
    return small_signals([(nx, units, ic_ma)], corner, vce)[0]
