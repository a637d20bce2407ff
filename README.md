# quadbias

quadbias is a Python library of layout primitives for IHP SG13G2, and the GPS front-end tile that we build from it: a 1.575 GHz low-noise amplifier (an inductively degenerated npn13G2 cascode) with the PTAT plus CTAT reference and the mirrors that bias it. Every cell is described once, as a frozen dataclass, and that description writes the cell's SPICE subcircuit, its GDS (through klayout.db) and its LEF. The `signoff` command on the machine judges what we build.

## What is built

So far the library has the sg13_hv `Mos` and the `GuardRing` primitives, and a `RingedMos` block that puts one device inside the ring that ties its body. The technology table `src/quadbias/tech/sg13g2.py` holds every layer and rule number that the generators use, each with its rule name from the kit's layout rules. The LNA core, the reference, the tree and their benches are not built yet, and `signoff/pending` lists them with every other part of the specification that is still open.

The catalogue of example cells, built by `python -m quadbias build`, is the following.

| cell | what it is |
|---|---|
| `nmos_w1p00_l0p45_nf4_top_ring` | nmos, four 1 um fingers of 0.45 um, inside a ptap ring |
| `nmos_w5p00_l0p45_nf4_top_ring` | nmos, four 5 um fingers of 0.45 um, inside a ptap ring |
| `pmos_w1p00_l0p45_nf4_top_ring` | pmos, four 1 um fingers of 0.45 um, inside an ntap ring |
| `pmos_w5p00_l0p45_nf4_top_ring` | pmos, four 5 um fingers of 0.45 um, inside an ntap ring |
| `nmos_w0p30_l0p45_nf1_both_ring` | the smallest nmos, one 0.3 um finger of 0.45 um with gate contacts at both ends, inside a ptap ring |
| `pmos_w0p35_l0p50_nf7_both_ring` | pmos, seven 0.35 um fingers of 0.5 um with gate contacts at both ends, inside an ntap ring |
| `nmos_w1p00_l0p45_nf4_both_tie` | a lone nmos with gate contacts at both ends and its own body tie |
| `pmos_w0p30_l0p40_nf1_top_tie` | the smallest lone pmos, one 0.3 um finger of 0.4 um, with its body tie |
| `ring_ptap_4x3_w0p3` | a bare ptap ring around a 4 um by 3 um box |

A device standing alone needs a tie within the kit's latch-up distance (LU.a, LU.b), so a `Mos` without a ring is drawn with `body_tie=True`.

## Running it

On a fresh machine two commands do everything. Both create the Python environment `.venv` from `pyproject.toml` on first use.

| command | what it does |
|---|---|
| `make` | builds every view and runs `signoff run signoff/gps_lna.toml` (the main job) |
| `make test` | runs the unit tests, the own layout check (`make check-layout`) and the whole sign-off, then prints `signoff/pending` |

After changing a description, `make views` renews the committed SPICE and LEF views, and sign-off's `rebuilt` check holds them equal to the build. `.ci/run` installs what a fresh machine lacks with apt-get and then calls `make test`.

## Tools

We need Python 3.11 with venv, make, patch, ngspice, Magic, Netgen, KLayout and the machine's `signoff` command, with the IHP SG13G2 kit under `PDK_ROOT`. Python takes klayout, numpy and pytest from PyPI. `signoff` runs the kit's DRC, Magic and Netgen LVS, extraction and the benches against the specification table. Only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` holds a row, the best verdict is `SIGNOFF OPEN`.

## What is committed

We commit the sources under `src/`, the matching constraints under `constraints/`, the sign-off configuration under `signoff/` (with the locked limits and pending list copied from the lock), the generated SPICE and LEF views under `views/`, documents under `doc/` and the tests under `tests/`. GDS, extraction output, waveforms, logs and everything under `build/` are never committed.
