* inverter with 1 Mohm on its output and 2 Mohm on its input, for the static current hand check
.subckt leaky A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
R1 Y VSS 1meg
R2 A VSS 2meg
.ends leaky
