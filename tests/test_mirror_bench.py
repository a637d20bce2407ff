"""The mirror bench in plain ngspice prints the 1:4 ratio of its unit counts."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CELL = "mirror_nmos_w2_l2_nf2_top_1x4_rows1_dummies1_ring_w0p3"
INPUT_UNITS = 1
OUTPUT_UNITS = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure(log, name):
    found = re.findall(rf"^{name} = ({NUMBER})[ \t]*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name} is printed as a number {len(found)} times, not once")
    return float(found[0])


def run_bench(folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"

    # deck with the typical models and the cell
    title, body = (ROOT / "benches/mirror.sp").read_text().split("\n", 1)
    header = [
        title,
        f".lib {kit}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt",
        f".include {ROOT}/views/spice/{CELL}.spice",
        ".temp 27",
    ]
    (folder / "mirror.sp").write_text("\n".join(header) + "\n" + body)

    # ngspice runs two threads unless num_threads is set, so the copied .spiceinit sets one.
    spiceinit = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run([ngspice, "-b", "mirror.sp"], cwd=folder, env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "mirror.log").write_text(run.stdout)
    assert run.returncode == 0, run.stdout
    assert not re.search(r"^\s*error\b", run.stdout, re.IGNORECASE | re.MULTILINE), run.stdout
    return run.stdout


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
