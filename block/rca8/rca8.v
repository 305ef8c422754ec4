module rca8 (a, b, sum, cout, fits, mismatch);
  input [7:0] a;
  input [7:0] b;
  output [7:0] sum;
  output cout;
  output fits;
  output mismatch;

  wire [8:0] carry;
  wire [7:0] s;
  wire [8:0] cpl_carry;
  wire [7:0] cpl_s;
  wire high;
  wire overflow;
  wire [3:0] differ;
  wire [8:4] same;
  wire [2:0] or_high;
  wire [4:0] and_low;
  wire [1:0] differ_or;
  wire [2:0] same_and;
  wire high_same;
  wire low_differ;
  wire low_same;
  wire cpl_equal;
  wire [8:0] xorxnor_carry;
  wire [7:0] xorxnor_s;
  wire [3:0] xorxnor_differ;
  wire [8:4] xorxnor_same;
  wire [2:0] xorxnor_or_high;
  wire [4:0] xorxnor_and_low;
  wire [1:0] xorxnor_differ_or;
  wire [2:0] xorxnor_same_and;
  wire xorxnor_high_same;
  wire xorxnor_low_differ;
  wire xorxnor_low_same;
  wire xorxnor_equal;
  wire both_low;
  wire equal;
  wire [17:0] unused;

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
  scaft_tiehi overflow_high (.L_HI(high));
  scaft_fa_ccmos_1 overflow_or (.A(carry[7]), .B(carry[8]), .CI(high), .S(unused[0]), .CO(overflow));

  // CPL ripple chain on the same operands
  scaft_tielo cpl_carry_in (.L_LO(cpl_carry[0]));
  scaft_fa_cpl_1 cpl_bit0 (.A(a[0]), .B(b[0]), .CI(cpl_carry[0]), .S(cpl_s[0]), .CO(cpl_carry[1]));
  scaft_fa_cpl_1 cpl_bit1 (.A(a[1]), .B(b[1]), .CI(cpl_carry[1]), .S(cpl_s[1]), .CO(cpl_carry[2]));
  scaft_fa_cpl_1 cpl_bit2 (.A(a[2]), .B(b[2]), .CI(cpl_carry[2]), .S(cpl_s[2]), .CO(cpl_carry[3]));
  scaft_fa_cpl_1 cpl_bit3 (.A(a[3]), .B(b[3]), .CI(cpl_carry[3]), .S(cpl_s[3]), .CO(cpl_carry[4]));
  scaft_fa_cpl_1 cpl_bit4 (.A(a[4]), .B(b[4]), .CI(cpl_carry[4]), .S(cpl_s[4]), .CO(cpl_carry[5]));
  scaft_fa_cpl_1 cpl_bit5 (.A(a[5]), .B(b[5]), .CI(cpl_carry[5]), .S(cpl_s[5]), .CO(cpl_carry[6]));
  scaft_fa_cpl_1 cpl_bit6 (.A(a[6]), .B(b[6]), .CI(cpl_carry[6]), .S(cpl_s[6]), .CO(cpl_carry[7]));
  scaft_fa_cpl_1 cpl_bit7 (.A(a[7]), .B(b[7]), .CI(cpl_carry[7]), .S(cpl_s[7]), .CO(cpl_carry[8]));

  // design 2 ripple chain on the same operands
  scaft_tielo xorxnor_carry_in (.L_LO(xorxnor_carry[0]));
  scaft_fa_xorxnor_1 xorxnor_bit0 (.A(a[0]), .B(b[0]), .CI(xorxnor_carry[0]), .S(xorxnor_s[0]), .CO(xorxnor_carry[1]));
  scaft_fa_xorxnor_1 xorxnor_bit1 (.A(a[1]), .B(b[1]), .CI(xorxnor_carry[1]), .S(xorxnor_s[1]), .CO(xorxnor_carry[2]));
  scaft_fa_xorxnor_1 xorxnor_bit2 (.A(a[2]), .B(b[2]), .CI(xorxnor_carry[2]), .S(xorxnor_s[2]), .CO(xorxnor_carry[3]));
  scaft_fa_xorxnor_1 xorxnor_bit3 (.A(a[3]), .B(b[3]), .CI(xorxnor_carry[3]), .S(xorxnor_s[3]), .CO(xorxnor_carry[4]));
  scaft_fa_xorxnor_1 xorxnor_bit4 (.A(a[4]), .B(b[4]), .CI(xorxnor_carry[4]), .S(xorxnor_s[4]), .CO(xorxnor_carry[5]));
  scaft_fa_xorxnor_1 xorxnor_bit5 (.A(a[5]), .B(b[5]), .CI(xorxnor_carry[5]), .S(xorxnor_s[5]), .CO(xorxnor_carry[6]));
  scaft_fa_xorxnor_1 xorxnor_bit6 (.A(a[6]), .B(b[6]), .CI(xorxnor_carry[6]), .S(xorxnor_s[6]), .CO(xorxnor_carry[7]));
  scaft_fa_xorxnor_1 xorxnor_bit7 (.A(a[7]), .B(b[7]), .CI(xorxnor_carry[7]), .S(xorxnor_s[7]), .CO(xorxnor_carry[8]));

  // The low sum bits are compared by XOR2, high where they differ, and the high bits and the carries out by
  // XNOR2, high where they agree. The differences are ORed by adders with CI high, MAJ(x, y, 1) = x | y, and
  // the agreements ANDed by adders with CI low, MAJ(x, y, 0) = x & y.
  scaft_xor2_1 compare0 (.A(s[0]), .B(cpl_s[0]), .Y(differ[0]));
  scaft_xor2_1 compare1 (.A(s[1]), .B(cpl_s[1]), .Y(differ[1]));
  scaft_xor2_1 compare2 (.A(s[2]), .B(cpl_s[2]), .Y(differ[2]));
  scaft_xor2_1 compare3 (.A(s[3]), .B(cpl_s[3]), .Y(differ[3]));
  scaft_xnor2_1 compare4 (.A(s[4]), .B(cpl_s[4]), .Y(same[4]));
  scaft_xnor2_1 compare5 (.A(s[5]), .B(cpl_s[5]), .Y(same[5]));
  scaft_xnor2_1 compare6 (.A(s[6]), .B(cpl_s[6]), .Y(same[6]));
  scaft_xnor2_1 compare7 (.A(s[7]), .B(cpl_s[7]), .Y(same[7]));
  scaft_xnor2_1 compare_carry (.A(carry[8]), .B(cpl_carry[8]), .Y(same[8]));

  // low bits: any difference
  scaft_tiehi or_tie0 (.L_HI(or_high[0]));
  scaft_tiehi or_tie1 (.L_HI(or_high[1]));
  scaft_tiehi or_tie2 (.L_HI(or_high[2]));
  scaft_fa_ccmos_1 low_or0 (.A(differ[0]), .B(differ[1]), .CI(or_high[0]), .S(unused[1]), .CO(differ_or[0]));
  scaft_fa_ccmos_1 low_or1 (.A(differ[2]), .B(differ[3]), .CI(or_high[1]), .S(unused[2]), .CO(differ_or[1]));
  scaft_fa_ccmos_1 low_or2 (.A(differ_or[0]), .B(differ_or[1]), .CI(or_high[2]), .S(unused[3]), .CO(low_differ));
  scaft_inv_1 low_invert (.A(low_differ), .Y(low_same));

  // high bits and carries out: all agree, and so do the low bits
  scaft_tielo and_tie0 (.L_LO(and_low[0]));
  scaft_tielo and_tie1 (.L_LO(and_low[1]));
  scaft_tielo and_tie2 (.L_LO(and_low[2]));
  scaft_tielo and_tie3 (.L_LO(and_low[3]));
  scaft_tielo and_tie4 (.L_LO(and_low[4]));
  scaft_fa_ccmos_1 high_and0 (.A(same[4]), .B(same[5]), .CI(and_low[0]), .S(unused[4]), .CO(same_and[0]));
  scaft_fa_ccmos_1 high_and1 (.A(same[6]), .B(same[7]), .CI(and_low[1]), .S(unused[5]), .CO(same_and[1]));
  scaft_fa_ccmos_1 high_and2 (.A(same_and[0]), .B(same_and[1]), .CI(and_low[2]), .S(unused[6]), .CO(same_and[2]));
  scaft_fa_ccmos_1 high_and3 (.A(same_and[2]), .B(same[8]), .CI(and_low[3]), .S(unused[7]), .CO(high_same));
  scaft_fa_ccmos_1 equal_and (.A(high_same), .B(low_same), .CI(and_low[4]), .S(unused[8]), .CO(cpl_equal));

  // the design 2 chain against the C-CMOS chain, compared alike
  scaft_xor2_1 xorxnor_compare0 (.A(s[0]), .B(xorxnor_s[0]), .Y(xorxnor_differ[0]));
  scaft_xor2_1 xorxnor_compare1 (.A(s[1]), .B(xorxnor_s[1]), .Y(xorxnor_differ[1]));
  scaft_xor2_1 xorxnor_compare2 (.A(s[2]), .B(xorxnor_s[2]), .Y(xorxnor_differ[2]));
  scaft_xor2_1 xorxnor_compare3 (.A(s[3]), .B(xorxnor_s[3]), .Y(xorxnor_differ[3]));
  scaft_xnor2_1 xorxnor_compare4 (.A(s[4]), .B(xorxnor_s[4]), .Y(xorxnor_same[4]));
  scaft_xnor2_1 xorxnor_compare5 (.A(s[5]), .B(xorxnor_s[5]), .Y(xorxnor_same[5]));
  scaft_xnor2_1 xorxnor_compare6 (.A(s[6]), .B(xorxnor_s[6]), .Y(xorxnor_same[6]));
  scaft_xnor2_1 xorxnor_compare7 (.A(s[7]), .B(xorxnor_s[7]), .Y(xorxnor_same[7]));
  scaft_xnor2_1 xorxnor_compare_carry (.A(carry[8]), .B(xorxnor_carry[8]), .Y(xorxnor_same[8]));

  scaft_tiehi xorxnor_or_tie0 (.L_HI(xorxnor_or_high[0]));
  scaft_tiehi xorxnor_or_tie1 (.L_HI(xorxnor_or_high[1]));
  scaft_tiehi xorxnor_or_tie2 (.L_HI(xorxnor_or_high[2]));
  scaft_fa_ccmos_1 xorxnor_low_or0 (.A(xorxnor_differ[0]), .B(xorxnor_differ[1]), .CI(xorxnor_or_high[0]),
    .S(unused[9]), .CO(xorxnor_differ_or[0]));
  scaft_fa_ccmos_1 xorxnor_low_or1 (.A(xorxnor_differ[2]), .B(xorxnor_differ[3]), .CI(xorxnor_or_high[1]),
    .S(unused[10]), .CO(xorxnor_differ_or[1]));
  scaft_fa_ccmos_1 xorxnor_low_or2 (.A(xorxnor_differ_or[0]), .B(xorxnor_differ_or[1]), .CI(xorxnor_or_high[2]),
    .S(unused[11]), .CO(xorxnor_low_differ));
  scaft_inv_1 xorxnor_low_invert (.A(xorxnor_low_differ), .Y(xorxnor_low_same));

  scaft_tielo xorxnor_and_tie0 (.L_LO(xorxnor_and_low[0]));
  scaft_tielo xorxnor_and_tie1 (.L_LO(xorxnor_and_low[1]));
  scaft_tielo xorxnor_and_tie2 (.L_LO(xorxnor_and_low[2]));
  scaft_tielo xorxnor_and_tie3 (.L_LO(xorxnor_and_low[3]));
  scaft_tielo xorxnor_and_tie4 (.L_LO(xorxnor_and_low[4]));
  scaft_fa_ccmos_1 xorxnor_high_and0 (.A(xorxnor_same[4]), .B(xorxnor_same[5]), .CI(xorxnor_and_low[0]),
    .S(unused[12]), .CO(xorxnor_same_and[0]));
  scaft_fa_ccmos_1 xorxnor_high_and1 (.A(xorxnor_same[6]), .B(xorxnor_same[7]), .CI(xorxnor_and_low[1]),
    .S(unused[13]), .CO(xorxnor_same_and[1]));
  scaft_fa_ccmos_1 xorxnor_high_and2 (.A(xorxnor_same_and[0]), .B(xorxnor_same_and[1]), .CI(xorxnor_and_low[2]),
    .S(unused[14]), .CO(xorxnor_same_and[2]));
  scaft_fa_ccmos_1 xorxnor_high_and3 (.A(xorxnor_same_and[2]), .B(xorxnor_same[8]), .CI(xorxnor_and_low[3]),
    .S(unused[15]), .CO(xorxnor_high_same));
  scaft_fa_ccmos_1 xorxnor_equal_and (.A(xorxnor_high_same), .B(xorxnor_low_same), .CI(xorxnor_and_low[4]),
    .S(unused[16]), .CO(xorxnor_equal));

  // both chains agree with the C-CMOS chain
  scaft_tielo both_tie (.L_LO(both_low));
  scaft_fa_ccmos_1 both_and (.A(cpl_equal), .B(xorxnor_equal), .CI(both_low), .S(unused[17]), .CO(equal));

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
  scaft_inv_1 mismatch_driver (.A(equal), .Y(mismatch));
endmodule
