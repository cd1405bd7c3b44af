// adtally_fill_1 fill
`timescale 1ns/10ps
`celldefine
module adtally_fill_1 ();
endmodule
`endcelldefine
