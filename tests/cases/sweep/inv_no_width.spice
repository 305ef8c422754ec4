* scaft_inv_1 with no width on its NMOS, for the sweep's tests
.subckt scaft_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
.ends
