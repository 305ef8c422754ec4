* scaft_tiehi
.subckt scaft_tiehi L_HI VDD VSS
XMN lo lo VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP L_HI lo VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
.ends
