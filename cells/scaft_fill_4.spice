* scaft_fill_4
.subckt scaft_fill_4 VDD VSS
.ends
