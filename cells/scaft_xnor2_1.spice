* scaft_xnor2_1
.subckt scaft_xnor2_1 A B Y VDD VSS
* input inverters, an = !A and bn = !B
XNIA an A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPIA an A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1
XNIB bn B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XPIB bn B VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1
* pull-down A bn + an B
XN1 Y A n1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XN2 n1 bn VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XN3 n2 an VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XN4 Y B n2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
* pull-up (A + bn) (an + B)
XP1 p1 A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP2 p1 bn VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP3 Y an p1 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XP4 Y B p1 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
.ends
