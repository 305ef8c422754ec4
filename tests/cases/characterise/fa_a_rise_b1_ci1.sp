* scaft_fa_ccmos_1 extracted, typ: A rises with B and CI high, input slew 0.35 ns, 25 fF on S and CO
.lib cornerMOShv.lib mos_tt
.include scaft_fa_ccmos_1.spice
.temp 25
.option method=gear reltol=1e-5
x1 a b ci s co vdd vss scaft_fa_ccmos_1
vdd vdd 0 3.3
vss vss 0 0
vb b 0 3.3
vci ci 0 3.3
* a straight ramp of 0.35 / 0.6 ns from rail to rail
va a 0 pwl(0 0 0.2n 0 0.783333n 3.3)
cs s 0 25f
cco co 0 25f
.tran 1p 3n 0 1p
.meas tran s_delay trig v(a) val=1.65 rise=1 targ v(s) val=1.65 rise=last
.meas tran s_slew trig v(s) val=0.66 rise=last targ v(s) val=2.64 rise=last
.meas tran co_low min v(co) from=0.2n to=3n
.control
set num_threads=1
.endc
.end
