* adtally_tbit_1 stand-in with ideal levels and 1 Meg from VDD to VSS, so a count draws V2 / R over the period
.include dfrtn_stub_flop.sp
.subckt adtally_tbit_1 CLK RESET_B Q Q_N VDD VSS
Xflop CLK Q_N RESET_B Q Q_N dfrtn_stub_flop
Rsupply VDD VSS 1Meg
.ends
