* case 4: 28T mirror adder (own schematic), A to S delays for every side state at slow

.lib cornerMOShv.lib mos_ss
.temp 125
.param supply=3.0

.subckt fa_ccmos A B CI S CO VDD VSS
* carry stage
XMN1 cob A n1 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN3 cob CI n2 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN4 n2 A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN5 n2 B VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP1 p1 A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XMP2 cob B p1 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XMP3 cob CI p2 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XMP4 p2 A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XMP5 p2 B VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* sum stage
XMN6 sb cob n3 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN7 n3 A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN8 n3 B VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN9 n3 CI VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN10 sb A n4 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN11 n4 B n5 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN12 n5 CI VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP6 sb cob p3 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XMP7 p3 A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XMP8 p3 B VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XMP9 p3 CI VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XMP10 sb A p4 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XMP11 p4 B p5 VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XMP12 p5 CI VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* output inverters
XMN13 S sb VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP13 S sb VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XMN14 CO cob VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP14 CO cob VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
.ends

* 8 ns slots with side states (B, CI) = (0,0), (1,1), (1,0), (0,1); A rises at 2 ns and falls at 6 ns of each slot
* the edges take 0.1667 ns from rail to rail, which is 0.1 ns from 20 to 80 %
Vcell vdd 0 {supply}
Va a 0 pulse(0 {supply} 2n 0.1667n 0.1667n 3.8333n 8n)
Vb b 0 pulse(0 {supply} 8n 0.1667n 0.1667n 15.8333n 32n)
Vci ci 0 pulse(0 {supply} 8n 0.1667n 0.1667n 7.8333n 16n)
Xadder a b ci s co vdd 0 fa_ccmos
Cs s 0 20f
Cco co 0 20f

.control
set num_threads=1
let supply_level = 3.0
let vhalf = 0.5 * supply_level
tran 10p 32n
echo "columns: slot, B, CI, A edge, S before, S after, A to S delay in ps"
let k = 0
while k < 4
  let count = k + 1
  let side_b = floor((k + 1) / 2) - 2 * floor(k / 3)
  let side_ci = k - 2 * floor(k / 2)
  let rise_after = (8 * k + 2) * 1e-9
  let fall_after = (8 * k + 6) * 1e-9
  let probe_before = (8 * k + 1.9) * 1e-9
  let probe_middle = (8 * k + 5.9) * 1e-9
  let probe_end = (8 * k + 7.9) * 1e-9
  meas tran delay_up trig v(a) val=$&vhalf rise=$&count targ v(s) val=$&vhalf td=$&rise_after cross=1
  meas tran delay_down trig v(a) val=$&vhalf fall=$&count targ v(s) val=$&vhalf td=$&fall_after cross=1
  meas tran level_before find v(s) at=$&probe_before
  meas tran level_middle find v(s) at=$&probe_middle
  meas tran level_end find v(s) at=$&probe_end
  let up_ps = 1e12 * delay_up
  let down_ps = 1e12 * delay_down
  echo "slot $&k $&side_b $&side_ci rise $&level_before $&level_middle $&up_ps"
  echo "slot $&k $&side_b $&side_ci fall $&level_middle $&level_end $&down_ps"
  let k = k + 1
end
.endc

.end
