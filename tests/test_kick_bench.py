"""The kick bench's own kick and watch on a parallel resonator whose decay we know, in plain ngspice."""

import math
from pathlib import Path

import pytest

from quadbias.ngspice import figure
from test_sp_bench import labelled_lines, run_deck

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches/kick.sp"
KICK_LABEL = "* kick at the output pad"
WATCH_LABEL = "* ringing of the output in the first and the last 2 ns of a 10 ns watch after the kick"

# The two windows of the watch start 8 ns apart, so a ringing that decays as exp(-t / (2 R C))
# reads exp(-8 ns / (2 R C)).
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
