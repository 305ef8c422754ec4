* scaft_xor2_1 extracted, slow: each way in which Y rises, at the greatest input slew of 2.5 ns, into the max_capacitance of Y
.lib cornerMOShv.lib mos_ss
.include scaft_xor2_1.spice
.temp 125
.option method=gear reltol=1e-5
.param cload=0.105053p
x1 a b y vdd vss scaft_xor2_1
vdd vdd 0 3.0
vss vss 0 0
* ramps of 2.5 / 0.6 ns from rail to rail; Y rises at 10 ns (A rises, B low), 70 ns (B rises, A low),
* 130 ns (B falls, A high) and 190 ns (A falls, B high)
va a 0 pwl(0 0 10n 0 14.1667n 3.0 40n 3.0 44.1667n 0 100n 0 104.1667n 3.0 190n 3.0 194.1667n 0)
vb b 0 pwl(0 0 70n 0 74.1667n 3.0 130n 3.0 134.1667n 0 160n 0 164.1667n 3.0)
cy y 0 {cload}
.tran 10p 230n 0 20p
.meas tran slew_a_rise trig v(y) val=0.6 rise=1 targ v(y) val=2.4 rise=1
.meas tran slew_b_rise trig v(y) val=0.6 rise=2 targ v(y) val=2.4 rise=2
.meas tran slew_b_fall trig v(y) val=0.6 rise=3 targ v(y) val=2.4 rise=3
.meas tran slew_a_fall trig v(y) val=0.6 rise=4 targ v(y) val=2.4 rise=4
.control
set num_threads=1
.endc
.end
