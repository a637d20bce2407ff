* Expected netlist of the four-unit MIM array, written for the MimCap test.
.subckt mim_w28p8_l28p8_units4_rows2 top bottom
XC1 top bottom cap_cmim w=28.8u l=28.8u
XC2 top bottom cap_cmim w=28.8u l=28.8u
XC3 top bottom cap_cmim w=28.8u l=28.8u
XC4 top bottom cap_cmim w=28.8u l=28.8u
.ends mim_w28p8_l28p8_units4_rows2
