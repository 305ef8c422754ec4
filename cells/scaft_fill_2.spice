* scaft_fill_2
.subckt scaft_fill_2 VDD VSS
.ends
