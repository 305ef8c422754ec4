* last stage of the C-CMOS adder's carry chain: CI from an ideal ramp whose 20 to 80 % time is the previous
* stage's CO slew, A = 0, B = 1, and four loads on CO
.param rise_ps=100 fall_ps=100
vcell cell_vdd 0 {vdd}
vload load_vdd 0 {vdd}
vin ci 0 pwl(0 0 1n 0 {1n + rise_ps * 1p / 0.6} {vdd} 6n {vdd} {6n + fall_ps * 1p / 0.6} 0)

va0 a0 0 0
vb0 b0 0 {vdd}
x0 a0 b0 ci s0 co0 cell_vdd 0 scaft_fa_ccmos_1

* four loads on the sum and on the carry
xl0_1 s0 l0_1 load_vdd 0 scaft_inv_1
xl0_2 s0 l0_2 load_vdd 0 scaft_inv_1
xl0_3 s0 l0_3 load_vdd 0 scaft_inv_1
xl0_4 s0 l0_4 load_vdd 0 scaft_inv_1
xlc_1 co0 lc_1 load_vdd 0 scaft_inv_1
xlc_2 co0 lc_2 load_vdd 0 scaft_inv_1
xlc_3 co0 lc_3 load_vdd 0 scaft_inv_1
xlc_4 co0 lc_4 load_vdd 0 scaft_inv_1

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
