* adtally_bnlatch_1 BiCMOS TSPC N latch, column-bus driver released while CLK is low
.SUBCKT adtally_bnlatch_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* data and clock inverters
MPX X D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MNX X D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPC CLKB CLK VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MNC CLKB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* pull-up enable A low only while CLK is high and D is 1
MPA1 A D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MPA2 A CLK VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MNA1 A CLK NA VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
MNA2 NA D VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1

* pull-up N section: base feed MP1 and MP0, base discharge MN2 and MN3, rail completion MPU
MP1 U A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
MP0 B1 CLKB U VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MPU Q CLKB U VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
MN2 B1 CLK N2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN3 N2 X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* MN7 clamps the base to the emitter while CLK is low
MN7 B1 CLKB Q VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
Q1 VDD B1 Q VSS npn13G2 le=0.9u we=0.07u m=1

* pull-down N section: G low only while CLK is high and D is 0, H its inverse
MP4 G X VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP4C G CLK VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN5 G CLK N5 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN6 N5 X VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPH H G VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MNH H G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* quasi-complementary pull-down: MP8 feeds the base from Q, MN9 clamps it to the emitter
MP8 B2 G Q VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
MN9 B2 G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
Q2 Q B2 VSS VSS npn13G2 le=0.9u we=0.07u m=1

* rail completion of the fall, two devices off while released
MND2 Q CLK ND VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MND1 ND H VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ENDS
