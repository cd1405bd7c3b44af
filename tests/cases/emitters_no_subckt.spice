* devices at the top level, outside any subcircuit
XQ1 C B E VSS npn13G2 le=0.9u we=0.07u
.end
