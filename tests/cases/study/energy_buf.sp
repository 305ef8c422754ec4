* energy of scaft_buf_1 through a driver of its own, A rising at 10 ns and falling at 20 ns, beside the driver alone
vcell cell_vdd 0 {vdd}
vdriver driver_vdd 0 {vdd}
valone alone_vdd 0 {vdd}
vload load_vdd 0 {vdd}
vin in 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
xdriver in a driver_vdd 0 scaft_buf_1
xalone in alone alone_vdd 0 scaft_buf_1
x1 a x cell_vdd 0 scaft_buf_1
xload1 x load1 load_vdd 0 scaft_inv_1
xload2 x load2 load_vdd 0 scaft_inv_1
xload3 x load3 load_vdd 0 scaft_inv_1
xload4 x load4 load_vdd 0 scaft_inv_1

.control
set num_threads=1
tran 5p 30n
meas tran cell_rise integ i(vcell) from=10n to=15n
meas tran cell_fall integ i(vcell) from=20n to=25n
meas tran driver_rise integ i(vdriver) from=10n to=15n
meas tran driver_fall integ i(vdriver) from=20n to=25n
meas tran alone_rise integ i(valone) from=10n to=15n
meas tran alone_fall integ i(valone) from=20n to=25n
.endc
.end
