module chain (a, y);
  input a;
  output y;
  wire middle;
  wire idle;

  scaft_inv_1 first (.A(a), .Y(middle));
  scaft_inv_1 second (.A(middle), .Y(y));
  scaft_inv_1 spare (.A(a), .Y(idle));
endmodule
