# quadbias

quadbias is a Python library of layout primitives for IHP SG13G2, and the GPS front-end tile that we build from it: a 1.575 GHz low-noise amplifier (an inductively degenerated npn13G2 cascode) with the PTAT plus CTAT reference and the mirrors that bias it. Every cell is described once, as a frozen dataclass, and that description writes the cell's SPICE subcircuit, its GDS (through klayout.db) and its LEF. The `signoff` command on the machine judges what we build.

## What is built

So far the library has the sg13_hv `Mos` and the `GuardRing` primitives, and a `RingedMos` block that puts one device inside the ring that ties its body. The technology table `src/quadbias/tech/sg13g2.py` holds every layer and rule number that the generators use, each with its rule name from the kit's layout rules. The LNA core, the reference, the tree and their benches are not built yet, and `signoff/pending` lists them with every other part of the specification that is still open.

The catalogue, built by `python -m quadbias build`, starts with these example cells.

| cell | what it is |
|---|---|
| `nmos_w1_l0p45_nf4_top_ring_w0p3` | nmos, four 1 um fingers of 0.45 um, inside a ptap ring |
| `nmos_w5_l0p45_nf4_top_ring_w0p3` | nmos, four 5 um fingers of 0.45 um, inside a ptap ring |
| `pmos_w1_l0p45_nf4_top_ring_w0p3` | pmos, four 1 um fingers of 0.45 um, inside an ntap ring |
| `pmos_w5_l0p45_nf4_top_ring_w0p3` | pmos, four 5 um fingers of 0.45 um, inside an ntap ring |
| `nmos_w0p3_l0p45_nf1_both_ring_w0p3` | the smallest nmos, one 0.3 um finger of 0.45 um with gate contacts at both ends, inside a ptap ring |
| `pmos_w0p35_l0p5_nf7_both_ring_w0p3` | pmos, seven 0.35 um fingers of 0.5 um with gate contacts at both ends, inside an ntap ring |
| `nmos_w1_l0p45_nf4_both_tie` | a lone nmos with gate contacts at both ends and its own body tie |
| `pmos_w0p3_l0p4_nf1_top_tie` | the smallest lone pmos, one 0.3 um finger of 0.4 um, with its body tie |
| `ring_ptap_4x3_w0p3` | a bare ptap ring around a 4 um by 3 um box |

After them comes a fixed size sweep of 35 cells (`size_sweep()` in `src/quadbias/catalogue.py`) that signs off like the rest. It holds the smallest device of each kind, finger widths and lengths at odd multiples of 5 nm with one and two gate sides, the widest lone devices whose far Activ edge still lies within the latch-up distance of their tie, a ringed device at that limit of its ring, rings up to 2 um wide and the smallest ptap and ntap rings that Act.b and Act.e allow.

A device standing alone needs a tie within the kit's latch-up distance (LU.a, LU.b), so a `Mos` without a ring is drawn with `body_tie=True`. A lone device too wide for one tie stripe, or a ringed device whose middle lies too far from its ring, is refused when it is described.

## Using the library at your own size

We describe a cell by constructing its dataclass. Every length is in um and must lie on the kit's 5 nm grid. A size below a rule, off the grid or out of latch-up reach raises `ValueError` naming the field and the rule, so a description that constructs is one that the generators can draw.

```python
from pathlib import Path

from quadbias.blocks import RingedMos
from quadbias.primitives import GuardRing, Mos
from quadbias.views import cdl, gds, lef, spice

cell = RingedMos(Mos("pmos", finger_width=2.345, length=0.5, fingers=6, gate_sides=2), ring_width=0.45)
layout, top = gds.write(cell, Path("mine") / f"{cell.name}.gds")
spice.write(cell, Path("mine") / f"{cell.name}.spice", "my script")
cdl.write(cell, Path("mine") / f"{cell.name}.cdl", "my script")
lef.write(cell, layout, top, Path("mine") / f"{cell.name}.lef", "my script")
```

| description | fields |
|---|---|
| `Mos` | `kind` (`"nmos"` or `"pmos"`, the sg13_hv devices), `finger_width`, `length`, `fingers`, `gate_sides` (1 for gate contacts at the top, 2 for both ends), `body_tie` |
| `RingedMos` | `device` (a `Mos`), `ring_width` |
| `GuardRing` | `inner_width`, `inner_height`, `kind` (`"ptap"` or `"ntap"`), `width` |

The name of a cell carries every field that changes its geometry or netlist, exact to the nm, with `p` for the decimal point and no trailing zeros. The cell above is `pmos_w2p345_l0p5_nf6_both_ring_w0p45`, and a lone tied device ends in `_tie` instead. The writers refuse two different descriptions under one name with a `ValueError` that shows both.

The SPICE view calls the kit's devices as subcircuits, as ngspice needs them. The CDL view writes the same netlist with the devices as `M` elements, in the kit's own CDL style, for LVS. Ports are labelled on the kit's text purpose (Metal1 on 8/25, Metal2 on 10/25) beside their pin shapes on 8/2 and 10/2.

To sign off a new cell, we add its description to `cells()` in `src/quadbias/catalogue.py` and its name to `cells` in `signoff/gps_lna.toml` (a test holds the two lists equal), then run `make views` to renew the committed views. A `RingedMos` or bare `GuardRing` also needs `constraints/<cell>.toml`, which names the ring's net, kind, the cells it encloses and the largest contact gap, so that `make check-layout` checks its ring. Sign-off writes its verdict, figures and every item to `build/signoff/gps_lna/report.json`, beside each tool's script and log.

The Makefile builds `.venv` with `python3`. Another Python runs the same way with `make PYTHON=python3.11` or `make test PYTHON=python3.11`. The environment is made anew only when `pyproject.toml` changes, so we remove `.venv` before switching to another Python.

## Running it

On a fresh machine two commands do everything. Both create the Python environment `.venv` from `pyproject.toml` on first use.

| command | what it does |
|---|---|
| `make` | builds every view and runs `signoff run signoff/gps_lna.toml` (the main job) |
| `make test` | runs the unit tests, the own layout check (`make check-layout`) and the whole sign-off, then prints `signoff/pending` |

After changing a description, `make views` renews the committed SPICE, CDL and LEF views, and sign-off's `rebuilt` check holds them equal to the build. `.ci/run` installs what a fresh machine lacks with apt-get and then calls `make test`.

## Tools

We need Python 3.11 with venv, make, patch, ngspice, Magic, Netgen, KLayout and the machine's `signoff` command, with the IHP SG13G2 kit under `PDK_ROOT`. Python takes klayout, numpy and pytest from PyPI. `signoff` runs the kit's DRC, Magic and Netgen LVS, extraction and the benches against the specification table. Only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` holds a row, the best verdict is `SIGNOFF OPEN`.

## What is committed

We commit the sources under `src/`, the matching constraints under `constraints/`, the sign-off configuration under `signoff/` (with the locked limits and pending list copied from the lock), the generated SPICE, CDL and LEF views under `views/`, documents under `doc/` and the tests under `tests/`. GDS, extraction output, waveforms, logs and everything under `build/` are never committed.
