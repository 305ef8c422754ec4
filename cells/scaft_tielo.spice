* scaft_tielo
.subckt scaft_tielo L_LO VDD VSS
XMP hi hi VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN L_LO hi VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
.ends
