* switching point of two inverter sizings on schematic devices at typ (mos_tt, 3.3 V, 25 C)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 25

.subckt stage a y vdd vss wn=0.8u wp=1.6u
XN y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
XP y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
.ends

vdd vdd 0 3.3
vin in 0 0
xcommitted in y1 vdd 0 stage
xpicked in y2 vdd 0 stage wn=0.55u wp=1.6u

.control
set num_threads=1
dc vin 0 3.3 0.0005
meas dc committed when v(y1)=v(in)
meas dc picked when v(y2)=v(in)
echo "typ switching point 0.80/1.60 um  $&committed V"
echo "typ switching point 0.55/1.60 um  $&picked V"
.endc
.end
