"""The mirror bench in plain ngspice prints the 1:4 ratio of its unit counts."""

from pathlib import Path

import pytest

from quadbias.ngspice import figure, kit, run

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
