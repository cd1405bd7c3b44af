* one npn13G2 with two emitters beside a plain one-emitter device
.SUBCKT emitters_nx2 B1 B2 C E VSS
*.PININFO B1:I B2:I C:O E:B VSS:B
Q1 C B1 E VSS npn13G2 le=0.9u we=0.07u Nx=2 m=1
Q2 C B2 E VSS npn13G2 le=0.9u we=0.07u m=1
.ENDS
