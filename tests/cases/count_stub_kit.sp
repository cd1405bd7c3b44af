* sg13g2_dfrbp_1 stand-in with ideal levels, the kit's port order and 1 Meg from VDD to VSS
.include dfrtn_stub_flop.sp
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
Xflop CLK D RESET_B Q Q_N dfrtn_stub_flop
Rsupply VDD VSS 1Meg
.ends
