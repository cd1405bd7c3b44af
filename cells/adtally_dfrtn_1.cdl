* adtally_dfrtn_1 positive-edge TSPC D flip-flop, asynchronous low-true reset
.SUBCKT adtally_dfrtn_1 CLK D RESET_B Q Q_N VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B

* first stage: XX follows !D while CLK is low
MP1 X D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP2 XX CLK X VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN1 XX D N1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN2 N1 Y R VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* XX keepers, off whenever the opposite path conducts
MP3 XX Y VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN3 XX CLK N2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN4 N2 YY VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* reset forces XX high and cuts its pull-down
MP4 XX RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN5 R RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* second stage: Y precharged while CLK is low, YY the full-swing inverse of XX
MP5 Y CLK VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP6 Y XX VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN6 Y CLK YY VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP7 YY XX VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN7 YY XX VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* third stage: Z is the stored !Q, written while CLK is high
MP8 Z Y VDD VDD sg13_lv_pmos w=0.675u l=0.13u ng=1 m=1
MN8 Z CLK N3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN9 N3 YY VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* Z keepers, clocked off or data-gated off while Z is written
MP10 Z QI P1 VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MP11 P1 CLK VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN10 Z QI N4 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN11 N4 Y VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* reset forces Z high
MP9 Z RESET_B VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1

* QI copies Q for the keepers and Q_N, so no load on Q reaches Z
MP14 QI Z VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN14 QI Z VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* static outputs
MP12 Q Z VDD VDD sg13_lv_pmos w=0.675u l=0.13u ng=1 m=1
MN12 Q Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP13 Q_N QI VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN13 Q_N QI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ENDS
