"""The mirror bench in plain ngspice prints the 1:4 ratio of its unit counts, and the runner under it."""

import subprocess
from pathlib import Path

import pytest

from quadbias import ngspice
from quadbias.ngspice import figure, kit, prepare, run

ROOT = Path(__file__).parents[1]
CELL = "mirror_nmos_w2_l2_nf2_top_1x4_rows1_dummies1_ring_w0p3"
INPUT_UNITS = 1
OUTPUT_UNITS = 4


def run_bench(folder):
    # deck with the typical models and the cell
    title, body = (ROOT / "benches/mirror.sp").read_text().split("\n", 1)
    header = [
        title,
        f".lib {kit()}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt",
        f".include {ROOT}/views/spice/{CELL}.spice",
        ".temp 27",
    ]
    return run(folder, "mirror", "\n".join(header) + "\n" + body)


def test_bench_ratio_equals_the_unit_count_ratio(tmp_path):
    log = run_bench(tmp_path)
    ratio = figure(log, "ratio_out1")
    hand = OUTPUT_UNITS / INPUT_UNITS

    assert ratio == pytest.approx(hand, rel=0.03)
    assert figure(log, "copy_error_pct") == pytest.approx(100 * abs(ratio / hand - 1), abs=1e-4)


@pytest.mark.parametrize("log", [
    "ratio_out1 = 4.0x\n",
    "ratio_out1 = nan\n",
    "ratio_out1 =\n",
    "copy_error_pct = 0\n",
    "ratio_out1 = 4\nratio_out1 = 4\n",
])
def test_figure_refuses_a_garbled_or_missing_line(log):
    with pytest.raises(ValueError):
        figure(log, "ratio_out1")


# The runner

SMALL_DECK = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n{line}\n.endc\n.end\n"


def test_run_folder_sets_one_thread_last(tmp_path):
    environment = prepare(tmp_path)
    settings = [line for line in (tmp_path / ".spiceinit").read_text().splitlines()
                if line.strip() and not line.startswith("*")]

    assert settings[-1] == "set num_threads=1"
    assert sum("num_threads" in line for line in settings) == 1
    assert environment["OMP_NUM_THREADS"] == "1" and environment["PDK"] == "ihp-sg13g2"
    assert figure(run(tmp_path, "threads", SMALL_DECK.format(line="echo threads = $num_threads")), "threads") == 1


def test_run_raises_on_an_error_that_ngspice_exits_0_after(tmp_path):
    # A let with a broken right-hand side prints Error: RHS ... invalid, and the run goes on.
    with pytest.raises(RuntimeError, match="ngspice reported an error"):
        run(tmp_path, "broken", SMALL_DECK.format(line="let half = v(b) +\nprint v(b)"))


def printing(monkeypatch, log):
    """Make ngspice's run print the log and exit 0."""
    def printed(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout=log)

    monkeypatch.setattr(ngspice.subprocess, "run", printed)


@pytest.mark.parametrize("line", ['Error: RHS "v(b) +" invalid', "ERROR: no such vector", "error: no such vector",
                                  "  Error: no such vector"])
def test_run_raises_on_an_error_line_in_any_case(monkeypatch, tmp_path, line):
    printing(monkeypatch, f"v(b) = 5.000000e-01\n{line}\n")

    with pytest.raises(RuntimeError, match="ngspice reported an error"):
        run(tmp_path, "printed", SMALL_DECK.format(line="print v(b)"))


@pytest.mark.parametrize("line", ["copy_error_pct = 1.000000e-01", "Note: the step's local error is within reltol"])
def test_run_takes_a_line_with_error_inside_other_text(monkeypatch, tmp_path, line):
    printing(monkeypatch, f"v(b) = 5.000000e-01\n{line}\n")

    assert line in run(tmp_path, "printed", SMALL_DECK.format(line="print v(b)"))
