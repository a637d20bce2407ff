"""The LNA sizing's targets by its own figures, its refusals, and its figures against plain ngspice."""

import math
import re
import shutil
import subprocess
from dataclasses import FrozenInstanceError, replace

import pytest

from quadbias.analysis import sizing
from quadbias.analysis.bipolar import (FREQUENCY_HZ, LG_QUALITY, LS_QUALITY, input_impedance, noise_figure_db,
                                       s_parameters)
from quadbias.analysis.sizing import (NF_TARGET_DB, ROPT_OHM, ROPT_TOLERANCE, S11_TARGET_DB, S21_TARGET_DB, Basis,
                                      LnaSizes, SIZED, corner_figures, misses, size_lna, stage, worst_s11_db)
from quadbias.analysis.smallsignal import CORNERS, Q1_VCE_V, small_signal
from quadbias.ngspice import NUMBER, kit, prepare



@pytest.fixture(scope="module")
def sized():
    return size_lna()


@pytest.fixture(scope="module")
def figures(sized):
    return corner_figures(sized)


# Targets by the sizing's own figures

def test_written_sizes_are_what_the_sizing_returns(sized):
    assert SIZED == sized


def test_sizing_returns_frozen_sizes_with_the_practical_ls(sized):
    assert isinstance(sized, LnaSizes)
    assert sized.ls_nh == Basis().ls_nh
    assert 1 <= sized.q1_nx <= 10 and sized.q1_units in sizing.CANDIDATE_UNITS
    with pytest.raises(FrozenInstanceError):
        sized.ic_ma = 1.0


def test_ropt_meets_50_ohm_at_tt(figures):
    assert figures["tt"].ropt == pytest.approx(ROPT_OHM, rel=ROPT_TOLERANCE)


def test_real_part_of_zin_is_a_little_under_50_ohm_at_tt(figures):
    assert 40.0 < figures["tt"].zin.real < 50.0


def test_s11_meets_its_target_at_fast_cold_and_over_the_capacitor_spread(sized, figures):
    assert figures["fast_cold"].s11_db <= S11_TARGET_DB
    assert worst_s11_db(sized) <= S11_TARGET_DB


def test_match_is_centred(sized):
    # One grid step of Cbe or Lg either way leaves the worst corner no better.
    centre = worst_s11_db(sized)
    for change in ({"cbe_pf": 0.01}, {"cbe_pf": -0.01}, {"lg_nh": 0.1}, {"lg_nh": -0.1}):
        moved = replace(sized, **{name: getattr(sized, name) + step for name, step in change.items()})
        assert worst_s11_db(moved) >= centre - 1e-9


def test_nf_meets_its_target_at_slow_hot(figures):
    assert figures["slow_hot"].nf_db <= NF_TARGET_DB


def test_current_stays_within_the_budget(sized):
    basis = Basis()

    assert sized.ic_ma <= basis.q1_budget_ma
    assert sized.ic_ma + basis.other_ma <= basis.total_target_ma
    assert 1.1 * sized.ic_ma + basis.other_ma <= basis.total_limit_ma


def test_corner_figures_carry_the_corners_current(sized, figures):
    currents = {corner: sized.ic_ma * sizing.CURRENT_FACTOR[corner] for corner in CORNERS}

    # unequal, so that one corner's factor taken for another's shows
    assert len(set(currents.values())) == 3
    for corner, current in currents.items():
        assert figures[corner].ic_ma == pytest.approx(current, rel=1e-12)
        assert stage(sized, corner).q1.collector_current == pytest.approx(current * 1e-3, rel=1e-12)


@pytest.mark.parametrize("target_ma, limit_ma, budget_ma", [
    (4.5, 5.0, 4.5 - 0.45),
    (5.0, 5.0, (5.0 - 0.45) / 1.1),
    (4.5, 4.8, (4.8 - 0.45) / 1.1),
])
def test_q1_budget_is_the_target_or_the_limit_at_fast_cold_whichever_binds(target_ma, limit_ma, budget_ma):
    # The rest of the tile draws 0.45 mA, and Q1's current runs 10 percent high at fast_cold.
    assert Basis(total_target_ma=target_ma, total_limit_ma=limit_ma).q1_budget_ma == pytest.approx(budget_ma, rel=1e-12)


def test_rl_gives_the_gain_target_or_sits_at_the_servo_drop(sized, figures):
    drop = Basis().load_drop_v
    at_drop = sized.ic_ma * 1e-3 * sized.rl_ohm <= drop < sized.ic_ma * 1e-3 * (sized.rl_ohm + sizing.RL_STEP_OHM)

    assert figures["slow_hot"].s21_db >= S21_TARGET_DB or at_drop


@pytest.mark.xfail(strict=True, reason="listed miss: Ls of 0.5 nH and 0.75 V across RL cap the gain of the "
                                       "centred match at slow_hot below 17 dB")
def test_s21_meets_its_target_at_slow_hot(figures):
    assert figures["slow_hot"].s21_db >= S21_TARGET_DB


def test_misses_name_each_target_just_past_its_limit(figures, sized):
    budget = Basis().q1_budget_ma
    inside = {
        "tt": replace(figures["tt"], ropt=ROPT_OHM * (1 + ROPT_TOLERANCE) - 1e-6, zin=complex(49.99, 0)),
        "slow_hot": replace(figures["slow_hot"], s21_db=S21_TARGET_DB, nf_db=NF_TARGET_DB),
        "fast_cold": replace(figures["fast_cold"], s11_db=S11_TARGET_DB),
    }
    assert misses(inside, budget) == []

    past = [
        ("tt", {"ropt": ROPT_OHM * (1 + ROPT_TOLERANCE) + 1e-6}, "Ropt at tt"),
        ("tt", {"ropt": ROPT_OHM * (1 - ROPT_TOLERANCE) - 1e-6}, "Ropt at tt"),
        ("tt", {"zin": complex(50.0, 0)}, "Re\\(Zin\\) at tt"),
        ("slow_hot", {"s21_db": S21_TARGET_DB - 0.01}, "S21 at slow_hot"),
        ("slow_hot", {"nf_db": NF_TARGET_DB + 0.01}, "NF at slow_hot"),
        ("fast_cold", {"s11_db": S11_TARGET_DB + 0.01}, "S11 at fast_cold"),
    ]
    for corner, change, words in past:
        found = misses({**inside, corner: replace(inside[corner], **change)}, budget)
        assert len(found) == 1 and re.match(words, found[0])
    assert len(misses(inside, budget + 0.01)) == 1


# Refusals

def test_refuses_a_budget_that_no_array_can_meet():
    with pytest.raises(ValueError, match="no Q1 array .* reaches Ropt 50 ohm"):
        size_lna(Basis(total_target_ma=3.0))


def test_budget_at_the_design_current_sizes_and_one_step_under_refuses(sized):
    other = Basis().other_ma

    assert size_lna(Basis(total_target_ma=sized.ic_ma + other)) == sized
    with pytest.raises(ValueError, match="Ropt"):
        size_lna(Basis(total_target_ma=sized.ic_ma + other - sizing.FINE_STEP_MA))


def test_refuses_a_budget_under_the_search_floor():
    with pytest.raises(ValueError, match="under the 1.0 mA"):
        size_lna(Basis(total_target_ma=sizing.LOWEST_CURRENT_MA + Basis().other_ma - 0.01))


@pytest.mark.parametrize("fields, words", [
    ({"ls_nh": 0.0}, "Basis.ls_nh"),
    ({"ls_nh": -0.5}, "Basis.ls_nh"),
    ({"strap_r_ohm": math.nan}, "Basis.strap_r_ohm"),
    ({"total_target_ma": "4.5"}, "Basis.total_target_ma"),
    ({"other_ma": True}, "Basis.other_ma"),
])
def test_basis_refuses_garbled_values(fields, words):
    with pytest.raises(ValueError, match=words):
        Basis(**fields)


@pytest.mark.parametrize("call, words", [
    (lambda: size_lna("4.5 mA"), "basis"),
    (lambda: stage("sizes"), "sizes"),
    (lambda: stage(LnaSizes(), "typical"), "corner"),
])
def test_refuses_garbled_arguments(call, words):
    with pytest.raises(ValueError, match=words):
        call()


# Figures against plain ngspice



def sp_deck(sizes, corner, basis):
    """The sized core with the kit's npn13G2 and ideal parts and bias, for ngspice's sp analysis."""
    library, celsius, _ = CORNERS[corner]
    capacitor = sizing.CAPACITOR_FACTOR[corner]
    ic = sizes.ic_ma * sizing.CURRENT_FACTOR[corner]
    q1 = small_signal(sizes.q1_nx, sizes.q1_units, ic, corner)
    q2 = small_signal(sizes.q2_nx, sizes.q2_units, ic, corner)
    omega = 2 * math.pi * FREQUENCY_HZ
    ls_ohm = omega * sizes.ls_nh * 1e-9 / LS_QUALITY
    # The base source stands where the servo would, at the VBE that the reader found for this current.
    base = q1.vbe + q1.ib * sizes.riso_ohm + ic * 1e-3 * (basis.strap_r_ohm + ls_ohm)
    lines = [
        "sized core",
        f".lib {kit()}/libs.tech/ngspice/models/cornerHBT.lib {library}",
        f".temp {celsius}",
        "Vport1 in 0 dc 0 ac 1 portnum 1 z0 50",
        "Cblock in block 100p",
        "Rblock block lg 0.2",
        f"Lg lg lgr {sizes.lg_nh}n",
        f"Rlg lgr b {omega * sizes.lg_nh * 1e-9 / LG_QUALITY}",
        f"Cbe b e1 {sizes.cbe_pf * capacitor}p",
        *[f"XQ1u{unit} mid b e1 0 npn13G2 Nx={sizes.q1_nx}" for unit in range(sizes.q1_units)],
        f"Lstrap e1 e2 {basis.strap_l_nh}n",
        f"Rstrap e2 e3 {basis.strap_r_ohm}",
        f"Ls e3 e4 {sizes.ls_nh}n",
        f"Rls e4 0 {ls_ohm}",
        f"Riso b bias {sizes.riso_ohm}",
        f"Cbias bias 0 {sizes.c_bias_pf * capacitor}p",
        f"Vbias bias 0 {base}",
        *[f"XQ2u{unit} load cascode mid 0 npn13G2 Nx={sizes.q2_nx}" for unit in range(sizes.q2_units)],
        f"Ccascode cascode 0 {sizes.c_cascode_pf * capacitor}p",
        f"Vcascode cascode 0 {Q1_VCE_V + q2.vbe}",
        f"RL supply load {sizes.rl_ohm * sizing.load_factor(corner)}",
        "Vsupply supply 0 2.5",
        f"Cout load out {sizes.c_out_pf * capacitor}p",
        "Vport2 out 0 dc 0 ac 0 portnum 2 z0 50",
        ".control",
        f"sp lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ} 1",
        "let zin_re = real(50 * (1 + S_1_1) / (1 - S_1_1))",
        "let s21_db = db(S_2_1)",
        # ngspice takes the source at the circuit temperature, so its noise factor is referred to 290 K.
        f"let nf_db = 10 * log10(1 + (10^(real(NF) / 10) - 1) * {celsius + 273.15} / 290)",
        "print zin_re s21_db nf_db",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_sizing_figures_agree_with_plain_ngspice(sized, corner, tmp_path):
    basis = Basis(bias_noise_v=0.0)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    environment = prepare(tmp_path)
    (tmp_path / "core.sp").write_text(sp_deck(sized, corner, basis))
    run = subprocess.run([ngspice, "-b", "core.sp"], cwd=tmp_path, env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert run.returncode == 0, run.stderr
    printed = {name: float(value) for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", run.stdout, re.MULTILINE)}

    model = stage(sized, corner, basis)
    assert input_impedance(model).real == pytest.approx(printed["zin_re"], abs=2.0)
    assert 20 * math.log10(abs(s_parameters(model)[1])) == pytest.approx(printed["s21_db"], abs=0.2)
    assert noise_figure_db(model) == pytest.approx(printed["nf_db"], abs=0.1)
