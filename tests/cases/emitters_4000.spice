* exactly the kit's budget of npn13G2 emitters
.subckt emitters_4000 C B E VSS
XQ1 C B E VSS npn13G2 Nx=8 m=500
.ends emitters_4000
