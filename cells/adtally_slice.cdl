* adtally_slice counter slice: eight adtally_tbit_1 in a ripple chain, Q_N of each bit on
* CLK of the next, so the count goes up. The taps hold only well ties and are left out.
.SUBCKT adtally_slice CLK RESET_B Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
*.PININFO CLK:I RESET_B:I Q0:O Q1:O Q2:O Q3:O Q4:O Q5:O Q6:O Q7:O VDD:B VSS:B
Xbit0 CLK RESET_B Q0 QN0 VDD VSS adtally_tbit_1
Xbit1 QN0 RESET_B Q1 QN1 VDD VSS adtally_tbit_1
Xbit2 QN1 RESET_B Q2 QN2 VDD VSS adtally_tbit_1
Xbit3 QN2 RESET_B Q3 QN3 VDD VSS adtally_tbit_1
Xbit4 QN3 RESET_B Q4 QN4 VDD VSS adtally_tbit_1
Xbit5 QN4 RESET_B Q5 QN5 VDD VSS adtally_tbit_1
Xbit6 QN5 RESET_B Q6 QN6 VDD VSS adtally_tbit_1
Xbit7 QN6 RESET_B Q7 QN7 VDD VSS adtally_tbit_1
.ENDS adtally_slice
