* adtally_dfrtn_1 stand-in whose Q_N dips to 70 % in the middle of the hold of 0 with CLK stopped high
.include dfrtn_stub_flop.sp
.subckt adtally_dfrtn_1 CLK D RESET_B Q Q_N VDD VSS
Xflop CLK D RESET_B Q q_n_inside dfrtn_stub_flop
Bq_n Q_N 0 V = v(q_n_inside) * ((time > 1.5m && time < 1.6m) ? 0.7 : 1)
.ends
