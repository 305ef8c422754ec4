* every input state of scaft_fa_xorxnor_1 by operating point, with the XOR and XNOR nodes
va a 0 0
vb b 0 0
vc ci 0 0
vdd vdd 0 {vdd}
x1 a b ci s co vdd 0 scaft_fa_xorxnor_1
.control
set num_threads=1
let supply = @vdd[dc]
echo "supply $&supply"
foreach state 000 001 010 011 100 101 110 111
  let bit = $state
  let ci_level = (bit % 10) * supply
  let b_level = (floor(bit / 10) % 10) * supply
  let a_level = floor(bit / 100) * supply
  alter va dc = $&a_level
  alter vb dc = $&b_level
  alter vc dc = $&ci_level
  op
  echo "state $state $&v(s) $&v(co) $&v(x1.x) $&v(x1.xn) $&i(vdd)"
  destroy all
end
.endc
.end
