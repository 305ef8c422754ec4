module rca8 (a, b, sum, cout, fits);
  input [7:0] a;
  input [7:0] b;
  output [7:0] sum;
  output cout;
  output fits;

  wire [8:0] carry;
  wire [7:0] s;
  wire high;
  wire overflow;
  wire unused;

  // carry-in
  scaft_tielo carry_in (.L_LO(carry[0]));

  // ripple chain
  scaft_fa_ccmos_1 bit0 (.A(a[0]), .B(b[0]), .CI(carry[0]), .S(s[0]), .CO(carry[1]));
  scaft_fa_ccmos_1 bit1 (.A(a[1]), .B(b[1]), .CI(carry[1]), .S(s[1]), .CO(carry[2]));
  scaft_fa_ccmos_1 bit2 (.A(a[2]), .B(b[2]), .CI(carry[2]), .S(s[2]), .CO(carry[3]));
  scaft_fa_ccmos_1 bit3 (.A(a[3]), .B(b[3]), .CI(carry[3]), .S(s[3]), .CO(carry[4]));
  scaft_fa_ccmos_1 bit4 (.A(a[4]), .B(b[4]), .CI(carry[4]), .S(s[4]), .CO(carry[5]));
  scaft_fa_ccmos_1 bit5 (.A(a[5]), .B(b[5]), .CI(carry[5]), .S(s[5]), .CO(carry[6]));
  scaft_fa_ccmos_1 bit6 (.A(a[6]), .B(b[6]), .CI(carry[6]), .S(s[6]), .CO(carry[7]));
  scaft_fa_ccmos_1 bit7 (.A(a[7]), .B(b[7]), .CI(carry[7]), .S(s[7]), .CO(carry[8]));

  // An overflow as unsigned (carry[8]) or as two's complement (carry[7] != carry[8]) is carry[7] | carry[8].
  // The OR is an adder with its carry-in tied high, MAJ(x, y, 1) = x | y.
  scaft_tiehi or_high (.L_HI(high));
  scaft_fa_ccmos_1 overflow_or (.A(carry[7]), .B(carry[8]), .CI(high), .S(unused), .CO(overflow));

  // output drivers
  scaft_buf_1 sum_driver0 (.A(s[0]), .X(sum[0]));
  scaft_buf_1 sum_driver1 (.A(s[1]), .X(sum[1]));
  scaft_buf_1 sum_driver2 (.A(s[2]), .X(sum[2]));
  scaft_buf_1 sum_driver3 (.A(s[3]), .X(sum[3]));
  scaft_buf_1 sum_driver4 (.A(s[4]), .X(sum[4]));
  scaft_buf_1 sum_driver5 (.A(s[5]), .X(sum[5]));
  scaft_buf_1 sum_driver6 (.A(s[6]), .X(sum[6]));
  scaft_buf_1 sum_driver7 (.A(s[7]), .X(sum[7]));
  scaft_buf_1 cout_driver (.A(carry[8]), .X(cout));
  scaft_inv_1 fits_driver (.A(overflow), .Y(fits));
endmodule
