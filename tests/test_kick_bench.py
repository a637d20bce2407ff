"""The kick bench's own kick and watch on resonators whose decay or growth we know, in plain ngspice."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from quadbias.ngspice import figure
from test_sp_bench import labelled_lines, run_deck

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/kick.sp"
KICK_LABEL = "* kick at the output pad"
WATCH_LABEL = "* ringing of the output in 2 ns windows 8 ns apart over a 26 ns watch after the kick"

# The windows of the watch start 8 ns apart, so a ringing that decays as exp(-t / (2 R C))
# reads exp(-8 ns / (2 R C)) from each window to the next.
WINDOW_SPACING_S = 8e-9
CAPACITANCE_F = 1e-12
KICK_CHARGE_C = 1e-15
FLOOR_V = 1e-6


def resonator_deck(frequency: float, resistance: float, capacitance: float = CAPACITANCE_F,
                   kick: bool = True, held: bool = False) -> list:
    inductance = 1 / ((2 * math.pi * frequency) ** 2 * capacitance)
    deck = ["parallel resonator at rf_out"]
    if kick:
        deck += labelled_lines(BENCH, KICK_LABEL)
    if held:
        deck.append("Vheld rf_out 0 0")
    deck += [f"Rparallel rf_out 0 {resistance:.9g}", f"Lparallel rf_out 0 {inductance:.9g}",
             f"Cparallel rf_out 0 {capacitance:.9g}", ".control"]
    return deck + labelled_lines(BENCH, WATCH_LABEL, ".endc") + [".endc", ".end"]


def resistance_for(ratio: float, capacitance: float = CAPACITANCE_F) -> float:
    return WINDOW_SPACING_S / (2 * capacitance * math.log(1 / ratio))


def hand_ratio(resistance: float, capacitance: float = CAPACITANCE_F) -> float:
    return math.exp(-WINDOW_SPACING_S / (2 * resistance * capacitance))


# at 5 GHz and at the 30 GHz of R14's ringing, just under and just over the row's 0.5
@pytest.mark.parametrize("frequency", [5e9, 30e9])
@pytest.mark.parametrize("ratio", [0.48, 0.52])
def test_damped_resonator_reads_its_decay(tmp_path, frequency, ratio):
    resistance = resistance_for(ratio)
    log = run_deck(tmp_path, "damped", resonator_deck(frequency, resistance))

    assert figure(log, "kick_ratio") == pytest.approx(hand_ratio(resistance), rel=0.02)
    assert (figure(log, "kick_ratio") < 0.5) == (ratio < 0.5)


def test_growing_ringing_reads_above_one(tmp_path):
    resistance = -6e3
    log = run_deck(tmp_path, "growing", resonator_deck(5e9, resistance))

    assert figure(log, "kick_ratio") == pytest.approx(hand_ratio(resistance), rel=0.02)
    assert figure(log, "kick_ratio") > 1


@pytest.mark.parametrize("kick, held", [(False, False), (True, True)], ids=["no_kick", "output_held"])
def test_watch_that_sees_no_kick_prints_no_ratio(tmp_path, kick, held):
    log = run_deck(tmp_path, "quiet", resonator_deck(5e9, resistance_for(0.5), kick=kick, held=held))

    with pytest.raises(ValueError):
        figure(log, "kick_ratio")


# The early swing is about 2 q / C, so these capacitances put it 10 percent each side of the floor.
@pytest.mark.parametrize("swing, printed", [(0.9 * FLOOR_V, False), (1.1 * FLOOR_V, True)])
def test_ratio_is_printed_only_over_the_floor(tmp_path, swing, printed):
    capacitance = 2 * KICK_CHARGE_C / swing
    resistance = resistance_for(0.5, capacitance)
    log = run_deck(tmp_path, "floor", resonator_deck(5e9, resistance, capacitance))

    if printed:
        assert figure(log, "kick_ratio") == pytest.approx(hand_ratio(resistance, capacitance), rel=0.02)
    else:
        with pytest.raises(ValueError):
            figure(log, "kick_ratio")


# A strong mode that decays within 2 ns in series with a weak mode of its own time constant.
# The kick puts the same charge on both, so the weak one starts at the kick's swing times the ratio
# of their capacitances.
STRONG_FREQUENCY_HZ = 5e9
STRONG_TIME_CONSTANT_S = 0.5e-9
WEAK_FREQUENCY_HZ = 2e9
FLOOR_V = 50e-9
SWINGS = ["print early_swing swing_1 swing_2 swing_3"]


def two_mode_deck(weak_time_constant: float, weak_capacitance: float = 100e-12) -> list:
    """The kick into two parallel resonators in series, the weak one growing where its time constant is negative."""
    def resonator(name, top, bottom, frequency, time_constant, capacitance):
        inductance = 1 / ((2 * math.pi * frequency) ** 2 * capacitance)
        return [f"R{name} {top} {bottom} {time_constant / (2 * capacitance):.9g}",
                f"L{name} {top} {bottom} {inductance:.9g}", f"C{name} {top} {bottom} {capacitance:.9g}"]

    deck = ["two modes at rf_out"] + labelled_lines(BENCH, KICK_LABEL)
    deck += resonator("strong", "rf_out", "middle", STRONG_FREQUENCY_HZ, STRONG_TIME_CONSTANT_S, CAPACITANCE_F)
    deck += resonator("weak", "middle", "0", WEAK_FREQUENCY_HZ, weak_time_constant, weak_capacitance)
    return deck + [".control"] + labelled_lines(BENCH, WATCH_LABEL, ".endc") + SWINGS + [".endc", ".end"]


def time_constant_for(ratio: float) -> float:
    return WINDOW_SPACING_S / math.log(1 / ratio)


def test_weak_mode_growing_under_the_kicks_swing_fails(tmp_path):
    # design review R21's case, a mode growing with a 21 ns time constant far under the first swing
    log = run_deck(tmp_path, "growing", two_mode_deck(-21e-9))

    # The first late window against the kick's swing, the bench's only ratio before R21, passes.
    assert figure(log, "swing_1") / figure(log, "early_swing") < 0.5
    assert figure(log, "kick_ratio") == pytest.approx(math.exp(WINDOW_SPACING_S / 21e-9), rel=0.05)
    assert figure(log, "kick_ratio") > 1


# a weak mode decaying just under and just over half in 8 ns, and one that decays fast
@pytest.mark.parametrize("ratio", [0.48, 0.52, 0.1])
def test_weak_mode_decaying_reads_its_decay_from_window_to_window(tmp_path, ratio):
    log = run_deck(tmp_path, "decaying", two_mode_deck(time_constant_for(ratio)))

    assert figure(log, "swing_2") > FLOOR_V
    assert figure(log, "kick_ratio") == pytest.approx(ratio, rel=0.03)
    assert (figure(log, "kick_ratio") < 0.5) == (ratio < 0.5)


# The weak mode loses only 30 percent in 8 ns. Its capacitance puts the third window's swing
# 15 percent each side of the floor, about 2 q e^(-16.5 ns / tau) / C.
@pytest.mark.parametrize("side", [0.85, 1.15])
def test_late_window_under_the_floor_counts_as_decayed(tmp_path, side):
    time_constant = time_constant_for(0.7)
    capacitance = 2 * KICK_CHARGE_C * math.exp(-16.5e-9 / time_constant) / (side * FLOOR_V)
    log = run_deck(tmp_path, "floor", two_mode_deck(time_constant, capacitance))

    assert (figure(log, "swing_2") > FLOOR_V) == (side > 1)
    assert figure(log, "swing_3") < FLOOR_V
    if side > 1:
        assert figure(log, "kick_ratio") == pytest.approx(0.7, rel=0.05)
    else:
        assert figure(log, "kick_ratio") < 1e-3


def test_bench_fails_a_core_with_the_planted_growing_mode(tmp_path):
    # a copy of the project with the deliberate test bug applied, run at tt
    copy = tmp_path / "copy"
    for folder in ("benches", "signoff", "src"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/growing_mode.patch")], cwd=copy,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert patched.returncode == 0, patched.stdout

    script = ("from quadbias.analysis import benches, sizing\n"
              "from quadbias.ngspice import figure\n"
              "print(figure(benches.run('kick', sizing.SIZED, 'tt'), 'kick_ratio'))\n")
    result = subprocess.run([sys.executable, "-c", script], env=dict(os.environ, PYTHONPATH=str(copy / "src")),
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split()[-1]) > 1
