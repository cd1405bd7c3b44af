* adtally_dfrtn_1 stand-in, Q_N high at 96 % and low at 2 % of the supply
.include dfrtn_stub_flop.sp
.subckt adtally_dfrtn_1 CLK D RESET_B Q Q_N VDD VSS
Xflop CLK D RESET_B Q Q_N dfrtn_stub_flop q_n_high=0.96 q_n_low=0.02
.ends
