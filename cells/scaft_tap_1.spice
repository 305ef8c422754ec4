* scaft_tap_1
.subckt scaft_tap_1 VDD VSS
.ends
