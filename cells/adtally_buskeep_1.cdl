* adtally_buskeep_1 static keeper of one column-bus line
.SUBCKT adtally_buskeep_1 Z VDD VSS
*.PININFO Z:B VDD:B VSS:B

* sense inverter
MP1 ZI Z VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MN1 ZI Z VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* weak feedback, overwritten by any one driver through the line
MP2 Z ZI VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MN2 Z ZI VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ENDS
