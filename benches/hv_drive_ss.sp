* drain current of single hv fingers at the slow corner (mos_ss, 3.0 V, 125 C), |VGS| = |VDS| = VDD
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 125

vdd vdd 0 3.0
vn080 dn080 0 3.0
vn050 dn050 0 3.0
vp160 dp160 0 0
vp137 dp137 0 0
XN080 dn080 vdd 0 0 sg13_hv_nmos w=0.80u l=0.45u ng=1
XN050 dn050 vdd 0 0 sg13_hv_nmos w=0.50u l=0.45u ng=1
XP160 dp160 0 vdd vdd sg13_hv_pmos w=1.60u l=0.45u ng=1
XP137 dp137 0 vdd vdd sg13_hv_pmos w=1.37u l=0.45u ng=1

.control
set num_threads=1
op
echo "NMOS 0.80 um  $&i(vn080)"
echo "NMOS 0.50 um  $&i(vn050)"
echo "PMOS 1.60 um  $&i(vp160)"
echo "PMOS 1.37 um  $&i(vp137)"
.endc
.end
