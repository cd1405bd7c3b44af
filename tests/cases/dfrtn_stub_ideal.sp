* adtally_dfrtn_1 stand-in, ideal levels
.include dfrtn_stub_flop.sp
.subckt adtally_dfrtn_1 CLK D RESET_B Q Q_N VDD VSS
Xflop CLK D RESET_B Q Q_N dfrtn_stub_flop
.ends
