* a stage of the C-CMOS adder's carry chain after the first: CI from an ideal ramp whose 20 to 80 % time is the
* previous stage's CO slew; a_high = 1 gives A = 1, B = 0 and a_high = 0 gives A = 0, B = 1
.param rise_ps=100 fall_ps=100 a_high=1
vcell cell_vdd 0 {vdd}
vload load_vdd 0 {vdd}
vin ci 0 pwl(0 0 1n 0 {1n + rise_ps * 1p / 0.6} {vdd} 6n {vdd} {6n + fall_ps * 1p / 0.6} 0)

* the stage and the two after it, with their own operands
va0 a0 0 {a_high * vdd}
vb0 b0 0 {(1 - a_high) * vdd}
va1 a1 0 {(1 - a_high) * vdd}
vb1 b1 0 {a_high * vdd}
va2 a2 0 {a_high * vdd}
vb2 b2 0 {(1 - a_high) * vdd}
x0 a0 b0 ci s0 co0 cell_vdd 0 scaft_fa_ccmos_1
x1 a1 b1 co0 s1 co1 cell_vdd 0 scaft_fa_ccmos_1
x2 a2 b2 co1 s2 co2 cell_vdd 0 scaft_fa_ccmos_1

* four loads on every sum and on the last carry
xl0_1 s0 l0_1 load_vdd 0 scaft_inv_1
xl0_2 s0 l0_2 load_vdd 0 scaft_inv_1
xl0_3 s0 l0_3 load_vdd 0 scaft_inv_1
xl0_4 s0 l0_4 load_vdd 0 scaft_inv_1
xl1_1 s1 l1_1 load_vdd 0 scaft_inv_1
xl1_2 s1 l1_2 load_vdd 0 scaft_inv_1
xl1_3 s1 l1_3 load_vdd 0 scaft_inv_1
xl1_4 s1 l1_4 load_vdd 0 scaft_inv_1
xl2_1 s2 l2_1 load_vdd 0 scaft_inv_1
xl2_2 s2 l2_2 load_vdd 0 scaft_inv_1
xl2_3 s2 l2_3 load_vdd 0 scaft_inv_1
xl2_4 s2 l2_4 load_vdd 0 scaft_inv_1
xlc_1 co2 lc_1 load_vdd 0 scaft_inv_1
xlc_2 co2 lc_2 load_vdd 0 scaft_inv_1
xlc_3 co2 lc_3 load_vdd 0 scaft_inv_1
xlc_4 co2 lc_4 load_vdd 0 scaft_inv_1

.control
set num_threads=1
let half = @vcell[dc] / 2
let low = @vcell[dc] * 0.2
let high = @vcell[dc] * 0.8
tran 5p 11n
meas tran stage_rise trig v(ci) val=$&half rise=1 targ v(co0) val=$&half rise=1
meas tran stage_fall trig v(ci) val=$&half fall=1 targ v(co0) val=$&half fall=1
meas tran slew_rise trig v(co0) val=$&low rise=1 targ v(co0) val=$&high rise=1
meas tran slew_fall trig v(co0) val=$&high fall=1 targ v(co0) val=$&low fall=1
.endc
.end
