* Expected CDL of the four-segment rppd series string with one dummy at each end, written for the CDL writer's test.

.SUBCKT ring_ptap_7p98x6p7_w0p3 tap
.ENDS

.SUBCKT rppd_w1_l4p6_series4_dummies1 a b rail sub
R1 a n1 sub rppd w=1u l=4.6u
R2 n1 n2 sub rppd w=1u l=4.6u
R3 n2 n3 sub rppd w=1u l=4.6u
R4 n3 b sub rppd w=1u l=4.6u
Rdummy1 rail rail sub rppd w=1u l=4.6u
Rdummy2 rail rail sub rppd w=1u l=4.6u
Xring sub / ring_ptap_7p98x6p7_w0p3
.ENDS
