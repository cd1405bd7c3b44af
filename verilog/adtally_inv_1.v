// adtally_inv_1 inverter
`timescale 1ns/10ps
`celldefine
module adtally_inv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
