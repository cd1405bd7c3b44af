// adtally_slice counter slice alone

module adtally_slice (
    input  CLK,
    input  RESET_B,
    output Q0,
    output Q1,
    output Q2,
    output Q3,
    output Q4,
    output Q5,
    output Q6,
    output Q7
);

    // Ripple counter, Q_N of each bit clocks the next
    wire [7:0] q_n;

    adtally_tbit_1 bit0 (.CLK(CLK),    .RESET_B(RESET_B), .Q(Q0), .Q_N(q_n[0]));
    adtally_tbit_1 bit1 (.CLK(q_n[0]), .RESET_B(RESET_B), .Q(Q1), .Q_N(q_n[1]));
    adtally_tbit_1 bit2 (.CLK(q_n[1]), .RESET_B(RESET_B), .Q(Q2), .Q_N(q_n[2]));
    adtally_tbit_1 bit3 (.CLK(q_n[2]), .RESET_B(RESET_B), .Q(Q3), .Q_N(q_n[3]));
    adtally_tbit_1 bit4 (.CLK(q_n[3]), .RESET_B(RESET_B), .Q(Q4), .Q_N(q_n[4]));
    adtally_tbit_1 bit5 (.CLK(q_n[4]), .RESET_B(RESET_B), .Q(Q5), .Q_N(q_n[5]));
    adtally_tbit_1 bit6 (.CLK(q_n[5]), .RESET_B(RESET_B), .Q(Q6), .Q_N(q_n[6]));
    adtally_tbit_1 bit7 (.CLK(q_n[6]), .RESET_B(RESET_B), .Q(Q7), .Q_N(q_n[7]));

endmodule
