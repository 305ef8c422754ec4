* scaft_fill_1
.subckt scaft_fill_1 VDD VSS
.ends
