* adtally_c2mos_bus doubled n-C2MOS column-bus driver, the CMOS alternative of the BiCMOS study
.SUBCKT adtally_c2mos_bus CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* clock inverter
MPC CLKB CLK VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MNC CLKB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* first C2MOS stage, D gates as wide as those of adtally_bnlatch_1 (2.36 um)
MP1 X1 D VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
MP2 X CLKB X1 VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN2 X CLK X2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN1 X2 D VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1

* three-state C2MOS output, the completion devices of adtally_bnlatch_1
MP3 U X VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
MP4 Q CLKB U VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
MN4 Q CLK N4 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MN3 N4 X VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ENDS
