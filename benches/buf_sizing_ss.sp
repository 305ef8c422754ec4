* scaft_buf_1 first-stage width on schematic devices at the slow corner (mos_ss, 3.0 V, 125 C)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 125

.subckt stage a y vdd vss wn=0.8u wp=1.6u
XN y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
XP y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
.ends

vdd vdd 0 3.0

* buffers behind a 0.8/1.6 um inverter, into the load
vin in 0 pwl(0 0 0.1n 0 0.35n 3.0 5n 3.0 5.1n 3.0 5.35n 0)
xd1 in a1 vdd 0 stage
xf1 a1 n1 vdd 0 stage wn=0.42u wp=0.84u
xs1 n1 x1 vdd 0 stage
c1 x1 0 25f
xd2 in a2 vdd 0 stage
xf2 a2 n2 vdd 0 stage wn=0.5u wp=1.0u
xs2 n2 x2 vdd 0 stage
c2 x2 0 25f
xd3 in a3 vdd 0 stage
xf3 a3 n3 vdd 0 stage wn=0.6u wp=1.2u
xs3 n3 x3 vdd 0 stage
c3 x3 0 25f
xd4 in a4 vdd 0 stage
xf4 a4 n4 vdd 0 stage wn=0.8u wp=1.6u
xs4 n4 x4 vdd 0 stage
c4 x4 0 25f

* the same buffers straight from a ramp, for their input charge
vq1 q1 0 pwl(0 0 0.1n 0 0.35n 3.0)
xg1 q1 m1 vdd 0 stage wn=0.42u wp=0.84u
xh1 m1 y1 vdd 0 stage
vq2 q2 0 pwl(0 0 0.1n 0 0.35n 3.0)
xg2 q2 m2 vdd 0 stage wn=0.5u wp=1.0u
xh2 m2 y2 vdd 0 stage
vq3 q3 0 pwl(0 0 0.1n 0 0.35n 3.0)
xg3 q3 m3 vdd 0 stage wn=0.6u wp=1.2u
xh3 m3 y3 vdd 0 stage
vq4 q4 0 pwl(0 0 0.1n 0 0.35n 3.0)
xg4 q4 m4 vdd 0 stage wn=0.8u wp=1.6u
xh4 m4 y4 vdd 0 stage

.control
set num_threads=1
echo "load (fF)  first stage (um)  output rise (ps)  output fall (ps)  input capacitance (fF)"
foreach load 5 25 100
  let farads = $load * 1e-15
  alter c1 = farads
  alter c2 = farads
  alter c3 = farads
  alter c4 = farads
  tran 1p 10n
  let k = 1
  foreach first 0.42/0.84 0.5/1.0 0.6/1.2 0.8/1.6
    meas tran rise trig v(in) val=1.5 fall=1 targ v(x$&k) val=1.5 rise=1
    meas tran fall trig v(in) val=1.5 rise=1 targ v(x$&k) val=1.5 fall=1
    meas tran charge integ i(vq$&k) from=0.1n to=4n
    let rise_ps = rise * 1e12
    let fall_ps = fall * 1e12
    let input_ff = -charge / 3.0 * 1e15
    echo "$load  $first  $&rise_ps  $&fall_ps  $&input_ff"
    let k = k + 1
  end
  destroy all
end
.endc
.end
