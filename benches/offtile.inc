* Off-tile Lg, Ls and input DC block, with Lg and Ls from lna_design.inc

* The series resistances are wL/Q at the design frequency. ngspice's parameters know no pi.
.param design_frequency = 1.575g
.param design_omega = {6.283185307 * design_frequency}
.param lg_quality = 30
.param ls_quality = 20

* Lg, a 0402 wire-wound chip inductor
.subckt offtile_lg a b
Lseries a middle {lg_inductance}
Rseries middle b {design_omega * lg_inductance / lg_quality}
.ends offtile_lg

* Ls, the bond wire and package ground
.subckt offtile_ls a b
Lseries a middle {ls_inductance}
Rseries middle b {design_omega * ls_inductance / ls_quality}
.ends offtile_ls

* input DC block, a chip capacitor
.subckt offtile_dc_block a b
Cseries a middle 100p
Rseries middle b 0.2
.ends offtile_dc_block
