// adtally_dfrtn_1 and adtally_tbit_1 testbench: RESET_B low from time zero by a declaration
// initialiser, which makes no edge under -g2012, released before two rising CLK edges; the
// flip-flop loads D = 1 and then D = 0, the toggle bit counts
`timescale 1ns/10ps
module reset_from_zero_tb;
  reg reset_b = 1'b0;
  reg clk = 1'b0;
  reg d = 1'b1;
  wire flop_q, flop_q_n, bit_q, bit_q_n;
  integer checks = 0;
  integer errors = 0;

  adtally_dfrtn_1 flip_flop (.Q(flop_q), .Q_N(flop_q_n), .CLK(clk), .D(d), .RESET_B(reset_b));
  adtally_tbit_1 toggle (.Q(bit_q), .Q_N(bit_q_n), .CLK(clk), .RESET_B(reset_b));

  task check(input flop_expected, input bit_expected);
    begin
      checks = checks + 2;
      if (flop_q !== flop_expected || flop_q_n !== !flop_expected) begin
        errors = errors + 1;
        $display("error at %0t: adtally_dfrtn_1 Q = %b, Q_N = %b, expected Q = %b", $time,
                 flop_q, flop_q_n, flop_expected);
      end
      if (bit_q !== bit_expected || bit_q_n !== !bit_expected) begin
        errors = errors + 1;
        $display("error at %0t: adtally_tbit_1 Q = %b, Q_N = %b, expected Q = %b", $time,
                 bit_q, bit_q_n, bit_expected);
      end
    end
  endtask

  initial begin
    #5 check(1'b0, 1'b0);
    reset_b = 1'b1;
    #5 check(1'b0, 1'b0);
    clk = 1'b1;
    #5 check(1'b1, 1'b1);
    clk = 1'b0;
    d = 1'b0;
    #5 check(1'b1, 1'b1);
    clk = 1'b1;
    #5 check(1'b0, 1'b0);
    $display("reset from zero: %0d checks, %0d errors", checks, errors);
    $finish;
  end
endmodule
