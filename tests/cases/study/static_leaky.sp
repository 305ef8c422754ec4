* static current and output level of the leaky test cell by operating point, with ideal inputs and no drivers
vdd vdd 0 {vdd}
va a 0 0
x1 a y vdd 0 leaky

.control
set num_threads=1
let supply = @vdd[dc]
op
echo "hand state 0 $&i(vdd) $&i(va) $&v(y)"
alter va dc = $&supply
op
echo "hand state 1 $&i(vdd) $&i(va) $&v(y)"
.endc
.end
