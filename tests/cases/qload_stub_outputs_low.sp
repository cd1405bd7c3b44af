* adtally_dfrtn_1 and adtally_tbit_1 stand-ins, Q and Q_N held low, so no CLK edge reaches Q_N
.subckt adtally_dfrtn_1 CLK D RESET_B Q Q_N VDD VSS
Rq Q VSS 1k
Rq_n Q_N VSS 1k
.ends
.subckt adtally_tbit_1 CLK RESET_B Q Q_N VDD VSS
Rq Q VSS 1k
Rq_n Q_N VSS 1k
.ends
