* adtally_tbit_1 stand-in: the extracted adtally_dfrtn_1, included before it, with D tied to Q_N
.subckt adtally_tbit_1 CLK RESET_B Q Q_N VDD VSS
Xflop CLK Q_N RESET_B Q Q_N VDD VSS adtally_dfrtn_1
.ends
