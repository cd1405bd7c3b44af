// adtally_inv_1 inverter
`timescale 1ns/10ps
`celldefine
module adtally_inv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    // written by python -m adtally.verilog from adtally_tt_1p20V_25C.lib,
    // delays at 96.6 ps input slew and 23.4 fF load, checks at the fastest slews
    (A => Y) = (0.124, 0.103);
  endspecify
endmodule
`endcelldefine
