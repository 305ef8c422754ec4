* scaft_fa_ccmos_1 stand-in: a 28T mirror adder for the characteriser's tests, not the drawn cell
.subckt scaft_fa_ccmos_1 A B CI S CO VDD VSS
* carry, inverted
XP1 cp1 A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP2 cp1 B VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP3 con CI cp1 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP4 cp2 A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP5 con B cp2 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XN1 cn1 A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XN2 cn1 B VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XN3 con CI cn1 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XN4 cn2 A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XN5 con B cn2 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
* sum, inverted
XP6 sp1 A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP7 sp1 B VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP8 sp1 CI VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP9 son con sp1 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP10 sp2 A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP11 sp3 B sp2 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP12 son CI sp3 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XN6 sn1 A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XN7 sn1 B VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XN8 sn1 CI VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XN9 son con sn1 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XN10 sn2 A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XN11 sn3 B sn2 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XN12 son CI sn3 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
* outputs
XP13 CO con VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XN13 CO con VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XP14 S son VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XN14 S son VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
.ends
