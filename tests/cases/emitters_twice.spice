* driver pair instantiated twice, and a keeper with no npn13G2
.subckt pair C B E VSS
XQ1 C B E VSS npn13G2 le=0.9u we=0.07u
XQ2 C B E VSS npn13G2 le=0.9u we=0.07u Nx=2
.ends pair

.subckt keeper Q VDD VSS
XM1 Q VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
.ends keeper

.subckt column C B E VDD VSS
Xleft C B E VSS pair
Xright C B E VSS pair m=1
Xkeep C VDD VSS keeper m=4
.ends column
