"""IIP3 of the iip3 bench's post step against a hand calculation, at the limits of its checks, and its refusals."""

import math
from dataclasses import replace

import numpy as np
import pytest

from quadbias.analysis import twotone
from quadbias.analysis.twotone import FLOOR_MARGIN_DB, SLOPE_TOLERANCE, Spectrum

# The bench's record, 16001 samples at 25 ps from 3 us
START = 3e-6
STEP = 25e-12
SAMPLES = 16001
SOURCE_OHM = 50.0
LOW_DBM = -45.0
HIGH_DBM = -35.0

# A memoryless cubic y = GAIN x - CUBIC x^3
GAIN = 10.0
CUBIC = 2000.0

RUN_LOG = "tone_power_low_dbm = -45\ntone_power_high_dbm = -35\n"


def hand_iip3(gain, cubic):
    """The intercept of a memoryless cubic, x_IP3^2 = 4/3 |a1 / a3|, as a power into 50 ohm in dBm."""
    amplitude_squared = 4 / 3 * abs(gain / cubic)
    return 10 * math.log10(amplitude_squared / (2 * SOURCE_OHM) / 1e-3)


def times(samples=SAMPLES):
    return START + STEP * np.arange(samples)


def cubic_wave(time, power_dbm, cubic=CUBIC):
    """The cubic's output for two tones, each of available power `power_dbm` from a 50 ohm source."""
    emf = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10))
    tones = np.sin(2 * math.pi * twotone.LOW_TONE_HZ * time) + np.sin(2 * math.pi * twotone.HIGH_TONE_HZ * time)
    drive = emf / 2 * tones
    return GAIN * drive - cubic * drive ** 3


def wave_lines(samples=SAMPLES, power_dbm=LOW_DBM, cubic=CUBIC):
    time = times(samples)
    return [f"{instant: .8e} {value: .8e} " for instant, value in zip(time, cubic_wave(time, power_dbm, cubic))]


def write_waves(folder, cubic=CUBIC):
    for name, power in (("low", LOW_DBM), ("high", HIGH_DBM)):
        (folder / f"iip3_{name}.txt").write_text("\n".join(wave_lines(power_dbm=power, cubic=cubic)) + "\n")


def read_spectra(folder):
    return [twotone.spectrum(*twotone.whole_beats(*twotone.read_wave(folder / f"iip3_{name}.txt")), power)
            for name, power in (("low", LOW_DBM), ("high", HIGH_DBM))]


def spectra(tone_slope=1.0, product_slope=3.0, floor_margin=40.0):
    """Spectra 10 dB apart, with equal tones and equal products, of the given slopes and floor margin."""
    low = Spectrum(LOW_DBM, -25.0, -25.0, -90.0, -90.0, -90.0 - floor_margin)
    high = Spectrum(HIGH_DBM, -25.0 + 10 * tone_slope, -25.0 + 10 * tone_slope,
                    -90.0 + 10 * product_slope, -90.0 + 10 * product_slope, -200.0)
    return low, high


# Hand calculation

def test_cubic_gives_the_hand_intercept(tmp_path):
    write_waves(tmp_path)
    low, high = read_spectra(tmp_path)
    found = twotone.intercept(low, high)

    # x_IP3^2 = 4/3 * 10 / 2000 = 1/150 V^2, or 10 log10(1/150 / 100 / 1e-3) = -11.761 dBm
    assert hand_iip3(GAIN, CUBIC) == pytest.approx(-11.761, abs=1e-3)
    assert found.iip3_dbm == pytest.approx(hand_iip3(GAIN, CUBIC), abs=0.05)

    # A gain of 20 dB puts each tone at -25 dBm, less 0.013 dB of compression.
    assert low.low_tone == pytest.approx(-25.0, abs=0.05)
    assert found.tone_slope == pytest.approx(1.0, abs=0.02)
    assert found.product_slope == pytest.approx(3.0, abs=0.01)


def test_twice_the_cubic_term_lowers_the_intercept_by_3_db(tmp_path):
    single, double = tmp_path / "single", tmp_path / "double"
    single.mkdir()
    double.mkdir()
    write_waves(single)
    write_waves(double, cubic=2 * CUBIC)

    found = [twotone.intercept(*read_spectra(folder)).iip3_dbm for folder in (single, double)]

    assert found[1] - found[0] == pytest.approx(-3.0, abs=0.05)


# Slopes and floor just past their limits

@pytest.mark.parametrize("limit, allowed", [
    pytest.param({"tone_slope": 1 + SLOPE_TOLERANCE + 0.01}, False, id="tone_slope_over"),
    pytest.param({"tone_slope": 1 + SLOPE_TOLERANCE - 0.01}, True, id="tone_slope_under_the_top"),
    pytest.param({"tone_slope": 1 - SLOPE_TOLERANCE - 0.01}, False, id="tone_slope_under"),
    pytest.param({"tone_slope": 1 - SLOPE_TOLERANCE + 0.01}, True, id="tone_slope_over_the_bottom"),
    pytest.param({"product_slope": 3 + SLOPE_TOLERANCE + 0.01}, False, id="product_slope_over"),
    pytest.param({"product_slope": 3 + SLOPE_TOLERANCE - 0.01}, True, id="product_slope_under_the_top"),
    pytest.param({"product_slope": 3 - SLOPE_TOLERANCE - 0.01}, False, id="product_slope_under"),
    pytest.param({"product_slope": 3 - SLOPE_TOLERANCE + 0.01}, True, id="product_slope_over_the_bottom"),
    pytest.param({"floor_margin": FLOOR_MARGIN_DB - 0.01}, False, id="floor_too_close"),
    pytest.param({"floor_margin": FLOOR_MARGIN_DB + 0.01}, True, id="floor_far_enough"),
])
def test_slopes_and_floor_at_their_limits(limit, allowed):
    found = twotone.intercept(*spectra(**limit))

    assert math.isnan(found.iip3_dbm) != allowed
    if allowed:
        # -45 dBm + (-25 + 90) / 2
        assert found.iip3_dbm == pytest.approx(-12.5)


# Worst picks

def swapped(values):
    return {**values, "low_tone": values["high_tone"], "high_tone": values["low_tone"],
            "low_product": values["high_product"], "high_product": values["low_product"]}


@pytest.mark.parametrize("swap", [False, True], ids=["weaker_high_tone", "weaker_low_tone"])
def test_weaker_tone_and_stronger_product_in_either_order(swap):
    low = {"input_dbm": LOW_DBM, "low_tone": -25.0, "high_tone": -25.6,
           "low_product": -88.0, "high_product": -88.9, "empty": -200.0}
    high = {"input_dbm": HIGH_DBM, "low_tone": -15.1, "high_tone": -15.5,
            "low_product": -58.2, "high_product": -58.8, "empty": -200.0}
    if swap:
        low, high = swapped(low), swapped(high)

    found = twotone.intercept(Spectrum(**low), Spectrum(**high))

    # weaker tones -25.6 and -15.5, stronger products -88.0 and -58.2, weaker product -88.9 over the floor
    assert found.tone_slope == pytest.approx(1.01)
    assert found.product_slope == pytest.approx(2.98)
    assert found.floor_margin_db == pytest.approx(111.1)
    assert found.iip3_dbm == pytest.approx(-45.0 + (-25.6 + 88.0) / 2)


# Refusals of the wave file

def test_read_wave_reads_sixteen_samples(tmp_path):
    path = tmp_path / "iip3_low.txt"
    path.write_text("\n".join(wave_lines(16)) + "\n")

    time, voltage = twotone.read_wave(path)

    assert time == pytest.approx(times(16), rel=1e-9)
    assert voltage == pytest.approx(cubic_wave(times(16), LOW_DBM), rel=1e-7, abs=1e-12)


def test_read_wave_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no wave file"):
        twotone.read_wave(tmp_path / "iip3_low.txt")


SHORT = wave_lines(32)


@pytest.mark.parametrize("lines", [
    pytest.param([], id="empty"),
    pytest.param(SHORT[:10] + [" 3.00025000e-06 volts "] + SHORT[11:], id="word"),
    pytest.param(SHORT[:10] + [" 3.00025000e-06  1.0e-03  2.0e-03 "] + SHORT[11:], id="three_columns"),
    pytest.param(SHORT[:10] + [" 3.00025000e-06 nan "] + SHORT[11:], id="nan"),
    pytest.param(SHORT[:10] + [SHORT[11], SHORT[10]] + SHORT[12:], id="falling_time"),
    pytest.param(SHORT[:10] + [SHORT[10], SHORT[10]] + SHORT[12:], id="repeated_time"),
    pytest.param(SHORT[:15], id="fifteen_samples"),
])
def test_read_wave_refuses_a_garbled_file(tmp_path, lines):
    path = tmp_path / "iip3_low.txt"
    path.write_text("\n".join(lines))

    with pytest.raises(ValueError):
        twotone.read_wave(path)


# Refusals of the record

def test_spectrum_refuses_uneven_samples():
    time = times(16000)
    time[5000] += 0.002 * STEP

    with pytest.raises(ValueError, match="not evenly spaced"):
        twotone.spectrum(time, cubic_wave(time, LOW_DBM), LOW_DBM)


def test_spectrum_refuses_a_record_of_no_whole_number_of_beats():
    # the bench's whole record, one sample past two beats
    time = times()

    with pytest.raises(ValueError, match="not a whole number"):
        twotone.spectrum(time, cubic_wave(time, LOW_DBM), LOW_DBM)


def test_spectrum_refuses_a_tone_off_the_bins():
    time = times(16000)

    with pytest.raises(ValueError, match="does not fall on a bin"):
        twotone.spectrum(time, cubic_wave(time, LOW_DBM), LOW_DBM, low_hz=1.5751e9, high_hz=1.5801e9)


def test_whole_beats_cuts_one_beat_and_refuses_less():
    # 8001 samples span one beat of 200 ns, 8000 fall one step short.
    time = times(8001)
    cut, _ = twotone.whole_beats(time, cubic_wave(time, LOW_DBM))
    assert len(cut) == 8000

    with pytest.raises(ValueError, match="no whole beat"):
        twotone.whole_beats(time[:-1], cubic_wave(time[:-1], LOW_DBM))


@pytest.mark.parametrize("powers", [(-35.0, -45.0), (-45.0, -45.0)], ids=["falling", "equal"])
def test_intercept_refuses_powers_that_do_not_rise(powers):
    low, high = spectra()

    with pytest.raises(ValueError, match="do not rise"):
        twotone.intercept(replace(low, input_dbm=powers[0]), replace(high, input_dbm=powers[1]))


# Report and post step

def test_report_prints_the_four_figures(tmp_path):
    write_waves(tmp_path)

    lines = twotone.report(tmp_path, LOW_DBM, HIGH_DBM)

    assert [line.split(" = ")[0] for line in lines] == ["tone_slope", "product_slope", "floor_margin_db", "iip3_dbm"]
    assert float(lines[-1].split(" = ")[1]) == pytest.approx(hand_iip3(GAIN, CUBIC), abs=0.05)


def test_report_refuses_a_missing_high_wave(tmp_path):
    write_waves(tmp_path)
    (tmp_path / "iip3_high.txt").unlink()

    with pytest.raises(ValueError, match="iip3_high.txt: no wave file"):
        twotone.report(tmp_path, LOW_DBM, HIGH_DBM)


def test_post_prints_the_figures(tmp_path, capsys):
    write_waves(tmp_path)
    (tmp_path / "run.log").write_text(RUN_LOG)

    assert twotone.post(tmp_path) == 0
    printed = capsys.readouterr()
    assert printed.out.splitlines() == twotone.report(tmp_path, LOW_DBM, HIGH_DBM)
    assert printed.err == ""


@pytest.mark.parametrize("log, missing", [
    pytest.param(RUN_LOG + "tone_power_low_dbm = -45\n", None, id="low_power_twice"),
    pytest.param("tone_power_high_dbm = -35\n", None, id="low_power_missing"),
    pytest.param(RUN_LOG, "iip3_high.txt", id="high_wave_missing"),
    pytest.param(None, None, id="log_missing"),
])
def test_post_fails_and_says_why(tmp_path, capsys, log, missing):
    write_waves(tmp_path)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    if missing:
        (tmp_path / missing).unlink()

    assert twotone.post(tmp_path) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("iip3: ")


def test_post_fails_with_no_folder_and_no_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert twotone.post() == 1
    assert capsys.readouterr().err.startswith("iip3: ")


def test_post_reads_the_folder_in_signoff_dir(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path)
    (tmp_path / "run.log").write_text(RUN_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert twotone.post() == 0
    assert "iip3_dbm = " in capsys.readouterr().out


# Floor of the empty bin

def test_empty_bin_of_the_cubic_lies_far_under_its_products(tmp_path):
    write_waves(tmp_path)
    low, _ = read_spectra(tmp_path)

    assert min(low.low_product, low.high_product) - low.empty >= 100


def test_tone_at_the_empty_bin_shows_at_its_power():
    time = times(16000)
    voltage = cubic_wave(time, LOW_DBM) + 1e-4 * np.sin(2 * math.pi * 1.5775e9 * time + 1.0)

    found = twotone.spectrum(time, voltage, LOW_DBM)

    # 0.1 mV peak into 50 ohm is 1e-10 W, or -70 dBm
    assert found.empty == pytest.approx(-70.0, abs=0.01)
