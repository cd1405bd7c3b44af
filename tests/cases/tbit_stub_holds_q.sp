* adtally_tbit_1 stand-in whose D is taken from Q, so Q never toggles
.include dfrtn_stub_flop.sp
.subckt adtally_tbit_1 CLK RESET_B Q Q_N VDD VSS
Xflop CLK Q RESET_B Q Q_N dfrtn_stub_flop
.ends
