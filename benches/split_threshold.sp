* level where MP2 of the split-output stage passes 100 nA x W/L, a cross-check of X min
.lib cornerMOSlv.lib mos_ss
.temp -40

* MP2 with its gate low and XX at 0, X fed from VDD
Vdd vdd 0 1.08
Ix vdd x 423n
XMP2 0 0 x vdd sg13_lv_pmos w=0.55u l=0.13u

.control
op
let x_threshold = v(x)
print x_threshold
.endc
.end
