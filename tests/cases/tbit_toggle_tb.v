// adtally_tbit_1 testbench: reset, toggles, and reset at either clock level
`timescale 1ns/10ps
module tbit_toggle_tb;
  reg clk = 1'b0;
  reg reset_b = 1'b0;
  wire q, q_n;
  integer checks = 0;
  integer errors = 0;
  integer count = 0;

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
    // reset asserted from power-up
    #5 check(1'b0);
    reset_b = 1'b1;
    #5 check(1'b0);

    // five rising edges, each toggling Q
    repeat (5) begin
      clk = 1'b1;
      count = count + 1;
      #5 check(count % 2);
      clk = 1'b0;
      #5 check(count % 2);
    end

    // clear from 1 with CLK low
    reset_b = 1'b0;
    #5 check(1'b0);
    reset_b = 1'b1;
    #5 check(1'b0);

    // clear from 1 with CLK high, released while CLK is still high
    clk = 1'b1;
    #5 check(1'b1);
    reset_b = 1'b0;
    #5 check(1'b0);
    reset_b = 1'b1;
    #5 check(1'b0);
    clk = 1'b0;
    #5 check(1'b0);

    // counting starts again from 0
    clk = 1'b1;
    #5 check(1'b1);
    clk = 1'b0;
    #5 check(1'b1);

    $display("tbit: %0d checks, %0d errors", checks, errors);
    $finish;
  end
endmodule
