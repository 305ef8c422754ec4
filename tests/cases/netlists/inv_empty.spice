* scaft_inv_1, extracted with no device
.subckt scaft_inv_1 A Y VDD VSS
Cw0 A VSS 1e-16
.ends scaft_inv_1
