"""IIP3 from the iip3 bench's two-tone waves: tone and third-order powers by FFT, their slopes and the intercept.

The bench writes the output voltage over exactly two beat periods at two input powers 10 dB
apart. Every tone and product then falls on a bin of a rectangular FFT, so no window spreads
them. The intercept is taken at the lower power, from the worse of the two third-order products,
and only where the tones grow with a slope near 1, the products near 3, and an empty bin lies
well under the products.
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..ngspice import NUMBER, figure

LOW_TONE_HZ = 1.575e9
HIGH_TONE_HZ = 1.580e9
LOAD_OHM = 50.0

# Tolerances the bench states
SLOPE_TOLERANCE = 0.15
FLOOR_MARGIN_DB = 20.0
# Periodicity of the record against the beat, as a fraction of one sample
PERIOD_TOLERANCE = 1e-3



@dataclass(frozen=True)
class Spectrum:
    """Output powers in dBm at one input power, of the two tones, the products and an empty bin."""

    input_dbm: float
    low_tone: float
    high_tone: float
    low_product: float
    high_product: float
    empty: float


@dataclass(frozen=True)
class Intercept:
    iip3_dbm: float
    tone_slope: float
    product_slope: float
    floor_margin_db: float


def read_wave(path: Path) -> tuple:
    """Time and voltage columns of an ngspice wrdata file, refusing a missing, empty or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no wave file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise ValueError(f"{path}:{number}: not a time and a voltage: {line!r}")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 16:
        raise ValueError(f"{path}: {len(rows)} samples, too few for a spectrum")
    time, voltage = np.array(rows).T
    if not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: the samples are not finite or not in rising time")
    return time, voltage


def _dbm(amplitude: float) -> float:
    power = amplitude ** 2 / (2 * LOAD_OHM)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def spectrum(time: np.ndarray, voltage: np.ndarray, input_dbm: float,
             low_hz: float = LOW_TONE_HZ, high_hz: float = HIGH_TONE_HZ) -> Spectrum:
    """The powers at the tones, the products and an empty bin, from samples on a uniform grid over whole beats.

    The record runs from its first sample for a whole number of beat periods, less one sample.
    """
    step = time[1] - time[0]
    if np.max(np.abs(np.diff(time) - step)) > PERIOD_TOLERANCE * step:
        raise ValueError("the samples are not evenly spaced")
    count = len(time)
    beat = high_hz - low_hz
    if beat <= 0:
        raise ValueError(f"the tones {low_hz:.6g} and {high_hz:.6g} Hz do not rise")
    length = count * step
    beats = round(length * beat)
    if beats < 1 or abs(length - beats / beat) > PERIOD_TOLERANCE * step:
        raise ValueError(f"the record of {count} samples of {step:.4g} s holds {length * beat:.4f} beats, "
                         "not a whole number")
    resolution = 1 / (count * step)
    amplitudes = 2 * np.abs(np.fft.rfft(voltage)) / count

    def at(frequency):
        index = frequency / resolution
        if abs(index - round(index)) > 1e-6 or not 0 < round(index) < len(amplitudes) - 1:
            raise ValueError(f"{frequency:.6g} Hz does not fall on a bin under the Nyquist frequency")
        return _dbm(amplitudes[round(index)])

    # Every product m f1 + n f2 falls on the beat's grid, so a bin halfway between two beats stays empty.
    return Spectrum(input_dbm=input_dbm, low_tone=at(low_hz), high_tone=at(high_hz),
                    low_product=at(2 * low_hz - high_hz), high_product=at(2 * high_hz - low_hz),
                    empty=at(low_hz + beat / 2))


def intercept(low: Spectrum, high: Spectrum) -> Intercept:
    """IIP3 in dBm at the lower power, NaN where the slopes or the floor do not allow one.

    The tone slope follows the weaker tone and the product slope the stronger product, each over
    the change of the input power. The intercept takes the stronger product against the weaker
    tone. A tone or product with no power at all is refused, since no slope follows from it.
    """
    step = high.input_dbm - low.input_dbm
    if not step > 0:
        raise ValueError(f"the powers {low.input_dbm} and {high.input_dbm} dBm do not rise")
    for record in (low, high):
        powers = (record.low_tone, record.high_tone, record.low_product, record.high_product)
        if not all(math.isfinite(power) for power in powers):
            raise ValueError(f"at {record.input_dbm} dBm a tone or product has no finite power: {powers}")
    tone_slope = (min(high.low_tone, high.high_tone) - min(low.low_tone, low.high_tone)) / step
    product_slope = (max(high.low_product, high.high_product) - max(low.low_product, low.high_product)) / step
    floor_margin = min(low.low_product, low.high_product) - low.empty
    if (abs(tone_slope - 1) > SLOPE_TOLERANCE or abs(product_slope - 3) > SLOPE_TOLERANCE
            or floor_margin < FLOOR_MARGIN_DB):
        return Intercept(math.nan, tone_slope, product_slope, floor_margin)
    tone = min(low.low_tone, low.high_tone)
    product = max(low.low_product, low.high_product)
    return Intercept(low.input_dbm + (tone - product) / 2, tone_slope, product_slope, floor_margin)


def whole_beats(time: np.ndarray, voltage: np.ndarray, low_hz: float = LOW_TONE_HZ,
                high_hz: float = HIGH_TONE_HZ) -> tuple:
    """The samples from the first over the most whole beat periods that the record holds, less one sample."""
    if not high_hz > low_hz:
        raise ValueError(f"the tones {low_hz:.6g} and {high_hz:.6g} Hz do not rise")
    step = time[1] - time[0]
    beats = math.floor((time[-1] - time[0] + step * PERIOD_TOLERANCE) * (high_hz - low_hz))
    count = round(beats / (high_hz - low_hz) / step)
    if beats < 1 or count > len(time):
        raise ValueError(f"the record of {time[-1] - time[0]:.4g} s holds no whole beat period")
    return time[:count], voltage[:count]


def report(folder: Path, low_dbm: float, high_dbm: float) -> list:
    """The lines that the bench's post step prints for the waves iip3_low.txt and iip3_high.txt in the folder."""
    folder = Path(folder)
    spectra = [spectrum(*whole_beats(*read_wave(folder / f"iip3_{name}.txt")), power)
               for name, power in (("low", low_dbm), ("high", high_dbm))]
    found = intercept(*spectra)
    lines = [f"tone_slope = {found.tone_slope:.4f}", f"product_slope = {found.product_slope:.4f}",
             f"floor_margin_db = {found.floor_margin_db:.2f}"]
    if math.isfinite(found.iip3_dbm):
        lines.append(f"iip3_dbm = {found.iip3_dbm:.3f}")
    return lines


def post(folder: Path | None = None) -> int:
    """The bench's post step: print the figures of the run folder's waves, or say why not and fail."""
    try:
        if folder is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise ValueError("no run folder given and SIGNOFF_DIR is not set")
            folder = Path(os.environ["SIGNOFF_DIR"])
        log = (Path(folder) / "run.log").read_text()
        lines = report(folder, figure(log, "tone_power_low_dbm"), figure(log, "tone_power_high_dbm"))
    except (OSError, ValueError) as failure:
        print(f"iip3: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
