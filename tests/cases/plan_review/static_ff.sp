* fast-corner check: same as static_sub.sp at ff 3.6 V, 125 and 150 C
* drivers: buf1 from ideal sources; a second, identical set of drivers with nothing on their outputs gives "drivers alone"
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.include fa28.sub
VDDC VDDC 0 3.6
VDDD VDDD 0 3.6
VDDA VDDA 0 3.6
VDDL VDDL 0 3.6
VSS VSS 0 0
VA a 0 0
VB b 0 0
VC c 0 0
XDA a A VDDD VSS buf1
XDB b B VDDD VSS buf1
XDC c CI VDDD VSS buf1
XEA a nA VDDA VSS buf1
XEB b nB VDDA VSS buf1
XEC c nC VDDA VSS buf1
X1 A B CI S CO VDDC VSS fa28
XL1 S y1 VDDL VSS inv1
XL2 S y2 VDDL VSS inv1
XL3 S y3 VDDL VSS inv1
XL4 S y4 VDDL VSS inv1
XL5 CO z1 VDDL VSS inv1
XL6 CO z2 VDDL VSS inv1
XL7 CO z3 VDDL VSS inv1
XL8 CO z4 VDDL VSS inv1
.control
set num_threads=1
foreach t 125 150
  option temp=$t
  let tot = 0
  let cellonly = 0
  foreach st 0 1 2 3 4 5 6 7
    let va = 3.6*floor($st/4)
    let vb = 3.6*(floor($st/2) - 2*floor($st/4))
    let vc = 3.6*($st - 2*floor($st/2))
    alter VA dc = $&va
    alter VB dc = $&vb
    alter VC dc = $&vc
    op
    let ic = -i(VDDC)
    let id = -i(VDDD)
    let ia = -i(VDDA)
    let s = ic + id - ia
    let tot = tot + s
    let cellonly = cellonly + ic
    echo "T=$t state=$st Icell=$&ic Idrv=$&id Ialone=$&ia static=$&s"
  end
  let mean = tot/8
  let meanc = cellonly/8
  echo "T=$t mean static_na (change 2) = $&mean A ; cell VDD only = $&meanc A"
end
.endc
.end
