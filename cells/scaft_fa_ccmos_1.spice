* scaft_fa_ccmos_1
.subckt scaft_fa_ccmos_1 A B CI S CO VDD VSS
* carry stage, co_n = !(A B + CI (A + B))
XNC1 nc1 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNC2 nc1 B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNC3 co_n CI nc1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNC4 nc2 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNC5 co_n B nc2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPC1 pc1 A VDD VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
XPC2 pc1 B VDD VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
XPC3 co_n CI pc1 VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
XPC4 pc2 A VDD VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
XPC5 co_n B pc2 VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
* sum stage, s_n = !(A B CI + co_n (A + B + CI))
XNS1 ns1 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNS2 ns1 B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNS3 ns1 CI VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNS4 s_n co_n ns1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNS5 ns2 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNS6 ns3 B ns2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNS7 s_n CI ns3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPS1 ps1 A VDD VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
XPS2 ps1 B VDD VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
XPS3 ps1 CI VDD VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
XPS4 s_n co_n ps1 VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
XPS5 ps2 A VDD VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
XPS6 ps3 B ps2 VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
XPS7 s_n CI ps3 VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
* output inverters
XNIS S s_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPIS S s_n VDD VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
XNIC CO co_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPIC CO co_n VDD VDD sg13_hv_pmos w=1.37u l=0.45u ng=1
.ends
