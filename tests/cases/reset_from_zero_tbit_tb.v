// adtally_tbit_1 testbench: RESET_B low from time zero by a declaration initialiser, which
// makes no edge, released before two rising CLK edges
`timescale 1ns/10ps
module reset_from_zero_tb;
  reg clk = 1'b0;
  wire q, q_n;
  integer checks = 0;
  integer errors = 0;
  reg reset_b = 1'b0;

  adtally_tbit_1 dut (.Q(q), .Q_N(q_n), .CLK(clk), .RESET_B(reset_b));

  task check(input expected);
    begin
      checks = checks + 1;
      if (q !== expected || q_n !== !expected) begin
        errors = errors + 1;
        $display("error at %0t: Q = %b, Q_N = %b, expected Q = %b", $time, q, q_n, expected);
      end
    end
  endtask

  initial begin
    #5 check(1'b0);
    reset_b = 1'b1;
    #5 check(1'b0);
    clk = 1'b1;
    #5 check(1'b1);
    clk = 1'b0;
    #5 check(1'b1);
    clk = 1'b1;
    #5 check(1'b0);
    $display("reset from zero: %0d checks, %0d errors", checks, errors);
    $finish;
  end
endmodule
