* adtally_tbit_1 stand-in, Q high at 89 % of the supply
.include dfrtn_stub_flop.sp
.subckt adtally_tbit_1 CLK RESET_B Q Q_N VDD VSS
Xflop CLK Q_N RESET_B Q Q_N dfrtn_stub_flop q_high=0.89
.ends
