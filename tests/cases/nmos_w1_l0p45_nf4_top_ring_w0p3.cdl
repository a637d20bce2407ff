* Expected CDL of the ringed 4-finger nmos, written for the CDL writer's test.
.SUBCKT nmos_w1_l0p45_nf4_top d g s b
M1 d g s b sg13_hv_nmos w=4u l=0.45u ng=4
.ENDS
.SUBCKT ring_ptap_4p7x2p22_w0p3 tap
.ENDS
.SUBCKT nmos_w1_l0p45_nf4_top_ring_w0p3 d g s b
Xdevice d g s b / nmos_w1_l0p45_nf4_top
Xring b / ring_ptap_4p7x2p22_w0p3
.ENDS
