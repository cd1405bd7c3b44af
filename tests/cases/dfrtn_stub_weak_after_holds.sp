* adtally_dfrtn_1 stand-in whose Q high level halves after 4 ms
.include dfrtn_stub_flop.sp
.subckt adtally_dfrtn_1 CLK D RESET_B Q Q_N VDD VSS
Xflop CLK D RESET_B q_inside Q_N dfrtn_stub_flop
Bq Q 0 V = v(q_inside) * (time > 4m ? 0.5 : 1)
.ends
