// adtally_tbit_1 toggle counter bit, asynchronous low-true reset
`timescale 1ns/10ps
`celldefine
module adtally_tbit_1 (Q, Q_N, CLK, RESET_B);
  output Q, Q_N;
  input CLK, RESET_B;
  reg state;

  // The clear is a level: the state is 0 for as long as RESET_B is low. This block reads
  // RESET_B once at time zero and then at each change, so it also clears a state whose
  // RESET_B is low from time zero and never falls.
  always begin
    if (RESET_B === 1'b0)
      state <= 1'b0;
    @(RESET_B);
  end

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
    (posedge CLK => (Q +: Q_N)) = (0.249, 0.240);
    (negedge RESET_B => (Q +: 1'b0)) = 0.340;
    (posedge CLK => (Q_N +: Q)) = (0.388, 0.314);
    (negedge RESET_B => (Q_N +: 1'b1)) = 0.489;
    $recrem(posedge RESET_B, posedge CLK, 0.210, -0.021);
    $width(posedge CLK, 0.099);
    $width(negedge CLK, 0.230);
    $width(negedge RESET_B, 0.230);
  endspecify
endmodule
`endcelldefine
