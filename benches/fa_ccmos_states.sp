* scaft_fa_ccmos_1 extracted, every input state by operating point at typ (mos_tt, 3.3 V, 25 C)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../../extracted/scaft_fa_ccmos_1.spice
.temp 25

vdd vdd 0 3.3
va a 0 0
vb b 0 0
vci ci 0 0
x1 a b ci s co vdd 0 scaft_fa_ccmos_1

.control
set num_threads=1
echo "A B CI    S (V)    CO (V)   s_n (V)  co_n (V)  I(VDD) (A)"
foreach state 0 1 2 3 4 5 6 7
  let bit_a = floor($state / 4)
  let bit_b = floor($state / 2) - 2 * bit_a
  let bit_ci = $state - 2 * floor($state / 2)
  let level_a = 3.3 * bit_a
  let level_b = 3.3 * bit_b
  let level_ci = 3.3 * bit_ci
  alter va dc = $&level_a
  alter vb dc = $&level_b
  alter vci dc = $&level_ci
  op
  echo "$&bit_a $&bit_b $&bit_ci    $&v(s)  $&v(co)  $&v(x1.s_n)  $&v(x1.co_n)  $&i(vdd)"
  destroy all
end
.endc
.end
