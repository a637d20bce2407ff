* Expected netlist of the four-unit MIM array, written for the MimCap test.
.SUBCKT mim_w28p8_l28p8_units4_rows2 top bottom
C1 top bottom cap_cmim w=28.8u l=28.8u
C2 top bottom cap_cmim w=28.8u l=28.8u
C3 top bottom cap_cmim w=28.8u l=28.8u
C4 top bottom cap_cmim w=28.8u l=28.8u
.ENDS
