* three npn13G2 in parallel as one kit instance, upper-case names and multiplier
.SUBCKT EMITTERS_M3 C B E VSS
XQ1 C B E VSS NPN13G2 le=0.9u we=0.07u M=3
XM1 C B VSS VSS sg13_lv_nmos w=0.42u l=0.13u M=2
.ENDS EMITTERS_M3
