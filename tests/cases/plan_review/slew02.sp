* change 6 adder into 0.2 pF at the slow corner: output 20-80 slews against the 2.5 ns top of the slew index
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.include fa28.sub
.param vdd=3.0 tr=4.1667n
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 {vdd}
VB B 0 0
VCI CI 0 PWL(0 0 1n 0 {1n+tr} {vdd} 20n {vdd} {20n+tr} 0)
X1 A B CI S CO VDD VSS fa28
CS S 0 0.2p
CC CO 0 0.2p
.control
set num_threads=1
foreach t 125 150
  set temp=$t
  option temp=$t
  tran 5p 40n
  meas tran co_rise trig v(co) val=0.6 rise=1 targ v(co) val=2.4 rise=1
  meas tran co_fall trig v(co) val=2.4 fall=1 targ v(co) val=0.6 fall=1
  meas tran s_rise trig v(s) val=0.6 rise=1 targ v(s) val=2.4 rise=1
  meas tran s_fall trig v(s) val=2.4 fall=1 targ v(s) val=0.6 fall=1
  echo "temp $t done"
end
.endc
.end
