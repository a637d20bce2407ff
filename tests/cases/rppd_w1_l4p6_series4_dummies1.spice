* Expected netlist of the four-segment rppd series string with one dummy at each end, written for the SPICE writer's test.

.subckt ring_ptap_7p98x6p7_w0p3 tap
.ends ring_ptap_7p98x6p7_w0p3

.subckt rppd_w1_l4p6_series4_dummies1 a b rail sub
XR1 a n1 sub rppd w=1u l=4.6u
XR2 n1 n2 sub rppd w=1u l=4.6u
XR3 n2 n3 sub rppd w=1u l=4.6u
XR4 n3 b sub rppd w=1u l=4.6u
XRdummy1 rail rail sub rppd w=1u l=4.6u
XRdummy2 rail rail sub rppd w=1u l=4.6u
Xring sub ring_ptap_7p98x6p7_w0p3
.ends rppd_w1_l4p6_series4_dummies1
