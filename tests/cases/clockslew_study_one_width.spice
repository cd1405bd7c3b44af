* adtally_tbit_1 stand-in for the study digest tests, never simulated
.subckt adtally_tbit_1 CLK RESET_B Q Q_N VDD VSS
X0 Q_N Q VDD VDD sg13_lv_pmos w=0.55u l=0.13u
X1 Q_N Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X2 q CLK VDD VDD sg13_lv_pmos w=0.55u l=0.13u
X3 q CLK VSS VSS sg13_lv_nmos w=0.43u l=0.13u
.ends
