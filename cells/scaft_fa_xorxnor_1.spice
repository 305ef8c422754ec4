* scaft_fa_xorxnor_1
.subckt scaft_fa_xorxnor_1 A B CI S CO VDD VSS
* 3T XOR, x = A xor B: an inverter of A with its PMOS source on B, and a PMOS that passes A while B is low
XM1 x A B VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XM2 x A VSS VSS sg13_hv_nmos w=0.2u l=0.45u ng=1
XM3 x B A VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* 3T XNOR, xn = !(A xor B): an inverter of A with its NMOS source on B, and an NMOS that passes A while B is high
XM4 xn A B VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XM5 xn A VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1
XM6 xn B A VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
* cross-coupled PMOS between the XOR and XNOR nodes
XM7 xn x VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XM8 x xn VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* carry, CO = x ? CI : A, by two transmission gates
XM9 CO x CI VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM10 CO xn CI VDD sg13_hv_pmos w=0.8u l=0.45u ng=1
XM11 CO x A VDD sg13_hv_pmos w=0.8u l=0.45u ng=1
XM12 CO xn A VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* sum, S = x ? !CI : CI: a transmission gate passes CI while x is low, and the pair gated by CI passes x or xn
XM13 S xn CI VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM14 S x CI VDD sg13_hv_pmos w=0.8u l=0.45u ng=1
XM15 S CI x VDD sg13_hv_pmos w=0.8u l=0.45u ng=1
XM16 S CI xn VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends
