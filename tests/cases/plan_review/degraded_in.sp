* change 3: a restoring buffer behind design 2's output, fed the plan's own degraded XOR low (1.10 to 1.24 V)
* static current of the buffer's first inverter (assumed 0.4/0.8 um) and of an inv1-sized stage (0.8/1.6 um)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.param vdd=3.0
VDD VDD 0 {vdd}
VIN in 0 1.1
XP1 y1 in VDD VDD sg13_hv_pmos w=0.8u l=0.45u ng=1
XN1 y1 in 0 0 sg13_hv_nmos w=0.4u l=0.45u ng=1
VDD2 VDD2 0 {vdd}
XP2 y2 in VDD2 VDD2 sg13_hv_pmos w=1.6u l=0.45u ng=1
XN2 y2 in 0 0 sg13_hv_nmos w=0.8u l=0.45u ng=1
.control
set num_threads=1
foreach t -40 25 125 150
  option temp=$t
  foreach v 1.10 1.24
    alter VIN dc=$v
    op
    let i1 = -i(VDD)*1e6
    let i2 = -i(VDD2)*1e6
    let vo = v(y1)
    echo "ss 3.0V T=$t Vin=$v I(0.4/0.8)=$&i1 uA  I(0.8/1.6)=$&i2 uA  Vout=$&vo"
  end
end
.endc
.end
