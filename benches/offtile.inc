* Off-tile models of the architecture's table, used by every RF bench, with Lg and Ls from lna_design.inc

* Each series resistance is wL/Q at the design frequency. ngspice's parameters know no pi.
.param design_frequency = 1.575g
.param design_omega = {6.283185307 * design_frequency}

* Lg, a 0402 wire-wound chip inductor with Q = 30
.param lg_quality = 30

* bond wires, Q = 20
.param wire_quality = 20

* one 1 nH bond wire on rf_in and one on rf_out
.param signal_wire_inductance = 1n

* Ls, three bond wires of 0.65 mm and 25 um diameter at 100 um pitch down to the exposed paddle.
* Grover's formulas give each wire 0.506 nH, 0.223 nH of mutual inductance to its neighbour and
* 0.153 nH to the far wire, 0.301 nH in parallel. The wires keep those ratios for any ls_inductance,
* and each carries three times the resistance that Q = 20 gives Ls, since three share the current.
* The outer wires carry a little more of it, so the bundle's Q comes out 2 percent under 20.
.param ls_wire_inductance = {ls_inductance * 1.68344}
.param ls_neighbour_coupling = 0.441352
.param ls_far_coupling = 0.302870

* mutual inductance of the rf_in wire to the Ls wires, with a ground pad between the rf_in and emit pads
* Each Ls wire couples to the rf_in wire by the whole figure, since each carries a third of the current.
.param rf_in_coupling = 0.05n

* bond pad and the chip's ESD diodes at rf_in and at rf_out, returned to the tile's gnd
.param pad_capacitance = 0.15p

* the tile's gnd, several down bonds to the exposed paddle, which is the bench's ground
.param ground_inductance = 0.1n

* the vdd bond wire, with the board's supply bypass beyond it
.param supply_inductance = 1n

* input path from the source port to the rf_in pad, and Ls from the emit pad to the paddle
* The rf_in wire is counted in Lg, so the chip inductor holds the rest of it. The coupling
* sits in this one subcircuit because ngspice couples only inductors of one scope.
.subckt offtile_input source rf_in emit gnd
* input DC block, a 100 pF chip capacitor with 0.2 ohm
Cblock source block 100p
Rblock block chip 0.2
Lchip chip chip_end {lg_inductance - signal_wire_inductance}
Rchip chip_end wire {design_omega * (lg_inductance - signal_wire_inductance) / lg_quality}
Lwire wire wire_end {signal_wire_inductance}
Rwire wire_end rf_in {design_omega * signal_wire_inductance / wire_quality}
Cpad rf_in gnd {pad_capacitance}
Lemit1 emit emit1 {ls_wire_inductance}
Remit1 emit1 0 {3 * design_omega * ls_inductance / wire_quality}
Lemit2 emit emit2 {ls_wire_inductance}
Remit2 emit2 0 {3 * design_omega * ls_inductance / wire_quality}
Lemit3 emit emit3 {ls_wire_inductance}
Remit3 emit3 0 {3 * design_omega * ls_inductance / wire_quality}
Kemit12 Lemit1 Lemit2 {ls_neighbour_coupling}
Kemit23 Lemit2 Lemit3 {ls_neighbour_coupling}
Kemit13 Lemit1 Lemit3 {ls_far_coupling}
Kinput1 Lwire Lemit1 {rf_in_coupling / sqrt(signal_wire_inductance * ls_wire_inductance)}
Kinput2 Lwire Lemit2 {rf_in_coupling / sqrt(signal_wire_inductance * ls_wire_inductance)}
Kinput3 Lwire Lemit3 {rf_in_coupling / sqrt(signal_wire_inductance * ls_wire_inductance)}
.ends offtile_input

* output path from the rf_out pad to the load port
.subckt offtile_output rf_out load gnd
Cpad rf_out gnd {pad_capacitance}
Lwire rf_out wire_end {signal_wire_inductance}
Rwire wire_end load {design_omega * signal_wire_inductance / wire_quality}
.ends offtile_output

* supply and ground wires, from the board's supply and the paddle to the tile's rails
.subckt offtile_rails supply vdd gnd
Lsupply supply supply_end {supply_inductance}
Rsupply supply_end vdd {design_omega * supply_inductance / wire_quality}
Lground gnd ground_end {ground_inductance}
Rground ground_end 0 {design_omega * ground_inductance / wire_quality}
.ends offtile_rails
