// adtally_dfrtn_1 positive-edge D flip-flop, asynchronous low-true reset
`timescale 1ns/10ps
`celldefine
module adtally_dfrtn_1 (Q, Q_N, CLK, D, RESET_B);
  output Q, Q_N;
  input CLK, D, RESET_B;
  reg state;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      state <= 1'b0;
    else
      state <= D;

  buf (Q, state);
  not (Q_N, state);

  specify
    (posedge CLK => (Q +: D)) = (0.0, 0.0);
    (posedge CLK => (Q_N -: D)) = (0.0, 0.0);
    (negedge RESET_B => (Q +: 1'b0)) = (0.0, 0.0);
    (negedge RESET_B => (Q_N -: 1'b0)) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
