* adtally_tbit_1 stand-in: the extracted adtally_dfrtn_1 with D tied to Q, so Q never toggles
.subckt adtally_tbit_1 CLK RESET_B Q Q_N VDD VSS
Xflop CLK Q RESET_B Q Q_N VDD VSS adtally_dfrtn_1
.ends
