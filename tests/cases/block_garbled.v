// not a netlist

adtally_inv_1 inverter (.A(A), .Y(Y));
