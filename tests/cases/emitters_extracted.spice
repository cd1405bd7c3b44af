* emitters_extracted, extracted by Magic
.subckt emitters_extracted CLK Q VDD VSS
X0 B1 CLK VDD VDD sg13_lv_pmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.55u l=0.13u
+ pre_layout=0
X1 B1 CLK Q VSS sg13_lv_nmos ad=0.1092p pd=1.36u as=0.1092p ps=1.36u w=0.42u l=0.13u
+ pre_layout=0
Q0 VDD B1 Q VSS npn13G2 le=0.9u we=0.07u
+ Nx = 2
+ m=2
Cw0 B1 VSS 1.2e-16
Cw1 Q VSS 3.4e-16
.ends emitters_extracted
