* change 2 vs energy_fj: share of the buf1 drivers' own switching energy in energy_fj (tt 3.3 V 25 C)
* A rises at 2 ns and falls at 12 ns with B = CI = 0 (S toggles); window 5 ns after each edge
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include fa28.sub
.option temp=25
VDDC VDDC 0 3.3
VDDD VDDD 0 3.3
VDDA VDDA 0 3.3
VDDL VDDL 0 3.3
VSS VSS 0 0
VA a 0 PWL(0 0 2n 0 2.1n 3.3 12n 3.3 12.1n 0)
VB b 0 0
VC c 0 0
XDA a A VDDD VSS buf1
XDB b B VDDD VSS buf1
XDC c CI VDDD VSS buf1
XEA a nA VDDA VSS buf1
XEB b nB VDDA VSS buf1
XEC c nC VDDA VSS buf1
X1 A B CI S CO VDDC VSS fa28
XL1 S y1 VDDL VSS inv1
XL2 S y2 VDDL VSS inv1
XL3 S y3 VDDL VSS inv1
XL4 S y4 VDDL VSS inv1
XL5 CO z1 VDDL VSS inv1
XL6 CO z2 VDDL VSS inv1
XL7 CO z3 VDDL VSS inv1
XL8 CO z4 VDDL VSS inv1
.control
set num_threads=1
tran 2p 20n
meas tran qc1 integ i(VDDC) from=1.9n to=6.9n
meas tran qd1 integ i(VDDD) from=1.9n to=6.9n
meas tran qa1 integ i(VDDA) from=1.9n to=6.9n
meas tran qc2 integ i(VDDC) from=11.9n to=16.9n
meas tran qd2 integ i(VDDD) from=11.9n to=16.9n
meas tran qa2 integ i(VDDA) from=11.9n to=16.9n
let eall = -3.3*(qc1+qd1+qc2+qd2)/2*1e15
let edrv = -3.3*(qa1+qa2)/2*1e15
let enet = eall - edrv
echo "mean energy per transition, cell + drivers (energy_fj as written) = $&eall fJ"
echo "drivers alone (no cell) = $&edrv fJ ; cell + drivers less drivers alone = $&enet fJ"
.endc
.end
