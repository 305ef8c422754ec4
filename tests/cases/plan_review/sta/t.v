module top (a, b, ci, s);
  input a, b, ci; output s;
  xs u1 (.A(a), .B(b), .CI(ci), .S(s));
endmodule
