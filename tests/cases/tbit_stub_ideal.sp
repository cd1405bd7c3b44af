* adtally_tbit_1 stand-in, ideal levels, the stand-in flop's D taken from Q_N
.include dfrtn_stub_flop.sp
.subckt adtally_tbit_1 CLK RESET_B Q Q_N VDD VSS
Xflop CLK Q_N RESET_B Q Q_N dfrtn_stub_flop
.ends
