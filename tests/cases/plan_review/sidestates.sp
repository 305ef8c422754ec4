* change 1: A->S delay of the change-6 28T adder in each side state (B,CI), ss 3.0 V 125 C
* ideal 20-80 slew 0.3 ns (full ramp 0.5 ns); each output loaded by four inv1 (0.8/1.6) plus 5 fF
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.include fa28.sub
.param vdd=3.0 vb=0 vc=0
.option temp=125
VDD VDD 0 3.0
VSS VSS 0 0
VA A 0 PWL(0 0 2n 0 2.5n 3.0 12n 3.0 12.5n 0)
VB B 0 {vb}
VCI CI 0 {vc}
X1 A B CI S CO VDD VSS fa28
XL1 S y1 VDD VSS inv1
XL2 S y2 VDD VSS inv1
XL3 S y3 VDD VSS inv1
XL4 S y4 VDD VSS inv1
XL5 CO z1 VDD VSS inv1
XL6 CO z2 VDD VSS inv1
XL7 CO z3 VDD VSS inv1
XL8 CO z4 VDD VSS inv1
CS S 0 5f
CC CO 0 5f
.control
set num_threads=1
foreach bc "0 0" "0 1" "1 0" "1 1"
end
let i=0
foreach st 00 01 10 11
  if $st = 00
    alterparam vb=0
    alterparam vc=0
  end
  if $st = 01
    alterparam vb=0
    alterparam vc=3.0
  end
  if $st = 10
    alterparam vb=3.0
    alterparam vc=0
  end
  if $st = 11
    alterparam vb=3.0
    alterparam vc=3.0
  end
  reset
  tran 2p 22n
  meas tran darise_s trig v(a) val=1.5 rise=1 targ v(s) val=1.5 cross=1
  meas tran dafall_s trig v(a) val=1.5 fall=1 targ v(s) val=1.5 cross=2
  meas tran darise_co trig v(a) val=1.5 rise=1 targ v(co) val=1.5 cross=1
  meas tran dafall_co trig v(a) val=1.5 fall=1 targ v(co) val=1.5 cross=2
  echo "state BCI=$st"
end
.endc
.end
