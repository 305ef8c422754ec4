* case 2: carry chain of eight design 2 adders (reconstruction) at typ

.lib cornerMOShv.lib mos_tt
.temp 25
.param supply=3.3

* design 2 (16T) reconstructed from the paper's text; sizes are not from a sweep
.subckt fa_xorxnor A B CI S CO VDD VSS
* 3T xor
XM1 xor A B VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XM2 xor A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM3 xor B A VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* 3T xnor
XM4 xnor A VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XM5 xnor A B VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XM6 xnor B A VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
* cross-coupled pair
XM7 xnor xor VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1
XM8 xor xnor VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* carry, CO = xor ? CI : A
XM9 CO xor CI VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XM10 CO xnor CI VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XM11 CO xnor A VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XM12 CO xor A VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* sum, S = xor ? !CI : CI
XM13 S xnor CI VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XM14 S xor CI VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XM15 S CI xor VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XM16 S CI xnor VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
.ends

.subckt inverter A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
.ends

* operand A = 0xff, B = 0x00, so the carry passes every bit
Vcell vdd 0 {supply}
Vone one 0 {supply}
Vin in 0 pulse({supply} 0 0.5n 20p 20p 8n 40n)

* chain, with a ninth adder as the load of bit 7
Xdriver in ci0 vdd 0 inverter
X0 one 0 ci0 s0 co0 vdd 0 fa_xorxnor
X1 one 0 co0 s1 co1 vdd 0 fa_xorxnor
X2 one 0 co1 s2 co2 vdd 0 fa_xorxnor
X3 one 0 co2 s3 co3 vdd 0 fa_xorxnor
X4 one 0 co3 s4 co4 vdd 0 fa_xorxnor
X5 one 0 co4 s5 co5 vdd 0 fa_xorxnor
X6 one 0 co5 s6 co6 vdd 0 fa_xorxnor
X7 one 0 co6 s7 co7 vdd 0 fa_xorxnor
X8 one 0 co7 s8 co8 vdd 0 fa_xorxnor
Xsum0 s0 ys0 vdd 0 inverter
Xsum1 s1 ys1 vdd 0 inverter
Xsum2 s2 ys2 vdd 0 inverter
Xsum3 s3 ys3 vdd 0 inverter
Xsum4 s4 ys4 vdd 0 inverter
Xsum5 s5 ys5 vdd 0 inverter
Xsum6 s6 ys6 vdd 0 inverter
Xsum7 s7 ys7 vdd 0 inverter
Xsum8 s8 ys8 vdd 0 inverter

* one adder driving one adder, same driver
Xdriver_single in ci_single vdd 0 inverter
Xsingle one 0 ci_single s_single co_single vdd 0 fa_xorxnor
Xsingle_load one 0 co_single s_single_load co_single_load vdd 0 fa_xorxnor
Xsum_single s_single ys_single vdd 0 inverter
Xsum_single_load s_single_load ys_single_load vdd 0 inverter

* one adder driving one adder from an ideal ramp, as a characteriser drives a pin
Vramp ramp 0 pulse(0 {supply} 0.5n 0.1n 0.1n 7.9n 40n)
Xramp one 0 ramp s_ramp co_ramp vdd 0 fa_xorxnor
Xramp_load one 0 co_ramp s_ramp_load co_ramp_load vdd 0 fa_xorxnor
Xsum_ramp s_ramp ys_ramp vdd 0 inverter
Xsum_ramp_load s_ramp_load ys_ramp_load vdd 0 inverter

.control
set num_threads=1
let supply_level = 3.3
let vhalf = 0.5 * supply_level
let vlow = 0.2 * supply_level
let vhigh = 0.8 * supply_level

tran 20p 16n
meas tran ci_rise when v(ci0)=vhalf rise=1
meas tran ci_fall when v(ci0)=vhalf fall=1
meas tran ci_rise_20 when v(ci0)=vlow rise=1
meas tran ci_rise_80 when v(ci0)=vhigh rise=1
meas tran ci_fall_80 when v(ci0)=vhigh fall=1
meas tran ci_fall_20 when v(ci0)=vlow fall=1
let ci_slew_rise = 1e12 * (ci_rise_80 - ci_rise_20)
let ci_slew_fall = 1e12 * (ci_fall_20 - ci_fall_80)
echo "chain: CI0 slew (20 to 80 %) rise $&ci_slew_rise ps, fall $&ci_slew_fall ps"
echo "chain: arrival at each carry after CI0 crosses 50 %, in ps (rise, fall)"
foreach node co0 co1 co2 co3 co4 co5 co6 co7
  meas tran arrival_rise when v($node)=vhalf rise=1
  meas tran arrival_fall when v($node)=vhalf fall=1
  let delay_rise = 1e12 * (arrival_rise - ci_rise)
  let delay_fall = 1e12 * (arrival_fall - ci_fall)
  echo "chain $node $&delay_rise $&delay_fall"
end
meas tran co7_rise_20 when v(co7)=vlow rise=1
meas tran co7_rise_80 when v(co7)=vhigh rise=1
meas tran co7_fall_80 when v(co7)=vhigh fall=1
meas tran co7_fall_20 when v(co7)=vlow fall=1
let co7_slew_rise = 1e12 * (co7_rise_80 - co7_rise_20)
let co7_slew_fall = 1e12 * (co7_fall_20 - co7_fall_80)
echo "chain: CO7 slew rise $&co7_slew_rise ps, fall $&co7_slew_fall ps"

meas tran single_in_rise when v(ci_single)=vhalf rise=1
meas tran single_in_fall when v(ci_single)=vhalf fall=1
meas tran single_out_rise when v(co_single)=vhalf rise=1
meas tran single_out_fall when v(co_single)=vhalf fall=1
let single_rise = 1e12 * (single_out_rise - single_in_rise)
let single_fall = 1e12 * (single_out_fall - single_in_fall)
let eight_rise = 8 * single_rise
let eight_fall = 8 * single_fall
echo "single adder CI to CO, inverter driver, one adder load: rise $&single_rise ps, fall $&single_fall ps"
echo "eight times single: rise $&eight_rise ps, fall $&eight_fall ps"

* table against input slew, read by sta_estimate.py
echo "ramp table: input slew (20 to 80 %) ps, delay rise ps, output slew rise ps, delay fall ps, output slew fall ps"
foreach slew 20 50 100 200 500 1000 2500
  let edge = $slew * 1e-12 / 0.6
  let width = 8e-9 - edge
  alter @vramp[pulse] = [ 0 $&supply_level 0.5e-9 $&edge $&edge $&width 40e-9 ]
  tran 20p 16n
  meas tran in_rise when v(ramp)=vhalf rise=1
  meas tran in_fall when v(ramp)=vhalf fall=1
  meas tran out_rise when v(co_ramp)=vhalf rise=1
  meas tran out_fall when v(co_ramp)=vhalf fall=1
  meas tran out_rise_20 when v(co_ramp)=vlow rise=1
  meas tran out_rise_80 when v(co_ramp)=vhigh rise=1
  meas tran out_fall_80 when v(co_ramp)=vhigh fall=1
  meas tran out_fall_20 when v(co_ramp)=vlow fall=1
  let delay_rise = 1e12 * (out_rise - in_rise)
  let delay_fall = 1e12 * (out_fall - in_fall)
  let out_slew_rise = 1e12 * (out_rise_80 - out_rise_20)
  let out_slew_fall = 1e12 * (out_fall_20 - out_fall_80)
  echo "ramp $slew $&delay_rise $&out_slew_rise $&delay_fall $&out_slew_fall"
end

.endc

.end
