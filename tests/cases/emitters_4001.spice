* one npn13G2 emitter over the kit's budget
.subckt emitters_4001 C B E VSS
XQ1 C B E VSS npn13G2 Nx=8 m=500
XQ2 C B E VSS npn13G2
.ends emitters_4001
