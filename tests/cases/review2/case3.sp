* case 3: pseudo-nMOS carry stage of the TG/pseudo-nMOS adder (reconstruction), static current at typ

.lib cornerMOShv.lib mos_tt
.temp 25
.param supply=3.3

* carry-bar stage as in Figure 2: grounded-gate PMOS pull-up, majority pull-down
.subckt pseudo_carry A B CI COB VDD VSS
XMP COB VSS VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1
XMN1 COB A n1 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN3 COB CI n2 VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN4 n2 A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMN5 n2 B VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
.ends

* restoring inverter on its own supply
.subckt inverter A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
.ends

Vstage vstage 0 {supply}
Vrestore vrestore 0 {supply}
Va a 0 0
Vb b 0 0
Vci ci 0 0
Xstage a b ci cob vstage 0 pseudo_carry
Xrestore cob co vrestore 0 inverter

.control
set num_threads=1
let vdd = 3.3
echo "columns: temperature, A B CI, stage current nA, inverter current nA, V(COB), V(CO)"
foreach temperature 25 -40 125 150
  option temp=$temperature
  let total = 0
  let k = 0
  while k < 8
    let bit_a = floor(k / 4)
    let bit_b = floor(k / 2) - 2 * floor(k / 4)
    let bit_ci = k - 2 * floor(k / 2)
    let level_a = bit_a * vdd
    let level_b = bit_b * vdd
    let level_ci = bit_ci * vdd
    alter va dc = $&level_a
    alter vb dc = $&level_b
    alter vci dc = $&level_ci
    op
    let istage = -1e9 * vstage#branch
    let irestore = -1e9 * vrestore#branch
    echo "state $temperature $&bit_a $&bit_b $&bit_ci $&istage $&irestore $&v(cob) $&v(co)"
    let total = total + istage + irestore
    let k = k + 1
  end
  let mean = total / 8
  echo "mean over 8 states at $temperature C: $&mean nA"
end
.endc

.end
