// adtally_tap_1 well ties
`timescale 1ns/10ps
`celldefine
module adtally_tap_1 ();
endmodule
`endcelldefine
