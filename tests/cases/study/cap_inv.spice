* inverter into 1 pF, for the energy and power hand checks
.subckt cap_inv A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
C1 Y VSS 1p
.ends cap_inv
