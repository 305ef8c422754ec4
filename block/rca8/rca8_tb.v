`timescale 1ps/1ps
module rca8_tb;
  reg [7:0] a;
  reg [7:0] b;
  wire [7:0] sum;
  wire cout;
  wire fits;
  wire mismatch;
  integer passed;
  integer failed;
  integer i;
  reg [8:0] want;
  reg signed [8:0] signed_sum;
  reg want_fits;

  rca8 dut (.a(a), .b(b), .sum(sum), .cout(cout), .fits(fits), .mismatch(mismatch));

  // every pair of operands, each held 20 ns so that the specify delays settle
  initial begin
    passed = 0;
    failed = 0;
    for (i = 0; i < 65536; i = i + 1) begin
      {a, b} = i[15:0];
      #20000;
      want = a + b;
      signed_sum = $signed(a) + $signed(b);
      want_fits = !want[8] && signed_sum >= -128 && signed_sum <= 127;
      if ({cout, sum} === want && fits === want_fits && mismatch === 1'b0)
        passed = passed + 1;
      else begin
        if (failed < 10)
          $display("wrong: a=%0d b=%0d sum=%b cout=%b fits=%b mismatch=%b, want sum=%b cout=%b fits=%b mismatch=0",
                   a, b, sum, cout, fits, mismatch, want[7:0], want[8], want_fits);
        failed = failed + 1;
      end
    end
    $display("rca8: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
