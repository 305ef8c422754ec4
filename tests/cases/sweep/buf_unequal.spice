* scaft_buf_1 with the first and second NMOS of one group at unequal widths, for the sweep's tests
.subckt scaft_buf_1 A X VDD VSS
XN0 n1 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP0 n1 A VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XN1 X n1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XP1 X n1 VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
.ends
