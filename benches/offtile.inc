* Off-tile models of the architecture's table, used by every RF bench, with Lg, Ls and the wires' losses from lna_design.inc

* Each series resistance is wL/Q at the design frequency, held fixed over frequency. ngspice's parameters know no pi.
.param design_frequency = 1.575g
.param design_omega = {6.283185307 * design_frequency}

* Lg, a 0402 wire-wound chip inductor with Q = 30
.param lg_quality = 30

* one 1 nH bond wire on rf_in and one on rf_out
.param signal_wire_inductance = 1n

* mutual inductance of the rf_in wire to the Ls wires, which subtracts from Ls
* The rf_in pad sits on the die edge next to the emit pads' edge, near their common corner, so the
* wires leave at right angles and only the rising parts of their loops run side by side. The base
* current runs down into the rf_in pad there while the emitter current runs up out of the emit
* pads, so the coupling enters with a negative sign on the currents as the subcircuit writes them.
* Each Ls wire couples to the rf_in wire by the whole figure, which the bundle then sees whatever the
* wires' shares of the current.
.param rf_in_coupling = 0.02n

* bond pad and the chip's ESD diodes at rf_in and at rf_out, returned to the tile's gnd
.param pad_capacitance = 0.15p

* the tile's gnd, several down bonds to the exposed paddle, which is the bench's ground
.param ground_inductance = 0.1n

* the vdd bond wire, with the board's supply bypass beyond it
.param supply_inductance = 1n

* Ls wires, each of ls_wire_ratio times Ls with its neighbours' couplings, so that the three in parallel make Ls
.param ls_wire_inductance = {ls_inductance * ls_wire_ratio}

* input path from the source port to the rf_in pad, and Ls from the emit pad to the paddle
* The rf_in wire is counted in Lg, so the chip inductor holds the rest of it. The coupling
* sits in this one subcircuit because ngspice couples only inductors of one scope. Current runs
* towards the chip in Lwire and from the emit pad to the paddle in Lemit1 to Lemit3.
.subckt offtile_input source rf_in emit gnd
* input DC block, a 100 pF chip capacitor with 0.2 ohm
Cblock source block 100p
Rblock block chip 0.2
Lchip chip chip_end {lg_inductance - signal_wire_inductance}
Rchip chip_end wire {design_omega * (lg_inductance - signal_wire_inductance) / lg_quality}
Lwire wire wire_end {signal_wire_inductance}
Rwire wire_end rf_in {design_omega * signal_wire_inductance / signal_wire_quality}
Cpad rf_in gnd {pad_capacitance}
Lemit1 emit emit1 {ls_wire_inductance}
Remit1 emit1 0 {design_omega * ls_wire_inductance / ls_wire_quality}
Lemit2 emit emit2 {ls_wire_inductance}
Remit2 emit2 0 {design_omega * ls_wire_inductance / ls_wire_quality}
Lemit3 emit emit3 {ls_wire_inductance}
Remit3 emit3 0 {design_omega * ls_wire_inductance / ls_wire_quality}
Kemit12 Lemit1 Lemit2 {ls_neighbour_coupling}
Kemit23 Lemit2 Lemit3 {ls_neighbour_coupling}
Kemit13 Lemit1 Lemit3 {ls_far_coupling}
Kinput1 Lwire Lemit1 {-rf_in_coupling / sqrt(signal_wire_inductance * ls_wire_inductance)}
Kinput2 Lwire Lemit2 {-rf_in_coupling / sqrt(signal_wire_inductance * ls_wire_inductance)}
Kinput3 Lwire Lemit3 {-rf_in_coupling / sqrt(signal_wire_inductance * ls_wire_inductance)}
.ends offtile_input

* output path from the rf_out pad to the load port
.subckt offtile_output rf_out load gnd
Cpad rf_out gnd {pad_capacitance}
Lwire rf_out wire_end {signal_wire_inductance}
Rwire wire_end load {design_omega * signal_wire_inductance / signal_wire_quality}
.ends offtile_output

* supply and ground wires, from the board's supply and the paddle to the tile's rails
.subckt offtile_rails supply vdd gnd
Lsupply supply supply_end {supply_inductance}
Rsupply supply_end vdd {design_omega * supply_inductance / supply_wire_quality}
Lground gnd ground_end {ground_inductance}
Rground ground_end 0 {design_omega * ground_inductance / ground_wire_quality}
.ends offtile_rails
