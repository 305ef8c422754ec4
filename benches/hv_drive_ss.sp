* drain current of single hv fingers at the slow corner (mos_ss, 3.0 V, 125 C), |VGS| = |VDS| = VDD
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 125

vdd vdd 0 3.0
vn080 dn080 0 3.0
vn055 dn055 0 3.0
vp160 dp160 0 0
vp145 dp145 0 0
XN080 dn080 vdd 0 0 sg13_hv_nmos w=0.80u l=0.45u ng=1
XN055 dn055 vdd 0 0 sg13_hv_nmos w=0.55u l=0.45u ng=1
XP160 dp160 0 vdd vdd sg13_hv_pmos w=1.60u l=0.45u ng=1
XP145 dp145 0 vdd vdd sg13_hv_pmos w=1.45u l=0.45u ng=1

.control
set num_threads=1
op
echo "NMOS 0.80 um  $&i(vn080)"
echo "NMOS 0.55 um  $&i(vn055)"
echo "PMOS 1.60 um  $&i(vp160)"
echo "PMOS 1.45 um  $&i(vp145)"
.endc
.end
