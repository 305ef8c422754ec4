* delay of scaft_fa_ccmos_1 from A to S with B = CI = 0, A rising at 10 ns and falling at 20 ns
vcell cell_vdd 0 {vdd}
vdriver driver_vdd 0 {vdd}
vload load_vdd 0 {vdd}
vin_a in_a 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
vin_b in_b 0 0
vin_ci in_ci 0 0
xdriver_a in_a a driver_vdd 0 scaft_buf_1
xdriver_b in_b b driver_vdd 0 scaft_buf_1
xdriver_ci in_ci ci driver_vdd 0 scaft_buf_1
x1 a b ci s co cell_vdd 0 scaft_fa_ccmos_1
xload_s1 s load_s1 load_vdd 0 scaft_inv_1
xload_s2 s load_s2 load_vdd 0 scaft_inv_1
xload_s3 s load_s3 load_vdd 0 scaft_inv_1
xload_s4 s load_s4 load_vdd 0 scaft_inv_1
xload_co1 co load_co1 load_vdd 0 scaft_inv_1
xload_co2 co load_co2 load_vdd 0 scaft_inv_1
xload_co3 co load_co3 load_vdd 0 scaft_inv_1
xload_co4 co load_co4 load_vdd 0 scaft_inv_1

.control
set num_threads=1
let half = @vcell[dc] / 2
tran 5p 30n
meas tran a_to_s_rise trig v(a) val=$&half rise=1 targ v(s) val=$&half rise=1
meas tran a_to_s_fall trig v(a) val=$&half fall=1 targ v(s) val=$&half fall=1
.endc
.end
