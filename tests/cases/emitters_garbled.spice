* npn13G2 whose multiplier is not a number
.subckt emitters_garbled C B E VSS
XQ1 C B E VSS npn13G2 le=0.9u we=0.07u m=two
.ends emitters_garbled
