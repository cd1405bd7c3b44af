* instance of a subcircuit that the file does not define
.subckt emitters_unknown_cell C B E VSS
Xdriver C B E VSS adtally_missing_1
.ends emitters_unknown_cell
