* adtally_dfrtn_1 stand-in whose stored 1 sags to 85 % through the hold with CLK stopped low
.include dfrtn_stub_flop.sp
.subckt adtally_dfrtn_1 CLK D RESET_B Q Q_N VDD VSS
Xflop CLK D RESET_B q_inside Q_N dfrtn_stub_flop
Bq Q 0 V = v(q_inside) * ((time > 2.000008m && time < 3.000008m) ? 1 - 0.15 * (time - 2.000008m) / 1m : 1)
.ends
