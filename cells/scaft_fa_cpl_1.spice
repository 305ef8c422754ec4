* scaft_fa_cpl_1
.subckt scaft_fa_cpl_1 A B CI S CO VDD VSS
* input inverters, an = !A, bn = !B and cin = !CI
XNIA an A VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XPIA an A VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1
XNIB bn B VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XPIB bn B VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1
XNIC cin CI VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XPIC cin CI VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
* XOR and XNOR rails, x = A ? bn : B and xn = A ? B : bn, with their restoring pair
XNX1 x A bn VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XNX2 x an B VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XNX3 xn A B VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XNX4 xn an bn VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XPRX1 x xn VDD VDD sg13_hv_pmos w=0.32u l=0.45u ng=1
XPRX2 xn x VDD VDD sg13_hv_pmos w=0.32u l=0.45u ng=1
* rail buffers, xb = !xn and xnb = !x, which drive the sum network
XNBX xb xn VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XPBX xb xn VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1
XNBXN xnb x VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XPBXN xnb x VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1
* sum rails, s_p = CI ? xnb : xb and s_n = CI ? xb : xnb, with their restoring pair
XNS1 s_p CI xnb VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XNS2 s_p cin xb VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XNS3 s_n CI xb VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XNS4 s_n cin xnb VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XPRS1 s_p s_n VDD VDD sg13_hv_pmos w=0.32u l=0.45u ng=1
XPRS2 s_n s_p VDD VDD sg13_hv_pmos w=0.32u l=0.45u ng=1
* carry rails, co_p = x ? CI : B and co_n = x ? cin : bn, with their restoring pair
XNC1 co_p x CI VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XNC2 co_p xn B VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XNC3 co_n x cin VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XNC4 co_n xn bn VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XPRC1 co_p co_n VDD VDD sg13_hv_pmos w=0.32u l=0.45u ng=1
XPRC2 co_n co_p VDD VDD sg13_hv_pmos w=0.32u l=0.45u ng=1
* output inverters, S = !s_n and CO = !co_n
XNOS S s_n VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XPOS S s_n VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XNOC CO co_n VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1
XPOC CO co_n VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends
