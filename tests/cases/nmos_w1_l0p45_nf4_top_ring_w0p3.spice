* Expected netlist of the ringed 4-finger nmos, written for the SPICE writer's test.
.subckt nmos_w1_l0p45_nf4_top d g s b
XM1 d g s b sg13_hv_nmos w=4u l=0.45u ng=4
.ends nmos_w1_l0p45_nf4_top
.subckt ring_ptap_4p7x2p22_w0p3 tap
.ends ring_ptap_4p7x2p22_w0p3
.subckt nmos_w1_l0p45_nf4_top_ring_w0p3 d g s b
Xdevice d g s b nmos_w1_l0p45_nf4_top
Xring b ring_ptap_4p7x2p22_w0p3
.ends nmos_w1_l0p45_nf4_top_ring_w0p3
