// adtally_tbit_1 toggle counter bit, asynchronous low-true reset
`timescale 1ns/10ps
`celldefine
module adtally_tbit_1 (Q, Q_N, CLK, RESET_B);
  output Q, Q_N;
  input CLK, RESET_B;
  reg state;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      state <= 1'b0;
    else
      state <= !state;

  buf (Q, state);
  not (Q_N, state);

  specify
    // written by python -m adtally.verilog from adtally_tt_1p20V_25C.lib,
    // delays at 96.6 ps input slew and 23.4 fF load, checks at the fastest slews
    (posedge CLK => (Q +: Q_N)) = (0.249, 0.234);
    (negedge RESET_B => (Q +: 1'b0)) = 0.339;
    (posedge CLK => (Q_N +: Q)) = (0.355, 0.290);
    (negedge RESET_B => (Q_N +: 1'b1)) = 0.462;
    $recrem(posedge RESET_B, posedge CLK, 0.175, -0.035);
    $width(posedge CLK, 0.095);
    $width(negedge CLK, 0.230);
    $width(negedge RESET_B, 0.234);
  endspecify
endmodule
`endcelldefine
