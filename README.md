# quadbias

quadbias is a Python library of layout primitives for IHP SG13G2, and the GPS front-end tile that we build from it: a 1.575 GHz low-noise amplifier (an inductively degenerated npn13G2 cascode) with the PTAT plus CTAT reference and the mirrors that bias it. Every cell is described once, as a frozen dataclass, and that description writes the cell's SPICE subcircuit, its GDS (through klayout.db) and its LEF. The `signoff` command on the machine judges what we build.

## What is built

So far the library has the sg13_hv `Mos` and the `GuardRing` primitives, a `RingedMos` block that puts one device inside the ring that ties its body, and the `NpnUnit`, `ResistorString` and `MimCap` primitives, and the matched blocks `Pair`, `Mirror` and `HbtArray`. An `NpnUnit` is one npn13G2 or npn13G2V as the kit's own PCell draws it, generated at build time from the kit's PCell code under PDK_ROOT. A `ResistorString` is a row of equal rppd or rsil segments in series or in parallel, with dummy segments at both ends and a ptap ring, and a `MimCap` is one or more equal cap_cmim units in parallel. A `Pair` places two equal devices mirror-symmetric about one vertical axis, side by side or interdigitated, and a `Mirror` places the units of a current mirror in common-centroid order, in one row or in two, and an `HbtArray` places npn units in rows with their terminal groups in common-centroid order. All three carry a tied-off dummy unit at each row end, route every net on Metal3 tracks and sit inside a `GuardRing` that ties the body and the dummies. The technology table `src/quadbias/tech/sg13g2.py` holds every layer and rule number that the generators use, each with its rule name from the kit's layout rules. The LNA core, the reference, the tree and their benches are not built yet, and `signoff/pending` lists them with every other part of the specification that is still open.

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
| `mim_w20_l20_units1_rows1` | a 20 um by 20 um cap_cmim of about 0.6 pF, the size of the LNA's Cbe |
| `mim_w28p8_l28p8_units4_rows2` | four 28.8 um units in two rows, about 5 pF, for decoupling and DC blocks |
| `mim_w5_l5_units1_rows1` | a small 5 um unit |
| `rppd_w4_l7p5_parallel2_dummies1` | about 250 ohm of rppd, two 4 um wide segments in parallel for the load's 3 mA |
| `rppd_w1_l4p6_series4_dummies1` | about 5 kohm of rppd, four segments in series |
| `rppd_w1_l24_series8_dummies1` | about 50 kohm of rppd, eight segments in series |
| `rsil_w1_l10_series4_dummies1` | an rsil string of about 310 ohm |

Then come the matched blocks.

| cell | what it is |
|---|---|
| `pair_nmos_w2_l1_nf2_top_side_common_dummies1_ring_w0p3` | nmos pair side by side with a common source, each device one unit of two 2 um fingers of 1 um |
| `pair_nmos_w2_l1_nf2_top_interdigitated_common_dummies1_ring_w0p3` | the same pair interdigitated as A B B A, each device two units |
| `pair_nmos_w2_l1_nf2_top_interdigitated_split_dummies1_ring_w0p3` | the interdigitated pair with separate sources `s1` and `s2` |
| `pair_pmos_w2_l1_nf2_top_side_common_dummies1_ring_w0p3` | pmos pair side by side in an ntap ring |
| `mirror_nmos_w2_l2_nf2_top_1x4_rows1_dummies1_ring_w0p3` | 1:4 nmos mirror of 4 um by 2 um units, the one the mirror bench measures |
| `mirror_nmos_w1_l1_nf2_top_1x4x2_rows1_dummies1_ring_w0p3` | 1:4:2 nmos mirror in one row |
| `mirror_nmos_w1_l1_nf2_top_2x3_rows1_dummies1_ring_w0p3` | 2:3 nmos mirror in one row |
| `mirror_nmos_w1_l1_nf2_top_3x5_rows2_dummies1_ring_w0p3` | 3:5 nmos mirror in two rows, the second the point image of the first |
| `mirror_pmos_w1_l1_nf2_top_1x1x1_rows2_dummies1_ring_w0p3` | 1:1:1 pmos mirror in two rows |
| `hbt_npn13g2_nx1_1_rows1_dummies1_ring_w0p3` | one npn13G2 of Nx=1 between two dummies |
| `hbt_npn13g2_nx4_4_rows1_dummies1_ring_w0p3` | four npn13G2 of Nx=4, the LNA input device's preliminary size |
| `hbt_npn13g2_nx4_2_rows1_dummies1_ring_w0p3` | two npn13G2 of Nx=4 |
| `hbt_npn13g2_nx1_8x64_rows4_dummies1_ring_w0p3` | 8 against 64 units of Nx=1 in four rows, common centroid, for the PTAT core |
| `hbt_npn13g2v_nx2_2_rows1_dummies1_ring_w0p3` | two npn13G2V of Nx=2 for the larger collector-emitter limit |
| `pair_q_npn13g2_nx2_interdigitated_common_dummies1_ring_w0p3` | a matched npn13G2 pair, interdigitated, with a common emitter |

After them comes a fixed size sweep of 63 cells (`size_sweep()` in `src/quadbias/catalogue.py`) that signs off like the rest. It holds the smallest device of each kind, finger widths and lengths at odd multiples of 5 nm with one and two gate sides, the widest lone devices whose far Activ edge still lies within the latch-up distance of their tie, a ringed device at that limit of its ring, rings up to 2 um wide, the smallest ptap and ntap rings that Act.b and Act.e allow, pairs and mirrors of the smallest units with two dummies at each end, a 3:3:3 mirror in one row, npn arrays at the largest emitter count of each model, two three-group npn arrays of two and four rows whose rows sit at the pSD.b spacing, MIM plates at the smallest side and area, and resistor strings at the smallest segment.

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
spice.write(cell, Path("mine") / f"{cell.name}.spice", "example.py")
cdl.write(cell, Path("mine") / f"{cell.name}.cdl", "example.py")
lef.write(cell, layout, top, Path("mine") / f"{cell.name}.lef", "example.py")
```

| description | fields |
|---|---|
| `Mos` | `kind` (`"nmos"` or `"pmos"`, the sg13_hv devices), `finger_width`, `length`, `fingers`, `gate_sides` (1 for gate contacts at the top, 2 for both ends), `body_tie` |
| `RingedMos` | `device` (a `Mos`), `ring_width` |
| `GuardRing` | `inner_width`, `inner_height`, `kind` (`"ptap"` or `"ntap"`), `width` |
| `Pair` | `unit` (a `Mos` or an `NpnUnit`), `arrangement` (`"side"` or `"interdigitated"`), `common_source`, `dummies` (per row end), `ring_width` |
| `Mirror` | `unit`, `ratio` (unit counts, the diode-connected input first), `rows` (1 or 2), `dummies`, `ring_width` |
| `NpnUnit` | `model` (`"npn13G2"`, Nx 1 to 10, or `"npn13G2V"`, Nx 1 to 4), `nx` |
| `HbtArray` | `model`, `nx`, `counts` (units per terminal group), `rows`, `dummies`, `ring_width` |
| `ResistorString` | `kind` (`"rppd"` or `"rsil"`), `width`, `length`, `segments`, `connection` (`"series"` or `"parallel"`), `dummies` |
| `MimCap` | `width`, `length`, `units`, `rows` |

A `Pair` has the ports `d1 g1 d2 g2 s b`, or `s1 s2` in place of `s` with `common_source=False`. A `Mirror` has `in` (the input's drain and gate), one drain `out1`, `out2` and so on per output group, `s` and `b`. In one row the groups share a centroid when the slots of every group average to the row's middle. With at most one odd count the row reads the same from both ends, the odd group in the middle. With several odd counts we search for such a split of the slots, which 3:3:3 has (slots 0, 4 and 8 for the input), but which no even total such as 3:5 and no ratio with two groups of one unit has. A ratio without one is refused unless `rows=2`, which places the doubled counts with the second row the point image of the first. An `HbtArray` with an odd number of rows puts the same one-row order in every row and is refused on the same terms, while one with an even number of rows pairs its rows, the second reading the first backwards, and needs no such split. Every unit is a repeated instance in the netlist, never `m=`.

A `Pair` takes an `NpnUnit` as well, with the ports `c1 b1 c2 b2 e sub`. An `HbtArray` of one group has the ports `c b e sub`, and one of several groups has a collector and an emitter per group (`c1 e1 c2 e2` and so on) with a common base `b`. Each row of an array holds an equal share of every group, so the counts must divide evenly by the rows. The emitter strap's drawn segments, as layer, length and width, come from `strap_segments("e")`, for the LNA study that models what sign-off does not extract. A `ResistorString` has the ports `a b rail sub`, where `rail` ties the dummies and `sub` is the segments' body terminal. A `MimCap` has `top` (the kit's PLUS, written first) and `bottom`.

The name of a cell carries every field that changes its geometry or netlist, exact to the nm, with `p` for the decimal point and no trailing zeros. The cell above is `pmos_w2p345_l0p5_nf6_both_ring_w0p45`, and a lone tied device ends in `_tie` instead. The writers refuse two different descriptions under one name with a `ValueError` that shows both.

The SPICE view calls the kit's devices as subcircuits, as ngspice needs them. The CDL view writes the same netlist with the kit's devices as elements (`M`, `Q`, `R`, `C`) in the kit's own CDL style, for LVS, and an npn there also carries the width and length of its emitter window (`we`, `le`), read from the kit's PCell. Ports are labelled on the kit's text purpose (Metal1 on 8/25, Metal2 on 10/25, Metal3 on 30/25) beside their pin shapes on the pin purpose (8/2, 10/2, 30/2).

To sign off a new cell, we add its description to `cells()` in `src/quadbias/catalogue.py` and its name to `cells` in `signoff/gps_lna.toml` (a test holds the two lists equal), then run `make views` to renew the committed views. A `RingedMos`, a bare `GuardRing`, a `Pair`, a `Mirror`, an `HbtArray` or a `ResistorString` also needs `constraints/<cell>.toml`, so that `make check-layout` checks it. A `[[guard_ring]]` entry names the ring's net, kind, the cells it encloses and the largest contact gap. The check measures a gap as the shortest way between two contacts within the band, so a gap round the short end of a narrow hole counts in full. A `[[pair]]` entry names the two devices by their drain or collector nets, the dummies' rail and the margin round the devices inside which the layout must be mirror-symmetric, layer by layer. A `[[mirror]]` entry names the groups by their drain nets, the rail and how far any group's gate-area centroid may lie from the common one. An `[[array]]` entry does the same for the groups of an `HbtArray`, named by their emitter nets, and takes a single group too, for which the centroid check reports that it has nothing to compare. A `[[string]]` entry covers a `ResistorString`. It names the string's two ends, normally `a` and `b`, and the rail, and its matched devices are the rppd or rsil bodies that join the two ends. Each of these four entries states in `dummies` how many dummies the cell was built with at each row end, the number that its name carries. The dummy check reads all four kinds of entry. At each end of each row it counts units from the outside in, a unit being the gates on one Activ island, one npn or one resistor body. The stated number of units must be dummies on the rail, of the same kind and size as the nearest matched device, and the next unit inward must be a matched device. A string stated with no dummies has no rail, so its entry leaves out `rail`. Sign-off writes its verdict, figures and every item to `build/signoff/gps_lna/report.json`, beside each tool's script and log.

The Makefile builds `.venv` with `python3`. Another Python runs the same way with `make PYTHON=python3.11` or `make test PYTHON=python3.11`. The environment is made anew only when `pyproject.toml` changes, so we remove `.venv` before switching to another Python.

## The LNA core and its sizing

`quadbias.analysis` holds the hand analysis: the GPS LNA thesis's noise equations, their npn13G2 counterpart with small-signal values read from ngspice, the bond wires of the package from their geometry (`bondwires`), and `size_lna()`, which chooses the core's sizes and the length of its Ls wires for its schematic targets and IIP3 at the least collector current. It runs the project's sp bench on its trials through `quadbias.analysis.benches` to hold both stability rows with the paddle ground at 0.1 and 0.2 nH. The LNA core (`LnaCore` in `src/quadbias/blocks/lna_core.py`) is written from those sizes as a netlist of kit devices, with no layout yet. `doc/studies/noise_sizing.rst` gives the sizes, the reasons, the figures at the three corners and a sensitivity table.

Every RF bench holds the core in its package. `benches/offtile.inc` models each row of the architecture's off-tile table (Lg, the three Ls bond wires, the signal and supply bond wires, the rf_in wire's coupling to Ls at the sign that subtracts, the pads and the paddle ground), with the wires' inductances and skin-effect losses from the generated `benches/lna_design.inc`. `benches/lna_bench.inc` joins them to the core with ideal stand-ins for its bias, which hold Q1's current at 0.864 of its design value at slow_hot and 1.167 at fast_cold, rppd's sheet corner times the 5 percent drift target. `benches/sp.sp` prints the noise figure, S21, S11 and S22 at 1.575 GHz and the least stability factor from 0.1 to 6 GHz and from 0.1 to 60 GHz, and `benches/kick.sp` kicks rf_out and prints the largest ratio of a 2 ns window's swing to the one 8 ns before it over a 26 ns watch, the first against the kick's own swing, so that a slow decay or a growth fails however small it stays. A late window under the solver's floor of 50 nV counts as decayed. `benches/iip3.sp` drives two tones at 1.575 and 1.580 GHz from the 50 ohm port at -45 and -35 dBm each, lets the DC block and the bias node settle for 3 us, and writes the output over exactly two beat periods. Its post step, `python -m quadbias iip3`, takes the FFT and prints the slopes of the tones and of the third-order products, the floor's margin under the products, and IIP3 at the lower power, which it leaves out when a slope strays from 1 or 3 by more than 0.15 or the floor lies less than 20 dB under the products. ngspice makes every node named gnd its ground unless told otherwise, and the tile's gnd sits behind the paddle's down bonds, so every run sets `no_auto_gnd` (in `[spice]` of `signoff/gps_lna.toml` and in `quadbias.ngspice`).

The core's own rows in `signoff/gps_lna.toml` (`core_nf`, `core_s21`, `core_s11`, `core_stability`, `core_stability_wide`, `core_kick` and `core_iip3`) stay pending until the core has a layout, and meanwhile each row's `/schematic` item holds the schematic at all three corners. `python -m quadbias size` runs the sizing and prints the sizes with the margin of every target. A sensitivity run changes one value of the package, for example `signoff sim signoff/gps_lna.toml sp --schematic --at pad_capacitance=0.1p,0.2p`.

## The mirror bench

`benches/mirror.sp` drives the input of the 1:4 mirror with 20 uA and holds its output drain at the input's drain voltage, and prints the copy error in percent. Sign-off holds it within 2 percent at every corner (`mirror_copy`) and within 5 percent in each of 16 mismatch samples at tt (`mirror_copy_mismatch`). The sign-off run of `make test` at commit 669ab51 gave the following on the extracted netlist.

| corner | copy error |
|---|---|
| tt | 1.7e-10 % |
| slow_hot | 9.4e-11 % |
| fast_cold | 6.8e-11 % |
| tt, worst of 16 mismatch samples | 3.03 % (sample 11) |

Without mismatch the ratio is exactly four, so the 2 percent row only catches a wiring or ratio fault, and the mismatch row carries the real margin. From commit f1033e5 up to 669ab51 the worst sample was 2.38 % (sample 5). At 669ab51 the ring came 0.14 um narrower, and Magic now extracts the same fingers in another order, so each sample's random draws fall on other fingers. `tests/test_mirror_bench.py` runs the same deck once in plain ngspice at tt and compares the printed ratio with the unit count ratio.

## Running it

On a fresh machine two commands do everything. Both create the Python environment `.venv` from `pyproject.toml` on first use.

| command | what it does |
|---|---|
| `make` | builds every view and runs `signoff run signoff/gps_lna.toml` (the main job) |
| `make test` | runs the unit tests, the own layout check (`make check-layout`) and the whole sign-off, then prints `signoff/pending` |

After changing a description, `make views` renews the committed SPICE, CDL and LEF views, and sign-off's `rebuilt` check holds them equal to the build. `.ci/run` installs what a fresh machine lacks with apt-get and then calls `make test`.

## The kit's KLayout decks

Sign-off matches layout and netlist with Magic and Netgen and runs the kit's DRC, but many SG13G2 designers run the kit's own KLayout decks directly, and our cells serve them. We give them the GDS that `make build` writes and the committed CDL view, from the root of the tree.

```sh
make build
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
python3 $deck/drc/run_drc.py --path=build/gds/CELL.gds --topcell=CELL --run_mode=deep --no_density --run_dir=/tmp/drc_CELL
python3 $deck/drc/run_drc.py --path=build/gds/CELL.gds --topcell=CELL --run_mode=deep --precheck_drc \
    --disable_extra_rules --no_density --run_dir=/tmp/precheck_CELL
python3 $deck/drc/run_drc.py --path=build/gds/CELL.gds --topcell=CELL --run_mode=deep --antenna_only --run_dir=/tmp/antenna_CELL
python3 $deck/lvs/run_lvs.py --layout=build/gds/CELL.gds --netlist=views/cdl/CELL.cdl --topcell=CELL \
    --run_mode=deep --run_dir=/tmp/lvs_CELL
```

The LVS script exits with 0 whether the netlists match or not, so we read the verdict in the `Status` row of the summary that it prints last. `klayout build/gds/CELL.gds -mn /tmp/lvs_CELL/CELL.lvsdb` shows what differs. The deck reads an npn's emitter size from `we` and `le` and compares it with the drawn window, which is why the CDL view carries them. None of these runs is part of `make test` or sign-off.

We ran the four decks on all 94 catalogue cells at commit f6f5a33, with KLayout 0.30.8, and the layouts of commit 22afecf are the same to the byte. `--no_density` leaves out the kit's density deck, whose rules hold a whole chip's metal and fill density, which no single small cell can meet (every cell fails M2.j, M3.j, M4.j and TM2.c there). The precheck is a mode of the DRC script, and we run it without the extra rules and the density deck.

| deck | cells clean or matching |
|---|---|
| DRC, main and extra rules, density left out | 94 of 94 |
| precheck, density left out | 94 of 94 |
| antenna | 94 of 94 |
| LVS in deep mode | 82 of 94 |

The 82 cells that match are every cell with devices, the npn arrays and pairs among them. The 12 that do not are the bare guard rings, because the layout holds no device and the extracted netlist has no circuit for the ring.

Flat mode, the script's default, does not serve our cells, because it lifts every label of a unit or a ring into the top cell. A ring's own `tap` label then becomes a second name of the body port (`b|tap`), and the deck's port check fails the run even where devices and nets match. The flat layout netlist also leaves out every dummy whose terminals all share one net, while the schematic keeps it inside its unit. We tried flat mode on six cells at commit 4749fac.

| cell | flat mode |
|---|---|
| `nmos_w1_l0p45_nf4_both_tie` | match |
| `nmos_w1_l0p45_nf4_top_ring_w0p3` | no match, body port named `b\|tap` |
| `rppd_w1_l4p6_series4_dummies1` | no match, body port named `sub\|tap` |
| `pair_nmos_w2_l1_nf2_top_side_common_dummies1_ring_w0p3` | no match, dummies missing from the layout netlist |
| `mirror_nmos_w0p3_l0p45_nf1_top_1x2_rows1_dummies2_ring_w0p3` | no match, dummies missing from the layout netlist |
| `hbt_npn13g2_nx4_2_rows1_dummies1_ring_w0p3` | no match, dummies missing from the layout netlist |

## Tools

We need Python 3.11 with venv, make, patch, ngspice, Magic, Netgen, KLayout and the machine's `signoff` command, with the IHP SG13G2 kit under `PDK_ROOT`. Python takes klayout, numpy and pytest from PyPI. `signoff` runs the kit's DRC, Magic and Netgen LVS, extraction and the benches against the specification table. Only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` holds a row, the best verdict is `SIGNOFF OPEN`.

## What is committed

We commit the sources under `src/`, the matching constraints under `constraints/`, the sign-off configuration under `signoff/` (with the locked limits and pending list copied from the lock), the generated SPICE, CDL and LEF views under `views/`, the ngspice benches under `benches/`, documents under `doc/` and the tests under `tests/`. GDS, extraction output, waveforms, logs and everything under `build/` are never committed.
