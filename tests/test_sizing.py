"""The LNA sizing's targets by its own figures, its refusals, its package against the benches, and its figures against plain ngspice."""

import math
import re
import shutil
import subprocess
from dataclasses import FrozenInstanceError, replace
from pathlib import Path

import numpy as np
import pytest

from quadbias.analysis import benches, sizing
from quadbias.analysis.bondwires import DownBonds
from quadbias.analysis.bipolar import (DC_BLOCK_F, DC_BLOCK_OHM, FREQUENCY_HZ, Package, iip3_dbm,
                                       input_impedance, noise_figure_db, s_parameters, stage_noise_parameters)
from quadbias.analysis.sizing import (NF_TARGET_DB, S11_TARGET_DB, S21_TARGET_DB, Basis, LnaSizes, SIZED,
                                      corner_figures, end_s11_db, match_ratio, misses, size_lna, stage,
                                      worst_s11_db)
from quadbias.analysis.smallsignal import CORNERS, Q1_VCE_V, small_signal
from quadbias.ngspice import NUMBER, figure, kit, prepare, run

BENCHES = Path(__file__).parents[1] / "benches"


@pytest.fixture(scope="module")
def sized():
    return size_lna()


@pytest.fixture(scope="module")
def figures(sized):
    return corner_figures(sized)


# Targets by the sizing's own figures

def test_written_sizes_are_what_the_sizing_returns(sized):
    assert SIZED == sized


def test_sizing_returns_frozen_sizes_with_ls_wires_of_its_grid(sized):
    assert isinstance(sized, LnaSizes)
    assert sized.ls_wire_mm in sizing.LS_WIRE_MM
    assert sized.q1_nx in sizing.CANDIDATE_NX and sized.q1_units in sizing.CANDIDATE_UNITS
    assert sized.q1_units % 2 == 0
    with pytest.raises(FrozenInstanceError):
        sized.ic_ma = 1.0


def test_s21_meets_its_target_at_slow_hot(figures):
    assert figures["slow_hot"].s21_db >= S21_TARGET_DB


def test_nf_meets_its_target_at_slow_hot(figures):
    assert figures["slow_hot"].nf_db <= NF_TARGET_DB


def test_s11_meets_its_target_at_every_corner_and_over_the_capacitor_spread(sized, figures):
    assert all(figures[corner].s11_db <= S11_TARGET_DB for corner in CORNERS)
    assert worst_s11_db(sized) <= S11_TARGET_DB


def test_real_part_of_zin_is_a_little_under_50_ohm_at_tt(figures):
    assert 40.0 < figures["tt"].zin.real < 50.0


def test_match_is_centred(sized):
    # One grid step of Cbe or Lg either way leaves the worst case no better.
    centre = match_ratio(sized)
    assert centre <= 1
    for change in ({"cbe_pf": 0.01}, {"cbe_pf": -0.01}, {"lg_nh": 0.1}, {"lg_nh": -0.1}):
        moved = replace(sized, **{name: getattr(sized, name) + step for name, step in change.items()})
        assert match_ratio(moved) >= centre - 1e-9


@pytest.mark.parametrize("end", range(9))
def test_s11_meets_the_specification_at_each_end_of_the_sensitivity_table(sized, end):
    assert end_s11_db(sized, sizing.sensitivity_ends(sized)[end]) <= sizing.SPECIFICATION_S11_DB - sizing.S11_MARGIN_DB


def test_sensitivity_ends_follow_the_chosen_ls_wires():
    for length in (0.7, 0.85):
        ends = sizing.sensitivity_ends(replace(SIZED, ls_wire_mm=length))
        assert ends[:2] == ({"ls_wire_mm": round(length - 0.1, 3)}, {"ls_wire_mm": round(length + 0.1, 3)})
        assert ends[2:] == ({"pad_pf": 0.1}, {"pad_pf": 0.2}, {"ground_nh": 0.2}, {"coupling_nh": 0.0},
                            {"coupling_nh": 0.05}, {"lg_quality": 20.0}, {"lg_quality": 60.0})


@pytest.mark.parametrize("coupling_nh", [
    pytest.param(0.15, marks=pytest.mark.xfail(strict=True, reason="listed miss: with 0.15 nH of the rf_in wire's "
                                               "coupling subtracting from Ls, S11 reaches -8.6 dB, and no match that "
                                               "holds the corners meets -10 dB there")),
    pytest.param(-0.15, marks=pytest.mark.xfail(strict=True, reason="listed miss: with 0.15 nH adding to Ls, S11 "
                                                "reaches -9.5 dB, and no match that holds the corners meets -10 dB "
                                                "there")),
])
def test_s11_meets_the_specification_with_the_rf_in_coupling_at_either_end(sized, coupling_nh):
    assert end_s11_db(sized, {"coupling_nh": coupling_nh}) <= sizing.SPECIFICATION_S11_DB


def test_match_ratio_is_the_worst_case_over_its_own_limit(sized):
    nominal = 10 ** (worst_s11_db(sized) / 20) / 10 ** ((S11_TARGET_DB - sizing.S11_MARGIN_DB) / 20)
    ends = [10 ** (end_s11_db(sized, end) / 20) / 10 ** ((sizing.SPECIFICATION_S11_DB - sizing.S11_MARGIN_DB) / 20)
            for end in sizing.sensitivity_ends(sized)]

    assert match_ratio(sized, ends=()) == pytest.approx(nominal, rel=1e-9)
    assert match_ratio(sized) == pytest.approx(max(nominal, *ends), rel=1e-9)
    # the same worst whichever order the ends come in
    assert match_ratio(sized, ends=tuple(reversed(sizing.sensitivity_ends(sized)))) == match_ratio(sized)


@pytest.mark.parametrize("end", [{}, {"pad_pf": 0.2, "ls_wire_mm": 0.8}, {"width_um": 1.0}, {"ls_nh": 0.3},
                                 "pad_pf=0.2"])
def test_moved_refuses_a_garbled_end(end):
    with pytest.raises(ValueError, match="end"):
        sizing.moved(LnaSizes(), Basis(), end)


@pytest.mark.parametrize("end, changed", [
    ({"ls_wire_mm": 0.9}, lambda sizes, basis: sizes.ls_wire_mm == 0.9),
    ({"lg_quality": 20.0}, lambda sizes, basis: basis.lg_quality == 20.0),
    ({"pad_pf": 0.2}, lambda sizes, basis: basis.package.pad == pytest.approx(0.2e-12)),
    ({"ground_nh": 0.2}, lambda sizes, basis: basis.package.ground == pytest.approx(0.2e-9)),
    ({"coupling_nh": -0.15}, lambda sizes, basis: basis.package.coupling == pytest.approx(-0.15e-9)),
])
def test_moved_changes_the_one_named_value(end, changed):
    sizes, basis = sizing.moved(LnaSizes(), Basis(), end)
    assert changed(sizes, basis)
    assert (sizes == LnaSizes()) != (basis == Basis())


def test_corner_figures_report_the_stages_noise_optimum(sized, figures):
    # Ropt is reported though no target holds it at 50 ohm.
    for corner in CORNERS:
        noise = stage_noise_parameters(stage(sized, corner))
        assert (figures[corner].ropt, figures[corner].xopt) == (noise.ropt, noise.xopt)


def test_current_stays_within_the_budget(sized):
    basis = Basis()

    assert sized.ic_ma <= basis.q1_budget_ma
    assert sized.ic_ma + basis.other_ma <= basis.total_target_ma
    # the supply row at fast_cold, every resistor-defined current 1.111 times typical with 5 percent of drift
    assert (sized.ic_ma + basis.other_ma) * 1.111 * 1.05 <= basis.total_limit_ma + 0.001


def test_corner_figures_carry_the_corners_current(sized, figures):
    currents = {corner: sized.ic_ma * sizing.CURRENT_FACTOR[corner] for corner in CORNERS}

    # unequal, so that one corner's factor taken for another's shows
    assert len(set(currents.values())) == 3
    for corner, current in currents.items():
        assert figures[corner].ic_ma == pytest.approx(current, rel=1e-12)
        assert stage(sized, corner).q1.collector_current == pytest.approx(current * 1e-3, rel=1e-12)


@pytest.mark.parametrize("target_ma, limit_ma, budget_ma", [
    (4.5, 5.0, 5.0 / (260 / 234 * 1.05) - 0.45),
    (4.25, 5.0, 4.25 - 0.45),
    (4.5, 5.5, 4.5 - 0.45),
    (4.5, 4.8, 4.8 / (260 / 234 * 1.05) - 0.45),
])
def test_q1_budget_is_the_target_or_the_limit_at_fast_cold_whichever_binds(target_ma, limit_ma, budget_ma):
    # The rest of the tile draws 0.45 mA, and the whole tile's current runs 1.167 times high at fast_cold.
    assert Basis(total_target_ma=target_ma, total_limit_ma=limit_ma).q1_budget_ma == pytest.approx(budget_ma, rel=1e-12)


def test_present_budget_caps_q1_near_3p8_ma():
    # (Ic + 0.45 mA) x 1.111 x 1.05 of at most 5 mA, design review R23
    assert Basis().q1_budget_ma == pytest.approx(3.836, abs=1e-3)


@pytest.mark.parametrize("corner, target, limit", [("slow_hot", 0.864, 0.818), ("fast_cold", 1.167, 1.222)])
def test_current_edges_are_the_sheet_corner_times_the_drift(corner, target, limit):
    assert sizing.CURRENT_FACTOR[corner] == pytest.approx(target, abs=5e-4)
    assert sizing.current_factor(corner, sizing.DRIFT_LIMIT) == pytest.approx(limit, abs=5e-4)
    assert sizing.CURRENT_FACTOR["tt"] == 1.0


def test_rl_takes_the_servo_drop(sized):
    drop = Basis().load_drop_v

    assert sized.ic_ma * 1e-3 * sized.rl_ohm <= drop < sized.ic_ma * 1e-3 * (sized.rl_ohm + sizing.RL_STEP_OHM)


def test_misses_name_each_target_just_past_its_limit(figures):
    budget = Basis().q1_budget_ma
    inside = {
        "tt": replace(figures["tt"], zin=complex(49.99, 0), s11_db=S11_TARGET_DB),
        "slow_hot": replace(figures["slow_hot"], s21_db=S21_TARGET_DB, nf_db=NF_TARGET_DB, s11_db=S11_TARGET_DB),
        "fast_cold": replace(figures["fast_cold"], s11_db=S11_TARGET_DB),
    }
    assert misses(inside, budget) == []

    past = [
        ("tt", {"zin": complex(50.0, 0)}, "Re\\(Zin\\) at tt"),
        ("slow_hot", {"s21_db": S21_TARGET_DB - 0.01}, "S21 at slow_hot"),
        ("slow_hot", {"nf_db": NF_TARGET_DB + 0.01}, "NF at slow_hot"),
        ("tt", {"s11_db": S11_TARGET_DB + 0.01}, "S11 at tt"),
        ("slow_hot", {"s11_db": S11_TARGET_DB + 0.01}, "S11 at slow_hot"),
        ("fast_cold", {"s11_db": S11_TARGET_DB + 0.01}, "S11 at fast_cold"),
    ]
    for corner, change, words in past:
        found = misses({**inside, corner: replace(inside[corner], **change)}, budget)
        assert len(found) == 1 and re.match(words, found[0])
    assert len(misses(inside, budget + 0.01)) == 1


def test_misses_refuse_figures_without_a_corner(figures):
    with pytest.raises(KeyError):
        misses({corner: figures[corner] for corner in ("tt", "slow_hot")}, Basis().q1_budget_ma)


def test_misses_take_no_rule_on_ropt(figures):
    far = {corner: replace(figures[corner], ropt=500.0) for corner in CORNERS}

    assert misses(far, Basis().q1_budget_ma) == misses(figures, Basis().q1_budget_ma)


# Refusals

def test_refuses_a_budget_that_no_array_can_meet():
    with pytest.raises(ValueError, match="no Q1 array .* meets S21"):
        size_lna(Basis(total_target_ma=1.5 + Basis().other_ma))


def test_budget_at_the_design_current_sizes_and_one_step_under_refuses(sized):
    other = Basis().other_ma

    assert size_lna(Basis(total_target_ma=sized.ic_ma + other)) == sized
    with pytest.raises(ValueError, match="no Q1 array"):
        size_lna(Basis(total_target_ma=sized.ic_ma + other - sizing.CURRENT_STEP_MA))


def test_refuses_a_budget_under_the_search_floor():
    with pytest.raises(ValueError, match="under the 1.0 mA"):
        size_lna(Basis(total_target_ma=sizing.LOWEST_CURRENT_MA + Basis().other_ma - 0.01))


@pytest.mark.parametrize("fields, words", [
    ({"strap_l_nh": -0.05}, "Basis.strap_l_nh"),
    ({"strap_r_ohm": math.nan}, "Basis.strap_r_ohm"),
    ({"total_target_ma": "4.5"}, "Basis.total_target_ma"),
    ({"other_ma": True}, "Basis.other_ma"),
    ({"cascode_source_ohm": 0.0}, "Basis.cascode_source_ohm"),
    ({"lg_quality": 0.0}, "Basis.lg_quality"),
    ({"lg_quality": math.inf}, "Basis.lg_quality"),
    ({"package": "QFN"}, "Basis.package"),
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


# Package against the benches

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix, or ValueError."""
    found = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def bench_parameters(path):
    """Each .param of a bench file, as text."""
    parameters = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(.+?)\s*", line)
        if line.startswith(".param"):
            assert found, f"unread line in {path.name}: {line}"
            assert found.group(1) not in parameters, f"{found.group(1)} is set twice in {path.name}"
            parameters[found.group(1)] = found.group(2)
    return parameters


def element_value(path, name):
    """The value of the one element line of `name` in a bench file."""
    found = [line.split() for line in path.read_text().splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} is on {len(found)} lines of {path.name}"
    return spice_number(found[0][-1])


def test_package_is_the_off_tile_include():
    basis = Basis()
    package = basis.package
    sizing_values = {
        "design_frequency": FREQUENCY_HZ,
        "lg_quality": basis.lg_quality,
        "signal_wire_inductance": package.signal_wire,
        "rf_in_coupling": package.coupling,
        "pad_capacitance": package.pad,
        "ground_inductance": package.ground,
        "supply_inductance": package.supply,
    }
    generated = {
        "signal_wire_quality": package.signal_quality,
        "supply_wire_quality": package.supply_quality,
        "ground_wire_quality": package.ground_quality,
        "ls_inductance": SIZED.ls_nh * 1e-9,
        "ls_wire_quality": DownBonds(SIZED.ls_wire_mm).wire_quality,
    }
    # the three Ls wires, which the sizing takes as one inductor of ls_nh
    bench_only = {"design_omega", "ls_wire_inductance"}
    parameters = bench_parameters(BENCHES / "offtile.inc")
    design = bench_parameters(BENCHES / "lna_design.inc")

    assert set(parameters) == set(sizing_values) | bench_only
    for name, value in sizing_values.items():
        assert spice_number(parameters[name]) == pytest.approx(value, rel=1e-12), name
    for name, value in generated.items():
        assert spice_number(design[name]) == pytest.approx(value, rel=1e-5), name
    assert element_value(BENCHES / "offtile.inc", "Cblock") == pytest.approx(DC_BLOCK_F, rel=1e-12)
    assert element_value(BENCHES / "offtile.inc", "Rblock") == pytest.approx(DC_BLOCK_OHM, rel=1e-12)


def test_three_ls_wires_of_the_include_are_one_inductor_of_ls():
    parameters = bench_parameters(BENCHES / "lna_design.inc")
    wire = float(parameters["ls_wire_ratio"])
    neighbour, far = (float(parameters[name]) for name in ("ls_neighbour_coupling", "ls_far_coupling"))
    matrix = wire * np.array([[1, neighbour, far], [neighbour, 1, neighbour], [far, neighbour, 1]])

    # per unit of ls_inductance, the three lossless wires in parallel, a little under Ls with their losses
    assert 1 / np.sum(np.linalg.inv(matrix)) == pytest.approx(1.0, rel=2e-3)


def test_bias_allowances_are_the_bench_stand_ins():
    basis = Basis()

    assert element_value(BENCHES / "lna_bench.inc", "Rbias") == basis.bias_source_ohm
    assert element_value(BENCHES / "lna_bench.inc", "Rcascode") == basis.cascode_source_ohm


@pytest.mark.parametrize("text", ["1x", "", "n", "1..5n", "{1n}"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(ValueError):
        spice_number(text)


# Figures against plain ngspice

def sp_deck(sizes, corner, basis):
    """The sized core in its package with the kit's npn13G2 and ideal parts and bias, for ngspice's sp analysis."""
    library, celsius, _ = CORNERS[corner]
    capacitor = sizing.CAPACITOR_FACTOR[corner]
    load = sizing.load_factor(corner)
    ic = sizes.ic_ma * sizing.CURRENT_FACTOR[corner]
    q1 = small_signal(sizes.q1_nx, sizes.q1_units, ic, corner)
    q2 = small_signal(sizes.q2_nx, sizes.q2_units, ic, corner)
    package = basis.package
    omega = 2 * math.pi * FREQUENCY_HZ
    chip = sizes.lg_nh * 1e-9 - package.signal_wire
    ls = sizes.ls_nh * 1e-9
    ls_ohm = omega * ls / sizes.ls_quality

    def wire_ohm(inductance, quality):
        return omega * inductance / quality

    # The base source stands where the servo would, at the VBE that the reader found for this current.
    base = (q1.vbe + q1.ib * (sizes.riso_ohm + basis.bias_source_ohm)
            + ic * 1e-3 * (1 + 1 / q1.beta) * (basis.strap_r_ohm + ls_ohm))
    cascode = Q1_VCE_V + q2.vbe + q2.ib * basis.cascode_source_ohm
    lines = [
        "sized core in its package",
        f".lib {kit()}/libs.tech/ngspice/models/cornerHBT.lib {library}",
        f".temp {celsius}",
        "Vport1 in 0 dc 0 ac 1 portnum 1 z0 50",
        "Cblock in block 100p",
        "Rblock block chip 0.2",
        f"Lchip chip chip_end {chip}",
        f"Rchip chip_end wire {omega * chip / basis.lg_quality}",
        f"Lwire wire wire_end {package.signal_wire}",
        f"Rwire wire_end b {wire_ohm(package.signal_wire, package.signal_quality)}",
        f"Cpad_in b tile {package.pad}",
        f"Cbe b e1 {sizes.cbe_pf * capacitor}p",
        *[f"XQ1u{unit} sense b e1 tile npn13G2 Nx={sizes.q1_nx}" for unit in range(sizes.q1_units)],
        "Vsense mid sense 0",
        f"Lstrap e1 e2 {basis.strap_l_nh}n",
        f"Rstrap e2 emit {basis.strap_r_ohm}",
        f"Ls emit e4 {ls}",
        f"Rls e4 0 {ls_ohm}",
        f"Kinput Lwire Ls {-package.coupling / math.sqrt(package.signal_wire * ls)}",
        f"Lground tile ground_end {package.ground}",
        f"Rground ground_end 0 {wire_ohm(package.ground, package.ground_quality)}",
        f"Riso b bias {sizes.riso_ohm}",
        f"Cbias bias tile {sizes.c_bias_pf * capacitor}p",
        f"Rbias bias drive {basis.bias_source_ohm} noisy=0",
        f"Vbias drive tile {base}",
        *[f"XQ2u{unit} load cascode mid tile npn13G2 Nx={sizes.q2_nx}" for unit in range(sizes.q2_units)],
        f"Ccascode cascode tile {sizes.c_cascode_pf * capacitor}p",
        f"Rcascode cascode stack {basis.cascode_source_ohm}",
        f"Vcascode stack tile {cascode}",
        f"RL vdd load {sizes.rl_ohm * load}",
        f"Csupply vdd damping {sizes.c_supply_pf * capacitor}p",
        f"Rsupply damping tile {sizes.r_supply_ohm * load}",
        f"Rsnubber load snubber {sizes.r_snubber_ohm * load}",
        f"Csnubber snubber tile {sizes.c_snubber_pf * capacitor}p",
        f"Lsupply vdd supply_end {package.supply}",
        f"Rsupply_wire supply_end board {wire_ohm(package.supply, package.supply_quality)}",
        "Vsupply board 0 2.5",
        f"Cout load rf_out {sizes.c_out_pf * capacitor}p",
        f"Cpad_out rf_out tile {package.pad}",
        f"Lout rf_out out_end {package.signal_wire}",
        f"Rout out_end out {wire_ohm(package.signal_wire, package.signal_quality)}",
        "Vport2 out 0 dc 0 ac 0 portnum 2 z0 50",
        ".control",
        "op",
        "let ic_ma = 1000 * i(Vsense)",
        "print ic_ma",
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

    # The base source sets Q1's current within a percent of the corner's.
    assert printed["ic_ma"] == pytest.approx(sized.ic_ma * sizing.CURRENT_FACTOR[corner], rel=0.01)
    model = stage(sized, corner, basis)
    assert input_impedance(model).real == pytest.approx(printed["zin_re"], abs=2.0)
    assert 20 * math.log10(abs(s_parameters(model)[1])) == pytest.approx(printed["s21_db"], abs=0.2)
    assert noise_figure_db(model) == pytest.approx(printed["nf_db"], abs=0.1)


# The coupling's sign

def bench_zin(sizes, corner, coupling_nh, folder):
    """Re(Zin) at port 1 of the sp bench at 1.575 GHz with the rf_in wire's coupling moved."""
    text = benches.deck("sp", sizes, corner, folder, {"rf_in_coupling": f"{coupling_nh:g}n"})
    spot = "print s21_db s11_db s22_db"
    assert text.count(spot) == 1
    text = text.replace(spot, spot + "\nlet zin_re = real(50 * (1 + S_1_1) / (1 - S_1_1))\nprint zin_re")
    return figure(run(folder, "zin", text), "zin_re")


def test_subtracting_coupling_lowers_re_zin_in_the_model_and_in_the_bench_alike(sized, tmp_path):
    couplings = (0.0, 0.05)
    model = []
    for coupling in couplings:
        moved_sizes, moved_basis = sizing.moved(sized, Basis(), {"coupling_nh": coupling})
        model.append(input_impedance(stage(moved_sizes, "tt", moved_basis)).real)
    bench = []
    for coupling in couplings:
        folder = tmp_path / f"coupling_{coupling:g}"
        folder.mkdir()
        bench.append(bench_zin(sized, "tt", coupling, folder))

    # Each 0.05 nH that subtracts takes a few ohm off Re(Zin), about w_T times the coupling.
    assert model[1] < model[0] - 2 and bench[1] < bench[0] - 2
    assert model[0] - model[1] == pytest.approx(bench[0] - bench[1], rel=0.25)


# IIP3 and the margins

def test_iip3_meets_its_target_with_the_model_margin_at_every_corner(sized):
    for corner in CORNERS:
        assert iip3_dbm(stage(sized, corner)) >= sizing.IIP3_TARGET_DBM + sizing.IIP3_MARGIN_DB


def test_margins_are_each_figure_against_its_target_and_all_met(sized, figures):
    found = sizing.margins(sized)

    assert found["S21 at slow_hot (dB)"] == pytest.approx(figures["slow_hot"].s21_db - 17.0, abs=1e-9)
    assert found["NF at slow_hot (dB)"] == pytest.approx(1.8 - figures["slow_hot"].nf_db, abs=1e-9)
    assert found["IIP3 at fast_cold (dB)"] == pytest.approx(iip3_dbm(stage(sized, "fast_cold")) + 12.0, abs=1e-9)
    assert found["supply at fast_cold (mA)"] == pytest.approx(5.0 - (sized.ic_ma + 0.45) * 260 / 234 * 1.05, abs=1e-9)
    assert len([name for name in found if name.startswith("S11 with")]) == len(sizing.sensitivity_ends(sized))
    assert all(margin > 0 for margin in found.values())


def test_stability_grounds_are_the_package_and_its_end():
    # the package's own 0.1 nH and the 0.2 nH end of design review R25
    assert sizing.STABILITY_GROUNDS_NH == (Basis().package.ground * 1e9, 0.2)
    assert Basis().package.ground == pytest.approx(0.1e-9, rel=1e-12)
