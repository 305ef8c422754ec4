* case 1: design 2 adder (reconstruction), static currents through the inputs at typ

.lib cornerMOShv.lib mos_tt
.temp 25
.param supply=3.3

* design 2 (16T) reconstructed from the paper's text; sizes are not from a sweep
.subckt fa_xorxnor A B CI S CO VDD VSS
* 3T xor
XM1 xor A B VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XM2 xor A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM3 xor B A VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* 3T xnor
XM4 xnor A VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XM5 xnor A B VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XM6 xnor B A VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
* cross-coupled pair
XM7 xnor xor VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1
XM8 xor xnor VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* carry, CO = xor ? CI : A
XM9 CO xor CI VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XM10 CO xnor CI VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XM11 CO xnor A VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XM12 CO xor A VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
* sum, S = xor ? !CI : CI
XM13 S xnor CI VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XM14 S xor CI VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XM15 S CI xor VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
XM16 S CI xnor VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
.ends

.subckt inverter A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
.ends

* two inverters of scaft_inv_1 size stand in for scaft_buf_1, which is not drawn yet
.subckt buffer A X VDD VSS
Xfirst A mid VDD VSS inverter
Xsecond mid X VDD VSS inverter
.ends

.subckt fanout4 A VDD VSS
X1 A y1 VDD VSS inverter
X2 A y2 VDD VSS inverter
X3 A y3 VDD VSS inverter
X4 A y4 VDD VSS inverter
.ends

* bench 1: ideal sources straight on the pins
Vcell1 vdd1 0 {supply}
Vload1 vload1 0 {supply}
Va1 a1 0 0
Vb1 b1 0 0
Vci1 ci1 0 {supply}
Xcell1 a1 b1 ci1 s1 co1 vdd1 0 fa_xorxnor
Xs1 s1 vload1 0 fanout4
Xco1 co1 vload1 0 fanout4

* bench 2: ideal sources through buffers on their own supply
Vcell2 vdd2 0 {supply}
Vload2 vload2 0 {supply}
Vdriver2 vdriver2 0 {supply}
Vina ina 0 0
Vinb inb 0 0
Vinci inci 0 {supply}
Xbufa2 ina a2 vdriver2 0 buffer
Xbufb2 inb b2 vdriver2 0 buffer
Xbufci2 inci ci2 vdriver2 0 buffer
Xcell2 a2 b2 ci2 s2 co2 vdd2 0 fa_xorxnor
Xs2 s2 vload2 0 fanout4
Xco2 co2 vload2 0 fanout4

* bench 3: the same buffers with the cell disconnected
Vdriver3 vdriver3 0 {supply}
Xbufa3 ina a3 vdriver3 0 buffer
Xbufb3 inb b3 vdriver3 0 buffer
Xbufci3 inci ci3 vdriver3 0 buffer

* bench 4: the two carry gates alone, with the xor level forced from outside
Vcell4 vdd4 0 {supply}
Vload4 vload4 0 {supply}
Vxor4 xor4 0 0.9
Vxnor4 xnor4 0 {supply}
Vci4 ci4 0 {supply}
Va4 a4 0 0
XM9 co4 xor4 ci4 0 sg13_hv_nmos w=0.8u l=0.45u ng=1
XM10 co4 xnor4 ci4 vdd4 sg13_hv_pmos w=1.6u l=0.45u ng=1
XM11 co4 xnor4 a4 0 sg13_hv_nmos w=0.8u l=0.45u ng=1
XM12 co4 xor4 a4 vdd4 sg13_hv_pmos w=1.6u l=0.45u ng=1
Xco4 co4 vload4 0 fanout4

.control
set num_threads=1
let vdd = 3.3
let total_ideal_cell = 0
let total_ideal_power = 0
let total_cell = 0
let total_fix = 0
echo "columns: A B CI | ideal sources: I(VDD) I(A) I(B) I(CI) V(xor) V(xnor) V(S) V(CO) | buffered: I(VDD) I(drivers) I(drivers alone) V(xor) V(xnor) V(S) V(CO)"
echo "currents in nA delivered by the source, levels in V"
let k = 0
while k < 8
  let a = floor(k / 4)
  let b = floor(k / 2) - 2 * floor(k / 4)
  let c = k - 2 * floor(k / 2)
  let va = a * vdd
  let vb = b * vdd
  let vc = c * vdd
  alter va1 dc = $&va
  alter vb1 dc = $&vb
  alter vci1 dc = $&vc
  alter vina dc = $&va
  alter vinb dc = $&vb
  alter vinci dc = $&vc
  op
  let icell1 = -1e9 * vcell1#branch
  let ia1 = -1e9 * va1#branch
  let ib1 = -1e9 * vb1#branch
  let ici1 = -1e9 * vci1#branch
  let ipower1 = icell1 + (va * ia1 + vb * ib1 + vc * ici1) / vdd
  let icell2 = -1e9 * vcell2#branch
  let idriver2 = -1e9 * vdriver2#branch
  let idriver3 = -1e9 * vdriver3#branch
  echo "state $&a $&b $&c | $&icell1 $&ia1 $&ib1 $&ici1 $&v(xcell1.xor) $&v(xcell1.xnor) $&v(s1) $&v(co1) | $&icell2 $&idriver2 $&idriver3 $&v(xcell2.xor) $&v(xcell2.xnor) $&v(s2) $&v(co2)"
  let iload1 = -1e9 * vload1#branch
  let iload2 = -1e9 * vload2#branch
  echo "load supply nA: ideal $&iload1 buffered $&iload2"
  echo "ideal bench, power drawn from all sources over VDD: $&ipower1 nA"
  let total_ideal_cell = total_ideal_cell + icell1
  let total_ideal_power = total_ideal_power + ipower1
  let total_cell = total_cell + icell2
  let total_fix = total_fix + icell2 + idriver2 - idriver3
  let k = k + 1
end
let mean_ideal_cell = total_ideal_cell / 8
let mean_ideal_power = total_ideal_power / 8
echo "ideal bench, mean over 8 states: cell supply only $&mean_ideal_cell nA; power from all sources over VDD $&mean_ideal_power nA"
let mean_cell = total_cell / 8
let mean_fix = total_fix / 8
echo "buffered bench, mean over 8 states: cell supply only $&mean_cell nA; cell plus drivers less drivers alone $&mean_fix nA"

echo "bench 4, carry gates alone at A = 0, CI = 1, xnor = VDD: xor level, current from CI in nA, CO in V"
dc vxor4 0.8 1.3 0.05
let ici4 = -1e9 * vci4#branch
print v(xor4) ici4 v(co4)
.endc

.end
